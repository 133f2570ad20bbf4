// wb_pufbit_1 functional model: R is set when T rises while B is low, and cleared while T is low
`timescale 1ns / 1ps
`default_nettype none

module wb_pufbit_1 (
    input  wire B,
    input  wire T,
`ifdef USE_POWER_PINS
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR,
`endif
    output reg  R
);
    always @* begin
        if (!T)
            R = 1'b0;
        else if (!B)
            R = 1'b1;
    end
endmodule

`default_nettype wire

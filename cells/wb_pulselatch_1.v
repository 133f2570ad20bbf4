// wb_pulselatch_1 functional model: transparent while P is high
`timescale 1ns / 1ps
`default_nettype none

module wb_pulselatch_1 (
    input  wire D,
    input  wire P,
    input  wire PB,
`ifdef USE_POWER_PINS
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR,
`endif
    output reg  Q
);
    always @* begin
        if (P)
            Q = D;
    end
endmodule

`default_nettype wire

// wb_detff_1 functional model: D is stored on both edges of CLK
`timescale 1ns / 1ps
`default_nettype none

module wb_detff_1 (
    input  wire CLK,
    input  wire D,
`ifdef USE_POWER_PINS
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR,
`endif
    output reg  Q
);
    always @(posedge CLK or negedge CLK)
        Q <= D;
endmodule

`default_nettype wire

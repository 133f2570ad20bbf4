// wb_launch_1 functional model: the launch edge onto both arms
`timescale 1ns / 1ps
`default_nettype none

module wb_launch_1 (
    input  wire A,
`ifdef USE_POWER_PINS
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR,
`endif
    output wire XB,
    output wire XT
);
    assign XT = A;
    assign XB = A;
endmodule

`default_nettype wire

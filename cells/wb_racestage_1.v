// wb_racestage_1 functional model: arms straight when C is low, crossed when C is high, each inverted
`timescale 1ns / 1ps
`default_nettype none

module wb_racestage_1 (
    input  wire B,
    input  wire C,
    input  wire T,
`ifdef USE_POWER_PINS
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR,
`endif
    output wire YB,
    output wire YT
);
    assign YT = ~(C ? B : T);
    assign YB = ~(C ? T : B);
endmodule

`default_nettype wire

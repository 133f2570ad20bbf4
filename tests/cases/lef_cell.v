// lef_cell model with a port list over several lines
`timescale 1ns / 1ps
`default_nettype none

module lef_cell (
    input  wire A,
`ifdef USE_POWER_PINS
    inout  wire VGND, VNB,
    inout  wire VPB,
    inout  wire VPWR,
`endif
    output wire Y
);
    assign Y = ~A;
endmodule

`default_nettype wire

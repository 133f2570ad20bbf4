// wb_pulsegen_1 behavioural model: a pulse on P, and its complement on PB, at every CLK edge
`timescale 1ns / 1ps
`default_nettype none

module wb_pulsegen_1 (
    input  wire CLK,
`ifdef USE_POWER_PINS
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR,
`endif
    output reg  P,
    output wire PB
);
    parameter real WIDTH = 0.2;

    initial P = 1'b0;
    assign PB = ~P;

    always @(CLK) begin
        P = 1'b1;
        #(WIDTH) P = 1'b0;
    end
endmodule

`default_nettype wire

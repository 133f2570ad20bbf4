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
    // P is high this long after each CLK edge; the timed model's path delays place both ends of its pulse
    parameter real HOLD = 0.2;

    initial P = 1'b0;
    assign PB = ~P;

    always @(CLK) begin
        P = 1'b1;
        #(HOLD) P = 1'b0;
    end
endmodule

`default_nettype wire

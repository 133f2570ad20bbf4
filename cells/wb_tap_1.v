// wb_tap_1 well and substrate tie
`timescale 1ns / 1ps
`default_nettype none

module wb_tap_1 (
`ifdef USE_POWER_PINS
    inout wire VGND,
    inout wire VPWR
`endif
);
endmodule

`default_nettype wire

// wander-bits test block
`default_nettype none

module wb_block (
    input  wire       CLK,
    input  wire       D,
    input  wire       L,
    input  wire       LAUNCH,
    input  wire [1:0] C,
    output wire       Q,
    output wire [2:0] LQ,
    output wire       R
);
    wire [7:0] stage;
    wire       shift_in, latch_in, p, pb;
    wire [2:0] latched;
    wire [2:0] arm_t, arm_b;
    wire       decided, captured;

    // shift register of dual-edge flip-flops, Q straight to D
    wb_buf_1   input_buffer (.A(D), .X(shift_in));
    wb_detff_1 shift0 (.CLK(CLK), .D(shift_in), .Q(stage[0]));
    wb_detff_1 shift1 (.CLK(CLK), .D(stage[0]), .Q(stage[1]));
    wb_detff_1 shift2 (.CLK(CLK), .D(stage[1]), .Q(stage[2]));
    wb_detff_1 shift3 (.CLK(CLK), .D(stage[2]), .Q(stage[3]));
    wb_detff_1 shift4 (.CLK(CLK), .D(stage[3]), .Q(stage[4]));
    wb_detff_1 shift5 (.CLK(CLK), .D(stage[4]), .Q(stage[5]));
    wb_detff_1 shift6 (.CLK(CLK), .D(stage[5]), .Q(stage[6]));
    wb_detff_1 shift7 (.CLK(CLK), .D(stage[6]), .Q(stage[7]));
    wb_buf_4   output_buffer (.A(stage[7]), .X(Q));

    // one pulse generator shared by three latches; two latches hold constants from the tie cells
    wb_pulsegen_1   pulse (.CLK(CLK), .P(p), .PB(pb));
    wb_inv_2        latch_inverter (.A(L), .Y(latch_in));
    wb_pulselatch_1 latch0 (.D(latch_in), .P(p), .PB(pb), .Q(latched[0]));
    wb_pulselatch_1 latch1 (.D(1'b1), .P(p), .PB(pb), .Q(latched[1]));
    wb_pulselatch_1 latch2 (.D(1'b0), .P(p), .PB(pb), .Q(latched[2]));

    // race chain: launch splitter, two race stages and the arbiter, whose decision a latch of the shared
    // generator captures
    wb_launch_1     launch (.A(LAUNCH), .XT(arm_t[0]), .XB(arm_b[0]));
    wb_racestage_1  race0 (.T(arm_t[0]), .B(arm_b[0]), .C(C[0]), .YT(arm_t[1]), .YB(arm_b[1]));
    wb_racestage_1  race1 (.T(arm_t[1]), .B(arm_b[1]), .C(C[1]), .YT(arm_t[2]), .YB(arm_b[2]));
    wb_pufbit_1     arbiter (.T(arm_t[2]), .B(arm_b[2]), .R(decided));
    wb_pulselatch_1 capture (.D(decided), .P(p), .PB(pb), .Q(captured));
    wb_buf_1        race_driver (.A(captured), .X(R));

    // outputs of the latches
    wb_inv_4 latch_driver0 (.A(latched[0]), .Y(LQ[0]));
    wb_inv_1 latch_driver1 (.A(latched[1]), .Y(LQ[1]));
    wb_buf_1 latch_driver2 (.A(latched[2]), .X(LQ[2]));
endmodule

`default_nettype wire

Design review table
===================

This table holds every failing case found in the design review of the first architecture (R1 to R14), in the
review of the race cells and the macro's pulse generator (R15 to R19), in the second review's cases of issue 6
(S1 to S4), and the findings made after the stages' reviews (C1 to C3), with its severity, its fix and the test or run
that covers it. A row that is not covered yet reads "open" with the stage
that builds its cover, numbered as in the section "Order of work" of the wander-bits architecture.

The first stage contains the row template, the cells wb_tap_1, wb_fill_1, wb_fill_2, wb_fill_4, wb_fill_8,
wb_inv_1, wb_pulsegen_1, wb_pulselatch_1 and wb_detff_1, drawn and passed by ``signoff run`` in its checks drc,
abutment, lvs, pex, lef, original and logic (the pulse generator's logic aside), and a pulse study on the
schematics (``python3 -m wanderbits.pulse``).

The second stage characterises wb_inv_1, wb_pulsegen_1, wb_pulselatch_1 and wb_detff_1 on their extracted netlists
at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 into Liberty and timed Verilog, which ``signoff run`` passes in its
liberty and arcs checks but for two leakage states that its DC operating point cannot hold (listed in
signoff/pending with their reason). It also adds the bench ``pulse`` on the extracted cells and the retention bench.

The third stage adds wb_inv_2, wb_inv_4, wb_buf_1, wb_buf_4, wb_tiehi_1 and wb_tielo_1 through every check of the
cells, an ORFS platform of the project's own views, and the test block flow/block, which ORFS places and routes and
which ``signoff run`` passes in its routed check.

The fourth stage adds the bench ``paper`` of the reference paper, which runs wb_detff_1 beside the extracted
sky130_fd_sc_hd__dfxtp_1 and which ``signoff run`` passes in the rows paper_detff_errors and
paper_kit_errors at the three corners, the flip-flop's energy split, the shared-generator study and its
datasheet.

The fifth stage adds the race cells wb_launch_1, wb_racestage_1 and wb_pufbit_1 through every check of the cells,
their bench ``race``, which ``signoff run`` passes in the rows race_stage_skew, race_launch_skew,
race_arbiter_offset and race_resolve at the three corners, and the race chain in the test block. The second
review's findings R15 to R19 are added below; wb_pulsegen_4 and its bench ``pulse4`` come later in the same stage.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 32 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Every ngspice process spends seconds loading the kit's combined models, and the extracted macro simulates
       slowly. Characterisation with one process a point and full races for every chip, corner, challenge and
       noise repeat would take hours against a CI budget of minutes.
     - high
     - One ngspice process serves one cell at one corner and steps through its grid with ``alterparam`` and
       ``reset``, on 3 x 3 constraint grids. The macro defaults to K = 4. The study takes each stage's delays from
       two launches a chip and corner, races in full only the bits near a tie and checks the sum with one full race
       a chip. CI runs 8 chips, and a run of 200 is recorded. The first issue of each stage measures its time.
     - CI prints each stage's time, and the study compares its check race with the summed delays. The
       characterisation part is built: ``make characterise`` runs one ngspice process for each cell, part and
       corner (66 in all), each deck includes the kit library's section of its process rather than the whole
       library (half a second to load instead of six), and its time on 2 and 8 cores is in the time budget. The
       study part is open, stage 7.
   * - R2
     - A pulse generator sized for one latch cannot drive the macro's eight latches and their P and PB wires. At ss,
       P stays well short of the supply and the storage node is only partly written after an edge.
     - high
     - The macro gets its own generator, wb_pulsegen_4, and a pulse bench on the extracted macro measures the peak
       of P, the write margin and the written storage node at tt, ss and ff.
     - Locked rows macro_pulse_peak, macro_pulse_margin and macro_storage_written. Open, stage 7 (wb_pulsegen_4 is
       drawn in stage 5).
   * - R3
     - The pulse is shortest against the latch's write time at the fast corner, because the long-L devices that
       set its width speed up most there. The plan ran no fast corner.
     - high
     - The cells are characterised and benched at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95.
     - Locked row pulse_write_margin at all three corners, judged by ``signoff run signoff/wb_cells.toml`` with the
       bench ``pulse`` on the extracted cells (built). The bench's worst margin is 2.136, at ff_n40C_1v95. The
       Liberty files of the three corners pass signoff's liberty and arcs checks, but for the items on the pending
       list.
   * - R4
     - A via1 landing is wider than a met1 wire, so two nets that drop vias onto neighbouring met1 tracks break the
       met1 spacing. A via1 and another net's via2 on the same met2 track can overlap.
     - high
     - In the routing model a via site excludes the via sites and wire ends of other nets on the neighbouring nodes
       of its layers. The router's unit tests hold every pair of shapes of different nets to the spacing in the
       technology module.
     - Router unit tests and signoff drc on the macro. Open, stage 6.
   * - R5
     - CP-SAT searches on every core by default, so a 2-core CI and an 8-core build find different solutions. A
       conflict limit applies to each inner solve, and a minimisation stopped by a limit returns FEASIBLE, which
       the plan treated as a failure.
     - high
     - Both models run with one worker, a fixed seed, a deterministic-time limit and a pinned ortools. FEASIBLE is
       taken with its gap printed. INFEASIBLE or UNKNOWN stops the build and is solved again with slack to name the
       racing pairs at fault. One bit row is routed as a tile, with the shared nets on reserved tracks.
     - A test that two builds give identical macro LEF, and ``[[rebuilt]]`` on the macro views. Open, stage 6.
   * - R6
     - Yosys's dfflibmap maps an ordinary rising-edge register onto wb_detff_1, so a synthesised counter would
       count on both clock edges.
     - medium
     - The platform lists wb_detff_1 and wb_pulselatch_1 in DONT_USE_CELLS, and designs instantiate them by name.
       A single-edge flip-flop comes with the later cells.
     - tests/test_synthesis.py synthesises a one-register module with dfflibmap against the platform's Liberty and
       DONT_USE_CELLS and expects Yosys to refuse it; without the list the same run maps it onto wb_detff_1.
   * - R7
     - The build wrote its views straight into their committed paths, so ``[[rebuilt]]`` compared each view with
       itself and a change could land without its new views.
     - medium
     - Views are built under build/views and copied to their committed paths by ``make views``.
     - ``[[rebuilt]]`` of signoff compares the committed LEF, Liberty and timed Verilog views with build/views
       (built). Open for the macro SPICE with stage 6.
   * - R8
     - With one data sequence for both cells, changes at 25% of the dual-edge cell's edges are a different activity
       at the kit flip-flop's sampling edges, so the two energies are not compared at equal work.
     - medium
     - Each cell has its own drivers and its own sequence, with changes at 25% of its own sampling edges, and the
       bench prints each measured activity beside its energy.
     - Bench ``paper`` (built): each cell has its own wb_inv_1 drivers and a run of its own, the sequence has
       exactly 16 changes in 64 counted bits at the cell's own sampling edges, and the bench prints each
       run's measured Q activity. ``signoff run signoff/wb_cells.toml`` and ``make paper`` gave 0.25 for
       wb_detff_1 and for dfxtp_1 at 250 MHz and 125 MHz at all three corners.
   * - R9
     - ngspice's ``trnoise`` gives different values at the same instant with the same seed, so a noise repeat does
       not repeat, and a single repeat seldom catches a bit that flips now and then.
     - medium
     - A bit is judged unstable from its margin against a noise margin measured with seeded ``trrandom`` sources,
       and two runs must print the same list.
     - A study test that two runs give identical unstable-bit lists. Open, stage 7.
   * - R10
     - A balance tolerance in capacitance lets many racing pairs each sit just inside it and add up to several
       picoseconds at ss, and one micron of coupling to a neighbour alone fills it.
     - medium
     - The balance check requires exactly equal wire length on each layer and equal via counts on the written GDS.
       The nets of a racing pair get equal neighbours or VGND shields. The arm delay difference without mismatch is
       bounded at 2 ps on the RC-extracted macro at every corner.
     - Balance check with the fault lengthen_arm, and locked row macro_nominal_skew. Open, stage 6 (the locked row
       is judged with the macro's sign-off in stage 7).
   * - R11
     - A bias limit on single bits over a few samples passes a strongly biased bit much of the time.
     - medium
     - Bias is bounded on the share of ones over every bit and challenge of a chip.
     - Locked row macro_ones. Open, stage 7.
   * - R12
     - The launch was one net feeding both arms, so a detour on one of its branches was invisible to the balance
       check.
     - low
     - A mirror-symmetric launch splitter, wb_launch_1, drives two nets that form the first racing pair.
     - wb_launch_1 is drawn as its own mirror image, with XT and XB at mirror places, and the bench ``race``
       holds the difference of its two arms to the locked row race_launch_skew: 0.0107, 0.0144 and 0.0099 ps at
       tt, ss and ff against 0.15 ps (built). The balance check on the splitter's pair is open, stage 6.
   * - R13
     - With P and PB both low the pulse latch conducts through its PMOS, and the logic check would drive that
       state.
     - low
     - wb_pulselatch_1 declares ``legal = "P ^ PB"``.
     - signoff logic on the latch, which passes with ``legal = "P ^ PB"`` at the three corners, and signoff's
       liberty and arcs checks on its Liberty ``latch`` group enabled by P (built).
   * - R14
     - Retention was planned at ss, where leakage is small. At ff, 1.95 V and 100 C a written node loses its level
       far sooner.
     - low
     - Retention is measured at ff, 1.95 V and 100 C, and the datasheet states it as a minimum clock frequency.
     - The project's own retention bench, ``python3 -m wanderbits.retention``, on the extracted wb_detff_1,
       compared once with a hand calculation from the leakage current (built). The shortest retention is 71.60 us
       (6.98 kHz or faster), and Q turns over after 56.57 us (8.84 kHz or faster).
   * - R15
     - The bench ``macro`` raced all 16 challenges in each of its 11 runs, about 29 CPU-minutes for the bench
       alone against 10 minutes for the whole macro sign-off.
     - high
     - All challenges only in the runs without mismatch; each mismatch sample runs two launches with stage probes
       and derives its responses by the signed sum, checked by one full race of a mixed challenge.
     - The macro sign-off stage's time on 2 cores in the time budget, and the check race in every sample. Open,
       stage 7.
   * - R16
     - The study's unsigned sum of the stages' differences ignores that a crossed stage swaps the arms, and
       decides about 42% of bits wrongly in a model of 2,000 chips.
     - medium
     - The signed sum, each stage's difference multiplied by the product of (1 - 2 c_j) over the later stages,
       and a check race of a mixed challenge.
     - A study test against a full race of C = 1000 and a unit test of the sum with one crossing. Open, stage 7.
   * - R17
     - The test block left out wb_launch_1 and one of the two pulse generators, so the routed check, which needs
       every row cell in the block, would fail.
     - medium
     - The block holds the launch splitter before the race stages, a generator driving the chain's capture latch
       and wb_pulsegen_1 driving other latches.
     - ``signoff run signoff/wb_cells.toml`` passes routed with flow/block holding wb_launch_1, two
       wb_racestage_1, wb_pufbit_1 and the capture latch on the shared wb_pulsegen_1 (built). wb_pulsegen_4 in
       the block is open, with that cell in stage 5.
   * - R18
     - A bisection of the arbiter's decision point between symmetric bounds tries a skew of exactly zero, where
       round-off decides, slowly and differently at each corner.
     - low
     - Bounds of -1 and +0.99 ps, at least 3 ns for each trial to decide; no bench tries exactly zero.
     - The bench ``race`` searches from -1 and +0.99 ps and widens to -10 and +9.9, then -100 and +99, never
       closer to zero than 0.001 ps, with 3 ns after the later input in every trial; tests/test_race.py tests
       the brackets, a decision that does not come and the time left to decide (built).
   * - R19
     - "2 ps is below 0.1 sigma" was false: a proxy chain of minimum devices gave a sigma of 14.9 ps at tt, and the
       arbiter's offset came on top.
     - low
     - macro_nominal_skew tightened to 1 ps; race_stage_skew and race_launch_skew to 0.15 ps and
       race_arbiter_offset to 0.25 ps.
     - The locked rows race_stage_skew, race_launch_skew and race_arbiter_offset pass at the three corners on the
       extracted cells (largest 0.0361, 0.0144 and 0.0134 ps, ``signoff run``), and the PUF guide gives the
       mismatch spread that they are set against (built). macro_nominal_skew is open, stage 7.
   * - S1
     - The capture latches are dynamic, so CLK keeps running while R is read and every edge captures again. When
       LAUNCH falls after capture to prepare the next challenge, both NAND outputs return high and the next edge
       writes that reset state into every latch, so R reads the same constant on every chip. A change of C while
       LAUNCH is high can also pull an arm low and run the race again. macro.capture_errors misses both, because R
       matches the bit cell at each capture.
     - high
     - The macro's port table states that LAUNCH stays high and C stays stable until R has been read. The bench
       ``macro`` reads R after several further clock edges.
     - Bench ``macro`` with R read after several further edges, judged by macro_capture_errors. Open, stage 7, and on the pending list.
   * - S2
     - The study sums the stages' delay differences but leaves out the arbiter's own offset, which mismatch in its
       NANDs moves away from zero, and the launch splitter's difference. A bit whose arms differ by more than the tie
       margin, but by less than an offset that favours the other arm, is recorded with the opposite of the macro's
       decision.
     - high
     - For each chip, bit and corner the study measures the input skew at which the arbiter flips. It subtracts
       that skew from the arm difference, the launch splitter's difference included, before it takes decisions,
       tie margins and noise margins.
     - The study's check race of each chip, compared with the corrected sum. Open, stage 7, and on the pending list.
   * - S3
     - With LAUNCH low both NAND outputs sit at VPWR. If the capture edge comes before either arm reaches the
       arbiter (at ss_100C_1v60, for instance), macro.unresolved and macro.capture_errors both read zero although
       no race was decided.
     - medium
     - A bit counts as resolved only when its two NAND outputs are within 10% of opposite rails at the capture
       edge, at every corner.
     - Locked row macro_unresolved at every corner. Open, stage 7, and on the pending list.
   * - S4
     - If a pulse "writes" as soon as Q flips, a pulse only a little longer than the shortest such pulse leaves
       the storage node near the output inverter's threshold. wb_detff_1 then passes its pulse margin with little
       retention or noise margin.
     - high
     - A pulse writes when the storage node comes within 10% of its target rail, taken as the worst of both data
       values and both clock edges. Retention is measured from that written level.
     - The pulse study on the schematics, ``python3 -m wanderbits.pulse``, and the bench ``pulse`` on the
       extracted cells use this definition, with the generator's own P and PB (built). The case holds: at
       ff_n40C_1v95, ``python3 -m wanderbits.pulse --corners ff_n40C_1v95 --written 0.5`` finds the shortest pulse
       that takes S past half the supply at 24.9 ps, a ratio of 6.752, against 77.8 ps and 2.161 when S must come
       within 10% of its rail. The retention bench starts from the level that the real pulse leaves.
   * - C1
     - Found in the characterisation stage. With PB taken straight from the AOI22, whose pull-up is weak on purpose,
       PB rose slowly while P was still high, so the pass gate's PMOS was weak for most of the pulse. On the
       extracted cells the real pulse left S at 1.495 V at tt_025C_1v80 after a write to VPWR, outside 10% of the
       rail (the bench ``pulse`` with the generator's own P and PB, in the flip-flop guide). The earlier bench hid
       it, because it drove PB as the ideal complement of P, and reported a margin of 1.411.
     - high
     - wb_pulsegen_1 drives PB from P through its own inverter, which gives it the eighteen devices of the reference
       paper's generator. The pulse study and the bench play back the generator's own P and PB, and the
       characterisation starts every CLK to Q write from the level that a rewrite of the stored value leaves.
     - The bench ``pulse`` prints ``written_high`` and ``written_low``, the levels that the real pulses leave, and
       its margin is under 1 when the real pulse does not write. On the 16-device generator it gave 0.814, 0.767
       and 0.855 after extraction (tt, ss, ff), and 2.524, 3.151 and 2.136 with the inverter (built).
   * - C2
     - The timed model held P for a fixed 200 ps from each CLK edge, half the extracted pulse, and the Liberty gave
       P no arc.
     - high
     - Both pulse ends are characterised into edge arcs, which the model takes.
     - Bench ``pulse_model`` (built).
   * - C3
     - The flip-flop guide claimed its retention bound for every process, its leakage with the clock stopped, and
       shared generators correct beyond tt_025C_1v80.
     - medium
     - Each claim names where it holds.
     - Documents only, no run.

Characterisation and Liberty
============================

Every logic cell is characterised with ngspice on the netlist that ``signoff extract`` writes, which is the netlist
that the sign-off simulates again. The results become one Liberty file for each corner and timed Verilog models.
You build them with::

    make characterise

which draws the cells, extracts the logic cells (the tie cells, inverters, buffers, wb_pulsegen_1, wb_pulselatch_1,
wb_detff_1 and the race cells wb_launch_1, wb_racestage_1 and wb_pufbit_1), characterises them at the three
corners and writes build/views/lib/wb_CORNER.lib and build/views/verilog/CELL.v. ``make views`` copies
them to lib/ and verilog/, where they are committed, and ``[[rebuilt]]`` compares the two. A netlist that did not
change is not characterised again.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
   * - tt_025C_1v80
     - tt
     - 1.80 V
     - 25 C
   * - ss_100C_1v60
     - ss
     - 1.60 V
     - 100 C
   * - ff_n40C_1v95
     - ff
     - 1.95 V
     - -40 C

The device models are the kit's combined models (libs.tech/combined). A deck of one resistor took 6.2 s in ngspice
with the kit's ``.lib`` line and 0.5 s with the files of that one section included directly. Each deck therefore
includes build/spice/models/sky130_PROCESS.spice, the lines of the kit library's section for the corner's process
with its includes made absolute, which wanderbits.spice writes. The unit tests check that an operating point
through the section equals the one through the ``.lib`` line, and the whole characterisation of this stage, run
both ways, wrote byte-identical Liberty files. Loading still costs time, so one ngspice process serves one cell,
one part of its plan and one corner, and steps through the plan with ``alterparam`` and ``reset``. Each process
runs in its own folder under build/characterise with one thread, and ``make`` spreads the
processes over ``JOBS`` cores (default: all). You can run one part alone, for example::

    python3 -m wanderbits.characterise wb_detff_1 setup_rise tt_025C_1v80

.. list-table:: Parts of the plan
   :header-rows: 1

   * - Cell
     - Parts
   * - wb_tiehi_1, wb_tielo_1
     - leakage
   * - wb_inv_1, wb_inv_2, wb_inv_4, wb_buf_1, wb_buf_4
     - arcs
   * - wb_pulsegen_1
     - arcs (the pulse on P and PB), pins (CLK, and leakage)
   * - wb_pulselatch_1
     - arcs, constraints
   * - wb_detff_1
     - arcs, setup_rise, hold_rise, setup_fall, hold_fall
   * - wb_launch_1
     - arcs
   * - wb_racestage_1
     - arcs (from T and B), select (from C, and leakage)
   * - wb_pufbit_1
     - arcs, constraints, leakage

The launch splitter and the race stage are characterised from their logic. Every input drives an output in the
side states where toggling it toggles that output, and those states, grouped by sense, give the arc's ``when``:
T drives YT when !C, C drives YT positive when T&!B and negative when !T&B, and so on. Each arc runs in every side
state that its ``when`` allows, and each table point keeps the slowest of them, as the sign-off expects. Every
output carries the same load, and outputs that switch together (both arms on an edge of C or A) share the
supply's energy less the charge of the loads that rise. Leakage is taken in every state of the inputs.

The arbiter is characterised as the latch its Liberty describes: T rising and falling with B low, T falling with
B high (its clear), and B falling with T high (its enable). Its pins T and B are each taken after the other input
has won, so that neither NAND output moves, which gives the two pins equal capacitance. The two held states with
both inputs high are steered by a ``.nodeset`` on NT and NB, and the output check refuses the other state.

The pulse generator is timed one pulse a run. Each CLK edge starts a pulse, in which P rises and PB falls, and
ends it, so one run gives four crossings at each of the three thresholds. The edge under test comes 1.5 ns after
an edge of the other direction, whose own pulse has ended by then. Each output must cross its thresholds in the
order of one whole pulse and end at its resting rail, P low and PB high. P and PB carry the same load, as both
outputs of the launch splitter do in the decks of signoff's arcs check. PB follows P through an inverter, so its
delays include the time that P takes with its load.

Definitions
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - Delay
     - from the input's to the output's 50% crossing
   * - Slew
     - the output's 20% to 80% time. An input of slew s is a straight ramp from rail to rail over s / 0.6.
   * - Delay and slew index
     - input slews 0.01, 0.04, 0.15, 0.5 and 1.5 ns (CLK of the flip-flop and generator: 0.01, 0.04, 0.1, 0.2
       and 0.4 ns, P of the latch: 0.01, 0.02, 0.04, 0.08 and 0.15 ns), loads 0.5, 2, 6, 20 and 60 fF, times
       the drive for the inverters and buffers (up to 240 fF for wb_inv_4 and wb_buf_4). P and PB of the
       generator take 0.5, 1, 1.5, 2 and 2.5 fF each, around the 1.2 fF of one latch's P.
   * - Setup and hold index
     - the first, third and fifth slew of the clock pin and of D
   * - Pin capacitance
     - the charge that the pin's source delivers over one edge, over the supply, at the second slew of the pin's
       index with 2 fF on the output (on each output of the cells that have two). P and PB of the latch move
       together.
   * - Internal energy
     - the energy drawn from VPWR from the start of the input edge until 3 ns after it ends, less the load's
       C V^2 where the output rises. An output's table is the whole energy of the edge that moves it. An input's
       table (CLK and D of the flip-flop, CLK of the generator, D and P of the latch) is the energy of an edge
       that leaves the output where it is.
   * - Leakage
     - VPWR current times the supply at the DC operating point of each state, with gmin at 1e-15. A closed
       latch's storage node is held at its level through a switch, because the operating point would otherwise
       put the floating node near mid-supply. A reading under 0.1 fW, where the operating point gives noise of
       either sign, is written as 0.1 fW. The tie cells read there, since none of their devices has a voltage
       across it.

The flip-flop's table of Q against CLK in the power group is the mean of the two clock edges, because Liberty
gives one internal power group for each related pin. Note that an output's table holds the whole energy of the
edge, the clock's part included, as signoff's arcs check measures it. A power tool that adds the CLK pin's table
on every clock edge counts the clock's part twice on the edges that move Q.

Before every CLK to Q edge of the flip-flop, two clock edges store the opposite value. The second of them
rewrites the value that the latch already holds, and the end of that pulse kicks the storage node about a tenth
of the supply past its rail. The write under test then starts from that level, which is the slowest start. In a
register that stores the same bit on several edges in a row, the flip-flop meets this case in normal use.

Setup and hold
--------------

A constraint is found by bisection in one ngspice run, with 6 fF on the output and time steps of at most 10 ps.
The parts setup_rise and hold_rise of wb_detff_1 at tt_025C_1v80, run with the largest step set to 5, 10 and
20 ps, gave tables that differ from those of 5 ps by up to 1.5 ps at 10 ps and up to 5.4 ps at 20 ps. The search
takes 10 steps over a
range of 2 to 2.4 ns (a resolution of 2 to 2.4 ps), which holds the constraints of the three corners with half a
nanosecond or more to spare: 1.5 to -0.5 ns for the latch's setup, 0.5 to -1.5 ns for its hold, 1.2 to -1.2 ns
for the flip-flop's setup and 2 to -0.3 ns for its hold, which reaches 1.2 ns at ss_100C_1v60 because the pulse of
the falling clock edge ends that long after the edge. The search checks that its first step passes, its second fails, its results are monotonic and
that it closes to its resolution, and stops the build otherwise.

.. list-table::
   :header-rows: 1

   * - Constraint
     - D passes when
   * - Setup of the flip-flop, on each clock edge
     - Q ends within 10% of the new value's rail, and crosses half the supply no later than 10% past the clock to
       Q delay with D early
   * - Hold of the flip-flop, on each clock edge
     - the same, with D leaving the stored value at the hold time
   * - Setup of the latch, against P falling
     - Q ends within 10% of the new value's rail, and crosses half the supply no later than 10% past the D to Q
       delay with D early
   * - Hold of the latch, against P falling
     - Q stays within 10% of its rail from P's 50% crossing on

A hold table is named by the move of D that it limits: ``rise_constraint`` of a hold is for D rising after the
edge, out of a stored zero.

A limit of these definitions was found in this stage, in a trial with narrower search ranges that was not kept.
The reference delay is taken at the first step of the search, at the top of its range. With the slowest D slew
(1.5 ns, a ramp of 2.5 ns), D still moves within the pulse even there, so the reference at that slew already
carries some of the degradation. In the trial of setup_fall and hold_rise at ss_100C_1v60, whose first steps lay
0.8 to 0.85 ns closer to the edge, the flip-flop's setup and hold at that slew moved by up to 74 ps, while the
faster slews moved by under 2 ps, the search's resolution. The constraints at the slowest D slew therefore depend
on where the search starts, and a reference taken with D settled before the edge would give other values there.

Second simulations of the flip-flop
-----------------------------------

``signoff`` simulates the Liberty delays, slews, pin capacitance, energy and leakage again, but it skips the
constraints of a cell with ``clocked_on_also`` and compares leakage only in states that a DC operating point keeps.
The setup and hold of wb_detff_1, its internal power of Q against CLK and one leakage state with Q unlike D are
therefore compared with decks of their own, which share no code with the characteriser, on the same netlists at
tt_025C_1v80. You run the comparison with::

    python3 -m wanderbits.crosscheck

It reads build/views/lib/wb_tt_025C_1v80.lib and the netlists in build/netlists, runs four ngspice processes,
three at a time, under build/spice/crosscheck, and takes about 80 s. It prints each comparison and exits with a
non-zero code when one misses, when a run gives no figure, or when the Liberty file is older than the netlists.
``make check`` runs it through its unit tests. The ss and ff corners are not compared.

.. list-table::
   :header-rows: 1

   * - Figure
     - Point
     - Own run
     - Agrees when
   * - Setup and hold on both clock edges, for D rising and D falling
     - CLK 0.1 ns, D 0.01 ns, 6 fF on Q
     - one flip-flop for each offset from the Liberty value less 5 ps to the value plus 5 ps in steps of 1 ps,
       and one with D 1 ns clear of the edge for the reference delay
     - the value plus 5 ps passes and the value less 5 ps fails
   * - Internal power of Q against CLK, rise_power plus fall_power
     - CLK 0.01 ns, 6 fF on Q
     - VPWR integrated over 2 ns from the start of each of four clock edges, which make Q rise and fall on both
       clock edges, less the load's C V^2 where Q rises, averaged over the two clock edges
     - within 10%
   * - Leakage in CLK&!D&Q
     - DC operating point with gmin at 1e-15
     - wb_pulsegen_1 with CLK high plus wb_pulselatch_1 closed with D low, each on its own supply
     - within 15%

A trial passes on the characteriser's definition of a constraint. The margin of 5 ps is tight enough that a
Liberty file with a likely mistake fails: the command considers one table doubled or halved, the clock edges of
the setup or of the hold tables swapped, and the moves of D swapped in one timing group, and it refuses the points
of any such mistake that its own values would let pass. A mistake that moves no value by more than 5 ps is only
noted. At this point the setups for D rising and D falling lie within 5 ps of each other, so a swap of the D
moves in a setup table cannot be told from a correct file. The constraints are taken at the second CLK slew,
because at the first a setup lies within 17 ps of zero, where half its value is within reach of the margin.

For the leakage, the latch's storage node S is held at 0 V by a voltage source, because the operating point would
otherwise leave the floating node where its leakage currents balance.

All ten comparisons pass. An own run's constraint is its least passing offset, so the threshold lies up to 1 ps
below it.

.. list-table:: Output of ``python3 -m wanderbits.crosscheck`` on the Liberty that ``make characterise`` wrote
   :header-rows: 1

   * - Figure
     - Liberty
     - Own run
     - Difference
   * - setup_rising rise_constraint
     - -157.03 ps
     - -156.03 ps
     - 1.00 ps
   * - setup_rising fall_constraint
     - -161.72 ps
     - -159.72 ps
     - 2.00 ps
   * - hold_rising rise_constraint
     - 416.50 ps
     - 415.50 ps
     - -1.00 ps
   * - hold_rising fall_constraint
     - 463.67 ps
     - 461.67 ps
     - -2.00 ps
   * - setup_falling rise_constraint
     - -288.28 ps
     - -288.28 ps
     - 0.00 ps
   * - setup_falling fall_constraint
     - -290.62 ps
     - -290.62 ps
     - 0.00 ps
   * - hold_falling rise_constraint
     - 549.02 ps
     - 549.02 ps
     - 0.00 ps
   * - hold_falling fall_constraint
     - 596.19 ps
     - 595.19 ps
     - -1.00 ps
   * - Internal power of Q against CLK
     - 159.15 fJ
     - 159.08 fJ
     - -0.07 fJ
   * - Leakage in CLK&!D&Q
     - 12.93 pW
     - 12.93 pW (10.047 and 2.883 pW)
     - 0.00 pW

Second simulation of the arbiter
--------------------------------

The arbiter's setup and hold of T against the rise of B are the race itself. The characteriser finds them by
bisection: setup is the least lead of T's half-supply crossing over B's at which R still rises no later than 1.1
times its delay with T far ahead, and hold is the least lag at which R stays within 10% of VGND. signoff runs the
arbiter on its own sequence of vectors, in which T and B never switch together, and does not simulate these
constraints. They are compared with a deck of their own, on the same netlist, at one point of the tables at each
corner::

    python3 -m wanderbits.crosscheck --arbiter --corner CORNER

The point is B at 0.01 ns and T at 0.15 ns, where setup and hold lie at least 15 ps from zero, from each other and
from their transposed values, so that a doubled, halved, negated, swapped or transposed table would fail. One
deck holds 23 copies of the cell with 6 fF on R, on one B ramp: a reference with T 1 ns ahead, and trials from the
Liberty value less 5 ps to the value plus 5 ps in steps of 1 ps, each for setup and for hold. A run takes about
13 s. Both comparisons pass at each corner.

.. list-table:: Output of ``python3 -m wanderbits.crosscheck --arbiter`` on the Liberty of the race cells' landing
   :header-rows: 1

   * - Corner
     - Figure
     - Liberty
     - Own run
   * - tt_025C_1v80
     - setup_rising
     - 41.02 ps
     - 40.02 ps
   * - tt_025C_1v80
     - hold_rising
     - -30.47 ps
     - -29.47 ps
   * - ss_100C_1v60
     - setup_rising
     - 62.11 ps
     - 61.11 ps
   * - ss_100C_1v60
     - hold_rising
     - -44.53 ps
     - -44.53 ps
   * - ff_n40C_1v95
     - setup_rising
     - 22.27 ps
     - 22.27 ps
   * - ff_n40C_1v95
     - hold_rising
     - -15.23 ps
     - -15.23 ps

On the tables' diagonal, with equal slews, the hold is 1.2 ps, one step of the bisection's resolution. That
agrees with the bench ``race``, which finds the arbiter's decision point within 0.014 ps of zero (see the PUF
guide, "PUF cells", section "Race bench").

Beside the kit's cells
----------------------

You compare the inverters and buffers with the kit's cells of the same function and drive with::

    python -m wanderbits.compare

It extracts sky130_fd_sc_hd__inv_1, inv_2, inv_4, buf_1 and buf_4 with ``signoff extract``, characterises them at
tt_025C_1v80 with the same plan as the project's cells, on the same grid, and prints both at an input slew of
0.15 ns and 6 fF for each unit of drive (24 fF for the cells of drive 4). It takes about 18 s on five cores and is not
part of CI. The kit's figures come from the very plan whose results for the project's cells the arcs check of
``signoff run`` simulates again. The run on this stage's characterisation gave (ours / kit's, and their ratio):

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Rise delay (ps)
     - Fall delay (ps)
     - Energy of an edge (fJ)
     - A capacitance (fF)
   * - wb_inv_1
     - 4.80 / 3.75
     - 131.5 / 130.5 (1.01)
     - 75.4 / 74.7 (1.01)
     - 3.0 / 2.8 (1.06)
     - 2.6 / 2.4 (1.06)
   * - wb_inv_2
     - 4.80 / 3.75
     - 127.4 / 127.4 (1.00)
     - 72.4 / 72.3 (1.00)
     - 4.3 / 4.3 (1.00)
     - 4.9 / 4.7 (1.04)
   * - wb_inv_4
     - 7.99 / 6.26
     - 127.4 / 127.9 (1.00)
     - 72.3 / 72.7 (0.99)
     - 8.5 / 8.8 (0.97)
     - 9.5 / 9.6 (0.99)
   * - wb_buf_1
     - 6.39 / 3.75
     - 144.9 / 146.5 (0.99)
     - 168.5 / 159.7 (1.05)
     - 9.2 / 8.5 (1.09)
     - 2.1 / 2.2 (0.93)
   * - wb_buf_4
     - 11.19 / 7.51
     - 194.2 / 171.1 (1.13)
     - 210.4 / 215.8 (0.98)
     - 26.8 / 26.9 (1.00)
     - 2.5 / 2.6 (0.97)

The devices are those of the kit's cells, so the delays and energies agree within a few percent. The area is
larger because the row is 3.33 um high against the high-density library's 2.72 um, and the cells of the kit's
high-speed library on the same row and site (its LEF in the flow's sky130hs platform) have exactly the areas of
ours. wb_buf_4 rises 13% slower than the kit's buf_4: its first stage is one inverter with the widest PMOS the
row allows, and its rise and fall delays lie 16 ps apart at this point, which the clock tree wants.

The flip-flop's datasheet compares it with the kit's sky130_fd_sc_hd__dfxtp_1 characterised the same way::

    python -m wanderbits.compare --flop

which extracts the kit cell and runs at the three corners the setup and hold plans of wb_detff_1's rising edge,
with a wider hold search (-1.5 to 0.8 ns, since the kit cell's hold is negative down to -0.67 ns at ss), and its
leakage in each state of CLK, D and Q. The kit cell is static, so no node is held. Each state is set with a
``.nodeset`` on both latches of the cell, which ngspice releases after the first iterations, and the run checks
that Q ends at the stored level. The results go to build/compare. It takes about 2 minutes on three cores and is
not part of CI. At tt_025C_1v80 and ff_n40C_1v95 the setup and hold agree with the kit's Liberty within 6 ps. The
flip-flop guide's datasheet gives the figures.

Liberty
-------

The inverters have their A to Y arc and the buffers their A to X arc. The tie cells have one output, HI or LO,
with the function "1" or "0" and no arc. wb_pulselatch_1 is a ``latch`` group enabled by P, with a D to Q arc while
P is high,
a ``rising_edge`` arc from P to Q, and setup and hold of D against the falling edge of P. PB is an input with a
capacitance and no arc, since it always moves against P. wb_detff_1 is an ``ff`` group with
``clocked_on : "CLK"`` and ``clocked_on_also : "!CLK"``, with ``rising_edge`` and ``falling_edge`` arcs from CLK to Q
and setup and hold of D on both edges. The tap and fill cells carry their area and supply pins.

wb_pulsegen_1 has its CLK pin with capacitance and energy, and P and PB as outputs without a function, each with
a ``rising_edge`` and a ``falling_edge`` arc from CLK. In each arc the start of the pulse is one table and its end
the other: for P, ``cell_rise`` is the start and ``cell_fall`` the end, and for PB the other way round. The CLK
pin's energy holds the whole pulse with 2 fF on each output, and the output arcs carry no power tables.
``max_capacitance`` is the top of the generator's load grid, 2.5 fF. OpenSTA propagates no clock through these
arcs, so a latch that the generator drives has no clock at its P pin (see the flip-flop guide, "Use in a
block").

signoff's arcs check cannot simulate these arcs, because it times an output from one settled level to the other
and the generator's outputs return to their level after every edge. Its logic check wants each output to take two
settled levels. Both are listed in signoff/pending as 'tool:' items. The bench ``pulse_model`` stands in for both
(see the flip-flop guide, "Timing views of the pulse generator"). The pulse itself, against the latch's write
time, is judged by the bench ``pulse``.

The launch splitter has an A to XT and an A to XB arc. The race stage's outputs have the functions
``!((C&B)|(!C&T))`` and ``!((C&T)|(!C&B))`` and one timing group for each arc, with its ``when`` and its sense, so
eight in all, and its timed Verilog model has one conditional path for each. The arbiter is a ``latch`` group with
``enable : "!B"``, ``data_in : "T"`` and ``clear : "!T"``. R has a ``combinational`` arc from T when !B, a
``clear`` arc from T (fall tables only), and a ``falling_edge`` arc from B when T (rise tables only), and T has
``setup_rising`` and ``hold_rising`` against B with rise tables only, since T's fall clears R whenever it comes.

The timed Verilog models are the hand-written models of cells/ with a ``specify`` block. Each delay is the middle
point of its table at tt_025C_1v80, and each ``$setuphold`` takes the larger of the D rising and D falling values
at the middle point. The generator's model has one edge path for each output and clock edge, such as
``(posedge CLK => (P : CLK)) = (start, end)``. Its body holds P high for ``HOLD`` after each edge, which the
writer sets midway between the latest start and the earliest end of the four pulses. Icarus drops an output pulse
that ends before its path delay has passed, so the hold must outlast every start, and the path delays then
place both ends of the pulse. Without ``specify`` (Icarus without ``-gspecify``) P is high for ``HOLD`` from the
edge itself.

Characterisation and Liberty
============================

Every logic cell is characterised with ngspice on the netlist that ``signoff extract`` writes, which is the netlist
that the sign-off simulates again. The results become one Liberty file for each corner and timed Verilog models.
You build them with::

    make characterise

which draws the cells, extracts wb_inv_1, wb_pulsegen_1, wb_pulselatch_1 and wb_detff_1, characterises them at
the three corners and writes build/views/lib/wb_CORNER.lib and build/views/verilog/CELL.v. ``make views`` copies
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

The device models are the kit's combined models (libs.tech/combined). Loading them takes about 5 s, so one ngspice
process serves one cell, one part of its plan and one corner, and steps through the plan with ``alterparam`` and
``reset``. Each process runs in its own folder under build/characterise with one thread, and ``make`` spreads the
processes over ``JOBS`` cores (default: all). You can run one part alone, for example::

    python3 -m wanderbits.characterise wb_detff_1 constraints_rise tt_025C_1v80

.. list-table:: Parts of the plan
   :header-rows: 1

   * - Cell
     - Parts
   * - wb_inv_1
     - arcs
   * - wb_pulsegen_1
     - pins
   * - wb_pulselatch_1
     - arcs, constraints
   * - wb_detff_1
     - arcs, constraints_rise, constraints_fall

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
       and 0.4 ns, P of the latch: 0.01, 0.02, 0.04, 0.08 and 0.15 ns), loads 0.5, 2, 6, 20 and 60 fF
   * - Setup and hold index
     - the first, third and fifth slew of the clock pin and of D
   * - Pin capacitance
     - the charge that the pin's source delivers over one edge, over the supply, at the second slew of the pin's
       index with 2 fF on the output. P and PB of the latch move together.
   * - Internal energy
     - the energy drawn from VPWR from the start of the input edge until 3 ns after it ends, less the load's
       C V^2 where the output rises. An output's table is the whole energy of the edge that moves it. An input's
       table (CLK and D of the flip-flop, CLK of the generator, D and P of the latch) is the energy of an edge
       that leaves the output where it is.
   * - Leakage
     - VPWR current times the supply at the DC operating point of each state, with gmin at 1e-15. A closed
       latch's storage node is held at its level through a switch, because the operating point would otherwise
       put the floating node near mid-supply.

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

A constraint is found by bisection in one ngspice run, with 6 fF on the output and time steps of at most 10 ps
(20 ps moved a constraint by up to 5 ps, and 10 ps stays within 1.5 ps of 5 ps). A setup is searched from 1.5 ns
down to -1 ns and a hold from 2.5 ns down to -1 ns, in 12 steps (0.61 and 0.85 ps), since the pulse of the falling
clock edge ends over a nanosecond after the edge at ss_100C_1v60. The search checks that its first step passes, its second fails, its results are monotonic and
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

Liberty
-------

wb_inv_1 has its A to Y arc. wb_pulselatch_1 is a ``latch`` group enabled by P, with a D to Q arc while P is high,
a ``rising_edge`` arc from P to Q, and setup and hold of D against the falling edge of P. PB is an input with a
capacitance and no arc, since it always moves against P. wb_detff_1 is an ``ff`` group with
``clocked_on : "CLK"`` and ``clocked_on_also : "!CLK"``, with ``rising_edge`` and ``falling_edge`` arcs from CLK to Q
and setup and hold of D on both edges. wb_pulsegen_1 has its CLK pin with capacitance and energy, and P and PB as
outputs without a function. Its pulse is judged by the bench ``pulse``. The tap and fill cells carry their area
and supply pins.

The timed Verilog models are the hand-written models of cells/ with a ``specify`` block. Each delay is the middle
point of its table at tt_025C_1v80, and each ``$setuphold`` takes the larger of the D rising and D falling values
at the middle point.

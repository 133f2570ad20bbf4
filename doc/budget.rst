Time budget
===========

CI must finish within 60 minutes on a machine of 2 cores. Each stage has a budget, and ``.ci/run`` prints the
time of each stage as it ends (lines that start with ``stage``), so that growth is seen early. A stage that grows
past its budget is cut in what it simulates, never in what it checks.

The measured times below come from ``bash .ci/run`` on a clean clone with an empty HOME, on this project's
8-core machine, once held to two cores with ``taskset -c 0,1`` (commit cce1b88, with the race cells) and once with
all cores (commit 17d2fdb, which differs from it only in tests, the crosscheck's code outside CI and comments).
Stages that are not built yet have no measurement.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget, 2 cores
     - Budget, 8 cores
     - Measured, 2 cores
     - Measured, 8 cores
   * - install and unit tests
     - 5 min
     - 4 min
     - 41 s + 98 s
     - 34 s + 66 s
   * - draw the cells and write their LEF
     - part of the next row
     - part of the next row
     - 1 s
     - 1 s
   * - draw, extract and characterise the cells at three corners
     - 12 min
     - 4 min
     - 15 min 13 s (1 s + 9 s + 903 s), over its budget
     - 3 min 56 s (1 s + 3 s + 232 s)
   * - ORFS test block
     - 5 min
     - 3 min
     - 68 s
     - 46 s
   * - ``signoff run`` cells
     - 15 min
     - 6 min
     - 435 s
     - 108 s
   * - macro generation
     - 2 min
     - 1 min
     - not built yet
     - not built yet
   * - ``signoff run`` macro
     - 10 min
     - 4 min
     - not built yet
     - not built yet
   * - Monte Carlo study, 8 chips
     - 8 min
     - 3 min
     - not built yet
     - not built yet
   * - total
     - 57 min
     - 25 min
     - 25 min 57 s
     - 8 min 11 s

The characterisation runs 66 ngspice processes, one for each cell, part of its plan and corner, on ``JOBS`` cores
(all of them by default). On 2 cores it now takes 903 s against its budget of 720 s. The processes took 1797 s of
processor time, so the two cores were busy throughout: 1171 s went to the flip-flop, 265 s to the race stage,
150 s to the arbiter, 111 s to the pulse latch and 26 s to the launch splitter, whose parts at three corners the
race cells added (441 s). The flip-flop's parts took 827 s in the 618 s run of an earlier stage and 1171 s in this
run on the same plans, so this machine ran them about 40% slower than then; without the race cells this run would
have taken about 680 s. The overrun is on the pending list. Two cuts in what it simulates, not in what it checks,
are open: the race stage's C arcs and the launch splitter's arcs each run the same stimulus once for every output,
though one run could time both outputs (about 70 s of processor time), and the flip-flop's setup and hold searches
take 12 transients for each point. The inverters, buffers and ties of the previous stage first took it to 838 s on 2 cores,
past its budget, and about 6 s of every process went to reading the kit's combined model library. Each deck now
includes only the section of its process (see the characterisation guide), which gives the same Liberty files byte
for byte and brought the stage to 618 s in that stage's 2-core run. The run in the table above took 446 s with the
same decks. The four parts of the flip-flop's setup and hold at each corner take two thirds of the processor time
(827 of 1230 s in the 618 s run). On 8 cores the longest single process, a setup or hold part of the flip-flop, sets
the stage's time.

The ORFS stage places and routes the test block on ``NUM_CORES`` cores (all by default), writes its reports with
OpenROAD and checks its tap reach. It routes again only when the platform or flow/block changed.

The unit tests include the second simulations of the flip-flop at tt_025C_1v80 (ngspice on three cores), short
ngspice runs of the spice module, the tie cells and one search deck of the pulse study, and Yosys runs against the
platform. The cells' ``signoff run`` covers every check of the eighteen cells, the benches ``pulse``, ``paper`` and
``race`` at the three corners and the routed block among them. The race bench takes 25 to 35 s a corner on one
core. With the three race cells and the bench the stage took 435 s on 2 cores, against 234 s before them on a
machine that ran the flip-flop's characterisation about 40% faster. The paper bench starts five ngspice runs a corner, about 95 s
of processor time a corner, and took the stage from 153 s to 234 s on 2 cores. The pulse study itself
(``python3 -m wanderbits.pulse``, three corners on the schematics), the retention bench, ``make paper`` and ``make
datasheet`` are not part of CI. ``make datasheet`` took 3 min 21 s on six cores (``taskset -c 2-7 make datasheet
JOBS=6``), 66 s of it the paper bench and 53 s the kit flip-flop's characterisation.

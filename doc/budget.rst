Time budget
===========

CI must finish within 60 minutes on a machine of 2 cores. Each stage has a budget, and ``.ci/run`` prints the
time of each stage as it ends (lines that start with ``stage``), so that growth is seen early. A stage that grows
past its budget is cut in what it simulates, never in what it checks.

The measured times below come from ``bash .ci/run`` on a clean clone with an empty HOME, on this project's
8-core machine, once held to two cores with ``taskset -c 0,1`` and once with all cores, both at commit a200bd7,
with the pulse generator's timing arcs. Stages that are not built yet have no measurement.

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
     - 16 s + 33 s
     - 15 s + 31 s
   * - draw the cells and write their LEF
     - part of the next row
     - part of the next row
     - 1 s
     - 1 s
   * - draw, extract and characterise the cells at three corners
     - 12 min
     - 4 min
     - 6 min 55 s (0 s + 3 s + 412 s)
     - 1 min 49 s (0 s + 1 s + 108 s)
   * - ORFS test block
     - 5 min
     - 3 min
     - 29 s
     - 24 s
   * - ``signoff run`` cells
     - 15 min
     - 6 min
     - 207 s
     - 56 s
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
     - 11 min 40 s
     - 3 min 56 s

The characterisation runs 66 ngspice processes, one for each cell, part of its plan and corner, on ``JOBS`` cores
(all of them by default). On 2 cores it took 412 s against its budget of 720 s. The processes took 818 s of
processor time, so the two cores were busy throughout: 443 s went to the flip-flop, 147 s to the race stage, 87 s to
the arbiter, 67 s to the pulse latch, 23 s to the pulse generator (18 s of it the pulse's arcs) and 17 s to the
launch splitter. At commit cce1b88, without the generator's arcs, the same stage took 903 s on 2 cores and 1797 s of
processor time, 1171 s of it the flip-flop's parts on the same plans, so that run's machine was about 2.6 times
slower on them. An 8-core machine of this project, held to two cores at commit 70994f6, which changed only
documents, took 665 s for the stage and 1324 s of processor time, 707 s of it the flip-flop's, 1.6 times the run in
the table, and 1111 s for the whole of ``.ci/run``. On a machine as slow as that of cce1b88 the stage would again be
over its budget, which is on the pending list. Two cuts in what it simulates, not in what it checks, are open: the
race stage's C arcs and the launch splitter's arcs each run the same stimulus once for every output, though one run
could time both outputs (about 70 s of processor time), and the flip-flop's setup and hold searches take 12
transients for each point. The inverters, buffers and ties of the previous stage first took it to 838 s on 2 cores,
past its budget, and about 6 s of every process went to reading the kit's combined model library. Each deck now
includes only the section of its process (see the characterisation guide), which gives the same Liberty files byte
for byte and brought the stage to 618 s in that stage's 2-core run. The four parts of the flip-flop's setup and hold
at each corner take two thirds of the processor time (827 of 1230 s in the 618 s run). On 8 cores the longest single
process, a setup or hold part of the flip-flop, sets the stage's time.

The ORFS stage places and routes the test block on ``NUM_CORES`` cores (all by default), writes its reports with
OpenROAD and checks its tap reach. It routes again only when the platform or flow/block changed.

The unit tests include the second simulations of the flip-flop at tt_025C_1v80 (ngspice on three cores), short
ngspice runs of the spice module, the tie cells and one search deck of the pulse study, and Yosys runs against the
platform. The cells' ``signoff run`` covers every check of the eighteen cells, the benches ``pulse``, ``paper``,
``race`` and ``pulse_model`` at the three corners, the fault ``pulse_model_without_paths`` and the routed block
among them. The race bench takes 25 to 35 s a corner on one core, and ``pulse_model`` 2.6 s at ss_100C_1v60 with
``signoff sim``. With the three race cells and the bench the stage took 435 s on 2 cores at cce1b88, on the slower
machine. The paper bench starts five ngspice runs a corner, about 95 s
of processor time a corner, and took the stage from 153 s to 234 s on 2 cores. The pulse study itself
(``python3 -m wanderbits.pulse``, three corners on the schematics), the retention bench, ``make paper`` and ``make
datasheet`` are not part of CI. ``make datasheet`` took 3 min 21 s on six cores (``taskset -c 2-7 make datasheet
JOBS=6``), 66 s of it the paper bench and 53 s the kit flip-flop's characterisation.

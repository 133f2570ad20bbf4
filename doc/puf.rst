PUF cells
=========

Each response bit of the wander-bits PUF macro is an arbiter PUF. A launch edge enters two arms of race stages,
each challenge bit either passes the arms straight or crosses them, and an arbiter tells which arm's edge came
first. Three cells build the bit: the launch splitter wb_launch_1, the race stage wb_racestage_1 and the arbiter
bit cell wb_pufbit_1. A wb_pulselatch_1 captures the arbiter's decision on the next clock edge.

The arms of one chip differ only by device mismatch, which is what makes the bit. A difference that the drawing
puts between the arms is a bias on every chip alike, and no Monte Carlo study removes it. Each race cell is
therefore drawn mirror-symmetric about its vertical centre line, with the pins of the two arms at mirror-image
places, so that both arms see the same devices, contacts, wires and loads and so that the macro's router can give
a racing pair mirror-image wires.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Devices
     - Width
     - Area
   * - wb_launch_1
     - XT = XB = A, through two equal buffers
     - 8
     - 7 sites
     - 11.19 um2
   * - wb_racestage_1
     - YT = !(C ? B : T), YB = !(C ? T : B)
     - 16
     - 15 sites
     - 23.98 um2
   * - wb_pufbit_1
     - R is set when T rises while B is low, and cleared while T is low
     - 14
     - 11 sites
     - 17.58 um2

Every race cell is an odd number of sites wide, so that its centre line lies on an li1 track and the pins of the
two arms lie on tracks too.

A race
------

While LAUNCH is low, both arms rest at equal levels and every arbiter is reset. When LAUNCH rises, the launch splitter sends the edge
into both arms. Each race stage passes the arms straight when its challenge bit C is 0 and crosses them when C is
1, and inverts both. The arm whose edge reaches the arbiter first pulls its own NAND output low, which holds the
other high, and R is 1 when T came first.

The arbiter must see rising edges on both inputs, because both inputs low is its reset. The launch splitter does
not invert and each race stage does, so after K stages a rising launch edge reaches the arbiter rising when K is
even and falling when K is odd. The macro generator must therefore accept only an even K, K = 0 included (the
arbiter is then released straight from the launch splitter and acts as a latch PUF), and refuse an odd K with an
error that says so; the generator comes with the macro. With an even K the arbiter's inputs are low while LAUNCH is low, so every arbiter is reset.

Launch splitter
---------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A
     - input
     - the launch edge
   * - XT, XB
     - output
     - the launch edge into the T and the B arm
   * - VPWR, VGND, VPB, VNB
     - supply, bias
     - power, ground, N-well and substrate

.. list-table::
   :header-rows: 1

   * - Devices
     - W/L (um)
     - Net
     - Reason
   * - XMN0, XMP0 and XMN1, XMP1
     - 0.42/0.15, 0.64/0.15
     - AT = !A, AB = !A
     - the first stage of each arm's buffer, as small as the row's buffers use, so that A carries about 3.8 fF
   * - XMN2, XMP2 and XMN3, XMP3
     - 0.65/0.15, 1.0/0.15
     - XT = !AT, XB = !AB
     - the drive of wb_inv_1; each arm drives one race stage input, about 7 fF

A is one pin on the centre line. Its poly contact between the two first stages joins both gates, and those two
fingers share a source column on the centre line. Nothing else crosses the centre line but the rails, so the whole
cell is its own mirror image and its extracted capacitances are equal net for net.

Race stage
----------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - T, B
     - input
     - the arms
   * - C
     - input
     - challenge bit: 0 passes the arms straight, 1 crosses them; must be stable from before LAUNCH rises
   * - YT, YB
     - output
     - YT = !(C ? B : T), YB = !(C ? T : B)
   * - VPWR, VGND, VPB, VNB
     - supply, bias
     - power, ground, N-well and substrate

.. list-table::
   :header-rows: 1

   * - Devices
     - W/L (um)
     - Net
     - Reason
   * - XMN0, XMP0 and XMN1, XMP1
     - 0.42/0.15, 0.64/0.15
     - NCT = !C, NCB = !C
     - one complement of C for each half, so that C reaches both halves alike from the centre line; C settles
       while LAUNCH is low, so these set only C's capacitance
   * - XMN2, XMP2 and XMN5, XMP5
     - 0.42/0.15, 0.64/0.15
     - T onto MT, B onto MB
     - the straight transmission gates, NMOS and PMOS in parallel so that both edges pass
   * - XMN3, XMP3 and XMN6, XMP6
     - 0.42/0.15, 0.64/0.15
     - B onto MT, T onto MB
     - the crossed transmission gates, equal to the straight ones, so that every arm node drives one straight and
       one crossed input
   * - XMN4, XMP4 and XMN7, XMP7
     - 0.65/0.15, 1.0/0.15
     - YT = !MT, YB = !MB
     - the drive of wb_inv_1, which restores each arm's edge for the next stage's transmission gates

C is one pin on the centre line. Its poly contact joins the gates of the two C inverters, which share a source
column on the centre line, and C's poly runs out to the transmission gates of both halves. Everything of the T half
has its mirror image in the B half but two wires: T must also reach the crossed gate of the B half and B that of
the T half. Two nets cannot both cross a mirror line in a mirror-symmetric drawing, because the image of one net's
crossing point would be the other's, so these two met1 wires are the one exception. They run on the met1 tracks at
0.925 and 1.665 um, across the middle of the row, where both cross the same straight li1 columns of the
transmission gates, and each has the wire from MT (or MB) on one side and a link of NCT (or NCB) on the other,
which is drawn twice so that both crossing wires see one. Two short met1 stubs on the links trim the couplings
of T and B to NCT and NCB.

Matching the total capacitance of T and B is not enough. A first drawing had the totals within 0.33 aF, but T
coupled 33 aF more to MT, which switches with it, and B more to a rail, and the race bench found 0.94 ps of stage
skew at tt. The drawing now matches each coupling of one arm with that of its image (T to MT with B to MB, T to MB
with B to MT, and so on) within 1.25 aF, which left T 9.7 aF short of B in its coupling to C and 1.2 aF heavier in
total. The characterised input capacitances of T and B now agree to 1 aF (7.420 and 7.419 fF at
tt_025C_1v80, lib/wb_tt_025C_1v80.lib), where the first drawing gave 7.36 and 7.42 fF.

Arbiter bit cell
----------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - T, B
     - input
     - the arms; both low reset the arbiter
   * - R
     - output
     - 1 when T rose first, 0 when B rose first or T is low
   * - VPWR, VGND, VPB, VNB
     - supply, bias
     - power, ground, N-well and substrate

The internal nets are NT and NB, the NAND outputs, and RB, the output of the inverter on NB.

.. list-table::
   :header-rows: 1

   * - Devices
     - W/L (um)
     - Net
     - Reason
   * - XMN0, XMN1, XMP0, XMP1
     - 0.65/0.15 (N), 0.42/0.15 (P)
     - NT = !(T & NB)
     - the NAND of T, with T on the NMOS next to the output so that the racing input acts first; the wider NMOS
       stack gives the latch its gain when both outputs fall together
   * - XMN2, XMN3, XMP2, XMP3
     - 0.65/0.15 (N), 0.42/0.15 (P)
     - NB = !(B & NT)
     - the NAND of B, equal to that of T
   * - XMN4, XMP4 and XMN5, XMP5
     - 0.42/0.15, 0.64/0.15
     - R = !NT, RB = !NB
     - equal inverters, so that both NAND outputs carry the same load; only R leaves the cell
   * - XMN6, XMP6
     - 0.42/0.15, 1.0/0.15
     - RL = !RB, left open
     - a dummy load on RB equal to the input of the wb_pulselatch_1 that R drives

The NAND of T and the inverter onto R lie in the left half, their images in the right half. The cross-coupling is
the exception to the mirror, for the same reason as the race stage's crossing: NT and NB reach the feedback gates
of the other half on two li1 wires of equal length, each with one poly contact, at equal distances from the centre
line's rail contacts. A short li1 stub on NT's wire brings NT and NB within 0.17 aF of each other. The dummy load
has no image, so the left end holds a bare poly line tied to R in its place, which gives NT the coupling that NB
gets from the dummy's gate. R carries 0.15 fF more wiring than RB for it.

In Liberty the arbiter is a latch opened by B low: ``enable : "!B"``, ``data_in : "T"`` and ``clear : "!T"``. Its
arcs are T to R while B is low (rise and fall), T clearing R while B is high, and B's fall opening the latch onto a
T that is high. T carries ``setup_rising`` and ``hold_rising`` against B: the race itself, found by bisection as
the least lead of T that still wins with no more than a tenth more delay, and the least lag of T that leaves R low.
``signoff run`` runs the arbiter's logic on its own sequence, in which T and B never switch together, and does not
simulate these constraints. ``python3 -m wanderbits.crosscheck --arbiter --corner CORNER`` simulates them again at
one point of the tables.

Race bench
----------

The bench ``race`` (``benches/race.py``, code in wanderbits/race.py) runs the extracted race cells as the macro
drives them. An ideal 50 ps ramp drives a wb_buf_1, the macro's launch driver, which drives A of wb_launch_1. XT
and XB drive T and B of the race stage under test, whose outputs drive a second race stage with C = 0, whose
outputs drive the arbiter, and R drives D of a closed wb_pulselatch_1. Every output is thus loaded by the cell
that follows it. ``signoff run signoff/wb_cells.toml`` runs the bench at each corner and judges four figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Definition
   * - launch_skew_ps
     - at most 0.15 ps
     - the difference between the delays from A to XT and from A to XB, the larger of both edges (and of a
       stage with C = 0 and with C = 1 behind it)
   * - stage_skew_ps
     - at most 0.15 ps
     - the largest difference between the two arms' delays through the race stage over C = 0 and 1 and both
       input edges, each arm taken from its own input pin to its own output pin
   * - arbiter_offset_ps
     - at most 0.25 ps
     - the input skew at the arbiter's pins at which it decides either way
   * - resolve_ps
     - at most 2000 ps
     - from the later input crossing half the supply until NT and NB are within 10% of opposite rails, 1 ps of
       input skew either way, the larger

A skew is the arrival at B less the arrival at T, positive when T comes first and R is 1. Each arm delay is taken
in ngspice as the difference of two crossings, because ngspice prints a crossing time to 7 digits, which is 1 fs at
1 ns. The falling input edge is run twice, once with the arbiter holding each decision, because a decided arbiter
loads the arms of the stage ahead of it unequally. That load alone gives the schematics a stage skew of 0.047 ps,
and the bench keeps the larger of the two.

The decision point is found by bisection in one ngspice process. Two ramps, each as long as a launch output's
fall, drive the stage ahead of the arbiter at plus and minus half the trial skew, and the skew at the arbiter's
pins is taken from the measured crossings. The bracket starts at -1 and +0.99 ps, so that no trial lies at
exactly zero, where only the simulator's round-off decides; if both ends decide alike, it widens to -10 and
+9.9 ps, then to -100 and +99 ps, and the bench fails beyond that. No trial comes closer to zero than 0.001 ps,
and the bisection stops at 0.01 ps. Every trial runs at least 3 ns past the later input and must end with NT, NB
and R settled. A decision that does not come, a failed ngspice run or a garbled measurement stops the bench
with its reason, and no figure is printed. The time step is 0.5 ps with ``reltol=1e-5``. In a trial on the
schematics at tt, whose script is not kept, an applied skew of 0.02 ps read back as 0.0198 ps at the arbiter's
pins, and a run at a 0.1 ps step and ``reltol=1e-7`` moved the arm differences (0.39 to 0.53 ps, with 0.05 fF
added on YB) by under 0.0002 ps.

The figures below come from ``signoff run signoff/wb_cells.toml`` on the extracted cells at the landing of the
race cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - launch_skew_ps
     - 0.0107
     - 0.0144
     - 0.0099
   * - stage_skew_ps
     - 0.0311
     - 0.0361
     - 0.0280
   * - arbiter_offset_ps
     - 0.0085
     - 0.0134
     - 0.0094
   * - resolve_ps
     - 355.21
     - 766.74
     - 216.24
   * - launch delay, A rising to XT (ps)
     - 116.4
     - 181.4
     - 90.1
   * - stage delay, C = 0, T rising to YT (ps)
     - 97.6
     - 172.8
     - 59.3

The cells' limits add up to 0.75 ps for the splitter and four stages. The largest measured figures add up to
0.16 ps (0.0144 + 4 x 0.0361), and the arbiter's offset of 0.013 ps comes on top.

You can run the bench by hand on any netlist of the five cells:

.. code-block:: sh

    SIGNOFF_CORNER=tt_025C_1v80 SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=25 SIGNOFF_SEED= \
    SIGNOFF_HEADER=HEADER.spice SIGNOFF_NETLIST=CELLS.spice SIGNOFF_DIR=RUNS/tt \
    build/venv/bin/python benches/race.py [--load NODE=FARADS]

``--load`` adds a capacitor to one node of the chain, for example ``yt`` or ``xstage.mt``. A corner takes 25 to
35 s on one core.

Hand check of the skew
----------------------

signoff takes the bench's skews as printed, so one second figure checks them.
``python3 -m wanderbits.race hand --corners tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95`` adds 2 fF to YT, the T arm's
output at C = 0 and the B arm's at C = 1, runs the bench's arm delays with and without it, and compares the change
of the arm difference with dt = dC (VDD/2) / I. I is the current of the output inverter's driving device with YT
at half the supply and its gate (MT) at the level it has as YT crosses half the supply in the bench, from an
operating point of the extracted stage, the mean of the unloaded and the loaded run. The loaded arm must come out
slower, and the ratio of the bench's figure to the hand figure must lie between 0.7 and 1.4, which catches a
factor of 2 either way. MT rises slowly through the transmission gate, so the gate level matters: in a trial on
the first drawing of the race stage, whose script is not kept, a gate taken at the rail made the falling case read
1.6 to 1.85 times the hand figure.

On the extracted cells of the race cells' landing, all six cases (C = 0 and 1, the rising edge and the falling
edge with each held decision) pass at the three corners, with ratios of 0.82 to 0.90. At tt, C = 0, rising edge,
the T arm slows by 10.60 ps against 12.52 ps by hand (MT at 1.36 and 1.43 V, 133 and 154 uA). The hand figure
runs 12 to 22% above the bench's, inside the band. The three corners take about a
minute.

The spread that makes a bit
---------------------------

The bench also prints signed figures for a spread study: launch_difference_ps, stage_difference_c0_ps and
stage_difference_c1_ps (the B arm's delay less the T arm's on the rising launch edge) and arbiter_point_ps, the
signed decision point. With the kit's mismatch models at tt, each sample one seed, the command::

    signoff sim signoff/wb_cells.toml race --corner tt_025C_1v80 --samples 30 -j 7

ran 30 samples on the extracted cells in 4 min 33 s on 7 cores. Every sample decided every trial. The
bisection widened its bracket to -10 and +9.9 ps in 26 samples and to -100 and +99 ps in one, because the skew it
applies passes through the mismatched stage ahead of the arbiter.

.. list-table:: 30 mismatch samples at tt_025C_1v80, extracted cells
   :header-rows: 1

   * - Figure
     - Mean
     - Standard deviation
     - Range
   * - launch splitter, B arm less T arm (ps)
     - +0.64
     - 6.73
     - -10.14 to +18.20
   * - race stage, C = 0 (ps)
     - -0.33
     - 9.07
     - -18.63 to +16.23
   * - race stage, C = 1 (ps)
     - -0.81
     - 8.79
     - -21.41 to +15.75
   * - arbiter decision point (ps)
     - -0.14
     - 3.32
     - -5.63 to +7.58
   * - resolve time (ps)
     - 364
     - 113
     - 217 to 744

A race stage's arm difference spreads 2.7 times as widely as the arbiter's decision point. The macro's default arms
hold the launch splitter and four stages, whose differences add up to about 19 ps of standard deviation if the
stages are independent, 5.8 times the arbiter's 3.3 ps. The arbiter's own spread is not a bias, since it too is
drawn anew on every chip, but a bit with a small arm difference is decided by it. The systematic part that the
drawing leaves, 0.16 ps for four stages and the splitter by the nominal bench, is under 0.01 of that spread.

Not measured here: the circuit's noise, which the macro's Monte Carlo study measures with seeded ``trrandom``
sources; the spread at ss and ff; the correlation between stages, which the study's samples of the whole macro
give; and any gradient across the die. 30 samples give each standard deviation to about 13% (one sigma).

In a block
----------

The test block flow/block holds a race chain beside its shift register: wb_launch_1 on the port LAUNCH, two
wb_racestage_1 on C[0] and C[1], and wb_pufbit_1, whose R is captured by a wb_pulselatch_1 on the block's shared
wb_pulsegen_1 and leaves through a wb_buf_1 as R. The arm nets are marked ``dont_touch``, so that the flow keeps
both arms of each pair unbuffered. ORFS places and routes it with the project's platform, and ``signoff run``
passes its routed check with every row cell in it. The flow does not match the arms' wires; that is the macro
generator's task.


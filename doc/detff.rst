Dual-edge flip-flop
===================

wb_detff_1 is the explicit-pulsed static dual-edge flip-flop of the paper "An explicit pulsed static dual edge
triggered flip-flop" (section "Proposed Dual Edge Triggered Flip Flop"), rebuilt for SKY130. It stores D at every
edge of CLK, rising and falling, so it stores two bits a clock period. The cell holds two parts: a pulse generator,
wb_pulsegen_1, which makes a short pulse on P (and its complement on PB) at each clock edge, and a pulse latch,
wb_pulselatch_1, which passes D to Q while the pulse lasts. Both parts are cells of their own, so that the macro can
share one stronger generator among many latches.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock, stored on both edges
   * - D
     - input
     - data
   * - Q
     - output
     - the value of D at the last clock edge
   * - VPWR, VGND
     - supply
     - power and ground
   * - VPB, VNB
     - bias
     - N-well and substrate

The internal nets are P and PB, the pulse and its complement, and S, the storage node of the latch.

Datasheet
---------

The tables below give the flip-flop at each corner beside the kit's sky130_fd_sc_hd__dfxtp_1, both as ``signoff
extract`` writes them from their layouts. A third column gives the kit cell from its SPICE netlist, which carries
no diffusion areas or perimeters, so that cell reads faster and cheaper than the same cell drawn (see "Paper
bench"). Each row names where its figures come from:

- bench: the paper bench, ``make paper``, with 21 fF on Q, 3 fF after the clock driver and the drivers' energy
  counted. Clock-to-Q is the slowest of each pair of edges, and the energy a stored bit is taken at 125 MHz for
  wb_detff_1 and at 250 MHz for dfxtp_1 (the same data rate; the kit cell's energy a stored bit is the same at
  125 MHz). Power is at the same 125 MHz clock.
- characterisation: for wb_detff_1, its Liberty file lib/wb_<corner>.lib (``make characterise``); for dfxtp_1, the
  same plans run on the kit cell's extraction (``python3 -m wanderbits.compare --flop``). Setup and hold are given
  at a CLK and D transition of 0.1 ns, the larger of D rising and falling. Leakage is the mean over the states of
  CLK, D and Q. It holds while the clock runs. Before the first clock edge after power-up, and after the clock has
  stopped for longer than the retention time, S lies between the rails and the cell draws far more.
- kit Liberty: the kit's own Liberty file of the corner, for reference. Its leakage at ss_100C_1v60 comes from
  other models: ngspice with the kit's models gives the extracted dfxtp_1 28.1 pW there, against 14.65 nW in the
  kit's Liberty.
- pulse bench: the generator's pulse width at the latch (P above half the supply), from the pulse study's
  recording on the extracted cells.
- Liberty: the area of the cell.

``make datasheet`` writes these tables to build/doc/detff_tables.rst (``python3 -m wanderbits.datasheet tables``).
The tables below are its output at the landing of the paper bench.

.. list-table:: tt_025C_1v80
   :header-rows: 1

   * - Figure
     - wb_detff_1
     - dfxtp_1, extracted
     - dfxtp_1, SPICE netlist
     - Source
   * - CLK rise to Q rise (ps)
     - 412
     - 458
     - 346
     - bench
   * - CLK rise to Q fall (ps)
     - 359
     - 396
     - 249
     - bench
   * - CLK fall to Q rise (ps)
     - 501
     - --
     - --
     - bench
   * - CLK fall to Q fall (ps)
     - 448
     - --
     - --
     - bench
   * - setup, rising edge (ps)
     - -123
     - 125
     - --
     - characterisation
   * - setup, rising edge, kit Liberty (ps)
     - --
     - 122
     - 122
     - kit Liberty
   * - setup, falling edge (ps)
     - -251
     - --
     - --
     - characterisation
   * - hold, rising edge (ps)
     - 425
     - -35
     - --
     - characterisation
   * - hold, rising edge, kit Liberty (ps)
     - --
     - -35
     - -35
     - kit Liberty
   * - hold, falling edge (ps)
     - 557
     - --
     - --
     - characterisation
   * - energy a stored bit (fJ)
     - 103.5
     - 84.9
     - 53.2
     - bench
   * - power at 125 MHz (uW)
     - 25.88
     - 10.61
     - 6.65
     - bench
   * - leakage (pW)
     - 14.2
     - 15.3
     - --
     - characterisation
   * - leakage, kit Liberty (pW)
     - --
     - 8.4
     - 8.4
     - kit Liberty
   * - pulse width, rise / fall (ps)
     - 401 / 397
     - --
     - --
     - pulse bench
   * - area (um2)
     - 35.16
     - 20.02
     - 20.02
     - Liberty

.. list-table:: ss_100C_1v60
   :header-rows: 1

   * - Figure
     - wb_detff_1
     - dfxtp_1, extracted
     - dfxtp_1, SPICE netlist
     - Source
   * - CLK rise to Q rise (ps)
     - 645
     - 723
     - 535
     - bench
   * - CLK rise to Q fall (ps)
     - 583
     - 657
     - 401
     - bench
   * - CLK fall to Q rise (ps)
     - 779
     - --
     - --
     - bench
   * - CLK fall to Q fall (ps)
     - 717
     - --
     - --
     - bench
   * - setup, rising edge (ps)
     - -194
     - 215
     - --
     - characterisation
   * - setup, rising edge, kit Liberty (ps)
     - --
     - 273
     - 273
     - kit Liberty
   * - setup, falling edge (ps)
     - -389
     - --
     - --
     - characterisation
   * - hold, rising edge (ps)
     - 776
     - -63
     - --
     - characterisation
   * - hold, rising edge, kit Liberty (ps)
     - --
     - -74
     - -74
     - kit Liberty
   * - hold, falling edge (ps)
     - 973
     - --
     - --
     - characterisation
   * - energy a stored bit (fJ)
     - 82.7
     - 67.4
     - 41.9
     - bench
   * - power at 125 MHz (uW)
     - 20.67
     - 8.43
     - 5.24
     - bench
   * - leakage (pW)
     - 41.3
     - 28.1
     - --
     - characterisation
   * - leakage, kit Liberty (pW)
     - --
     - 14652.1
     - 14652.1
     - kit Liberty
   * - pulse width, rise / fall (ps)
     - 721 / 724
     - --
     - --
     - pulse bench
   * - area (um2)
     - 35.16
     - 20.02
     - 20.02
     - Liberty

.. list-table:: ff_n40C_1v95
   :header-rows: 1

   * - Figure
     - wb_detff_1
     - dfxtp_1, extracted
     - dfxtp_1, SPICE netlist
     - Source
   * - CLK rise to Q rise (ps)
     - 313
     - 347
     - 268
     - bench
   * - CLK rise to Q fall (ps)
     - 245
     - 278
     - 178
     - bench
   * - CLK fall to Q rise (ps)
     - 377
     - --
     - --
     - bench
   * - CLK fall to Q fall (ps)
     - 310
     - --
     - --
     - bench
   * - setup, rising edge (ps)
     - -71
     - 93
     - --
     - characterisation
   * - setup, rising edge, kit Liberty (ps)
     - --
     - 88
     - 88
     - kit Liberty
   * - setup, falling edge (ps)
     - -176
     - --
     - --
     - characterisation
   * - hold, rising edge (ps)
     - 269
     - -21
     - --
     - characterisation
   * - hold, rising edge, kit Liberty (ps)
     - --
     - -20
     - -20
     - kit Liberty
   * - hold, falling edge (ps)
     - 365
     - --
     - --
     - characterisation
   * - energy a stored bit (fJ)
     - 119.9
     - 99.0
     - 62.4
     - bench
   * - power at 125 MHz (uW)
     - 29.96
     - 12.38
     - 7.81
     - bench
   * - leakage (pW)
     - 36.5
     - 39.6
     - --
     - characterisation
   * - leakage, kit Liberty (pW)
     - --
     - 14.5
     - 14.5
     - kit Liberty
   * - pulse width, rise / fall (ps)
     - 256 / 249
     - --
     - --
     - pulse bench
   * - area (um2)
     - 35.16
     - 20.02
     - 20.02
     - Liberty

The flip-flop has a negative setup time and a long hold time, because its latch is transparent for the whole
pulse. D may arrive up to 123 ps after a rising edge at tt_025C_1v80, but it must then stay for 425 ps after the
rising edge and 557 ps after the falling edge. The falling edge's pulse starts one inverter later, so every figure
of the falling edge is the later one. In a block the long hold costs hold buffers (see "Use in a block").

Against the extracted kit cell, a stored bit costs 21% to 23% more energy, the slower edge is 8% to 10% slower,
and the cell is 1.76 times larger. At the same clock the flip-flop stores two bits a period, so it draws 2.4 times
the kit cell's power. The sections "Paper bench" and "Where the energy goes" give the ratios and the split of
the energy.

Pulse generator
---------------

The generator holds eighteen transistors: a clock inverter (CKB = !CLK), two delay inverters, an AOI22 that drives
the internal node X, an output inverter that drives P = !X, and an inverter that drives PB = !P. The delay inverters
make A = !CLK and C = !CKB. Their NMOS devices are long, so A and C rise as fast as an ordinary inverter's output but
fall late. X = !(CLK & A | CKB & C), and in a quiet clock phase both terms are false, so X is high, P is low and PB
is high.

When CLK rises, A is still high from the low phase, so the pair XMN3 (gate CLK) and XMN4 (gate A) pulls X low and P
goes high. The long NMOS XMN1 then discharges A. Once A is low, XMN4 lets X go and the two PMOS in series, XMP4
(gate A) and XMP5 (gate CKB), pull X back up, which ends the pulse. The falling edge works the same way one
inverter later. CKB rises while C is still high, XMN5 and XMN6 pull X low, XMN2 discharges C, and XMP3 (gate CLK)
with XMP6 (gate C) pull X up again.

.. list-table::
   :header-rows: 1

   * - Clock edge
     - X pulled low by
     - Delay node, discharged by
     - X pulled up by
   * - CLK rising
     - XMN3, XMN4
     - A, by XMN1
     - XMP4, XMP5
   * - CLK falling
     - XMN5, XMN6
     - C, by XMN2
     - XMP3, XMP6

The pulse width is therefore the time the long NMOS needs to bring A (or C) down to the switching point of the AOI,
plus the time the two-PMOS pull-up needs to lift X to the threshold of the output inverter. With the sizes below,
the second part is the larger one (see the hand check).

PB is derived from P through an inverter, as in the paper's generator, and not taken from X. The pull-up of X is
weak on purpose, because it sets the pulse width, so X rises slowly while P is still high. With PB on X, the gate's
PMOS, which carries the last part of writing S high, would be only weakly on for most of the pulse, and S would stop
well short of VPWR. PB follows P one inverter delay later at both ends of the pulse.

wb_pulsegen_1 is sized for one wb_pulselatch_1, as inside wb_detff_1, and its pulse is judged against the latch's
write time (locked row pulse_write_margin) with that load only. Its Liberty times P and PB up to 2.5 fF, its
``max_capacitance``, which says where the timing tables hold and not that the pulse writes a latch there. One latch
loads P with 1.18 fF and PB with 0.79 fF in its Liberty at tt_025C_1v80.

Pulse latch
-----------

The latch is an input inverter (DB = !D), a transmission gate from DB to S whose NMOS is driven by P and whose PMOS
is driven by PB, and an output inverter (Q = !S). While the pulse lasts, the gate is on and S follows DB, so Q
follows D. Between pulses the gate is off and S keeps its charge on the gate capacitance of the output inverter.
S is a dynamic node. It holds its value only for a limited time, and the clock must keep running.

Writing S low goes through the gate's NMOS, which passes a strong zero. Writing S high goes through the NMOS only
up to about a threshold below the supply, and the last part of the swing comes through the hvt PMOS of the gate
and of the input inverter. This is the slower write at every corner, and it sets the shortest pulse that the latch
accepts.

Sizing
------

The pulse must write the latch at every corner. The specification holds the ratio of the pulse width to the
shortest pulse that writes the latch at 1.2 or more at every corner (locked row pulse_write_margin). The schematics
aim for a ratio of at least 1.4 at the worst corner, to leave room for the junction and wiring capacitance that
extraction adds. The worst corner is ff_n40C_1v95, where the pulse shortens more than the write time does. A long
pulse costs hold time and energy, and the clocked devices load CLK and CKB, so both are kept small.

The length of the delay NMOS, 0.95 um, was chosen with an earlier study that drove the latch with ideal pulses, in
which it was the shortest length, in steps of 0.05 um, that reached 1.4 at ff_n40C_1v95. The present study, which
drives the latch with the generator's own P and PB, gives much higher ratios. The table below is its output on
copies of the schematics that differ only in the length of XMN1 and XMN2, each run with
``python3 -m wanderbits.pulse --cells <copy>``. The row for 0.95 um is the schematics as they stand.

.. list-table::
   :header-rows: 1

   * - Delay NMOS length (um)
     - Ratio, tt_025C_1v80
     - Ratio, ss_100C_1v60
     - Ratio, ff_n40C_1v95
     - Narrower pulse, ff_n40C_1v95 (ps)
     - Shortest write, ff_n40C_1v95 (ps)
   * - 0.75
     - 2.249
     - 2.775
     - 1.910
     - 148.6
     - 77.8
   * - 0.85
     - 2.397
     - 2.951
     - 2.033
     - 158.3
     - 77.9
   * - 0.95
     - 2.544
     - 3.131
     - 2.161
     - 168.2
     - 77.8

Every length meets the aim at every corner. The shortest write hardly depends on the length, so the ratio follows
the pulse width, which grows by about 10 ps at ff_n40C_1v95 for every 0.1 um. The design keeps 0.95 um, because
that is the length that is drawn and extracted. On the extracted cells the pulse bench gives it 2.136 at
ff_n40C_1v95 (``signoff sim signoff/wb_cells.toml pulse``, see "Pulse bench on extracted cells"). A shorter delay
NMOS would also meet the aim and would save clock energy, because its gate sits on CLK and CKB. The choice is left
to the energy study of the paper bench. The shorter lengths were run on the schematics only, and no length below
0.75 um was run.

The row sets the limits: every device at least 0.42 um wide, NMOS at most 0.90 um (the band allows 0.915 um) and
PMOS at most 1.20 um wide (one diffusion each in the 3.33 um row), and the long NMOS at most 1.0 um long. All other
lengths are 0.15 um.

.. list-table:: wb_pulsegen_1
   :header-rows: 1
   :widths: 12 18 8 8 54

   * - Device
     - Role
     - W (um)
     - L (um)
     - Reason
   * - XMN0, XMP0
     - clock inverter
     - 0.42, 0.64
     - 0.15
     - The smallest inverter of the row. A wider one loads CLK more and does not widen the pulse of the falling
       edge.
   * - XMN1, XMN2
     - delay NMOS
     - 0.42
     - 0.95
     - The narrowest width, so that the discharge of A and C is slow. The length is the fine adjustment of the
       pulse (see the table of lengths above). The gate sits on CLK and CKB, so every 0.05 um of length also costs
       clock energy.
   * - XMP1, XMP2
     - delay PMOS
     - 0.42
     - 0.15
     - They only restore A and C in the quiet half period, so they are the smallest load on CLK and CKB.
   * - XMN3 to XMN6
     - AOI22 NMOS
     - 0.90
     - 0.15
     - The widest NMOS of the row. The strong pull-down starts the pulse early and holds X low until A or C has
       fallen below half the supply (to 0.738 V at tt_025C_1v80, see the hand check), which lengthens the pulse
       without a longer delay device.
   * - XMP3 to XMP6
     - AOI22 PMOS
     - 0.42
     - 0.15
     - The narrowest width. The slow two-PMOS pull-up stretches the end of the pulse, which is needed because the
       long NMOS alone gives only a small part of the width, and it is the smallest load on CLK and CKB.
   * - XMN7, XMP7
     - output inverter onto P
     - 0.42, 0.64
     - 0.15
     - P drives the gate of one transmission-gate NMOS and PB's inverter, so the smallest inverter does, and it
       keeps the load on X small.
   * - XMN8, XMP8
     - inverter onto PB
     - 0.42, 0.42
     - 0.15
     - PB drives only the gate of one transmission-gate PMOS, and the narrowest PMOS loads P least. A copy of
       the schematics with XMP8 at 0.64 um, run with ``python3 -m wanderbits.pulse --cells <copy>``, gives a
       ratio of 2.001 at ff_n40C_1v95 against 2.161, because its pulse is 1.9 ps narrower and its shortest write
       5.3 ps longer (83.1 ps against 77.8 ps).

.. list-table:: wb_pulselatch_1
   :header-rows: 1
   :widths: 12 18 8 8 54

   * - Device
     - Role
     - W (um)
     - L (um)
     - Reason
   * - XMN1
     - input inverter NMOS
     - 0.42
     - 0.15
     - Writing S low is not the limiting write, so the smallest width does.
   * - XMP1
     - input inverter PMOS
     - 1.00
     - 0.15
     - Writing S high sets the shortest pulse, and this device switches only with D, so it is the cheapest place
       to speed that write up. The width equals the PMOS of wb_inv_1.
   * - XMN2
     - transmission gate NMOS
     - 0.42
     - 0.15
     - Writing S low is not limiting, and the smallest gate keeps the load on P small.
   * - XMP2
     - transmission gate PMOS
     - 0.55
     - 0.15
     - It carries the last part of writing S high. Its gate is on PB and switches at every edge, so it is widened
       only a little above the minimum, which allows a shorter delay device. The gate area saved on CLK and CKB is
       larger than the area added on PB.
   * - XMN3, XMP3
     - output inverter
     - 0.65, 1.00
     - 0.15
     - The drive of the output stage of the kit's sky130_fd_sc_hd__dfxtp_1, for the 21 fF load of the paper's
       bench. A larger inverter loads S and slows the write.

Pulse study
-----------

The study finds, at each corner, how much shorter the generator's own pulse could be and still write the latch. It
runs the schematics in two ngspice runs a corner. The first records the real P and PB at the latch, and the second
drives copies of the latch with shortened and lengthened copies of that recording.

The recording holds four copies of the paper's bench, one for each case (S written high or low, at the rising or the
falling clock edge). In each copy a clock with 100 ps ramps drives CLK through a wb_inv_1 with 3 fF after it, the
generator drives one latch, and Q is loaded with 21 fF. The clock has edges at 1, 4, 7 and 10 ns. The edge under
test is the one at 7 ns for the rising edge and the one at 10 ns for the falling edge, and every earlier edge writes
the opposite value. The last pulse before the edge under test thus rewrites the value that S already holds, and the
end of that pulse kicks S beyond where a first write leaves it, which is the worst start for the write under test.
In the recording at tt_025C_1v80, S starts at -0.089 V before a one is written and at 1.977 V before a zero is
written. D changes 1.5 ns before the edge under test. The run saves P and PB at the latch and measures the real pulse
width (the time P spends above half the supply), S 0.3 ns before the edge, and S 1 ns after P has fallen through
half the supply, which is the level that the real pulse writes.

The search drives four more latches, one for each case, with ideal sources that play back the recorded P and PB from
0.3 ns before the edge under test, with S started from the level recorded there. A test pulse is made by cutting a
time d out of the recorded pulse. Every sample of P and PB after the pulse's midpoint moves d earlier, so both
signals move together and keep their shapes at both edges. A negative d holds P and PB at their midpoint values for
-d instead, which lengthens the pulse. The test pulse is therefore d shorter than the real pulse at half the supply.
Two details keep that true for every d. A cut longer than half the width starts early enough to end 1 ps before P
falls through half the supply, and the removed part is played back within 1 ps where the cut closes, so that the
sources never step.

The latch is written when S ends within 10% of its target rail, that is at 90% of the supply or above for a one and
at 10% or below for a zero, read 1 ns after the test pulse's P has fallen through half the supply. The search first
plays back the real pulse (d = 0) and then bisects d between -3 and +1 times the real width in 12 steps, which
resolves 1/1024 of the width (0.26 ps at 269 ps). The shortest write is the real width less the largest d that still
writes. The ratio is the narrower real width over the longest of the four shortest writes, so it is below 1 when the
real pulse does not write the latch.

A corner fails, and the study exits with a non-zero code, unless every one of these checks holds.

- P makes one whole pulse, from 10% of the supply up and back down, between 0.3 ns before and 1.5 ns after the edge
  under test.
- S is written to the opposite value before the edge under test.
- The real pulse played back by the sources leaves S within 0.1% of the supply of the level that the generator left.
- The bisection closes on a failing step next to the shortest write.
- Each shortest write equals, within 0.01 ps, the width of its test pulse rebuilt from the recording.
- Every measurement is in the log, and every line of the recording reads as numbers.

You run the study with::

    python3 -m wanderbits.pulse

It runs the three corners side by side, each in its own folders record and search under build/spice/pulse, and takes
about 30 s on three cores. The table below is its output for the generator and sizes above.

.. list-table::
   :header-rows: 1

   * - Corner
     - P width, CLK rise (ps)
     - P width, CLK fall (ps)
     - Shortest write (ps)
     - Ratio
     - S written high (V)
     - S written low (V)
   * - tt_025C_1v80
     - 269.1
     - 262.1
     - 103.0
     - 2.544
     - 1.946
     - 0.089
   * - ss_100C_1v60
     - 472.5
     - 461.7
     - 147.4
     - 3.131
     - 1.747
     - 0.045
   * - ff_n40C_1v95
     - 175.9
     - 168.2
     - 77.8
     - 2.161
     - 2.081
     - 0.131

At every corner the narrower pulse is that of the falling clock edge, and the longest write is S high, with the two
clock edges within 0.3 ps of each other. A written one ends above the supply, because PB rises only after P has
fallen, so its rise couples into S after the gate has closed.

The definition of a write matters. A node that has only crossed half the supply turns Q over but is left near the
output inverter's threshold, with little retention or noise margin. With ``--written 0.5`` the study takes that
crossing as a write instead. At ff_n40C_1v95 the shortest such pulse is 24.9 ps and the ratio 6.752, against 77.8 ps
and 2.161 above (``python3 -m wanderbits.pulse --corners ff_n40C_1v95 --written 0.5``), so the looser definition
would claim three times the margin that the storage node has.

Pulse bench on extracted cells
------------------------------

Sign-off judges the locked row pulse_write_margin on the netlists that ``signoff extract`` writes, with the bench
``pulse`` of the cell library's configuration. The bench runs the recording and the search of the pulse study, with
the same write definition, search and checks, once for each corner, in the folders record and search of the run
folder that ``signoff`` gives it. ``signoff`` hands it the corner's models and the extracted wb_inv_1, wb_pulsegen_1
and wb_pulselatch_1, which the bench lists as its cells. It prints the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - ``write_margin``
     -
     - the ratio, which the row judges
   * - ``width_rise_ps``, ``width_fall_ps``
     - ps
     - the real pulse width of each clock edge, the narrower of its two cases
   * - ``write_rise_high_ps``, ``write_rise_low_ps``, ``write_fall_high_ps``, ``write_fall_low_ps``
     - ps
     - the shortest write of each case
   * - ``shortest_write_ps``
     - ps
     - the longest of the four shortest writes
   * - ``written_high``, ``written_low``
     - V
     - S after the real pulses, the lower of the two clock edges for a one and the higher for a zero

The bench exits with a non-zero code, and ``signoff`` then takes no figure from it, when a setting or one of the
three cells is missing, when the supply in the models' header differs from the corner's, or when one of the study's
checks fails.

You run the bench alone with::

    signoff sim signoff/wb_cells.toml pulse

With ``-j 3`` it takes about 30 s. The table below is the output of ``signoff sim`` for this bench on the layout
with the inverter onto PB. With ``--schematic`` the same command runs the schematics and prints the figures of the
pulse study to the last digit.

.. list-table::
   :header-rows: 1

   * - Corner
     - P width, CLK rise (ps)
     - P width, CLK fall (ps)
     - Shortest write (ps)
     - Ratio
     - Ratio on the schematics
     - S written high (V)
     - S written low (V)
   * - tt_025C_1v80
     - 400.9
     - 397.3
     - 157.4
     - 2.524
     - 2.544
     - 1.897
     - 0.011
   * - ss_100C_1v60
     - 721.0
     - 724.4
     - 228.8
     - 3.151
     - 3.131
     - 1.693
     - -0.035
   * - ff_n40C_1v95
     - 256.3
     - 248.7
     - 116.4
     - 2.136
     - 2.161
     - 2.041
     - 0.066

Extraction lengthens the pulse and the write by about the same share, between 48% and 56%, so every ratio stays
within 1.2% of its value on the schematics. The worst corner is ff_n40C_1v95, at 2.136 against the row's 1.2. The
longest write is S high with the P and PB of the rising clock edge at every corner, and the narrower pulse is that
of the falling edge, except at ss_100C_1v60.

Earlier versions of the study and of this bench drove the latch with ideal pulses instead of the recording. P was a
trapezoid with the edge times of the generator's P, and PB was its exact complement. That hid a failure of the
generator with 16 devices, whose PB came straight from the AOI22. The AOI22's pull-up is weak on purpose, because it
sets the pulse width, so that PB climbed through the whole pulse while P was high. In the recording of this bench on
that generator's extracted cells at tt_025C_1v80, PB stands at 0.14 V when P rises through half the supply, at
0.53 V at the pulse's midpoint and at 1.06 V when P falls through half the supply. The gate's PMOS, which carries the
last part of writing S high, is therefore only weakly on for most of the pulse, and the real pulse leaves S at
1.495 V, short of the 1.62 V that a write needs. The ideal pulses held PB at ground while P was high, and the
earlier bench reported a ratio of 1.411 at that corner. The table below gives both methods on that generator.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ideal pulses, schematics
     - Real pulses, schematics
     - Ideal pulses, extracted
     - Real pulses, extracted
     - S written high by the real pulse, extracted (V)
   * - tt_025C_1v80
     - 1.676
     - 1.076
     - 1.411
     - 0.814
     - 1.495
   * - ss_100C_1v60
     - 1.976
     - 1.225
     - 1.582
     - 0.767
     - 1.291
   * - ff_n40C_1v95
     - 1.434
     - 1.022
     - 1.261
     - 0.855
     - 1.655

The schematic columns come from ``python3 -m wanderbits.pulse --cells <copy>`` on a copy of that generator's
schematics, with the earlier and with the present study. The extracted columns come from the earlier and the present
bench, run with the model headers of ``signoff sim`` on the netlists that it had extracted from that generator's
layout. With its real P and PB, the generator with 16 devices misses the row at every corner after extraction and
writes S high at none. On the generator with the inverter onto PB the ideal pulses understate the ratio instead.
The earlier study gives it 1.657, 1.951 and 1.420 on the schematics, below the 2.544, 3.131 and 2.161 of its real
pulses. One difference is that the ideal PB rose together with P's fall, without the lift of S that the real PB
gives after the gate has closed.

Hand check
----------

The rising-edge pulse at tt_025C_1v80 is checked once by hand, from the currents and capacitances of the two nodes
that set its width, A and X. The inputs come from::

    python3 -m wanderbits.pulse --hand --corners tt_025C_1v80

which holds three generators, each with its latch, in the state after a rising edge (CLK high, CKB low, C high).
Sources hold A half way down in the first generator, and A low with X at a quarter of the supply in the second. Each
current is the DC current of such a source, and each capacitance is the AC current of that source at 100 MHz. The
switching points come from two DC sweeps. A is swept in the third generator until P crosses half the supply, which
is where the AOI22 has brought X to the switching point of P's inverter, and the source on X in the second generator
is swept for that switching point itself. The command prints the inputs and the arithmetic below.

.. list-table::
   :header-rows: 1

   * - Input
     - Value
   * - Current of XMN1 out of A, with A at half the supply
     - 53.107 uA
   * - Capacitance of A
     - 2.271 fF
   * - A at which the AOI22 brings X to the switching point of P
     - 0.738 V
   * - Pull-up current into X, with A low and X at a quarter of the supply
     - 24.673 uA
   * - Capacitance of X
     - 3.982 fF
   * - X at which P is at half the supply
     - 0.802 V

A must fall from the supply to its switching point, which takes
2.271 fF x (1.8 - 0.738) V / 53.107 uA = 45.4 ps. X must then rise from ground to the switching point of P, which
takes 3.982 fF x 0.802 V / 24.673 uA = 129.4 ps. The sum of the unrounded terms, 174.7 ps, compares with 269.1 ps,
the width of the rising-edge pulse in ``python3 -m wanderbits.pulse --corners tt_025C_1v80``, so the simulation is
1.54 times the estimate. The check also shows that the pull-up of X, not the long NMOS, gives most of the width.

The two inverters after X enter only through their delays, which the estimate leaves out. P rises one inverter delay
after X has fallen and falls one inverter delay after X has risen through the switching point, so the two delays
partly cancel in the width of P. PB's inverter delays both edges of PB once more and does not change the width of
P, which is what the study measures. It adds its gate capacitance to the load on P.

The estimate is expected to fall short for three reasons. It uses the full gate drive of XMN1 while CLK is still
rising. It lets X rise as soon as A has passed its switching point, but the pull-up must first recharge N3, which
follows X down while the pulse lasts. And P falls further behind X than it rises, because X rises slowly. The
simulation is therefore expected to lie between one and two times the estimate. A simulated pulse twice as long or
half as long as this one would fall outside that range.

Timing views of the pulse generator
-----------------------------------

The Liberty gives P and PB of wb_pulsegen_1 a ``rising_edge`` and a ``falling_edge`` arc from CLK, each with the
start and the end of the pulse that the edge makes (see the characterisation guide, "Liberty"). The timed model
verilog/wb_pulsegen_1.v takes the middle point of each table at tt_025C_1v80, 0.1 ns of CLK slew and 1.5 fF on P
and PB, as every timed model does.

signoff's arcs and logic checks cannot judge a pulse (their items are on the pending list), so the bench
``pulse_model`` of the cell library's configuration compares both views with the extracted generator. It drives
the cell at two points of its tables, the middle point and the point midway to the next slew and load up the grid
(0.15 ns and 1.75 fF), with straight CLK ramps whose 50% points are a rising edge at 2 ns and a falling edge at
6 ns. At every corner it takes the start, the end and their 20% to 80% transitions from the corner's Liberty,
interpolated as a timer does, and prints the largest error as a share of the Liberty's tolerance of 5% or 2 ps
(``liberty_error``, row pulse_liberty_error). At tt_025C_1v80 it also runs the timed model in Icarus with its path
delays and compares the start, end and width of each pulse with those at the middle point (``model_error``, row
pulse_model_error). Icarus rounds each delay to 1 ps, the model's time precision. The bench fails when an output is
not at rest before an edge, makes other than one whole pulse between two edges, or when a view is missing, and
the fault ``pulse_model_without_paths`` of the configuration, a timed model without the path delays, must fail
pulse_model_error.

The table below is the output of ``signoff sim signoff/wb_cells.toml pulse_model --corner CORNER`` on the
extracted generator, at the middle point. The start is P's rise and the end P's fall, from the CLK edge.

.. list-table::
   :header-rows: 1

   * - Corner
     - Start, CLK rise (ps)
     - End, CLK rise (ps)
     - Start, CLK fall (ps)
     - End, CLK fall (ps)
     - ``liberty_error``
     - ``model_error``
   * - tt_025C_1v80
     - 126.7
     - 505.9
     - 243.6
     - 639.6
     - 0.245
     - 0.052
   * - ss_100C_1v60
     - 185.1
     - 882.3
     - 354.4
     - 1079.7
     - 0.264
     -
   * - ff_n40C_1v95
     - 91.2
     - 334.6
     - 184.4
     - 431.2
     - 0.194
     -

PB starts 25 ps (ff_n40C_1v95) to 74 ps (ss_100C_1v60) after P and ends 60 to 148 ps after it. At every corner
the Liberty's largest error is the start of P at the point between table points. At the middle point it is at
most 0.17 of the tolerance (PB's start transition at tt_025C_1v80 and ff_n40C_1v95, P's start at ss_100C_1v60).
The timed model's pulses are 379 and 396 ps wide, as the cell's at that point. These widths differ from those of
the bench ``pulse``, whose generator sees CLK through a wb_inv_1 and drives one latch.

Retention
---------

Between pulses the transmission gate is off and S drifts with the leakage of the gate and of its own junctions.
The worst case is a data input that has moved to the opposite value after the write, because DB then sits at the
opposite rail and the off gate leaks S towards it. The retention time is the time from the end of the last pulse
(P falling through half the supply) until S reaches half the supply. Every clock edge rewrites S, so the retention
time sets the slowest clock.

The bench runs the extracted wb_detff_1 at ff process, 1.95 V and 100 C (ff_100C_1v95), the fastest process, highest
supply and highest temperature of the library's three corners. This is not a library corner, so the bench defines it
itself. One ngspice run holds four flip-flops, with the clock stopped high and stopped low, each storing a one (Q
high, S low) and a zero (Q low, S high). Each flip-flop is written with the opposite value at a first clock edge and
with its own value at the last edge, at 5 ns. D moves to the opposite value at 7 ns and stays there. The clock ramps
take 100 ps, the data ramps 50 ps, and Q is unloaded. The run lasts 2 ms with a largest time step of 1 us. A case
fails if P makes no whole pulse after the last edge, if P rises above 10% of the supply afterwards, if the last
pulse leaves S more than 10% of the supply short of its rail, or if S or Q has not passed half the supply by the end
of the run.

You run the bench with::

    python3 -m wanderbits.retention

It reads build/extracted/wb_detff_1.spice, which ``signoff extract signoff/wb_cells.toml wb_detff_1`` rewrites,
and takes about 20 s on one core. It exits with a non-zero code if any figure is missing. The table below is its
output on the extraction of the generator with the inverter onto PB. The last column is the time from the end of
the pulse until Q passes half the supply.

.. list-table::
   :header-rows: 1

   * - Clock stopped
     - Stored bit
     - S after the last pulse (V)
     - S after D has moved (V)
     - Retention (us)
     - Q turns over (us)
   * - high
     - one
     - 0.065
     - 0.082
     - 71.60
     - 56.57
   * - high
     - zero
     - 2.033
     - 2.011
     - 197.55
     - 260.98
   * - low
     - one
     - -0.118
     - -0.093
     - 76.07
     - 61.03
   * - low
     - zero
     - 2.088
     - 2.058
     - 197.68
     - 261.22

Every write of S comes from the flip-flop's own generator, and nothing in the bench sets S except in the held copies
of the hand check below, so the decay starts from the level that the real P and PB leave. A node written high ends
above VPWR, at 2.033 V with the clock stopped high and at 2.088 V with it stopped low (4% and 7% past the supply),
because PB rises after P has fallen and couples into S after the gate has closed. A node written low ends at
0.065 V and -0.118 V, in the same order.

The shortest retention is 71.60 us, with the clock stopped high and a one stored. With a 50% duty the longest
time without a clock edge is half a period, so this retention allows a clock of 1 / (2 x 71.60 us) = 6.98 kHz or
faster. The pulse of the falling clock edge leaves S below ground, and so the same bit lasts 76.07 us with the clock
stopped low. A stored zero lasts more than 2.5 times as long.

Note that Q turns over before S reaches half the supply when a one is stored. The output inverter switches when S
is at 0.877 V to 0.878 V, below half the supply, so a rising S passes it first. In the same worst case Q turns over
after 56.57 us, which needs a clock of 1 / (2 x 56.57 us) = 8.84 kHz or faster. You should use this bound for the
cell, because the next stage reads Q and not S. Neither bound carries a margin. It is meant for the library's
corners, each of which has a slower process, a lower supply or a lower temperature than the bench, which does not
run them. At fs, 1.95 V, 100 C (fast NMOS, slow PMOS) a stored one is lost sooner, and 8.84 kHz fails there.

A run with a largest step of 0.1 us (``--max-step 1e-7``) lengthens each time by 0.17% or less and takes about
70 s.

The shortest case is checked once by hand. The same run holds four more flip-flops in the held state of each case
(CLK at its stopped level, D at its moved value), with S set by a voltage source. After the transient, the source
is stepped through nine levels evenly spaced from the stored level to half the supply. At each level the DC
operating point gives the source's current, which is the leakage into S, and an AC analysis at 100 MHz gives the
capacitance of S from the imaginary part of that current. The command above prints these inputs for every case.

.. list-table::
   :header-rows: 1

   * - Input (clock stopped high, one stored)
     - Value
   * - Stored level of S, after D has moved
     - 0.082 V
   * - Leakage current into S at the stored level
     - 88.54 pA
   * - Capacitance of S at the stored level
     - 3.417 fF
   * - Leakage current into S at half the supply
     - 37.68 pA
   * - Mean current over the swing, weighted by time
     - 55.64 pA
   * - Largest capacitance of S over the swing, at 0.863 V
     - 6.861 fF

S must rise from 0.082 V to 0.975 V, which takes 3.417 fF x 0.893 V / 88.54 pA = 34.5 us. The simulation gives
71.60 us, 2.08 times the estimate, which is more than the factor of 2 that the check is meant to catch. The current
falls as S rises, to 37.68 pA at half the supply, because the voltage across the off gate shrinks. With the mean
current over the swing (the swing over the integral of dV / I) the estimate is
3.417 fF x 0.893 V / 55.64 pA = 54.9 us, and the simulation is 1.30 times that. The rest of the gap is the
capacitance of S, which rises near the switching point of the output inverter as its gain adds Miller
capacitance from Q, to 6.861 fF at 0.863 V. The integral of C dV / I with the capacitance at each of the nine
levels gives 70.8 us, 1.1% below the simulation.

Paper bench
-----------

The bench ``paper`` rebuilds the set-up of the paper (section "Simulation Setup") and runs wb_detff_1 beside the
kit's sky130_fd_sc_hd__dfxtp_1 in it. Clock and data each come through a wb_inv_1 driver from an ideal source with
50 ps ramps, 3 fF sits on CLK after the clock driver, and Q drives 21 fF. Each driver and the cell under test draw
from a supply source of their own, so the drivers' energy is counted and can be told apart. Every cell is simulated
as ``signoff extract`` writes it, the kit's flip-flop included.

Each run stores two warm-up bits (a one, then a zero), so that every cell starts from a known state, and then 64
counted bits from a fixed sequence (seed 125) in which exactly 16 bits, 25%, differ from the bit before. Each cell
sees the sequence at its own sampling edges, so each has an output activity of 25%. D changes half a bit slot before
its sampling edge and holds for half a slot after it, and Q is read 50 ps before the next change of D. A stored bit
is wrong when Q is on the wrong side of half the supply, or more than 10% of the supply away from the rail of its
value.

.. list-table::
   :header-rows: 1

   * - Run
     - Cell
     - Clock
     - Sampling edges
     - Bit slot
   * - ``detff``
     - wb_detff_1
     - 125 MHz
     - both
     - 4 ns
   * - ``dfxtp_rate``
     - sky130_fd_sc_hd__dfxtp_1
     - 250 MHz
     - rising
     - 4 ns, the same data rate
   * - ``dfxtp_clock``
     - sky130_fd_sc_hd__dfxtp_1
     - 125 MHz
     - rising
     - 8 ns, the same clock, as the paper compares

The energy a stored bit is the charge drawn from the three supplies over 64 whole bit slots, times the supply, over
64. The window opens 0.25 ns before the data change of the first counted bit, so it holds exactly 64 sampling edges
and the 16 changes of D and Q. The clock-to-Q delay runs from CLK at half the supply, at the cell's pin after the
driver, to Q at half the supply, for every bit that changes Q. The bench keeps the slowest delay of each pair of
clock and output edges. The slower edge of a cell is the greatest of these, and the delay ratio compares the slower
edges of the two cells. The kit's cell stores one bit a clock period at either clock, so its energy a stored bit is
the same in both of its runs. At the same clock the paper compares power, and the flip-flop stores twice the bits.

The kit's SPICE netlist carries no diffusion areas or perimeters, so its junction capacitance is missing, and the
cell reads faster and cheaper than the same cell drawn and extracted. The bench therefore runs the kit's two runs
again on that netlist, $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice, with the same
drivers, and prints those ratios with the suffix ``_spice``. The locked rows read the extracted cell.

Finally the bench compares the flip-flop's clock-to-Q of each edge with the delay of its Liberty file
(lib/wb_<corner>.lib) at the CLK slew that the driver gives at the pin (20% to 80%) and 21 fF. Each must lie within
5% of the Liberty delay, or the bench fails. At tt_025C_1v80 the Liberty delays of the edges differ by 12% or
more (Q rising against Q falling) and by 20% or more (CLK rising against CLK falling), so a swapped edge or a
factor of 2 falls outside.

.. list-table:: Figures that the bench prints at each corner
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``detff_errors``, ``dfxtp_errors``
     - wrong stored bits of the flip-flop, and of the kit's cell over both its runs (rows paper_detff_errors and
       paper_kit_errors, at most 0)
   * - ``energy_ratio``
     - energy a stored bit of wb_detff_1 over the kit's at the same data rate, drivers included (stretch row
       paper_energy_ratio)
   * - ``delay_ratio``
     - the flip-flop's slower clock-to-Q edge over the kit's (stretch row paper_delay_ratio)
   * - ``power_ratio_clock``
     - power of wb_detff_1 over the kit's at the same 125 MHz clock
   * - ``RUN_energy_fj``, ``RUN_power_uw``, ``RUN_activity``
     - energy a stored bit, power and measured Q transitions a stored bit of each run
   * - ``RUN_clk_EDGE_q_EDGE_ps``
     - the slowest clock-to-Q of each pair of edges
   * - ``..._spice``
     - the same figures with the kit's SPICE netlist
   * - ``detff_liberty_clk_EDGE_q_EDGE_ps``, ``..._ratio``
     - the Liberty delay at the bench's slew and load, and the measured delay over it

The bench exits with a non-zero code, and ``signoff`` then takes no figure from it, when a setting, a cell or the
kit's netlist is missing, when ngspice fails or a measurement or waveform is missing or unreadable, when a supply
delivers no charge, when a pair of edges never occurs, or when a delay misses its Liberty delay. Run it alone with::

    signoff sim signoff/wb_cells.toml paper

It starts the five runs of a corner side by side and takes about 30 s a corner on five cores. ``make paper`` runs
the same bench on the netlists in build/extracted with the kit library's section models (``python3 -m
wanderbits.paper``), and writes the figures of each corner to build/paper. Both gave the same figures to the last
printed digit at tt_025C_1v80. The table below is the output of ``make paper`` at the landing of the bench.

.. list-table:: Output of ``make paper``
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - wrong bits, wb_detff_1 / dfxtp_1
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - Q activity, each run
     - 0.25
     - 0.25
     - 0.25
   * - energy ratio, extracted kit cell
     - 1.220
     - 1.226
     - 1.210
   * - energy ratio, kit's SPICE netlist
     - 1.947
     - 1.971
     - 1.919
   * - delay ratio, extracted kit cell
     - 1.095
     - 1.077
     - 1.086
   * - delay ratio, kit's SPICE netlist
     - 1.447
     - 1.454
     - 1.409
   * - power ratio at 125 MHz, extracted kit cell
     - 2.440
     - 2.452
     - 2.420
   * - power ratio at 125 MHz, kit's SPICE netlist
     - 3.895
     - 3.941
     - 3.838
   * - clock-to-Q over the Liberty delay, the four edges
     - 1.010 to 1.022
     - 1.014 to 1.026
     - 1.010 to 1.016

Both stretch rows are missed at every corner. A stored bit of wb_detff_1 costs 21% to 23% more energy than one of
the extracted dfxtp_1, and its slower edge (CLK falling to Q rising) is 8% to 10% slower than the kit's (CLK rising
to Q rising). Against the kit's SPICE netlist the ratios are about 1.6 and 1.3 times higher, which is the share of
the kit cell's energy and delay that its missing junctions hide. The next section shows where the energy goes.

Where the energy goes
---------------------

The study ``python3 -m wanderbits.energy`` runs the same bench at tt_025C_1v80 with the flip-flop built from its two
cells, the extracted wb_pulsegen_1 and wb_pulselatch_1 wired as in wb_detff_1, each on a supply of its own. The
latch's share is its supply less the load's. The load's share is the charge into the 21 fF while it charges, times
the supply. It counts every rise of Q, overshoot and coupled bumps included, and so reads 5% above 21 fF x (1.8 V)^2
x 0.125 = 8.51 fJ. The same study then lets one wb_pulsegen_1 drive two and four latches, the shared generator of
the paper's section "Introduction", each latch with its own data driver, sequence (seed 125 plus the latch's number)
and 21 fF load. There is no wire between the generator and its latches. The table below is its output (about 26 s on
three cores).

.. list-table:: Energy a stored bit at tt_025C_1v80 (fJ), from ``python3 -m wanderbits.energy``
   :header-rows: 1

   * - Latches on one generator
     - Clock driver
     - Data driver
     - Generator
     - Latch
     - 21 fF load
     - Total
     - Wrong bits
     - Slowest clock-to-Q (ps)
   * - 1
     - 21.85
     - 1.68
     - 65.35
     - 2.88
     - 8.97
     - 100.73
     - 0
     - 493
   * - 2
     - 10.92
     - 1.68
     - 35.92
     - 2.91
     - 8.93
     - 60.37
     - 0
     - 514
   * - 4
     - 5.46
     - 1.68
     - 21.00
     - 2.94
     - 8.89
     - 39.98
     - 0
     - 551

The two-cell flip-flop costs 100.73 fJ a stored bit against 103.54 fJ for wb_detff_1 on the same bench. The
difference, 2.8 fJ, is the wiring of the one-cell layout that the two unwired cells lack.

The pulse generator takes 65% of a stored bit, and the clock driver another 22%, which the generator's clock pin
sets. The latch with its load takes 12%. The generator pulses at every clock edge whether D changes or not, which
is the cost that the paper's section "Introduction" gives for explicit-pulsed designs. Each further latch adds about
6.2 fJ a clock edge to the generator and nothing to the clock driver, so sharing pays quickly. With two latches a
stored bit costs 60.4 fJ, 0.71 of the extracted dfxtp_1's 84.9 fJ, and with four 40.0 fJ, 0.47 of it. The P pulse
narrows by 8 ps at four latches and the slowest clock-to-Q grows by 58 ps. Every stored bit is right. These runs
are at tt_025C_1v80 only. Four latches on one wb_pulsegen_1 are not written at ss, 1.6 V, -40 C.

Most of the generator's energy is the charge of its nodes. In the hand check below, node charge alone accounts
for 0.91 of the cell's measured energy, and 61.7 fJ of the cell's 73.1 fJ by hand lie on the generator's nodes,
CKB, A, C, X, P, PB and the stack nodes. CLK with its driver and 3 fF carries 12.1 fF there and CKB 6.0 fF, and the
gates of the two delay NMOS, 0.42 um by 0.95 um each, sit on those two nets. The energy study that follows should
therefore look first at the delay devices' gate area and at sharing the generator.

Energy hand check
-----------------

The energy a stored bit at tt_025C_1v80 is checked once by hand, from the charge that each node takes from the supply
at its switching count. The node capacitances come from a second small simulation::

    python3 -m wanderbits.charge

which copies the extracted wb_detff_1 into its run folder with the inner nodes as extra ports, holds CLK and D with
ideal sources, and forces every switching node with a source of its own. Each node in turn gets an AC source of 1 V
at 10 MHz, and its capacitance is the imaginary part of that source's current over 2 pi f. It is the mean of eight
states (CLK low and high, D low and high, the node at 0 and at the supply). The hand figure is the sum of C x
VDD^2 x the charging events a stored bit, and the check passes when it lies within 0.65 to 1.1 of the bench's
measured total. The hand figure leaves out crowbar current, so it reads low, and it takes the stack nodes N1 to N3
at a full swing, which reads high by at most their 6.7 fJ. Half or twice the hand figure falls outside the band.

.. list-table:: Output of ``python3 -m wanderbits.charge`` against ``make paper`` at tt_025C_1v80
   :header-rows: 1

   * - Node
     - C (fF)
     - Charging events a stored bit
     - Why
     - Energy (fJ)
   * - CLK, with the clock driver's output and the 3 fF
     - 12.06
     - 0.5
     - one rise a clock period, two bits a period
     - 19.54
   * - D, with the data driver's output
     - 3.66
     - 0.125
     - rises on half of the 25% changes
     - 1.48
   * - CKB, A, C
     - 5.97, 3.27, 3.42
     - 0.5 each
     - one rise a clock period
     - 20.51
   * - X, P, PB
     - 4.54, 3.91, 2.21
     - 1 each
     - one pulse every clock edge
     - 34.53
   * - N1, N2, N3
     - 1.26, 1.19, 1.67
     - 0.5 each
     - each charges on one clock edge only
     - 6.67
   * - DB, S, Q
     - 2.22, 3.22, 1.69
     - 0.125 each
     - follow the changes of D
     - 2.89
   * - 21 fF load
     - 21.00
     - 0.125
     - charged on half the changes of Q
     - 8.51

.. list-table:: Hand figure against the bench
   :header-rows: 1

   * - Part
     - Hand (fJ)
     - Bench (fJ)
     - Hand over bench
   * - clock driver
     - 19.54
     - 21.85
     - 0.894
   * - data driver
     - 1.48
     - 1.70
     - 0.871
   * - 21 fF load
     - 8.51
     - 8.96
     - 0.950
   * - cell, load included
     - 73.10
     - 79.99
     - 0.914
   * - total
     - 94.12
     - 103.54
     - 0.909

Every part reads 0.87 to 0.95 of the bench, and the total 0.909, within the band. The clock-to-Q of each edge is
compared with the Liberty delay in the bench itself, as the section "Paper bench" describes.

Plots
-----

``make datasheet`` runs ``make paper``, the kit flip-flop's characterisation (``python3 -m wanderbits.compare
--flop``) and the energy study, writes the tables of the section "Datasheet" to build/doc/detff_tables.rst,
and draws two plots with matplotlib into build/doc, which are not committed: detff_waves_tt_025C_1v80.png, the
first twelve stored bits of the bench with CLK, D, P, S and Q, and detff_energy_tt_025C_1v80.png, the energy a
stored bit by part against the number of latches on one generator.

Use in a block
--------------

Yosys's dfflibmap ignores ``clocked_on_also`` and would map an ordinary rising-edge register onto wb_detff_1,
which would then store on both edges. The platform that ``make platform`` writes into build/platform therefore lists
wb_detff_1 and wb_pulselatch_1 in ``DONT_USE_CELLS``, and synthesis refuses such a register ("cannot be
legalized"), as the unit tests of tests/test_synthesis.py show. You instantiate the flip-flop by name, as the test
block flow/block does.

The latch is transparent for the whole pulse, so the flip-flop's hold time is long: the data must stay until the
pulse has closed the latch. In a shift register, where one flip-flop's Q drives the next one's D on the same clock,
the path from Q to D must be slower than the hold time less the clock-to-Q delay and the clock skew. The test block
holds such a register of eight flip-flops. ``make block`` routes it with ORFS on the Liberty of ss_100C_1v60 and
ff_n40C_1v95, whose timing repair inserts wb_buf_1 hold buffers, and writes build/block/hold_ff.txt from OpenROAD
with the routed parasitics. The run of ``make block`` with the generator's timing arcs gave:

.. list-table:: Shift register of the test block, stage shift4 to shift5, the tightest on each edge (ns)
   :header-rows: 1

   * - Corner
     - Edge
     - Clock to Q
     - Hold time
     - Least Q to D delay
     - Q to D as routed
     - Hold slack
   * - ff_n40C_1v95
     - rising
     - 0.178
     - 0.297
     - 0.123
     - 0.211
     - 0.088
   * - ff_n40C_1v95
     - falling
     - 0.255
     - 0.379
     - 0.127
     - 0.211
     - 0.084
   * - ss_100C_1v60
     - rising
     - 0.439
     - 0.826
     - 0.394
     - 0.463
     - 0.070
   * - ss_100C_1v60
     - falling
     - 0.598
     - 1.014
     - 0.422
     - 0.463
     - 0.042

The least Q to D delay is the hold time less the clock-to-Q delay and the clock skew. Over all seven stages, the
report gives 0.127 ns at ff_n40C_1v95 and 0.422 ns at ss_100C_1v60 (stage shift4 to shift5 on the falling edge,
with a few picoseconds of skew), so a data path needs at least 0.422 ns from Q to the next D. The falling edge's
pulse is the longer one, so that edge sets the figure. A direct wire between two flip-flops gives far less, so
the flow inserts 21 wb_buf_1 hold buffers, three of them on the path from shift4 to shift5. The worst hold slack
of the block is 0.084 ns at ff_n40C_1v95 and 0.042 ns at ss_100C_1v60, and the worst setup slack at
ss_100C_1v60 is 1.102 ns with the 8 ns clock.

The block's four pulse latches, the capture latch of the race chain among them, are not timed. OpenSTA propagates
no clock through the generator's arcs from CLK to P, so it finds no clock at their P pins and leaves their D and Q
paths unconstrained. The shared generator drives the four latches, 6.2 fF on P and 5.1 fF on PB with their
routed wires, over twice its ``max_capacitance`` of 2.5 fF. The flow's final report gives P and PB at the latches
0.21 and 0.24 ns of slew at ss_100C_1v60, over the latch's ``max_transition`` of 0.15 ns. No bench judges the
pulse at that load, which is on the pending list.

Layout
------

The flip-flop is the pulse generator and the latch side by side in one cell, the generator at the left. P and PB
pass from one part to the other on met1, on the tracks at y = 2.405 um and y = 0.925 um. The generator carries three
internal met1 wires (CLK, X and the AOI22's node N3), which its LEF declares as obstructions. X runs on PB's track
and ends left of PB's landing. PB's inverter stands at the generator's right edge, on a diffusion of its own.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Size (um)
     - Area (um2)
   * - wb_pulsegen_1
     - 16
     - 7.68 x 3.33
     - 25.57
   * - wb_pulselatch_1
     - 6
     - 2.88 x 3.33
     - 9.59
   * - wb_detff_1
     - 22
     - 10.56 x 3.33
     - 35.16

The areas are those that the lvs check of ``signoff run`` reports from the LEF size. The flip-flop is larger
than the kit's sky130_fd_sc_hd__dfxtp_1 (20.02 um2) and than the high-speed library's dfxtp_1 on the same row height
(27.17 um2), so both stretch rows of area are missed. The generator's width is set mostly by its two long NMOS
devices and by PB's inverter, which needs a diffusion of its own. The specification rows read 41.681 um2, because they take the bounding box of every drawn layer, which holds
the N-well's overhang and the outer halves of the rails.

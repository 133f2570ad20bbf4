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

Pulse generator
---------------

The generator holds a clock inverter (CKB = !CLK), two delay inverters and an AOI22 that drives PB, followed by an
output inverter that drives P. The delay inverters make A = !CLK and C = !CKB. Their NMOS devices are long, so A and
C rise as fast as an ordinary inverter's output but fall late. PB = !(CLK & A | CKB & C), and in a quiet clock phase
both terms are false, so PB is high and P is low.

When CLK rises, A is still high from the low phase, so the pair XMN3 (gate CLK) and XMN4 (gate A) pulls PB low and P
goes high. The long NMOS XMN1 then discharges A. Once A is low, XMN4 lets PB go and the two PMOS in series, XMP4
(gate A) and XMP5 (gate CKB), pull PB back up, which ends the pulse. The falling edge works the same way one
inverter later. CKB rises while C is still high, XMN5 and XMN6 pull PB low, XMN2 discharges C, and XMP3 (gate CLK)
with XMP6 (gate C) pull PB up again.

.. list-table::
   :header-rows: 1

   * - Clock edge
     - PB pulled low by
     - Delay node, discharged by
     - PB pulled up by
   * - CLK rising
     - XMN3, XMN4
     - A, by XMN1
     - XMP4, XMP5
   * - CLK falling
     - XMN5, XMN6
     - C, by XMN2
     - XMP3, XMP6

The pulse width is therefore the time the long NMOS needs to bring A (or C) down to the switching point of the AOI,
plus the time the two-PMOS pull-up needs to lift PB to the threshold of the output inverter. With the sizes below,
the second part is the larger one (see the hand check).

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
are sized for a ratio of at least 1.4 at the worst corner, because extraction adds the junction and wiring
capacitance that the schematics lack. The worst corner is ff_n40C_1v95, where the pulse shortens more than the
write time does. Within that aim the pulse is kept short, because a long pulse costs hold time and energy, and the
clocked devices are kept small.

The row sets the limits: every device at least 0.42 um wide, NMOS at most 0.90 um (the band allows 0.915 um) and
PMOS at most 1.20 um wide (one diffusion each in the 3.33 um row), and the long NMOS at most 1.0 um long. All other lengths are 0.15 um.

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
     - 0.75
     - The narrowest width, so that the discharge of A and C is slow. The length is the fine adjustment of the
       pulse. It is the shortest length, in steps of 0.05 um, that gives a ratio of 1.4 at ff_n40C_1v95. A copy of
       the schematics with 0.70 um, run with ``python3 -m wanderbits.pulse --cells <copy>``, gives 1.384 there.
       The gate sits on CLK and CKB, so every 0.05 um of length also costs clock energy.
   * - XMP1, XMP2
     - delay PMOS
     - 0.42
     - 0.15
     - They only restore A and C in the quiet half period, so they are the smallest load on CLK and CKB.
   * - XMN3 to XMN6
     - AOI22 NMOS
     - 0.90
     - 0.15
     - The widest NMOS of the row. The strong pull-down starts the pulse early and holds PB low until A or C has
       fallen below half the supply (to 0.736 V at tt_025C_1v80, see the hand check), which lengthens the pulse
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
     - P drives only the gate of one transmission-gate NMOS, so the smallest inverter does, and it keeps the load
       on PB small.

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

The study runs the schematics at each corner in one ngspice process. A clock with a 100 ps ramp drives CLK through
a wb_inv_1 with 3 fF after it, as in the paper's bench. The generator drives one latch whose Q is loaded with 21 fF,
and the latch stores a one at the rising edge and a zero at the falling edge. The pulse width is the time P spends
above half the supply, measured on each clock edge.

The shortest write pulse is found on separate latches whose P and PB come from ideal complementary pulses. Their
rise and fall take the 10% to 90% times of the generator's P on the same clock edge. A wide pulse first stores the
opposite value, D then changes, and the pulse under test follows. The latch is written when S ends within 10% of
its target rail, that is at 90% of the supply or above for a one and at 10% or below for a zero, read 1.5 ns after
the test pulse starts. The width is bisected between 0 and 600 ps in 10 steps, which resolves 0.59 ps, for both
data values with the edges of each clock edge. The ratio is the narrower of the two pulses over the longest of the
four shortest writes.

You run the study with::

    python3 -m wanderbits.pulse

It runs the three corners side by side, each in its own folder under build/spice/pulse, and takes about 15 s on
three cores (40 s with ``--jobs 1``). It exits with a non-zero code if any figure is missing. The table below is
its output for the sizes above.

.. list-table::
   :header-rows: 1

   * - Corner
     - P width, CLK rise (ps)
     - P width, CLK fall (ps)
     - Shortest write (ps)
     - Ratio
   * - tt_025C_1v80
     - 252.5
     - 242.6
     - 144.7
     - 1.676
   * - ss_100C_1v60
     - 442.2
     - 428.4
     - 216.8
     - 1.976
   * - ff_n40C_1v95
     - 165.9
     - 156.3
     - 109.0
     - 1.434

At every corner the narrower pulse is that of the falling clock edge, and the longest write is S high with the
edges of the rising-edge pulse. The figures are at schematic level and are expected to change after extraction.

The definition of a write matters. A node that has only crossed half the supply turns Q over but is left near the
output inverter's threshold, with little retention or noise margin. With ``--written 0.5`` the study takes that
crossing as a write instead. At ff_n40C_1v95 the shortest such pulse is 48.6 ps and the ratio 3.21, against 109.0 ps
and 1.434 above (``python3 -m wanderbits.pulse --corners ff_n40C_1v95 --written 0.5``), so the looser definition
would claim more than twice the margin that the storage node has.

Hand check
----------

The rising-edge pulse at tt_025C_1v80 is checked once by hand, from the current and capacitance of the two nodes
that set its width. The inputs come from::

    python3 -m wanderbits.pulse --hand --corners tt_025C_1v80

which holds three generators, each with its latch, in the state after a rising edge (CLK high, CKB low, C high).
Each current is the DC current of a source that holds a node, each capacitance is the AC current of that source at
100 MHz, and the switching point is a DC sweep of A.

.. list-table::
   :header-rows: 1

   * - Input
     - Value
   * - Current of XMN1 out of A, with A at half the supply
     - 63.685 uA
   * - Capacitance of A
     - 2.170 fF
   * - A at which the AOI22 brings PB to half the supply
     - 0.736 V
   * - Pull-up current into PB, with A low and PB at a quarter of the supply
     - 24.673 uA
   * - Capacitance of PB
     - 4.220 fF

A must fall from the supply to the switching point of the AOI22, which takes
2.170 fF x (1.8 - 0.736) V / 63.685 uA = 36.3 ps. PB must then rise from ground to about half the supply, which
takes 4.220 fF x 0.9 V / 24.673 uA = 153.9 ps. The estimate is 190.2 ps against 252.5 ps in the study, so the
simulation is 1.33 times the estimate. The estimate is expected to fall short, because it uses the full gate drive
of XMN1 while CLK is still rising, and it leaves out the delay of the output inverter and the first part of the rise
of PB, while XMN4 still conducts. A factor of 2 in either direction would stand out. The check also shows that the
pull-up of PB, not the long NMOS, gives most of the width.

Layout
------

The flip-flop is the pulse generator and the latch side by side in one cell, the generator at the left. P and PB
pass from one part to the other on met1, on the tracks at y = 2.405 um and y = 0.925 um. The generator carries three
internal met1 wires (CLK, PB and the AOI22's node N3), which its LEF declares as obstructions.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Size (um)
     - Area (um2)
   * - wb_pulsegen_1
     - 13
     - 6.24 x 3.33
     - 20.78
   * - wb_pulselatch_1
     - 6
     - 2.88 x 3.33
     - 9.59
   * - wb_detff_1
     - 19
     - 9.12 x 3.33
     - 30.37

The areas are those that ``signoff run signoff/wb_cells.toml`` reports from the LEF size. The flip-flop is larger
than the kit's sky130_fd_sc_hd__dfxtp_1 (20.02 um2) and than the high-speed library's dfxtp_1 on the same row height
(27.17 um2), so both stretch rows of area are missed. The generator's width is set mostly by its two long NMOS
devices. The specification rows read 36.195 um2, because they take the bounding box of every drawn layer, which holds
the N-well's overhang and the outer halves of the rails.

# wander-bits

wander-bits is a Python generator of standard cells and of a small tiled macro of physically unclonable bits (PUF)
on SKY130. It draws its own leaf cells on a 3.33 um row with a 0.48 um site and its own SITE `wb_core`, writes
their LEF abstracts and a tech LEF with that site, and has every cell judged by the project's sign-off. The first
release rebuilds the explicit-pulsed dual-edge flip-flop of "An explicit pulsed static dual edge triggered
flip-flop" (`wb_detff_1`, a pulse generator and a transmission-gate pulse latch in one cell), adds the PUF cells
and the cells that OpenROAD needs, and tiles them into a PUF macro.

| Cell | Devices | Function |
|---|---|---|
| `wb_tap_1` | ties | N-well to VPWR, substrate to VGND |
| `wb_fill_1`, `_2`, `_4`, `_8` | none | fill |
| `wb_tiehi_1`, `wb_tielo_1` | 2 | constant HI = 1 or LO = 0, for synthesis and the flow |
| `wb_inv_1`, `_2`, `_4` | 2, 4, 8 | Y = !A |
| `wb_buf_1`, `_4` | 4, 10 | X = A; `wb_buf_4` drives the block's clock tree |
| `wb_pulsegen_1` | 18 | a pulse on P (PB low) at every CLK edge; long-L NMOS set the width; sized for one latch |
| `wb_pulselatch_1` | 6 | Q follows D while P is high; dynamic storage node |
| `wb_detff_1` | 24 | dual-edge D flip-flop: `wb_pulsegen_1` and `wb_pulselatch_1` in one cell |
| `wb_launch_1` | 8 | launch splitter: XT = XB = A through two equal buffers |
| `wb_racestage_1` | 16 | race stage: YT = !(C ? B : T), YB = !(C ? T : B) |
| `wb_pufbit_1` | 14 | arbiter bit cell: R = 1 when T rises before B; both low reset it |

Each cell has a drawing in `cells/CELL.py` (gdstk, in the kit's layer names), a schematic written by hand in
`cells/CELL.spice` and a Verilog model in `cells/CELL.v`. The layout reads its device sizes from the schematic.
The logic cells are characterised with ngspice on their extracted netlists at tt_025C_1v80, ss_100C_1v60 and
ff_n40C_1v95, into one Liberty file for each corner and timed Verilog models. The row template is described in
doc/row_template.rst, characterisation in doc/characterisation.rst, the flip-flop in doc/detff.rst, the race cells
in doc/puf.rst, and the project's design review in doc/design_review.rst. The race cells are drawn mirror-symmetric
about their centre lines, so that the two arms of a race see the same devices and wires.

## Use

You need the SKY130 kit under `$PDK_ROOT` (sky130A), OpenROAD-flow-scripts under `$FLOW_HOME` (for the kit's
high-speed tech LEF and the flow), OpenROAD, Yosys, ngspice, Icarus Verilog, Magic, Netgen and KLayout, Python
3.11, and the sign-off command `signoff`, which the project needs and does not ship. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
that every failing item is listed in `signoff/pending`.

    make            # draw, extract and characterise every cell, write the ORFS platform and route the test block
    make check      # the unit tests, then signoff run on the cell library; prints signoff/pending

When build/venv is missing, `make` creates it with Python 3.11 and installs the packages pinned in pyproject.toml
and constraints.txt into it, and it installs them again after a change to either file. To use another interpreter
that has those packages, set `PYTHON=` on the command line (for example `make PYTHON=python3.11`).

`make` writes LEF, Liberty and timed Verilog under build/views, an OpenROAD-flow-scripts platform of the project's
own views under build/platform (`make platform`), and routes the test block flow/block with it into build/block
(`make block`), with its hold and setup reports. It runs the characterisation on all cores; `make JOBS=2` limits
it, and `NUM_CORES` sets the cores of the flow. `make views` copies the LEF abstracts, the Liberty files and the
timed Verilog models built under build/views to lef/, lib/ and verilog/, where they are committed; the sign-off
compares the two. Run it after a change to a drawing, a schematic or the characteriser, and commit the views
with the change.

`make paper` runs the reference paper's bench on the extracted cells at the three corners, beside the kit's
`sky130_fd_sc_hd__dfxtp_1` (`signoff run` runs the same bench as `paper`), and `make datasheet` adds the
energy study and writes the flip-flop's datasheet tables and plots into build/doc. doc/detff.rst holds the
datasheet.

| Path | Contents |
|---|---|
| `wanderbits/tech.py` | layers, row template and drawing rules; each number is written once here |
| `wanderbits/draw.py` | gdstk helpers: rails, wells, devices by stripes, contacts, pins |
| `wanderbits/lef.py` | LEF abstracts from the drawn geometry; the tech LEF with `wb_core` |
| `wanderbits/build.py` | draws the cells and writes their views |
| `wanderbits/characterise.py` | delay, slew, energy, pin capacitance, leakage, setup and hold in ngspice |
| `wanderbits/liberty.py` | Liberty files and timed Verilog models from the characterisation results |
| `wanderbits/pulse.py`, `benches/pulse.py`, `benches/pulse_model.py` | the pulse study, the signoff bench `pulse`, and the bench `pulse_model` of the generator's Liberty and timed model against the extracted cell |
| `wanderbits/paper.py`, `benches/paper.py` | the reference paper's bench, `wb_detff_1` beside the kit's flip-flop |
| `wanderbits/race.py`, `benches/race.py` | the signoff bench `race` of the race cells and the hand check of its skew |
| `wanderbits/energy.py` | where the flip-flop's energy goes, and one pulse generator shared by several latches |
| `wanderbits/charge.py` | the hand check of the bench's energy from node charge |
| `wanderbits/datasheet.py` | the flip-flop's datasheet tables and plots (`make datasheet`) |
| `wanderbits/retention.py` | retention of the flip-flop's storage node at ff, 1.95 V, 100 C |
| `wanderbits/crosscheck.py` | second simulations of the flip-flop's setup, hold, energy and leakage, and of the arbiter's setup and hold |
| `wanderbits/platform.py` | the ORFS platform: tech and cell LEF, Liberty, tracks, power grid, taps, fill, ties, clock buffer |
| `flow/block/` | the test block: structural Verilog, SDC, ORFS configuration and its timing report |
| `wanderbits/compare.py` | the kit's inverters, buffers and flip-flop, characterised alike from `signoff extract` |
| `wanderbits/block.py` | the tap reach of the placed test block against the row template's latch-up distance |
| `cells/` | one drawing, schematic and Verilog model for each cell |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `lef/`, `lib/`, `verilog/` | committed LEF abstracts, Liberty files and timed models, copied by `make views` |
| `doc/` | row template, characterisation, flip-flop, PUF cells, budget and design review |
| `tests/` | pytest; `tests/cases/` holds inputs the project writes |

The packages that the architecture names are all served. Those the code imports so far, gdstk, pytest and
matplotlib (for the datasheet plots), are pinned in pyproject.toml, and constraints.txt pins every package that
they bring along, numpy among them. ortools comes with the macro generator.

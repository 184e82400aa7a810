# ombre-pulse

ombre-pulse is a pipeline-register macro for IHP SG13G2 built from the project's own pulse-latch leaf cells. The bit follows the pulse-based flip-flop with MUX-type scan of "High Speed Pulse-based Flip-Flop with Pseudo MUX-type Scan for Standard Cell Library" (Section II, Fig. 2), with the pulse generator taken out of the bit and shared by a column of bits. A master-slave version of the same macro serves as the reference, and both are compared with the kit's sg13g2_sdfrbp_1 and sg13g2_dfrbp_1.

## 1 Commands

The main job and the tests each have one command, as the table below shows.

| Command | What it does |
|---|---|
| `make` | builds the generators and every view under build/ (GDS and LEF of each cell, and the site LEF) |
| `make views` | copies the built LEF into lef/, the committed views |
| `make check` | runs the unit tests (ctest and pytest) and then `signoff run signoff/ombre.toml` whole |
| `make pending` | prints the open items of signoff/pending |

`make check` is the test command, and .ci/run calls it on every landing.

## 2 Tools

The project needs the machine's `signoff` command, which judges every cell: DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty and arcs, the routed block, rebuilt views and planted faults. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only where signoff/pending lists the item with its reason. The project also uses the kit under `$PDK_ROOT/ihp-sg13g2`, ngspice 45, Magic, Netgen, KLayout, CMake and a C++17 compiler. The Python tests need Python 3.11 or later with pytest 9.2 and KLayout's Python module `klayout.db`. Make runs them with the interpreter named by `PYTHON`, which is `python3` unless given. .ci/run installs what Debian provides, makes a virtual environment build/venv that also sees the system's packages, installs pytest there, and runs `make check PYTHON=build/venv/bin/python`, because a Debian python refuses pip outside such an environment. It stops with a message when a tool of the machine image is missing.

## 3 Cells

The cells of this release are listed below. Each is drawn by its own C++ generator in cells/CELL/ on the geometry core in geom/, and each has a hand-written schematic cells/CELL/CELL.cdl that is never derived from the layout.

| Cell | Width | Sites | Devices | Ports |
|---|---|---|---|---|
| plsdff_1 | 10.56 um | 22 | 20 MOS | D, SI, SE, P, Pb, Q, VDD, VSS |
| slice_tap | 1.92 um | 4 | ntap, ptap, 2 MOS decap fingers | VDD, VSS |
| slice_fill_1 | 0.48 um | 1 | none | VDD, VSS |
| slice_fill_2 | 0.96 um | 2 | none | VDD, VSS |

doc/cells.rst is the datasheet of these cells.

## 4 Slice template

Every leaf cell is a single-height cell on the site OmbreSite. The numbers below are held by the class `SliceTemplate` in geom/src/slice.cpp, which checks them against the kit's rule values when a generator starts.

| Item | Value |
|---|---|
| Site OmbreSite | 0.48 um by 3.84 um, symmetry X Y |
| VSS rail | Metal1, y from -0.22 to 0.22 um |
| VDD rail | Metal1, y from 3.62 to 4.06 um |
| NWell | y from 1.81 to 4.23 um, flush with the cell sides |
| pSD over PMOS | y from 1.82 to 3.66 um |
| N Activ of a transistor | y from 0.48 to 1.06 um |
| P Activ of a transistor | y from 2.46 to 3.36 um |
| Activ from a cell side | at least 0.12 um |
| Metal2 tracks inside a cell | y at 0.36, 0.77, 1.34, 1.75, 2.16, 2.70, 3.11 and 3.52 um |
| Poly contacts | on the three middle tracks, 1.34, 1.75 and 2.16 um |
| Signal pins | Metal2 access rectangles 0.20 um wide, centred on x = 0.48 k from the cell origin (k of 1 or more) |
| Pb and P pins | x = 0.48 um and x = width - 0.48 um, the two spine tracks of the column |
| Other Metal2 | at least 0.82 um in from either cell side, so the tiler's 0.26 um spine on a spine track keeps Mn.b |
| Taps | an ntap under VDD and a ptap under VSS in slice_tap only |

N Activ starts 0.48 um above the VSS edge. A kit cell or slice_tap in the row below puts ptap pSD 0.18 um across that edge, and pSD.j keeps an NFET gate 0.30 um from it.

## 5 Budget

CI must end within 60 minutes on a machine with two cores. Each line below is runs times measured seconds a run, divided by the cores, with the run that measured it where one exists.

The measurement that the plan asks of this release is one ngspice transient on the extracted plsdff_1 (build/extracted/plsdff_1.spice from `signoff extract signoff/ombre.toml plsdff_1`) with the kit's .spiceinit and cornerMOSlv, one thread, a 4 ns window and a 2 ps step. The command `python3 benches/budget/measure.py --netlist build/extracted/plsdff_1.spice --corner both --runs 5` gave the figures below on the 8-core development machine, five runs a corner.

| Corner | Median wall time | Median transient time | P to Q, rise and fall |
|---|---|---|---|
| tt, 1.20 V, 25 C | 0.82 s | 0.59 s | 130 ps, 137 ps |
| ss, 1.08 V, 125 C | 1.00 s | 0.78 s | 215 ps, 223 ps |

Single runs ranged from 0.66 s to 1.10 s while other work shared the machine, so a budget takes 1.1 s a run at either corner. The P to Q delays check that the bench exercised the cell. The bench compares each with the midpoint of Q's 20% and 80% crossings, and a G3 pass gate followed by the G6 inverter predicts about two gate delays, some 120 ps at tt.

The budget lines are listed below. The installation line and the line for the project's own benches answer the second review of the plan, and characterisation is cut so that every release keeps 5 minutes in reserve. Each line is replaced by its measured time when the run named in signoff/pending under its `plan:budget` key has been made.

| Step | Release 1 | Release 2 | Release 3 |
|---|---|---|---|
| Installation | 5 min | 5 min | 5 min |
| C++ build and unit tests | 3 min | 3 min | 3 min |
| Layout, tiling, abstracts | 1 min | 2 min | 2 min |
| Characterisation, two corners | 8 min | 8 min | 8 min |
| Own benches, ff race bench included | 4 min | 5 min | 5 min |
| Routed block | 5 min | 8 min | 8 min |
| `signoff run` whole, faults included | 20 min | 22 min | 22 min |
| Supply-noise runs | none | none | 2 min |
| Total | 46 min | 53 min | 55 min |

At 1.1 s a run, 8 minutes on two cores hold about 870 transients of the size of plsdff_1.

## 6 Open items

signoff/pending holds every figure not met yet and every cell, block, row and fault of the specification not built yet, each with its reason. CI prints it, and no release is cut while it holds a row. doc/design_review.rst is the project's table of the plan's review findings with the test or run that covers each.

## 7 Repository

The folders follow the flow, as the table below shows.

| Folder | Contents |
|---|---|
| geom/ | geometry core: boxes, the kit's layer map and rule values, GDSII and LEF writers, the slice template, the row-cell compiler, and the program ombre_site that writes the site LEF |
| cells/CELL/ | CELL.cpp (layout generator), CELL.cdl (schematic), CELL.v where the cell has logic |
| benches/ | the project's own SPICE benches and their scripts |
| lef/ | committed LEF, copied from build/lef by `make views` |
| signoff/ | ombre.toml, ombre.limits.toml (locked) and pending |
| doc/ | datasheets and the design review table |
| tests/ | unit tests, cases/ (inputs written here), fixtures/ (files from elsewhere) and faults/ (planted bugs) |

## 8 Adding a cell

A leaf cell is found by its folder, so CMake, make and the tests need no edit of their own. The steps are these.

1. Make the folder cells/NAME with its generator NAME.cpp, whose main calls `generate()` from geom/include/ombre/generate.hpp. Every folder of cells/ that holds such a file becomes a program and a set of views.
2. Write the schematic cells/NAME/NAME.cdl by hand from the circuit, never from the layout, and the Verilog model cells/NAME/NAME.v where the cell has logic.
3. Add NAME to `cells` under `[library]` in signoff/ombre.toml, with a `[[cell]]` entry where it has ports beyond the rails. A pytest holds that list equal to the folders of cells/.
4. Run `make views` and commit lef/NAME.lef with the sources.
5. Give the cell its row in Section 3 and its entry in doc/cells.rst, and remove its row from signoff/pending.

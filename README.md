# ombre-pulse

ombre-pulse is a pipeline-register macro for IHP SG13G2 built from the project's own pulse-latch leaf cells. The bit follows the pulse-based flip-flop with MUX-type scan of "High Speed Pulse-based Flip-Flop with Pseudo MUX-type Scan for Standard Cell Library" (Section II, Fig. 2), with the pulse generator taken out of the bit and shared by a column of eight bits. A master-slave version of the same macro serves as the reference, and both are compared with the kit's sg13g2_sdfrbp_1 and sg13g2_dfrbp_1.

## 1 Design

Every leaf cell is a single-height cell on the project's own site OmbreSite. Each is drawn by its own C++17 generator in cells/CELL/ on the geometry core in geom/, and each has a schematic cells/CELL/CELL.cdl written by hand from the circuit and never from the layout. make writes every view under build/, `signoff extract` turns each layout into the netlist that the benches simulate, and the project's own ngspice benches measure the rows of each cell on that netlist. The machine's `signoff` command judges the whole, and its `[[rebuilt]]` check holds the committed views in lef/ equal to the built ones. The flow and the plan behind it are those of the architecture of ombre-pulse, Sections 1 and 2.

The corners are named after the kit's Liberty files in every tool, bench and configuration, as the table below shows. The short names appear in the documents' prose and column headings only.

| Corner | Short name | Models | Supply | Temperature | Run by |
|---|---|---|---|---|---|
| typ_1p20V_25C | tt | mos_tt | 1.20 V | 25 C | signoff and the own benches |
| slow_1p08V_125C | ss | mos_ss | 1.08 V | 125 C | signoff and the own benches |
| fast_1p32V_m40C | ff | mos_ff | 1.32 V | -40 C | the own benches and tests alone |
| sf_1p20V_25C | sf | mos_sf | 1.20 V | 25 C | the column's own test alone |
| fs_1p20V_25C | fs | mos_fs | 1.20 V | 25 C | the column's own test alone |
| sf_1p08V_125C | sf | mos_sf | 1.08 V | 125 C | the column's own test alone |
| fs_1p08V_125C | fs | mos_fs | 1.08 V | 125 C | the column's own test alone |

signoff runs `[[spec]]` rows only at its two corners, so the rows that must also hold at ff or at the skew corners are held by the project's own tests.

## 2 Commands

The make targets are listed below. `make` is the main job and `make check` the test command.

| Command | What it does |
|---|---|
| `make` | builds the generators and every view under build/, the GDS and LEF of each cell and the site LEF |
| `make extracted` | runs `signoff extract` for each cell with devices and writes build/extracted/CELL.spice, which the benches read |
| `make views` | copies the built LEF into lef/, the committed views |
| `make check` | runs the unit tests (ctest, then pytest after `make extracted`), then `signoff run signoff/ombre.toml` whole, and then `make after-signoff` |
| `make after-signoff` | runs the tests marked after_signoff, which read signoff's last run: each listed miss against tests/cases/column/listed.toml, the column's setup and hold at tt again at that run's figures, and the second ways of the cell benches beside the figures that signoff printed |
| `make pending` | prints the open items of signoff/pending |
| `make clean` | removes build/ except the virtual environment build/venv |

.ci/run calls `make check` on every landing. The variables below may be given on make's command line.

| Variable | Default | Use |
|---|---|---|
| `JOBS` | N of `make -jN`, and without it every core | jobs of the CMake build |
| `PYTHON` | build/venv/bin/python where it exists, else `python3` | interpreter of the Python tests |
| `PDK_ROOT` | /opt/pdk | folder that holds the kit ihp-sg13g2 |

GNU nproc counts only as many cores as OMP_NUM_THREADS names, and CI sets that to 1 for ngspice. The core count of `JOBS` is therefore taken with OMP_NUM_THREADS unset, and `make -j3` or `make JOBS=3` holds the CMake build to three jobs.

Each bench runs by hand on the extracted netlist at one corner, with `make extracted` first. CORNER is typ_1p20V_25C, slow_1p08V_125C or fast_1p32V_m40C, the corners that benches/pulse_widths.toml gives a pulse width. The column bench also takes the four skew corners of Section 1, each at the pulse width of the corner with its supply and temperature. DIR is a folder for the run's decks and logs. The commands are listed below.

| Bench | Command |
|---|---|
| plsdff_1 on an ideal pulse | `python3 benches/plsdff_1/bench.py --corner CORNER --netlist build/extracted/plsdff_1.spice --folder DIR` |
| pgen_1 with eight plsdff_1 | `python3 benches/pgen_1/bench.py --corner CORNER --netlist build/extracted/pgen_1.spice --folder DIR` |
| msdff_1 beside the kit's flops | `python3 benches/msdff_1/bench.py --corner CORNER --netlist build/extracted/msdff_1.spice --folder DIR` |
| pgen_1 and eight plsdff_1 as a register column | `python3 benches/column/bench.py --corner CORNER --netlist build/extracted/pgen_1.spice --folder DIR` |
| seconds of one transient | `python3 benches/budget/measure.py --netlist build/extracted/plsdff_1.spice --corner CORNER --runs N` |
| capacitance of the decap cells | `python3 benches/decap/capacitance.py --corner CORNER` |

The benches of the three cells and the column also take `--workers N`, which runs N ngspice processes at once with one thread each, and `--rows`, which picks some of their rows. The pgen_1 and column benches read the extracted plsdff_1 from build/extracted/plsdff_1.spice, or from the file that `--bit-netlist PATH` names. The pgen_1 bench reads the spine's pin places from lef/, or from the folder that `--lef-folder DIR` names. The msdff_1 bench picks its flops with `--flops`, and `--beside-rows` picks the rows of every flop but msdff_1, as signoff's run of it does. Without `--corner`, such a bench reads the corner, netlist and folder that signoff gives it.

## 3 Tools

The project needs the machine's `signoff` command, which judges every cell: DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty and arcs, the routed block, rebuilt views and planted faults. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only where signoff/pending lists the item with its reason. The project also uses the kit under `$PDK_ROOT/ihp-sg13g2`, ngspice 45, Magic, Netgen, KLayout, CMake, GNU make and a C++17 compiler.

The Python tests need Python 3.11 or later with pytest 9.2.0 and KLayout's Python module `klayout.db`. A Debian python refuses pip outside a virtual environment, so the tests run in one under build/ that also sees the system's packages. Make it once from the project's root, as .ci/run does.

```
python3 -m venv --system-site-packages build/venv
build/venv/bin/python -m pip install "pytest==9.2.0"
build/venv/bin/python -c "import klayout.db" || build/venv/bin/python -m pip install "klayout==0.30.12"
```

make then runs the tests with build/venv/bin/python. .ci/run makes the same environment, installs what Debian provides, stops with a message when a tool of the machine image is missing, and runs `make check PYTHON=build/venv/bin/python`.

## 4 Cells

The cells of this release are listed below. The datasheet "ombre-pulse leaf cells" gives each cell's circuit, pins, rows and results in one section, and its Section 1 holds the conditions shared by every bench.

| Cell | Width | Sites | Area | Devices | Ports | Datasheet |
|---|---|---|---|---|---|---|
| plsdff_1 | 18.24 um | 38 | 70.04 um2 | 43 MOS fingers | D, SI, SE, P, Pb, Q, VDD, VSS | Section 2 |
| pgen_1 | 23.04 um | 48 | 88.47 um2 | 54 MOS fingers | CK, P, Pb, VDD, VSS | Section 3 |
| msdff_1 | 15.36 um | 32 | 58.98 um2 | 40 MOS fingers | D, SI, SE, CK, Q, VDD, VSS | Section 4 |
| slice_cap_4 | 1.92 um | 4 | 7.37 um2 | 2 MOS decap fingers | VDD, VSS | Section 5 |
| slice_tap | 1.92 um | 4 | 7.37 um2 | ntap, ptap, 2 MOS decap fingers | VDD, VSS | Section 6 |
| slice_fill_1 | 0.48 um | 1 | 1.84 um2 | none | VDD, VSS | Section 7 |
| slice_fill_2 | 0.96 um | 2 | 3.69 um2 | none | VDD, VSS | Section 7 |

Each area is the width times the 3.84 um height of the site. pgen_1 and eight plsdff_1 form a register column, which the datasheet's Section 8 judges beside sg13g2_sdfrbp_1 with the column bench. The project's other documents are "ombre-pulse CI budget", which gives the time of each CI step and the runs that measured it, and "ombre-pulse review of the plan", which names the check, test or run that covers each finding of the design review of the architecture.

## 5 Slice template

Every leaf cell is a single-height cell on the site OmbreSite. The numbers below are held by the class `SliceTemplate` in geom/include/ombre/slice.hpp, whose constructor checks them against the kit's rule values when a generator starts. The sizes that the generators work out from those rule values, such as contact, via and pad sizes, are held by `DrawingSizes` in geom/include/ombre/sizes.hpp.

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
| Poly contacts | on the three middle tracks, 1.34, 1.75 and 2.16 um, and on 1.34 and 2.16 um for the two halves of a split gate |
| Signal pins | Metal2 access rectangles 0.20 um wide, centred on x = 0.48 k from the cell origin (k of 1 or more) |
| Pb and P pins | x = 0.48 um and x = width - 0.48 um, the spine tracks, on any Metal2 track inside the cell |
| Column pitch | 48 sites (23.04 um), set by pgen_1, with each plsdff_1 row padded by two slice_cap_4 and one slice_fill_2 |
| P jog | 4.80 um of 0.26 um Metal2 across the padding of the bit row next to pgen_1, from the bit's P track to pgen_1's |
| Clock spine of msreg8 | the right spine track of a 32-site column, on which msdff_1 has its CK pin |
| Clock feed | Metal3, 0.20 um wide, reserved on the pgen_1 row at y = 2.70 um, over the Metal2 track of its CK pin |
| Other Metal2 | at least 0.82 um in from either cell side |
| Taps | an ntap under VDD and a ptap under VSS in slice_tap only, each 0.24 um (NW.e) in from the cell sides |

N Activ starts 0.48 um above the VSS edge. A kit cell or slice_tap in the row below puts ptap pSD 0.18 um across that edge, and pSD.j keeps an NFET gate 0.30 um from it. The ties of slice_tap reach NW.e from their cell's sides, so two taps in neighbouring rows at any offset of whole sites either merge their ties or keep Act.b and pSD.b.

Metal2 of other nets keeps 0.82 um from each side so that the tiler's 0.26 um spine on a spine track keeps Mn.b from it. Only the track of a spine pin reaches the spine, and a spine net's other tracks keep this distance too. No leaf cell draws Metal3, so the clock feed crosses every cell of the pgen_1 row.

## 6 Open items

signoff/pending holds every figure not met yet and every cell, block, row and fault of the specification not built yet, each with its reason. CI prints it, and no release is cut while it holds a row. tests/cases/column/listed.toml records the figure of each listed miss of the column at each corner, and a run whose figure falls behind its record by more than its method's spread fails CI. The review table "ombre-pulse review of the plan" names the test or run that covers each finding of the design review and each fault of a landing.

## 7 Repository

The folders follow the flow, as the table below shows.

| Folder | Contents |
|---|---|
| geom/ | geometry core: boxes, the kit's layer map and rule values, GDSII and LEF writers, the slice template, the row-cell compiler, and the program ombre_site that writes the site LEF |
| cells/CELL/ | CELL.cpp (layout generator), CELL.cdl (schematic), CELL.v where the cell has logic |
| benches/ | the project's own SPICE benches and their scripts, and pulse_widths.toml with the pulse width W of each corner |
| lef/ | committed LEF, copied from build/lef by `make views` |
| signoff/ | ombre.toml, ombre.limits.toml (locked) and pending |
| doc/ | the datasheet, the CI budget and the review table |
| tests/ | unit tests, cases/ (inputs written here), fixtures/ (files from elsewhere) and faults/ (planted bugs) |

## 8 Adding a cell

A leaf cell is found by its folder, so CMake, the views of make and the tests need no edit of their own. Only the list of extracted cells in the Makefile names cells one by one. The steps are these.

1. Make the folder cells/NAME with its generator NAME.cpp, whose main calls `generate()` from geom/include/ombre/generate.hpp. Every folder of cells/ that holds such a file becomes a program and a set of views.
2. Write the schematic cells/NAME/NAME.cdl by hand from the circuit, never from the layout, and the Verilog model cells/NAME/NAME.v where the cell has logic.
3. Add NAME to `cells` under `[library]` in signoff/ombre.toml, with a `[[cell]]` entry where it has ports beyond the rails. A pytest holds that list equal to the folders of cells/.
4. Where a bench or a test simulates the cell, add NAME to `EXTRACTED` in the Makefile so that `make extracted` writes its netlist, and to `EXTRACTED` in tests/test_makefile.py.
5. Run `make views` and commit lef/NAME.lef with the sources.
6. Give the cell its row in Section 4 and its section in the datasheet "ombre-pulse leaf cells", and remove its row from signoff/pending.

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
| msdff_1 | 15.36 um | 32 | 40 MOS fingers | D, SI, SE, CK, Q, VDD, VSS |
| pgen_1 | 23.04 um | 48 | 54 MOS fingers | CK, P, Pb, VDD, VSS |
| plsdff_1 | 18.24 um | 38 | 43 MOS fingers | D, SI, SE, P, Pb, Q, VDD, VSS |
| slice_cap_4 | 1.92 um | 4 | 2 MOS decap fingers | VDD, VSS |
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
| Poly contacts | on the three middle tracks, 1.34, 1.75 and 2.16 um, and on 1.34 and 2.16 um for the two halves of a split gate |
| Signal pins | Metal2 access rectangles 0.20 um wide, centred on x = 0.48 k from the cell origin (k of 1 or more) |
| Pb and P pins | x = 0.48 um and x = width - 0.48 um, the spine tracks, on any Metal2 track inside the cell |
| Column pitch | 48 sites (23.04 um), set by pgen_1, with each plsdff_1 row padded by two slice_cap_4 and one slice_fill_2 |
| P jog | 4.80 um of 0.26 um Metal2 across the padding of the bit row next to pgen_1, from the bit's P track to pgen_1's |
| Clock spine of msreg8 | the right spine track of a 32-site column, on which msdff_1 has its CK pin |
| Clock feed | Metal3, 0.20 um wide, reserved on the pgen_1 row at y = 2.70 um, over the Metal2 track of its CK pin. No leaf cell draws Metal3 |
| Other Metal2 | at least 0.82 um in from either cell side, so the tiler's 0.26 um spine on a spine track keeps Mn.b. Only the track of a spine pin reaches the spine, and a spine net's other tracks keep this distance too |
| Taps | an ntap under VDD and a ptap under VSS in slice_tap only, each 0.24 um (NW.e) in from the cell sides |
| Pulse width W | 130 ps at tt, 205 ps at ss and 90 ps at ff, P's high time between its 50% crossings |

N Activ starts 0.48 um above the VSS edge. A kit cell or slice_tap in the row below puts ptap pSD 0.18 um across that edge, and pSD.j keeps an NFET gate 0.30 um from it. The ties of slice_tap reach NW.e from its sides, so two taps in neighbouring rows at any offset of whole sites either merge their ties or keep Act.b and pSD.b.

The pulse width W of each corner is held in benches/pulse_widths.toml, which the bit's bench reads. plsdff_1 is judged at W, and W is what pgen_1 must deliver at the far end of its spine. Each W is the bit's write width at that corner divided by 0.65 and rounded up to 5 ps, which leaves a write margin of about 0.33.

## 5 Rows of plsdff_1

The bit's own bench, benches/plsdff_1/bench.py, drives the extracted plsdff_1 with an ideal P and its exact complement Pb. Every input ramps linearly from rail to rail in 30 ps, each judged Q carries 5 fF, each ngspice run has one thread, and every search stops within 2 ps. The scan input that SE leaves unselected holds the complement of the value being written, which is the slower case, because that leg's PMOS then works against the write. signoff runs the bench at tt and ss as the bench `plsdff_1`, and the `[[spec]]` rows of signoff/ombre.toml bound its figures. The race margin at ff is held by tests/test_plsdff_1_runs.py against the bound of the race row, because signoff runs spec rows only at its own corners.

The rows are defined as follows.

| Row | Figure |
|---|---|
| write_width | the narrowest pulse after which Q has crossed 50% of VDD before P's 50% fall, the larger of a write of 1 and of 0 |
| write_margin | (W - write_width) / W |
| p_to_q | P's 50% rise to Q's 50% crossing, the larger of rise and fall |
| q_slew | Q from 20% to 80% of VDD, the larger of rise and fall |
| race_margin | two bits on one pulse, Q of the first on SI of the second with SE high: the largest shift earlier of the first Q, as a share of W, after which the second bit has not taken the new value |
| rewrite_disturb | the largest move of a held Q while the held value is written again, as a share of VDD |
| setup_fall | the latest D change before P's 50% fall that Q still takes with P-to-Q grown by at most 10% |
| dq | the least D-to-Q delay over D arrival times 40 ps apart |

A held Q counts as having taken a new value once it moves 10% of VDD towards it, the bound of rewrite_disturb. With this rule a Q that starts to flip and turns back still counts as disturbed, which a 50% crossing would miss.

The figures below come from `python3 benches/plsdff_1/bench.py --corner CORNER --netlist build/extracted/plsdff_1.spice --folder DIR --workers 2` on the present layout, one run at each corner.

| Row | Bound | tt, W 130 ps | ss, W 205 ps | ff, W 90 ps |
|---|---|---|---|---|
| write_width | at most 90 ps at tt, 140 ps at ss | 86.6 ps | 138.4 ps | 55.8 ps |
| write_margin | at least 0.30 | 0.334 | 0.325 | 0.380 |
| p_to_q | at most 110 ps at tt, 180 ps at ss | 86.3 ps | 138.2 ps | 55.2 ps |
| q_slew | at most 45 ps at tt, 75 ps at ss | 38.3 ps | 61.2 ps | 26.0 ps |
| race_margin | at least 0.20 | 0.673 | 0.717 | 0.627 |
| rewrite_disturb | at most 0.10 | 0.008 | 0.011 | 0.006 |
| setup_fall | printed | 232.3 ps | 362.9 ps | 153.8 ps |
| dq | stretch row | 160.4 ps | 264.3 ps | 108.0 ps |

`signoff run signoff/ombre.toml` ran the same bench at tt and ss and printed the same figures to the last digit. The write width at ss leaves 1.6 ps to its bound, the least margin of any row. pgen_1 may deliver up to 1.3 W, and the same bench with W raised to 169, 267 and 117 ps gave race margins of 0.293, 0.331 and 0.254 of the wider pulse at tt, ss and ff, so the race holds over that whole range.

Each kind of figure is compared once with a second way of getting it, at tt, by tests/test_plsdff_1_runs.py. The second ways use a plain deck of one bit with its own sources and ngspice's `.meas`, apart from the bench's decks and crossing code. The comparison of one run is listed below.

| Figure | Bench | Second way | Test tolerance |
|---|---|---|---|
| p_to_q, rise and fall | 80.8 ps, 86.3 ps | 80.9 ps, 86.4 ps by `.meas` TRIG and TARG | 3% |
| q_slew, rise and fall | 38.3 ps, 35.8 ps | 38.1 ps, 35.7 ps by `.meas` WHEN at 20% and 80% | 5% |
| write_width | 86.6 ps | Q crosses before P falls at the write width, and not for one edge 6 ps narrower | 6 ps |
| setup_fall | 232.3 ps | P-to-Q within 10% growth at the lead, and beyond it 6 ps later | 6 ps |
| rewrite_disturb | 9.9 mV | 9.9 mV by `.meas` MIN and MAX | 2 mV |
| race_margin | 0.673 | an ideal 30 ps SI ramp 0.15 W inside the margin is kept, and one 0.15 W past it is taken | 0.15 of W |
| dq | 160.4 ps | least of `.meas` TRIG and TARG over the same arrivals | 10% |

The ideal ramp of the race check crosses its threshold about 0.1 W sooner than the first bit's own Q, whose upper half rises slowly under the three SI fingers of the second bit, so its tolerance is wider than the others.

## 6 pgen_1 and its rows

pgen_1 is the pulse generator of Fig. 2 taken out of the bit and shared by the eight bits of a column. P1 precharges the node pre while CK is low. When CK rises, G7, the NAND of CK and pre, pulls pn low, and G8 drives P high onto the spine. G10, a copy of G8 that stays off the spine, drives pc into a delay chain of two inverters, whose output fb turns on N1. N1 discharges pre, so pn rises and P falls. The keeper G9 with N2 and N3 holds pre low for the rest of the CK-high time, and P1 charges it again when CK falls.

The cell departs from Fig. 2 in two places. The chain starts at pc and not at P, so that the spine's RC and the load of eight bits do not set the width. G11 drives Pb. It is pulled down by pc and pulled up by CK low or by pre low, as a NAND is, so Pb rises as soon as pre falls, level with the fall of P two stages later. In a study before layout, the chain on P with Pb made by two inverters gave pulses of 230 to 370 ps and an overlap of 140 to 210 ps at tt, and a Pb from a stacked NAND fell only to about 0.3 V at ss, so that the far bit did not write 0.

The devices are listed below in fingers of 0.58 um (N) and 0.90 um (P), all sg13_lv_nmos and sg13_lv_pmos of 0.13 um length.

| Gate | Devices | N fingers | P fingers | Role |
|---|---|---|---|---|
| P1 | MP1 | none | 1 | precharges pre while CK is low |
| G7 | MN7A to MN7D, MP7A, MP7B | two legs of two in series | 2 on CK, 5 on pre | pn is the NAND of CK and pre |
| G8 | MN8, MP8 | 3 | 3 | drives P |
| G10 | MN10, MP10 | 5 | 5 | drives pc, the copy of P for the chain and G11 |
| G11 | MN11, MP11A, MP11B | 6 on pc | 1 on CK, 5 on pre | drives Pb |
| Chain | MN12, MP12, MN13, MP13 | 2 and 2 | 2 and 2 | pc to d1 to fb |
| N1 | MN1 | 2 | none | discharges pre while fb is high |
| G9 | MN9, MP9 | 1 | 1 | preb from pre |
| N3, N2 | MN3, MN2 | 1 and 1 | none | hold pre low while CK is high |

The width is set by the loop from pn's fall to its rise, less the time that G8 takes to raise the loaded spine and plus the time it takes to pull it down. Wider G10, chain and MP7B shorten the loop, which is how the width was brought inside its bounds at both corners.

### 6.1 Layout

The generator cells/pgen_1/pgen_1.cpp lays five diffusion islands, 54 fingers in 48 sites (23.04 um). From left to right they hold G11, G7, the chain's first inverter with P1, N2 and N3, then G9, N1 and the chain's second inverter, and last G10 and G8. The drain of N3 is the only contact of the keeper's pull-down on pre, and it ends the third island. pre carries a Metal2 label in the top cell so that a bench can probe it under a layout fault. The pins are listed below.

| Pin | Direction | Centre x | Centre y | Use |
|---|---|---|---|---|
| Pb | output | 0.48 um | 0.77 um | complement pulse, left spine track |
| CK | input | 2.88 um | 2.70 um | clock, under the Metal3 clock feed |
| P | output | 22.56 um | 3.11 um | pulse, right spine track of the column |
| VDD, VSS | inout | rails | | supply and ground, Metal1 |

pgen_1 is wider than plsdff_1, so it sets the column pitch of 48 sites. Each bit row is padded by two slice_cap_4 and one slice_fill_2. Pb lies on one spine track for the whole column, but the bit's P lies 4.80 um left of pgen_1's. The tiler joins them with a Metal2 jog across the padding of the bit row next to pgen_1, where no other Metal2 lies.

### 6.2 Bench

The bench benches/pgen_1/bench.py instantiates the extracted pgen_1 driving eight extracted plsdff_1. The spine has two branches of four rows each, and each branch is a lumped RC of 0.26 um Metal2 over four rows of 3.84 um, with P's branch 4.80 um longer for its jog. The sheet resistance and the capacitance per length come from the kit's Magic extraction file, and the deck's comments give each value. Each branch's four bits hang at its far end, which is the worse case, and the far bit of the upper branch is the one judged. CK ramps in 30 ps, each Q carries 5 fF, and pgen_1 has a supply of its own, so that its energy stands apart. signoff runs the bench at tt and ss as the bench `pgen_1`.

The rows are defined as follows.

| Row | Figure | Bound |
|---|---|---|
| pulse_width | P's time above 50% of VDD at the far bit within the CK-high window, over W | 1.0 to 1.3 |
| capture | the far bit writes 1 and then 0 on single pulses, Q within 10% of its rail | 1 |
| overlap | the time in which P and Pb sit on the same side of 50% of VDD, over W | at most 0.15 |
| single_pulse | the most and the least rises of P over a whole CK period, with CK edges of 0.75 ns from rail to rail | exactly 1 |
| keeper_pre | pre at the end of 1 ms of CK high, over VDD | at most 0.10 |
| keeper_rises | rises of P after the first in the same run | 0 |
| idd_hold | supply current of pgen_1 over the last 10 us of the keeper run | at most 100 nA |
| ck_to_p | CK's 50% rise to P's 50% rise at the far bit | printed |
| energy | energy drawn by pgen_1 over one CK cycle with D constant | printed |
| p_slew | P from 20% to 80% of VDD at the far bit, the slower of rise and fall | printed |

The single-pulse row uses CK edges of 0.75 ns from rail to rail, which is 0.45 ns from 20% to 80%. That is the largest CK transition that the Liberty of the registers will allow. The keeper run holds CK high for the whole 1 ms, because it takes about a minute, and the budget keeps it.

In the hold state every node of pgen_1 sits at a rail, so only leakage flows, 0.97 nA at tt and 4.9 nA at ss. A node left floating near mid-rail turns on both devices of every gate that it drives, and each such gate draws microamps. The bound of 100 nA stays 20 times above the leakage at ss and more than 100 times below the least current of a planted fault.

### 6.3 Results

The figures below come from `python3 benches/pgen_1/bench.py --corner CORNER --netlist build/extracted/pgen_1.spice --folder DIR` on the present layout, and `signoff run signoff/ombre.toml` printed the same.

| Row | tt, W 130 ps | ss, W 205 ps |
|---|---|---|
| pulse_width | 143.5 ps, 1.104 of W | 243.2 ps, 1.186 of W |
| capture | 1 | 1 |
| overlap | 16.6 ps, 0.128 of W | 15.8 ps, 0.077 of W |
| single_pulse, most and least | 1 and 1 | 1 and 1 |
| keeper_pre | below 0.0001 | below 0.0001 |
| keeper_rises | 0 | 0 |
| idd_hold | 0.97 nA | 4.87 nA |
| ck_to_p | 239.7 ps | 389.6 ps |
| energy | 376.9 fJ | 304.4 fJ |
| p_slew | 120 ps | 187 ps |

P reaches the far bit with a slow edge, 120 ps at tt and 187 ps at ss from 20% to 80%, against the 30 ps edges on which the bit's own rows were measured. The capture row holds with these edges, and the bit's setup and hold in a register are left to plreg8's rows.

Each kind of printed figure is compared once with a second way at tt by tests/test_pgen_1_runs.py, as the table below shows.

| Figure | Bench | Second way | Test tolerance |
|---|---|---|---|
| pulse_width | 143.5 ps | 143.5 ps between P's 50% crossings in the same run | 2% |
| ck_to_p | 239.7 ps | 238 ps by hand, below | 30% |
| energy | 376.9 fJ | under 514 fJ by hand, below | between half and all of it |

The hand estimate of CK to P takes the drive of each stage from the kit's sg13g2_inv_1 at tt, whose Liberty delay grows by 2.22 ps/fF falling and 2.77 ps/fF rising at its fastest input. Over its 0.74 um NMOS and 1.12 um PMOS that is 1.64 kOhm um and 3.11 kOhm um. Gates count at Cox (L + 2 lov) from the kit's toxo and lov, 2.91 fF/um of N width and 3.16 fF/um of P width, and wiring at the extracted value. G7 pulls pn down through two legs of two 0.58 um NMOS in series, 2.83 kOhm into 47.8 fF, which is 135 ps. MP8, three 0.90 um fingers, then raises P through 1.15 kOhm into 89.2 fF (eight bits of 10.6 fF, 3.1 fF of spine and 1.1 fF of its own wiring), which is 103 ps. The sum is 238 ps.

The hand estimate of energy is VDD squared times every capacitance that switches once a cycle: 89.2 fF on P, 126.3 fF on Pb (eight bits of 15.1 fF, spine and wiring), and 141 fF on pn, pc, d1, fb, pre and preb, 357 fF in all, 514 fJ at 1.20 V. Full oxide capacitance overstates a gate whose channel is not inverted over the whole swing, so the estimate is an upper one, and the run lies at 0.73 of it.

### 6.4 Faults

Each fault of the table below is a patch of tests/faults/ that the faults check of `signoff run` applies to a copy of the project. Each has one `[[fault]]` entry for LVS and one for its row. The figures are those of the bench at tt on a copy extracted against a schematic with the same fault.

| Fault | Patch | The bench saw |
|---|---|---|
| the contact of N3's drain on pre removed | pgen_1_keeper_contact.patch | keeper_pre 0.548, one more rise of P, idd_hold 190 uA |
| the chain cut after its first inverter | pgen_1_chain_cut_1.patch | pulse_width 761 ps, 5.86 of W, P high until CK fell |
| the chain cut after its second inverter | pgen_1_chain_cut_2.patch | pulse_width 746 ps, 5.74 of W |

The keeper patch also takes out the compiler's refusal of an island that ends in a node with no contact, because the generator will not otherwise draw the faulty cell.

## 7 msdff_1 and the comparison

msdff_1 is the master-slave flop of Fig. 1, the reference against which the pulsed bit is judged. The master latch is the tri-state complex gate G1, which makes the MUX scan and drives m0 while CK is low, with the forward inverter G2 and the clocked feedback G6. The slave latch is G3, which passes m1 to s0 while CK is high, with the forward inverter G7 and the clocked feedback G8. An output inverter drives Q from s0. One clock inverter of two fingers makes ckb, and CK drives the other clock gates itself. The devices are listed below in fingers of 0.58 um (N) and 0.90 um (P), all sg13_lv_nmos and sg13_lv_pmos of 0.13 um length.

| Gate | Devices | N fingers | P fingers | Role |
|---|---|---|---|---|
| Clock inverter | MN0, MP0 | 2 | 2 | ckb from CK |
| SE inverter | MN1, MP1 | 1 | 1 | SEb from SE |
| G1 | MN2 to MN6, MP2 to MP6 | 1 each | 1 each | m0 = not (SE ? SI : D) while CK is low |
| G2 | MN7, MP7 | 1 | 1 | m1 from m0 |
| G6 | MN8, MN9, MP8, MP9 | 1 each | 1 each | holds m0 while CK is high |
| G3 | MN10 to MN13, MP10 to MP13 | two legs | two legs | s0 = not m1 while CK is high |
| G7 | MN14, MP14 | 1 | 1 | s1 from s0 |
| G8 | MN15, MN16, MP15, MP16 | 1 each | 1 each | holds s0 while CK is low |
| Output | MN17, MP17 | 2 | 2 | Q from s0 |

The generator cells/msdff_1/msdff_1.cpp lays 40 fingers in four islands, 32 sites (15.36 um) wide, below the 16.80 um of the kit's sg13g2_sdfrbpq_1. The CK pin sits on the right spine track, x = width - 0.48 um at y = 1.34 um, which is where the Metal2 clock spine of an msreg8 column will run. Such a column has a pitch of 32 sites and needs no padding. The Verilog model cells/msdff_1/msdff_1.v is a rising-edge flop that takes SI while SE is high, and signoff's logic check holds the transistors to it.

### 7.1 Bench

The bench benches/msdff_1/bench.py runs msdff_1, sg13g2_sdfrbp_1 and sg13g2_dfrbp_1 in the same decks, each on its own supply, with 30 ps edges on every input and 5 fF on each Q. The kit's cells come from its SPICE netlist with RESET_B held high, and the unselected scan input of each scan flop holds the complement of D. signoff runs it at tt and ss as the bench `msdff_1`. The rows are defined as follows.

| Row | Figure | Bound |
|---|---|---|
| ck_to_q_over_dfrbp | CK to Q of msdff_1 over that of sg13g2_dfrbp_1 in the same run, each the larger of rise and fall | at most 1.0 |
| ck_to_q | CK's 50% rise to Q's 50% crossing, the larger of rise and fall | printed |
| q_slew | Q from 20% to 80% of VDD, the larger of rise and fall | printed |
| setup | the latest D change before CK rises that Q still takes with CK to Q grown by at most 10%, the larger of D rise and D fall | printed |
| hold | the earliest D change after CK rises that Q ignores, holding its value with CK to Q grown by at most 10%, the larger of both | printed |
| dq | the least D to Q delay over D arrivals about the setup lead | printed |
| energy_toggle | supply energy a cycle with D toggling once a cycle, less the 5 fF load's CV squared | printed |
| energy_constant | the same with D held, the mean of D at 0 and at 1 | printed |

The bench also checks its own measure. tests/test_msdff_1_runs.py sets the CK-to-Q of sg13g2_dfrbp_1 at tt beside the kit's typ Liberty at its nearest index point, a transition of 18.6 ps and a load of 1 fF, and requires the two within 10%. In the comparison run below, the bench gave 194.5 ps rising and 172.1 ps falling, and the Liberty gives 189.9 ps and 172.3 ps, ratios of 1.024 and 0.999. The Liberty point carries 1 fF where the bench carries 5 fF, which is why the rise lies a little above it. Each figure of msdff_1 is compared once at tt with a plain deck and ngspice's `.meas`, apart from the bench's decks and crossing code.

### 7.2 Comparison

The option `--flops msdff_1,sg13g2_sdfrbp_1,sg13g2_dfrbp_1,plsdff_1` adds plsdff_1 to the same decks. It takes an ideal P of width W about each CK rise, 130 ps at tt and 205 ps at ss, and Pb its exact complement, so its delays run from P's rise and its energy leaves out the shared pgen_1. The figures below come from one run at each corner, `python3 benches/msdff_1/bench.py --corner CORNER --netlist build/extracted/msdff_1.spice --folder DIR --flops msdff_1,sg13g2_sdfrbp_1,sg13g2_dfrbp_1,plsdff_1 --workers 3`.

| Figure | msdff_1 | plsdff_1, ideal P | sg13g2_sdfrbp_1 | sg13g2_dfrbp_1 |
|---|---|---|---|---|
| CK to Q, tt | 135.1 ps | 86.2 ps | 195.3 ps | 194.5 ps |
| CK to Q, ss | 214.1 ps | 137.1 ps | 304.4 ps | 302.8 ps |
| Setup, tt | 214.1 ps | 95.3 ps | 207.8 ps | 119.5 ps |
| Setup, ss | 346.1 ps | 150.8 ps | 336.7 ps | 205.5 ps |
| Hold, tt | -92.2 ps | 73.4 ps | -100.8 ps | -21.9 ps |
| Hold, ss | -150.8 ps | 115.6 ps | -157.0 ps | -30.5 ps |
| Least D to Q, tt | 301.3 ps | 151.0 ps | 395.6 ps | 306.8 ps |
| Least D to Q, ss | 494.1 ps | 248.9 ps | 633.9 ps | 491.5 ps |
| Energy, D toggling, tt | 53.0 fJ | 38.6 fJ | 55.1 fJ | 47.8 fJ |
| Energy, D toggling, ss | 43.0 fJ | 31.5 fJ | 43.9 fJ | 38.1 fJ |
| Energy, D held, tt | 15.8 fJ | 0.007 fJ | 19.9 fJ | 19.9 fJ |
| Energy, D held, ss | 13.0 fJ | 0.015 fJ | 15.8 fJ | 15.8 fJ |
| Area of the cell | 58.98 um2 | 70.04 um2 | 68.95 um2 | 52.62 um2 |

Each figure is the larger of its two edges, and D to Q the least. The kit's cells stand on 3.78 um rows and ours on 3.84 um rows. The run took 136 s at tt and 138 s at ss on three workers.

Two entries of plsdff_1 need the generator beside them. With ideal P the bit draws no clock energy, and pgen_1 spends 376.9 fJ at tt and 304.4 fJ at ss a cycle for eight bits (Section 6.3), 47 fJ and 38 fJ a bit. In a column of 48 sites each bit row holds 88.47 um2, and pgen_1 adds 11.06 um2 a bit, 99.5 um2 in all. The pulsed bit's hold is positive and about half of W, because the latch stays open while P is high.

msdff_1's Q falls 47 ps later than it rises at tt (135.1 against 88.4 ps). Its output inverter has two N fingers where plsdff_1's has three, and a third N finger did not fit below 16.80 um with the present compiler, so msdff_1 does not yet drive as plsdff_1 does.

## 8 Budget

CI must end within 60 minutes on a machine with two cores. Each line below is runs times measured seconds a run, divided by the cores, with the run that measured it where one exists.

The measurement that the plan asks of this release is one ngspice transient on the extracted plsdff_1 (build/extracted/plsdff_1.spice from `signoff extract signoff/ombre.toml plsdff_1`) with the kit's .spiceinit and cornerMOSlv, one thread, a 4 ns window and a 2 ps step. The command `python3 benches/budget/measure.py --netlist build/extracted/plsdff_1.spice --corner both --runs 5` gave the figures below for the present 43-finger layout on the 8-core development machine, five runs a corner.

| Corner | Median wall time | Median transient time | P to Q, rise and fall |
|---|---|---|---|
| tt, 1.20 V, 25 C | 2.07 s | 1.70 s | 81 ps, 77 ps |
| ss, 1.08 V, 125 C | 1.81 s | 1.55 s | 132 ps, 123 ps |

Single runs ranged from 1.59 s to 2.38 s, so a budget takes 2.4 s a run at either corner. The P to Q delays check that the bench exercised the cell, and each agrees with the midpoint of Q's 20% and 80% crossings. This bench holds SI low, so its fall delay is the faster case of the bit's own rows.

The bit's own bench made 28 runs at tt in 48 s on two workers, 86 s of processor time. Its run at ff for the race row alone made 11 runs in 24 s. The tests of tests/test_plsdff_1_runs.py, which run the whole bench at tt, the race at ff and the second ways, took 100 s.

pgen_1's bench makes four runs at each corner. Run one row at a time with `--rows` and one worker, all eight at once on the 8-core machine, they took the times below, Python's start included.

| Run | tt | ss |
|---|---|---|
| pulse, three CK cycles | 16.2 s | 19.6 s |
| slow, single pulse with 0.75 ns CK edges | 27.7 s | 29.6 s |
| energy, three CK cycles at a 2 ps step | 33.4 s | 35.1 s |
| keeper, CK high for 1 ms | 42.1 s | 44.4 s |

That is 119 s and 129 s of processor time a corner. The tests of tests/test_pgen_1_runs.py, which run pulse and energy at tt and slow at ff, took 64 s. `signoff run signoff/ombre.toml` took 349 s whole, 252 s of it in the faults check with its eight faults.

msdff_1's bench made 93 runs at tt on two workers in 180 s, about 31 for each of its three cells: one timing run, two setup and two hold searches, two D-to-Q sweeps and one energy run. The tests of tests/test_msdff_1_runs.py, which run msdff_1's rows and sg13g2_dfrbp_1's timing at tt and then the second ways, took 94 s. tests/test_decap.py runs one AC analysis for each decap cell in under a second. With the 100 s of tests/test_plsdff_1_runs.py and the 64 s of tests/test_pgen_1_runs.py, the own benches of CI take 258 s, above the 4 minutes of their line, as signoff/pending says. `signoff run signoff/ombre.toml` took 754 s whole with msdff_1 added, 389 s of it in the faults check, while other runs shared the machine.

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

At 2.4 s a run, 8 minutes on two cores hold about 400 transients of the size of plsdff_1.

## 9 Open items

signoff/pending holds every figure not met yet and every cell, block, row and fault of the specification not built yet, each with its reason. CI prints it, and no release is cut while it holds a row. doc/design_review.rst is the project's table of the plan's review findings with the test or run that covers each.

## 10 Repository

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

## 11 Adding a cell

A leaf cell is found by its folder, so CMake, make and the tests need no edit of their own. The steps are these.

1. Make the folder cells/NAME with its generator NAME.cpp, whose main calls `generate()` from geom/include/ombre/generate.hpp. Every folder of cells/ that holds such a file becomes a program and a set of views.
2. Write the schematic cells/NAME/NAME.cdl by hand from the circuit, never from the layout, and the Verilog model cells/NAME/NAME.v where the cell has logic.
3. Add NAME to `cells` under `[library]` in signoff/ombre.toml, with a `[[cell]]` entry where it has ports beyond the rails. A pytest holds that list equal to the folders of cells/.
4. Run `make views` and commit lef/NAME.lef with the sources.
5. Give the cell its row in Section 3 and its entry in doc/cells.rst, and remove its row from signoff/pending.

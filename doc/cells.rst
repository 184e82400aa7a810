==========================
ombre-pulse leaf cells
==========================

1 Design
========

The leaf cells are single-height cells on the site OmbreSite, 0.48 um by 3.84 um. A slice of the macro is one row of leaf cells closed by a slice_tap at each end. The leaf cells carry no well ties, so every row of them stands between slice_tap cells, and slice_fill_1 and slice_fill_2 close the gaps that a placer leaves.

The cells of this release are listed below.

============  ========  =====  ==================================  ============
Cell          Width     Sites  Contents                            Area
============  ========  =====  ==================================  ============
msdff_1       15.36 um  32     master-slave bit with MUX scan      58.98 um2
pgen_1        23.04 um  48     pulse generator for eight bits      88.47 um2
plsdff_1      18.24 um  38     pulse-latch bit with MUX scan       70.04 um2
slice_cap_4   1.92 um   4      two decap fingers                   7.37 um2
slice_tap     1.92 um   4      ntap, ptap and two decap fingers    7.37 um2
slice_fill_1  0.48 um   1      rails, NWell and pSD                1.84 um2
slice_fill_2  0.96 um   2      rails, NWell and pSD                3.69 um2
============  ========  =====  ==================================  ============

The areas are the figures CELL.area_um2 of ``signoff run signoff/ombre.toml``.

2 plsdff_1
==========

2.1 Function
------------

plsdff_1 is the bit of the pulse-based flip-flop of "High Speed Pulse-based Flip-Flop with Pseudo MUX-type Scan for Standard Cell Library" (Section II, Fig. 2) without its pulse generator. The latch is transparent while P is high and holds while P is low. Pb must be the complement of P, and the shared generator drives both. The function table below gives Q.

==  ==  ==  ========  ====================
SE  P   Pb  Q         State
==  ==  ==  ========  ====================
0   1   0   D         transparent to D
1   1   0   SI        transparent to SI
x   0   1   held      latched
==  ==  ==  ========  ====================

2.2 Ports
---------

The pins are listed below with their access rectangles. Each signal pin is a 0.20 um square of Metal2 on one of the cell's Metal2 tracks, and the LEF port also holds the rest of that net's Metal2.

=====  =========  ==========  ============  ===========================
Pin    Direction  Centre x    Centre y      Use
=====  =========  ==========  ============  ===========================
D      input      1.44 um     1.75 um       data
SE     input      3.84 um     1.75 um       scan enable
SI     input      5.76 um     1.34 um       scan data
Pb     input      0.48 um     2.16 um       complement pulse, spine
P      input      17.76 um    1.34 um       pulse, spine
Q      output     16.80 um    0.77 um       data out
VDD    inout      rail        3.84 um       supply, Metal1
VSS    inout      rail        0.00 um       ground, Metal1
=====  =========  ==========  ============  ===========================

2.3 Circuit
-----------

The bit holds the scan multiplexer G1 with its SE inverter G2 and the latch G3 to G6. G1 is a static AOI22 whose output n0 is the inverse of the selected input. The latch takes n0 through the pass gate G3, which opens while P is high. G4 inverts the storage node n1 to n2, and G5 is the clocked inverter from n2 back to n1 that drives while P is low. G6 drives Q from n1. The devices are listed below in fingers of 0.58 um (N) and 0.90 um (P).

=====  ============================  =========  =========  ====================================
Gate   Devices                       N fingers  P fingers  Note
=====  ============================  =========  =========  ====================================
G2     MN0, MP0                      1          1          SEb from SE
G1     MN1A to MN4C, MP1 to MP4      3 a leg    3 each     AOI22, n0 = not (SE ? SI : D)
G3     MN7, MP5                      3          3          open while P is high
G5     MN5, MN6, MP6, MP7            1          1          drives n1 while P is low
G4     MN8, MP8                      1          1          n2 from n1
G6     MN9, MP9                      3          2          Q from n1
=====  ============================  =========  =========  ====================================

Every device is an sg13_lv_nmos or sg13_lv_pmos of 0.13 um length. Each N leg of G1 is its own series stack of D and SEb, or SE and SI, so the schematic names each leg's inner node. G1 and G3 are three fingers wide so that the write ends inside the pulse, and G4 and G5 stay at one finger, because a stronger feedback slows the write. G6 has one N finger more than P, so Q's rise and fall take about the same time.

2.4 Layout
----------

The generator cells/plsdff_1/plsdff_1.cpp lays six diffusion islands from left to right. They hold the D and SEb legs of G1, the SE inverter G2, the SE and SI legs of G1, the latch core of G3 and G5, two more pass-gate fingers, and the inverters G4 and G6. Splitting G1 into a D island and an SI island lets D and SI, and SEb and SE, use one Metal2 track each over the half of the cell that needs them. The two extra pass-gate fingers sit on split gates, whose N half takes P from a pad on the lowest pad track and whose P half takes Pb from a pad on the highest. The third N finger of G6 is a split gate with no P half. n0 runs on two tracks, one level with the N contacts and one with the P contacts, joined where a column of n0 spans both, so no column's Metal1 crosses a pad of another net.

Pb enters at the left spine track and P at the right one, and no other Metal2 comes within 0.82 um of a cell side. The Verilog model cells/plsdff_1/plsdff_1.v is a latch enabled by P, and signoff's logic check holds the transistors to it with ``legal = "P ^ Pb"``.

2.5 Rows
--------

The bit's own rows run on an ideal P and Pb of the width W of each corner. Their definitions and the bench are in the README, Section 5. The figures of one run at each corner, from ``python3 benches/plsdff_1/bench.py --corner CORNER --netlist build/extracted/plsdff_1.spice --folder DIR --workers 2``, are listed below.

=================  ===========  ===========  ===========
Row                tt, 130 ps   ss, 205 ps   ff, 90 ps
=================  ===========  ===========  ===========
write_width        86.6 ps      138.4 ps     55.8 ps
write_margin       0.334        0.325        0.380
p_to_q             86.3 ps      138.2 ps     55.2 ps
q_slew             38.3 ps      61.2 ps      26.0 ps
race_margin        0.673        0.717        0.627
rewrite_disturb    0.008        0.011        0.006
setup_fall         232.3 ps     362.9 ps     153.8 ps
dq                 160.4 ps     264.3 ps     108.0 ps
=================  ===========  ===========  ===========

3 pgen_1
========

3.1 Function
------------

pgen_1 makes one pulse on P, and its complement on Pb, at each rise of CK. The pulse ends by the generator's own delay loop and not by CK's fall, and no second pulse follows while CK stays high. The cell has no static logic function, so its bench rows stand in for signoff's logic and arcs checks. The table below gives the outputs in each phase.

===============  ==========  ==========  ========================
CK               P           Pb          Phase
===============  ==========  ==========  ========================
low              0           1           pre precharged
rising           1           0           pulse, about W long
high, after      0           1           pre held low by keeper
===============  ==========  ==========  ========================

3.2 Ports
---------

The pins are listed below with their access rectangles.

=====  =========  ==========  ============  ==================================
Pin    Direction  Centre x    Centre y      Use
=====  =========  ==========  ============  ==================================
CK     input      2.88 um     2.70 um       clock, under the Metal3 clock feed
Pb     output     0.48 um     0.77 um       complement pulse, spine
P      output     22.56 um    3.11 um       pulse, spine
VDD    inout      rail        3.84 um       supply, Metal1
VSS    inout      rail        0.00 um       ground, Metal1
=====  =========  ==========  ============  ==================================

3.3 Circuit and rows
--------------------

The circuit is that of Fig. 2 with P1, N1, G7, G8, the two-inverter delay chain and the keeper G9 with N2 and N3, plus G10, which feeds the chain off the spine, and G11, which drives Pb. The README, Section 6, gives the sizes, the bench and its definitions. The figures of one run at each corner, from ``python3 benches/pgen_1/bench.py --corner CORNER --netlist build/extracted/pgen_1.spice --folder DIR``, are listed below.

=================  ===============  ===============  ===============
Row                Bound            tt, W 130 ps     ss, W 205 ps
=================  ===============  ===============  ===============
pulse_width        1.0 to 1.3 W     143.5 ps         243.2 ps
overlap            at most 0.15 W   16.6 ps          15.8 ps
capture            1                1                1
single_pulse       exactly 1        1                1
keeper_pre         at most 0.10     below 0.0001     below 0.0001
keeper_rises       0                0                0
idd_hold           at most 100 nA   0.97 nA          4.87 nA
ck_to_p            printed          239.7 ps         389.6 ps
energy             printed          376.9 fJ         304.4 fJ
p_slew             printed          120 ps           187 ps
=================  ===============  ===============  ===============

4 msdff_1
=========

4.1 Function
------------

msdff_1 is the master-slave flop of Fig. 1 with MUX scan. Q takes D, or SI while SE is high, at each rise of CK. The function table below gives Q.

==  ===========  ============  ====================
SE  CK           Q             State
==  ===========  ============  ====================
0   rising       D             takes D
1   rising       SI            takes SI
x   not rising   held          holds
==  ===========  ============  ====================

4.2 Ports
---------

The pins are listed below with their access rectangles.

=====  =========  ==========  ============  ==================================
Pin    Direction  Centre x    Centre y      Use
=====  =========  ==========  ============  ==================================
D      input      1.92 um     1.75 um       data
SE     input      3.36 um     1.75 um       scan enable
SI     input      3.84 um     1.34 um       scan data
Q      output     12.96 um    0.77 um       data out
CK     input      14.88 um    1.34 um       clock, on the msreg8 clock spine
VDD    inout      rail        3.84 um       supply, Metal1
VSS    inout      rail        0.00 um       ground, Metal1
=====  =========  ==========  ============  ==================================

4.3 Circuit and rows
--------------------

The master latch is G1, G2 and G6, the slave latch G3, G7 and G8, and one clock inverter makes ckb. The README, Section 7, gives the sizes, the bench and the comparison with plsdff_1 and the kit's flops. The figures of one run at each corner, from ``python3 benches/msdff_1/bench.py --corner CORNER --netlist build/extracted/msdff_1.spice --folder DIR --flops msdff_1,sg13g2_sdfrbp_1,sg13g2_dfrbp_1,plsdff_1 --workers 3``, are listed below.

====================  ===============  ===============  ===============
Row                   Bound            tt               ss
====================  ===============  ===============  ===============
ck_to_q_over_dfrbp    at most 1.0      0.695            0.707
ck_to_q               printed          135.1 ps         214.1 ps
q_slew                printed          35.1 ps          56.4 ps
setup                 printed          214.1 ps         346.1 ps
hold                  printed          -92.2 ps         -150.8 ps
dq                    printed          301.3 ps         494.1 ps
energy_toggle         printed          53.0 fJ          43.0 fJ
energy_constant       printed          15.8 fJ          13.0 fJ
====================  ===============  ===============  ===============

5 slice_cap_4
=============

slice_cap_4 fills four sites with decap. It holds one NMOS finger with its gate on VDD and one PMOS finger with its gate on VSS, each 1.00 um long and 0.58 um and 0.90 um wide, with the rails, NWell and pSD of the template. It carries no well tie, so it stands between slice_tap cells like every other leaf cell. A row of plsdff_1 is padded to the column pitch with two of them and one slice_fill_2.

The capacitance between VDD and VSS is given two ways below. The hand figure is the gate area times the oxide capacitance of the kit's toxo, 15.41 fF/um2 for sg13_lv_nmos and 17.52 fF/um2 for sg13_lv_pmos. The ngspice figure is the small-signal capacitance of the extracted cell at 1.20 V and 1 MHz at tt, from ``python3 benches/decap/capacitance.py``.

============  ===========  ============  ===========
Cell          Hand         ngspice, tt   Difference
============  ===========  ============  ===========
slice_cap_4   24.71 fF     18.89 fF      24% less
slice_tap     12.36 fF     9.47 fF       23% less
============  ===========  ============  ===========

The two differ by more than the 20% that the specification allows, because the kit's PSP model puts the capacitance of an inverted channel below that of the oxide alone. signoff/pending lists the miss.

6 slice_tap
===========

slice_tap ties NWell to VDD with an ntap under the VDD rail and the substrate to VSS with a ptap under the VSS rail. Both ties reach 0.24 um (NW.e) from each side of the cell, so the ntap keeps NW.e where the cell ends a row, and the ties of two taps in neighbouring rows either merge or keep Act.b and pSD.b at any offset of whole sites. The cell also holds one NMOS decap finger with its gate on VDD and one PMOS decap finger with its gate on VSS, both 0.50 um long, 0.58 um and 0.90 um wide. No device of a slice may lie more than 20 um from a tie (LU.a and LU.b), which limits a slice to about 36 um between its two slice_tap cells.

7 slice_fill_1 and slice_fill_2
===============================

The fill cells carry the rails, NWell and pSD of the template and nothing else, so that a row of OmbreSite cells keeps its wells and implants whole across a gap.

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
plsdff_1      10.56 um  22     pulse-latch bit with MUX scan       40.55 um2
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
D      input      1.44 um     0.77 um       data
SE     input      2.40 um     2.16 um       scan enable
SI     input      5.28 um     2.16 um       scan data
Pb     input      0.48 um     1.34 um       complement pulse, spine
P      input      10.08 um    3.11 um       pulse, spine
Q      output     9.60 um     0.77 um       data out
VDD    inout      rail        3.84 um       supply, Metal1
VSS    inout      rail        0.00 um       ground, Metal1
=====  =========  ==========  ============  ===========================

2.3 Circuit
-----------

The bit holds the scan multiplexer G1 with its SE inverter G2 and the latch G3 to G6, 20 transistors in all. G1 is a static AOI22 whose output n0 is the inverse of the selected input. The latch takes n0 through the pass gate G3, which opens while P is high. G4 inverts the storage node n1 to n2, and G5 is the clocked inverter from n2 back to n1 that drives while P is low. G6 drives Q from n1. The devices are listed below.

=====  ======================  =====  =====  ===========================
Gate   Devices                 W, N   W, P   Note
=====  ======================  =====  =====  ===========================
G2     MN0, MP0                0.58   0.90   SEb from SE
G1     MN1 to MN4, MP1 to MP4  0.58   0.90   AOI22, n0 = not (SE ? SI : D)
G3     MN7, MP5                0.58   0.90   open while P is high
G5     MN5, MN6, MP6, MP7      0.58   0.90   drives n1 while P is low
G4     MN8, MP8                0.58   0.90   n2 from n1
G6     MN9, MP9                0.58   0.90   Q from n1
=====  ======================  =====  =====  ===========================

Every device is an sg13_lv_nmos or sg13_lv_pmos of 0.13 um length. Widths are in um.

2.4 Layout
----------

The generator cells/plsdff_1/plsdff_1.cpp lays four diffusion islands from left to right: G2, G1, the latch G3 and G5, and the inverters G4 and G6. Every gate runs the full height of its island, and each island is ordered so that the N and P sides share their gates. Metal1 runs vertically and Metal2 horizontally on the cell's tracks. Pb enters at the left spine track and P at the right one, so that no other Metal2 crosses a spine. The Verilog model cells/plsdff_1/plsdff_1.v is a latch enabled by P, and signoff's logic check holds the transistors to it with ``legal = "P ^ Pb"``.

3 slice_tap
===========

slice_tap ties NWell to VDD with an ntap under the VDD rail and the substrate to VSS with a ptap under the VSS rail. The ntap sits 0.33 um inside each side of the cell, so it keeps NW.e where the cell ends a row. The cell also holds one NMOS decap finger with its gate on VDD and one PMOS decap finger with its gate on VSS, both 0.50 um long, 0.58 um and 0.90 um wide. No device of a slice may lie more than 20 um from a tie (LU.a and LU.b), which limits a slice to about 36 um between its two slice_tap cells.

4 slice_fill_1 and slice_fill_2
===============================

The fill cells carry the rails, NWell and pSD of the template and nothing else, so that a row of OmbreSite cells keeps its wells and implants whole across a gap.

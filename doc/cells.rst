.. ----------------------------------------------------------------------------
.. cells.rst     datasheet of the ombre-pulse leaf cells
.. ----------------------------------------------------------------------------

======================
ombre-pulse leaf cells
======================

1 Design
========

1.1 Slice
---------

The leaf cells are single-height cells on the site OmbreSite, 0.48 um by
3.84 um, drawn on the slice template of the README, Section 5. A slice of the
macro is one row of leaf cells closed by a slice_tap at each end. The leaf
cells carry no well ties, so every row of them stands between slice_tap cells,
and slice_fill_1 and slice_fill_2 close the gaps that a placer leaves. The
README, Section 4, lists the cells with their widths and areas.

Eight plsdff_1 share one pgen_1 in a column, four rows above and four below
the pgen_1 row. pgen_1 drives P and Pb onto two Metal2 spines that the tiler
draws over the column, and each bit takes them on its spine pins. msdff_1 is
the reference bit, with its clock on a Metal2 spine of its own column.

1.2 Benches
-----------

Every figure below is measured by one of the project's own ngspice benches on
the netlist that ``signoff extract`` writes from the layout, with the kit's
cornerMOSlv models. Every input ramps linearly from rail to rail in 30 ps
unless a row says otherwise, each judged Q carries 5 fF, each ngspice run has
one thread, and every search stops within 2 ps. The corners and their short
names are those of the README, Section 1.

signoff runs each bench at tt and ss as a ``[[bench]]`` entry of its
configuration, and its ``[[spec]]`` rows bound the figures. A row with a bound
fails sign-off outside it. A printed row has no bound and is kept for
comparison. Each results table names the command of the runs that made it.

2 plsdff_1
==========

2.1 Function
------------

plsdff_1 is the bit of the pulse-based flip-flop of "High Speed Pulse-based
Flip-Flop with Pseudo MUX-type Scan for Standard Cell Library" (Section II,
Fig. 2) without its pulse generator. The latch is transparent while P is high
and holds while P is low. Pb must be the complement of P, and pgen_1 drives
both. The function table below gives Q.

==  =  ==  ====  =================
SE  P  Pb  Q     State
==  =  ==  ====  =================
0   1  0   D     transparent to D
1   1  0   SI    transparent to SI
x   0  1   held  latched
==  =  ==  ====  =================

2.2 Pins
--------

The pins are listed below with the centres of their access rectangles. Each
signal pin is a 0.20 um square of Metal2 on one of the cell's Metal2 tracks,
and its LEF port also holds the rest of that net's Metal2.

===  =========  ========  ========  ==================================
Pin  Direction  Centre x  Centre y  Use
===  =========  ========  ========  ==================================
D    input      1.44 um   1.75 um   data
SE   input      3.84 um   1.75 um   scan enable
SI   input      5.76 um   1.34 um   scan data
Pb   input      0.48 um   2.16 um   complement pulse, left spine track
P    input      17.76 um  1.34 um   pulse, right spine track
Q    output     16.80 um  0.77 um   data out
VDD  inout      rail      3.84 um   supply, Metal1
VSS  inout      rail      0.00 um   ground, Metal1
===  =========  ========  ========  ==================================

2.3 Circuit
-----------

The bit holds the scan multiplexer G1 with its SE inverter G2 and the latch G3
to G6. G1 is a static AOI22 whose output n0 is the inverse of the selected
input. The latch takes n0 through the pass gate G3, which opens while P is
high. G4 inverts the storage node n1 to n2, and G5 is the clocked inverter
from n2 back to n1 that drives while P is low. G6 drives Q from n1. The
devices are listed below in fingers of 0.58 um (N) and 0.90 um (P), all
sg13_lv_nmos and sg13_lv_pmos of 0.13 um length.

====  ========================  =========  =========  =============================
Gate  Devices                   N fingers  P fingers  Role
====  ========================  =========  =========  =============================
G2    MN0, MP0                  1          1          SEb from SE
G1    MN1A to MN4C, MP1 to MP4  3 a leg    3 each     AOI22, n0 = not (SE ? SI : D)
G3    MN7, MP5                  3          3          open while P is high
G5    MN5, MN6, MP6, MP7        1          1          drives n1 while P is low
G4    MN8, MP8                  1          1          n2 from n1
G6    MN9, MP9                  3          2          Q from n1
====  ========================  =========  =========  =============================

Each N leg of G1 is its own series stack of D and SEb, or SE and SI, so the
schematic names each leg's inner node. G1 and G3 are three fingers wide so
that the write ends inside the pulse. G4 and G5 stay at one finger, because a
stronger feedback slows the write. G6 has one N finger more than P, so that
Q's rise and fall take about the same time.

2.4 Layout
----------

The generator cells/plsdff_1/plsdff_1.cpp lays 43 fingers in six diffusion
islands, 38 sites (18.24 um) wide. From left to right the islands hold the D
and SEb legs of G1, the SE inverter G2, the SE and SI legs of G1, the latch
core of G3 and G5, two more pass-gate fingers, and the inverters G4 and G6.
Splitting G1 into a D island and an SI island lets D and SI, and SEb and SE,
use one Metal2 track each over the half of the cell that needs them. The two
extra pass-gate fingers sit on split gates, whose N half takes P from a pad on
the lowest pad track and whose P half takes Pb from a pad on the highest. The
third N finger of G6 is a split gate with no P half. n0 runs on two tracks,
one level with the N contacts and one with the P contacts, joined where a
column of n0 spans both, so no column's Metal1 crosses a pad of another net.

Pb enters at the left spine track and P at the right one, and no other Metal2
comes within 0.82 um of a cell side. The Verilog model cells/plsdff_1/plsdff_1.v
is a latch enabled by P, and signoff's logic check holds the transistors to it
with ``legal = "P ^ Pb"``.

2.5 Pulse width
---------------

The pulse width W of a corner is P's high time between its 50% crossings.
plsdff_1 is judged at W, and the pulse_width row of pgen_1 (Section 3.5)
bounds what pgen_1 delivers at the far end of its spine as a share of W. Each
W is the bit's write width at that corner divided by 0.65 and rounded up to
5 ps, which leaves a write margin of at least 0.35. benches/pulse_widths.toml
holds the widths, and the runs of Section 2.7 measured the write widths below.

======  ===========  ======
Corner  Write width  W
======  ===========  ======
tt      86.25 ps     135 ps
ss      137.8 ps     215 ps
ff      55.78 ps     90 ps
======  ===========  ======

2.6 Rows
--------

The bench benches/plsdff_1/bench.py drives the extracted plsdff_1 with an
ideal P of width W and its exact complement Pb. The scan input that SE leaves
unselected holds the complement of the value being written, which is the
slower case, because that leg's PMOS then works against the write. The rows
are defined below with their bounds.

+-----------------+-------------------------------------------+------------------------------------+
| Row             | Figure                                    | Bound                              |
+=================+===========================================+====================================+
| write_width     | the narrowest pulse after which Q has     | at most 90 ps at tt, 140 ps at ss  |
|                 | crossed 50% of VDD before P's 50% fall,   |                                    |
|                 | the larger of a write of 1 and of 0       |                                    |
+-----------------+-------------------------------------------+------------------------------------+
| write_margin    | (W - write_width) / W                     | at least 0.30                      |
+-----------------+-------------------------------------------+------------------------------------+
| p_to_q          | P's 50% rise to Q's 50% crossing, the     | at most 110 ps at tt, 180 ps at ss |
|                 | larger of rise and fall                   |                                    |
+-----------------+-------------------------------------------+------------------------------------+
| q_slew          | Q from 20% to 80% of VDD, the larger of   | at most 45 ps at tt, 75 ps at ss   |
|                 | rise and fall                             |                                    |
+-----------------+-------------------------------------------+------------------------------------+
| race_margin     | two bits on one pulse, Q of the first on  | at least 0.20                      |
|                 | SI of the second with SE high and the     |                                    |
|                 | second's D at the value that it keeps,    |                                    |
|                 | and the largest shift earlier of the      |                                    |
|                 | first Q, as a share of W, after which the |                                    |
|                 | second bit has not taken the new value    |                                    |
+-----------------+-------------------------------------------+------------------------------------+
| rewrite_disturb | the largest move of a held Q while the    | at most 0.10                       |
|                 | held value is written again, as a share   |                                    |
|                 | of VDD                                    |                                    |
+-----------------+-------------------------------------------+------------------------------------+
| setup_fall      | the latest D change before P's 50% fall   | printed                            |
|                 | that Q still takes with P-to-Q grown by   |                                    |
|                 | at most 10%                               |                                    |
+-----------------+-------------------------------------------+------------------------------------+
| dq              | the least D-to-Q delay over D arrival     | printed                            |
|                 | times 40 ps apart                         |                                    |
+-----------------+-------------------------------------------+------------------------------------+

A held Q counts as having taken a new value once it moves 10% of VDD towards
it, the bound of rewrite_disturb. With this rule a Q that starts to flip and
turns back still counts as disturbed, which a 50% crossing would miss.
signoff runs the rows at tt and ss as the bench ``plsdff_1``. It runs no spec
row at ff, so tests/test_plsdff_1_runs.py holds the race margin at ff against
the bound of the race row.

2.7 Results
-----------

The figures below come from one run at each corner of ``python3
benches/plsdff_1/bench.py --corner CORNER --netlist
build/extracted/plsdff_1.spice --folder DIR --workers 2`` on the sources of
commit 6d4ed01, on the netlist of the 43-finger layout.

===============  ========  ========  ========
Row              tt        ss        ff
===============  ========  ========  ========
write_width      86.25 ps  137.8 ps  55.78 ps
write_margin     0.3611    0.359     0.3802
p_to_q           86.25 ps  138.2 ps  55.21 ps
q_slew           38.32 ps  61.24 ps  25.96 ps
race_margin      0.6158    0.6388    0.6266
rewrite_disturb  0.008247  0.01124   0.005929
setup_fall       237 ps    372.9 ps  153.8 ps
dq               159.8 ps  263.9 ps  108 ps
===============  ========  ========  ========

P to Q rises in 80.83 ps at tt, 129.7 ps at ss and 54.63 ps at ff, so the fall
sets the row at every corner. The write width at ss leaves 2.2 ps to its
bound, the least margin of any row.

pgen_1 may deliver a pulse up to the upper bound of its pulse_width row, so
the race row was also run alone in a copy of the project whose
benches/pulse_widths.toml held W times that bound, 175.5 ps at tt, 279.5 ps at
ss and 117 ps at ff. The command was ``python3
benches/plsdff_1/bench.py --corner CORNER --netlist
build/extracted/plsdff_1.spice --folder DIR --rows race --workers 3`` in that
copy, and it gave race margins of 0.2491, 0.2718 and 0.2537 of the wider pulse
at tt, ss and ff. Those runs held the second bit's D at the value that it keeps
and loaded the first Q with 5 fF beside the second bit's SI. With the second
bit's D at the new value, or with a first Q lighter than 5 fF, the margin on
the 1.3 W pulse falls below the bound.

2.8 Second ways
---------------

Each kind of figure is compared once with a second way of getting it, at tt,
by tests/test_plsdff_1_runs.py. The test runs after signoff and takes the
bench's figures from signoff's own run at tt, so no deck of the bench runs
twice. The second ways use a plain deck of one bit with its own sources and
ngspice's ``.meas``, apart from the bench's decks and crossing code. They are listed below with the tolerance that the test allows.

+-----------------------+--------------------------------------------------------------+-----------+
| Figure                | Second way                                                   | Tolerance |
+=======================+==============================================================+===========+
| p_to_q, rise and fall | ``.meas`` TRIG at P's 50% rise and TARG at Q's 50% crossing  | 3%        |
+-----------------------+--------------------------------------------------------------+-----------+
| q_slew, rise and fall | ``.meas`` WHEN at 20% and at 80% of VDD                      | 5%        |
+-----------------------+--------------------------------------------------------------+-----------+
| write_width           | Q crosses 50% before P falls at the write width for both     | 6 ps      |
|                       | values, and not for one of them 6 ps narrower                |           |
+-----------------------+--------------------------------------------------------------+-----------+
| setup_fall            | P-to-Q grows by at most 10% with D at the lead, and by more  | 6 ps      |
|                       | with D 6 ps later                                            |           |
+-----------------------+--------------------------------------------------------------+-----------+
| rewrite_disturb       | ``.meas`` MIN and MAX of a held Q                            | 2 mV      |
+-----------------------+--------------------------------------------------------------+-----------+
| race_margin           | an ideal 30 ps SI ramp 0.15 W inside the margin is kept, and | 0.15 of W |
|                       | one 0.15 W past it is taken                                  |           |
+-----------------------+--------------------------------------------------------------+-----------+
| dq                    | the least of ``.meas`` TRIG and TARG over D arrivals 40 ps   | 2%        |
|                       | apart                                                        |           |
+-----------------------+--------------------------------------------------------------+-----------+

The ideal ramp of the race check crosses its threshold about 0.1 W sooner than
the first bit's own Q, whose upper half rises slowly under the three SI
fingers of the second bit, so its tolerance is wider than the others.

2.9 Faults
----------

Two planted faults of tests/faults/ swap D and SI on the scan multiplexer. The
faults check of ``signoff run`` applies each patch to a copy of the project,
builds it with ``make all``, and requires the check below to fail.

+----------------------------------+----------------------------+----------------------------------+
| Fault                            | Patch                      | Check that must fail             |
+==================================+============================+==================================+
| D and SI swapped in the layout   | plsdff_1_d_si_layout.patch | LVS of plsdff_1                  |
| alone                            |                            |                                  |
+----------------------------------+----------------------------+----------------------------------+
| D and SI swapped in the layout   | plsdff_1_d_si_both.patch   | logic, since Q follows SI while  |
| and the schematic together       |                            | SE is low                        |
+----------------------------------+----------------------------+----------------------------------+

3 pgen_1
========

3.1 Function
------------

pgen_1 makes one pulse on P, and its complement on Pb, at each rise of CK. The
pulse ends by the generator's own delay loop and not by CK's fall, and no
second pulse follows while CK stays high. The cell has no static logic
function, so its bench rows stand in for signoff's logic and arcs checks. The
table below gives the outputs in each phase.

=====================  =  ==  ==========================================
CK                     P  Pb  Phase
=====================  =  ==  ==========================================
low                    0  1   pre precharged
rising                 1  0   pulse, as long as the pulse_width row asks
high, after the pulse  0  1   pre held low by the keeper
=====================  =  ==  ==========================================

3.2 Pins
--------

The pins are listed below with the centres of their access rectangles.

===  =========  ========  ========  ==================================
Pin  Direction  Centre x  Centre y  Use
===  =========  ========  ========  ==================================
CK   input      2.88 um   2.70 um   clock, under the Metal3 clock feed
Pb   output     0.48 um   0.77 um   complement pulse, left spine track
P    output     22.56 um  3.11 um   pulse, right spine track
VDD  inout      rail      3.84 um   supply, Metal1
VSS  inout      rail      0.00 um   ground, Metal1
===  =========  ========  ========  ==================================

3.3 Circuit
-----------

pgen_1 is the pulse generator of Fig. 2 taken out of the bit and shared by the
eight bits of a column. P1 precharges the node pre while CK is low. When CK
rises, G7, the NAND of CK and pre, pulls pn low, and G8 drives P high onto the
spine. G10, a copy of G8 that stays off the spine, drives pc into a delay
chain of two inverters, whose output fb turns on N1. N1 discharges pre, so pn
rises and P falls. The keeper G9 with N2 and N3 holds pre low for the rest of
the CK-high time, and P1 charges it again when CK falls.

The cell departs from Fig. 2 in two places. The chain starts at pc and not at
P, so that the spine's RC and the load of eight bits do not set the width. G11
drives Pb. It is pulled down by pc and pulled up by CK low or by pre low, as a
NAND is, so Pb rises as soon as pre falls, level with the fall of P two stages
later. In a study before layout, the chain on P with Pb made by two inverters
gave pulses of 230 to 370 ps and an overlap of 140 to 210 ps at tt, and a Pb
from a stacked NAND fell only to about 0.3 V at ss, so that the far bit did not
write 0.

The devices are listed below in fingers of 0.58 um (N) and 0.90 um (P), all
sg13_lv_nmos and sg13_lv_pmos of 0.13 um length.

+--------+---------------------+---------------------+-------------------+-------------------------+
| Gate   | Devices             | N fingers           | P fingers         | Role                    |
+========+=====================+=====================+===================+=========================+
| P1     | MP1                 | none                | 1                 | precharges pre while CK |
|        |                     |                     |                   | is low                  |
+--------+---------------------+---------------------+-------------------+-------------------------+
| G7     | MN7A to MN7D, MP7A, | two legs of two in  | 2 on CK, 5 on pre | pn is the NAND of CK    |
|        | MP7B                | series              |                   | and pre                 |
+--------+---------------------+---------------------+-------------------+-------------------------+
| G8     | MN8, MP8            | 3                   | 3                 | drives P                |
+--------+---------------------+---------------------+-------------------+-------------------------+
| G10    | MN10, MP10          | 5                   | 5                 | drives pc, the copy of  |
|        |                     |                     |                   | P for the chain and G11 |
+--------+---------------------+---------------------+-------------------+-------------------------+
| G11    | MN11, MP11A, MP11B  | 6 on pc             | 1 on CK, 5 on pre | drives Pb               |
+--------+---------------------+---------------------+-------------------+-------------------------+
| Chain  | MN12, MP12, MN13,   | 2 and 2             | 2 and 2           | pc to d1 to fb          |
|        | MP13                |                     |                   |                         |
+--------+---------------------+---------------------+-------------------+-------------------------+
| N1     | MN1                 | 2                   | none              | discharges pre while fb |
|        |                     |                     |                   | is high                 |
+--------+---------------------+---------------------+-------------------+-------------------------+
| G9     | MN9, MP9            | 1                   | 1                 | preb from pre           |
+--------+---------------------+---------------------+-------------------+-------------------------+
| N3, N2 | MN3, MN2            | 1 and 1             | none              | hold pre low while CK   |
|        |                     |                     |                   | is high                 |
+--------+---------------------+---------------------+-------------------+-------------------------+

The width is set by the loop from pn's fall to its rise, less the time that G8
takes to raise the loaded spine and plus the time it takes to pull it down.
Wider G10, chain and MP7B shorten the loop, which is how the width was brought
inside its bounds at both corners.

3.4 Layout
----------

The generator cells/pgen_1/pgen_1.cpp lays 54 fingers in five diffusion
islands, 48 sites (23.04 um) wide. From left to right they hold G11, G7, the
chain's first inverter with P1, N2 and N3, then G9, N1 and the chain's second
inverter, and last G10 and G8. The drain of N3 is the only contact of the
keeper's pull-down on pre, and it ends the third island. pre carries a Metal2
label in the top cell so that a bench can probe it under a layout fault.

pgen_1 is wider than plsdff_1, so it sets the column pitch of 48 sites, and
each bit row is padded by two slice_cap_4 and one slice_fill_2. Pb lies on one
spine track for the whole column, but the bit's P lies 4.80 um left of
pgen_1's. The tiler joins them with a Metal2 jog across the padding of the bit
row next to pgen_1, where no other Metal2 lies.

3.5 Rows
--------

The bench benches/pgen_1/bench.py instantiates the extracted pgen_1 driving
eight extracted plsdff_1. The spine has two branches of four rows each, and
each branch's four bits hang at its far end, which is the worse case. The far
bit of the upper branch is the one judged. pgen_1 has a supply of its own, so
that its energy stands apart.

Each branch is a lumped RC of 0.26 um Metal2. Its length runs along the spine
tracks from pgen_1's pin to the far bit's pin, where the committed
lef/pgen_1.lef and lef/plsdff_1.lef place them, and each P branch adds the
4.80 um jog over the field. benches/common/spine.py reads both views before
the first run and refuses a spine pin off its track or a size off the slice
template. It takes the sheet resistance and the capacitance per length from
the kit's Magic extraction file, and every deck names the file and the lines
of each value. The pins of the flipped and the plain rows sit at different
heights, so the upper and lower branches differ, as the table below shows.
The values are those that the runs of Section 3.6 wrote into their decks.

======  ===  ===============  ==============  =========  ========
Branch  Net  Across the rows  Over the field  R          C
======  ===  ===============  ==============  =========  ========
upper   Pb   16.75 um         none            5.669 Ohm  1.326 fF
lower   Pb   13.97 um         none            4.728 Ohm  1.106 fF
upper   P    13.59 um         4.80 um         6.224 Ohm  1.433 fF
lower   P    17.13 um         4.80 um         7.422 Ohm  1.713 fF
======  ===  ===============  ==============  =========  ========

The two branches of a net together carry the whole column's spine, 2.432 fF
on Pb and 3.145 fF on P. The rows are defined below with their bounds.

+--------------+------------------------------------------------------------------+----------------+
| Row          | Figure                                                           | Bound          |
+==============+==================================================================+================+
| pulse_width  | P's time above 50% of VDD at the far bit within the CK-high      | 1.0 to 1.3     |
|              | window, over W                                                   |                |
+--------------+------------------------------------------------------------------+----------------+
| capture      | the far bit writes 1 and then 0 on single pulses, Q within 10%   | 1              |
|              | of its rail                                                      |                |
+--------------+------------------------------------------------------------------+----------------+
| overlap      | the time in which P and Pb sit on the same side of 50% of VDD,   | at most 0.15   |
|              | over W                                                           |                |
+--------------+------------------------------------------------------------------+----------------+
| single_pulse | the most and the least rises of P over a whole CK period, with   | exactly 1      |
|              | CK edges of 0.75 ns from rail to rail                            |                |
+--------------+------------------------------------------------------------------+----------------+
| keeper_pre   | pre at the end of 1 ms of CK high, over VDD                      | at most 0.10   |
+--------------+------------------------------------------------------------------+----------------+
| keeper_rises | rises of P after the first in the same run                       | 0              |
+--------------+------------------------------------------------------------------+----------------+
| idd_hold     | supply current of pgen_1 over the last 10 us of the keeper run   | at most 100 nA |
+--------------+------------------------------------------------------------------+----------------+
| ck_to_p      | CK's 50% rise to P's 50% rise at the far bit                     | printed        |
+--------------+------------------------------------------------------------------+----------------+
| energy       | energy drawn by pgen_1 over one CK cycle with D constant         | printed        |
+--------------+------------------------------------------------------------------+----------------+
| p_slew       | P from 20% to 80% of VDD at the far bit, the slower of rise and  | printed        |
|              | fall                                                             |                |
+--------------+------------------------------------------------------------------+----------------+

The single-pulse row uses CK edges of 0.75 ns from rail to rail, 0.45 ns from
20% to 80%, which is the largest CK transition that the Liberty of the
registers will allow. The column does not yet capture on such an edge from a
real driver, as Section 8.4 gives, and the pending list holds the miss. The
keeper run holds CK high for the whole 1 ms, which makes it the longest of the
bench's runs, as the CI budget, Section 3, gives.

In the hold state every node of pgen_1 sits at a rail, so only leakage flows.
A node left floating near mid-rail turns on both devices of every gate that it
drives, and each such gate draws microamps. The bound of idd_hold lies between
the two, about 20 times above the leakage at ss.

signoff runs each of the bench's four runs as a ``[[bench]]`` entry of its
own, so that a fault on one row simulates only the run that the row reads.
The entries are listed below.

=============  ==================  ==============================================
Entry          Option              Rows
=============  ==================  ==============================================
pgen_1         ``--rows pulse``    pulse_width, capture, overlap, ck_to_p, p_slew
pgen_1_slow    ``--rows slow``     single_pulse
pgen_1_energy  ``--rows energy``   energy
pgen_1_keeper  ``--rows keeper``   keeper_pre, keeper_rises, idd_hold
=============  ==================  ==============================================

3.6 Results
-----------

The figures below come from one run at each corner of ``python3
benches/pgen_1/bench.py --corner CORNER --netlist build/extracted/pgen_1.spice
--folder DIR --workers 4`` on the sources of commit b3578f3, with W of Section
2.5 and the spine of Section 3.5.

============================  =====================  ======================
Row                           tt                     ss
============================  =====================  ======================
pulse_width                   143.5 ps, 1.063 of W   243.2 ps, 1.131 of W
capture                       1                      1
overlap                       16.58 ps, 0.1228 of W  15.74 ps, 0.07323 of W
single_pulse, most and least  1 and 1                1 and 1
keeper_pre                    3.877e-07              1.437e-06
keeper_rises                  0                      0
idd_hold                      0.9742 nA              4.871 nA
ck_to_p                       239.7 ps               389.6 ps
energy                        376.9 fJ               304.4 fJ
p_slew                        120 ps                 186.7 ps
============================  =====================  ======================

The overlap at tt, 0.1228 of W, leaves 3.7 ps to its bound, the least margin
of pgen_1's rows. P reaches the far bit with a slow edge, 120 ps at tt and
186.7 ps at ss from 20% to 80%, against the 30 ps edges on which the bit's own
rows were measured. The capture row holds with these edges, and the bit's
setup and hold in a register are left to plreg8's rows.

3.7 Second ways
---------------

Each kind of printed figure is compared once with a second way at tt by
tests/test_pgen_1_runs.py, which runs after signoff on the figures that
signoff's runs of pulse and energy printed at tt, as the table below shows.

+-------------+----------+------------------------------------+------------------------------------+
| Figure      | Bench    | Second way                         | Tolerance                          |
+=============+==========+====================================+====================================+
| pulse_width | 143.5 ps | 143.5 ps between P's 50% crossings | 2%                                 |
|             |          | in the same run                    |                                    |
+-------------+----------+------------------------------------+------------------------------------+
| ck_to_p     | 239.7 ps | 238 ps by hand, below              | 30%                                |
+-------------+----------+------------------------------------+------------------------------------+
| energy      | 376.9 fJ | under 514 fJ by hand, below        | between half and all of the hand   |
|             |          |                                    | figure                             |
+-------------+----------+------------------------------------+------------------------------------+

The bench's figures are those of the run at tt of Section 3.6, and the test
makes a run of its own.

The hand estimate of CK to P takes the drive of each stage from the kit's
sg13g2_inv_1 at tt, whose Liberty delay grows by 2.22 ps/fF falling and
2.77 ps/fF rising at its fastest input. Over its 0.74 um NMOS and 1.12 um PMOS
that is 1.64 kOhm um and 3.11 kOhm um. Gates count at Cox (L + 2 lov) from
the kit's toxo and lov, 2.91 fF/um of N width and 3.16 fF/um of P width, and
wiring at the extracted value. G7 pulls pn down through two legs of two
0.58 um NMOS in series, 2.83 kOhm into 47.8 fF, which is 135 ps. MP8, three
0.90 um fingers, then raises P through 1.15 kOhm into 89.2 fF (eight bits of
10.6 fF, 3.1 fF of spine and 1.1 fF of its own wiring), which is 103 ps. The
sum is 238 ps.

The hand estimate of energy is VDD squared times every capacitance that
switches once a cycle: 89.2 fF on P, 126.3 fF on Pb (eight bits of 15.1 fF,
spine and wiring), and 141 fF on pn, pc, d1, fb, pre and preb, 357 fF in all,
514 fJ at 1.20 V. Full oxide capacitance overstates a gate whose channel is
not inverted over the whole swing, so the estimate is an upper one, and the
run of Section 3.6 lies at 0.73 of it.

3.8 Faults
----------

The three faults of pgen_1 are patches of tests/faults/, listed below.

===========================  ========================================
Patch                        Fault
===========================  ========================================
pgen_1_keeper_contact.patch  the contact of N3's drain on pre removed
pgen_1_chain_cut_1.patch     the chain cut after its first inverter
pgen_1_chain_cut_2.patch     the chain cut after its second inverter
===========================  ========================================

The faults check of ``signoff run`` applies a patch to a copy of the project
for each of its ``[[fault]]`` entries in signoff/ombre.toml, builds the copy
with ``make all``, and requires the check that the entry names to fail. The
entries are listed below.

==============================  ===========================  ===============================
Entry                           Patch                        Check that must fail
==============================  ===========================  ===============================
pgen_1_keeper_contact_lvs       pgen_1_keeper_contact.patch  LVS of pgen_1
pgen_1_keeper_contact_keeper    pgen_1_keeper_contact.patch  the spec row pgen_1_keeper_pre
pgen_1_chain_cut_1_lvs          pgen_1_chain_cut_1.patch     LVS of pgen_1
pgen_1_chain_cut_1_pulse_width  pgen_1_chain_cut_1.patch     the spec row pgen_1_pulse_width
pgen_1_chain_cut_2_lvs          pgen_1_chain_cut_2.patch     LVS of pgen_1
pgen_1_chain_cut_2_pulse_width  pgen_1_chain_cut_2.patch     the spec row pgen_1_pulse_width
==============================  ===========================  ===============================

The keeper patch also takes out the compiler's refusal of an island that ends
in a node with no contact, because the generator will not otherwise draw the
faulty cell. Under a fault that changes only the layout, signoff simulates the
row on the faulty extraction and probes only the nets labelled in the top
cell, which is why pre carries its label.

4 msdff_1
=========

4.1 Function
------------

msdff_1 is the master-slave flop of Fig. 1 with MUX scan, the reference
against which the pulsed bit is judged. Q takes D, or SI while SE is high, at
each rise of CK. The function table below gives Q.

==  ==========  ====  ========
SE  CK          Q     State
==  ==========  ====  ========
0   rising      D     takes D
1   rising      SI    takes SI
x   not rising  held  holds
==  ==========  ====  ========

4.2 Pins
--------

The pins are listed below with the centres of their access rectangles.

===  =========  ========  ========  ===================================================
Pin  Direction  Centre x  Centre y  Use
===  =========  ========  ========  ===================================================
D    input      1.92 um   1.75 um   data
SE   input      3.36 um   1.75 um   scan enable
SI   input      3.84 um   1.34 um   scan data
Q    output     12.96 um  0.77 um   data out
CK   input      14.88 um  1.34 um   clock, right spine track, on the msreg8 clock spine
VDD  inout      rail      3.84 um   supply, Metal1
VSS  inout      rail      0.00 um   ground, Metal1
===  =========  ========  ========  ===================================================

4.3 Circuit
-----------

The master latch is the tri-state complex gate G1, which makes the MUX scan and
drives m0 while CK is low, with the forward inverter G2 and the clocked
feedback G6. The slave latch is G3, which passes m1 to s0 while CK is high,
with the forward inverter G7 and the clocked feedback G8. An output inverter
drives Q from s0. One clock inverter of two fingers makes ckb, and CK drives
the other clock gates itself. The devices are listed below in fingers of
0.58 um (N) and 0.90 um (P), all sg13_lv_nmos and sg13_lv_pmos of 0.13 um
length.

+----------------+----------------------------+-----------+-----------+----------------------------+
| Gate           | Devices                    | N fingers | P fingers | Role                       |
+================+============================+===========+===========+============================+
| Clock inverter | MN0, MP0                   | 2         | 2         | ckb from CK                |
+----------------+----------------------------+-----------+-----------+----------------------------+
| SE inverter    | MN1, MP1                   | 1         | 1         | SEb from SE                |
+----------------+----------------------------+-----------+-----------+----------------------------+
| G1             | MN2 to MN6, MP2 to MP6     | 1 each    | 1 each    | m0 = not (SE ? SI : D)     |
|                |                            |           |           | while CK is low            |
+----------------+----------------------------+-----------+-----------+----------------------------+
| G2             | MN7, MP7                   | 1         | 1         | m1 from m0                 |
+----------------+----------------------------+-----------+-----------+----------------------------+
| G6             | MN8, MN9, MP8, MP9         | 1 each    | 1 each    | holds m0 while CK is high  |
+----------------+----------------------------+-----------+-----------+----------------------------+
| G3             | MN10 to MN13, MP10 to MP13 | two legs  | two legs  | s0 = not m1 while CK is    |
|                |                            |           |           | high                       |
+----------------+----------------------------+-----------+-----------+----------------------------+
| G7             | MN14, MP14                 | 1         | 1         | s1 from s0                 |
+----------------+----------------------------+-----------+-----------+----------------------------+
| G8             | MN15, MN16, MP15, MP16     | 1 each    | 1 each    | holds s0 while CK is low   |
+----------------+----------------------------+-----------+-----------+----------------------------+
| Output         | MN17, MP17                 | 2         | 2         | Q from s0                  |
+----------------+----------------------------+-----------+-----------+----------------------------+

4.4 Layout
----------

The generator cells/msdff_1/msdff_1.cpp lays 40 fingers in four islands,
32 sites (15.36 um) wide, below the 16.80 um of the kit's sg13g2_sdfrbpq_1.
The CK pin sits on the right spine track, where the Metal2 clock spine of an
msreg8 column will run. Such a column has a pitch of 32 sites and needs no
padding. The Verilog model cells/msdff_1/msdff_1.v is a rising-edge flop that
takes SI while SE is high, and signoff's logic check holds the transistors to
it.

4.5 Rows
--------

The bench benches/msdff_1/bench.py runs msdff_1, sg13g2_sdfrbp_1 and
sg13g2_dfrbp_1 in decks of the same kind, each flop in decks of its own and on
its own supply. The kit's cells come
from its SPICE netlist with RESET_B held high, and the unselected scan input of
each scan flop holds the complement of D. signoff runs it at tt and ss as the
bench ``msdff_1`` with ``--flops msdff_1,sg13g2_dfrbp_1 --beside-rows timing``.
That run measures every row of msdff_1 and only the timing of sg13g2_dfrbp_1,
which is all that the ratio ck_to_q_over_dfrbp reads of the kit. The option
``--beside-rows`` picks the rows of every flop but msdff_1, and without it they
follow ``--rows``. The rows are defined below with their bounds.

+--------------------+---------------------------------------------------------------+-------------+
| Row                | Figure                                                        | Bound       |
+====================+===============================================================+=============+
| ck_to_q_over_dfrbp | CK to Q of msdff_1 over that of sg13g2_dfrbp_1 in the same    | at most 1.0 |
|                    | run, each the larger of rise and fall                         |             |
+--------------------+---------------------------------------------------------------+-------------+
| ck_to_q            | CK's 50% rise to Q's 50% crossing, the larger of rise and     | printed     |
|                    | fall                                                          |             |
+--------------------+---------------------------------------------------------------+-------------+
| q_slew             | Q from 20% to 80% of VDD, the larger of rise and fall         | printed     |
+--------------------+---------------------------------------------------------------+-------------+
| setup              | the latest D change before CK rises that Q still takes with   | printed     |
|                    | CK to Q grown by at most 10%, the larger of D rise and D fall |             |
+--------------------+---------------------------------------------------------------+-------------+
| hold               | the earliest D change after CK rises that Q ignores, holding  | printed     |
|                    | its value with CK to Q grown by at most 10%, the larger of    |             |
|                    | both                                                          |             |
+--------------------+---------------------------------------------------------------+-------------+
| dq                 | the least D to Q delay over D arrivals about the setup lead   | printed     |
+--------------------+---------------------------------------------------------------+-------------+
| energy_toggle      | supply energy a cycle with D toggling once a cycle, less the  | printed     |
|                    | 5 fF load's CV squared                                        |             |
+--------------------+---------------------------------------------------------------+-------------+
| energy_constant    | the same with D held, the mean of D at 0 and at 1             | printed     |
+--------------------+---------------------------------------------------------------+-------------+

The bench also checks its own measure. tests/test_msdff_1_runs.py, which runs
after signoff on the figures of signoff's own run at tt, sets the CK-to-Q of
sg13g2_dfrbp_1 at tt beside the kit's typ Liberty at its nearest
index point, a transition of 18.6 ps and a load of 1 fF, and requires the two
within 10%. The Liberty gives 189.9 ps rising and 172.3 ps falling there. The
Liberty point carries 1 fF where the bench carries 5 fF, so the bench's rise
lies a little above it. Each figure of msdff_1 is compared once at tt with a
plain deck and ngspice's ``.meas``, apart from the bench's decks and crossing
code.

4.6 Results
-----------

The figures below come from one run at each corner of ``python3
benches/msdff_1/bench.py --corner CORNER --netlist
build/extracted/msdff_1.spice --folder DIR --flops
msdff_1,sg13g2_sdfrbp_1,sg13g2_dfrbp_1,plsdff_1 --workers 2`` on the sources
of commit 6d4ed01.

==================  =========  =========
Row                 tt         ss
==================  =========  =========
ck_to_q_over_dfrbp  0.6946     0.7071
ck_to_q             135.1 ps   214.1 ps
q_slew              35.13 ps   56.42 ps
setup               214.1 ps   346.1 ps
hold                -92.19 ps  -150.8 ps
dq                  301.3 ps   494.1 ps
energy_toggle       53.04 fJ   42.98 fJ
energy_constant     15.8 fJ    13 fJ
==================  =========  =========

In the run at tt, sg13g2_dfrbp_1 gave a CK to Q of 194.5 ps rising and
172.1 ps falling, 1.024 and 0.999 of the Liberty figures of Section 4.5.
msdff_1's Q falls 47 ps later than it rises at tt (135.1 against 88.4 ps). Its
output inverter has two N fingers where plsdff_1's has three, and a third N
finger did not fit below 16.80 um with the present compiler, so msdff_1 does
not yet drive as plsdff_1 does. signoff/pending lists the miss.

4.7 Comparison
--------------

The option ``--flops`` of the run of Section 4.6 adds plsdff_1 in decks of the
same kind. It takes an ideal P of width W (Section 2.5) about each CK rise, and Pb
its exact complement, so its delays run from P's rise and its energy leaves
out the shared pgen_1. The four flops of those runs are compared below. Each
figure is the larger of its two edges, and D to Q the least.

======================  =========  =================  ===============  ==============
Figure                  msdff_1    plsdff_1, ideal P  sg13g2_sdfrbp_1  sg13g2_dfrbp_1
======================  =========  =================  ===============  ==============
CK to Q, tt             135.1 ps   86.23 ps           195.3 ps         194.5 ps
CK to Q, ss             214.1 ps   137.1 ps           304.4 ps         302.8 ps
Setup, tt               214.1 ps   95.31 ps           207.8 ps         119.5 ps
Setup, ss               346.1 ps   150.8 ps           336.7 ps         205.5 ps
Hold, tt                -92.19 ps  75 ps              -100.8 ps        -21.88 ps
Hold, ss                -150.8 ps  118.7 ps           -157 ps          -30.47 ps
Least D to Q, tt        301.3 ps   150.7 ps           395.6 ps         306.8 ps
Least D to Q, ss        494.1 ps   248.1 ps           633.9 ps         491.5 ps
Energy, D toggling, tt  53.04 fJ   38.62 fJ           55.09 fJ         47.76 fJ
Energy, D toggling, ss  42.98 fJ   31.47 fJ           43.87 fJ         38.06 fJ
Energy, D held, tt      15.8 fJ    0.007324 fJ        19.88 fJ         19.89 fJ
Energy, D held, ss      13 fJ      0.0155 fJ          15.84 fJ         15.83 fJ
Area of the cell        58.98 um2  70.04 um2          68.95 um2        52.62 um2
======================  =========  =================  ===============  ==============

The kit's cells stand on 3.78 um rows and ours on 3.84 um rows. Two entries of
plsdff_1 need the generator beside them. With an ideal P the bit draws no
clock energy, and pgen_1 spends 376.9 fJ at tt and 304.4 fJ at ss a
cycle for eight bits (Section 3.6), 47.1 fJ and 38.1 fJ a bit.
In a column of 48 sites each bit row holds 88.47 um2, and pgen_1 adds
11.06 um2 a bit, 99.5 um2 in all. The pulsed bit's hold is positive and about
half of W, because the latch stays open while P is high.

5 slice_cap_4
=============

slice_cap_4 fills four sites with decap. It holds one NMOS finger with its
gate on VDD and one PMOS finger with its gate on VSS, each 1.00 um long and
0.58 um and 0.90 um wide, with the rails, NWell and pSD of the template. It
carries no well tie, so it stands between slice_tap cells like every other
leaf cell. A row of plsdff_1 is padded to the column pitch with two of them
and one slice_fill_2.

The capacitance between VDD and VSS of both decap cells is given two ways
below. The hand figure is the gate area times the oxide capacitance of the
kit's toxo, 15.41 fF/um2 for sg13_lv_nmos and 17.52 fF/um2 for sg13_lv_pmos.
The ngspice figure is the small-signal capacitance of the extracted cell at
1.20 V and 1 MHz at tt, from ``python3 benches/decap/capacitance.py``.

===========  ========  ===========  ==========
Cell         Hand      ngspice, tt  Difference
===========  ========  ===========  ==========
slice_cap_4  24.71 fF  18.89 fF     24% less
slice_tap    12.36 fF  9.47 fF      23% less
===========  ========  ===========  ==========

The two differ by more than the 20% that the specification allows, because
the kit's PSP model puts the capacitance of an inverted channel below that of
the oxide alone. signoff/pending lists the miss.

6 slice_tap
===========

slice_tap ties NWell to VDD with an ntap under the VDD rail and the substrate
to VSS with a ptap under the VSS rail. Both ties reach 0.24 um (NW.e) from
each side of the cell, so the ntap keeps NW.e where the cell ends a row, and
the ties of two taps in neighbouring rows either merge or keep Act.b and pSD.b
at any offset of whole sites. The cell also holds one NMOS decap finger with
its gate on VDD and one PMOS decap finger with its gate on VSS, both 0.50 um
long, 0.58 um and 0.90 um wide, whose capacitance Section 5 gives. No device
of a slice may lie more than 20 um from a tie (LU.a and LU.b), which limits a
slice to about 36 um between its two slice_tap cells.

7 slice_fill_1 and slice_fill_2
===============================

The fill cells carry the rails, NWell and pSD of the template and nothing
else, so that a row of OmbreSite cells keeps its wells and implants whole
across a gap.

8 The register column
=====================

8.1 Arrangement
---------------

pgen_1 and eight plsdff_1 form one register column, four bit rows above the
pgen_1 row and four below, in rows of alternate orientation. Each bit row is
closed by a slice_tap at each end. The column bench, benches/column/bench.py,
runs the extracted pgen_1 with the eight extracted plsdff_1 on a distributed
model of the two Metal2 spines, beside eight sg13g2_sdfrbp_1 from the kit's
netlist in the same decks. It judges the pair as a register clocked by CK, as
the architecture of ombre-pulse, Sections 4 and 5.1, asks.

The spine follows the pins of the committed LEF. Pb runs on the left spine
track from pgen_1's Pb pin past every bit's Pb pin. P leaves pgen_1 on the
right spine track of the column, jogs 4.80 um at the height of the first bit
row's P pin across that row's padding, and runs on the bits' P track past the
other three bits of its branch. Each run is cut into equal RC sections of at
most 1.92 um, two to a row, with half of each section's capacitance at either
end. The values per um come from the kit's Magic extraction file
ihp-sg13g2-extract.tech, style ngspice, typical variant, for 0.26 um of
Metal2, as the table below shows.

==================================  =================================================  ========
Value                               Deck lines                                         Per um
==================================  =================================================  ========
Sheet resistance, 88 mOhm a square  resist (allm2)/metal2                              0.338 Ohm
Over the field, area and two edges  defaultareacap and defaultperimeter allm2 metal2   74.3 aF
Over Metal1, area and two edges     defaultoverlap and defaultsideoverlap allm2        116.6 aF
                                    metal2 allm1 metal1
Across the rows                     both, with the rails on 0.44 of each 3.84 um       79.1 aF
==================================  =================================================  ========

Pb holds 30.72 um of spine, 10.40 Ohm and 2.43 fF. P holds 30.72 um across
the rows and 9.60 um of jog over the field, 13.65 Ohm and 3.14 fF. Each deck
of the bench repeats the values per um in comment lines, with the file and the
lines that they come from.

8.2 Stimulus
------------

CK, D and SI ramp linearly from rail to rail in 30 ps, SI holds the complement
of D, SE is low, and each Q carries 5 fF. pgen_1 and the bits draw from two
supplies of their own. The kit's flops run in decks of their own, with the
same stimulus, loads and measures, since the kit cell never changes and
nothing ties one kit flop to another. The kit's flops hold RESET_B high and SCE
low. Each row of the pulse and the capture also runs with CK ramping from rail
to rail in 0.75 ns, which is 0.45 ns from 20% to 80% and the slowest CK
transition that the registers' Liberty will allow. The column does not yet
capture on such an edge from a real driver, and the pending list holds the
miss. pgen_1's single_pulse row (Section 3.5) uses the same edge.

One pattern run takes nine CK cycles of 2 ns, or of 3.5 ns on the slow edge.
The cycles and what each bit does in them are listed below. A bit writes when
its D differs from the cycle before, and holds otherwise. D changes at the
start of a cycle's window, half a low time before CK rises, except in the two
late cycles, where all eight D change at the column's measured setup of their
edge at that corner.

=====  ============  ===============================================
Cycle  Pattern       Bits
=====  ============  ===============================================
0      start         every bit stores 0
1      all_write_1   all eight write 1
2      d4_writes_0   the far bit of the lower branch writes 0, seven hold 1
3      d4_writes_1   it writes 1 again, seven hold 1
4      all_write_0   all eight write 0
5      u4_writes_1   the far bit of the upper branch writes 1, seven hold 0
6      u4_writes_0   it writes 0 again, seven hold 0
7      late_write_1  all eight write 1, D rising at the setup lead
8      late_write_0  all eight write 0, D falling at the setup lead
=====  ============  ===============================================

Every deck of a column search puts all eight bits at the point under test,
because bits whose D changes while P is high load P, and a deck whose bits
sat at different points read D to Q 39% short and hold 15 ps early. A trial
deck stores the old value on a first CK edge at 0.2 ns and tries the point on
a second edge 1.3 ns later. The passing end of each span, with D changing
long before CK, gives each bit its nominal CK to Q in a deck of the same kind.
Each search bisects its span to 2 ps. The column's spans are 512 or 1024 ps,
2^8 or 2^9 times the resolution, and a failing end that passes moves out by
the span's width, as far as 674 ps after CK for setup and 324 ps before it for
hold. A span whose ends are not one failing and one passing stops the bench.
The kit's searches put three flops, each at a point of its own, in a deck.

The column's D to Q at a lead is that of its slowest bit, where every bit took
the new value. The least D to Q of an edge is the least over the setup
search's decks and a sweep of two more leads 8 ps apart above the setup lead,
which goes on while its last lead is the least. A sweep that takes no lead
stops the bench. The kit's least D to Q comes from a sweep of nine leads
10 ps apart about its setup lead and a sweep of 2 ps steps about the least.

8.3 Rows
--------

Each row below is a ``[[spec]]`` row of the bench ``column`` at tt and ss.
Every pulse and capture row takes its worst over the eight bits, the eight
judged cycles and both CK edges. Each ratio counts the column and
sg13g2_sdfrbp_1 the same way.

=====================  ========================================================  ================
Row                    Figure                                                    Bound
=====================  ========================================================  ================
column_p_peak          the least peak of P at any bit, over VDD                  at least 0.95
column_overlap         the longest time that P and Pb sit on the same side of    at most 0.15
                       mid-rail at any bit, over W
column_write           P's 50% fall less Q's 50% crossing at the writing bit     at least 0
                       that crosses last, over W. A write whose P or Q never
                       crosses mid-rail counts as -1
column_capture         every writing bit ends within 0.10 of VDD of D's value,   1
                       and every holding bit's Q moves by at most 0.10 of VDD
                       from where it stood at the cycle's start
column_dq_ratio        least D to Q of the column over that of sdfrbp_1, the     at most 0.55
                       worse edge
column_energy_ratio    energy a bit at 25% data activity over that of sdfrbp_1   at most 1.25
column_pdp_ratio       the product of the two ratios above                       at most 0.60
column_area_ratio      nine rows at the column pitch, each with two slice_tap    at most 1.10
                       cells, over eight bits, over the area of sdfrbp_1
column_hold_after_ck   the earliest return of D to the old value after CK that   333.3 ps at tt,
                       Q ignores, with CK to Q grown by at most 10%, the worse   542.9 ps at ss
                       edge
column_ck_to_q         CK's 50% rise to Q's 50% crossing of a writing bit, the   printed
                       greater over the bits, of all writing 1 or 0
column_setup           the latest D change before CK that Q takes with CK to Q   printed
                       grown by at most 10%, the worse edge
column_hold_fix        kit delay cells that an input fed straight from           printed
                       sg13g2_dfrbp_1 needs to meet column_hold_after_ck
=====================  ========================================================  ================

The bench also prints the pulse and capture figures of each CK edge alone, and
those of the two late cycles alone, under the names late_p_peak,
late_overlap, late_write and late_capture.

The energy run holds half the bits at 1 and half at 0 for two cycles, and then
changes each bit's D once in four cycles, two bits a cycle, which is 25% data
activity. The energy a bit over those four cycles counts the supplies of
pgen_1 and the bits, and the charge that CK's source delivers into pgen_1's CK
pin on each rising edge times VDD, divided by 32 bit cycles. sg13g2_sdfrbp_1
counts its own supply and its CK pins' charge the same way, in a deck of eight
kit flops with the same data. Both sides keep their Q loads' CV squared.

The hold bounds are the first column's figures as first set, so that a later
design cannot buy area with a wider pulse. column_hold_fix counts
sg13g2_dlygate4sd1_1 cells at their least delay in the kit's Liberty of the
corner, against the least CK to Q of sg13g2_dfrbp_1 in the same file, and
rounds up.

The same pulse and capture rows and bounds run at the skew corners sf and fs
at 1.20 V and 25 C and at 1.08 V and 125 C, and at ff, in
tests/test_column_runs.py, a binding test of the project's own in CI. Each
of those corners searches its own setup for the late cycles. The skew corners
take the W of tt or ss, the corner of their supply and temperature.

8.4 Results
-----------

The figures below come from one run at each corner of ``python3
benches/column/bench.py --corner CORNER --netlist build/extracted/pgen_1.spice
--folder DIR --workers 2`` on the sources of commit 6d4ed01, with W of Section
2.5. The columns headed First bench give the figures of the same command at
commit e578dd7, whose searches put the bits of one deck at different points.
Where a cell holds two figures, the first is for the 30 ps CK edge or for a
rising Q, and the second for the 0.75 ns edge or a falling Q. Times are in ps.

=============================  ==============  ==============  ===============  ===============
Figure                         tt              ss              First bench, tt  First bench, ss
=============================  ==============  ==============  ===============  ===============
column_p_peak, both edges      0.706, 0.703    0.731, 0.745    0.744, 0.708     0.772, 0.753
column_overlap, both edges     0.430, 0.399    0.377, 0.324    0.174, 0.277     0.116, 0.161
column_write, both edges       -0.333, -1      -0.305, -0.208  -0.052, -1       0.006, -0.208
column_capture, both edges     1, 0            1, 1            1, 0             1, 1
CK to Q                        382.3, 346.1    620.5, 572.3    384.1, 344.2     624.1, 567.5
Least D to Q                   423.4, 197.2    693.5, 314.9    258.5, 199.3     376.6, 316.1
Setup                          12, -182        20, -312        -121.4, -179.6   -278.6, -307.7
Hold after CK                  350, 330        566, 542        333.3, 329.5     542.9, 540.9
Energy a bit at 25% activity   59.64 fJ        48.26 fJ        59.64 fJ         48.26 fJ
pgen_1's energy a cycle        374.5 fJ        302.8 fJ        374.5 fJ         302.8 fJ
Area a bit, taps included      116.1 um2       116.1 um2       116.1 um2        116.1 um2
column_hold_fix                2               2               2                2
=============================  ==============  ==============  ===============  ===============

The capture at ss on the 0.75 ns edge holds for a linear ramp only. From a kit
buffer whose CK rise takes the same 0.45 ns from 20% to 80%, the column fails
to take all eight 1s of all_write_1 at ss, so on the slowest CK edge that the
Liberty allows it fails to capture at both corners. The bench drives CK from
an ideal linear ramp alone and has not run such an edge.

The kit's sg13g2_sdfrbp_1 gave the figures below in the decks of its own of the
same runs, and the ratios of the column to it.

========================  ================  =================  ============  ============
Figure                    sdfrbp_1, tt      sdfrbp_1, ss       Ratio, tt     Ratio, ss
========================  ================  =================  ============  ============
Least D to Q              399.7, 395.6      647.3, 634.1       1.059, 0.498  1.071, 0.497
Setup                     185.0, 207.8      313.3, 337.0
Hold after CK             -101.0, -102.0    -146.1, -128.9
Energy a bit              35.17 fJ          27.90 fJ           1.696         1.730
Area                      68.95 um2         68.95 um2          1.684         1.684
Power-delay product                                            1.796         1.853
========================  ================  =================  ============  ============

With all eight bits at one point in every deck, the least rising D to Q is
423.4 ps at tt and 693.5 ps at ss, 1.059 and 1.071 of sdfrbp_1, where the
first bench read 0.647 and 0.582 from decks in which a few bits wrote early.
Hold after CK is 350 ps at tt, and setup for a rising D moves from 121 ps
after CK to 12 ps before it, because all eight rising D sag P together. The
design review of the architecture, Section 5, gives the same figures from its
deciding runs. The first hold bounds, 333.3 ps and 542.9 ps, came from mixed
decks, so the column now misses them by 16.7 ps and 23.1 ps. The falling
write is easy on the shared pulse, and a falling D may still arrive 182 ps
after CK at tt.

The late cycles set the column's least peak of P, its greatest overlap and
its worst write at both corners on the 30 ps edge. With all eight D rising at
the setup lead, 12 ps before CK at tt, P peaks at 0.706 of VDD. The review's
figure of 0.62 came from all eight D rising 10 ps after CK, which is past the
setup lead and is not a legal input, so the bench does not judge it. With all
eight D falling at their setup lead on the 30 ps edge at tt, P overshoots to
1.026 of VDD and every row of that cycle holds. On the 0.75 ns edge at tt no
bit takes the 1 of all_write_1, and each takes it on the next pulse. A run of
the same command at commit 855aafc, whose slow CK stayed high for 1.25 ns in
place of 1.75 ns, saw the bits at tt take that 1 about 0.5 ns after P fell.
Whether a weak write completes therefore depends on CK's high time as well as
its edge, and the bench keeps the longer high time of the first bench.

Every figure of the column that misses its bound stands in the pending list,
and tests/cases/column/listed.toml records it. The same pulse and capture rows
at the project's own corners came from one run at commit 6d4ed01 of
``build/venv/bin/python -m pytest -q tests/test_column_runs.py``, which writes
them to build/benches/column/own_corners.txt. Every corner misses at least one
row, so each stands in the test as a listed miss.

===============  =============  =============  ==============  ===============  ==============
Corner           Setup          column_p_peak  column_overlap  column_write     column_capture
===============  =============  =============  ==============  ===============  ==============
sf, 1.20 V 25 C  -8, -202       0.725, 0.739   0.321, 0.375    -0.202, -0.195   1, 1
fs, 1.20 V 25 C  28, -166       0.685, 0.669   0.546, 0.571    -0.534, -1       1, 0
sf, 1.08 V 125C  -6, -270       0.717, 0.740   0.252, 0.374    -0.164, -0.074   1, 1
fs, 1.08 V 125C  40, -226       0.677, 0.677   0.437, 0.418    -0.395, -1.191   1, 1
ff, 1.32 V -40C  14, -122       0.688, 0.626   0.432, 0.587    -0.341, -1       1, 0
===============  =============  =============  ==============  ===============  ==============

The captures on the 0.75 ns edge in this table likewise hold for a linear ramp
only. From a kit buffer with the same 0.45 ns from 20% to 80%, the column fails
to take all eight 1s of all_write_1 at sf at both supplies and at fs 1.08 V
125 C.

8.5 Second ways
---------------

Each kind of figure that signoff does not simulate again is compared once with
a second way, as the table below shows. The runs are those of
tests/test_column_runs.py at tt, each a deck of its own that signoff does not
run, and the area and the ratios are held by tests/test_column_bench.py. The
setup and the hold after CK are run again by tests/test_after_signoff.py, after
signoff, at the figures that signoff's run printed.

===================  ============================================================  ====================
Figure               Second way                                                    Tolerance
===================  ============================================================  ====================
sdfrbp_1's CK to Q   the kit's typ Liberty at 18.6 ps and 1 fF, its nearest point  10%
P's peak             ``.meas MAX`` of P at every bit on a trial deck with all      2 mV
                     eight D rising 40 ps before CK
overlap              P's and Pb's 50% crossings by ``.meas WHEN`` on that run      1 ps
CK to Q, D to Q      ``.meas TRIG TARG`` of each bit on that run, D to Q the       0.5 ps
                     slowest bit's
old value by .ic     the same point after a first CK cycle that stores it          0.2 ps, 2 mV
pgen_1's energy      ``.meas INTEG`` of its supply, and the hand estimate of       0.1%, between half
                     Section 3.7, 514 fJ                                           and all
setup, hold at tt    a trial deck of each edge at signoff's figure and 2 ps        passes at it, fails
                     short of it, read by ``.meas`` against a nominal deck         short of it
area a bit           the LEF sizes by hand, 9 x (23.04 + 2 x 1.92) x 3.84 / 8      0.01 um2
ratios               summary() on figures given by hand                            0.1%
===================  ============================================================  ====================

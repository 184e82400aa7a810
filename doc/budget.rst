.. ----------------------------------------------------------------------------
.. budget.rst     CI time budget and the runs that measured it
.. ----------------------------------------------------------------------------

=====================
ombre-pulse CI budget
=====================

1 Budget
========

CI must end within 60 minutes on a machine with two cores. Each line is the
number of runs of a step times its measured seconds a run, divided by the two
cores. The lines follow the architecture of ombre-pulse, Section 11, with the
installation line and the line of the project's own benches that answer Case 3
of the review table "ombre-pulse review of the plan", Section 3.
Characterisation is cut to 8 minutes so that every release keeps 5 minutes in
reserve. The lines of each release are listed below.

======================================  =========  =========  =========
Step                                    Release 1  Release 2  Release 3
======================================  =========  =========  =========
Installation                            5 min      5 min      5 min
C++ build and unit tests                3 min      3 min      3 min
Layout, tiling, abstracts               1 min      2 min      2 min
Characterisation, two corners           8 min      8 min      8 min
Own benches, ff race bench included     4 min      5 min      5 min
Routed block                            5 min      8 min      8 min
``signoff run`` whole, faults included  20 min     22 min     22 min
Supply-noise runs                       none       none       2 min
Total                                   46 min     53 min     55 min
======================================  =========  =========  =========

Each line is a budget until the run named under its ``plan:budget`` key in the
pending list has been made, and then it holds that run's measured time. The
characterisation line holds only if the registers and macros are
characterised bit-parallel, as the architecture of ombre-pulse, Section 11,
requires. At 2.4 s a run (Section 2), 8 minutes on two cores hold about 400
transients of the size of plsdff_1.

2 Seconds of one transient
==========================

The architecture of ombre-pulse, Section 11, asks the first issue to measure
the seconds of one run on its first extracted cell. The run is one ngspice
transient on the extracted plsdff_1 with the kit's .spiceinit and cornerMOSlv,
one thread, a 4 ns window and a 2 ps step. The figures below were measured on
the 43-finger plsdff_1 on the 8-core development machine, five runs a corner,
by the earlier form of ``python3 benches/budget/measure.py --netlist
build/extracted/plsdff_1.spice --runs 5``, which then took ``--corner both``
and named its corners tt and ss. The script now takes the Liberty names of the
corners, runs both signoff corners when ``--corner`` is left out, and refuses
``both``.

=================  ================  =====================  =====================
Corner             Median wall time  Median transient time  P to Q, rise and fall
=================  ================  =====================  =====================
tt, 1.20 V, 25 C   2.07 s            1.70 s                 81 ps, 77 ps
ss, 1.08 V, 125 C  1.81 s            1.55 s                 132 ps, 123 ps
=================  ================  =====================  =====================

Single runs ranged from 1.59 s to 2.38 s, so the budget takes 2.4 s a run at
either corner. The P to Q delays show that the run exercised the cell, and each
agrees with the midpoint of Q's 20% and 80% crossings. This bench holds SI low,
so its fall delay is the faster case of the bit's own rows.

A deck of pgen_1, eight plsdff_1 and their spine costs more. A two-cycle
trial deck of the column bench at tt, 2.475 ns long with all eight D rising
11.6 ps before CK, took 10.5 s on one thread, about 3 s of it in reading the
netlist and the models before the transient started. The same deck with 1 ps,
2 ps, 5 ps, 10 ps and 20 ps as its largest step read the worst bit's CK to Q
as 419.4, 419.2, 418.2, 416.0 and 410.1 ps, so the benches keep 5 ps. These
runs were made by hand on the 8-core machine.

3 Own benches
=============

The runs tests of the own benches were timed one by one on two cores with
``taskset -c 4,5`` on the 8-core machine, at commit 7199f71. The column's runs
test was timed on four cores at commit 6d4ed01, while other runs shared the
machine. The table below gives each.

=============================  ======  ================  =================
Test                           Wall    Processor time    Runs
=============================  ======  ================  =================
tests/test_plsdff_1_runs.py    114 s   175 s             the bench at tt, the race at ff
tests/test_pgen_1_runs.py      72 s    92 s              pulse and energy at tt, slow at ff
tests/test_msdff_1_runs.py     130 s   211 s             signoff's command at tt
tests/test_column_runs.py      361 s   1,276 s           five own corners, second ways
=============================  ======  ================  =================

The own benches therefore take about 1,750 s of processor time, 14.6 minutes
on two cores, against the 4 minutes of their line. The column's own corners are
most of it: at each of the five corners the test searches both setups, with 10
or 11 decks a search and 7.4 s a deck at tt, and runs both pattern runs.

The column bench makes 79 runs a corner at tt and at ss. Each of the four
column searches takes 10 or 11 decks of all eight bits, the D-to-Q sweeps add
two to four more for each edge, and the kit's flops take 24 search decks of
three flops and four sweep decks in decks of their own. With the pattern runs
on both edges and the two energy runs, one corner took 592 s of processor time
at tt and 602 s at ss on two cores each, at commit 6d4ed01. The first column
bench took 1,073 s at tt for 21 runs, most of them with eight kit flops in the
same deck.

signoff runs the bench of pgen_1 as four benches, one a run, so that a fault
on one row simulates only the run that the row reads. Each run alone took the
times below on one worker while other runs shared the machine.

======================================  ======  ======
Run                                     tt      ss
======================================  ======  ======
pulse, three CK cycles                  21.8 s  19.3 s
slow, single pulse, 0.75 ns CK edges    32.4 s  35.5 s
energy, three CK cycles at a 2 ps step  36.5 s  49.1 s
keeper, CK high for 1 ms                61.1 s  62.8 s
======================================  ======  ======

The bench of msdff_1 as signoff runs it measures every row of msdff_1 and only
the timing of sg13g2_dfrbp_1, 31 runs a corner, 150 s of processor time at tt
and 138 s at ss while other runs shared the machine. With all four flops of
the datasheet's comparison it made 90 runs a corner, 405 s and 431 s.

4 Sign-off
==========

The run of Section 5 gives the checks of ``signoff run signoff/ombre.toml`` on
two cores. The spec check took 1,370 s and ran beside drc, abutment and logic,
which took 77 s, 110 s and 259 s. The faults check took 413 s after it. Each
fault's copy builds the generators alone, and a fault on a pgen_1 row runs only
the bench of that row. The fault of plsdff_1's logic simulates plsdff_1 alone.
signoff run whole took 29.7 minutes against the 20 of its line, and the
pending list holds the overrun under ``plan:budget:signoff``.

5 CI on two cores
=================

``env -i PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=/opt/pdk
HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`` was run on a fresh
clone of commit 7199f71 on the 8-core machine, and ended green in 2,760 s,
46.0 minutes, with 5,217 s of processor time. The steps took the times below.

=================================================  =========
Step                                               Wall time
=================================================  =========
Installation, C++ build, views, ctest, extraction  1.5 min
pytest, the own benches included                   14.8 min
``signoff run`` whole, faults included             29.7 min
Listed misses against their record, pending list   0.1 min
Total                                              46.0 min
=================================================  =========

The same run on commit 11b2cee, before the column's trials started from .ic
and before the fault copies built the generators alone, took 3,407 s, 56.8
minutes. The lines of own benches and of signoff stay over their budgets, as
the pending list says, while the whole fits the 60 minutes with 14 to spare.
Liberty, tiling and the routed block are not in it yet.

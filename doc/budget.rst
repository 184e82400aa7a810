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
by ``python3 benches/budget/measure.py --netlist build/extracted/plsdff_1.spice
--corner both --runs 5``. The bench then named its corners tt and ss. It now
takes the Liberty names, and without ``--corner`` it runs both signoff corners.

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

3 Own benches
=============

The times of the own benches below were measured on the 8-core development
machine while the pulse width W was 130 ps at tt and 205 ps at ss. They have
not been measured again since W was raised.

The bench of plsdff_1 made 28 runs at tt in 48 s on two workers, 86 s of
processor time. Its run at ff for the race row alone made 11 runs in 24 s. The
tests of tests/test_plsdff_1_runs.py, which run the whole bench at tt, the race
at ff and the second ways, took 100 s.

The bench of pgen_1 makes four runs at each corner. Each was run alone with
``--rows`` and one worker, all eight at once, and took the times below, the
start of Python included.

======================================  ======  ======
Run                                     tt      ss
======================================  ======  ======
pulse, three CK cycles                  16.2 s  19.6 s
slow, single pulse, 0.75 ns CK edges    27.7 s  29.6 s
energy, three CK cycles at a 2 ps step  33.4 s  35.1 s
keeper, CK high for 1 ms                42.1 s  44.4 s
======================================  ======  ======

That is 119 s and 129 s of processor time a corner. The tests of
tests/test_pgen_1_runs.py, which run pulse and energy at tt and slow at ff,
took 64 s.

The bench of msdff_1 made 93 runs at tt on two workers in 180 s, about 31 for
each of its three cells. Each cell has one timing run, two setup and two hold
searches, two D-to-Q sweeps and one energy run. The tests of
tests/test_msdff_1_runs.py, which run msdff_1's rows and sg13g2_dfrbp_1's
timing at tt and then the second ways, took 94 s. tests/test_decap.py runs one
AC analysis for each decap cell in under a second.

With the 100 s of plsdff_1 and the 64 s of pgen_1, the own benches of CI take
258 s, above the 4 minutes of their line. The pending list holds the overrun
under ``plan:budget:own_benches``.

The column bench of the datasheet "ombre-pulse leaf cells", Section 8, makes
21 runs a corner: two pattern runs, one energy run, six D-to-Q sweeps and
twelve rounds of the setup and hold searches. Its runs at tt took the times
below on the 8-core machine while other runs shared it, 1,073 s in all.

=====================================  =======  ======
Run                                    Count    Each
=====================================  =======  ======
patterns, eight 2 ns cycles            1        116 s
patterns, eight 3.5 ns cycles          1        175 s
energy, six 2 ns cycles                1        91 s
D to Q, setup and hold, two cycles     18       33 to 51 s
=====================================  =======  ======

signoff runs it at tt and ss, about 36 minutes of processor time, 18 minutes
on two cores. tests/test_column_runs.py runs the pattern and energy runs and
one run with measures at tt, and both pattern runs at five own corners, 1,492 s
of processor time, 12.4 minutes on two cores. Both lie far past their lines,
as the pending list says under ``plan:budget:own_benches`` and
``plan:budget:signoff``.

4 Sign-off
==========

``signoff run signoff/ombre.toml`` took 349 s whole with plsdff_1 and pgen_1,
252 s of it in the faults check with its eight faults. With msdff_1 added it
took 754 s whole, 389 s of it in the faults check, while other runs shared the
machine. With the column bench added it took 1,055 s whole on the 8-core
machine while other runs shared it, 88 minutes of processor time, 639 s of it
in the spec check and 415 s in the faults check. On two cores that is about 44
minutes against the 20 of its line. The release's full configuration, with its
Liberty and the routed block, has not been timed yet, and the pending list
holds the overrun under ``plan:budget:signoff``.

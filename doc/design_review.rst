.. ----------------------------------------------------------------------------
.. design_review.rst     review findings and what covers each
.. ----------------------------------------------------------------------------

==============================
ombre-pulse review of the plan
==============================

1 Scope
=======

This document is the project's own review table of the architecture of
ombre-pulse. It takes the twelve findings of the design review of the
architecture, Section 1, and names for each the check, test or run that covers
it. Where the part a finding concerns is not built yet, the row names the key
in the pending list that holds it, and CI prints that list on every run.

The geometry core, the row-cell compiler and the seven leaf cells that the
README, Section 4, lists are built. Each is drawn by its own generator on the
slice template of the architecture of ombre-pulse, Section 3.

The table below gives the state of the sign-off checks as the whole run of
the CI budget, Section 5, left them, on a fresh clone of commit 7199f71 with
no ../shared beside it. That run ended SIGNOFF OPEN, and every item that
failed stands in the pending list.

===========================  ==========  ========================================
Check of ``signoff run``     State       Held by
===========================  ==========  ========================================
drc, abutment, lvs           pass        the seven drawn cells
pex, lef, original, rebuilt  pass        the seven drawn cells and their LEF
logic                        pass        plsdff_1 against its Verilog latch model,
                                         msdff_1 against its Verilog flop model,
                                         pgen_1 by its bench rows
faults                       pass        the two D and SI swaps of plsdff_1 and the
                                         six entries of pgen_1's three faults
spec                         open        18 of 28 rows pass. The rows of plsdff_1,
                                         pgen_1 and msdff_1 pass at tt and ss, and
                                         ten rows of the column are listed
lock                         N/A         no ../shared beside the clone
routed                       open        ``ombre:routed``
liberty, arcs                open        ``ombre:liberty``, ``ombre:arcs``
===========================  ==========  ========================================

2 Findings of the design review
===============================

The table below lists each finding with its failing case, its fix and what
covers it. Keys in code type are rows of the pending list. A row that names
both a test and a key is covered by the test for the built part and held by the
key for the rest.

+-----+----------+----------------------------------+------------------------------+--------------------------------------------+
| No. | Severity | Failing case                     | Fix                          | Covered by                                 |
+=====+==========+==================================+==============================+============================================+
| 1   | serious  | Bit 7 and bit 8 of a 16-bit      | Leaf cells carry only P and  | The pytest of pin centres, and signoff's   |
|     |          | stage with two pgen_1 abut, and  | Pb pins on fixed tracks. The | abutment check on plsdff_1.                |
|     |          | spines drawn edge to edge in     | tiler draws each group's     | ``plan:template:spine``,                   |
|     |          | each cell join the two           | spine and ends it at least   | ``plan:block:ombre_reg16x2_pl``            |
|     |          | generators. LVS fails against    | 0.21 um (Mn.b) short of the  |                                            |
|     |          | two pulse nets, and a joined     | next.                        |                                            |
|     |          | schematic has two skewed drivers |                              |                                            |
|     |          | fighting on one spine.           |                              |                                            |
+-----+----------+----------------------------------+------------------------------+--------------------------------------------+
| 2   | serious  | The build wrote LEF, Liberty and | Views are written under      | Signoff's rebuilt check, and the pytest    |
|     |          | Verilog into the committed       | build/. ``make views``       | that compares lef/ with build/lef.         |
|     |          | folders, so ``[[rebuilt]]``      | copies them, and             | ``plan:view:liberty``,                     |
|     |          | compared each file with itself   | ``[[rebuilt]]`` compares the | ``plan:view:verilog``                      |
|     |          | and a stale LEF passed.          | copy with its twin.          |                                            |
+-----+----------+----------------------------------+------------------------------+--------------------------------------------+
| 3   | serious  | Release 1 took 54 of the 60 CI   | Each line is runs times      | The one-transient run on plsdff_1 at tt    |
|     |          | minutes, while a count of runs   | measured seconds a run over  | and ss, kept in the CI budget, Section 2.  |
|     |          | gave about 42 minutes of         | two cores, in every release. | ``plan:budget:characterisation``,          |
|     |          | characterisation on two cores    | Decks measure several loads  | ``plan:budget:own_benches``,               |
|     |          | against 15 planned. Release 2's  | or bits at once, constraints | ``plan:budget:routed``,                    |
|     |          | macros (about 850 and 1,100      | are searched only as far as  | ``plan:budget:signoff``                    |
|     |          | transistors, 17 to 89 s a run)   | the arcs check needs, and an |                                            |
|     |          | had no line.                     | overrun changes the design   |                                            |
|     |          |                                  | before the next release.     |                                            |
+-----+----------+----------------------------------+------------------------------+--------------------------------------------+
| 4   | serious  | pgen_1 (16 transistors,          | The column pitch is the      | Signoff's drc and abutment checks on the   |
|     |          | inv_4-class drivers for about 20 | wider of bit and generator   | drawn widths.                              |
|     |          | fF a phase) needs about 10 to 12 | in whole sites, and a        | pgen_1 sets 48 sites.                      |
|     |          | um, not the 7.68 um column.      | narrower bit row is padded   | msdff_1 needs 32 sites.                    |
|     |          | plsdff_1 needs about 9 um and    | with decap fill. Every leaf  | ``plan:template:column_pitch``             |
|     |          | msdff_1 about 14.4 um at 0.8 um  | cell stays single-height.    |                                            |
|     |          | a transistor pair, and a 3.84 um |                              |                                            |
|     |          | row has no more Metal1 tracks    |                              |                                            |
|     |          | than the kit's.                  |                              |                                            |
+-----+----------+----------------------------------+------------------------------+--------------------------------------------+
| 5   | serious  | With the keeper's contact        | The keeper row holds CK high | The spec rows pgen_1_keeper_pre,           |
|     |          | removed and CK high for          | for a time set by leakage    | pgen_1_keeper_rises and pgen_1_idd_hold    |
|     |          | microseconds, the precharge node | and reads the labelled       | with CK high for 1 ms at tt and ss, and    |
|     |          | moved less than 0.05 V at tt and | precharge node and the       | the fault pgen_1_keeper_contact_keeper,    |
|     |          | ss. A short keeper bench reads   | supply current at the end.   | which requires pgen_1_keeper_pre to fail.  |
|     |          | the same with and without the    |                              |                                            |
|     |          | fault, so only LVS catches the   |                              |                                            |
|     |          | patch.                           |                              |                                            |
+-----+----------+----------------------------------+------------------------------+--------------------------------------------+
| 6   | moderate | Two leaf cells two sites apart   | The library has its own fill | Signoff's drc and abutment checks on       |
|     |          | in the routed block leave a 0.48 | on OmbreSite, the leaf NWell | slice_fill_1 and slice_fill_2.             |
|     |          | um NWell notch against NW.b      | stops flush with the cell    | Signoff's drc and abutment on slice_cap_4. |
|     |          | (0.62 um), and kit fill cannot   | sides, and the block fills   | ``ombre:routed``                           |
|     |          | enter OmbreSite rows.            | every OmbreSite gap.         |                                            |
+-----+----------+----------------------------------+------------------------------+--------------------------------------------+
| 7   | moderate | plreg8 and msreg8 were           | Tiling runs right after      | make writes each cell's GDS and LEF in one |
|     |          | characterised three steps before | layout, and abstracts are    | generator run.                             |
|     |          | the tiler wrote their GDS.       | written for cells and blocks | ``plan:block:plreg8``,                     |
|     |          |                                  | together.                    | ``plan:block:msreg8``                      |
+-----+----------+----------------------------------+------------------------------+--------------------------------------------+
| 8   | moderate | With the pulse width set by G8   | The race margin is a         | ``plan:row:plreg8/race_margin``,           |
|     |          | driving 20 to 40 fF, a link with | fraction of the pulse width  | ``plan:row:ombre_reg16x2_pl/race_margin``, |
|     |          | 5 ps of race margin at ff has -9 | and must hold at tt, ss and  | ``plan:test:ff_race``                      |
|     |          | ps at ss, since a loaded stage   | ff.                          |                                            |
|     |          | slows by 2.23 times and a light  |                              |                                            |
|     |          | one by 1.87.                     |                              |                                            |
+-----+----------+----------------------------------+------------------------------+--------------------------------------------+
| 9   | moderate | With the delay chain cut after   | The pulse width is P's high  | The spec row pgen_1_pulse_width at tt      |
|     |          | its second inverter, N1 stays on | time integrated over the     | and ss, and the faults                     |
|     |          | and P never rises. A trig and    | CK-high window, and each     | pgen_1_chain_cut_1_pulse_width and         |
|     |          | targ measure then prints no      | trig or targ measure is in   | pgen_1_chain_cut_2_pulse_width, each of    |
|     |          | figure, which voids the run      | may_fail. Two faults cut the | which requires that row to fail.           |
|     |          | instead of failing it.           | chain, after the first and   |                                            |
|     |          |                                  | after the second inverter.   |                                            |
+-----+----------+----------------------------------+------------------------------+--------------------------------------------+
| 10  | moderate | A ``[[spec]]`` row runs only at  | The ff race bench is a       | ``plan:test:ff_race``,                     |
|     |          | the configured corners, and ff   | binding own test in CI with  | ``plan:budget:own_benches``,               |
|     |          | as a corner needs a third        | its own budget line. A fast  | ``plan:view:liberty_fast``                 |
|     |          | Liberty for every cell, so the   | Liberty is later growth.     |                                            |
|     |          | race at ff could be neither      |                              |                                            |
|     |          | signed off nor budgeted.         |                              |                                            |
+-----+----------+----------------------------------+------------------------------+--------------------------------------------+
| 11  | moderate | Pins at x = 0.24 + 0.48 k sat    | Pins sit at x = 0.48 k from  | The pytest of pin centres, and signoff's   |
|     |          | between the tech LEF's Metal2    | the cell origin, and the     | lef check.                                 |
|     |          | tracks (pitch 0.48, offset 0),   | block script makes Metal2    | ``ombre:routed``                           |
|     |          | so each 0.20 um pin blocked two  | tracks at the tech LEF's     |                                            |
|     |          | tracks, and the flow's own track | pitch and offset.            |                                            |
|     |          | script used a Metal2 pitch of    |                              |                                            |
|     |          | 0.42.                            |                              |                                            |
+-----+----------+----------------------------------+------------------------------+--------------------------------------------+
| 12  | minor    | A kit cell's ptap pSD reaches    | N+ Activ keeps at least 0.36 | The pytests of N+ Activ distance, which    |
|     |          | 0.18 um across the shared VSS    | um from the VSS edge. N      | hold the least over the built cells equal  |
|     |          | edge, so an N+ Activ closer than | Activ under a gate starts    | to 0.48 um, and signoff's abutment check.  |
|     |          | 0.36 um to that edge breaks      | 0.48 um above it, because    |                                            |
|     |          | pSD.d.                           | pSD.j keeps an NFET gate     |                                            |
|     |          |                                  | 0.30 um from that pSD.       |                                            |
+-----+----------+----------------------------------+------------------------------+--------------------------------------------+

3 Cases of the second review
============================

The second review of the architecture of ombre-pulse adds three cases, which
the table below lists with what the project does about each.

+------+----------------------------------------------+----------------------------------------------+
| Case | Failing case                                 | What the project does                        |
+======+==============================================+==============================================+
| 1    | The setup of plreg8 admits late data while   | Setup is defined by a small stated growth of |
|      | its CK-to-Q assumes early data. With P high  | CK-to-Q, and a bench measures Q with D       |
|      | from 80 to 280 ps after CK, an 80 ps write   | exactly at the setup limit. Both wait for    |
|      | and 120 ps from D to Q, a search that        | plreg8 in ``plan:model:plreg8/setup`` and    |
|      | accepts any capture gives a setup of about   | ``plan:row:plreg8/setup_q``. A ``tool:`` row |
|      | -200 ps. Early D moves Q at 200 ps, the      | follows only if signoff's arcs check rejects |
|      | figure that Liberty keeps, while D at +190   | that setup, which its first run on plreg8    |
|      | ps moves Q at 310 ps. A register clocked by  | will show.                                   |
|      | CK has no D-to-Q arc, so the next path may   |                                              |
|      | be 110 ps late with no violation.            |                                              |
+------+----------------------------------------------+----------------------------------------------+
| 2    | The pulse-width row integrates P only while  | The integral row stays. The rows             |
|      | CK is high. On a slow falling CK edge the    | pgen_1_single_pulse and                      |
|      | precharge node can recharge while the NAND   | pgen_1_single_pulse_least require exactly    |
|      | still reads CK high, so P pulses again       | one rise of P over each CK period with CK    |
|      | unseen. On a slow rising edge two short      | edges of 0.45 ns from 20% to 80%, at tt and  |
|      | pulses can add up to one good width. No row  | ss, and tests/test_pgen_1_runs.py at ff.     |
|      | asks for a single pulse or sets the CK slew. | ``plan:row:pgen_2/single_pulse`` waits.      |
+------+----------------------------------------------+----------------------------------------------+
| 3    | The CI budget reaches 60 minutes with no     | The budget gains an installation line and a  |
|      | line for installation. Release 3 sums to     | line for all own benches, characterisation   |
|      | exactly 60 minutes and Release 2 leaves 2,   | is cut, and every release stays at or under  |
|      | and the own benches other than the ff race   | 55 minutes. No check is dropped. The new     |
|      | bench have no line.                          | lines are in the table below.                |
+------+----------------------------------------------+----------------------------------------------+

The CI budget, Section 1, keeps the budget table with the new lines. Each
line there is a budget, and the runs named by the ``plan:budget`` keys of the
pending list replace each line with its measured time. With 14 minutes of
characterisation in Releases 2 and 3 the totals would be 59 and 61 minutes, so
that line is 8 minutes in every release. It holds only if the registers and
macros are characterised bit-parallel, as the architecture of ombre-pulse,
Section 11, requires.

4 Faults of the first landing
=============================

A run of the first landing on a clean clone, and mutants of its checks, showed
the faults below. Each is mended at its cause, and the table names the case
that now fails when the fault comes back. Cases in quotes are ctest cases of
tests/unit/geom_tests.cpp or ctest tests of CMakeLists.txt, and the others are
pytest cases.

+-----+----------------------------------------+----------------------------------------------------------+
| No. | Fault                                  | Case that covers it                                      |
+=====+========================================+==========================================================+
| 1   | .ci/run stopped at ``pip install`` on  | .ci/run makes build/venv and passes its python to make,  |
|     | a Debian python (PEP 668).             | run with the machine's PATH and with PATH cut to         |
|     |                                        | /usr/local/bin, /usr/bin and /bin.                       |
+-----+----------------------------------------+----------------------------------------------------------+
| 2   | The own N+ check held 0.36 um while N  | ``test_nplus_below_the_template_least_fails`` with       |
|     | Activ must start 0.48 um above the VSS | N Activ at 0.475 um, and                                 |
|     | edge for pSD.j.                        | ``test_nplus_clearance_is_the_template_value``, which    |
|     |                                        | holds the least clearance of the built cells equal to    |
|     |                                        | the 480 nm of tests/cases/views/expected.json.           |
+-----+----------------------------------------+----------------------------------------------------------+
| 3   | A layer properties file that put       | "two layers on one number and datatype throw", "layer    |
|     | Cont.drawing on 8/0 was taken, and     | given twice with two pairs throws", "kit copy with       |
|     | every contact went to Metal1.          | Cont.drawing on 8/0 is refused" and                      |
|     |                                        | ``test_layer_pair_named_twice_is_refused``.              |
+-----+----------------------------------------+----------------------------------------------------------+
| 4   | A failed write left part of the        | "one file given twice is refused before anything is      |
|     | output, and equal output paths were    | written", the three folder-target cases of write_files,  |
|     | taken.                                 | the ``*_one_path_twice`` ctest tests and                 |
|     |                                        | ``test_lef_onto_a_folder_*`` and                         |
|     |                                        | ``test_site_onto_a_folder_writes_nothing``.              |
+-----+----------------------------------------+----------------------------------------------------------+
| 5   | The header of the D and SI fault that  | The header now says only that LVS still matches and the  |
|     | changes layout and schematic together  | logic check must catch Q following SI. The faults check  |
|     | claimed that only logic could see it.  | of ``signoff run`` applies both patches.                 |
+-----+----------------------------------------+----------------------------------------------------------+
| 6   | Mutants of the pin pitch check, the    | ``test_pin_access_past_the_limits_fails[half_site]``,    |
|     | Metal2 spacing check and the budget    | "two nets on one track Mn.b apart compile, 5 nm closer   |
|     | bench's three limits passed every      | throw", the jog and track cases with their messages, and |
|     | test.                                  | the four limit cases of tests/test_budget.py.            |
+-----+----------------------------------------+----------------------------------------------------------+
| 7   | The CI build ran on one core, because  | ``test_build_takes_every_core_with_one_ngspice_thread``, |
|     | nproc honours OMP_NUM_THREADS.         | a dry run of make with OMP_NUM_THREADS at 1.             |
+-----+----------------------------------------+----------------------------------------------------------+
| 8   | Every view hung on one build stamp.    | ``test_new_program_remakes_its_own_views_alone``, a dry  |
|     |                                        | run of make after one program is made newer.             |
+-----+----------------------------------------+----------------------------------------------------------+
| 9   | Stale comments, and ``--help`` failed. | The ``*_help`` ctest tests of every program.             |
+-----+----------------------------------------+----------------------------------------------------------+
| 10  | Metal2 of SEb and Q in plsdff_1 came   | "Metal2 of other nets starts one site, half a spine and  |
|     | 5 nm inside the keepout of the spine   | Mn.b in", "cell grows until Metal2 clears the right      |
|     | tracks, 0.205 um from a spine's edge   | spine" and ``test_metal2_clears_the_spine_tracks``.      |
|     | against Mn.b of 0.21 um.               |                                                          |
+-----+----------------------------------------+----------------------------------------------------------+

Faults 7 and 8 were held by tests only from the second landing on. Fault 10
was found while mending the others. The compiler now moves a cell's columns
right and widens the cell until every other net's Metal2 keeps the keepout,
which shifted the devices of the first plsdff_1 by 10 nm and kept that cell's
width of 22 sites. The re-sized plsdff_1 of Section 5 is 38 sites wide.

5 Findings after the first cells
================================

The design review of the architecture, Section 3, adds four findings from a
probe of the first plsdff_1. The table below names what covers each.

+-----+----------+----------------------------------+--------------------------------------------------+
| No. | Severity | Failing case                     | Covered by                                       |
+=====+==========+==================================+==================================================+
| 13  | serious  | The bit needed most of the pulse | plsdff_1 is re-sized to 43 fingers. The spec     |
|     |          | to write, and G5 finished the    | rows write_width, write_margin and race_margin   |
|     |          | write after P fell.              | run at tt and ss, and tests/test_plsdff_1_runs.py|
|     |          |                                  | holds the race margin at ff.                     |
+-----+----------+----------------------------------+--------------------------------------------------+
| 14  | moderate | D had to settle before P rose,   | The stretch row dq and the printed row           |
|     |          | so the latch's transparency went | setup_fall. D must still settle before P rises,  |
|     |          | unused.                          | as the datasheet "ombre-pulse leaf cells",       |
|     |          |                                  | Section 2.7, shows.                              |
+-----+----------+----------------------------------+--------------------------------------------------+
| 15  | moderate | Q slewed 2.2 to 2.8 times slower | The spec row q_slew at tt and ss.                |
|     |          | than the kit's flops.            |                                                  |
+-----+----------+----------------------------------+--------------------------------------------------+
| 16  | moderate | A search for pass or fail alone  | setup_fall takes the latest D that grows P-to-Q  |
|     |          | gave shorter setups than the     | by at most 10%, and test_setup_fall_by_meas      |
|     |          | kit's and hid a late CK-to-Q.    | checks the edge with a second deck.              |
+-----+----------+----------------------------------+--------------------------------------------------+

The re-sizing also found that the bench must hold the unselected scan input at
the complement of the value written. With SI low, the write of a 0 through D
looked 9 ps faster at tt, and test_p_to_q_and_slew_by_meas caught the gap.

6 Findings of the second cells
==============================

Building pgen_1, msdff_1 and slice_cap_4 showed the faults of the architecture
of ombre-pulse below. The table names what covers each.

+-----+----------+----------------------------------+--------------------------------------------------+
| No. | Severity | Failing case                     | Covered by                                       |
+=====+==========+==================================+==================================================+
| 17  | serious  | The plan puts P at width less    | The tiler joins the two with a Metal2 jog across |
|     |          | 0.48 um in every cell. With      | the padding of the bit row next to pgen_1, and   |
|     |          | pgen_1 at 48 sites and plsdff_1  | the bench models the jog, as                     |
|     |          | at 38, their P tracks lie 4.80   | test_spine_against_the_hand_numbers holds.       |
|     |          | um apart, so no straight spine   | ``plan:template:spine``,                         |
|     |          | joins them.                      | ``plan:template:column_pitch``                   |
+-----+----------+----------------------------------+--------------------------------------------------+
| 18  | serious  | In a study before layout, with   | G10 feeds the chain off the spine and G11 drives |
|     |          | the chain fed from P as in Fig.  | Pb level with P. The spec rows                   |
|     |          | 2 and Pb made by two inverters,  | pgen_1_pulse_width, pgen_1_overlap and           |
|     |          | the pulse was 230 to 370 ps and  | pgen_1_capture at tt and ss.                     |
|     |          | the overlap 140 to 210 ps at tt. |                                                  |
|     |          | Pb from a stacked NAND fell only |                                                  |
|     |          | to about 0.3 V at ss, and the    |                                                  |
|     |          | far bit did not write 0.         |                                                  |
+-----+----------+----------------------------------+--------------------------------------------------+
| 19  | moderate | P reaches the far bit with 120   | The printed row pgen_1_p_slew and the capture    |
|     |          | ps from 20% to 80% at tt and 187 | row. The bit's setup and hold in a register wait |
|     |          | ps at ss, while the bit's rows   | in ``plan:model:plreg8/setup`` and               |
|     |          | were set on 30 ps edges.         | ``plan:model:plreg8/hold``.                      |
+-----+----------+----------------------------------+--------------------------------------------------+
| 20  | moderate | Gate area times the oxide        | tests/test_decap.py compares both ways and holds |
|     |          | capacitance of toxo puts         | the run under the hand figure.                   |
|     |          | slice_cap_4 at 24.7 fF, while    | ``plan:figure:decap_agreement`` lists the miss.  |
|     |          | ngspice gives 18.9 fF at tt, 24% |                                                  |
|     |          | less, against the 20% that the   |                                                  |
|     |          | specification allows.            |                                                  |
+-----+----------+----------------------------------+--------------------------------------------------+
| 21  | moderate | msdff_1's Q falls 47 ps later    | The printed rows ck_to_q and q_slew of msdff_1,  |
|     |          | than it rises at tt. Its output  | and the comparison of the datasheet "ombre-pulse |
|     |          | has two N fingers where          | leaf cells", Section 4.7, which give both edges. |
|     |          | plsdff_1's has three, and a      |                                                  |
|     |          | third does not fit below 16.80   |                                                  |
|     |          | um.                              |                                                  |
+-----+----------+----------------------------------+--------------------------------------------------+

The overlap at tt, 0.1228 of W against a bound of 0.15 in the run of the
datasheet "ombre-pulse leaf cells", Section 3.6, is the least margin of
pgen_1's rows. Faster P edges from a wider G8 would lengthen the pulse past its
bound at ss unless the loop is shortened too, which needs more sites.

7 Not covered
=============

This table does not cover what the design review of the architecture,
Section 2, leaves unshown. The race of two pulsed stages at tt is left to the race-margin
benches, and how OpenROAD treats a CLASS BLOCK that carries a SITE inside
hybrid rows is left to ``plan:block:routed_macros``. The run time of signoff's
own re-simulation is left to ``plan:budget:signoff``. LVS holds plsdff_1 to
its hand-written schematic, but no run compares that schematic with Fig. 2, and
the Fig. 3 topology waits for plpsdff_1.

The figures in the tables above are those of the studies, runs and faults
that each row names. The measured rows of each built cell stand in the
datasheet "ombre-pulse leaf cells" with the runs that made them. No figure of
a register's setup, hold or race margin, or of supply noise, is given yet.
Each comes from the bench that its pending row names, after extraction. The
paper's 130 nm figures are context and are not compared. A fault of the
signoff command itself is not covered here and would stand as a ``tool:`` row
of the pending list.

8 Faults of the second landing
==============================

The table below names, for each fault found in the second landing, the case
that now fails when the fault comes back.

+------------------------------------------+------------------------------------------------------------+
| Fault                                    | Case that fails when it comes back                         |
+==========================================+============================================================+
| The pgen_1 bench passed a run whose CK   | tests/test_pgen_1_bench.py: test_flat_run_is_refused, for  |
| never rose, and printed its keeper and   | each of the pulse, slow, energy and keeper runs, with      |
| supply rows.                             | test_flat_p_is_refused and                                 |
|                                          | test_p_must_rise_while_ck_is_high                          |
+------------------------------------------+------------------------------------------------------------+
| A generator replaced a named pipe, a     | the ctest cases NAME_lef_fifo, NAME_gds_folder,            |
| device, a folder or a link given as an   | NAME_lef_link and NAME_gds_dangling of every generator and |
| output.                                  | of ombre_site, and the geom_tests cases of an output that  |
|                                          | is not a regular file                                      |
+------------------------------------------+------------------------------------------------------------+
| keeper_rises, the keeper's tail window   | test_keeper_counts_every_rise_after_the_first,             |
| and overlap_share were reached by no     | test_idd_hold_is_the_last_10_us and                        |
| test.                                    | test_overlap_share_is_over_w                               |
+------------------------------------------+------------------------------------------------------------+
| The delay guard of the budget measure    | tests/test_budget.py: test_delay_not_above_zero_fails      |
| could go unnoticed.                      |                                                            |
+------------------------------------------+------------------------------------------------------------+
| The fatal-line scan of the ngspice log,  | tests/test_bench_common.py: test_failed_run_fails,         |
| and repeated time rows in a wave file.   | test_aborted_transient_fails and                           |
|                                          | test_garbled_waveforms_fail[repeated_time]                 |
+------------------------------------------+------------------------------------------------------------+
| check_ports refused a continued or       | test_legal_subcircuit_lines_pass,                          |
| upper-case subcircuit line, and a folder | test_continued_ports_are_all_checked,                      |
| that is a file gave a traceback.         | test_run_folder_that_is_a_file_fails and                   |
|                                          | test_folder_that_is_a_file_is_refused                      |
+------------------------------------------+------------------------------------------------------------+
| The budget measure and the benches took  | test_refused_corner_lists_the_corners and                  |
| different corner names.                  | test_corners_are_the_liberty_names                         |
+------------------------------------------+------------------------------------------------------------+
| The core count came from bare nproc      | tests/test_makefile.py:                                    |
| under OMP_NUM_THREADS=1.                 | test_build_takes_every_core_with_one_ngspice_thread        |
+------------------------------------------+------------------------------------------------------------+
| make -jN left the CMake build on every   | test_build_takes_the_jobs_of_make                          |
| core.                                    |                                                            |
+------------------------------------------+------------------------------------------------------------+
| Every view depended on all generators.   | test_new_program_remakes_its_own_views_alone and           |
|                                          | test_new_site_program_remakes_the_site_alone               |
+------------------------------------------+------------------------------------------------------------+
| An N+ clearance of 470 or 360 nm in the  | tests/test_views.py:                                       |
| expected template passed.                | test_nplus_clearance_is_the_template_value                 |
+------------------------------------------+------------------------------------------------------------+
| No target built the netlists that the    | test_extracted_builds_every_netlist_the_benches_read and   |
| benches read.                            | test_pytest_extracts_first                                 |
+------------------------------------------+------------------------------------------------------------+
| make pytest used a python3 without       | test_tests_run_in_the_virtual_environment_where_it_exists  |
| pytest.                                  |                                                            |
+------------------------------------------+------------------------------------------------------------+
| The second ways read the bench's GROWTH, | test_setup_fall_by_meas, test_setup_by_meas,               |
| so GROWTH = 1.30 passed every test, and  | test_hold_by_meas,                                         |
| a D-to-Q sweep cut short passed too.     | test_setup_lead_is_where_p_to_q_has_grown_10_percent,      |
|                                          | test_d_to_q_is_the_least_over_the_whole_sweep and          |
|                                          | test_dq_by_meas at 2%                                      |
+------------------------------------------+------------------------------------------------------------+
| The rule that gives W from the write     | test_typical_pulse_width_follows_from_the_write_width      |
| width was held by no test, and the file  |                                                            |
| disagreed with it.                       |                                                            |
+------------------------------------------+------------------------------------------------------------+
| Two runs tests each carried a reader of  | tests/test_project.py: the cases of project.measures, with |
| the .meas log.                           | test_missing_or_garbled_log_fails                          |
+------------------------------------------+------------------------------------------------------------+
| The pgen_1 fault figures could not be    | Dropped. The datasheet "ombre-pulse leaf cells", Section   |
| reproduced.                              | 3.8, names the entry and the check that catches each       |
|                                          | fault.                                                     |
+------------------------------------------+------------------------------------------------------------+

9 Findings at the register column
=================================

The design review of the architecture, Section 4, ran pgen_1 and eight bits as
a register for the first time. The column bench of the datasheet "ombre-pulse
leaf cells", Section 8, now makes that run the project's own, and the table
below names what covers each finding. Keys in code type are rows of the
pending list, where the first column's figures stand.

+-----+----------+----------------------------------+--------------------------------------------------+
| No. | Severity | Failing case                     | Covered by                                       |
+=====+==========+==================================+==================================================+
| 22  | serious  | With all eight bits writing 1, P | The spec rows column_p_peak, column_overlap,     |
|     |          | peaked at 0.74 of VDD, P and Pb  | column_write and column_capture at tt and ss,    |
|     |          | overlapped for 0.18 of W and Q   | each the worst over bits, patterns and both CK   |
|     |          | crossed after P fell.            | edges. ``ombre:spec:column_p_peak``,             |
|     |          |                                  | ``ombre:spec:column_overlap``,                   |
|     |          |                                  | ``ombre:spec:column_write``                      |
+-----+----------+----------------------------------+--------------------------------------------------+
| 23  | serious  | As a register the column cost    | The spec rows column_area_ratio,                 |
|     |          | 1.44 of sdfrbp_1's area, 1.71 of | column_energy_ratio, column_pdp_ratio and        |
|     |          | its energy and 1.23 of its       | column_dq_ratio, with sg13g2_sdfrbp_1 in the     |
|     |          | power-delay product.             | same decks. ``ombre:spec:column_*_ratio``        |
+-----+----------+----------------------------------+--------------------------------------------------+
| 24  | serious  | Area a bit left out the          | column_area_ratio counts two slice_tap cells a   |
|     |          | slice_tap cells that sdfrbp_1    | row, as test_area_against_the_lef_sizes_by_hand  |
|     |          | carries inside.                  | holds.                                           |
+-----+----------+----------------------------------+--------------------------------------------------+
| 25  | serious  | Hold after CK was only printed,  | The spec rows column_hold_after_ck_tt and _ss,   |
|     |          | so a wider pulse could buy area. | bounded by the first column's 333.3 ps and       |
|     |          |                                  | 542.9 ps, and the printed row column_hold_fix.   |
+-----+----------+----------------------------------+--------------------------------------------------+
| 26  | moderate | A local Pb inverter lags P past  | Pb stays a spine from pgen_1, and the overlap    |
|     |          | 0.15 W, and an overlap of both   | counts both phases on either side of mid-rail,   |
|     |          | high alone would miss it.        | as test_overlap_is_the_greatest_over_bits holds. |
+-----+----------+----------------------------------+--------------------------------------------------+
| 27  | moderate | With one bit writing and seven   | Writing bits must cross before P falls and end   |
|     |          | holding, a row that wants every  | at D, and holding bits may move 0.10 of VDD, as  |
|     |          | Q to cross fails a correct       | the cases of tests/test_column_bench.py on a     |
|     |          | column.                          | writing bit's end and a holding bit's move hold. |
+-----+----------+----------------------------------+--------------------------------------------------+
| 28  | moderate | The power-delay bound could      | column_pdp_ratio is bounded at 0.60.             |
|     |          | never fail on its own.           |                                                  |
+-----+----------+----------------------------------+--------------------------------------------------+
| 29  | moderate | No bit under about 30 sites      | Not covered by this bench. The re-design of      |
|     |          | writes within the write-width    | plsdff_1 and pgen_1 takes the other levers, and  |
|     |          | bound.                           | the ratio rows above show where the column       |
|     |          |                                  | stands.                                          |
+-----+----------+----------------------------------+--------------------------------------------------+
| 30  | serious  | On a 0.75 ns CK edge P rose once | Every pulse and capture row also runs on the     |
|     |          | but no bit wrote a 1 at tt.      | 0.75 ns edge. ``ombre:spec:column_capture``      |
+-----+----------+----------------------------------+--------------------------------------------------+
| 31  | moderate | At fs P and Pb sat on the same   | tests/test_column_runs.py runs the same rows at  |
|     |          | side of mid-rail for 0.37 W, and | sf and fs at both supplies and at ff.            |
|     |          | signoff runs only tt and ss.     | ``plan:row:column/own_corners``                  |
+-----+----------+----------------------------------+--------------------------------------------------+

The bench then found one more hazard of the shared pulse. With every bit's D
rising near P's rise, no bit took the new value, while the same arrivals passed
when only a few bits changed. Section 10 takes it up, because the searches of
the first column bench mixed such decks.

10 Findings at the column bench
===============================

The design review of the architecture, Section 5, ran the column bench beside
an independent bench and tried its code with bad inputs and mutants of copies.
The table below names the case or run that covers each of its findings. The
cases are those of tests/test_column_bench.py unless another file is named.

+-----+----------+----------------------------------+----------------------------------------------------------+
| No. | Severity | Failing case                     | Covered by                                               |
+=====+==========+==================================+==========================================================+
| 32  | serious  | The least rising D to Q read     | Every column search deck puts all eight bits at one      |
|     |          | 258.5 ps at tt from a deck where | point, as                                                |
|     |          | four bits wrote early. With all  | test_each_column_deck_holds_all_eight_at_one_point       |
|     |          | eight changing together it is    | holds. A deck's D to Q is its slowest bit's, as          |
|     |          | about 423 ps, 1.06 of            | test_trial_takes_its_slowest_bit holds. A search that is |
|     |          | sg13g2_sdfrbp_1.                 | not bracketed, a passing end that takes nothing and a    |
|     |          |                                  | D-to-Q sweep that takes no lead each stop the bench, as  |
|     |          |                                  | test_unbracketed_search_stops_the_bench,                 |
|     |          |                                  | test_passing_end_that_takes_nothing_stops_the_bench and  |
|     |          |                                  | test_sweep_that_takes_nothing_stops_the_bench hold.      |
|     |          |                                  | ``ombre:spec:column_dq_ratio``                           |
+-----+----------+----------------------------------+----------------------------------------------------------+
| 33  | serious  | Hold after CK read 333.3 ps at   | As 32. tests/test_after_signoff.py runs the hold and the |
|     |          | tt from a deck where five bits   | setup at tt again at signoff's figures, where both edges |
|     |          | had returned, and the first      | must pass, and 2 ps short of them, where one must fail.  |
|     |          | bounds came from that figure.    | The bounds stay at 333.3 ps and 542.9 ps, and the        |
|     |          |                                  | present column's figures stand in the pending list.      |
|     |          |                                  | ``ombre:spec:column_hold_after_ck_tt``,                  |
|     |          |                                  | ``ombre:spec:column_hold_after_ck_ss``                   |
+-----+----------+----------------------------------+----------------------------------------------------------+
| 34  | serious  | The pulse and capture rows       | Two pattern cycles change all eight D at the column's    |
|     |          | judged only data that settled    | measured setup of each edge, on both CK edges, at tt and |
|     |          | before CK.                       | ss in signoff and at the own corners in                  |
|     |          |                                  | tests/test_column_runs.py.                               |
|     |          |                                  | test_late_data_changes_at_the_setup_lead,                |
|     |          |                                  | test_late_cycles_have_figures_of_their_own and           |
|     |          |                                  | test_late_write_and_capture_are_judged hold the cycles.  |
+-----+----------+----------------------------------+----------------------------------------------------------+
| 35  | moderate | Every column row was a listed    | Each listed figure is recorded in                        |
|     |          | miss and the own corners were    | tests/cases/column/listed.toml.                          |
|     |          | strict xfails, so a slow CK edge | tests/test_after_signoff.py holds signoff's tt and ss    |
|     |          | of 30 ps, an inverted energy     | figures to it after every whole run, and                 |
|     |          | ratio, a missing generator       | test_own_corners_hold_their_record holds the own         |
|     |          | energy, swapped P and Pb and     | corners. Each mutant fails a case of its own:            |
|     |          | spine sections off by a factor   | test_slow_edge_is_the_liberty_limit,                     |
|     |          | of 2 all passed.                 | test_summary_ratios_by_hand,                             |
|     |          |                                  | test_column_energy_counts_generator_and_bits,            |
|     |          |                                  | test_bit_nodes_follow_the_ports and                      |
|     |          |                                  | test_deck_spine_sums_to_the_hand_figures.                |
+-----+----------+----------------------------------+----------------------------------------------------------+
| 36  | moderate | A run whose waves stopped at 97  | Every bench's runs go through benches/common/spice.py,   |
|     |          | to 99.5% of its stop time was    | which refuses waves that stop short of the deck's .tran  |
|     |          | read as whole.                   | stop and names the deck. tests/test_bench_common.py      |
|     |          |                                  | holds it with test_waves_short_of_the_stop_fail and      |
|     |          |                                  | test_deck_without_one_stop_fails.                        |
+-----+----------+----------------------------------+----------------------------------------------------------+
| 37  | serious  | CI took at least 74 minutes on   | The CI budget, Section 5, gives the two-core run and     |
|     |          | two cores.                       | each line's figure. ``plan:budget:own_benches``,         |
|     |          |                                  | ``plan:budget:signoff``                                  |
+-----+----------+----------------------------------+----------------------------------------------------------+
| 38  | serious  | After that review, a kit         | Not run by any bench yet.                                |
|     |          | buffer's CK edge of 0.45 ns from | ``ombre:spec:column_capture``,                           |
|     |          | 20% to 80% leaves all_write_1    | ``plan:row:column/own_corners``                          |
|     |          | untaken at ss, at sf and at fs   |                                                          |
|     |          | 1.08 V 125 C.                    |                                                          |
+-----+----------+----------------------------------+----------------------------------------------------------+

11 Faults of the column bench
=============================

The same review found the faults of the bench's code below. The table names
the case that fails when each comes back.

+------------------------------------------+------------------------------------------------------------+
| Fault                                    | Case that fails when it comes back                         |
+==========================================+============================================================+
| With P and Pb swapped, ``summary()``     | test_summary_without_a_rising_write_says_so                |
| stopped with ``KeyError: 'rise'``.       |                                                            |
+------------------------------------------+------------------------------------------------------------+
| ``taken()``, the column's energy sum,    | test_taken_within_a_tenth_of_nominal at 1.09 and 1.11,     |
| the D-to-Q choice and SLOW_EDGE had no   | test_energy_sums_every_supply_and_the_clock,               |
| case of their own.                       | test_least_takes_the_least_taken_trial in both orders and  |
|                                          | test_slow_edge_is_the_liberty_limit                        |
+------------------------------------------+------------------------------------------------------------+
| The deck's node order and its summed     | test_bit_nodes_follow_the_ports,                           |
| spine R and C were compared with         | test_kit_flop_nodes_follow_the_ports and                   |
| nothing.                                 | test_deck_spine_sums_to_the_hand_figures                   |
+------------------------------------------+------------------------------------------------------------+
| A P pin off its spine track or at y =    | tests/test_spine.py: test_bad_lef_is_refused, and          |
| -1e6 um gave a spine of 13.92 Ohm or     | test_bad_lef_stops_the_bench_before_any_run for plsdff_1   |
| 676,936 Ohm, and a SIZE of nan was       | and slice_tap                                              |
| refused only after every run.            |                                                            |
+------------------------------------------+------------------------------------------------------------+
| The spine values per um stood in two     | tests/test_spine.py: test_template_follows_the_header and  |
| benches, and pgen_1 kept the 4.80 um jog | test_branch_against_the_hand_numbers, and the branch cases |
| as a number.                             | of tests/test_pgen_1_bench.py                              |
+------------------------------------------+------------------------------------------------------------+

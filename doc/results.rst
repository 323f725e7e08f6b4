=======
Results
=======

This page gives the figures that gust's runs measured, each with the command
and the commit that made it. All runs were made on one machine with 8 cores
and 23 GiB of memory, with ngspice 45 and the ihp-sg13g2 kit under
``/opt/pdk``.


Index templates
===============

``liberty/template.toml`` holds one index per cell. It was refined at the
grid's ends at commits ``62f75bb`` and ``57a5593`` (below), from the
template that commit ``f48d2ec`` wrote with ``python -m gust refine
--corners ci,inversion --jobs 6``, each cell refined on its own tables at the corners where it is built, from the
kit's own 7 by 7 index for that cell with a first slew of 4 ps put before its
18.6 ps. The kit scales each cell's load index with its drive, so
``sg13g2_inv_2`` now reaches 0.6 pF and ``sg13g2_buf_8`` 2.4 pF, where the
template of commit ``dd26712`` stopped every cell at 0.3 pF. The file records
every round. The run took 21.0 minutes on 6 workers, while a CI run on 8
workers shared the machine. The four cells of drive 1 kept their loads and
ended with the same rounds and indices as at ``dd26712``.

===================  =======  ======  ==========================  ========  ======  ==========
cell                 corners  rounds  misses in the first round   index     points  last load
===================  =======  ======  ==========================  ========  ======  ==========
``sg13g2_inv_2``     7        5       206                         15 x 12   180     0.6 pF
``sg13g2_buf_8``     3        4       56                          9 x 10    90      2.4 pF
``sg13g2_nand3b_1``  7        4       344                         15 x 11   165     0.3 pF
``sg13g2_a221oi_1``  3        4       1172                        15 x 11   165     0.3 pF
``sg13g2_mux2_1``    3        4       342                         11 x 10   110     0.3 pF
``sg13g2_xnor2_1``   3        4       197                         13 x 11   143     0.3 pF
===================  =======  ======  ==========================  ========  ======  ==========

At ``dd26712``, on the 0.3 pF axis, ``sg13g2_inv_2`` ended at 15 x 11 after
225 first misses and ``sg13g2_buf_8`` at 9 x 7 after 3. The long first load
interval of ``sg13g2_buf_8``, 1 to 187.2 fF, gained the geometric midpoints
13.68, 57.06 and 100.44 fF.

A round counts the grid-cell centres of all tables of the cell that missed
2.5 % or 1 ps. ``sg13g2_a221oi_1`` needs the densest index. Its worst first
miss was 23.32 ps where 3.11 ps is allowed, at ``fast_1p32V_m40C`` for pin C1,
in the second-largest slew interval and the first load interval. Only
``sg13g2_buf_8`` and ``sg13g2_mux2_1`` gained from having an index of their
own.

The first slew of 4 ps lies below the fastest output edge of the six cells
in the libraries of commit ``5bbd1e2``, 5.76 ps, which inv_2 gives at
``typ_1p65V_m40C`` into 1 fF from the 18.6 ps ramp. Below its first slew
OpenSTA extrapolates a table linearly. In the path ``short`` at
``typ_1p65V_m40C`` (see Paths below), ``report_dcalc`` showed the second
inv_2 stage at a 10.0 ps input slew and 6.96 fF taken as 14.35 ps from the
18.6 and 38.1 ps rows, where ngspice gives 13.59 ps for a lone inv_2 driven
by a 10 ps ramp into 6.96 fF.

Refinement at the grid's ends
-----------------------------

``make refine-ends JOBS=8`` refined the template of ``f48d2ec`` at the ten
corners of the ``ends`` set with the code of ``f8132e2``, and wrote the
template of ``62f75bb``. It ran for 145.0 minutes on 8 workers, 68,400
core-s, beside about two minutes of unit tests. Round 1 checked 201,000
points of 36 side states at ten corners in 103.2 minutes. Round 2 took 38.4
minutes on the four cells with misses, and rounds 3 to 5 took 3.2 minutes
on ``sg13g2_xnor2_1`` alone.

That run still timed each slew from the first crossing of its levels.
``sg13g2_xnor2_1`` kept one miss through five rounds, its B rise_transition
with A at 1 at ``typ_0p90V_m40C`` in the first grid cell, 37.32 ps in round
1 and 32.01 ps in round 5 where 1.07 ps is allowed, and it gained the loads
1.10, 1.22 and 1.48 fF in chasing it. The miss was a step, not a bend. At
4 ps a bump that the input couples onto Y passed the 20 % level below
1.095 fF, and the slew read 167.9 ps there against 43.5 ps just above. Commit
``8916237`` times each slew level at its last crossing (see How a cell
is measured in the user guide). ``sg13g2_xnor2_1`` alone was then
refined again from its index of ``f48d2ec`` with::

   python -m gust refine --corners ends --cells sg13g2_xnor2_1 --start template --jobs 8

in 14.8 minutes, 6,360 core-s, and ended at 13 x 13 after two rounds. The
other five cells were not refined again. Their worst first-round miss was
2.05 ps where 1 ps is allowed, and no miss of theirs persisted past round 2,
so no step of this kind was seen in them, but that was not checked by a run
(``own:grid:ends-refinement``).

===================  ======  ==========================  ========  ========  =================
cell                 rounds  misses in the first round   index     index     points per side
                                                         before    after     state
===================  ======  ==========================  ========  ========  =================
``sg13g2_inv_2``     1       0                           15 x 12   15 x 12   180
``sg13g2_buf_8``     2       3                           9 x 10    11 x 10   90 to 110
``sg13g2_nand3b_1``  1       0                           15 x 11   15 x 11   165
``sg13g2_a221oi_1``  2       112                         15 x 11   18 x 15   165 to 270
``sg13g2_mux2_1``    2       4                           11 x 10   12 x 11   110 to 132
``sg13g2_xnor2_1``   2       4                           13 x 11   13 x 13   143 to 169
===================  ======  ==========================  ========  ========  =================

The worst first misses were ``sg13g2_a221oi_1`` C1 cell_fall at
``typ_1p65V_125C``, 2.05 ps where 1.00 ps is allowed, and ``sg13g2_xnor2_1``
B cell_fall with A at 0 at ``typ_1p65V_125C``, 1.36 ps where 1.12 ps is
allowed. A library of all six cells now holds 7923 table points against
5462 before, 45 % more, and 2205 of the 2461 new ones are
``sg13g2_a221oi_1``'s.


Step rule
=========

``python -m gust steps --corners ci,inversion --jobs 6`` ran at commit
``dd26712``, held to six cores with ``taskset -c 2-7`` while the 2-worker CI
below held cores 0 and 1. It measured one side state of each cell, its
first, at every point of the cell's template under the edge rule and again
with the fixed step of the faster of the ramp and the output edge, at the
corner where the cell's probed delay at the far end of the index is largest.
The table gives the largest change over every point and all four tables,
against 0.5 % or 0.5 ps, whichever is larger.

===================  ====================  ===============  ======  ===================  =========  ==========  =========
cell                 side state            corner           points  largest change       of limit   fixed       edge
                                                                                                    (core-s)    (core-s)
===================  ====================  ===============  ======  ===================  =========  ==========  =========
``sg13g2_inv_2``     A                     typ_0p90V_m40C   165     rise_transition      0.11       12.0        6.8
                                                                    0.080 ps
``sg13g2_buf_8``     A                     slow_1p08V_125C  63      cell_rise 0.235 ps   0.18       8.5         6.7
``sg13g2_nand3b_1``  A_N, B = C = 1        typ_0p90V_m40C   165     cell_rise 2.729 ps   0.83       98.4        24.8
``sg13g2_a221oi_1``  A1, A2 = 1, others 0  slow_1p08V_125C  165     fall_transition      0.19       105.8       25.1
                                                                    0.096 ps
``sg13g2_mux2_1``    A0, A1 = 0, S = 0     slow_1p08V_125C  110     cell_rise 1.088 ps   0.35       68.4        27.0
``sg13g2_xnor2_1``   A, B = 0              slow_1p08V_125C  143     cell_fall 0.254 ps   0.23       88.9        21.8
===================  ====================  ===============  ======  ===================  =========  ==========  =========

No delay or slew moved by more than 0.83 of the limit, so the edge rule is
kept at every point. The largest change, 2.729 ps on 660.96 ps, is at the
new first slew of 4 ps, into 108 fF. At commit ``b7862b8``, before that slew
was added, the largest was 0.47 of the limit at the same cell. The edge
rule cuts the cost of the cells with slow output edges to a quarter or less
of the fixed rule's and gains little on ``sg13g2_inv_2`` and
``sg13g2_buf_8``, whose edges are fast at every load.


Kit median error
================

signoff's reference check compares every delay and slew table with the
kit's own table of the same cell and corner. The figures come from
``signoff run signoff/gust.toml`` over all six cells, on the index that
begins at 4 ps, in the 8-worker CI run of commit ``dd26712`` below, on the
libraries of ``make run`` at commit ``3cf503d``, whose groups without
``when`` hold the largest slew of their states, and on those of ``make run``
at commit ``f48d2ec``, whose load axes are the kit's own for each cell. The
2-worker CI run of ``3892f56``, on the kit's first slew of 18.6 ps, gave
3.13, 2.58 and 3.44 %. The limit is 25 % for the plain netlist.

================  ==============  ==============  ==============
corner            median error    median error    median error
                  (%),            (%),            (%),
                  ``dd26712``     ``3cf503d``     ``f48d2ec``
================  ==============  ==============  ==============
typ_1p20V_25C     3.13            3.04            3.04
slow_1p08V_125C   2.58            2.53            2.52
fast_1p32V_m40C   3.43            3.34            3.35
================  ==============  ==============  ==============

The kit ships no tables at the four corners of the ``inversion`` set, so
signoff compares none there. The same run passed all 1305 arcs items of the
``ci`` set and all 240 of the ``inversion`` set.


The group without ``when``
==========================

Each arc's timing group without ``when`` holds, in each of its four tables
on its own, the largest value over the side states at each table point.
Its delays are those of the slowest state, as before, and its slews are the
largest slew of any state. The first libraries copied the slowest state's
slew instead. Where the slowest state changes between two points, that slew
jumps, and a tool that reads no ``when`` interpolates a slew of no state.

In the committed sample of commit ``f5fb8e9``, ``sg13g2_xnor2_1`` A rising
at ``typ_1p20V_25C`` and 2.5074 ns has state ``B`` slowest at 4.84 fF and
``!B`` slowest at 9.48 fF. ``test_xnor_midpoint_slew_against_ngspice`` in
``tests/test_default_group.py`` simulates both states at the midpoint,
7.16 fF, and compares the interpolated slew of each rule's table with the
larger of the two, at 5 % or 2 ps. The figures are from the sample of
commit ``3cf503d``, whose ``when`` groups equal those of ``f5fb8e9``.

==============================================  ============  ============  ============
rise_transition at 2.5074 ns                    4.84 fF (ps)  9.48 fF (ps)  7.16 fF (ps)
==============================================  ============  ============  ============
state ``B``, its own group                      89.3          104.9
state ``!B``, its own group                     328.4         391.2
the slowest state's slew, the first rule        89.3          391.2         240.26
the largest slew, the rule now                  328.4         391.2         359.80
ngspice, state ``B``                                                        97.51
ngspice, state ``!B``                                                       361.30
==============================================  ============  ============  ============

At the midpoint the first rule's table misses ngspice's larger slew by
-33.5 %, and the rule now by -0.4 %.

The issue that asked for the rule gave a score made at review on the clone
of commit ``f5fb8e9`` with seed 20261224, which was not run again here.
Libraries were characterised on five slews and five loads per cell, drawn
log-uniform inside each cell's range and none on the committed grid, and
the review build's tables were interpolated bilinearly at those points
against the direct runs, at 5 % or 2 ps.

=========================================  ======================  ==============  ==============================
groups                                     points at the ci set    beyond bound    worst
=========================================  ======================  ==============  ==============================
``when`` groups                            10,200                  0               0.34 of the bound
groups without ``when``, the first rule    4,500                   77, all slews   +160.7 %, ``sg13g2_xnor2_1``
                                                                                   A rise_transition at
                                                                                   ``fast_1p32V_m40C``
the largest value, from the same runs      3,000                   0               0.76 of the bound
=========================================  ======================  ==============  ==============================

After the change, ``signoff run signoff/gust.toml`` passed 1233 of 1233
arcs items and ``signoff run signoff/inversion.toml`` all of its own, on the
libraries of ``make run`` at commit ``3cf503d``. The kit median error moved
to 3.04, 2.53 and 3.34 % at the three ``ci`` corners.

``test_default_group_is_the_largest_of_the_states`` holds every table of the
group without ``when`` in the committed sample to the largest of its ``when``
groups at every point, for ``sg13g2_a221oi_1``, ``sg13g2_mux2_1`` and
``sg13g2_xnor2_1``, whose pins have several side states.

The rule narrows the path stage's slew test. At the stage of
``xnor_side`` (``sg13g2_xnor2_1`` A with B at 1), the B group's own slew for
the rising input is 54.47 ps at the path's 28.60 ps and 6.72 fF on the
template of ``57a5593``, and the group without ``when`` holds 61.43 ps
there, 11.3 % above. A lost disable
of the pin's other timing edges would move OpenSTA's slew by that much at
most, inside the path bound, so the test needs the stage's own slew 20 %
below and fails the rising input as a listed miss,
``own:paths:probe:xnor-side-blind``. The falling input holds 42.68 against
88.25 ps, and both planted faults of the disables were caught there
(``signoff run signoff/gust.toml``, faults 6 of 6).


The kit's other three corners
=============================

The kit ships three more corners than the ``ci`` set builds. Each was
characterised alone for the six cells and signed off alone in a
configuration of its own, outside CI, with the code of commit ``9753927``::

   python -m gust characterise --corners CORNER --jobs 4
   signoff run signoff/kit_CORNER.toml

``make kit-corners`` runs both for all three. The characterisations ran
while a CI run on 8 workers held the machine, so their core-seconds are an
upper figure.

=================  ==========  ===============  ===========  ================  ===============
corner             arcs items  kit median (%)   points       core-s per point  verdict
=================  ==========  ===============  ===========  ================  ===============
typ_1p50V_25C      431 of 431  3.24             5420         0.197             SIGNOFF PASS
slow_1p35V_125C    443 of 443  2.61             5420         0.189             SIGNOFF PASS
fast_1p65V_m40C    431 of 431  3.18             5420         0.203             SIGNOFF PASS
=================  ==========  ===============  ===========  ================  ===============

Negative delays stand in two of the libraries, every one in a ``cell_fall``
table, at the slowest ramp of 2.5074 ns, and counted with the group without
``when``. ``fast_1p65V_m40C`` holds 50 entries in 11 tables, those of
``sg13g2_a221oi_1`` C1 and one of ``sg13g2_xnor2_1`` B under ``!A``.
``typ_1p50V_25C`` holds 5 in 3 tables of ``sg13g2_a221oi_1`` C1. The most
negative is C1 under ``!A1&A2&!B1&B2`` into 1 fF, -96.45 ps at
``fast_1p65V_m40C`` and -29.43 ps at ``typ_1p50V_25C``. Each passed the
table deck's crossing checks as the output's own edge, and signoff passed
every arc.

The second simulation is ``test_a221oi_1_negative_delay_against_its_waveform``
in ``tests/test_nldm.py``. A deck of its own,
``tests/cases/decks/a221oi_1_negative.sp``, writes the waveforms of C1 and Y
with A1, A2, B1 and B2 at 0, and the test finds both 50 % crossings in
them by linear interpolation.

===========================================  =================
source, at 2.5074 ns and 1 fF                 cell_fall (ps)
===========================================  =================
the table deck, as in the library             -35.36
the waveform deck                             -35.32
===========================================  =================

Time per table point and side state
===================================

Each cell was characterised alone at ``typ_1p20V_25C`` with one job, held to
one core with ``taskset -c 7``, from an empty build folder, at commit
``3892f56``::

   python -m gust characterise --corners typ_1p20V_25C --cells CELL --jobs 1 \
       --build /tmp/bench/CELL

The figures count every ngspice run of the stage, logic, probes, tables and
pin capacitance, as the CPU time of the finished child processes, divided by
the table points and by the side states. These are single runs, a benchmark
and not a timed test. The runs of ``sg13g2_nand3b_1`` and ``sg13g2_a221oi_1``
had the machine to themselves. The other four ran while the 2-worker CI below
held cores 0 and 1.

===================  ===========  ======  ======  ==============  =================
cell                 side states  points  core-s  core-s / point  core-s / state
===================  ===========  ======  ======  ==============  =================
``sg13g2_inv_2``     1            154     9       0.058           8.9
``sg13g2_buf_8``     1            56      9       0.160           9.0
``sg13g2_nand3b_1``  3            462     75      0.163           25.1
``sg13g2_a221oi_1``  21           3234    553     0.171           26.3
``sg13g2_mux2_1``    6            600     201     0.335           33.5
``sg13g2_xnor2_1``   4            528     119     0.225           29.8
all six              36           5034    966     0.192           26.8
===================  ===========  ======  ======  ==============  =================

The plan's budget assumes 0.15 core-s per point and about 100 points per side
state. The cells with many side states need the full 154-point index, and a
point of ``sg13g2_mux2_1`` costs twice the budget's. In ngspice's own account
of one side state of each at ``typ_1p20V_25C``, a transient of
``sg13g2_mux2_1`` took 354 time points against 218 for ``sg13g2_nand3b_1``,
and its netlist is the larger of the two. Device evaluation took 90 to 91 % of
the analysis time in both. Of the 966 core-s, ``sg13g2_a221oi_1`` takes 57 %.


The settled stop
================

Each table transient stops once the input ramp has ended and the output lies
within 1 % of VDD of its final rail. ``python -m gust endings --corners
typ_1p20V_25C --jobs 8`` ran at commit ``f48d2ec`` with the machine to
itself. It measured the first side state of each cell at every point of its
template, uncached, once with each transient running to its window's end and
once with the stop, each cell's two decks one after the other in one worker.
The core-seconds count the ngspice runs of each deck, probe included.

===================  ====================  ======  ===============  ==============  ==============  =========
cell                 side state            points  points that      window          settled         settled /
                                                   differ           (core-s/point)  (core-s/point)  window
===================  ====================  ======  ===============  ==============  ==============  =========
``sg13g2_inv_2``     A                     180     0                0.0589          0.0449          0.76
``sg13g2_buf_8``     A                     90      0                0.1029          0.0883          0.86
``sg13g2_nand3b_1``  A_N, B = C = 1        165     0                0.1799          0.1347          0.75
``sg13g2_a221oi_1``  A1, A2 = 1, others 0  165     0                0.1913          0.1393          0.73
``sg13g2_mux2_1``    A0, A1 = 0, S = 0     110     0                0.3129          0.1874          0.60
``sg13g2_xnor2_1``   A, B = 0              143     0                0.1800          0.1426          0.79
all six                                    853     0                0.1656          0.1199          0.72
===================  ====================  ======  ===============  ==============  ==============  =========

Every written table came out the same to the digit. The stop saves 28 % over
these points. A probe of a stop at the far slew threshold saved 43 % on
inv_2 and 36 % on mux2_1 ("gust architecture", section Cell
characterisation), and the settled stop saves less, because it waits for
the settled rail. ``test_tables_equal_with_and_without_the_stop`` in
``tests/test_endings.py`` holds nine points of each cell's index, its
corners and centre, to the same written digits in every CI run.

In the 8-worker CI run of commit ``f48d2ec`` below, the characterisation of
the ``ci`` set took 2214 core-s for 108 side states and 16386 table points,
0.135 core-s per point, on the wider load axes of ``sg13g2_inv_2`` and
``sg13g2_buf_8``. The same stage took 1783 core-s for 16260 points on the
review host at commit ``f5fb8e9``, a figure of another host. A ``make run``
of the same commit in the work tree, whose cache held the refinement's
probe runs of every side state, took 1548 core-s.


CI time
=======

``bash .ci/run`` ran on fresh clones of commit ``3892f56`` with an empty
``HOME`` and ``CI=true``. The 2-worker run was held to two cores with
``taskset -c 0,1``, so that ``nproc`` and every job count saw two. These are
single runs, a benchmark and not a timed test.

========  ===========  ==============================================
workers   wall time    verdicts
========  ===========  ==============================================
8         590 s        gust SIGNOFF PASS, inversion SIGNOFF PASS
2         1888 s       gust SIGNOFF PASS, inversion SIGNOFF PASS
========  ===========  ==============================================

The table sets the 2-worker run against the plan's budget. Core-minutes are
the CPU time of the stage's ngspice runs as the stage reports it. The wall
times of the signoff runs are the sums of their checks' times.

===============================================  ===================  =============  ===================
step                                             budget, core-min     budget, wall   2 workers, wall
                                                                      on 2 cores
===============================================  ===================  =============  ===================
characterise ``ci`` (108 side states, 15102      27                   14 min         25.3 min
points)                                                                              (50.0 core-min)
characterise ``inversion`` (16 side states,      12                   6 min          3.4 min
2464 points)                                                                         (6.4 core-min)
drive, extract, wires, paths, temperature        8                    4 min          not built
pytest                                           1                    1 min          0.4 min
signoff runs                                     10                   5 min          2.4 min
whole CI                                         58                   30 min         31.5 min
===============================================  ===================  =============  ===================

The 2-worker CI takes 31.5 minutes, within the specification's 60 but over
the 25 minutes that leave the wire, path and temperature stages their share.
Characterising the ``ci`` set takes 25.3 of them. Its 15102 table points cost
0.199 core-s each, where the budget counted about 10800 points at 0.15 s.
With 8 workers the same step took 385.5 s of the 590 s, at 0.187 core-s per
point.


With the drive stage and the wire study, ``bash .ci/run`` ran the same way on
a fresh clone of ``7eabdd7`` with 8 workers and of ``6a27458`` held to two
cores. Both ended in gust SIGNOFF PASS, with all four faults caught, and
inversion SIGNOFF PASS. Between the two commits only the LTRA window
changed, from 1.5 to 1.2 times the ladder's far-end time.

===============================================  ===================  =============  ===================
step                                             budget, core-min     budget, wall   2 workers, wall
                                                                      on 2 cores     at ``6a27458``
===============================================  ===================  =============  ===================
characterise ``ci``                              27                   14 min         21.7 min
                                                                                     (43.3 core-min)
characterise ``inversion``                       12                   6 min          2.5 min
                                                                                     (4.7 core-min)
drive                                            8, with extract,     4 min, with    1.0 min
                                                 wires, paths and     extract,       (1.9 core-min)
                                                 temperature          wires, paths
                                                                      and
                                                                      temperature
wire study, ladder and LTRA                                                          2.5 min
pytest                                           1                    1 min          0.8 min
signoff runs                                     10                   5 min          3.1 min
whole CI                                         58                   30 min         31.9 min
===============================================  ===================  =============  ===================

The 8-worker run at ``7eabdd7`` took 805 s, of which the wire study's LTRA
runs took 3 min 19 s. One 20-section LTRA of a long metal1 line sets that
time on any number of workers, and the shorter window of ``ff85633`` cut
the LTRA runs to 2 min 3 s with 8 workers. The 2-worker CI stays over the
25 minutes that leave the path and temperature stages their share, and within
the specification's 60.

With failed reference runs reported, LTRA's RC form and the probe tests,
``bash .ci/run`` ran on a fresh clone of ``4f24218`` with 8 workers in 422 s
and on a fresh clone of ``b21af6a`` held to two cores in 997 s (16.6 min).
Between the two commits only tests were added. Both ended in gust SIGNOFF
PASS, with all four faults caught, and inversion SIGNOFF PASS. In the 2-core
run, characterising ``ci`` took 650 s at 0.086 core-s per table point. The
characterisation decks are those of ``8e71b6d``, whose 8-worker CI took
695 s on the host of that day, so these times come from a faster host and
do not compare with the tables above.
Of the rest, ``inversion`` took 73 s, drive 31 s, the wire study's ladders
7 s and its LTRA runs 61 s, pytest 59 s and the signoff checks 92 s.

With the path stage and the index that begins at 4 ps, ``bash .ci/run`` ran
on fresh clones of ``dd26712``, with 8 workers in 646 s and held to two cores
with ``taskset -c 0,1`` in 2087 s (34.8 min). Both ended in gust SIGNOFF PASS,
with all six faults caught, and inversion SIGNOFF PASS, and pytest gave 749
passed and 6 expected failures, the listed misses. The 2-core run shared the
machine for its first minutes with ``python -m gust steps`` on the other six
cores. The host is the one of the Paths figures and of the refinement above,
and about half as fast as the host of ``b21af6a``.

===============================================  ==================  ==================
step                                             8 workers, wall     2 workers, wall
                                                                     (core-min)
===============================================  ==================  ==================
pytest                                           91 s                129 s
characterise ``ci`` (108 side states, 16260      271 s               1176 s (39.0)
points)
characterise ``inversion`` (16 side states,      38 s                185 s (5.9)
2640 points)
drive, both sets                                 20 s                63 s (2.0)
paths at the ``ci`` corners, in ``gust run``     17 s                93 s (3.0)
paths at both sets, after ``inversion``          10 s                34 s (1.0)
whole CI                                         646 s               2087 s
===============================================  ==================  ==================

In the 2-core run the path decks cost 3.0 core-minutes at the ``ci`` corners
and 1.0 at the ``inversion`` corners, where the plan's budget allowed 8 for
about 100 decks over seven corners. The second path run repeats the ``ci`` corners from the
cache and times them in OpenSTA again, which costs a few seconds.

With the SDF view, ``bash .ci/run`` ran on a fresh clone of ``b790ee8`` with
8 workers in 891 s, with gust SIGNOFF PASS, all six faults caught, and
inversion SIGNOFF PASS. pytest gave 867 passed and 9 expected failures, the
listed misses. The path stage at the ``ci`` corners, now with the arcs' Rs
and the linear ladders, took 37.2 s and 234 core-s inside ``gust run``, and
the later run at both sets 21.6 s and 114 core-s. This run was not repeated
on two cores.

With the calculators, the report and the temperature stage, ``bash .ci/run``
ran on fresh clones of ``ea88bdc``, with 8 workers in 1092 s and held to two
cores with ``taskset -c 0,1`` in 2598 s (43.3 min), within the
specification's 60 minutes. Both ended in gust SIGNOFF PASS, with all six
faults caught, and inversion SIGNOFF PASS, with ``hot_cold_swapped`` caught.
pytest gave 1037 passed, 9 expected failures, the listed misses, and one
test skipped for want of the build's inversion libraries, which the next
commit removed. The host ran the ``ci`` characterisation at 0.171 core-s per
point, against 0.147 at ``dbb936f``.

===============================================  ==================  ==================
step                                             8 workers, wall     2 workers, wall
                                                                     (core-min)
===============================================  ==================  ==================
pytest                                           195 s               201 s
characterise ``ci``                              373 s               1400 s (46.5)
drive ``ci``                                     19 s                63 s (2.0)
paths at the ``ci`` corners, in ``gust run``     39 s                111 s (3.5)
characterise ``inversion``                       52 s                170 s (5.4)
drive ``inversion``                              7 s                 13 s (0.4)
temperature sweep and sign test                  36 s                120 s (3.8)
paths at both sets, after ``inversion``          23 s                63 s (1.9)
signoff fault checks, both sets                  80 s                133 s
whole CI                                         1092 s              2598 s
===============================================  ==================  ==================

The temperature stage takes 3.8 core-minutes of the plan's 12 for the sweep
and the k factors, and the 2-core CI stays within the 60 minutes with 16.7 to
spare.

With the k factors and the derating tests, ``bash .ci/run`` ran on a fresh
clone of ``82245ad`` with 8 workers in 1015 s, and on a fresh clone of
``966a2b4``, which adds only a report link, a message and a test, held to two
cores with ``taskset -c 0,1`` in 3224 s (53.7 min). Both ended in gust
SIGNOFF PASS, with all six faults caught, and inversion SIGNOFF PASS, with
``hot_cold_swapped`` and ``k_temp_sign`` caught. pytest gave 1109 and 1110
passed and 9 expected failures, the listed misses. The built
``gust_typ_1p20V_25C.lib`` of the 8-worker run held the committed sample's
figures, and its ``k_factors.csv`` was the work tree's. During the 2-core run
four ngspice runs of an LTRA study held cores 4 to 7, and the host
characterised ``ci`` at 0.200 core-s per point, against 0.157 in the
8-worker run, so its times are an upper figure.

===============================================  ==================  ==================
step                                             8 workers, wall     2 workers, wall
                                                                     (core-min)
===============================================  ==================  ==================
pytest                                           215 s               214 s
characterise ``ci``                              331 s               1671 s (54.1)
drive ``ci``                                     17 s                77 s (2.4)
paths at the ``ci`` corners, in ``gust run``     33 s                149 s (4.4)
characterise ``inversion``                       42 s                208 s (6.3)
drive ``inversion``                              6 s                 16 s (0.5)
temperature sweep, sign test, k factors and      80 s                314 s (9.8)
derating
paths at both sets, after ``inversion``          25 s                69 s (2.1)
signoff fault checks, both sets                  72 s                131 s
whole CI                                         1015 s              3224 s
===============================================  ==================  ==================

The temperature stage now takes 9.8 core-minutes of the plan's 12 for the
sweep and the k factors, of which the k factor runs take about 6. The 2-core
CI stayed within the specification's 60 minutes with 6.3 to spare on this
loaded host.

With each cell's load axis as the kit's and the settled stop in the table
decks, ``bash .ci/run`` ran on a fresh clone of ``f48d2ec`` with 8 workers
in 1137 s, with the machine to itself but for a few short test runs, and
on a fresh clone of ``3224561``, which adds only this page's
figures, held to two cores with ``taskset -c 0,1`` in 2761 s (46.0 min).
During the 2-core run, first a refinement at the ``ends`` corners, stopped
after 15 minutes, and then the characterisation of the ``grid`` set held
cores 2 to 7, so its times are an upper figure of this host. Both ended in gust SIGNOFF PASS, with all
six faults caught, and inversion SIGNOFF PASS, with both of its faults
caught. pytest gave 1189 passed and 12 expected failures, the listed misses.

===============================================  ==================  ==================
step                                             8 workers, wall     2 workers, wall
                                                 (core-min)          (core-min)
===============================================  ==================  ==================
pytest                                           280 s               295 s
characterise ``ci`` (108 side states, 16386      290 s (36.9)        1185 s (39.1)
points)
drive ``ci``                                     17 s (1.8)          68 s (2.2)
wire study, ladder and LTRA                      4 s and 102 s       12 s and 169 s
paths at the ``ci`` corners, in ``gust run``     38 s (4.1)          135 s (4.3)
characterise ``inversion`` (16 side states,      41 s (4.4)          162 s (5.1)
2700 points)
drive ``inversion``                              7 s (0.5)           16 s (0.5)
temperature sweep, sign test, k factors and      99 s (8.9)          294 s (9.2)
derating
paths at both sets, after ``inversion``          27 s (2.0)          68 s (2.0)
signoff fault checks, both sets                  92 s                161 s
whole CI                                         1137 s              2761 s
===============================================  ==================  ==================

On that loaded host the 2-core CI passed the budget of 45 minutes by one
minute. With the grid's corner sets and ``make grid`` added, ``bash
.ci/run`` ran again on fresh clones of ``07d8891``, each with the machine to
itself, with 8 workers in 905 s and held to two cores in 2393 s
(39.9 min), within the budget. The CI's stages and tables are those of
``f48d2ec``, and the tests grew by 17. Both ended in gust SIGNOFF PASS, with
all six faults caught, and inversion SIGNOFF PASS, and pytest gave 1206
passed and 12 expected failures.

===============================================  ==================  ==================
step                                             8 workers, wall     2 workers, wall
                                                 (core-min)          (core-min)
===============================================  ==================  ==================
pytest                                           215 s               176 s
characterise ``ci``                              250 s (31.7)        1079 s (35.8)
drive ``ci``                                     19 s (1.8)          66 s (2.1)
wire study, ladder and LTRA                      3 s and 83 s        15 s and 173 s
paths at the ``ci`` corners, in ``gust run``     32 s (3.1)          129 s (4.2)
characterise ``inversion``                       41 s (4.0)          139 s (4.6)
drive ``inversion``                              6 s (0.4)           16 s (0.5)
temperature sweep, sign test, k factors and      75 s (6.9)          259 s (8.2)
derating
paths at both sets, after ``inversion``          18 s (1.4)          58 s (1.8)
signoff fault checks, both sets                  59 s                129 s
whole CI                                         905 s               2393 s
===============================================  ==================  ==================

The two runs of each kind differ by the load that the host carried, and
the quiet ones are the figures of record.

With the template refined at the grid's ends and the last-crossing slew,
``bash .ci/run`` ran on fresh clones of ``3dc62be``, each with the machine
to itself. Both runs were green, with gust SIGNOFF PASS and all six faults
caught, inversion SIGNOFF PASS, and pytest at 1218 passed and 12 expected
failures. The 2-core time passes CI's budget of 45 minutes
(``own:ci:two-core-time``). Characterising ``ci`` costs most of the rise,
because a library of the six cells now holds 7923 table points against 5462.

===============================================  ==================  ==================
step                                             8 workers, wall     2 workers, wall
===============================================  ==================  ==================
pytest                                           284 s               260 s
characterise ``ci``, 23769 points                448 s               1748 s
whole CI                                         1296 s              3039 s (50.7 min)
===============================================  ==================  ==================


The release grid
================

``make grid`` ran with the code of commit ``dc568f7``, on the committed
template of ``57a5593`` and with each slew level timed at its last
crossing. The ends refinement of that template timed the slews of five
cells from their first crossing (see Refinement at the grid's ends), and
its check with the last-crossing slew had not ended when the grid was built
(``own:grid:ends-refinement``). The run used 8 workers, and for the first
33 minutes of the characterisation it shared the machine with that check::

   make grid JOBS=8

It measured 1008 side states at 221844 table points in 4768 s, 30053
core-s for the 25 corners that ran, 0.135 core-s per point. The three
``ci`` corners came from the cache of ``make run``, and the table gives
the core-s of that run for them. ``signoff run signoff/grid.toml`` then
ended in SIGNOFF PASS, with 11504 of 11504 arcs items, 616 of 616 liberty
items, 168 of 168 logic items, 6 of 6 reference items and the kit median
at the kit's six corners within its 25 %.

The table gives each corner's arcs items and, of its delay and slew items,
the one that lies furthest outside ngspice's range, as a share of 5 % of
the range's nearer end or 2 ps, whichever is larger. An item inside its
range counts as 0, and ``between`` marks an item between grid points.
signoff's own rule decided each item. The kit ships tables only at its own
six corners.

=================  ============  ==========  ========  ======================================================  ==========  ===============
corner             arcs items    worst, of   worst     where                                                   kit         core-s
                   passed        the bound   (ps)                                                              median (%)
=================  ============  ==========  ========  ======================================================  ==========  ===============
typ_1p20V_25C      419 of 419    0.298       3.01      inv_2 A-Y delay rise between                            3.46        1067 (make run)
slow_1p08V_125C    407 of 407    0.373       1.53      mux2_1 A0-X when A1&!S slew rise between                3.00        1152 (make run)
fast_1p32V_m40C    407 of 407    0.259       2.64      nand3b_1 B-Y when !A_N&C slew rise between              3.85        1174 (make run)
typ_1p50V_25C      407 of 407    0.313       8.98      a221oi_1 C1-Y slew fall between                         3.67        1273
slow_1p35V_125C    419 of 419    0.313       2.31      buf_8 A-X delay rise between                            2.97        1137
fast_1p65V_m40C    407 of 407    0.262       7.22      a221oi_1 C1-Y when !A1&A2&!B1&B2 delay fall between     3.57        1288
typ_0p90V_m40C     407 of 407    0.800       28.87     a221oi_1 C1-Y delay rise between                        none        1154
typ_0p90V_25C      407 of 407    0.266       7.95      mux2_1 A1-X when A0&S delay fall between                none        1317
typ_0p90V_125C     407 of 407    0.860       11.12     a221oi_1 C1-Y slew fall                                 none        1252
typ_1p00V_m40C     407 of 407    0.395       13.39     a221oi_1 C1-Y slew fall between                         none        1271
typ_1p00V_25C      407 of 407    0.601       24.00     a221oi_1 C1-Y delay rise between                        none        1329
typ_1p00V_125C     419 of 419    0.397       1.23      mux2_1 A1-X when !A0&S slew rise between                none        1272
typ_1p10V_m40C     419 of 419    0.224       0.45      xnor2_1 B-Y when !A slew fall between                   none        1361
typ_1p10V_25C      419 of 419    0.332       1.66      buf_8 A-X slew fall between                             none        1285
typ_1p10V_125C     419 of 419    0.783       19.82     a221oi_1 C1-Y delay rise                                none        1035
typ_1p20V_m40C     419 of 419    0.412       1.27      mux2_1 A1-X when A0&S slew rise between                 none        1116
typ_1p20V_125C     419 of 419    0.224       4.15      nand3b_1 B-Y when !A_N&C slew rise between              none        1115
typ_1p30V_m40C     413 of 413    0.264       1.52      inv_2 A-Y slew rise between                             none        1164
typ_1p30V_25C      413 of 413    0.668       4.93      a221oi_1 C1-Y slew fall between                         none        1141
typ_1p30V_125C     407 of 407    0.389       0.90      inv_2 A-Y slew fall between                             none        971
typ_1p40V_m40C     407 of 407    0.316       2.67      buf_8 A-X delay fall between                            none        1275
typ_1p40V_25C      407 of 407    0.240       1.12      nand3b_1 B-Y slew rise between                          none        1152
typ_1p40V_125C     407 of 407    0.316       15.62     a221oi_1 C1-Y slew rise between                         none        1092
typ_1p50V_m40C     407 of 407    0.505       11.08     a221oi_1 C1-Y delay rise                                none        1130
typ_1p50V_125C     407 of 407    0.414       4.14      xnor2_1 B-Y delay fall between                          none        1011
typ_1p65V_m40C     407 of 407    0.695       19.09     a221oi_1 C1-Y delay rise                                none        1319
typ_1p65V_25C      407 of 407    0.363       2.19      mux2_1 A1-X when A0&S delay rise between                none        1358
typ_1p65V_125C     407 of 407    0.859       13.98     a221oi_1 C1-Y delay rise between                        none        1228
=================  ============  ==========  ========  ======================================================  ==========  ===============

The items nearest the bound are delays and slews of ``sg13g2_a221oi_1`` C1
in its group without ``when``, which signoff holds to the range of C1's
nine side states, at 0.90 V and at the hot end of the grid.

Paths at the release grid
=========================

The grid's drive table, paths and report index ran on the libraries of
The release grid, in the same build, with the code of commit ``ad535e9``::

   python -m gust drive --corners grid --jobs 8
   python -m gust paths --corners grid --jobs 8
   python -m gust report --corners grid

These are the steps that ``make grid`` runs after its sign-off. The drive
table measured 168 cells and corners in 245 s, 963 core-s. The path stage
timed the twelve paths of ``tests/cases/paths.toml`` at all 28 corners,
each from both input edges. OpenSTA's SPEF view met the 10 % bound on all
672 path delays, and the SDF view on all 560 that the list declares gated.
The 112 mapped ones are reported. The SDF wire gate judged 202 wires and edges of
the wire study's gated family and passed, worst +1.766 % (+1.658 ps) on
``heavy_buf_metal1`` falling at ``typ_1p30V_m40C``, and every rule of the
SDF family held at every corner and input edge.

=================  ===========  ==========  ========================  ===========  ==========  ==========================  ==========
corner             SPEF view    worst       worst path, input         SDF view     worst       worst gated path, input     worst
                   within       (%)                                   gated        (%)                                     mapped (%)
=================  ===========  ==========  ========================  ===========  ==========  ==========================  ==========
typ_1p20V_25C      24 of 24     +5.01       chain, fall               20 of 20     +5.59       heavy_inv_metal1, rise      +17.86
slow_1p08V_125C    24 of 24     +4.66       chain, fall               20 of 20     +6.23       heavy_inv_metal1, rise      +20.28
fast_1p32V_m40C    24 of 24     +5.87       chain, fall               20 of 20     +5.87       chain, fall                 +15.04
typ_1p50V_25C      24 of 24     +6.77       short, rise               20 of 20     +6.77       short, rise                 +16.88
slow_1p35V_125C    24 of 24     +5.77       short, rise               20 of 20     +5.92       heavy_inv_metal1, rise      +19.14
fast_1p65V_m40C    24 of 24     +6.84       short, rise               20 of 20     +6.84       short, rise                 +14.21
typ_0p90V_m40C     24 of 24     +4.59       chain, fall               20 of 20     +6.27       heavy_inv_metal1, rise      +20.55
typ_0p90V_25C      24 of 24     +4.58       chain, fall               20 of 20     +6.20       heavy_inv_metal1, rise      +20.31
typ_0p90V_125C     24 of 24     +5.21       chain, fall               20 of 20     +5.77       heavy_inv_metal1, rise      +19.58
typ_1p00V_m40C     24 of 24     +4.80       chain, fall               20 of 20     +5.92       heavy_inv_metal1, rise      +19.47
typ_1p00V_25C      24 of 24     +4.73       chain, fall               20 of 20     +5.78       heavy_inv_metal1, rise      +19.32
typ_1p00V_125C     24 of 24     +5.34       chain, fall               20 of 20     +5.41       heavy_inv_metal1, rise      +18.97
typ_1p10V_m40C     24 of 24     +5.00       chain, fall               20 of 20     +6.00       heavy_inv_metal1, rise      +18.47
typ_1p10V_25C      24 of 24     +4.94       chain, fall               20 of 20     +5.91       heavy_inv_metal1, rise      +18.48
typ_1p10V_125C     24 of 24     +5.32       chain, fall               20 of 20     +5.34       heavy_inv_metal1, rise      +18.41
typ_1p20V_m40C     24 of 24     +5.10       chain, fall               20 of 20     +5.73       heavy_inv_metal1, rise      +17.57
typ_1p20V_125C     24 of 24     +5.46       chain, fall               20 of 20     +5.46       chain, fall                 +18.02
typ_1p30V_m40C     24 of 24     +5.23       chain, fall               20 of 20     +5.53       heavy_inv_metal1, rise      +17.16
typ_1p30V_25C      24 of 24     +5.45       short, rise               20 of 20     +5.54       heavy_inv_metal1, rise      +17.37
typ_1p30V_125C     24 of 24     +5.67       short, rise               20 of 20     +5.67       short, rise                 +17.61
typ_1p40V_m40C     24 of 24     +5.74       short, rise               20 of 20     +5.74       short, rise                 +16.76
typ_1p40V_25C      24 of 24     +6.16       short, rise               20 of 20     +6.16       short, rise                 +17.17
typ_1p40V_125C     24 of 24     +6.35       short, rise               20 of 20     +6.35       short, rise                 +17.27
typ_1p50V_m40C     24 of 24     +6.42       short, rise               20 of 20     +6.42       short, rise                 +16.24
typ_1p50V_125C     24 of 24     +6.85       short, rise               20 of 20     +6.85       short, rise                 +17.11
typ_1p65V_m40C     24 of 24     +7.37       short, rise               20 of 20     +7.37       short, rise                 +16.11
typ_1p65V_25C      24 of 24     +7.61       short, rise               20 of 20     +7.61       short, rise                 +16.44
typ_1p65V_125C     24 of 24     +7.56       short, rise               20 of 20     +7.56       short, rise                 +16.62
=================  ===========  ==========  ========================  ===========  ==========  ==========================  ==========

The sizing refused no wire and no net. The highest near end start was a
z2/c of 0.413, on the 1460 um of metal2 of ``heavy_buf_metal2`` at
``fast_1p65V_m40C``, against the limit of 0.45. The fullest net was the
metal2 wire of ``wire_inv_metal2`` at ``typ_0p90V_m40C``, 501.0 fF against
inv_2's ``max_capacitance`` of 600 fF.

A first run of the path stage, at commit ``9b38a05``, gave the two mapped
buf_8 paths a 100 ps input. It met the bound on every path delay, in 2185
core-s beside the ends refinement's check, and failed one rule of the SDF
family. At ``fast_1p65V_m40C`` for both input edges and at
``typ_1p65V_m40C`` for the falling one, only ``heavy_buf_metal2`` of the
mapped paths carried 30 % of its delay in wires. ``heavy_buf_metal1``
carried 29.5 and 27.5 % at ``fast_1p65V_m40C`` and 29.6 % at
``typ_1p65V_m40C``. At ``fast_1p65V_m40C``, buf_8 behind that input took
53.1 and 56.1 ps of the path's 101.0 and 102.6 ps in ngspice. With a 50 ps
input, as the two ``wire_inv`` paths have, the wire carries 31.2 to 36.8 %
at those two corners. The run of record re-ran only those two
paths' decks, and took 257 core-s.

``make grid JOBS=8`` then ran as one command at commit ``62e438a``, which
holds the code of ``ad535e9``, with every ngspice result of the runs above
in the cache. It took 321 s. signoff again passed 11504 of 11504 arcs
items and ended in SIGNOFF PASS, and the path stage again met the bound on
all 1232 judged path delays, with the SDF wire gate and family passed.

k factors and derating at the release grid
==========================================

``python -m gust temperature --corners grid --jobs 8``, with the code that
commit ``927c155`` holds, ran first on a copy of the grid's build in 792 s,
2004 core-s, sharing the machine with the ends refinement's check and a CI
run. It fitted the k factors of all 28 libraries and ran the three
derating tests of CI, whose 20 signs agree and whose four listed misses
stand as before. ``make grid JOBS=8`` at ``927c155`` then ran in 361 s
with every ngspice result in the cache. Its temperature stage gave the
same figures, with the six misses now listed, and signoff passed 11504 of 11504 arcs items on the libraries
with their factors and ended in SIGNOFF PASS. The path stage again met the
bound on all 1232 judged path delays.

Each of the 24 typical libraries was derated to its grid neighbours, 74
deratings of the eight arcs and edges of inv_2 and nand3b_1 that the sign
test times, 592 in all. ngspice's change exceeded the guard on 534 and the
sign was judged. 528 of them held. The other 58 were judged by size and all
held. The six misses stand on ``signoff/pending`` with their figures, and
the kit's ``fast`` and ``slow`` libraries have no neighbours. The worst
residual is the largest over each library's cell factors.

======================  =============  ============  ============  ========
library                 worst          signs         sizes         misses
                        residual (%)   held          held
======================  =============  ============  ============  ========
typ_1p20V_25C           3.294          24 of 24      8 of 8        0
slow_1p08V_125C         1.776          no neighbour
fast_1p32V_m40C         2.275          no neighbour
typ_1p50V_25C           2.719          30 of 30      2 of 2        0
slow_1p35V_125C         1.754          no neighbour
fast_1p65V_m40C         2.992          no neighbour
typ_0p90V_m40C          4.038          16 of 16      0 of 0        0
typ_0p90V_25C           4.383          24 of 24      0 of 0        0
typ_0p90V_125C          2.692          16 of 16      0 of 0        0
typ_1p00V_m40C          2.483          22 of 22      2 of 2        0
typ_1p00V_25C           3.785          27 of 27      5 of 5        0
typ_1p00V_125C          2.244          21 of 21      3 of 3        0
typ_1p10V_m40C          2.355          20 of 22      2 of 2        2
typ_1p10V_25C           3.505          24 of 26      6 of 6        2
typ_1p10V_125C          1.989          24 of 24      0 of 0        0
typ_1p20V_m40C          2.272          19 of 19      5 of 5        0
typ_1p20V_125C          1.812          21 of 22      2 of 2        1
typ_1p30V_m40C          2.189          21 of 21      3 of 3        0
typ_1p30V_25C           3.109          25 of 25      7 of 7        0
typ_1p30V_125C          1.878          21 of 21      3 of 3        0
typ_1p40V_m40C          2.131          24 of 24      0 of 0        0
typ_1p40V_25C           2.931          27 of 27      5 of 5        0
typ_1p40V_125C          1.958          23 of 23      1 of 1        0
typ_1p50V_m40C          2.326          23 of 24      0 of 0        1
typ_1p50V_125C          1.910          23 of 23      1 of 1        0
typ_1p65V_m40C          2.663          15 of 15      1 of 1        0
typ_1p65V_25C           2.459          22 of 22      2 of 2        0
typ_1p65V_125C          2.057          16 of 16      0 of 0        0
======================  =============  ============  ============  ========

The misses are nand3b_1 B and C at 1.10 V between -40 and 25 C, nand3b_1 B
at 1.20 V from 125 to 25 C, and inv_2 A at 1.50 V from -40 to 25 C. Each is
a sign that differs, and each derated delay lies within 3.1 % of ngspice.
At these voltages the delay is not linear in temperature, and a factor
fitted over -40, 25 and 125 C takes the sign of the far end of the range.
On nand3b_1 B falling at ``typ_1p10V_25C``, the k_temp_cell_fall of
+5.40e-5/K makes OpenSTA 0.8 ps faster at -40 C, where ngspice is 6.2 ps
slower. The cell's 25 C bow there is -2.6 %.

The largest 25 C bow is -4.48 %, on inv_2's fall_transition at 0.90 V.

A second simulation, ``test_neighbour_delay_against_a_hand_deck`` in
``tests/test_neighbours.py``, holds the delay that the derating of
``typ_1p20V_25C`` to 1.10 V takes from the neighbour's own runs, inv_2 A
falling at ``typ_1p10V_25C``, to a hand deck at that point within 1 %.
It gave 81.919 ps against the hand deck's 81.923 ps, where the rising edge
there is 87.047 ps.

Drive resistance
================

``python -m gust drive --corners ci`` wrote ``build/drive/CORNER.csv`` at
commit ``2741eb0``, in 22.8 s with 8 workers and 130 core-s. Each cell is
driven on its first input pin by a 50 ps ramp (20 to 80 %), and each output
edge takes the slowest side state at 50 fF. Rs is in ohm.

===================  =====  ========  ========  ========  ========  ========  ========
cell                 pin    typ rise  typ fall  slow      slow      fast      fast
                                                rise      fall      rise      fall
===================  =====  ========  ========  ========  ========  ========  ========
``sg13g2_inv_2``     A      2015      1613      3156      2684      1335      1143
``sg13g2_buf_8``     A      594       573       925       914       394       384
``sg13g2_nand3b_1``  A_N    4001      8619      6258      14275     2545      5966
``sg13g2_a221oi_1``  A1     12684     6102      19950     10119     7957      4180
``sg13g2_mux2_1``    A0     4063      3586      6365      5878      2598      2386
``sg13g2_xnor2_1``   A      8335      5922      13116     9821      5238      4066
===================  =====  ========  ========  ========  ========  ========  ========

At typ the slowest side states are B1_C1 for pin A_N of ``sg13g2_nand3b_1``,
A21_B11_B20_C10 (rise) and A21_B10_B20_C10 (fall) for pin A1 of
``sg13g2_a221oi_1``, A10_S0 for pin A0 of ``sg13g2_mux2_1``, and B0 (rise)
and B1 (fall) for pin A of ``sg13g2_xnor2_1``. ``test_drive.py`` runs
``sg13g2_inv_2`` at typ into 10 fF and 30 fF and an ideal step through the
measured Rs into the same loads. The t50 differences agreed within 0.5 % on
the rising edge and 1.0 % on the falling edge, against a limit of 10 %, and
the rising and falling Rs differ by 25 %, so an exchanged edge fails.


Wire study
==========

``python -m gust wires --corners ci`` ran the 147 configurations of
``tests/cases/wires/ci.toml`` at commit ``ff85633``, each on the 100-section
ladder and on LTRA. The gate passed in all three classes. The model's
figures are the same as in the runs at ``2741eb0`` and ``7eabdd7``, whose
LTRA windows were longer.

=======  ======  ================  ==============  ================  ===============  ================
class    gated   ladder far end    model, worst    model, median     Elmore, worst    Elmore over
                                   (limit 5 %                        (median)         5 % or 0.1 ps
                                   or 0.1 ps)
=======  ======  ================  ==============  ================  ===============  ================
real     30      4.42 to 55.19 ps  +2.276 %        +0.208 %          +43.71 %         30 of 30
                                                                     (+38.31 %)
double   30      1.43 to 37.41 ps  +1.512 %        +0.206 %          +20.97 %         30 of 30
                                                                     (+19.41 %)
complex  30      1.18 to 20.96 ps  -1.798 %        -0.021 %          -68.70 %         26 of 30
                                                                     (-14.71 %)
=======  ======  ================  ==============  ================  ===============  ================

The worst of each class by its share of the bound was real-18 (+0.219 ps),
double-17 (+0.040 ps) and complex-04 (-0.060 ps). The whole two-pole root
gave the same worst errors within 0.001 %, so on the gated family the
two moments, not the closed form, set the error. LTRA agreed with the ladder
within 0.256 % (real-14, -0.138 ps) on all 90 configurations of the family.

The map was run and not gated.

=============================  =====  ==================  ==================  =================
group                          count  model, worst        whole root, worst   LTRA, worst
=============================  =====  ==================  ==================  =================
beyond the family, double      7      +15.50 %            +15.50 %            -0.022 %
beyond the family, complex     10     +4.46 %             +4.46 %             +0.038 %
real, D under 0.40 b^2         10     +226.1 %            +7.16 %             -0.108 %
long lines, 100 um to 3 mm     30     +70.49 %            +70.48 %            +0.638 %
=============================  =====  ==================  ==================  =================

The real configurations nearer the double pole show the closed form's own
truncation, up to 226 % where the whole root is within 7.2 %. The worst long
line is 571 um of TopMetal1 with a time of flight of 0.36 M1. The LTRA runs
cost most of the study's time, above all the 20-section LTRA of long metal1
lines with G > 0, whose own step control took up to 200 s for one line when
its window ran to 1.5 times the ladder's far-end time. At 1.2 times, the LTRA
runs took 2 min 3 s with 8 workers, against 3 min 19 s in the CI run at
``7eabdd7``.


LTRA on the long metal5 line
----------------------------

The line of ``tests/cases/wires/ci-ltra-kernel.toml`` is 629 um of metal5
with L 0.1 pH/um and G 1e-8 S/um behind 13115.5 ohm into 3.75 fF. Its ladder
crosses at 376.6426 ps. Each deck below is the LTRA deck that
``gust.wires.reference.ltra_deck`` wrote at commit ``8e71b6d`` for a window
of 1.2 times that time, with one change, run once in ngspice-45.

=====================================  ==============================  ==========
change to the deck                     result                          seconds
=====================================  ==============================  ==========
none (20 sections, G at the joints)    Timestep too small at           101.4
                                       322.622 ps
``nosteplimit``                        the same, at 322.622 ps         105.6
``method=trap``                        the same, at 322.622 ps         101.4
``option trytocompact``                no result, stopped              1695
                                       after 1695 s
``truncdontcut``                       the same, at 322.575 ps         2.0
``truncdontcut nosteplimit``           the same, at 322.557 ps         2.5
``truncdontcut nocontrol``             the same, at 322.575 ps         2.2
``truncdontcut lininterp``             the same, at 322.575 ps         2.3
``truncdontcut truncnr``               the same, at 322.575 ps         2.5
``compactrel=1e-3``                    the same, at 322.585 ps         6.4
5 sections instead of 20               the same, at 322.616 ps         62.4
``truncdontcut``, G removed            the same, at 322.575 ps         not timed
``truncdontcut``, largest step 0.2 ps  the same, at 322.575 ps         not timed
``truncdontcut``, window 600 ps        the same, at 322.575 ps         not timed
``truncdontcut``, source rise 1 ps     the same, at 322.583 ps         not timed
``truncdontcut``, L 0.3 pH/um          runs, far end 372.52 ps         1.8
``truncdontcut``, L = 0 (RC form)      runs, far end 376.7125 ps       0.4
=====================================  ==============================  ==========

The time of the collapse does not move with the step, the window, the
sections, G or any step option, and it moves with L. It lies where alpha t =
R t / 2L reaches ln(DBL_MAX) = 709.78, at 322.62 ps for this line, where
LTRA's RLC kernels overflow. ``test_rlc_kernels_overflow_where_alpha_t_passes_the_double_range``
holds the collapse within 0.5 % of that time. gust now runs LTRA's RC form
where alpha t reaches 700 at the end of the window. The ladder without L
crosses at 376.6430 ps, 1.1e-6 later than with it. In
``python -m gust wires --corners ci`` at commit ``487b937`` the line ran in
the RC form at 376.713 ps, 0.019 % after the ladder, in 0.46 s. The other
147 configurations kept their figures, and no reference run failed. The
slowest LTRA runs were long-06 (51.6 s) and long-17 (37.5 s), and the
slowest ladder took 0.33 s.

Probes with other seeds
-----------------------

The generator drew the ``ci`` configurations again with seeds 2, 3, 4 and 5
from the tables of the same build, and the study ran each draw at commit
``55556c4``.

====  ==========================  ==========================  ==========================  ===========================
seed  real, worst                 double, worst               complex, worst              LTRA, worst
====  ==========================  ==========================  ==========================  ===========================
2     +8.191 % (real-19), 1 miss  +1.122 %                    -2.435 %                    -1.451 % (real-20), 2 misses
3     +1.287 %                    +1.087 %                    -2.565 %                    -0.177 %
4     +2.631 %                    +0.963 %                    -2.649 %                    -1.605 % (real-25), 2 misses
5     +1.227 %                    +1.035 %                    -1.595 %                    -0.278 %
====  ==========================  ==========================  ==========================  ===========================

Five configurations that missed are kept in
``tests/cases/wires/probes.toml``, and ``tests/test_wire_probes.py`` holds
each as an expected failure against a ladder that 400 sections reproduce to
seven digits. Their rows on ``signoff/pending`` are
``own:wires:probe:model-flight`` and ``own:wires:probe:ltra-step``.
seed2-real-19 lies in the gated family at a time of flight of 0.084 M1, and
the whole two-pole root misses by the same 8.19 %, so the two moments and
not the closed form set the error. In the four LTRA misses LTRA is early,
and on seed2-real-20 its error falls with LTRA's largest step and its
compaction.

=====================================  ==============  ==========
LTRA deck of seed2-real-20             error           seconds
=====================================  ==============  ==========
as written                             -1.451 %        0.35
a tenth of the largest step            -0.115 %        27.4
``compactrel=1e-5``                    -0.535 %        not timed
``compactrel=1e-6``                    -0.084 %        40.1
``compactrel=1e-7``                    -0.008 %        131.2
``truncdontcut``, ``nosteplimit``,     -1.451 %        0.31 to 0.33
``lininterp``, ``mixedinterp``,                        where timed
``truncnr``, ``method=trap``,
``reltol=1e-4`` or ``1e-5``,
``trtol=1``
=====================================  ==============  ==========

LTRA's settings on lines of high R against Z0
---------------------------------------------

A study ran LTRA on 16 lines at six settings each, to find what sets its
early error and what it costs to converge. The lines are the four LTRA
probes of ``tests/cases/wires/probes.toml``, two configurations of a draw
with seed 20261221 (now in the same file as ``seed20261221-real-21`` and
``seed20261221-real-13``), and ten gated configurations of
``tests/cases/wires/ci.toml`` that span alpha t at the window's end. Each
LTRA deck is the one that ``gust.wires.reference.ltra_deck`` writes at
commit ``5034cab``, with its ``compactrel`` and the largest step of its
``tran`` line changed, run once without the cache. The ladder is the
study's 100-section ladder. The runs shared the host with a 2-core CI run,
four at a time on the other cores, so their seconds are an upper figure.

The quantities below are known before any run. The window ends at 1.2
times the ladder's far-end time, the largest step is the window over 2000,
and a line with G > 0 runs as 20 LTRA sections.

======================  =======  ==========  ====  ========  ========  ==========  ===============
line                    layer    G (S/um)    R/Z0  alpha t   window    steps per   error as
                                                               over      flight      written (%)
                                                               flight
======================  =======  ==========  ====  ========  ========  ==========  ===============
seed2-real-30           metal1   1e-8        1.16  256.5     443.6     4.5         -1.376
seed4-real-25           metal4   1e-10       1.08  111.8     207.4     9.6         -1.605
seed4-real-30           metal1   1e-9        1.16  75.8      131.1     15.3        -1.044
seed2-real-20           metal1   0           1.16  65.1      112.6     17.8        -1.451
seed20261221-real-21    metal1   1e-10       1.16  62.7      108.4     18.4        -1.856
seed20261221-real-13    metal1   1e-8        2.00  52.6      52.6      38.1        -1.442
ci double-19            metal1   0           2.00  60.2      60.1      33.3        -0.165
ci real-30              metal5   1e-8        0.60  48.6      160.7     12.4        -0.024
ci real-26              metal2   1e-9        0.69  46.2      134.4     14.9        -0.121
ci complex-25           metal3   0           1.12  41.1      73.2      27.3        -0.073
ci real-16              metal1   1e-8        1.16  19.7      34.1      58.6        -0.097
ci complex-22           metal5   1e-8        0.60  9.2       30.5      65.6        -0.009
ci double-08            metal2   1e-10       0.38  3.2       16.9      118.4       -0.007
ci real-05              metal5   1e-9        0.23  1.3       11.1      179.9       +0.028
ci real-09              metal6   1e-8        0.03  0.7       42.9      46.6        -0.032
ci complex-15           metal7   1e-9        0.01  0.05      23.1      86.6        +0.000
======================  =======  ==========  ====  ========  ========  ==========  ===============

LTRA's error against the ladder at each setting, in %, with the seconds of
the run:

======================  ===============  ==============  ==============  ===============
line                    as written,      step halved     compactrel      compactrel
                        compactrel 1e-4                  1e-5            1e-6
======================  ===============  ==============  ==============  ===============
seed2-real-30           -1.376 (23 s)    -1.376 (21 s)   -0.216 (280 s)  -0.021 (3580 s)
seed4-real-25           -1.605 (5 s)     -1.605 (4 s)    -0.391 (60 s)   -0.039 (994 s)
seed4-real-30           -1.044 (2 s)     -0.363 (4 s)    -0.164 (26 s)   -0.016 (394 s)
seed2-real-20           -1.451 (1 s)     -0.500 (4 s)    -0.535 (5 s)    -0.084 (91 s)
seed20261221-real-21    -1.856 (1 s)     -0.857 (6 s)    -0.294 (18 s)   -0.029 (272 s)
seed20261221-real-13    -1.442 (1 s)     -0.647 (4 s)    -0.049 (16 s)   -0.048 (61 s)
ci double-19            -0.165 (1 s)     -0.165 (2 s)    -0.129 (6 s)    -0.046 (27 s)
ci real-30              -0.024 (3 s)     -0.031 (4 s)    -0.058 (9 s)    -0.002 (148 s)
ci real-26              -0.121 (2 s)     -0.094 (6 s)    -0.123 (6 s)    -0.004 (102 s)
ci complex-25           -0.073 (1 s)     -0.073 (2 s)    -0.095 (2 s)    -0.015 (38 s)
ci real-16              -0.097 (1 s)     -0.043 (4 s)    -0.049 (2 s)    -0.005 (26 s)
======================  ===============  ==============  ==============  ===============

The five other lines of the committed draw moved by at most 0.007 % at any
setting, and each of their runs took 1 to 5 s. At ``compactrel`` 1e-5 and
1e-6 a halved step moved no far-end time by more than 0.0063 %. Once the
compaction is tightened, LTRA's own step control sets its steps, and the
largest step no longer binds.

Every line whose error as written passes 1 % has R/Z0 of 1.08 or more and
alpha t of 52 or more at the window's end. ``double-19`` of the committed
draw has R/Z0 2.00 and alpha t 60.2 and is early by 0.165 % only, so these
quantities alone do not separate the misses. On the six lines, tightening the
compaction from 1e-5 to 1e-6 moved the far-end time by 0.001 to 0.45 %, so
the convergence that the open issue asks, a move below 0.1 % for a tenfold
compaction, holds at 1e-5 only on ``seed20261221-real-13``. The others need
1e-6 or tighter, at 91 to 3580 s a line, and no run at 1e-7 was made. One
tenfold step is no proof either. On ``double-19`` and ``real-26`` of the
committed draw, 1e-5 moved the far-end time by 0.036 and 0.002 % from the
setting as written, and 1e-6 by 0.119 and 0.117 %. On the
committed draw, ``real-26`` and ``real-30`` alone cost 102 and 148 s at
1e-6, where the study's LTRA runs took 61 s in all in the 2-core CI of
``b21af6a``. No rule for LTRA's settings is set yet, and the six lines stand
as listed misses under ``own:wires:probe:ltra-step``.


Paths
=====

``python -m gust paths --corners ci,inversion --jobs 8`` ran at commit
``b790ee8`` on the build of ``make run``, with the ngspice results of the
same command in the work tree before the commit in the cache. It timed the
twelve paths of ``tests/cases/paths.toml`` at the three ``ci`` corners and
the five paths of inv_2 and nand3b_1 at the four ``inversion`` corners, each
from both input edges, 112 path delays in each view. OpenSTA's SPEF view met
the 10 % bound on all 112. The SDF view met it on all 100 that the list
declares gated, and the 12 mapped ones are reported.

================  =========  ======  ================  ===============  ========================  ======  ===================
corner            view       judged  median error (%)  worst error (%)  worst path, input         mapped  worst mapped (%)
================  =========  ======  ================  ===============  ========================  ======  ===================
typ_1p20V_25C     SPEF       24      +0.76             +5.10            chain, fall               0
typ_1p20V_25C     SDF        20      +2.45             +5.67            heavy_inv_metal1, rise    4       +17.78
slow_1p08V_125C   SPEF       24      +0.30             +4.76            xnor_side, rise           0
slow_1p08V_125C   SDF        20      +2.41             +6.27            heavy_inv_metal1, rise    4       +20.37
fast_1p32V_m40C   SPEF       24      +0.15             +6.02            chain, fall               0
fast_1p32V_m40C   SDF        20      +2.77             +6.02            chain, fall               4       +13.85
typ_0p90V_m40C    SPEF       10      -0.92             +4.61            chain, fall               0
typ_0p90V_m40C    SDF        10      +3.37             +6.23            heavy_inv_metal1, rise    0
typ_0p90V_125C    SPEF       10      -0.03             +5.21            chain, fall               0
typ_0p90V_125C    SDF        10      +3.31             +5.79            heavy_inv_metal1, rise    0
typ_1p65V_m40C    SPEF       10      +1.03             +7.04            short, rise               0
typ_1p65V_m40C    SDF        10      +5.03             +7.04            short, rise               0
typ_1p65V_125C    SPEF       10      -0.44             +7.51            short, rise               0
typ_1p65V_125C    SDF        10      +4.25             +7.51            short, rise               0
================  =========  ======  ================  ===============  ========================  ======  ===================

The SDF view reads slower than the SPEF view on every wired path, because
its wire delays come from a step through a linear Rs, and the real cells'
output rises faster than that step into a wire. The mapped paths, buf_8
behind metal1 and metal2 at Rw/Rs of 2.1 to 2.5, read 11 to 20 % slow.

The wire share is the sum of a path's wire stages over its path delay, both
in ngspice. The stage requires two gated paths of 20 % or more at every
corner and input edge, and at each ``ci`` corner and input edge a gated
path behind buf_8 at Rw/Rs of 0.8 or more and two mapped paths of 30 % or
more. The table gives rise / fall of the input in percent.

================  ==================  =================  =================  =================  ==================  ==================
corner            heavy_inv_metal1    wire_inv_metal1    wire_inv_metal2    edge_buf_metal1    heavy_buf_metal1    heavy_buf_metal2
================  ==================  =================  =================  =================  ==================  ==================
SDF view          gated               gated              gated              gated              mapped              mapped
typ_1p20V_25C     26.2 / 21.3         39.2 / 33.2        40.9 / 34.3        12.6 / 11.7        42.0 / 39.7         46.0 / 43.8
slow_1p08V_125C   30.8 / 25.8         42.2 / 36.9        44.0 / 38.4        18.2 / 17.2        49.3 / 47.4         54.4 / 53.0
fast_1p32V_m40C   23.5 / 19.7         37.9 / 33.7        40.6 / 35.6        8.9 / 8.5          34.9 / 33.5         35.2 / 33.8
typ_0p90V_m40C    29.2 / 24.6         38.8 / 35.0        40.1 / 36.2        not run            not run             not run
typ_0p90V_125C    32.2 / 27.0         43.7 / 38.2        45.0 / 39.2        not run            not run             not run
typ_1p65V_m40C    24.0 / 21.0         39.1 / 35.2        42.0 / 37.3        not run            not run             not run
typ_1p65V_125C    27.8 / 23.7         41.0 / 38.3        43.4 / 40.3        not run            not run             not run
================  ==================  =================  =================  =================  ==================  ==================

Each corner's report, ``build/reports/CORNER/paths.md``, gives every path
by stage in both views, every SDF wire and the budget of each wired path.

Rs of the arcs that drive wires
-------------------------------

The same run measured Rs on each wire's own driving arc, by the drive
stage's method. buf_8 and inv_2 have one arc each, so their values are the
drive table's. a221oi_1 A1 in the side state of ``aoi_mux`` falls with
6082.5 ohm at ``typ_1p20V_25C``. ``test_a221oi_c1_arc_against_its_default_arc``
in ``tests/test_arcs.py`` measured C1 in the side state of ``nand_aoi`` at
3189.5 ohm falling against the default arc's 6101.6 ohm, as probe P1 found.

================  ====================  =============================  ===============  ===============
corner            cell                  pin, side state                Rs rise (ohm)    Rs fall (ohm)
================  ====================  =============================  ===============  ===============
typ_1p20V_25C     ``sg13g2_inv_2``      A                              2015.4           1613.2
typ_1p20V_25C     ``sg13g2_buf_8``      A                              593.5            572.9
typ_1p20V_25C     ``sg13g2_nand3b_1``   A_N, B1_C1                     4001.0           8619.2
typ_1p20V_25C     ``sg13g2_a221oi_1``   A1, A21_B10_B21_C10            12665.6          6082.5
slow_1p08V_125C   ``sg13g2_inv_2``      A                              3156.0           2684.5
slow_1p08V_125C   ``sg13g2_buf_8``      A                              924.7            913.9
fast_1p32V_m40C   ``sg13g2_inv_2``      A                              1335.3           1143.0
fast_1p32V_m40C   ``sg13g2_buf_8``      A                              393.9            383.6
================  ====================  =============================  ===============  ===============

SDF wires against the linear ladder
-----------------------------------

Every SDF wire at every corner and edge also ran as the linear ladder, a step
through its arc's Rs into the 100-section ladder and CT. All 72 wire stages
are in the real class. The model is far less near against the ladder's far
minus near, the premise is that ladder against the real cells' pin-to-pin
time in ngspice, and Elmore is R(C/2 + CT) against the real cells. The table
gives the median and the worst of each, in percent.

================  ======  ============  ==============  ==============  ===============
corner            wires   study family  model           premise         Elmore
================  ======  ============  ==============  ==============  ===============
typ_1p20V_25C     16      8             -0.11 / +2.12   +8.70 / +32.56  +1.71 / +15.37
slow_1p08V_125C   16      12            -0.14 / +1.04   +8.65 / +31.43  +2.14 / +13.07
fast_1p32V_m40C   16      2             -0.15 / +3.47   +7.89 / +32.50  +1.78 / +16.51
typ_0p90V_m40C    6       6             -0.45 / -0.55   +8.20 / +9.64   -4.10 / -4.75
typ_0p90V_125C    6       6             -0.43 / -0.55   +6.56 / +7.84   -5.41 / -5.83
typ_1p65V_m40C    6       0             -0.42 / -0.59   +6.34 / +12.90  -5.20 / -7.26
typ_1p65V_125C    6       0             -0.43 / -0.56   +5.50 / +8.75   -6.15 / -8.31
================  ======  ============  ==============  ==============  ===============

The SDF wire gate judged the 34 wires of the wire study's gated family and
passed, worst +2.119 % (+3.07 ps) on ``heavy_buf_metal1`` falling at
``typ_1p20V_25C``, against 5 % or 0.1 ps. A wire whose time of flight
exceeds a tenth of its own R(C/2 + CT) is reported and not judged. These are
the shorter wires, every wire at ``fast_1p32V_m40C`` but that of
``nand_aoi``, which has no L, and every wire at 1.65 V.

Inside the SDF family the premise is +2.4 to +12.9 % for inv_2 at Rw/Rs of
0.68 to 0.85, and +12.1 to +25.4 % for buf_8 at 0.87 to 0.90. Both lie above
the plan's probe, which put them at +2.7 to +8.4 % and +8.0 to +18.2 %.
Beyond the family, buf_8 at Rw/Rs of 2.1 to 2.5 reads +20.8 to +32.6 %.

The budget of the SDF view closes on every wired path. The sum
(1 - w) e_cell + w (e_premise + e_model) of its measured terms lies within
0.04 % of the SDF view's error, which is OpenSTA's JSON rounding. The gated
paths with the largest SDF error at ``typ_1p20V_25C``:

====================  =====  =====  ============  ===============  =============  ============  ===============
path                  input  w      e_cell (%)    e_premise (%)    e_model (%)    budget (%)    SDF error (%)
====================  =====  =====  ============  ===============  =============  ============  ===============
heavy_inv_metal1      rise   0.262  +4.73         +8.96            -0.62          +5.67         +5.67
wire_inv_metal1       rise   0.392  +1.94         +9.26            -0.66          +4.55         +4.55
wire_inv_metal2       rise   0.409  +1.73         +8.45            -0.60          +4.23         +4.23
edge_buf_metal1       fall   0.117  +0.18         +22.42           -0.96          +2.67         +2.70
====================  =====  =====  ============  ===============  =============  ============  ===============

Unit tests of the SDF
---------------------

``tests/test_sdf.py`` at commit ``b790ee8`` ran the plan's one-wire test, 1 mm
of metal1 with L of 0.3 pH/um behind inv_2 into nand3b_1 C at
``typ_1p20V_25C``, with Rs of 2015.4 and 1613.2 ohm and CT of 3.686 and
3.623 fF. The ladder at 100 and at 400 sections agreed within 0.001 %.

=====  ==================  ==================  =====================
edge   model (ps)          ladder (ps)         model error (%)
=====  ==================  ==================  =====================
rise   33.4665             33.4794             -0.04
fall   33.8361             33.8561             -0.06
=====  ==================  ==================  =====================

Two wires stand as listed misses on ``signoff/pending``.

- ``own:paths:probe:topmetal1-sdf``. 1 mm of TopMetal1 with L of 0.6 pH/um,
  R of 10 ohm and C of 80 fF behind 1 kohm into 5 fF gives 0.132 ps far less
  near against the ladder's 0.375 ps, -64.8 %. Both of its pins climb a
  staircase of one step per round trip. The ladder's own figure follows its
  time step here, 0.86 ps at a step of 0.01 ps in a probe of the same
  100 sections.
- ``own:paths:probe:shielded-near-end``. buf_8 behind 3 mm of metal1 into
  inv_2 at ``typ_1p20V_25C``, Rw/Rs of 3.48 and 3.60, lies in the wire
  study's gated family and beyond the SDF family. Its far less near reads
  +8.24 % rising and +8.94 % falling against the ladder, with the near end
  at 10.5 ps against 25.7 ps. The committed path list held this wire before
  the SDF view and now sizes its mapped buf_8 wires at Rw/Rs of 2.1 to 2.5.

buf_8 behind 3 mm of metal1 at ``fast_1p32V_m40C``, Rw/Rs of 5.24 and 5.38,
starts its near end at z2/c of 0.575 and 0.582, and the writer stops on it
with the reason, as ``test_near_end_that_never_crosses_fails`` checks.

OpenSTA's delay calculators
---------------------------

The same command at commit ``062fb70`` also ran the SPEF view under each of
OpenSTA's other delay calculators, and
``python -m gust report --corners ci,inversion`` gathered them into
``build/reports/index.md``. Its SPEF and SDF views gave the figures of the
first table of this section. OpenSTA 3.1.0 ran every calculator at every
corner with no warning and refused none. The table gives each calculator's
median and worst path error in percent, over every path and input edge of
the corner. Only ``dmp_ceff_elmore`` is gated.

================  =================  =================  ================  ================
corner            dmp_ceff_elmore    dmp_ceff_two_pole  arnoldi           lumped_cap
================  =================  =================  ================  ================
typ_1p20V_25C     +0.76 / +5.10      -1.22 / -9.82      +2.51 / +14.19    -5.35 / -34.13
slow_1p08V_125C   +0.30 / +4.76      -1.53 / -10.99     +2.48 / +15.25    -6.88 / -38.73
fast_1p32V_m40C   +0.15 / +6.02      -0.81 / -7.49      +2.30 / +6.02     -4.45 / -29.24
typ_0p90V_m40C    -0.92 / +4.61      -3.66 / -5.25      +2.47 / +15.95    -15.03 / -18.51
typ_0p90V_125C    -0.03 / +5.21      -2.33 / +5.21      +2.84 / +14.39    -13.93 / -20.14
typ_1p65V_m40C    +1.03 / +7.04      -0.59 / +7.04      +5.69 / +14.73    -10.96 / -19.09
typ_1p65V_125C    -0.44 / +7.51      -1.60 / +7.51      +2.97 / +7.51     -12.58 / -20.56
================  =================  =================  ================  ================

``prima`` and ``ccs_ceff`` gave the delays of ``dmp_ceff_elmore`` at every
path and stage of every corner, as OpenSTA 3.1.0 does without CCS driver
tables. Over the 72 wire stages of all corners, ``dmp_ceff_elmore`` read the
wires -8.66 % in the median and -15.28 % at worst, ``dmp_ceff_two_pole``
-7.14 % and -18.34 %, ``arnoldi`` +8.53 % and +17.57 %, and the SDF view
+6.99 % and +37.07 %. ``lumped_cap`` puts the whole wire into the driver's
load, so every wire stage reads 0 ps and the wires' R is lost. On paths of
cells alone all calculators agree.

The short path at 1.65 V
------------------------

With the path stage of ``dd26712`` and the template of ``5bbd1e2``, whose
first slew was the kit's 18.6 ps, ``short`` missed the bound at
``typ_1p65V_m40C`` by +10.71 % (input rise, 39.75 ps against 35.90 ps) and
+10.24 % (input fall), and came to +9.32 % at ``typ_1p65V_125C`` (input
rise). At ``typ_1p65V_m40C`` its three inv_2 stages read +11.60 %, +21.94 %
and -3.64 % for the rising input. Two causes were found, and one was fixed.

- The second and third stages see input slews of 10.0 and 10.7 ps, below the
  first slew of the tables, which OpenSTA extrapolated (see Index
  templates). With the 4 ps first slew the same run gives +7.04 % and
  +5.66 % at ``typ_1p65V_m40C`` and +7.51 % and +6.27 % at
  ``typ_1p65V_125C``.
- The first stage is driven by the same ramp as the tables, into a real
  inv_2. Hand-written decks of inv_2 behind the path's 20 ps ramp at
  ``typ_1p65V_m40C`` gave 15.92 ps into a lumped 6.96 fF, the library's
  pin capacitance, where the table gives 15.69 ps, and 14.06 ps into the
  real receiver, the time of a lumped 4.75 fF. The receiver's charge over
  its whole swing is not the load that sets the driver's delay. This is
  the receiver-load stage of the plan, ``own:paths:receiver-load``.

A probe of that stage, not built into gust, took each pin's capacitance as
the charge from the start of the swing to its 50 % point over half the
swing, with the decks of the capacitance stage, at the seven CI corners. It
came 0.4 to 10.2 % above the effective load of an inv_2 driver behind a
100 ps ramp for every pin and edge, and brought ``short`` at
``typ_1p65V_m40C`` to +2.30 %. It also brought ``short`` at
``typ_0p90V_m40C`` to -14.25 % and at ``slow_1p08V_125C`` to -10.87 %,
because the slews behind the first stage need the charge of the whole swing.
Its capacitance lay more than a factor of 1.35 below the full-swing charge,
signoff's rough bound, on 40 of the 61 pins and corners. It was therefore
not taken, and the row stays open.


Temperature inversion
=====================

``python -m gust temperature --corners ci --jobs 8`` swept the default arc of
every input pin of the six cells at commit ``ea88bdc``, from direct ngspice
decks at tt with 100 ps into 20 fF, 0.90 to 1.65 V in 50 mV steps, at -40 and
125 C, with a largest step of 2 ps. In the 8-worker CI of that commit the
stage took 36.2 s and 219 core-s. Every one of the 30 arcs and output edges changes
sign once in the range, negative at 0.90 V and positive at 1.65 V. inv_2 and
buf_8 invert between 1.408 and 1.464 V, and the other cells between 1.070
and 1.160 V.

=================  =====  ===================  =====  ===========  ==============  ==============
cell               pin    side state           edge   inversion    at 0.90 V       at 1.65 V
                                                      (V)          (ppm/K)         (ppm/K)
=================  =====  ===================  =====  ===========  ==============  ==============
inv_2              A      none                 rise   1.420        -714.1          +242.7
inv_2              A      none                 fall   1.464        -798.1          +220.6
buf_8              A      none                 rise   1.408        -895.4          +300.4
buf_8              A      none                 fall   1.415        -936.3          +284.4
nand3b_1           A_N    B1_C1                rise   1.159        -694.0          +619.0
nand3b_1           A_N    B1_C1                fall   1.098        -886.4          +943.1
nand3b_1           B      A_N0_C1              rise   1.154        -599.3          +358.2
nand3b_1           B      A_N0_C1              fall   1.100        -911.6          +826.2
nand3b_1           C      A_N0_B1              rise   1.140        -577.7          +363.2
nand3b_1           C      A_N0_B1              fall   1.107        -910.1          +827.0
a221oi_1           A1     A21_B11_B20_C10      rise   1.133        -832.1          +646.8
a221oi_1           A1     A21_B10_B20_C10      fall   1.070        -749.4          +757.3
a221oi_1           A2     A11_B11_B20_C10      rise   1.128        -808.5          +652.9
a221oi_1           A2     A11_B10_B20_C10      fall   1.079        -756.3          +757.9
a221oi_1           B1     A11_A20_B21_C10      rise   1.137        -846.5          +638.7
a221oi_1           B1     A11_A20_B21_C10      fall   1.079        -787.3          +758.4
a221oi_1           B2     A11_A20_B11_C10      rise   1.131        -821.0          +643.2
a221oi_1           B2     A11_A20_B11_C10      fall   1.090        -793.5          +760.0
a221oi_1           C1     A11_A20_B11_B20      rise   1.123        -830.5          +679.7
a221oi_1           C1     A11_A20_B11_B20      fall   1.147        -722.4          +478.7
mux2_1             A0     A10_S0               rise   1.092        -740.0          +702.1
mux2_1             A0     A10_S0               fall   1.160        -961.1          +648.7
mux2_1             A1     A00_S1               rise   1.092        -736.0          +702.0
mux2_1             A1     A00_S1               fall   1.160        -961.3          +648.5
mux2_1             S      A01_A10              rise   1.108        -760.1          +770.6
mux2_1             S      A01_A10              fall   1.134        -829.9          +727.5
xnor2_1            A      B0                   rise   1.148        -761.0          +545.2
xnor2_1            A      B1                   fall   1.098        -823.3          +785.8
xnor2_1            B      A0                   rise   1.129        -763.5          +562.1
xnor2_1            B      A1                   fall   1.103        -827.7          +810.7
=================  =====  ===================  =====  ===========  ==============  ==============

At commit ``dbb936f`` the sweep stepped at the drive stage's 0.5 ps. It put
every inversion voltage within 1.6 mV of this table, and in that commit's
8-worker CI it took 122.2 s and 778 core-s, where the same sweep at 2 ps
took 226 core-s on 8 workers in the work tree.
``test_coefficient_against_a_second_simulation`` in
``tests/test_temperature_sweep.py`` ran inv_2 A at 0.90 V in a deck of its
own at each temperature, stepped at 0.5 ps. Its coefficient, -714.22 ppm/K
rising and -798.23 ppm/K falling, lies within 0.03 % of the sweep's,
-714.06 and -798.06 ppm/K.

The sign test passed at the same commit, 32 of 32 signs, with the corners in
both orders. At 0.90 V every arc of inv_2 and nand3b_1 was faster hot, by
13.5 to 66.9 ps in OpenSTA against 13.4 to 66.7 ps in ngspice. At 1.65 V
every arc was slower hot, by 1.75 to 20.8 ps in OpenSTA against 1.75 to
20.8 ps in ngspice. Both orders gave the same OpenSTA delays. With the
planted fault ``hot_cold_swapped`` applied to a copy of the work tree, the
same command failed on the signs.


k factors and derating
======================

``python -m gust temperature --corners ci,inversion --jobs 8`` fitted the k
factors of the seven libraries with the code of commit ``11adfda``, from the
libraries of an earlier ``make run`` in the work tree. ``make run`` at
commit ``3cf503d`` fitted them again with each pin's slew taken from its
side state of the largest slew, as the group without ``when`` now takes it.
The tables below give each library's own factors from that run, pooled
over all its cells. Only the slew factors of the three ``ci`` libraries
moved, because inv_2 and nand3b_1, the cells of the ``inversion`` set, have
one side state per pin. Each cell's own factors are in
``build/reports/k_factors.csv``. The temperature factors are in ppm/K, and
the voltage factors in 1/V.

==================  ============  ============  ================  ================
library             cell_rise     cell_fall     rise_transition   fall_transition
==================  ============  ============  ================  ================
typ_1p20V_25C       +60.9         +183.6        +671.5            +1022.2
slow_1p08V_125C     -114.6        -33.0         +309.4            +507.7
fast_1p32V_m40C     +187.2        +349.7        +879.7            +1357.4
typ_0p90V_m40C      -586.9        -872.5        -263.4            -617.4
typ_0p90V_125C      -721.0        -862.0        -358.7            -467.9
typ_1p65V_m40C      +427.8        +720.4        +1054.1           +1570.1
typ_1p65V_125C      +360.8        +700.4        +867.1            +1314.3
==================  ============  ============  ================  ================

==================  ============  ============  ================  ================
library             cell_rise     cell_fall     rise_transition   fall_transition
==================  ============  ============  ================  ================
typ_1p20V_25C       -1.381        -1.477        -1.300            -1.526
slow_1p08V_125C     -1.738        -1.859        -1.777            -2.040
fast_1p32V_m40C     -1.133        -1.193        -0.945            -1.065
typ_0p90V_m40C      -2.608        -3.610        -3.300            -4.318
typ_0p90V_125C      -1.898        -2.572        -2.207            -2.856
typ_1p65V_m40C      -0.714        -0.901        -0.439            -0.655
typ_1p65V_125C      -0.585        -0.744        -0.412            -0.562
==================  ============  ============  ================  ================

The temperature factors change sign with the supply as the inversion study
found. They are negative in both 0.90 V libraries and positive in both
1.65 V ones. The RMS residual of the library factors lies between 0.32 and
4.67 %, the largest in ``k_volt_cell_fall`` of ``typ_0p90V_m40C``, where
the delay over 50 mV either side of 0.90 V is far from a straight line.

The three derating tests gave the figures below. The error is OpenSTA's
derated delay against ngspice's at the derated point.

================  =========  =====  =====  ===========  ===========  ===========  ===========  ==========  ===========
library           cell       pin    edge   OpenSTA      OpenSTA      ngspice      ngspice      error (%)   sign
                                           under (ps)   derated      under (ps)   derated
================  =========  =====  =====  ===========  ===========  ===========  ===========  ==========  ===========
typ_0p90V_m40C    inv_2      A      rise   120.80       107.90       120.81       107.37       +0.50       yes
typ_0p90V_m40C    inv_2      A      fall   118.50       103.20       118.53       103.88       -0.66       yes
typ_0p90V_m40C    nand3b_1   A_N    rise   251.50       228.00       251.50       224.26       +1.67       yes
typ_0p90V_m40C    nand3b_1   A_N    fall   489.80       416.90       489.45       422.74       -1.38       yes
typ_0p90V_m40C    nand3b_1   B      rise   193.70       175.60       193.81       175.55       +0.03       yes
typ_0p90V_m40C    nand3b_1   B      fall   450.80       383.60       450.88       387.81       -1.08       yes
typ_0p90V_m40C    nand3b_1   C      rise   198.90       180.30       198.97       180.87       -0.32       yes
typ_0p90V_m40C    nand3b_1   C      fall   464.10       394.90       464.17       399.34       -1.11       yes
typ_1p65V_m40C    inv_2      A      rise   50.81        53.12        51.17        53.26        -0.26       yes
typ_1p65V_m40C    inv_2      A      fall   46.87        48.34        47.19        48.94        -1.22       yes
typ_1p65V_m40C    nand3b_1   A_N    rise   83.07        89.63        83.11        92.06        -2.64       yes
typ_1p65V_m40C    nand3b_1   A_N    fall   123.50       141.70       123.48       144.32       -1.82       yes
typ_1p65V_m40C    nand3b_1   B      rise   79.15        85.40        79.64        84.49        +1.07       yes
typ_1p65V_m40C    nand3b_1   B      fall   113.10       129.80       113.11       129.65       +0.11       yes
typ_1p65V_m40C    nand3b_1   C      rise   81.57        88.02        82.00        87.07        +1.09       yes
typ_1p65V_m40C    nand3b_1   C      fall   112.00       128.60       112.07       128.48       +0.09       yes
slow_1p08V_125C   inv_2      A      rise   100.40       105.10       100.43       104.45       +0.62       yes
slow_1p08V_125C   inv_2      A      fall   94.00        98.11        94.07        98.48        -0.38       yes
slow_1p08V_125C   nand3b_1   A_N    rise   200.10       202.30       200.13       201.61       +0.34       yes
slow_1p08V_125C   nand3b_1   A_N    fall   342.30       340.60       342.30       343.45       -0.83       listed
slow_1p08V_125C   nand3b_1   B      rise   162.00       163.70       162.01       162.61       +0.67       yes
slow_1p08V_125C   nand3b_1   B      fall   309.20       307.60       309.24       310.29       -0.87       listed
slow_1p08V_125C   nand3b_1   C      rise   167.10       169.00       167.21       167.18       +1.09       listed
slow_1p08V_125C   nand3b_1   C      fall   318.80       317.20       318.89       319.87       -0.83       listed
================  =========  =====  =====  ===========  ===========  ===========  ===========  ==========  ===========


All 16 signs of ``typ_0p90V_m40C`` and ``typ_1p65V_m40C`` agree, and the
derated errors there lie between -2.64 and +1.67 %. At ``slow_1p08V_125C``
inv_2 and two of the six nand3b_1 arcs agree. The other four are listed
misses on ``signoff/pending``. There nand3b_1 is near its inversion voltage
of 1.07 to 1.16 V, and its delay is not monotone in temperature. Against
125 C, its falling output is 1.37 to 1.89 % faster at 25 C and 0.31 to
0.34 % slower at -40 C. Its rising output is 1.46 to 2.19 % slower at 25 C,
and between 0.02 % faster and 0.74 % slower at -40 C. A straight line
through the library's point takes its slope from the 25 C point, so
OpenSTA moves the other way by 1.6 to 1.9 ps, where ngspice moves by 0.03
to 1.15 ps. The derated errors stay within 1.1 %.

``test_k_temp_of_inv_2_against_two_direct_runs`` in
``tests/test_kfactors.py`` ran inv_2 A at ``typ_0p90V_m40C`` in a deck of
its own at -40 and 125 C. Its falling output took 118.53 and 103.88 ps, a
relative slope of -748.9 ppm/K, against the fitted ``k_temp_cell_fall`` of
-781.8 ppm/K, 4.4 % apart. The fitted ``k_temp_cell_rise`` is -646.0 ppm/K.


Wire layers
===========

``python -m gust extract`` wrote ``build/wires/layers.csv``, copied to
``wires/layers.csv``, at commit ``c15f3f2``. Each wire is 100 um long at the
layer's minimum width, extracted by Magic 8.3.629 with the kit's
``ihp-sg13g2.magicrc`` in its nominal style.

=======  =========  ==========  ==========  ============  ===========
layer    kit name   width (um)  R (ohm)     R (ohm/um)    C (fF/um)
=======  =========  ==========  ==========  ============  ===========
metal1   Metal1     0.16        68.7505     0.687505      0.0848991
metal2   Metal2     0.20        44.0005     0.440005      0.0733712
metal3   Metal3     0.20        44.0005     0.440005      0.0652282
metal4   Metal4     0.20        44.0005     0.440005      0.0600719
metal5   Metal5     0.20        44.0005     0.440005      0.0565913
metal6   TopMetal1  1.64        1.09806     0.0109806     0.0852565
metal7   TopMetal2  2.00        0.5505      0.005505      0.070063
=======  =========  ==========  ==========  ============  ===========

``tests/test_extract.py`` holds each R within 1 % of the kit's sheet
resistance times length over width (0.110, 0.088, 0.018 and 0.011 ohm per
square, as both the kit's ITF stack and the Magic tech file give them), and
each C within 1 % of the area and perimeter capacitance that the Magic tech
file's extraction rules give for the drawn wire. Magic's netlist carries
0.5 milliohm more than the sheet estimate on every layer, which ext2spice adds
to each resistor it writes. Fringe capacitance is over 90 % of C on every
layer, so the per-unit C of these narrow wires is far from a plate estimate.
The C check therefore shows only that Magic applied the kit's own
coefficients, and is not a field solution.

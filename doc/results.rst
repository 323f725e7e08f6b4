=======
Results
=======

This page gives the figures that gust's runs measured, each with the command
and the commit that made it. All runs were made on one machine with 8 cores
and 23 GiB of memory, with ngspice 45 and the ihp-sg13g2 kit under
``/opt/pdk``.


Index templates
===============

``liberty/template.toml`` holds one index per cell. It was written at commit
``3892f56`` by ``python -m gust refine --corners ci,inversion --jobs 8 --build
/tmp/refine_build``, each cell refined on its own tables at the corners where
it is built. The file records every round. An earlier refinement run, whose
decks differed only in the window lengths and ramp corners, gave the same
indices.

===================  =======  ======  ==========================  ========  ======
cell                 corners  rounds  misses in the first round   index     points
===================  =======  ======  ==========================  ========  ======
``sg13g2_inv_2``     7        5       221                         14 x 11   154
``sg13g2_buf_8``     3        2       3                           8 x 7     56
``sg13g2_nand3b_1``  7        4       345                         14 x 11   154
``sg13g2_a221oi_1``  3        4       1148                        14 x 11   154
``sg13g2_mux2_1``    3        4       296                         10 x 10   100
``sg13g2_xnor2_1``   3        4       191                         12 x 11   132
===================  =======  ======  ==========================  ========  ======

A round counts the grid-cell centres of all tables of the cell that missed
2.5 % or 1 ps. ``sg13g2_a221oi_1`` needs the densest index. Its worst first
miss was 23.31 ps where 3.11 ps is allowed, at ``fast_1p32V_m40C`` for pin C1,
in the second-largest slew interval and the first load interval. Only
``sg13g2_buf_8`` and ``sg13g2_mux2_1`` gained from having an index of their
own.


Step rule
=========

``python -m gust steps --corners ci,inversion --jobs 6`` ran at commit
``b7862b8``. It measured one side state of each cell, its first, at every
point of the cell's template under the edge rule and again with the fixed
step of the faster of the ramp and the output edge, at the corner where the
cell's probed delay at the far end of the index is largest. The table gives
the largest change over every point and all four tables, against 0.5 % or
0.5 ps, whichever is larger.

===================  ====================  ===============  ======  ===================  =========  ==========  =========
cell                 side state            corner           points  largest change       of limit   fixed       edge
                                                                                                    (core-s)    (core-s)
===================  ====================  ===============  ======  ===================  =========  ==========  =========
``sg13g2_inv_2``     A                     typ_0p90V_m40C   154     cell_fall 0.568 ps   0.11       8.9         7.6
``sg13g2_buf_8``     A                     slow_1p08V_125C  56      cell_rise 0.236 ps   0.19       6.6         6.7
``sg13g2_nand3b_1``  A_N, B = C = 1        typ_0p90V_m40C   154     cell_rise 1.603 ps   0.47       52.7        25.8
``sg13g2_a221oi_1``  A1, A2 = 1, others 0  slow_1p08V_125C  154     fall_transition      0.19       51.0        25.1
                                                                    0.105 ps
``sg13g2_mux2_1``    A0, A1 = 0, S = 0     slow_1p08V_125C  100     cell_rise 1.083 ps   0.35       37.1        26.7
``sg13g2_xnor2_1``   A, B = 0              slow_1p08V_125C  132     rise_transition      0.13       44.6        20.4
                                                                    0.151 ps
===================  ====================  ===============  ======  ===================  =========  ==========  =========

No delay or slew moved by more than 0.47 of the limit, so the edge rule is
kept at every point. The CPU times were measured with six runs in parallel.
The edge rule halves the cost of the cells with slow output edges and gains
little on ``sg13g2_inv_2`` and ``sg13g2_buf_8``, whose edges are fast at
every load.


Kit median error
================

signoff's reference check compares every delay and slew table with the
kit's own table of the same cell and corner. These figures come from
``signoff run signoff/gust.toml`` in the 2-worker CI run of commit
``3892f56`` below, over all six cells. ``make run JOBS=8`` at commit
``b7862b8`` gave the same figures. The limit is 25 % for the plain netlist.

================  ================
corner            median error (%)
================  ================
typ_1p20V_25C     3.13
slow_1p08V_125C   2.58
fast_1p32V_m40C   3.44
================  ================

The kit ships no tables at the four corners of the ``inversion`` set, so
signoff compares none there. The same run passed all 1293 arcs items of the
``ci`` set and all 240 of the ``inversion`` set.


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

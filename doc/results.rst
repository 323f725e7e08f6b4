=======
Results
=======

This page gives the figures that gust's runs measured, each with the command
and the commit that made it. All runs were made on one machine with 8 cores
and 23 GiB of memory, with ngspice 45 and the ihp-sg13g2 kit under
``/opt/pdk``.


Index template
==============

``liberty/template.toml`` was written at commit ``fd1c041`` by
``python -m gust refine --corners ci,inversion --jobs 8`` over the three
cells of the ``ci`` set at its three corners and the two cells of the
``inversion`` set at its four. The file itself records the rounds.

=====  ========  ==================  ==========================================
round  index     centre misses       worst miss
=====  ========  ==================  ==========================================
1      7 x 7     569                 inv_2 typ_1p65V_125C cell_fall, 8.07 ps
                                     where 1.09 ps is allowed
2      12 x 8    634                 inv_2 typ_0p90V_125C cell_rise, 21.04 ps
                                     where 8.19 ps is allowed
3      14 x 10   90                  inv_2 typ_0p90V_125C fall_transition,
                                     1.48 ps where 1.00 ps is allowed
4      14 x 11   0
=====  ========  ==================  ==========================================


Kit median error
================

signoff's reference check compares every delay and slew table with the
kit's own table of the same cell and corner. These figures come from
``signoff run signoff/gust.toml`` in ``bash .ci/run`` on a fresh clone of
commit ``9ae741d``. Its limit is 25 % for the plain netlist.

================  ================
corner            median error (%)
================  ================
typ_1p20V_25C     3.43
slow_1p08V_125C   2.86
fast_1p32V_m40C   3.63
================  ================

The kit ships no tables at the four corners of the ``inversion`` set, so
signoff compares none there.


Time per table point
====================

The figure counts every ngspice run of the stage: logic, probes, tables and
pin capacitance, divided by the number of table points. It is the CPU time of
the finished child processes as the stage reports it.

======================================================  =====  ======  ============
command                                                 jobs   points  core-s/point
======================================================  =====  ======  ============
``python -m gust characterise --corners ci``            8      2310    0.222
``python -m gust characterise --corners inversion``     8      2464    0.301
``python -m gust characterise --corners ci``            2      2310    0.248
``python -m gust characterise --corners inversion``     2      2464    0.317
``python -m gust characterise --corners ci``            1      2310    0.250
======================================================  =====  ======  ============

The rows with 8 and 2 jobs come from ``make run`` in the two CI runs below.
The row with 1 job was run alone on one core with ``taskset -c 5`` and
``--build /tmp/bench1``, so it started from an empty cache. It took 578 s
for 15 side states. All three are of commit ``9ae741d``. The plan's budget
assumes 0.2 s per table point on one core, and the measured figure is a
quarter above it. The refined template also holds 154 points where the
budget counted about 80, so characterisation costs about two and a half
times the budget's figure, which the CI times below still absorb.


CI time
=======

``bash .ci/run`` ran on a fresh clone of commit ``9ae741d`` with an empty
``HOME`` and ``CI=true``. The 2-worker run was held to two cores with
``taskset -c 0,1``, so that ``nproc`` and every job count saw two. These are
single runs, a benchmark and not a timed test.

========  ===========  ==============================================
workers   wall time    verdicts
========  ===========  ==============================================
8         262.6 s      gust SIGNOFF OPEN, inversion SIGNOFF PASS
2         771.9 s      gust SIGNOFF OPEN, inversion SIGNOFF PASS
========  ===========  ==============================================

Both runs are well inside the specification's limit of 60 minutes. In both,
gust stays OPEN only on the three cells that are not characterised yet,
which stand on ``signoff/pending``. Every arcs, logic, liberty and reference
item of the built cells passed: 207 arcs items of the ``ci`` set and 240 of
the ``inversion`` set.

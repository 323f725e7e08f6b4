==========
gust guide
==========

This guide tells you how gust is built, how you run it, what it writes and
how its libraries are signed off. The review table of the plan is in
``doc/design_review.rst``, and every measured figure, with the run that made
it, is in ``doc/results.rst``.


Design
======

What gust does
--------------

gust correlates OpenSTA with ngspice on short paths of IHP SG13G2 standard
cells joined by distributed RLCG wires, across supply voltage and temperature.
Every number in a model that it writes comes from its own ngspice runs or its
own Magic extraction. Only the cell characterisation is built so far. It
writes one NLDM Liberty library per corner from ngspice runs of the kit's
plain SPICE netlist, the netlist that signoff simulates.

Stages
------

The flow runs in stages. Each stage reads the results of the one before from
``build/`` and can be run alone.

============  ==================================  ==================================  =========================================  =========
stage         command                             reads                               writes                                     state
============  ==================================  ==================================  =========================================  =========
kit           (library)                           ``$PDK_ROOT/ihp-sg13g2``            corner table, shipped header values        built
characterise  ``python -m gust characterise``     kit SPICE netlist, corner models    ``build/liberty/gust_CORNER.lib``          built
drive         ``python -m gust drive``            kit SPICE netlist                   ``build/drive/CORNER.csv``                 not built
extract       ``python -m gust extract``          Magic tech of the kit               ``build/wires/layers.csv``                 not built
wires         ``python -m gust wires``            layers, drive                       ``build/reports/wires.*``                  not built
paths         ``python -m gust paths``            path list, Liberty, layers, drive   Verilog, SPEF, SDF, path reports           not built
temperature   ``python -m gust temperature``      Liberty at the V/T points           inversion table, k factors, sign test      not built
report        ``python -m gust report``           all of ``build/reports``            ``build/reports/index.md``                 not built
============  ==================================  ==================================  =========================================  =========

Two more commands exist. ``python -m gust refine`` refines the index template
that every library uses (see `Changing the index template`_). ``python -m gust
run`` is meant to run every stage for a corner set, and for now it runs
characterise and then prints which stages are not built. Each part that is
not built stands as a row of ``signoff/pending``.

How a cell is measured
----------------------

gust reads the pins of a cell from the kit's Verilog model and finds its logic
in ngspice. A DC operating point runs for every input vector, and the output
levels give the truth table, which sympy reduces to a Liberty function. The
side states of an input pin are the assignments of the other inputs under
which the output follows that pin. The timing sense of each follows from the
truth table.

The input is a straight ramp whose 20 to 80 % time equals the table's slew,
so the full swing takes slew / 0.6. Delay is measured from 50 % of the input
to 50 % of the output. Slew is measured from 20 % to 80 % on a rising output
and from 80 % to 20 % on a falling one. All of these thresholds are read from
the shipped library header. One transient per table point holds a rising and
then a falling input edge, so it gives both output edges. All points of one
side state run in one ngspice process, which loops over them with
``alterparam`` and ``reset``, so that ngspice starts once per side state.

The half period and time step of each point come from a probe. gust first
simulates the four corners of the index (the smallest and largest slew, each
with the smallest and largest load) and estimates delay and output slew at
every point bilinearly between them. At the end of each half period the
output must lie within 1 % of VDD of its rail, because the next edge would
otherwise start from the wrong level. A probe or side state that fails is run
again at most two times, and each retry widens every window fourfold. Retries
are bounded by this count, never by time.

Every deck sets ``set num_threads=1``. ngspice otherwise starts an OpenMP
thread of its own, and ``OMP_NUM_THREADS`` does not stop it.

Pin capacitance is the charge drawn from the input source over a full swing,
divided by the swing, separately for the rising and the falling edge. It is
measured once per pin, in the pin's first side state.

Each ngspice result is cached under the SHA-256 of its deck text. The title
line of every deck names the kit release, the model file and the ngspice
version, so a new kit or simulator changes every key.


Normal operation
================

Before you start
----------------

You need ngspice on ``PATH`` and the kit under ``$PDK_ROOT/ihp-sg13g2``
(``PDK_ROOT`` defaults to ``/opt/pdk``). gust sets ``PDK=ihp-sg13g2`` for
every ngspice run and copies the kit's ``.spiceinit`` beside every deck, so
the machine's default kit does not matter. ``make setup`` makes a venv under
``build/venv`` that holds the dependencies of ``pyproject.toml`` only. gust
itself is never installed into it. You run it as ``python -m gust`` from the
project's root, so that a copy of the project always runs its own source.

Make targets
------------

=================  ==============================================================
target             what it runs
=================  ==============================================================
``make run``       ``python -m gust run --corners ci``, then
                   ``python -m gust characterise --corners inversion``
``make test``      ``python -m pytest`` over ``tests/``
``make refine``    ``python -m gust refine --corners ci,inversion``
``make clean``     removes ``build/``, the cache included
=================  ==============================================================

``make run`` and ``make refine`` pass ``--jobs $(JOBS)``, which is the number
of cores unless you set it, as in ``make run JOBS=2``.

Characterising
--------------

You characterise a corner set with the command below, in which every option
may be left out. gust reports each step on standard error, with a progress bar
for each batch of jobs. ::

   build/venv/bin/python -m gust characterise --corners ci|inversion|grid \
       --jobs N --cells CELL ... --build FOLDER --template FILE

==============  ===============================================  =========================
option          meaning                                          default
==============  ===============================================  =========================
``--corners``   corner set, ``ci``, ``inversion`` or ``grid``    ``ci``
``--cells``     kit cells to build, by full name                 the set's cells
``--jobs``      worker processes, one ngspice run each           one per core
``--build``     build folder                                     ``build``
``--template``  index template                                   ``liberty/template.toml``
==============  ===============================================  =========================

Outputs
-------

=================================  ===============================================
path                               content
=================================  ===============================================
``build/liberty/gust_CORNER.lib``  the library of one corner
``build/cache/``                   measured values, one JSON file per deck, named
                                   by the SHA-256 of the deck text
``build/runs/worker-PID/``         the run folder of one worker, with its last
                                   deck, log and ``.spiceinit``
``build/failed/KEY/``              ``deck.sp`` and ``deck.log`` of a failed run,
                                   where KEY is the first 16 hex digits of the
                                   deck's SHA-256
``liberty/template.toml``          the committed slew and load index that every
                                   library uses, with the command that wrote it
=================================  ===============================================

A library begins with a comment that names the generator and the command
line. Its header is read from the shipped library of the same process. It
carries the units, the thresholds, ``slew_derate_from_library``,
``nom_process`` and the stand-alone defaults, and no wire-load group or
default that names one. The library then states ``nom_voltage``,
``nom_temperature`` and its own ``operating_conditions`` group, named after
the corner and set in ``default_operating_conditions``.

Each cell holds its area from the kit's LEF and, for every input pin,
``rise_capacitance``, ``fall_capacitance`` and their mean as
``capacitance``. The output pin holds its function and a ``max_capacitance``
equal to the last load index. Each arc from an input pin to the output has one
timing group per side state, with ``when`` and ``sdf_cond``, and a default
group without ``when`` that holds, at each table point, the delay of the
slowest side state together with that state's slew. A pin with no side inputs
has the default group only. No table value is taken from the shipped library.
The libraries hold no power tables and no k factors yet.

Corners
-------

A corner is a process, a supply voltage and a temperature, named in the kit's
pattern, as in ``typ_1p20V_25C``. ``typ``, ``slow`` and ``fast`` select the
sections ``mos_tt``, ``mos_ss`` and ``mos_ff`` of ``cornerMOSlv.lib``.

The ``ci`` set holds the kit's three corners of the 1.2 V class, where the kit
ships tables to compare with. It builds ``sg13g2_inv_2``, ``sg13g2_buf_8`` and
``sg13g2_nand3b_1`` today. ``sg13g2_a221oi_1``, ``sg13g2_mux2_1`` and
``sg13g2_xnor2_1`` are not characterised yet and stand on the pending list as
``gust:liberty:CELL/*/present``.

===============  =======  =======  =====
name             process  VDD (V)  T (C)
===============  =======  =======  =====
typ_1p20V_25C    tt       1.20     25
slow_1p08V_125C  ss       1.08     125
fast_1p32V_m40C  ff       1.32     -40
===============  =======  =======  =====

The ``inversion`` set holds ``sg13g2_inv_2`` and ``sg13g2_nand3b_1`` at four
typical points, below and above the temperature inversion of both cells.

==============  =======  =======  =====
name            process  VDD (V)  T (C)
==============  =======  =======  =====
typ_0p90V_m40C  tt       0.90     -40
typ_0p90V_125C  tt       0.90     125
typ_1p65V_m40C  tt       1.65     -40
typ_1p65V_125C  tt       1.65     125
==============  =======  =======  =====

The ``grid`` set is the release set. It holds the kit's six corners and a
typical grid of VDD 0.90, 1.00, 1.10, 1.20, 1.30, 1.40, 1.50 and 1.65 V at
-40, 25 and 125 C, 28 corners in all. ``--corners grid`` characterises the
built cells at all of them, but the release run around it is not built
(``own:grid:release-set``).

How a run fails
---------------

gust never puts a default or an earlier value in place of a failed
measurement. When ngspice exits with an error, prints an error line or leaves a
measure without a number, the message names the deck and the log, which gust
keeps under ``build/failed/``. The settle check and the checks that every
delay, slew and capacitance is positive and that every logic level is clear
name the cell and the side state, vector or point instead, and keep no deck.
The first failure stops the command once its workers have stopped, and no
library is written.

Libraries of an earlier run stay in ``build/liberty/``, so check the exit
status before you sign off. ``build/failed/`` also keeps failed attempts that
a retry later recovered, so an entry there does not by itself mean that the
command failed.

The cache keeps only runs in which ngspice finished and printed every measure,
and a failed ngspice run never enters it. A run that the settle check rejects
is kept, because ngspice finished it. Its retry has a different deck text and
so a different key.

Sign-off
--------

signoff judges the libraries. The project writes no runner, parser or test
for what signoff checks. After ``make run`` you run::

   signoff run signoff/gust.toml
   signoff run signoff/inversion.toml

The first judges the ``ci`` set and the second the ``inversion`` set, each
against the specification's limits that its configuration includes. signoff
reads each library with OpenSTA and Yosys, checks logic, pins and senses,
simulates delays and slews again on and between grid points, and compares
the median error against the kit's tables. The last line of its output is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands on ``signoff/pending``. It is not a sign-off.
The reports are in ``build/signoff/``.

``signoff/pending`` is the one list of open items. It holds a row for every
cell, corner, fault, stage and study that is not built yet.
``python -m gust pending`` prints it and fails if a row names an accuracy
figure, because a missed accuracy figure may never stand on the list.
``.ci/run`` runs ``make setup``, ``make test``, ``python -m gust pending``,
``make run`` and both signoff runs, in that order.


Special cases
=============

Changing the index template
---------------------------

Every library uses the slew and load index in ``liberty/template.toml``, and
CI characterises on it without refining. ``make refine`` rebuilds it over the
corners of the ``ci`` and ``inversion`` sets, which ``--corners`` takes as
``ci,inversion``. Refinement starts from the kit's 7 by 7 delay template and
simulates every table at the centre of every grid cell and at the midpoints
of the cell's edges. Where the interpolated value at a centre is further from
ngspice than 2.5 % or 1 ps, whichever is larger, the axis whose own edge
midpoints miss more gets a new point. The new load point is a geometric
midpoint in the first load interval and an arithmetic one elsewhere. The check
repeats for at most four rounds of new points.

Refinement overwrites the file named by ``--template`` and writes the command
and a summary of each round into its comments. Characterise again afterwards,
because the libraries in ``build/liberty/`` still use the old index, and
commit the new template. In the release run the same rule is to run
over all corners of the ``grid`` set.

Building some cells only
------------------------

``--cells`` builds only the cells you name, by their full kit name, as in
``--cells sg13g2_inv_2``. A name that is not in the kit fails while the logic
is found, before any table is measured. The libraries then hold only those
cells, and signoff reports the others as missing, so use ``--cells`` while
you work on one cell and not for the libraries you sign off. ``--build``
keeps such a run, with its own cache, apart from the main one.

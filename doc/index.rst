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
own Magic extraction. Seven parts are built so far. The cell
characterisation writes one NLDM Liberty library per corner from ngspice runs
of the kit's plain SPICE netlist, the netlist that signoff simulates. The
drive stage measures the effective drive resistance of each cell. The
extraction gives per-unit wire R and C from Magic. The wire model gives the
moments of a distributed RLCG line and its delay in each pole class, and the
wire study holds that delay against ngspice in each class. The path stage
times a list of short paths in OpenSTA, simulates the same paths with the
whole RLCG wires in ngspice, and compares the two path by path and stage by
stage. OpenSTA times each path in two views. In the SPEF view it computes the
wire delays itself from RC parasitics. In the SDF view the wire model's
delays replace OpenSTA's own wire delays, and the SPEF view also runs under
each of OpenSTA's other delay calculators. The temperature study sweeps every
arc of the six cells over the supply at -40 and 125 C, finds the voltage
where the sign of its temperature coefficient changes, and holds OpenSTA's
hot minus cold to ngspice's sign. The same stage fits the k factors of
every library from direct runs at its own process, voltage and temperature,
writes them into the library, and at the sweep's input slew and load holds
the sign of OpenSTA's derated delay to ngspice's. The report stage gathers
the reports into one index with error histograms.

Stages
------

The flow runs in stages. Each stage reads the results of the one before from
``build/`` and can be run alone.

============  ==================================  ==================================  ===============================================  ==============
stage         command                             reads                               writes                                           state
============  ==================================  ==================================  ===============================================  ==============
kit           (library)                           ``$PDK_ROOT/ihp-sg13g2``            corner table, shipped header values              built
characterise  ``python -m gust characterise``     kit SPICE netlist, corner models    ``build/liberty/gust_CORNER.lib``                built
drive         ``python -m gust drive``            kit SPICE netlist                   ``build/drive/CORNER.csv``                       built
extract       ``python -m gust extract``          Magic tech of the kit               ``build/wires/layers.csv``                       built
wires         ``python -m gust wires``            layers, drive                       ``build/reports/wires.*``                        built
paths         ``python -m gust paths``            path list, Liberty, layers          ``build/paths/CORNER/top.v``, ``top.spef``,      built
                                                                                      ``top.sdf``, ``sta_spef.tcl``, ``sta_sdf.tcl``
                                                                                      and ``PATH.sp``,
                                                                                      ``build/reports/CORNER/paths.md`` and
                                                                                      ``paths.csv``, ``build/reports/paths.md``
temperature   ``python -m gust temperature``      kit SPICE netlist,                  ``build/reports/inversion.md``, ``.csv`` and     built
                                                  ``ci`` and ``inversion``            ``inversion_CELL.png``, ``sign_test.md``,
                                                  libraries                           ``k_factors.md`` and ``.csv``, k factors in
                                                                                      each library
report        ``python -m gust report``           path reports, wire study, drive     ``build/reports/index.md``,                      built
                                                                                      ``build/reports/figures/*.png``
============  ==================================  ==================================  ===============================================  ==============

More commands serve the stages.

====================================  ==========================================================
command                               what it does
====================================  ==========================================================
``python -m gust run``                every built stage for a corner set: characterise, drive,
                                      extract, wires, paths and report, the last two for that
                                      set alone
``python -m gust paths``              times the path list in OpenSTA and ngspice and compares
                                      the two (see `Timing the paths`_)
``python -m gust report``             writes the report index and its histograms
                                      (see `Writing the report`_)
``python -m gust temperature``        sweeps every arc over the supply at two temperatures, runs
                                      the sign test, fits and writes each library's k factors
                                      and runs the derating tests (see `Running the temperature
                                      study`_)
``python -m gust configurations``     writes the wire study's configurations
                                      (see `Generating the wire configurations`_)
``python -m gust map``                maps a small design in Yosys with each written library
                                      (see `Mapping check`_)
``python -m gust refine``             refines each cell's index template
                                      (see `Changing the index template`_)
``python -m gust steps``              compares the step rule with a fixed step
                                      (see `Checking the step rule`_)
``python -m gust pending``            prints the open items
====================================  ==========================================================

Each part that is not built stands as a row of ``signoff/pending``.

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
the shipped library header.

Each slew level is timed at the output's last crossing in its own direction,
and the two must hold the output's 50 % crossing, or the point fails. A fast
input can couple a small bump onto the output before its edge. On
``sg13g2_xnor2_1`` B with A at 1, at 4 ps into 1.05 fF at ``typ_0p90V_m40C``,
the bump reaches 0.182 V, just past the 20 % level of 0.18 V, about 125 ps
before the edge. Timed from its first crossing, the slew was 167.9 ps. The
edge's own slew is 42.7 ps, and a run of the same deck at a fixed 0.05 ps
step gives 42.65 ps.

A delay may be negative. Behind a slow ramp into a light load, a cell whose
switching point lies far from half the supply crosses its output threshold
before its input does. ``sg13g2_a221oi_1`` C1, which pulls down through one
NMOS against a stack of PMOS, is such a cell. gust writes such a delay as it
is, as the kit's own libraries do, and OpenSTA reads it as it is. The deck
therefore also times the output's own edge at its delay threshold, and its
first and last crossing of that threshold in either direction. A point
fails, and voids its table with the deck, the point and the reason named,
where the output crosses before the input ramp starts, where its first
crossing goes the other way, or where it crosses a second time in the
window. A slew must be above zero.

Each input edge runs in a transient of its own, which starts from the DC
operating point of the edge's starting level, as signoff's own runs do. A
falling edge that follows a rising one in the same transient meets inner
nodes of a series stack still charged by the first edge. In the test of
``sg13g2_a221oi_1`` pin A1 at 0.1 ns and 5 fF, the falling input took
143.44 ps from DC and 129.87 ps after an earlier edge.

All points of one side state run in one ngspice process, which loops over
them. Between transients the deck changes the load and the input's corners
with ``alter`` and never calls ``reset``, because a reset parses the kit's
models again and costs about 45 ms.

The window of each transient and its largest time step come from a probe.
gust first simulates the four corners of the index (the smallest and largest
slew, each with the smallest and largest load) and estimates delay and output
slew at every point bilinearly between them. A window spans the input ramp,
1.5 estimated delays (none where the estimate is negative), 3 estimated
output slews and 20 ps. The largest step is
a twentieth of the output edge's estimated slew, never below 0.1 ps. Where
that step is coarser than a twentieth of the input ramp, the ramp is written
as twenty straight segments whose corners are breakpoints. The simulator then
crosses the input as finely as a fixed step would, while a slow output edge
walks with its own larger step.

Each transient stops once the input ramp has ended and the output lies
within 1 % of VDD of its final rail, with ``stop when`` on both, because the
window must be long enough for the table's slowest point and most points
settle far earlier. Every level that a measure needs lies before that stop,
and the output has then crossed its threshold for good, so the refusal of a
second crossing keeps its meaning. The band lies on both sides of the rail,
because a fast input drives the output past its rail before it settles. A
transient that reaches its window's end without stopping fails the point
with the deck and the reason, and no value is read from it. A probe or side
state that fails is run again at most two times, and each retry widens every
window fourfold. Retries are bounded by this count, never by time.

Every deck sets ``set num_threads=1``. ngspice otherwise starts an OpenMP
thread of its own, and ``OMP_NUM_THREADS`` does not stop it.

Pin capacitance is the charge drawn from the input source over a full swing,
divided by the swing, separately for the rising and the falling edge. It is
measured once per pin, in the pin's first side state.

Each ngspice result is cached under the SHA-256 of its deck text. The title
line of every deck names the kit release, the model file and the ngspice
version, so a new kit or simulator changes every key.


How drive resistance is measured
--------------------------------

The drive stage (``python -m gust drive``) gives the effective resistance
Rs of each cell, output edge and corner. The wire study puts it in series
with a wire. The path stage does not read this table, and measures the Rs
of its own arcs by the same method (see `Rs of the driving arcs`_). The
cell is driven on its default arc, the
first input pin to the output, by a ramp whose 20 to 80 % time is 50 ps, as
the tables define slew. It drives 10 fF and then 50 fF, and Rs follows from
the two 50 % times. ::

   Rs = (t50(50 fF) - t50(10 fF)) / (ln 2 x 40 fF)

t50 runs from the input's 50 % to the output's 50 %. Of the pin's side
states, each output edge takes the one whose t50 at 50 fF is the largest,
as Liberty's default timing group holds the largest delay of the states.
Each input edge
runs from its DC operating point, as in the tables. All side states of one
cell at one corner run in one ngspice process, which changes side inputs,
load and ramp in place between transients. The largest step is 0.5 ps, and
the output must settle within 1 % of VDD of its rail by the end of each
window. The source inductance Ls of a cell driver is zero.

``build/drive/CORNER.csv`` holds one row per cell and output edge, with the
side state taken, both t50 values and Rs.

How a wire is extracted
-----------------------

For each routing layer, Magic draws a straight wire of the layer's minimum
width and 100 um length with the kit's ``ihp-sg13g2.magicrc``, labels both
ends as one port, and extracts it with ``extresist``. ext2spice gives the
end-to-end resistance and the total capacitance to substrate, and the
per-unit values are these over 100 um. The minimum widths come from the
width rules of the kit's Magic DRC deck. Both ends carry the same port name,
because Magic 8.3.629 stops with a segmentation fault in ``extresist`` when
one net has two ports of different names.

=========  =============  ==========================================
layer      kit name       width (um)
=========  =============  ==========================================
metal1     Metal1         0.16
metal2     Metal2         0.20, and the same for metal3 to metal5
metal6     TopMetal1      1.64
metal7     TopMetal2      2.00
=========  =============  ==========================================

``build/wires/layers.csv`` holds the table, and ``wires/layers.csv`` is its
committed copy, whose first line names the command. A test compares the two.
L and G per unit length are not given by the kit, and the wire stages sweep
them.

How a wire's delay is modelled
------------------------------

``gust.wires.moments`` builds the line's transfer function from ABCD
parameters in sympy, with the source Rs + sLs in series and the load CT at
the far end. cosh(theta) and sinh(theta)/theta are expanded as series in
theta^2, so each coefficient is a polynomial in the line's R, L, G and C. The
far end is (1/a0) / (1 + b s + c s^2) with b = a1/a0 and c = a2/a0, and it
settles at 1/a0 of the step. The near end shares this denominator, and its
numerator K (1 + z1 s + z2 s^2) matches its own first three terms. Before
any use, the lambdified forms are compared with an mpmath Maclaurin expansion
of the exact transfer function at 20 fixed parameter sets, and the module
refuses to give moments if any coefficient differs by more than 1e-9
relative. It also refuses lines with R G above 4, where the series would
need more terms.

``gust.wires.delay`` picks the pole class from D = b^2 - 4c and gives the
delay of a normalised threshold, vTH a0 at the far end and vTH / K at the
near end.

========  ====================  ===================================================
class     condition             model delay
========  ====================  ===================================================
real      D > 1e-6 b^2          the dominant-pole closed form of the delay paper,
                                section III
double    \|D\| <= 1e-6 b^2     the Lambert-W form of two coincident poles
complex   D < -1e-6 b^2         the damped-sine threshold equation, solved by
                                safeguarded Newton steps inside (0, pi/omega)
========  ====================  ===================================================

Every result carries the Elmore delay b and the root of the whole two-pole
response beside the model delay, both from the same bracketed solver, which
works in time scaled by b and stops when two steps agree to 1e-9 relative or
after 100 steps. A solver that does not converge, and a far end that never
reaches its threshold (vTH a0 of 1 or more), give a reason and no number. The
near end's response starts at z2/c and may dip first, so its delay is the
upward crossing after its first minimum. c below zero, and any negative,
missing or non-finite input, raise an error.

How the wire model is judged
----------------------------

The wire study (``python -m gust wires``) runs the subject's circuit in
ngspice and compares the model with it. A step source drives Rs and Ls in
series, then the line, then CT at the far end. Each time is the 50 % of the
source step at an end, after the step's own 50 %.

The reference is a ladder of 100 pi sections. Each section holds R/100 and
L/100 in series with C/200 and G/200 at each end, so each inner node carries
C/100 and G/100. The same circuit runs again with the line as ngspice's
lossy line (LTRA). LTRA refuses a line with G > 0 unless it is an RG line,
so such a line runs as 20 LTRA sections with G/20 lumped at each inner joint
and G/40 at each end. LTRA's window ends at 1.2 times the ladder's far-end
time, and its history compaction is 1e-4 instead of ngspice's default, which
put a 100 um metal1 line 1.6 % early against the ladder.

LTRA's RLC form builds its kernels from exp(-beta t) and Bessel functions of
alpha t, with alpha = R/2L, and each of these overflows once alpha t passes
ln(DBL_MAX) = 709.78. ngspice then ends the run with "Timestep too small" at
that time, whatever the step, the number of sections or LTRA's step options.
Where alpha t reaches 700 at the end of the window, gust runs LTRA's RC form
of the line with L dropped. The column LTRA form of the report names every
such configuration. On the line where the overflow was found, L moves the
ladder's far end by about 1e-6 of its value.

The configurations are committed in ``tests/cases/wires/ci.toml``. Each is
100 um of one layer of ``wires/layers.csv``, with L per um from 0, 0.1, 0.3,
0.6, 1.0 and 2.0 pH and G per um from 0, 1e-10, 1e-9 and 1e-8 S. Half of
them take Rs from the drive table, the rest draw it from 50 ohm to 2 kohm.
Ls lies between 0 and 1 nH, CT between the smallest pin capacitance of the
six cells and 0.5 pF. Each pole class is filled by solving Ls or CT for a
target D/b^2. Written cases of the set sit beside the generated file as
``tests/cases/wires/ci-NAME.toml``, in the same form, and each begins with a
comment that says where its line came from. The study runs them with the
generated file. ``ci-ltra-kernel.toml`` holds the long metal5 line on which
LTRA's kernels overflowed.

Configurations that a draw with another seed found past their bound are kept
in ``tests/cases/wires/probes.toml``, which the study does not read.
``tests/test_wire_probes.py`` runs each one against its ladder as an expected
failure that names its row on ``signoff/pending``. Once a case meets its
bound the test fails, and you then remove the row and the case's entry.

=====================  =======  ===============================================
group                  count    targets of D/b^2
=====================  =======  ===============================================
real, gated            30       0.40 to 0.98, one in each of 30 equal strata
double, gated          30       -0.5e-6 to 0.5e-6, in 30 strata
complex, gated         30       1 - 1/z^2 for damping z from 0.15 to 0.999, in
                                30 strata of z
beyond                 up to    draws of a class that landed outside the family
                       10 each
near-double            10       real, 1e-5 to 0.40, in log strata
long                   30       100 um to 3 mm, drivers of the drive table,
                                Ls = 0, CT a receiving pin's capacitance
=====================  =======  ===============================================

A configuration lies in the gated family when the line's time of flight
sqrt(L C) is at most 0.1 M1 and, in the real class, D is at least 0.40 b^2.
The study fails when any of these is missed.

==========================================  =====================================
gate                                        bound, whichever is larger
==========================================  =====================================
model against the ladder, far end, in each  5 % or 0.1 ps
pole class of the gated family
LTRA against the ladder, far end, on every  1 % or 0.1 ps
configuration of the gated family
==========================================  =====================================

A model that gives no delay, because its solver did not converge or its far
end never reaches the threshold, misses its class. A class with no
configuration in the family fails too. The configurations beyond the family,
the real ones nearer the double pole and the long lines form the map, which
is run and reported and never gated. Elmore's delay and the root of the
whole two-pole response stand beside the model in every table and are never
gated.

A reference run that fails gives no value, and the study goes on. In the
gated family the configuration misses its class's gate where its ladder
failed and the LTRA gate where its LTRA run failed. In the map it must stand
on ``signoff/pending`` as ``own:wires:map:NAME``, with ngspice's message as
the reason, until it runs. The study fails while a failed map run has no such
row, and while a row names a configuration that ran on both references or one
of the gated family. The report lists every failed run with ngspice's first
error line, and the five slowest runs of each reference with their seconds.
A run from the cache shows the seconds that it took when it ran.

``make run`` runs the study after the extraction. On its own you run it with
``build/venv/bin/python -m gust wires --corners ci --jobs N --build FOLDER``,
which reads the layer and drive tables of that build folder. ``--pending
PATH`` reads another open items list.

How a path is timed
-------------------

The path stage (``python -m gust paths``) times each path of a list in
OpenSTA and simulates the same path in ngspice, with the kit's cells and
each wire as a whole RLCG line. OpenSTA times every path in two views from
the corner's library.

==========  =================================================================
view        wire delays
==========  =================================================================
SPEF        OpenSTA's own delay calculation on the RC parasitics of a SPEF
SDF         the INTERCONNECT delays of an SDF from the wire model, which
            replace OpenSTA's own, with the same SPEF for the cells' loads
==========  =================================================================

Both views are compared with the same ngspice run, for every path, input
edge and corner, path by path and stage by stage. The SPEF view also runs
under each of OpenSTA's other delay calculators, reported and not gated (see
`Other delay calculators`_). One part of the path plan is not built yet.

=============================  ==============================================================
``signoff/pending``            part that is not built
=============================  ==============================================================
``own:paths:receiver-load``    each receiver's effective load at every V/T point
=============================  ==============================================================

Until that part is built, OpenSTA loads a driver with each receiver's pin
capacitance, the charge over a full swing (see `How a cell is measured`_).
The path bound (see `The correlation`_) is shown on paths that end at a
load of 2 fF or more, the lightest of the committed list. A path with a
lighter end load, or a net that ends on receiver pins, as in a netlist of
your own, can read slow beyond it.

The path list
~~~~~~~~~~~~~

A path list is a TOML file of ``[[path]]`` tables. Each path is an input
port, then cells and wires in turn, and a load at the output. A cell stage
names the cell, the input pin that the path enters by and the level of every
other input. Its output is the cell's one output, read from the kit. A wire
stage joins the output of the cell before it to the next cell, or to the
path's output when it comes last. The project's list is
``tests/cases/paths.toml``.

=========================  ==========  =====================================================
key                        in          meaning
=========================  ==========  =====================================================
``name``                   path        lower-case identifier, once in the list, that begins
                                       every name of the path
``note``                   path        what the path is for (optional)
``slew_ns``                path        20 to 80 % slew of the input ramp, in ns
``load_pf``                path        load on the output, in pF. The path bound is shown
                                       down to the committed list's lightest load only (see
                                       `How a path is timed`_)
``sdf``                    path        the SDF view's declaration of a path with wires,
                                       ``gated`` or ``mapped`` (see `The SDF family`_)
``stages``                 path        the cell and wire stages, in path order
``cell``                   cell stage  one of the six cells that gust builds, by full name
``pin``                    cell stage  the input pin that the path enters by
``sides``                  cell stage  table of the other inputs, each at 0 or 1, left out
                                       for a cell with one input
``wire``                   wire stage  layer of the layer table, ``metal1`` to ``metal7``
``length_um``              wire stage  length in um, the same at every corner
``rw_over_rs``             wire stage  the wire's R as a ratio to the smaller of its driving
                                       arc's two Rs, from which the stage sizes the wire at
                                       each corner (see `Sizing the wires`_)
``inductance_ph_per_um``   wire stage  L per um in pH, one of the wire study's values
``conductance_s_per_um``   wire stage  G per um in S, one of the wire study's values
=========================  ==========  =====================================================

``sdf`` takes one word for every corner, or a table of corners. In the
table each corner takes a word, or a table of the input edges ``rise`` and
``fall``, each with its own word. This entry declares a path gated at the
fast corner and, at the typical corner, gated for the rising input and
mapped for the falling one. ::

   sdf = { fast_1p32V_m40C = "gated", typ_1p20V_25C = { rise = "gated", fall = "mapped" } }

The allowed values of L and G are the sweep of the wire study, listed under
`How the wire model is judged`_. The stage reads the whole list before any
run and refuses it, naming the file, the path and the stage, when

- the file is missing or not TOML, holds a key other than ``[[path]]``, or
  holds no path,
- a path or a stage has an unknown key, or a path lacks ``name``,
  ``slew_ns``, ``load_pf`` or ``stages``,
- a name is not a lower-case identifier or appears twice, or a note is not
  a string,
- a slew, load, length or ratio is not a number above zero,
- a stage names both a cell and a wire or neither, the first stage is a
  wire, or two wires follow each other,
- a cell is not one of the six, its pin is not one of its inputs, a side
  input is not one of its other inputs, one of them is left unset, or a
  level is not 0 or 1,
- a layer is not in the layer table, a wire gives both ``length_um`` and
  ``rw_over_rs`` or neither, or it lacks L or G, or gives an L or G outside
  the sweep,
- a path with wires lacks ``sdf``, or a path without wires has it,
- a declaration is neither ``gated`` nor ``mapped``, ``sdf`` is neither a
  word nor a table of corners, or a corner's table does not hold exactly
  ``rise`` and ``fall``,
- a table of declarations holds a key that is not a corner name.

Before any deck runs, the side levels of each cell stage must select one of
the cell's side states, found in ngspice at each corner. A stage under whose
side levels the output does not follow the pin fails with those levels.

The committed list holds twelve paths. Together they use every cell and
every timing sense of the six. The column SDF gives each wired path's
declaration, the same at every corner and input edge.

.. list-table::
   :header-rows: 1
   :widths: 17 42 10 31

   * - name
     - cells and wires
     - SDF
     - purpose
   * - ``chain``
     - inv_2 A, nand3b_1 C (A_N = 0, B = 1), inv_2 A
     - no wire
     - the plan's chain of three cells
   * - ``short``
     - inv_2 A three times, behind a fast input into a light load
     - no wire
     - a short path of small stages, in which each stage's own error is a
       large share of the path
   * - ``heavy_inv_metal1``
     - inv_2 A, metal1 at 0.85 of its Rs, nand3b_1 B (A_N = 0, C = 1),
       inv_2 A
     - gated
     - a heavy wire behind the weak driver, with the chain's cells
   * - ``heavy_buf_metal1``
     - buf_8 A, metal1 at 2.3 times its Rs, inv_2 A
     - mapped
     - a heavy wire behind the strong driver, beyond the SDF family
   * - ``edge_buf_metal1``
     - buf_8 A, metal1 at 0.88 of its Rs, inv_2 A
     - gated
     - the strong driver at the edge of the SDF family
   * - ``heavy_buf_metal2``
     - buf_8 A, metal2 with L = 0.6 pH/um at 2.2 times its Rs, inv_2 A
     - mapped
     - a heavy wire behind the strong driver on metal2, beyond the SDF
       family
   * - ``wire_inv_metal1``
     - inv_2 A, metal1 at 0.85 of its Rs, inv_2 A into 2 fF
     - gated
     - a heavy wire behind the weak driver into a light load
   * - ``wire_inv_metal2``
     - inv_2 A, metal2 with L = 0.6 pH/um at 0.85 of its Rs, inv_2 A into
       2 fF
     - gated
     - a heavy wire behind the weak driver on metal2
   * - ``xnor_side``
     - inv_2 A, xnor2_1 A (B = 1), inv_2 A
     - no wire
     - a side state that is not the pin's slowest, whose output slew
       OpenSTA 3.1.0 would merge with other arcs' (see `The OpenSTA
       scripts`_)
   * - ``aoi_mux``
     - inv_2 A, a221oi_1 A1 (A2 = 1, B1 = 0, B2 = 1, C1 = 0), 300 um of
       metal3, mux2_1 A0 (A1 = 1, S = 0)
     - gated
     - a221oi_1 and mux2_1 each in one of their side states, with a short
       wire
   * - ``mux_select``
     - buf_8 A, mux2_1 S (A0 = 0, A1 = 1), xnor2_1 B (A = 0), inv_2 A
     - no wire
     - the non-unate pins
   * - ``nand_aoi``
     - nand3b_1 A_N (B = 1, C = 1), 500 um of metal1 with G, a221oi_1 C1
       (A1 = 0, A2 = 1, B1 = 1, B2 = 0), buf_8 A
     - gated
     - the positive-unate pin of nand3b_1, and a wire with G

The metal1 wires have L = 0.3 pH/um, except the one of ``nand_aoi``, which
has L = 0. The heavy wires are given by ``rw_over_rs``, so that the one
list holds its family at every corner. Behind inv_2 the wire's Rw is 0.85
of the smaller of the driver's two Rs. Behind buf_8 it is 0.88 of Rs in
``edge_buf_metal1``, and 2.3 and 2.2 times Rs in the two mapped paths,
where the near end still crosses its threshold upward (see `The SDF`_).
The mapped paths take a 50 ps input, as the two ``wire_inv`` paths do.
Behind a 100 ps input, buf_8's own delay left the wire of
``heavy_buf_metal1`` under 30 % of the path at ``fast_1p65V_m40C`` and
``typ_1p65V_m40C``. The wires of ``aoi_mux`` and ``nand_aoi`` have fixed
lengths.

Where a path runs
~~~~~~~~~~~~~~~~~

``--corners`` names corner sets, or single corners, separated by commas. A
path runs at every corner of a named set whose cells include all of the
path's cells, and a corner named alone counts as holding the six cells. The
whole list therefore runs at the ``ci`` and ``grid`` corners, and at the ``inversion``
corners only the paths of inv_2 and nand3b_1, which in the committed list
are ``chain``, ``short``, ``heavy_inv_metal1``, ``wire_inv_metal1`` and
``wire_inv_metal2``. Each of these corners needs its library in
``build/liberty``. The stage stops before any run where a library or the
layer table is missing, or where no path of the list runs at the corners
named. It also stops before any run where a wired path runs at a corner
and input edge that its ``sdf`` does not declare.

Names in the netlist
~~~~~~~~~~~~~~~~~~~~

All paths of a corner share one top module, ``top``, in
``build/paths/CORNER/top.v``. Every name of a path begins with the path's
name, here PATH, and the cells are counted from 1 along the path.

================  ==========================================================
name              what it is
================  ==========================================================
``PATH_in``       the input port
``PATH_uK``       the instance of cell K
``PATH_nK``       the output net of cell K, for every cell but the last
``PATH_out``      the output port, driven by the last cell or its wire
``PATH_uK_PIN``   the input port that holds side input PIN of cell K
================  ==========================================================

A wire stage gives parasitics to the output net of the cell before it. The
ngspice deck writes every name in lower case, and a wire's far end there is
a node of its own, the net's name with ``_far`` added.

The SPEF
~~~~~~~~

``top.spef`` holds every wire of the corner's paths, from the driving pin to
the receiving pin or port, as 20 pi sections of R and C. The ends carry half
a section's shunt, C/40, and each of the 19 inner joints C/20, as in the
wire study's ladder. R and C are the layer table's per-unit values times the
length. The file holds no pin capacitance (``PIN_CAP NONE``), because
OpenSTA takes it from the library. The wire's L and G are left out, so
OpenSTA sees the RC line of the wire, while ngspice simulates the whole RLCG
line, and the comparison therefore includes what L and G do. Time is in ns,
capacitance in pF and resistance in ohm. Where no path of a corner has a
wire, the stage writes no SPEF and OpenSTA reads none.

Rs of the driving arcs
~~~~~~~~~~~~~~~~~~~~~~

Each wire is driven by an arc of the cell before it, the arc from the pin
that the path enters by under the stage's side state, at one corner. The
stage measures the Rs of every such arc for each output edge, by the method of the
drive stage (see `How drive resistance is measured`_) on that one side
state, in one ngspice run per arc. An arc that several paths share runs
once, and every run is cached. The SDF and the placing of each wire stage
in a pole class and in the families take this Rs. The drive table holds
only the default arc, which can be far from the path's own (probe P1 in
``doc/design_review.rst``), so the path stage does not read
``build/drive``.

Sizing the wires
~~~~~~~~~~~~~~~~

A wire given by ``rw_over_rs`` is sized at each corner once the Rs of its
driving arc is measured, and before any path deck runs. Its length is the
ratio times the smaller of the arc's rise and fall Rs, over the layer's R
per um, rounded to the nearest 10 um, half a step up. A wire that would be
shorter than 5 um fails. A wire given by ``length_um`` keeps its length.
The declaration check and the rules of the SDF family then run on the
computed lengths, and the corner's report gives each of them.

The stage then refuses the whole list, naming each path, wire or net and
its corner, when

- a wire's near end starts at z2/c of 0.45 or more for either edge. The
  figure comes from the wire's two moments behind the smaller Rs, with
  Ls = 0, into the receiver's pin capacitance or the path's load. The near
  end's model starts at z2/c of its final value, and from about one half
  it never crosses the driver's threshold upward, so the SDF would have no
  near end. On an RC line into no load, z2/c is R/(R + 4 Rs), which
  reaches 0.45 at Rw of 3.27 Rs.
- a cell's output net holds more than the driver's ``max_capacitance`` in
  the corner's library. The net's total is its wire's C and the larger of
  its receiver's two pin capacitances, or the path's load. Past
  ``max_capacitance`` OpenSTA would time the cell on an extrapolation of
  its tables.

The SDF
~~~~~~~

``top.sdf`` holds one INTERCONNECT for each wire of the corner's paths, from
the driver's output pin to the receiver's input pin, or to the output port
where the wire comes last. Its value for each edge is the far-end model
delay less the near-end model delay (see `How a wire's delay is
modelled`_) of the wire in this circuit.

=============  ==============================================================
part           value
=============  ==============================================================
line           R and C of the layer table, L and G of the list, each per um
               times the length
source         the driving arc's Rs for the wire's edge, with Ls = 0
load           CT, the receiving pin's rise or fall capacitance in the
               corner's library, or ``load_pf`` at the output port
far end        timed at the receiver's input threshold
near end       timed at the driver's output threshold
=============  ==============================================================

The wire's edge is the output edge of its driver. A falling wire is timed on
the rising step at 1 less each threshold, which the linear circuit allows.
The cell's own delay to its output pin is left to OpenSTA, which takes it
from the library and the SPEF load, so no part of the driver's delay is
counted twice.

The file is SDF 3.0, with ``DESIGN "top"``, ``DIVIDER /`` and
``TIMESCALE 1ps``, and one cell, ``top``. Each INTERCONNECT carries a rise
and a fall triple, each with equal min, typ and max, written to at least six
decimals and ten significant digits. The writer stops with an error that
names the net, both pins and the edge when

- the far end comes at or before the near end, which would give an
  INTERCONNECT of zero or less that OpenSTA accepts without a word,
- the near end never crosses its threshold upward, because its response
  starts at z2/c at or above the level, as with buf_8 behind 3 mm of metal1
  at ``fast_1p32V_m40C``,
- a solver does not converge, or the far end never reaches its threshold,
- the near-end fit has c <= 0, or the moments refuse the line.

The stage then reads the written text back and holds every value to its
model within 1e-6 relative. The models of all wires are found before any
path deck runs, so a wire that the writer refuses stops the stage early.
Where no path of a corner has a wire, the stage writes no SDF, and OpenSTA
runs the SPEF view alone.

The OpenSTA scripts
~~~~~~~~~~~~~~~~~~~

``sta_spef.tcl`` times every path of one corner in one OpenSTA run. It reads
the corner's library and ``top.v``, links ``top`` and reads ``top.spef``.
For each path it sets ``set_input_transition`` of ``slew_ns`` on the input
port, ``set_load`` of ``load_pf`` on the output port and
``set_case_analysis`` of each side level on its port. Only the path input
gets a transition, because the side ports hold constants.

Before the first report the script disables two kinds of timing arc in every
cell of a path.

=============================================  =================================================
command                                        what it disables
=============================================  =================================================
``set_disable_timing`` on each side-input pin  every arc from an input that a side level holds
``keep_edge`` on the path pin and the output   every timing edge from the path pin to the output
                                               except the one whose ``when`` holds the side
                                               state's levels, the edge without ``when`` among
                                               them
=============================================  =================================================

``keep_edge`` is a Tcl procedure of gust (``gust/paths/keep_edge.tcl``). A
cell without side inputs keeps its one edge without ``when``. Where no edge,
or more than one, matches the side state, the procedure stops OpenSTA with
an error. Both disables are needed because OpenSTA 3.1.0 merges into a
cell's output slew the slews of arcs that cannot switch: the arcs of pins
that ``set_case_analysis`` holds, and the path pin's arcs of other side
states and of the group without ``when``. The delay comes from the right
group, but the slew, and with it the next stage's delay, would not. With
both kinds disabled, OpenSTA times the circuit that the deck simulates. The
probes behind this rule are given in "gust architecture", section Paths.

For each path, ``report_checks -unconstrained -format json`` runs once from
the rising and once from the falling input edge to the output port, and
writes ``PATH_rise.json`` and ``PATH_fall.json``.

``sta_sdf.tcl`` is the same script with ``read_sdf top.sdf`` after
``read_spef``, and the same constraints and disables. OpenSTA takes the
cells' loads from the SPEF, as in the SPEF view, and the delay of each wire
from its INTERCONNECT. Its reports are ``PATH_rise_sdf.json`` and
``PATH_fall_sdf.json``. After them the script lists every net arc,
annotated or not, into ``annotated.txt``. ::

   report_annotated_delay -net -from_in_ports -to_out_ports -report_annotated \
       -report_unannotated -max_lines 1000 > annotated.txt

OpenSTA counts a net arc as annotated only when the SDF gives it both edges.
The stage fails unless every wire is listed as annotated, no other net arc
is, and both lists hold as many arcs as the totals above them, so that a list
that ``-max_lines`` cut short fails too.

OpenSTA runs as ``sta -no_init -no_splash -exit`` in the corner's folder,
and the output of each view goes to ``sta_spef.log`` or ``sta_sdf.log``. A
line that begins with a warning or an error, or an exit status other than
0, fails the stage. The warnings of ``read_sdf`` count too, such as one on a
pin that the SDF names and the design lacks. A report that does not hold
exactly one path from the input to the output port, or a pin on it without
an arrival and a slew, fails the stage as well.

OpenSTA's JSON gives each arrival and slew to four significant digits. An
arrival between 100 ps and 1 ns is therefore rounded by up to 0.05 ps, and
one above 1 ns by up to 0.5 ps. A stage delay is the difference of two
arrivals, so on a stage of a few ps, such as a short wire, the rounding is
a visible part of its error.

The ngspice deck
~~~~~~~~~~~~~~~~

Each path at each corner is one deck, ``PATH.sp``, from the template
``gust/spice/path.sp``. It holds the kit's cells from its SPICE netlist at
the corner's model section, temperature and VDD. Each wire is the 100-section
RLCG ladder of the wire study, written by the same code. The side inputs are
DC sources at 0 or VDD, and ``load_pf`` loads the output. The input is the
straight ramp of the tables, whose full swing takes ``slew_ns`` / 0.6. Each
input edge runs in its own transient from the DC operating point of its
starting level, as the tables were measured. The deck integrates by Gear's
second-order method, as the wire study does, so that the ladders' own
section resonances are damped.

At every point of the path (the input, each cell's output and each wire's
far end) the deck measures the 50 % time after the input's 50 % and the
20 to 80 % slew, at the thresholds of the tables. The edge at each point
follows the timing sense of each cell's side state. As in the table decks,
each slew level is timed at its last crossing in the point's direction, so
that a bump coupled onto the point before its edge cannot start its slew
(see `How a cell is measured`_). At the end of its window every point must
lie within 1 % of VDD of its rail. The run fails where a point crosses its
50 % level more than once, or before the input ramp starts, or where its
slew is not above zero or does not hold that crossing.

A probe run sizes each edge's window. It runs both edges over the ramp and
a settling time of 10 ns, which below 1.2 V grows by (1.2 V / VDD)^2, with
a largest step of 2 ps. Each edge's window then spans the full ramp, 1.5
times the latest crossing of the probe, 3 times its largest slew and 50 ps.
Its largest step is a twentieth of the fastest edge on the path, the input
ramp's full swing or the quickest slew at any point, and never below 0.1 ps.
A sized run that fails runs again with every window four times longer, and
a probe that fails with its settling time four times longer, each at most
twice.

One ngspice process runs both edges of one path at one corner, and
``--jobs`` workers share the decks. The result is cached under the SHA-256
of the deck text, as every run is.

The correlation
~~~~~~~~~~~~~~~

In each view the path delay is OpenSTA's arrival at the output port less its
arrival at the input, against ngspice's 50 % time at the output. The path
bound is 10 %. The error (OpenSTA - ngspice) / ngspice of every judged path
delay must lie within it either way.

======  =====================================  ================================
view    judged at each corner and input edge   reported and not judged
======  =====================================  ================================
SPEF    every path
SDF     the paths declared gated               the paths declared mapped
======  =====================================  ================================

Each declaration must match the path's wires (see `The SDF family`_), so
the SDF view is judged exactly on the paths whose wires all lie in the SDF
family.

Each stage is compared as well, a cell from its input pin to its output pin
and a wire from the driving pin to the receiving pin or port, in delay and in
slew. Stage errors are reported and collected by class, and no stage's error
against ngspice is gated on its own.

- A cell stage's arc class is the timing sense of the pin's default group
  (``positive_unate``, ``negative_unate`` or ``non_unate``) with the
  stage's output edge.
- A wire stage's pole class is that of the circuit of its INTERCONNECT (see
  `The SDF`_), the wire behind the driving arc's Rs, with Ls = 0, into CT.

A path's wire share is the sum of its wire stages' ngspice delays over its
ngspice path delay.

The linear ladder and the SDF wire gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model treats the driver as a step behind a linear resistance. A CMOS
driver acts as one only while the wire looks like a lumped load to it. Once
the wire's own resistance Rw is comparable with Rs, the wire shields its far
capacitance, the driver's output rises fast to its threshold and then
slowly, and the model's far less near overstates the pin-to-pin time. The
stage keeps this error apart from the model's own. Every SDF wire, at every
corner and edge, also runs as the wire study's reference circuit, a step
through the arc's Rs, with Ls = 0, into the wire's 100-section ladder and
CT, each end timed at 50 % of the step. Its far end less its near end is the
linear ladder's pin-to-pin time.

=================================  ======================================  ===========================
comparison                         what it shows                           use
=================================  ======================================  ===========================
model against the linear ladder    the model's own error                   the SDF wire gate
linear ladder against ngspice      the driver's departure from the         reported by Rw/Rs, never
with the real cells                model's premise                         gated
Elmore difference R(C/2 + CT)      the Elmore baseline                     reported beside both
against ngspice
=================================  ======================================  ===========================

The SDF wire gate judges the wires of the gated family, placed by the wire
study's rule with one change. A wire's time of flight is held to 0.1 of its
own R(C/2 + CT), not of the stage's M1, which includes the driver. On these
wires the gate holds the model's far less near to the linear ladder's within
the wire study's model bound (see `How the wire model is judged`_), in each
pole class over all corners of the run. The other wires are reported. A pole
class without a judged wire is not judged, and a run without any judged wire
fails the gate.

The SDF family
~~~~~~~~~~~~~~

A wire lies in the SDF family at a corner and edge where its Rw is at most
the Rs of its driving arc for that corner and edge. This is the usual
condition for treating a driver as a resistance behind its load. A path is
gated at a corner and input edge where all its wires lie in the family, and
mapped otherwise. A path without wires is gated. Beyond the family the
SDF view would judge the delay paper's premise of a linear driver rather
than gust's model (probe P7 in ``doc/design_review.rst``), so the view is
judged inside it only.

Because Rs changes with corner and edge, a path may lie on either side, and
the list declares each wired path gated or mapped with the key ``sdf``. At
every corner and input edge where a path runs, the stage computes its
membership from the measured Rs, and a declaration that differs fails in
either direction. A path declared gated with a wire beyond the family fails,
and so does a path declared mapped whose wires all lie in it. A path that
misses the bound is fixed at its cause, never by a change of its
declaration.

The gate and the map each need heavy wires. The run fails at a corner and
input edge that breaks one of these rules. A full corner is one where every
path of the list runs, such as the ``ci`` and ``grid`` corners.

========================  ======================================================================
corners                   rule at each corner and input edge
========================  ======================================================================
every corner of the run   at least 2 gated paths carry 20 % or more of their ngspice delay in
                          wires
each full corner          at least 1 gated path has a buf_8 driver whose wire has Rw at least
                          0.8 of its Rs
each full corner          at least 2 mapped paths carry 30 % or more of their ngspice delay in
                          wires
each full corner          at least 2 paths, gated or mapped, carry 30 % or more of their ngspice
                          delay in wires
========================  ======================================================================

The ``inversion`` corners need only the first rule, because buf_8 is not
built there. The second rule puts the strongest driver at the edge of the
family, where the premise costs the most. The last rule is the earlier rule
of the SPEF view, and it still stands.

The SDF budget
~~~~~~~~~~~~~~

The SDF view's error on a wired path splits into the errors of its parts. ::

   (1 - w) e_cell + w (e_premise + e_model)

==========  ===================================================================
term        what it is, for one path and input edge
==========  ===================================================================
w           the path's wire share
e_cell      the cell stages' summed delay in the SDF view against their summed
            ngspice delay, in %
e_premise   the linear ladders' summed far less near less the wire stages'
            summed ngspice delay, over that ngspice delay, in %
e_model     the models' summed far less near less the linear ladders', over the
            wire stages' summed ngspice delay, in %
==========  ===================================================================

Both wire terms are taken over the wire stages' ngspice delay, so the sum is
the SDF view's path error exactly where OpenSTA's wire delay is the SDF
value. The report gives the sum beside the SDF view's own error, so a wire
delay that OpenSTA did not take from the SDF shows as a difference beyond
the rounding of its arrivals. A path without wires has no budget.

When the stage fails
~~~~~~~~~~~~~~~~~~~~

The stage stops at once with one line that begins with ``FAIL:`` when an
input is missing or refused, the sizing refuses a wire or a net (see
`Sizing the wires`_), an ngspice run fails, the SDF writer refuses a
wire, the written SDF does not read back to its models, OpenSTA warns or
fails, or OpenSTA's annotation list does not match the wires. Such a stop
comes before the correlation of the corner, and the summary report is not
written.

Otherwise the stage writes every report first. It then prints a line that
begins with ``FAIL:`` for each of the following, and exits with status 1.

- a judged path delay beyond the bound, with its view
- a pole class of the SDF wire gate that missed, or the gate without a
  judged wire
- a path, corner and input edge whose declaration differs from its computed
  membership
- a corner and input edge that breaks a rule of the SDF family

With none of these it prints how many path delays were judged and lie within
the bound, and how many were mapped. The figures of the last run are in
``doc/results.rst``.

Other delay calculators
~~~~~~~~~~~~~~~~~~~~~~~

OpenSTA's default delay calculator, ``dmp_ceff_elmore``, is the one that the
path bound judges. The stage runs the SPEF view again under each of the
others, set by ``set_delay_calculator`` before the first report, so that
you can see how far each is from ngspice on these wires.

======================  =====================================================================
calculator              what the report says of it
======================  =====================================================================
``dmp_ceff_two_pole``   its own delays
``arnoldi``             its own delays
``prima``               OpenSTA 3.1.0 runs it as ``dmp_ceff_elmore`` without CCS driver
                        tables and a ``voltage_map``, and says so only in its debug output
``ccs_ceff``            the same as ``prima``
``lumped_cap``          its own delays, with every wire as one lumped capacitance
======================  =====================================================================

Each calculator has a script of its own, ``sta_spef_CALCULATOR.tcl``, with
the SPEF view's constraints and disables, and writes
``PATH_EDGE_spef_CALCULATOR.json``. Its figures are taken from
``report_checks`` only, because ``report_dcalc`` under ``ccs_ceff`` ends sta
with a segmentation fault in 3.1.0. A calculator's run never fails the
stage. Where OpenSTA prints an error or exits with a status other than 0,
the calculator is recorded as refused, with OpenSTA's line, and has no
figures. Where it prints a warning, its figures are reported with the
warning beside them. The report also says where a calculator gave the
default's delay at every path and stage.

What the stage writes
~~~~~~~~~~~~~~~~~~~~~

===========================================  ======================================================
path                                         content
===========================================  ======================================================
``build/paths/CORNER/top.v``                 The corner's paths in one structural Verilog module.
``build/paths/CORNER/top.spef``              The wires of the corner's paths as RC pi sections.
``build/paths/CORNER/top.sdf``               The INTERCONNECT delays of the corner's wires.
``build/paths/CORNER/sta_spef.tcl``          The OpenSTA script of the SPEF view.
``build/paths/CORNER/sta_sdf.tcl``           The OpenSTA script of the SDF view.
``build/paths/CORNER/sta_spef.log``,         OpenSTA's output in each view.
``sta_sdf.log``
``build/paths/CORNER/PATH_EDGE.json``        OpenSTA's report of one path and input edge in the
                                             SPEF view.
``build/paths/CORNER/PATH_EDGE_sdf.json``    The same in the SDF view.
``build/paths/CORNER/annotated.txt``         OpenSTA's list of the annotated and unannotated net
                                             arcs in the SDF view.
``build/paths/CORNER/sta_spef_CALC.tcl``,    The script, output and reports of the SPEF view under
``sta_spef_CALC.log``,                       the delay calculator CALC.
``PATH_EDGE_spef_CALC.json``
``build/paths/CORNER/PATH.sp``               The ngspice deck of one path, with its sized windows.
``build/reports/CORNER/paths.md``            The corner's report, with the sections below.
``build/reports/CORNER/paths.csv``           One row for each view, path and input edge, followed
                                             by one row for each of its stages, with every figure
                                             of the report, the wire share, the declaration, the
                                             gated family and the delay calculator.
``build/reports/CORNER/calculators.csv``     One row for each other delay calculator, with
                                             OpenSTA's refusal, if any, and its warnings.
``build/reports/paths.md``                   The summary of all corners, with the sections below.
===========================================  ======================================================

The corner's report holds these sections in this order.

=================================  ====================================================================
section                            content
=================================  ====================================================================
(first table)                      each path and input edge with its declaration, its ngspice delay,
                                   the delay, error and verdict of each view, and its wire share,
                                   then the count within the bound of each view and of mapped paths
SDF budget                         the terms of the budget of each wired path and its SDF view error
Rs of the arcs                     Rs of each arc that drives a wire, for both output edges
wire lengths                       each wire with its ratio or given length, the smaller Rs, its length,
                                   Rw, Rw/Rs and its near end's z2/c for each edge
net loads                          each cell's output net with its total capacitance against its
                                   driver's ``max_capacitance``
SDF wires                          each wire stage and edge with its Rw/Rs, pole class and gated
                                   family, the model and the linear ladder, the model's error and
                                   its far end's, the Elmore difference, ngspice, the premise's and
                                   Elmore's errors, and the stage's error in both views
SDF family                         each wired path and input edge, declared and computed, with the
                                   Rw/Rs of its wires and its wire share
stages by class                    for each view, the cell stages by arc class and the wire stages by
                                   pole class, each class with its count, median and worst error and
                                   its worst stage
model, premise and Elmore          for each pole class, the median and worst of the three wire errors
delay calculators                  each calculator with what OpenSTA said, its median and worst path
                                   error and a note, then each path's error and each wire stage's
                                   error under every calculator, beside the SDF view's
stages                             each path, input edge and view stage by stage, with delays, slews
                                   and errors
=================================  ====================================================================

The summary opens with a table of each corner and view, with its number of
judged path delays, how many lie within the bound, the median and worst
error, the worst path, the number of mapped path delays and the worst of
them, and a count over all corners. The median and worst path error of each
delay calculator at each corner follow, with a note on the rows of
``prima`` and ``ccs_ceff`` that OpenSTA runs them as ``dmp_ceff_elmore``.
The index of ``python -m gust report`` carries the same note on their rows.
Then come the verdict of each class of the SDF wire gate, then the model, premise and Elmore table, the SDF family and
the cell and wire class tables, each over all corners.

Each report begins with the command that wrote it, and each corner's report
also names its library, path list and layer table.

How the temperature study works
-------------------------------

The temperature stage (``python -m gust temperature``) runs direct ngspice
decks, apart from the corner tables, for the default arc of every input pin
of the set's cells. The decks use the kit's ``mos_tt`` section.

==================  ====================================================
quantity            value
==================  ====================================================
input slew          100 ps, a straight ramp as in the tables
load                20 fF
supply              0.90 to 1.65 V in 50 mV steps, 16 voltages
temperature         -40 C and 125 C
==================  ====================================================

A pin's default arc is its side state whose delay is the largest at the
plan's point, 1.2 V and 25 C, chosen for each output edge on its own, as
Liberty's group without ``when`` holds the largest delay of the states. The
sweep measures delay alone, so it picks no state by slew. One ngspice process per cell and
pin first runs every side state of the pin at that point, and a second runs
the chosen states over the sweep, each for the output edge it was chosen
for. A deck sets each point's temperature with ``option temp`` and alters
the supply, the side sources and the ramp in place. Each input edge runs in
its own transient from the DC operating point of its starting level at that
supply and temperature, as in the tables. The windows, the settle check and
the retries are those of the drive stage, and the largest step is 2 ps.

The temperature coefficient at each supply is::

   (d(125 C) - d(-40 C)) / (165 K x (d(125 C) + d(-40 C)) / 2)

so that it divides by the mean of the two delays that the sweep ran. The
inversion voltage of an arc and edge is where the coefficient changes sign,
by linear interpolation between the two supplies around it. An arc whose
coefficient changes sign more than once gets every crossing, and an arc
whose coefficient keeps one sign is written with that sign.

The sign test times each arc of inv_2 and nand3b_1, every pin and both
output edges, as a single-cell design in OpenSTA with the ``inversion``
set's libraries, at the sweep's slew and load. At 0.90 V it reads
``gust_typ_0p90V_m40C.lib`` and ``gust_typ_0p90V_125C.lib`` as a cold and a
hot corner of one OpenSTA run, and at 1.65 V the two 1.65 V libraries. Each
supply runs twice, with the corners defined and read in the order cold, hot
and in the order hot, cold. The script holds the side inputs with
``set_case_analysis`` and disables them and the other timing edges as the
path stage's scripts do. For every arc, output edge, supply and order, the
sign of OpenSTA's hot minus cold delay must equal the sign of ngspice's
d(125 C) - d(-40 C) from the sweep. A difference of zero on either side
does not agree.

The k factors of each library follow. For every library of the named sets
(the three ``ci`` libraries and the four ``inversion`` ones in ``make
run``), one ngspice process per cell that the library holds runs every side
state of every input pin at the library's own process section, at the
sweep's slew and load, and at the points below. The default arc of a pin and
output edge takes its delay from the side state whose delay is the largest
at the library's own point, and its slew from the state whose slew is the
largest there, as the group without ``when`` takes each table's largest
value. The two may be different states. The checks of the table decks
apply, and a delay must also be above zero.

==================  ==========================================================
points              at
==================  ==========================================================
temperature         the library's voltage, at -40, 25 and 125 C
voltage             the library's temperature, at its voltage and 50 mV either
                    side
==================  ==========================================================

Each factor is the least-squares slope through the library's own point of
the relative change of the default arcs' delay (``cell_rise``,
``cell_fall``) or 20 to 80 % slew (``rise_transition``,
``fall_transition``), against the temperature step from ``nom_temperature``
for ``k_temp_`` or the voltage step from ``nom_voltage`` for ``k_volt_``.
The arcs of one output edge pool their points. Each cell gets a
``scaling_factors`` group of its own, named ``gust_k_CELL``, and the library
gets factors of its own, pooled over all its cells. Liberty applies a factor
as 1 + k (T - ``nom_temperature``), so each library's factors hold about its
own point, and a 0.90 V library and a 1.65 V one derate hot with opposite
signs. The stage writes the factors into each library after
``nom_temperature``, names each cell's group in the cell, says how they were
fitted in the header comment, and reads them back. A later run replaces
them. The report gives beside each ``k_temp_`` factor its 25 C bow, how far
the value at 25 C lies from the line through -40 and 125 C at the library's
voltage, relative, for the arc where it is largest. A large bow means that
one slope over the whole range misses the middle. A factor holds near the
slew and load it was fitted at, because a cell's temperature coefficient
changes with its input slew. At a slow input slew a cell's delay can fall
with temperature where the factor raises it.

The derating tests time each arc of inv_2 and nand3b_1 of the sign test as a
single-cell design in OpenSTA, once at the library's own point and once with
``set_pvt`` on every instance. ``set_operating_conditions`` would need a
group of that name in the library, and OpenSTA stops without one.

===================  ==============  ==========================================
library              derated to      ngspice reference
===================  ==============  ==========================================
``typ_0p90V_m40C``   125 C           tt, 0.90 V, -40 and 125 C
``typ_1p65V_m40C``   125 C           tt, 1.65 V, -40 and 125 C
``slow_1p08V_125C``  -40 C           ss, 1.08 V, 125 and -40 C
===================  ==============  ==========================================

For every arc and output edge, the sign of OpenSTA's derated minus underated
delay must equal the sign of ngspice's change between the same two points,
taken from the k factor runs. A difference of zero does not agree. The
derated delay's error against ngspice is reported and not judged, because a
linear factor over 165 K is a first-order model. A sign that differs fails
the stage unless it stands on ``signoff/pending`` as
``own:temperature:derating/LIBRARY/CELL/PIN/EDGE`` with its figures, and a
row whose arc agrees, or that names no arc of the tests, fails it too.

Derating to the grid's neighbours
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When the named sets include ``grid``, the stage also derates each typical
library of the grid to its neighbours, a small step from the library's own
point, at the sweep's slew and load. A library's neighbours are the grid
temperatures next to its own at its voltage, with ``set_pvt
-temperature``, and the grid voltages next to its own at its temperature,
with ``set_pvt -voltage``. A library at 0.90 V has no lower neighbour and
one at 125 C no hotter one. The kit's ``fast`` and ``slow`` corners have
none. What the derated library should give is the neighbour library's own
direct ngspice run at its own point, from its k factor runs, so every
neighbour must be built in the same run, and one that is not stops the
stage with both names.

Near an inversion voltage the change between neighbours is a fraction of a
ps, less than the library's own error. Each arc and output edge is therefore
judged one of two ways. Its guard is the larger of the library's own error
at its point, OpenSTA's underated delay against ngspice, and the residual
of the cell's k factor for that delay times the delay.

=========================================  ================================================
ngspice's change between the two points    the test holds
=========================================  ================================================
larger than the guard                      the sign of OpenSTA's derated minus underated
                                           delay, as the sign test does
within the guard                           the derated delay within 5 % or 2 ps of ngspice
                                           at the neighbour, whichever is larger
=========================================  ================================================

A miss fails the stage unless it stands on ``signoff/pending`` as
``own:temperature:derating/LIBRARY/to_TARGET/CELL/PIN/EDGE`` with its
figures, where TARGET is the neighbour's voltage or temperature as in its
corner name. A row of a library of the run whose arc holds, or that names
no arc of these tests, fails it too.

Before any run the stage refuses a missing library of the sign test or of
the k factors, naming it. A failed ngspice run stops it with the deck and the log, as every stage
does, and so do a side state of the sweep other than the one that the sign
test holds, an OpenSTA warning or error, and a missing or garbled OpenSTA
report. A library without k factors, or a cell that names a missing
``scaling_factors`` group, stops the derating test with the library named.
The stage writes its reports first and then prints a line that begins with
``FAIL:`` for every sign that differs and is not listed, and for every
stale row, and exits with status 1.

============================================  ==================================================
file                                          content
============================================  ==================================================
``build/reports/inversion.md``                each cell, pin, side state and output edge with its
                                              inversion voltage, or none in the range with its
                                              sign, and its coefficient at both ends of the range
``build/reports/inversion.csv``               the same, one row per arc and edge, with the
                                              command that wrote it
``build/reports/inversion_CELL.png``          the coefficient against VDD of each pin and edge
                                              of one cell
``build/reports/sign_test.md``                each arc, edge, supply and corner order with
                                              OpenSTA's and ngspice's hot minus cold and whether
                                              the signs agree
``build/reports/k_factors.md``                each library's factors per cell and for the library,
                                              with the fit's RMS residual, point count and, for
                                              each ``k_temp_`` factor, its 25 C bow, then each
                                              derating test's arc, edge, OpenSTA's and
                                              ngspice's delays, error and whether the signs
                                              agree, and each derating to a grid neighbour
                                              with its guard and how it was judged
``build/reports/k_factors.csv``               the factors, one row per library, cell and factor
``build/temperature/sign/``                   the sign test's Verilog, script, log and reports
``build/temperature/derating/LIBRARY/``       the derating test's Verilog, script, log and reports
``build/temperature/neighbours/CORNER/T/``    the same for one grid library and its neighbour T
============================================  ==================================================

Normal operation
================

Before you start
----------------

You need ngspice on ``PATH`` and the kit under ``$PDK_ROOT/ihp-sg13g2``
(``PDK_ROOT`` defaults to ``/opt/pdk``). gust sets ``PDK=ihp-sg13g2`` for
every ngspice run and copies the kit's ``.spiceinit`` beside every deck, so
the machine's default kit does not matter. The path stage also needs
OpenSTA as ``sta`` on ``PATH``. ``make setup`` makes a venv under
``build/venv`` that holds the dependencies of ``pyproject.toml`` only, at the
versions pinned in ``constraints.txt``. gust itself is never installed into
it. You run it as ``python -m gust`` from the
project's root, so that a copy of the project always runs its own source.

Make targets
------------

========================  ==============================================================
target                    what it runs
========================  ==============================================================
``make run``              ``python -m gust run --corners ci``, then
                          ``python -m gust characterise --corners inversion``,
                          ``python -m gust drive --corners inversion``,
                          ``python -m gust temperature --corners ci,inversion``,
                          ``python -m gust paths --corners ci,inversion``,
                          ``python -m gust report --corners ci,inversion`` and
                          ``python -m gust map --corners ci,inversion``
``make test``             ``python -m pytest`` over ``tests/``
``make refine``           ``python -m gust refine --corners ci,inversion``
``make steps``            ``python -m gust steps --corners ci,inversion``
``make endings``          ``python -m gust endings --corners typ_1p20V_25C``
``make refine-ends``      ``python -m gust refine --corners ends --start template``,
                          outside CI
``make grid``             ``python -m gust characterise --corners grid``, then
                          ``python -m gust temperature --corners grid``,
                          ``signoff run signoff/grid.toml``,
                          ``python -m gust drive --corners grid``,
                          ``python -m gust paths --corners grid`` and
                          ``python -m gust report --corners grid``, outside CI
``make configurations``   ``python -m gust configurations --corners ci``
``make kit-corners``      ``python -m gust characterise`` and ``signoff run`` of
                          ``signoff/kit_CORNER.toml`` at each of ``typ_1p50V_25C``,
                          ``slow_1p35V_125C`` and ``fast_1p65V_m40C``, outside CI
``make sample``           copies ``build/liberty/gust_typ_1p20V_25C.lib`` to ``liberty/``
``make constraints``      rewrites ``constraints.txt`` from a fresh install of the
                          dependencies of ``pyproject.toml``
``make clean``            removes ``build/``, the cache included
========================  ==============================================================

``make run``, ``make refine``, ``make steps``, ``make endings``,
``make refine-ends`` and ``make grid`` pass ``--jobs $(JOBS)``, which is the
number of cores unless you set it, as in ``make run JOBS=2``.
``make refine-ends`` and ``make grid`` also take ``BUILD`` and ``TEMPLATE``
for their build folder and template.

Characterising
--------------

You characterise a corner set with the command below, in which every option
may be left out. gust reports each step on standard error, with a progress bar
for each batch of jobs. ::

   build/venv/bin/python -m gust characterise --corners ci|inversion|grid|ends \
       --jobs N --cells CELL ... --build FOLDER --template FILE

==============  ===============================================  =========================
option          meaning                                          default
==============  ===============================================  =========================
``--corners``   corner set, ``ci``, ``inversion``, ``grid`` or   ``ci``
                ``ends``, or one corner by name
``--cells``     kit cells to build, by full name                 the set's cells
``--jobs``      worker processes, one ngspice run each           one per core
``--build``     build folder                                     ``build``
``--template``  index templates, one per cell                    ``liberty/template.toml``
==============  ===============================================  =========================

The stage ends with its wall time and core-seconds, and then one line per
corner with that corner's table points and the core-seconds of its own
jobs. Each job is timed in its worker, ngspice included, and a job whose
result came from the cache counts almost nothing.

Timing the paths
----------------

``make run`` times the path list at the corners of both sets once their
libraries and the layer table are built. ``python -m gust run --corners ci``,
its first step, already times the ``ci`` corners, so the later
``python -m gust paths --corners ci,inversion`` takes their ngspice results
from the cache. You run the stage alone with the command below, in which
every option may be left out. ::

   build/venv/bin/python -m gust paths --corners SET,SET --paths FILE \
       --jobs N --build FOLDER

==============  ===============================================  ==========================
option          meaning                                          default
==============  ===============================================  ==========================
``--corners``   corner sets or single corners, comma-separated   ``ci,inversion``
``--paths``     path list                                        ``tests/cases/paths.toml``
``--jobs``      worker processes, one ngspice run each           one per core
``--build``     build folder                                     ``build``
==============  ===============================================  ==========================

`How a path is timed`_ gives the list's form, the corners at which a path
runs, what the stage writes and when it fails.

Writing the report
------------------

``make run`` ends its stages with the report of both sets, and
``python -m gust run`` writes the report of its own set. You run the stage
alone with the command below. ::

   build/venv/bin/python -m gust report --corners SET,SET --build FOLDER

``--corners`` takes the corner sets of the path stage, ``ci,inversion``
unless you set it, and ``--build`` the build folder. The stage reads
``build/reports/CORNER/paths.csv`` and ``calculators.csv`` of every corner of
the sets, and needs ``build/reports/wires.md`` and ``build/drive/CORNER.csv``
of each corner, which the index links. It stops with a line that begins
``FAIL:`` and names the file where one of these is missing, or where a row
of a CSV has the wrong number of fields, a view, calculator, edge, kind or
declaration that the path stage does not write, or a figure that is not a
finite number. It then writes no index.

``build/reports/index.md`` holds these parts.

=================================  ====================================================================
part                               content
=================================  ====================================================================
links                              the wire study, the summary of the paths, each corner's path
                                   report and drive table, and the temperature table once it is built
path error by corner               for each corner, the SPEF view under ``dmp_ceff_elmore``, the SDF
                                   view's gated and mapped paths and the SPEF view under each other
                                   calculator, each with its count of path delays, median and worst
                                   error and worst path, and a calculator that OpenSTA refused, with
                                   its line
histograms                         every histogram below, as a PNG under ``build/reports/figures/``
                                   and as a table of its bins and counts
=================================  ====================================================================

Each histogram pools every corner of the sets. A bin holds the errors from
its lower edge up to, not including, its upper edge, and its edges lie on
multiples of its width. Every class has a panel of its own, and a class
without stages is drawn as an empty panel, so that none drops out unseen.
Where a figure has a bound, the panels draw it as a dashed line at either
side.

==============================  =======================  ==========  =========  ===========
histogram                       figure                   classes     bin width  bound
==============================  =======================  ==========  =========  ===========
``cells_spef``, ``cells_sdf``   cell stage error         arc class   2 %        none
                                against ngspice in
                                each view
``wires_sdf_model``             far less near against    pole class  0.5 %      the wire
                                the linear ladder                                gate's
``wires_sdf_premise``           the linear ladder        pole class  2 %        none
                                against ngspice
``wires_elmore``                R(C/2 + CT) against      pole class  2 %        none
                                ngspice
``wires_sdf_view``              wire stage error of the  pole class  2 %        none
                                SDF view
``wires_CALCULATOR``            wire stage error of the  pole class  2 %        none
                                SPEF view under each
                                calculator that ran
==============================  =======================  ==========  =========  ===========

The arc classes are the six pairs of timing sense and output edge, and the
pole classes real, double and complex. With cell drivers every wire of the
path list is in the real class, so the double and complex panels of the path
figures are empty, and the wire study's report holds those classes.

Running the temperature study
-----------------------------

``make run`` runs the temperature stage once the ``inversion`` set's
libraries are built, because its sign test reads them. You run it alone
with the command below, in which every option may be left out. ::

   build/venv/bin/python -m gust temperature --corners SET --jobs N --build FOLDER

``--corners`` names the corner sets whose cells are swept and whose
libraries get k factors, ``ci,inversion`` unless you set it. The sign test
always reads the ``inversion`` libraries under ``--build``, and the
derating tests need ``typ_0p90V_m40C``, ``typ_1p65V_m40C`` and
``slow_1p08V_125C`` among the named sets. With ``grid`` among them, each
typical grid library is also derated to its neighbours, and every grid
library must be built. ``--pending`` names the open items list that holds
the derating tests' listed misses, ``signoff/pending`` unless you set it. `How the temperature study works`_ gives what it runs and
writes.

Outputs
-------

====================================  ===============================================
path                                  content
====================================  ===============================================
``build/liberty/gust_CORNER.lib``     the library of one corner
``build/cache/``                      measured values, one JSON file per deck, named
                                      by the SHA-256 of the deck text
``build/runs/worker-PID/``            the run folder of one worker, with its last
                                      deck, log and ``.spiceinit``
``build/failed/KEY/``                 ``deck.sp``, ``deck.log`` and ``.spiceinit`` of
                                      a failed run, where KEY is the first 16 hex
                                      digits of the deck's SHA-256
``liberty/template.toml``             the committed slew and load index of each cell,
                                      with the command that wrote it
``liberty/gust_typ_1p20V_25C.lib``    the committed sample library
``build/yosys/CORNER/``               the mapping check's scripts, logs and netlist
``build/reports/steps.md``            the step rule comparison
``build/wires/layers.csv``            per-unit R and C of each routing layer
``build/wires/magic/LAYER/``          Magic's script, log and netlist of one layer
``wires/layers.csv``                  the committed copy of the layer table
``build/drive/CORNER.csv``            Rs of each cell and output edge at one corner
``build/reports/wires.md``            the wire gate, the failed and slowest reference
                                      runs, the gated family by pole class and the map
``build/reports/wires.csv``           every figure of every wire configuration
``build/reports/wires.png``           the model's error against time of flight over
                                      M1 and against damping
``tests/cases/wires/ci.toml``         the committed wire configurations of the
                                      ``ci`` set, with the command that wrote them
``tests/cases/wires/ci-NAME.toml``    written wire cases of the ``ci`` set
``tests/cases/wires/probes.toml``     probe cases past their bound, each listed
``build/paths/CORNER/``               the path stage's Verilog, SPEF and SDF, its
                                      OpenSTA scripts, logs, JSON reports and
                                      annotation list, and its ngspice decks, of one
                                      corner
``build/reports/paths.md``,           the path reports (see
``build/reports/CORNER/paths.*``      `What the stage writes`_)
``build/reports/index.md``,           the report index and its histograms (see
``build/reports/figures/``            `Writing the report`_)
``build/reports/inversion.*``,        the inversion table and plots and the sign
``build/reports/sign_test.md``        test (see `How the temperature study works`_)
``tests/cases/paths.toml``            the committed path list
====================================  ===============================================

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
equal to the last load index of the cell's template, which is the kit's own
``max_capacitance`` for the cell (0.6 pF for ``sg13g2_inv_2``, 2.4 pF for
``sg13g2_buf_8`` and 0.3 pF for the four cells of drive 1). Each cell's tables use
its own ``lu_table_template``, named ``delay_`` and the cell's name. Each arc
from an input pin to the output has one timing group per side state, with
``when``, ``sdf_cond`` and that state's own timing sense, and a default group
without ``when`` that holds, in each of its four tables on its own, the
largest value over the side states at each table point. Its delays are those
of the slowest state, and its slews are the largest slew of any state, which
may belong to another state. A tool that reads no ``when`` thus gets a slew
that bounds every state and stays continuous between table points. Where the
slowest state changes between two points, that state's slew can jump (on
``sg13g2_xnor2_1`` A, from 69 to 317 ps between two loads), and an
interpolated slew from such a table belongs to no state. A pin whose states
have both senses, as pin S of ``sg13g2_mux2_1`` and both pins of
``sg13g2_xnor2_1``, is ``non_unate`` in its default group, whose output edge
may come from either input edge. This is the form of the kit's own library. A
pin with no side inputs has the default group only. No table value is taken from the shipped library.
Each library holds the k factors of the temperature stage, once that stage
has run (see `How the temperature study works`_). The libraries hold no
power tables yet.

Corners
-------

A corner is a process, a supply voltage and a temperature, named in the kit's
pattern, as in ``typ_1p20V_25C``. ``typ``, ``slow`` and ``fast`` select the
sections ``mos_tt``, ``mos_ss`` and ``mos_ff`` of ``cornerMOSlv.lib``.

The ``ci`` set holds the kit's three corners of the 1.2 V class, where the kit
ships tables to compare with. It builds six cells.

===================  ===========  =================================================
cell                 side states  arcs
===================  ===========  =================================================
``sg13g2_inv_2``     1            A, negative unate
``sg13g2_buf_8``     1            A, positive unate
``sg13g2_nand3b_1``  3            A_N positive unate, B and C negative unate
``sg13g2_a221oi_1``  21           nine states for C1, three for each other pin,
                                  all negative unate
``sg13g2_mux2_1``    6            A0 and A1 positive unate, S non-unate
``sg13g2_xnor2_1``   4            A and B non-unate
===================  ===========  =================================================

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
-40, 25 and 125 C, 28 corners in all, the corners that
``signoff/grid.limits.toml`` names. ``--corners grid`` characterises the six
cells at all of them, and first checks that the set still names exactly the
corners of that file. ``make grid`` builds the 28 libraries and signs them
off with ``signoff run signoff/grid.toml``, then times the path list at
every grid corner, outside CI (see `Building the release grid`_). The
grid's other stages are not built yet (``own:grid:release-set``).

The ``ends`` set holds the ten corners at the ends of the grid, where the
tables bend most: the kit's six corners and the typical grid's extremes,
0.90 and 1.65 V at -40 and 125 C. Refinement for the release runs there.

How a run fails
---------------

gust never puts a default or an earlier value in place of a failed
measurement. When ngspice exits with an error, prints an error line or leaves a
measure without a number, the message names the deck and the log, which gust
keeps under ``build/failed/``. The wire study is the one exception to the
stop described next, because it reports a failed reference run and goes on
(see `How the wire model is judged`_). The settle check and the checks that every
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

The drive, wire and path stages stop with a line that begins ``FAIL:`` and
names what failed. Each of them stops before any report is written where
a table or file that it reads is missing or garbled, such as the layer
table, a drive table or a configuration file. A configuration whose layer
is not in the layer table, and a failed ngspice run of the drive stage,
stop the stage in the same way. The wire study also stops when a configuration no longer matches its record, because
its pole class, its place in the family or its driver's Rs in the drive
table has changed. Generate the configurations again in that case (see
`Generating the wire configurations`_). A missed gate stops ``python -m gust
wires`` after the report is written, with one line for each gate that
missed and the configurations that missed it. The path stage's own failures,
those of the SDF writer and of OpenSTA's annotation among them, are listed
under `When the stage fails`_.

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
the median error against the kit's tables. ``signoff/gust.toml`` also holds a
``[[rebuilt]]`` entry, which compares the committed sample library
``liberty/gust_typ_1p20V_25C.lib`` with the one just built, so each run shows
that the characterisation reproduces. Its six ``[[fault]]`` entries plant
faults in a copy of the project, each a patch under ``tests/faults/``. Four
plant the wire model's two faults, each once for its value test and once for
the wire study's gate of its pole class, which runs from the cached ladder
and LTRA results in the copy's ``build/``. Each must make its check fail.
The other two,
``sta_side_pins_enabled`` and ``sta_other_edges_enabled``, each drop one of
the two disables of the path stage's OpenSTA scripts (see `The OpenSTA
scripts`_), and each must make ``test_xnor_side_slew_against_ngspice`` in
``tests/test_path_sta.py`` fail. ``signoff/inversion.toml`` holds two
``[[fault]]`` entries. ``hot_cold_swapped`` swaps the cold and hot libraries
of the sign test in a copy, and ``k_temp_sign`` writes every ``k_temp``
factor with the other sign. ``python -m gust temperature`` must then fail on
the signs of the sign test or of the derating tests, with the ngspice
results from the copy's cache.
The last line of its output is the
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

Each cell has its own slew and load index in ``liberty/template.toml``, and
every library uses these indices. CI characterises on them without refining.
``make refine`` rebuilds them, each cell on its own tables at the corners of
the ``ci`` and ``inversion`` sets where it is built, which ``--corners`` takes
as ``ci,inversion``. Refinement starts every cell from the kit's own 7 by 7
index for that cell, read from the index lines of the cell's delay tables in
the shipped library, with one more slew of 4 ps before its first, 18.6 ps.
The kit scales each cell's load index with its drive, to 0.6 pF for
``sg13g2_inv_2``, 2.4 pF for ``sg13g2_buf_8`` and 0.3 pF for the cells of
drive 1, so that a cell covers the loads that the kit's own library gives
it. No table value of the shipped library is read. The cells'
own output edges are faster than 18.6 ps at the fast and 1.65 V corners, and
OpenSTA extrapolates a table linearly below its first slew, which put the
second stage of the ``short`` path 0.76 ps slow at ``typ_1p65V_m40C``
(``doc/results.rst``). Refinement then simulates each table at the centre of
every grid cell and at
the midpoints of the grid cell's edges. Where the interpolated value at a
centre is further from ngspice than 2.5 % or 1 ps, whichever is larger, the
axis whose own edge midpoints miss more gets a new point. The new load point
is a geometric midpoint in the first load interval and an arithmetic one
elsewhere. The check repeats for at most four rounds of new points.

A cell's own index costs it only the points its own tables need, so the
slow cells with many side states are not charged for the curvature of the
fastest one.

Refinement writes the cells it refined into the file named by
``--template`` and keeps any other cell of that file with its history. Each
cell's table carries the command, its corners and a summary of each round in
comments. Characterise again afterwards, because the libraries in
``build/liberty/`` still use the old indices, and commit the new template and
a new sample library (``make run`` and ``make sample``).

Before a release, ``make refine-ends`` runs the same rule at the ten corners
of the ``ends`` set, starting from the committed template instead of the
kit's index (``--start template``). Refinement only adds points, so the run
first checks that each committed index holds every point of the kit's index
of its cell and ends where it does. Each cell keeps the history of the
earlier run above that of the new one.

Checking the step rule
----------------------

``make steps`` runs one side state of each cell, its first, at every point of
the cell's template under the edge rule and again with the largest step held
at a twentieth of the faster of the input ramp and the output edge over the
whole window. It runs at the corner where the cell's probed delay at the far
end of the index is largest, without the cache, and writes the largest change
of each table to ``build/reports/steps.md``. The command fails if a delay or
slew moves by more than 0.5 % or 0.5 ps, whichever is larger. Run it after
any change to the deck, the window or the step.

Checking the settled stop
-------------------------

``make endings`` runs one side state of each cell, its first, at every point
of the cell's template at ``typ_1p20V_25C``, once with each transient running
to its window's end and once with the settled stop, without the cache. It
writes the points whose written tables differ and the core-seconds per point
of each ending to ``build/reports/endings.md``, and fails if any written
table differs. ``--corners`` takes any corner or set.

Building the release grid
-------------------------

A release needs the libraries of all 28 corners of the ``grid`` set signed
off. You build them outside CI, on the committed template, with::

   make refine-ends
   make grid

``make refine-ends`` refines the committed template at the ten corners of
the ``ends`` set (see `Changing the index template`_). Commit the template
it writes before you build the grid, and run ``make run`` and ``make
sample`` again, because CI's libraries use it too. ``make grid`` then
characterises the six cells at every grid corner, fits the k factors of
every grid library and derates each typical one to its neighbours (see
`Derating to the grid's neighbours`_), and runs ``signoff run
signoff/grid.toml``, which includes the locked ``signoff/grid.limits.toml``
and names each corner's library. It goes on to the drive table of every
grid corner and to the whole path list at every grid corner, gated as at
the CI corners (see `How a path is timed`_), and ends with the report index
over the grid. It runs in the build that ``make run`` filled, whose layer
table and wire study report the path and report stages read. The first
step that fails stops the target with its ``FAIL:`` line or signoff's
verdict, and a failed characterisation leaves the libraries of an earlier
run as they were. Only SIGNOFF PASS signs the grid off. A corner or cell
that misses is left out of its library and stands on ``signoff/pending`` by
name with its measured error.

Mapping check
-------------

signoff checks only that Yosys reads each library, so gust maps a small
combinational design with each one (``python -m gust map``). The design in
``tests/cases/yosys/`` holds a comparator, a multiplexer, a parity and a
majority function, and a module that instantiates by name every cell that
the corner set's libraries must hold, so a library that lacks one fails.
ABC cannot map onto these libraries directly. With the six cells of ``ci``
no cell is a two-input AND, NAND, OR or NOR, and ABC stops with "Could not
match both phases", and it refuses a library of two cells outright. ABC
therefore maps onto Yosys's own gates, and ``tests/cases/yosys/gates.v`` maps
each of those onto one kit cell. A second Yosys run reads the cells with
their Liberty functions and proves the mapped netlist equal to the design.
A warning or error line in either log, a cell that is not in the library or
a proof that does not finish fails the library.

Building some cells only
------------------------

``--cells`` builds only the cells you name, by their full kit name, as in
``--cells sg13g2_inv_2``. A name that is not in the kit fails while the logic
is found, before any table is measured. The libraries then hold only those
cells, and signoff reports the others as missing, so use ``--cells`` while
you work on one cell and not for the libraries you sign off. ``--build``
keeps such a run, with its own cache, apart from the main one.


Generating the wire configurations
----------------------------------

The wire study reads ``tests/cases/wires/ci.toml``, which
``python -m gust configurations --corners ci`` writes from the layer table,
the drive tables and the typical library in ``build/``, with seed 1. Run
``make run`` first, then ``make configurations``, and commit the file. Each
entry records its pole class, its group, its target D/b^2 and, where Rs
comes from the drive table, the cell, edge and corner. The study checks
these records against what it computes, so a change of the layer table or
the drive table that moves a configuration stops the study until the file
is written again. The generator draws the same configurations from the same
tables, and it leaves the written cases ``ci-NAME.toml`` as they are.


=============
Design review
=============

This table is the project's record of the faults found in the plan of gust,
with how the plan answers each one and what covers it. Rows R1 to R12 and the
time-of-flight row come from "Design review of the gust architecture", and
the figures in their failing cases are that review's. Rows S1 to S4 come from
a second reading of the plan, which the pending list calls the second review.
Nothing was simulated for them, and each stands as a rule in the description
of its pending row. Where the part is built, the last column names the test
or run that covers it. Where it is not built yet, the row stands on
``signoff/pending`` under the key given, and nothing covers it until that row
is closed. The delay paper is "Analytical Delay Model for Distributed On-Chip
RLCG Global Interconnects for Different Pole Conditions".

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 32 23

   * - id
     - severity
     - failing case
     - fix in the plan, or the reason for none
     - covered by
   * - R1
     - serious
     - CI on two cores with seven corners, refinement and one ngspice start-up
       per table point takes 40 to 170 minutes for characterisation alone,
       over the specification's 60-minute limit.
     - Each side state runs in one ngspice process that loops over its
       points. Refinement runs only in the release run, and its template is
       committed. CI builds the two small sets ``ci`` and ``inversion``, and
       the budget was recomputed.
     - The CI timings with 8 and with 2 workers in ``doc/results.rst``. CI
       characterises on the committed ``liberty/template.toml`` and does not
       refine. Refinement is ``make refine``
       (``python -m gust refine --corners ci,inversion``).
   * - R2
     - serious
     - At 100 um every complex and double configuration has a 50 % time
       under 15 ps, so a 2 ps floor is 14 % or more of each delay, and a
       model that returns the Elmore delay passes.
     - The floor is 0.1 ps, the LTRA agreement. Ls reaches 1 nH and CT
       0.5 pF, so these classes reach delays of tens of ps. The wire study
       reports Elmore's error beside the model's in each class.
     - ``own:wires:study``
   * - R3
     - serious
     - TopMetal2, 100 um, L = 2 pH/um, Rs = 50 ohm, CT = 5.7 fF
       (D = -17 b^2). The fixed-point form of the delay paper leaves (0, 1)
       at its second step, and it diverges for every D < -2.58 b^2, a quarter
       of the complex class.
     - Safeguarded Newton steps inside the bracket (0, pi/omega), in time
       scaled by b, for at most 100 steps. A case that does not converge
       fails its class and is never given a number.
     - ``own:wires:delay``
   * - R4
     - serious
     - With the sign of sigma flipped in the complex branch, the fixed-point
       iteration returns no number at any damping, so the planted fault
       cannot fail on values.
     - The bracketed solver turns the flipped sign into wrong delays. A value
       test holds the complex branch to the exact two-pole step response at
       fixed (b, c) within 1e-6 relative, and the [[fault]] entry names that
       test and the wire study.
     - ``own:faults:complex_sigma_sign``, ``own:wires:delay``
   * - R5
     - serious
     - inv_2 and buf_8 at 100 ps and 20 fF invert near 1.41 to 1.46 V, so
       1.00 V and 1.40 V lie on the same side, and hot minus cold there is
       0.1 to 0.7 ps, inside the tables' error.
     - The ``inversion`` set sits at 0.90 V and 1.65 V, on both sides of the
       inversion of both its cells. In the grid run each arc uses the nearest
       voltages on both sides whose ngspice difference exceeds the libraries'
       measured error, and an arc with no such pair fails.
     - Built: the ``inversion`` set
       (``python -m gust characterise --corners inversion``, part of
       ``make run``), judged by ``signoff run signoff/inversion.toml``. Pending: the sign test
       ``own:temperature:sign-test`` and its fault
       ``own:faults:hot_cold_swapped``.
   * - R6
     - serious
     - For inv_2 at typ, interpolation is 10 % off at the load midpoint of
       the first interval and 11.4 % off at the centre of the grid cell. A
       trigger on the axis midpoints leaves the centre near 5 %, and without
       an absolute floor, simulator noise on small steps adds points.
     - Refinement checks every table at every grid-cell centre against a
       trigger with a ps floor, splits the axis whose own edge midpoints miss
       more, takes a geometric midpoint in the first load interval and stops
       after a fixed count of rounds. The user guide gives the trigger and
       the count under "Changing the index template".
     - ``tests/test_refine.py``: the trigger just past its percentage and
       just past its ps floor, the axis choice with unequal errors in both
       orders, and the geometric first load midpoint. signoff's
       between-point items of the arcs check on every library of both sets.
   * - R7
     - serious
     - buf_8 into 300 um of metal3. A two-pole fit of the near end alone has
       c < 0 and no trace of L, so far end less near end is 17 % low or 12 %
       high against the ladder. A 555 ps path with 1.7 ps and 2.4 ps of wire
       passes a 10 % path bound even with an SDF twelve times wrong.
     - The near end shares the far end's poles, with a numerator matched to
       its own first two moments, and c <= 0 is an error. One wire is held to
       10 % of ngspice per edge, every wire stage is compared pin to pin, and
       the path list holds paths whose wires carry 30 % or more of the delay.
     - ``own:paths:sdf``
   * - R8
     - moderate
     - Three inv_2 stages of 24 ps at fast_1p32V_m40C may each be 2 ps off
       within their own bound, 14 % of the path.
     - No bound changes. The path list keeps this short path, and the report
       gives each path stage by stage, so that a miss can be traced.
     - ``own:paths:correlation``
   * - R9
     - moderate
     - signoff plants a fault in a copy of the project, but an editable
       install under ``build/`` points back at the original source, so the
       fault never runs.
     - gust is never pip-installed. The venv holds dependencies only, and
       every command is ``python -m gust`` from the project's root.
     - The Makefile and ``.ci/run`` run ``python -m gust`` from the
       project's root, and the venv under ``build/`` holds dependencies only.
       The three [[fault]] entries that this protects are not built yet
       (``own:faults:*``).
   * - R10
     - moderate
     - A 100 um metal1 line with L = 0 and G = 1e-8 S/um sent to plain LTRA
       aborts, because ngspice's LTRA refuses a line with G > 0 unless it is
       an RG line.
     - Every line with G > 0 that is not a pure RG line runs as 20 LTRA
       sections with G lumped at their joints.
     - ``own:wires:study``
   * - R11
     - moderate
     - Copying the shipped ``default_wire_load`` and
       ``default_wire_load_selection`` draws OpenSTA warnings 1142 to 1144,
       because the written library has no wire-load groups.
     - Only the stand-alone defaults are carried, and
       ``default_operating_conditions`` names the library's own group.
     - ``gust/kit.py`` reads only units, thresholds and stand-alone defaults.
       ``tests/test_kit.py`` checks that no wire-load key is carried.
       signoff's liberty check runs OpenSTA on every library.
   * - R12
     - moderate
     - The temperature coefficient was divided by d(25 C), which the sweep
       never simulates.
     - The coefficient divides by the mean of the hot and cold delays.
     - ``own:temperature:inversion``
   * - time of flight
     - serious
     - On lines whose time of flight is a large share of the Elmore delay,
       such as 2 mm of TopMetal2 behind buf_8, the two-pole model is 10 to
       38 % off in every class, because no two-pole response has a time of
       flight.
     - The gated family holds only electrically short lines, with a time of
       flight sqrt(L C) of at most 0.1 M1. Longer lines form a map that is
       reported and never gated. The real and double classes carry a wider
       bound with its measured reason, which S4 tightens again.
     - ``own:wires:study``
   * - S1
     - serious
     - A low-resistance inductive wire, 1 mm of top metal with L 0.6 pH/um,
       R 10 ohm, C 80 fF, CT 5 fF and Rs 1 kohm. Its near-end two-pole
       response starts at z2/c, about 0.68, and dips before it rises, so a
       bracket from t = 0 can miss the upward 50 % crossing.
     - Start the near-end bracket at the response minimum after t = 0, and
       add this wire to the one-wire SDF test.
     - ``own:paths:sdf``
   * - S2
     - serious
     - One set of k factors written into every library derates with the
       wrong sign in some of them, because each library states its own
       ``nom_voltage`` and ``nom_temperature`` and derates about that point.
     - Fit each library's k factors about its own nominal point, and test
       the sign of derated hot minus cold at 0.90 V and 1.65 V.
     - ``own:temperature:k-factors``
   * - S3
     - serious
     - signoff judges only the ``ci`` and ``inversion`` sets, so most
       libraries of the release set would never be compared with ngspice.
     - A ``signoff/grid.toml`` over all 28 corners and six cells must pass
       before a release, with any missing cell or corner left out and
       listed.
     - ``own:grid:signoff``
   * - S4
     - moderate
     - The bound of 10 % or 0.2 ps for the real and double classes admits
       the 5.05 % error of their closed forms, an error that the bracketed
       solver would remove.
     - Solve the exact two-pole response in every class, and hold all three
       classes to 5 % or 0.1 ps.
     - ``own:wires:delay``

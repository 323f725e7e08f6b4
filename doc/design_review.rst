=============
Design review
=============

This page records the faults that "Design review of the gust architecture"
found in the plan of gust, how the plan answers each one and what covers it
in this project. This page follows the review's parts in their order, as far
as gust has built the stages that they concern. The
figures in the failing cases are the review's own, and gust has not
simulated them again. Where the part is built, the last column names the test
or run that covers the row. Where it is not built yet, the column gives the
key of its row on ``signoff/pending``, and nothing covers the fault until that
row is closed. The delay paper is "Analytical Delay Model for Distributed
On-Chip RLCG Global Interconnects for Different Pole Conditions".


First review
============

Rows R1 to R12 come from the opening table of the review. The time-of-flight
row is the fault that the review records after that table, found while its
wire cases were checked. The review gives that fault no severity.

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
       reports Elmore's error beside the model's in each class, where
       Elmore must fail and the model pass.
     - The wire study, ``python -m gust wires --corners ci`` in ``make run``,
       with Ls to 1 nH and CT to 0.5 pF in ``tests/cases/wires/ci.toml``. At
       commit ``2741eb0`` Elmore missed 5 % or 0.1 ps on 30 of 30 real, 30 of
       30 double and 26 of 30 complex configurations of the gated family,
       where the model met it on all 90 (``doc/results.rst``). Its gate tests
       are in ``tests/test_wire_gate.py``.
   * - R3
     - serious
     - TopMetal2, 100 um, L = 2 pH/um, Rs = 50 ohm, CT = 5.7 fF
       (D = -17 b^2). The fixed-point form of the delay paper leaves (0, 1)
       at its second step, and it diverges for every D < -2.58 b^2, a quarter
       of the complex class.
     - Safeguarded Newton steps inside the bracket (0, pi/omega), in time
       scaled by b, for at most 100 steps. A case that does not converge
       fails its class and is never given a number.
     - ``test_complex_class_against_step_response`` at D = -17 b^2 and
       ``test_no_convergence_is_reported`` in ``tests/test_delay.py``. In the
       wire study a configuration without a delay misses its class
       (``test_non_convergence_misses_its_class`` in
       ``tests/test_wire_gate.py``).
   * - R4
     - serious
     - With the sign of sigma flipped in the complex branch, the fixed-point
       iteration returns no number at any damping, so the planted fault
       cannot fail on values.
     - The bracketed solver turns the flipped sign into wrong delays. A value
       test holds the complex branch to the exact two-pole step response at
       fixed (b, c) within 1e-6 relative, and the [[fault]] entry names that
       test and the wire study.
     - The [[fault]] ``complex_sigma_sign.patch`` in ``signoff/gust.toml``,
       caught by ``test_complex_class_against_step_response``, and again by
       the wire study's complex-class gate in the [[fault]]
       ``complex_sigma_sign_in_the_study``. In the run of
       ``signoff run signoff/gust.toml --only faults`` at commit ``2741eb0``
       the patched study missed on 27 of the 30 complex configurations.
   * - R5
     - serious
     - inv_2 and buf_8 at 100 ps and 20 fF invert near 1.41 to 1.46 V, so
       1.00 V and 1.40 V lie on the same side, and hot minus cold there is
       0.1 to 0.7 ps, inside the tables' error.
     - The ``inversion`` set sits at 0.90 V and 1.65 V, on both sides of the
       inversion of both its cells. In the grid run each arc uses the nearest
       voltages on both sides whose ngspice difference exceeds the libraries'
       measured error, and an arc with no such pair fails.
     - The ``inversion`` set
       (``python -m gust characterise --corners inversion``, part of
       ``make run``), judged by ``signoff run signoff/inversion.toml``. The
       sign test of ``python -m gust temperature``, part of ``make run``,
       holds the sign of OpenSTA's hot minus cold delay to ngspice's for
       every arc of inv_2 and nand3b_1 at 0.90 V and 1.65 V, with the
       corners in both orders, and fails CI where one differs. The
       [[fault]] ``hot_cold_swapped`` of ``signoff/inversion.toml`` swaps
       the two libraries in a copy and is caught by that command. The sweep
       put every inversion voltage of inv_2 and buf_8 between 1.40 and
       1.47 V (``doc/results.rst``). The grid run's pairs of voltages wait
       for ``own:grid:release-set``.
   * - R6
     - serious
     - For inv_2 at typ, interpolation is 10 % off at the load midpoint of
       the first interval and 11.4 % off at the centre of the grid cell. A
       trigger on the axis midpoints leaves the centre near 5 %, and without
       an absolute floor, simulator noise on small steps adds points.
     - Refinement checks every table at every grid-cell centre against a
       trigger with a ps floor, splits the axis whose own edge midpoints miss
       more, takes a geometric midpoint in the first load interval and stops
       after a fixed count of rounds. Each cell's index is refined on its own
       tables. The user guide gives the trigger and the count under
       "Changing the index template".
     - The unit tests of refinement in ``tests/test_refine.py``.
       ``test_percent_trigger_at_the_edge`` and
       ``test_floor_trigger_at_the_edge`` put the centre just past the
       percentage and just past the ps floor,
       ``test_axis_whose_midpoints_miss_more_is_split`` gives the two axes
       unequal errors in both orders, and
       ``test_split_midpoints_per_axis_and_interval`` checks the geometric
       first load midpoint. signoff's between-point items of the arcs check
       on every library of both sets.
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
     - ``test_s1_wire_by_hand`` in ``tests/test_moments.py`` for the shared
       denominator and the near end's numerator, and the refusal of c < 0 in
       ``test_far_end_bad_input_fails`` of ``tests/test_delay.py``. The path
       list holds the wire-heavy paths of P2. The one-wire test of T1,
       ``test_metal1_wire_behind_inv_2_against_the_ladder`` in
       ``tests/test_sdf.py``, holds one wire to 10 % of the ladder per edge.
       The path stage compares every wire stage pin to pin with ngspice in
       both views and reports it by pole class in
       ``build/reports/CORNER/paths.md``, and the path bound judges the SDF
       view on the paths of P7. The figures are in ``doc/results.rst``.
   * - R8
     - moderate
     - Three inv_2 stages of 24 ps at fast_1p32V_m40C may each be 2 ps off
       within their own bound, 14 % of the path.
     - No bound changes. The path list keeps this short path, and the report
       gives each path stage by stage, so that a miss can be traced.
     - The path ``short`` in ``tests/cases/paths.toml``, three inv_2 stages
       behind a 20 ps input into 2 fF. It runs at every corner of both sets,
       fast_1p32V_m40C among them, under the 10 % path bound, and
       ``build/reports/CORNER/paths.md`` gives it stage by stage. Its figures
       are in ``doc/results.rst``.
   * - R9
     - moderate
     - signoff plants a fault in a copy of the project, but an editable
       install under ``build/`` points back at the original source, so the
       fault never runs.
     - gust is never pip-installed. The venv holds dependencies only, and
       every command is ``python -m gust`` from the project's root.
     - The Makefile and ``.ci/run`` run ``python -m gust`` from the
       project's root, and the venv under ``build/`` holds dependencies only.
       The [[fault]] entries ``complex_sigma_sign.patch`` and
       ``real_poles_exchanged.patch`` of ``signoff/gust.toml`` run their
       value tests in the patched copy, and so do the path stage's
       ``sta_side_pins_enabled`` and ``sta_other_edges_enabled``. The third
       fault of the plan, hot and cold swapped, waits for
       ``own:faults:hot_cold_swapped``.
   * - R10
     - moderate
     - A 100 um metal1 line with L = 0 and G = 1e-8 S/um sent to plain LTRA
       aborts, because ngspice's LTRA refuses a line with G > 0 unless it is
       an RG line.
     - Every line with G > 0 that is not a pure RG line runs as 20 LTRA
       sections with G lumped at their joints.
     - ``gust/wires/reference.py`` runs every line with G > 0 that is not an
       RG line as 20 LTRA sections.
       ``test_rc_line_with_conductance_on_ltra_sections`` in
       ``tests/test_reference.py`` runs this case (100 um of metal1, L = 0,
       G = 1e-8 S/um, behind 1 kohm into 5 fF) and holds it to the ladder
       within 1 %, and ``test_failed_run_names_its_deck`` sends the same
       metal1 line, behind 1 kohm with no load, to plain LTRA and sees
       ngspice refuse it. The study's configurations with L = 0 and G > 0
       run the same way.
   * - R11
     - moderate
     - Copying the shipped ``default_wire_load`` and
       ``default_wire_load_selection`` draws OpenSTA warnings 1142 to 1144,
       because the written library has no wire-load groups.
     - Only the stand-alone defaults are carried, and
       ``default_operating_conditions`` names the library's own group.
     - ``gust/kit.py`` reads only units, thresholds and stand-alone defaults.
       ``test_header_carries_no_wire_load`` in ``tests/test_kit.py`` and
       ``test_no_wire_load`` in ``tests/test_writer.py`` check that no
       wire-load key or group reaches a library, and
       ``test_header_and_conditions`` in ``tests/test_writer.py`` checks the
       library's own ``default_operating_conditions``. signoff's liberty
       check runs OpenSTA on every library.
   * - R12
     - moderate
     - The temperature coefficient was divided by d(25 C), which the sweep
       never simulates.
     - The coefficient divides by the mean of the hot and cold delays.
     - ``coefficient`` in ``gust/temperature/inversion.py``, held to a hand
       calculation in both orders of hot and cold by ``tests/test_inversion.py``,
       and against a deck of its own at each temperature by
       ``test_coefficient_against_a_second_simulation`` in
       ``tests/test_temperature_sweep.py``.
   * - time of flight
     - not graded
     - On lines whose time of flight is a large share of the Elmore delay,
       such as 2 mm of TopMetal2 behind buf_8, the two-pole model is 10 to
       38 % off in every class, because no two-pole response has a time of
       flight.
     - The gated family holds only electrically short lines, with a time of
       flight sqrt(L C) of at most 0.1 M1. Longer lines form a map that is
       run and reported and never gated. The wider bound that the real and
       double classes were first given for their closed forms was withdrawn
       by S4.
     - ``gust/wires/configurations.py`` places a configuration in the gated
       family by this rule, and the study gates only those. At commit
       ``2741eb0`` the 17 configurations beyond the family and the 30 long
       lines of 100 um to 3 mm were run and reported in the map, with model
       errors up to 15.5 % and 70.5 % (``doc/results.rst``).


Second review
=============

Rows S1 to S4 come from the section "Second review". The review worked S1
and S4 through with a numerical inversion of the line's exact response, and
S2 and S3 by reading the plan and signoff's configuration rules. The third
review changed two of these answers. T1 moved the ladder comparison of the
S1 wire to a listed miss, and T2 overrides part of S4.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 32 23

   * - id
     - severity
     - failing case
     - fix in the plan, or the reason for none
     - covered by
   * - S1
     - serious
     - 1 mm of TopMetal1 with L = 0.6 pH/um, R = 10 ohm, C = 80 fF,
       CT = 5 fF and Rs = 1 kohm. Its near-end model response starts at
       z2/c = 0.68, falls to 0.03 at 2 ps and rises through 0.5 only at
       59 ps. A bracket from t = 0 finds no upward crossing or one near 0 ps,
       and the INTERCONNECT delay then counts the driver's 59 ps a second
       time.
     - The near-end bracket starts at the first minimum of the response
       after t = 0. A unit test holds the near-end delay of this wire to a
       dense evaluation of the same two-pole, two-zero response. Its
       comparison with the ladder is a listed miss since T1.
     - ``test_near_end_of_s1_wire`` in ``tests/test_delay.py`` (59.24 ps).
       The SDF writer takes its near end from the same solver. The wire's
       far less near against the ladder is the listed miss
       ``test_topmetal1_wire_against_the_ladder`` in ``tests/test_sdf.py``,
       ``own:paths:probe:topmetal1-sdf``.
   * - S2
     - serious
     - One set of k factors, fitted about the nominal corner, goes into
       every library. Derated to 125 C, typ_0p90V_m40C and typ_1p65V_m40C
       must move in opposite directions, so one of the two moves the wrong
       way.
     - Each library's k factors are fitted about its own ``nom_voltage``
       and ``nom_temperature``, with ``k_temp`` at the library's own
       voltage. OpenSTA derates both libraries to 125 C, and the sign of
       each change is held to ngspice's.
     - The failing case itself is measured: the inversion sweep gives every
       arc of the six cells a negative coefficient at 0.90 V and a positive
       one at 1.65 V (``doc/results.rst``), and the sign test holds
       OpenSTA's hot minus cold of the ``inversion`` libraries to those
       signs. Each library's k factors are fitted about its own point by
       ``python -m gust temperature``. Its derating tests derate
       typ_0p90V_m40C and typ_1p65V_m40C to 125 C with ``set_pvt`` and
       hold all 16 signs to ngspice's, falling at 0.90 V and rising at
       1.65 V. The [[fault]] ``k_temp_sign`` of
       ``signoff/inversion.toml`` and
       ``test_k_temp_sign_patch_flips_every_derating`` in
       ``tests/test_kfactors.py`` are caught on those signs.
   * - S3
     - serious
     - The release set has 28 corners, and the two CI configurations judge
       7 of them, 4 with only two cells. An a221oi_1 that is still 8 % off
       at typ_0p90V_m40C after the last refinement round would be released
       without a judgement.
     - ``signoff/grid.toml`` judges all 28 corners and six cells and must
       pass before a release. A cell or corner that misses is left out and
       listed.
     - ``make grid`` runs ``signoff run signoff/grid.toml`` outside CI. Its
       run with the code of commit ``dc568f7``, on the template refined at
       the grid's ends (``57a5593``), ended in SIGNOFF PASS with 11504 of
       11504 arcs items, and so did its run at ``927c155``
       (``doc/results.rst``, The release grid). The check of that
       refinement for five cells with the last-crossing slew has not ended
       (``own:grid:ends-refinement``).
   * - S4
     - serious
     - At D = 0.2189 b^2 the exact two-pole 50 % time is 0.799 b, and both
       the real and the double closed form give 0.839 b, 5.05 % high. The
       plan had widened the real and double classes to 10 % or 0.2 ps for
       this error, so a real-class model 9 % wrong would pass.
     - No class carries a wider bound. The whole two-pole root is found in
       every class and reported beside the model. The double class is
       narrowed to \|D\| <= 1e-6 b^2, where its closed form is exact. T2
       keeps the paper's closed form as the real-class delay and gates it
       only where the form's premise holds.
     - ``test_whole_root_every_class``, ``test_class_boundaries`` and
       ``test_real_closed_form_within_its_truncation`` in
       ``tests/test_delay.py``. The wire study holds each class to 5 % or
       0.1 ps on the gated family, with the whole root in its report.


Third review
============

Rows T1 to T5 come from the section "Third review". It worked from short
calculations of the moments and responses, a state-space ladder of 50 to 800
sections, and OpenSTA 3.1.0 reading one built library.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 32 23

   * - id
     - severity
     - failing case
     - fix in the plan, or the reason for none
     - covered by
   * - T1
     - serious
     - The TopMetal1 wire that S1 put into the one-wire SDF test. The model
       gives 0.13 ps for far end less near end, and the ladder 0.63 to
       0.86 ps. The wire's own pin-to-pin time of 0.45 ps is short against
       its time of flight of 6.9 ps, so both pins climb a staircase. Behind
       300 ohm the model puts the far end first, which makes a negative
       INTERCONNECT.
     - The gated one-wire SDF test takes the metal1 wire and measures both
       pins at their first rise, once the ladder at 100 and at 400 sections
       agrees within a tenth of the bound. The TopMetal1 wire keeps its
       near-end unit test, and its ladder comparison becomes a listed miss.
       A far end before its near end stops the SDF writer with an error that
       names the wire. A path stage joins the gated family by its time of
       flight against the wire's own R(C/2 + CT), not against the stage's
       M1.
     - ``test_metal1_wire_behind_inv_2_against_the_ladder`` in
       ``tests/test_sdf.py`` takes 1 mm of metal1 with L = 0.3 pH/um behind
       inv_2 into nand3b_1 C at typ_1p20V_25C, with Rs measured and CT from
       the committed typ library. The ladder at 100 and at 400 sections must
       agree within 1 %, and the model must then lie within 10 % of it on
       each edge, both pins timed at their first rise. The TopMetal1 wire's
       comparison is the listed miss
       ``test_topmetal1_wire_against_the_ladder``,
       ``own:paths:probe:topmetal1-sdf``.
       ``test_far_end_before_the_near_end_fails`` puts the same wire behind
       300 ohm and sees the writer stop with an error that names it, and
       ``test_far_end_just_after_and_just_before_the_near_end`` puts Rs just
       either side of the point where the two ends meet. The path stage
       places each wire stage by its time of flight against the wire's own
       R(C/2 + CT) (``wire_class`` in ``gust/paths/correlate.py``, tested by
       ``test_wire_class_of_a_millimetre_of_metal1`` and
       ``test_wire_class_flight_rule_fails_on_top_metal`` in
       ``tests/test_correlate.py``).
   * - T2
     - serious
     - The requirements define the real-pole delay as the dominant-pole
       closed form. S4 put the whole two-pole root in its place, so the
       reports would judge a model that the user did not ask for, and the
       exchange of s1 and s2 moved no gated delay where D < 0.025 b^2.
     - The closed form is the real-class delay in the SDF, the gate and the
       histograms, with the whole root and Elmore reported beside it. The
       gated real family holds D >= 0.40 b^2, where the algebra alone puts
       the closed form's truncation at 1 % or less. Real configurations
       nearer the double pole go to the map with both errors.
     - The [[fault]] ``real_poles_exchanged.patch`` in
       ``signoff/gust.toml``, caught by
       ``test_real_closed_form_against_numpy_roots``, and again by the wire
       study's real-class gate in the [[fault]]
       ``real_poles_exchanged_in_the_study``, where all 30 real
       configurations missed. The gated real family starts at
       D = 0.40 b^2, and the 10 real configurations nearer the double pole
       are in the map with both errors.
   * - T3
     - serious
     - The k factors of slow_1p08V_125C, fast_1p32V_m40C and typ_1p20V_25C
       rest on no sweep at their own process, voltage or temperature, and
       four cells of the ``ci`` libraries have no sweep data at all.
     - Every written library gets direct decks at its own process for every
       cell it holds, at its voltage over -40, 25 and 125 C, and at its
       temperature at its voltage and 50 mV either side. One derating test
       is off tt, with slow_1p08V_125C derated to -40 C and compared with an
       ss run.
     - The derating test of slow_1p08V_125C to -40 C against ss runs at
       1.08 V, in ``python -m gust temperature``. Its inv_2 arcs and 2 of
       the 6 nand3b_1 arcs agree. The other 4 are listed misses
       ``own:temperature:derating/gust_slow_1p08V_125C/sg13g2_nand3b_1/...``,
       because nand3b_1's delay there is not monotone in temperature
       (``doc/results.rst``). ``test_k_temp_of_inv_2_against_two_direct_runs``
       in ``tests/test_kfactors.py`` holds one fitted factor to a second
       simulation.
   * - T4
     - moderate
     - ``set_operating_conditions typ_0p90V_125C`` on the typ_0p90V_m40C
       library stops OpenSTA with Error 475, because the library names only
       its own operating conditions.
     - The derating tests derate with ``set_pvt`` on the instance.
     - The three derating tests of ``python -m gust temperature``, and
       ``test_derating_holds_every_sign`` in ``tests/test_kfactors.py``,
       whose script is checked to hold no ``set_operating_conditions``.
   * - T5
     - moderate
     - The grid budget allowed 4.5 core-hours, but one pass over the 1008
       side states of the ``grid`` set takes 4 to 8 core-hours at the
       measured 0.15 to 0.3 s per table point, before any refinement.
     - The budget is recomputed by corner and by each cell's template.
       Refinement runs only at the nine corners at the ends of the grid.
     - ``own:grid:release-set``


Fourth review
=============

Rows U1 and U2 come from the section "Fourth review (changed path plan,
third turn)". Its reviewer read the changed plan against the requirements
and ran OpenSTA on toy cells.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 32 23

   * - id
     - severity
     - failing case
     - fix in the plan, or the reason for none
     - covered by
   * - U1
     - serious
     - xnor2_1 A with B = 1, or a221oi_1 C1 with its side inputs low, timed
       with ``set_case_analysis`` and ``set_disable_timing`` on the side
       pins. OpenSTA 3.1.0 still merges into the output slew the slews of
       the path pin's arcs whose ``when`` is false and of the group without
       ``when``. On gust's typ_1p20V_25C library the rising slew was
       114.8 ps where the path's own group gives 55.3 ps. The delay was
       right.
     - Before the first report, the script also disables every timing edge
       from the path pin to the output other than the one whose ``when``
       matches the side state. The slew test uses a stage whose side state
       is not the slowest.
     - The path stage's ``keep_edge`` procedure
       (``gust/paths/keep_edge.tcl``) keeps that one edge and disables the
       rest, beside the side-pin disables of P3.
       ``test_script_disables_side_pins_and_keeps_one_edge`` in
       ``tests/test_path_sta.py`` finds both kinds in the script before the
       first report, and ``test_keep_edge_leaves_the_side_state_group``
       holds OpenSTA's slew of one xnor2_1 to its B group's table.
       ``test_path_state_is_not_the_slowest`` checks that each side state
       of the path list on a pin with several is not that pin's slowest.
       ``test_xnor_side_slew_against_ngspice`` holds OpenSTA's slew after
       xnor2_1 A with B = 1, in the path ``xnor_side``, to ngspice within
       the path bound. Its rising-input case misses with both disables in
       place, where OpenSTA's slew is the B group's own table value, and is
       a listed miss, ``own:paths:probe:xnor-side-slew``, in
       ``test_xnor_side_slew_value_against_ngspice``. The [[fault]]
       entries ``sta_side_pins_enabled`` and
       ``sta_other_edges_enabled`` in ``signoff/gust.toml`` apply
       ``tests/faults/sta_side_pins_enabled.patch`` and
       ``tests/faults/sta_other_edges_enabled.patch`` to a copy, and each
       must make ``test_xnor_side_slew_against_ngspice`` fail. Since Y3 that
       test first holds the stage's own slew 20 % below the group without
       ``when``, which the falling input meets and the rising input does
       not (``own:paths:probe:xnor-side-blind``).
   * - U2
     - moderate
     - An arc whose temperature coefficient keeps one sign from 0.90 to
       1.65 V has no voltage pair around an inversion, so the grid sign test
       as written fails a valid result.
     - Such an arc is tested at the grid voltage where the ngspice difference
       is largest. An arc without a pair fails only where its sweep changes
       sign.
     - The CI sign test runs at 0.90 V and 1.65 V, where every arc of inv_2
       and nand3b_1 has one sign on each side, and the inversion table
       writes an arc without a crossing with its sign. The grid rule waits
       for ``own:grid:release-set``.


Probes of the third turn
========================

Rows P1 to P7 come from the section "Probes of the third turn". The section
gives no severities.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 32 23

   * - id
     - severity
     - failing case
     - fix in the plan, or the reason for none
     - covered by
   * - P1
     - not given
     - The drive table's Rs is the default arc's, the first pin in its
       slowest side state. a221oi_1 falls with 6102 ohm there and with
       3184 ohm on C1 at typ, so an SDF wire behind C1 would take twice its
       Rs.
     - The SDF takes the Rs of the path stage's own arc (cell, input pin,
       side state, output edge and corner), measured by the method of the
       drive stage and cached.
     - The path stage measures the Rs of every arc that drives a wire
       (``gust/paths/arcs.py``) and reads no drive table. Each corner's
       report lists these arcs with their Rs.
       ``test_a221oi_c1_arc_against_its_default_arc`` in
       ``tests/test_arcs.py`` measures a221oi_1 C1 in the side state of the
       path ``nand_aoi`` at typ and holds its falling Rs below 0.7 of the
       default arc's. ``test_single_state_arc_matches_the_drive_table_method``
       holds inv_2's one arc to its row of the drive table. The writer tests
       of V3 hold every INTERCONNECT to the Rs of its own arc.
   * - P2
     - not given
     - A probe path with two wires of 0.3 and 1 mm put only 1 to 6 % of its
       delay in the wires, so the path bound would not judge the SDF.
     - The wire-heavy paths hold 1 to 3 mm of metal1 or metal2 behind buf_8
       or inv_2.
     - The heavy paths of ``tests/cases/paths.toml``, sized for each
       corner. ``heavy_buf_metal1`` and ``heavy_buf_metal2`` hold buf_8
       behind metal1 and metal2 beyond the SDF family, and
       ``heavy_inv_metal1``, ``wire_inv_metal1`` and ``wire_inv_metal2``
       hold inv_2 behind metal1 and metal2 inside it. The path stage fails
       when, at a corner of the ``ci`` set and an input edge, fewer than two
       paths carry 30 % or more of their ngspice delay in wires, and when
       the rules of the SDF family (V2) fall short.
       ``test_heavy_shortfall_names_the_edge`` and
       ``test_heavy_share_at_and_below_the_limit`` in
       ``tests/test_correlate.py`` test the first rule, the tests of
       ``tests/test_family.py`` the others, and
       ``test_committed_list_has_heavy_wires`` in ``tests/test_pathlist.py``
       the list. The path bound judges these wires in the SPEF view and, on
       the gated paths, in the SDF view. Each run's wire shares are in
       ``build/reports/paths.md``, and the figures in ``doc/results.rst``.
   * - P3
     - not given
     - OpenSTA 3.1.0 merges the slews of arcs from constant side inputs into
       a cell's output. In a probe path the slew was twice ngspice's, and
       the next stage read 18 to 27 % slow.
     - ``set_disable_timing`` on the side-input pins, together with the
       edges of U1.
     - The path stage's OpenSTA script puts ``set_disable_timing`` on every
       side-input pin of a path's cells before the first report, which
       ``test_script_disables_side_pins_and_keeps_one_edge`` in
       ``tests/test_path_sta.py`` checks. The [[fault]]
       ``sta_side_pins_enabled`` drops those lines in a copy and is caught
       as in U1.
   * - P4
     - not given
     - The wire study, with configurations drawn by the generator with
       another seed, stopped after 10 minutes on one map line, 629 um of
       metal5 with G as 20 LTRA sections, which ended with "Timestep too
       small".
     - A failed map run is reported by name and stands on
       ``signoff/pending``, the study goes on, and a failed run in the gated
       family fails its class. The line itself failed because LTRA's RLC
       kernels overflow where alpha t = R t / 2L passes ln(DBL_MAX). A window
       that reaches alpha t = 700 runs LTRA's RC form with L dropped, and
       the report names it.
     - ``test_failed_map_run_leaves_the_study_going``,
       ``test_failed_map_run_fails_the_command_until_listed`` and
       ``test_failed_gated_run_fails_its_gate`` in ``tests/test_study.py``.
       ``test_written_kernel_line_on_ltra_against_its_ladder`` and
       ``test_rlc_kernels_overflow_where_alpha_t_passes_the_double_range`` in
       ``tests/test_reference.py``. The line is the written case
       ``tests/cases/wires/ci-ltra-kernel.toml`` of every wire study.
   * - P5
     - not given
     - The real closed form took abs(1 - s1/s2), so that the planted pole
       exchange gave a wrong number instead of a log domain error. The abs
       kept the product quiet about a real fault.
     - The spread is 2 sqrt(D) / (b + sqrt(D)), as the algebra gives it,
       with no abs. The planted patch takes the fast pole in place of the
       dominant one and fails on the delay's value by itself.
     - ``test_real_closed_form_against_numpy_roots`` in
       ``tests/test_delay.py``, whose first check is the delay. The
       [[fault]] entries ``real_poles_exchanged.patch`` and
       ``real_poles_exchanged_in_the_study`` in ``signoff/gust.toml``.
   * - P6
     - not given
     - The kit's pin capacitances are 16 to 20 % below gust's full-swing
       ones, in the direction that a three-cell chain's error on the falling
       input needs.
     - A stage after the first correlation takes each pin's capacitance over
       the part of the swing that sets the driver's delay.
     - Not built: ``own:paths:receiver-load``. The chain is the path
       ``chain``, whose figures are in ``doc/results.rst``.
   * - P7
     - not given
     - The model's step through a linear Rs overstates the pin-to-pin time
       of a wire that shields its driver. 1, 2 and 3 mm behind buf_8 read
       +11.6, +22.4 and +27.8 % against ngspice with the real cells, and no
       Rs fixes it. Gating the SDF view on every wire-heavy path would judge
       the delay paper's premise, not gust.
     - The SDF family holds the wires whose Rw is at most the Rs of their
       driving arc. The SDF view is gated on the paths whose wires lie in
       it and mapped beyond it, with every wire's error and Rw/Rs reported.
     - The SDF family of ``gust/paths/family.py``. The path stage gates the
       SDF view on the paths declared gated, which must be those whose wires
       all lie in the family, and reports the mapped paths. The SDF wires
       table of each corner's report gives every wire's Rw/Rs and its error
       against ngspice in both views and against the linear ladder.
       ``test_wire_either_side_of_rw_equal_rs`` and
       ``test_one_wire_in_and_one_beyond_is_mapped`` in
       ``tests/test_family.py`` place wires and paths, and
       ``test_sdf_view_judged_only_where_gated`` in
       ``tests/test_correlate.py`` judges each view. The figures are in
       ``doc/results.rst``.


Fifth review
============

Rows V1 to V4 come from the section "Fifth review (the SDF family)". Its
reviewer rebuilt the model and a ladder behind a linear Rs in numpy and read
the change that brought in the SDF family. The figures in the failing cases
are the review's.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 32 23

   * - id
     - severity
     - failing case
     - fix in the plan, or the reason for none
     - covered by
   * - V1
     - serious
     - The family's limit, Rw at most Rs, had no stated error budget, and
       mapping every wire beyond it would hide the model's own error there.
       At 3 mm of metal1 behind buf_8 the model is 7.7 % off a ladder behind
       a linear Rs, with its near end at 12.2 ps against 25.8 ps.
     - Every SDF wire also runs against the ladder behind a linear Rs and is
       gated there as in the wire study. Only the real cells against that
       ladder are mapped. The plan writes down the family's budget.
     - The path stage runs the linear ladder of every SDF wire at every
       corner and edge, and its SDF wire gate judges the model against it
       on the wire study's gated family (``wire_verdicts`` in
       ``gust/paths/stage.py``). The verdicts are in
       ``build/reports/paths.md``, and the figures in ``doc/results.rst``.
       The 3 mm wire lies beyond the SDF family and in the wire study's
       gated family. It is the listed miss
       ``test_shielded_near_end_against_the_ladder`` in
       ``tests/test_sdf_probes.py``, ``own:paths:probe:shielded-near-end``,
       and the path list keeps its mapped buf_8 wires at Rw/Rs of 2.1 to
       2.5. The budget is W3's.
   * - V2
     - serious
     - Membership changes with corner and edge. Behind inv_2 the family ends
       at 1.5 to 1.9 mm of metal1 at the fast corner and at 3.5 to 4.4 mm at
       the slow one, so one path cannot be heavy and gated at every corner,
       and a shift of Rs by 1 % could move a path into the map unseen.
     - The path list declares each path gated or mapped per corner and
       input edge, with lengths per corner. A path declared gated with a
       wire beyond the family, or fewer than two heavy gated paths at a
       corner and input edge, fails the run.
     - The keys ``sdf`` and ``length_um`` of ``gust/paths/pathlist.py``,
       tested by ``test_lengths_per_corner``,
       ``test_corner_without_a_length_fails``,
       ``test_declarations_per_corner_and_edge`` and the refusals of
       ``test_garbled_list_fails`` in ``tests/test_pathlist.py``, and on the
       committed list by ``test_committed_list_sizes_every_wire_where_it_runs``.
       The family checks of ``gust/paths/family.py``, tested by
       ``test_declared_gated_beyond_the_family_fails``,
       ``test_one_heavy_gated_path_fails`` and
       ``test_heavy_gated_share_at_and_below_the_limit`` in
       ``tests/test_family.py``. Each run's memberships are in
       ``build/reports/paths.md``.
   * - V3
     - serious
     - The one-wire test's rise and fall values lie 1.3 % apart, and inside
       the family halving or doubling Rs moves far less near by only 3 to
       5 %. A swapped edge or the Rs of a wrong arc would pass every path
       gate.
     - A writer test holds the SDF to a hand calculation within 1e-6, on
       a221oi_1 A1 against C1.
     - ``test_writer_against_the_hand_calculation`` in
       ``tests/test_sdf.py`` writes two a221oi_1 stages, entered by A1 and
       by C1, each behind metal1, with every Rs and CT different, and holds
       each INTERCONNECT to the closed forms within 1e-6.
       ``test_swapped_edges_and_arcs_move_every_value`` swaps the edges'
       and the arcs' Rs and sees every value move. The stage reads each
       written SDF back to its models (``check_sdf``, tested in
       ``tests/test_path_stage.py``), and
       ``test_opensta_reads_the_sdf_as_written`` holds OpenSTA's own copy of
       the file to the models.
   * - V4
     - serious
     - At fast_1p32V_m40C, buf_8 behind 2.5 to 3 mm of metal1 gives a near
       end that starts at z2/c of 0.53 to 0.58, so it never crosses one half
       upward.
     - The writer stops and names the wire. The paths beyond the family are
       sized per corner to stay clear of it.
     - ``test_near_end_that_never_crosses_fails`` in ``tests/test_sdf.py``
       puts buf_8, with its Rs measured, behind 3 mm of metal1 at
       fast_1p32V_m40C and sees the writer stop with an error that names
       the wire on both edges, and the path's own call stop too. The mapped
       buf_8 paths of ``tests/cases/paths.toml`` hold 1.4 mm of metal1 and
       1.9 mm of metal2 at fast_1p32V_m40C.


Sixth review
============

Rows W1 to W4 come from the section "Sixth review (fresh draws, LTRA, the
SDF budget; fourth turn)". Its reviewer read the changed wire study, LTRA
and SDF sections against the requirements, by reading only. The figures in
the failing cases are the review's.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 32 23

   * - id
     - severity
     - failing case
     - fix in the plan, or the reason for none
     - covered by
   * - W1
     - serious
     - seed2-real-19, TopMetal2 with L = 0.6 pH/um behind 751 ohm into
       3.3 fF, at a time of flight of 0.084 M1 and a D of about 0.97 b^2,
       lies in the gated real family and misses by +8.19 %. The class gate
       passes on the committed draw, and the plan still said that the two
       moments cost at most 3.7 %.
     - The plan states that the class gate runs on the committed draw. A
       miss of a fresh draw inside the family is a probe case, run as a
       listed miss and listed by name with its error, and it blocks a
       release like every row. The ``grid`` draw is expected to hold such
       misses, and the 3.7 % sentence is corrected. The plan does not move
       fresh-draw misses into the CI gate, because a failing case stays in
       as a listed miss that does not fail CI, and the limit is not moved
       after a miss either way.
     - The probe cases of ``tests/cases/wires/probes.toml``, run as listed
       misses by ``test_probe_case_against_its_ladder`` in
       ``tests/test_wire_probes.py``, with seed2-real-19 on the row
       ``own:wires:probe:model-flight``.
       ``test_every_probe_case_has_its_listed_row`` ties each case to its
       row.
   * - W2
     - serious
     - LTRA runs 1 to 3 % early on lines of R/Z0 of 1 to 2 behind a large
       Ls and CT. Choosing LTRA's settings by its distance to the ladder
       would tune the check to what it checks, and a rule in the line's own
       quantities cannot see the Ls, CT and window that set the error.
     - LTRA's compaction and largest step come from a rule in quantities
       known before the run, the window set by Rs, Ls and CT among them.
       The rule is set by LTRA's own convergence, where halving the step and
       tightening the compaction tenfold must move its delay by less than a
       tenth of the bound. The RC form is used only past the kernel limit,
       and each fresh-draw miss is a named case held to 1 % or 0.1 ps.
     - Not built: ``own:wires:probe:ltra-step``, which names the
       configurations of the fresh draws that miss.
   * - W3
     - serious
     - A gated heavy buf_8 path at Rw/Rs 0.9, where the premise costs
       18.2 % of the wire stage. At a wire share of 40 % and the cells'
       6.7 % at 0.90 V, the path reads about 11 %.
     - The budget is written as (1 - w) e_cell + w (e_premise + e_model),
       per driver and corner. Behind buf_8 a wire in the family is at most
       0.6 to 1.35 mm of metal1 and carries about 15 % of the path, so the
       premise takes at most about 2.7 %. Behind inv_2 the wire carries
       about 40 % and the premise takes about 3.4 %. At 0.90 V only inv_2
       and nand3b_1 are built. Where the sum does not close, the path fails
       and its cause is fixed.
     - The budget table of each corner's report
       (``PathResult.budget`` in ``gust/paths/correlate.py``, tested by
       ``test_budget_terms_by_hand`` and
       ``test_budget_of_a_path_without_wires_is_none`` in
       ``tests/test_correlate.py``), and the path bound on the SDF view's
       gated paths. ``edge_buf_metal1`` is the gated buf_8 path near
       Rw/Rs 0.9. The figures are in ``doc/results.rst``.
   * - W4
     - serious
     - buf_8 behind 0.5 mm of metal1 at typ, at Rw/Rs 0.58, lies in the
       family, but the path list could declare it mapped, since only a path
       declared gated beyond the family failed the run. The advice that the
       gated paths are best built behind inv_2 chose the gated set by its
       error.
     - A declaration that does not match the computed membership fails the
       run in either direction. Each corner and input edge of the ``ci``
       set needs a gated path behind buf_8 with Rw at least 0.8 of its Rs.
       The advice gives way to the physical reason that a strong driver's
       wire in the family is short.
     - The checks of ``gust/paths/family.py``, tested in
       ``tests/test_family.py`` by
       ``test_declared_gated_beyond_the_family_fails``,
       ``test_declared_mapped_inside_the_family_fails``,
       ``test_ci_corner_without_an_edge_path_fails``,
       ``test_edge_path_at_and_below_the_share``,
       ``test_edge_path_of_another_driver_does_not_count`` and
       ``test_inversion_corner_needs_only_the_gated_paths``. In the committed
       list ``edge_buf_metal1`` is the gated buf_8 path at the family's
       edge.


Eighth review
=============

Rows Y1 to Y3 come from the section "Eighth review (the group without
``when``; fifth turn)". Its reviewer read the rule that the group without
``when`` holds the largest value over the side states in each table.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 32 23

   * - id
     - severity
     - failing case
     - fix in the plan, or the reason for none
     - covered by
   * - Y1
     - claimed serious, refuted by measurement
     - The review score cannot show the rule holding 3,000 of 3,000 where
       the old rule missed, and if signoff compares a default slew with the
       slowest-delay state's slew, the rule fails on the grid points
       themselves and drops three cells.
     - The plan states how signoff judges a default group's slew, against
       the range of the states' ngspice slews at a point, and gives the
       run in which the rewritten CI libraries passed 1233 of 1233 arcs
       items.
     - ``signoff run signoff/gust.toml`` on the libraries of commit
       ``3cf503d``: 1233 of 1233 arcs items (``doc/results.rst``, The
       group without ``when``).
   * - Y2
     - minor
     - The committed sample holds the old slews, so the rebuilt check fails
       unless the sample is rewritten with the rule.
     - Every library and the sample are written again in one change.
     - Commit ``3cf503d`` carries the new sample, and signoff's rebuilt
       check holds it to the built library.
       ``test_default_group_is_the_largest_of_the_states`` in
       ``tests/test_default_group.py`` holds every table of its groups
       without ``when`` to the largest of the states at every point.
   * - Y3
     - minor
     - Under the rule, at a point where the path stage's own state has the
       largest slew, a script that loses a disable gives the same slew, so
       the path slew test would be blind there.
     - The test checks from the written Liberty that its stage's own slew
       is at least 20 % below the group's at that point before it times
       the path, and fails otherwise.
     - ``require_stage_below_default`` in ``tests/test_path_sta.py``, called
       first by ``test_xnor_side_slew_against_ngspice`` and by both fault
       tests, which judge only the input edges that meet it;
       ``test_stage_slew_over_the_share_fails`` and
       ``test_stage_slew_at_or_below_the_share_passes`` test its limit. The
       rising input misses it and stands listed as
       ``own:paths:probe:xnor-side-blind``.

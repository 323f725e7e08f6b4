"""Report stage tests"""

import re

import pytest

from gust import cli
from gust import corners as cornerlib
from gust.paths import report as pathreport
from gust.paths.correlate import DEFAULT_CALCULATOR, PathResult, StageResult, median
from gust.paths.sta import CalculatorRun, run_calculator
from gust.report import histogram as histogramlib
from gust.report import stage as reportstage
from gust.report.tables import ReportError, corner_summary, read_calculators, read_corner

PS = 1e-12
TYP = cornerlib.parse_corner("typ_1p20V_25C")


# binning

def test_binning_by_hand():
    # six made-up errors, three of them on bin edges
    values = [-3.0, -2.0, 0.0, 0.5, 1.999, 4.0]
    edges = histogramlib.edges_of(values, 2.0)
    counts = histogramlib.counts_of(values, edges)
    print(f"edges {edges}, counts {counts}")
    assert edges == [-4.0, -2.0, 0.0, 2.0, 4.0, 6.0]
    assert counts == [1, 1, 3, 0, 1]


def test_binning_of_one_value_on_an_edge():
    assert histogramlib.edges_of([2.0], 2.0) == [2.0, 4.0]
    assert histogramlib.counts_of([2.0], [2.0, 4.0]) == [1]


@pytest.mark.parametrize("value", [-4.000001, 6.0])
def test_value_outside_the_edges_fails(value):
    with pytest.raises(ValueError, match="lies outside the edges"):
        histogramlib.counts_of([value], [-4.0, -2.0, 0.0, 2.0, 4.0, 6.0])


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_value_not_finite_fails(value):
    with pytest.raises(ValueError, match="is not a finite number"):
        histogramlib.edges_of([1.0, value])


def test_empty_class_is_drawn_empty(tmp_path):
    values = {"real": [-3.0, -2.0, 0.0, 0.5, 1.999, 4.0]}
    edges, counts = histogramlib.histogram(values, ("real", "double", "complex"), 2.0)
    print(counts)
    assert counts == {"real": [1, 1, 3, 0, 1], "double": [0] * 5, "complex": [0] * 5}
    lines = histogramlib.markdown("test", edges, counts, bound=5.0)
    print("\n".join(lines))
    assert "| bin (%) | real (6) | double (0) | complex (0) |" in lines
    assert "| +0 to +2 | 3 | 0 | 0 |" in lines
    image = histogramlib.plot(tmp_path / "test.png", "test", edges, counts, bound=5.0)
    assert image.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_histogram_without_values_has_one_empty_bin_each_side():
    edges, counts = histogramlib.histogram({}, ("real",), 2.0)
    assert edges == [-2.0, 0.0, 2.0] and counts == {"real": [0, 0]}


def test_class_that_is_not_named_fails():
    with pytest.raises(ValueError, match="class 'triple' is not one of real, double"):
        histogramlib.histogram({"triple": [1.0]}, ("real", "double"))


# a build folder of made-up path reports

def cell(sta_ps, spice_ps, arc_class="negative_unate rise"):
    return StageResult(1, "cell", "p_u1/A", "p_u1/Y", "sg13g2_inv_2 A", arc_class, "rise",
                       sta_ps * PS, spice_ps * PS, 10 * PS, 10 * PS)


def path(name, error_percent, view="spef", calculator=DEFAULT_CALCULATOR, declared="gated",
         corner=TYP, input_edge="rise"):
    spice = 100.0
    sta = spice * (1 + error_percent / 100)
    return PathResult(view, name, corner.name, input_edge, sta * PS, spice * PS,
                      (cell(sta, spice),), declared, calculator)


def write_build(tmp_path, corners, results_of, runs=()):
    build = tmp_path / "build"
    reports = build / "reports"
    reports.mkdir(parents=True)
    (reports / "wires.md").write_text("# made-up wire study\n")
    (build / "drive").mkdir()
    for corner in corners:
        (build / "drive" / f"{corner.name}.csv").write_text("# made-up\n")
        pathreport.write_csv(reports / corner.name / "paths.csv", results_of(corner))
        pathreport.write_calculators(reports / corner.name / "calculators.csv", runs)
    return build


def index_rows(text, corner):
    """The rows of one corner's table in index.md, by name."""
    section = text.split(f"### {corner}\n", 1)[1].strip().split("\n\n", 1)[0]
    rows = {}
    for line in section.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        rows[cells[0]] = cells[1:]
    return rows


@pytest.mark.parametrize("order", [(+3.0, -5.0, +1.0), (-5.0, +1.0, +3.0)])
def test_index_table_against_the_corner_report(tmp_path, order):
    # unequal errors in both orders; the worst is the largest by size
    results = [path(f"p{index}", error) for index, error in enumerate(order)]
    results += [path(f"p{index}", error + 2, view="sdf") for index, error in enumerate(order)]
    build = write_build(tmp_path, [TYP], lambda corner: results)
    index = reportstage.run("typ_1p20V_25C", build, "pytest")
    text = index.read_text()
    rows = index_rows(text, TYP.name)
    print(rows)
    spef = rows[f"SPEF view, {DEFAULT_CALCULATOR}"]
    assert spef[0] == "3"
    assert spef[1] == f"{median(order):+.2f}"
    assert spef[2] == "-5.00"
    assert spef[3] == f"p{order.index(-5.0)} rise"
    sdf = rows["SDF view, gated"]
    shifted = [error + 2 for error in order]
    assert sdf[2] == f"{max(shifted, key=abs):+.2f}" == "+5.00"
    assert sdf[1] == f"{median(shifted):+.2f}"

    # the corner's rows read back, as the index reads them
    summary = corner_summary(read_corner(build / "reports" / TYP.name / "paths.csv"))
    assert [name for name, *_ in summary] == [f"SPEF view, {DEFAULT_CALCULATOR}", "SDF view, gated"]


def test_index_lists_calculators_and_histograms(tmp_path):
    results = [path("p0", 1.0), path("p0", 1.0, view="sdf"),
               path("p0", -30.0, calculator="lumped_cap")]
    runs = [CalculatorRun("lumped_cap", None, ()),
            CalculatorRun("arnoldi", "Error 2500: made-up refusal", ())]
    build = write_build(tmp_path, [TYP], lambda corner: results, runs)
    text = reportstage.run("typ_1p20V_25C", build, "pytest").read_text()
    rows = index_rows(text, TYP.name)
    print(rows)
    assert rows["SPEF view, lumped_cap"][2] == "-30.00"
    assert rows["SPEF view, arnoldi"][0] == "refused by OpenSTA: Error 2500: made-up refusal"
    figures = sorted(path.name for path in (build / "reports" / "figures").iterdir())
    print(figures)
    assert "cells_spef.png" in figures and "wires_lumped_cap.png" in figures
    assert "wires_arnoldi.png" not in figures
    assert text.count("#### ") == len(figures)


def test_fallback_calculators_carry_their_note(tmp_path):
    results = [path("p0", 1.0), path("p0", 1.0, calculator="prima"),
               path("p0", 1.0, calculator="ccs_ceff"), path("p0", 2.0, calculator="arnoldi")]
    runs = [CalculatorRun(name, None, ()) for name in ("prima", "ccs_ceff", "arnoldi")]
    build = write_build(tmp_path, [TYP], lambda corner: results, runs)
    text = reportstage.run("typ_1p20V_25C", build, "pytest").read_text()
    rows = index_rows(text, TYP.name)
    print(rows)
    assert rows["SPEF view, prima"][-1] == pathreport.FALLBACK_NOTE
    assert rows["SPEF view, ccs_ceff"][-1] == pathreport.FALLBACK_NOTE
    assert rows["SPEF view, arnoldi"][-1] == ""
    assert rows[f"SPEF view, {DEFAULT_CALCULATOR}"][-1] == ""
    assert "runs it as dmp_ceff_elmore" in pathreport.FALLBACK_NOTE

    # the summary of the path stage
    summary = pathreport.write_summary(
        tmp_path / "paths.md", {TYP.name: results}, "pytest"
    ).read_text()
    notes = {
        line.split("|")[2].strip(): line.split("|")[-2].strip()
        for line in summary.splitlines() if line.startswith(f"| {TYP.name} | ")
        and line.count("|") == 8
    }
    print(notes)
    assert notes["prima"] == notes["ccs_ceff"] == pathreport.FALLBACK_NOTE
    assert notes["arnoldi"] == notes[DEFAULT_CALCULATOR] == ""


# failures

def test_missing_corner_report_fails(tmp_path, capsys):
    build = write_build(tmp_path, [TYP], lambda corner: [path("p0", 1.0)])
    (build / "reports" / TYP.name / "paths.csv").unlink()
    status = cli.main(["report", "--corners", "typ_1p20V_25C", "--build", str(build)])
    said = capsys.readouterr().out
    print(said)
    assert status == 1
    assert f"FAIL: path report missing: {build}/reports/typ_1p20V_25C/paths.csv" in said
    assert not (build / "reports" / "index.md").exists()


@pytest.mark.parametrize("field, garbled, message", [
    ("error_pct", "x", "error_pct 'x' is not a number"),
    ("error_pct", "nan", "error_pct 'nan' is not finite"),
    ("view", "lef", "unknown view 'lef'"),
    ("calculator", "nosuch", "unknown calculator 'nosuch'"),
])
def test_garbled_row_fails(tmp_path, field, garbled, message):
    build = write_build(tmp_path, [TYP], lambda corner: [path("p0", 1.0), path("p1", 2.0)])
    report = build / "reports" / TYP.name / "paths.csv"
    lines = report.read_text().splitlines()
    header = lines[0].split(",")
    fields = lines[3].split(",")
    fields[header.index(field)] = garbled
    lines[3] = ",".join(fields)
    report.write_text("\n".join(lines) + "\n")
    with pytest.raises(ReportError, match=re.escape(f"{report} line 4: {message}")):
        read_corner(report)


def test_short_row_fails(tmp_path):
    build = write_build(tmp_path, [TYP], lambda corner: [path("p0", 1.0)])
    report = build / "reports" / TYP.name / "paths.csv"
    report.write_text(report.read_text() + "spef,typ_1p20V_25C\n")
    with pytest.raises(ReportError, match="line 4: 2 fields"):
        read_corner(report)


def test_missing_calculator_list_fails(tmp_path):
    build = write_build(tmp_path, [TYP], lambda corner: [path("p0", 1.0)])
    (build / "reports" / TYP.name / "calculators.csv").unlink()
    with pytest.raises(ReportError, match="calculator list missing"):
        reportstage.run("typ_1p20V_25C", build, "pytest")


def test_missing_wire_study_fails(tmp_path):
    build = write_build(tmp_path, [TYP], lambda corner: [path("p0", 1.0)])
    (build / "reports" / "wires.md").unlink()
    with pytest.raises(ReportError, match="wire study report missing"):
        reportstage.run("typ_1p20V_25C", build, "pytest")


def test_calculator_list_reads_back(tmp_path):
    runs = [CalculatorRun("arnoldi", None, ("Warning 1: made-up",)),
            CalculatorRun("prima", "Error 2: made-up", ())]
    written = pathreport.write_calculators(tmp_path / "calculators.csv", runs)
    assert read_calculators(written) == [
        ("arnoldi", "", "Warning 1: made-up"), ("prima", "Error 2: made-up", ""),
    ]


# OpenSTA's answer to a calculator

def test_refused_calculator_is_recorded_not_raised(tmp_path):
    script = tmp_path / "refused.tcl"
    script.write_text("set_delay_calculator nosuch\n")
    found = run_calculator(script, tmp_path, "nosuch")
    print(found)
    assert found.refused.startswith("Error")
    assert "nosuch" in found.refused
    assert (tmp_path / "refused.log").is_file()


def test_calculator_that_warns_is_recorded(tmp_path):
    script = tmp_path / "warns.tcl"
    script.write_text('puts "Warning 9: a made-up warning"\nset_delay_calculator arnoldi\n')
    found = run_calculator(script, tmp_path, "arnoldi")
    print(found)
    assert found.refused is None
    assert found.warnings == ("Warning 9: a made-up warning",)


def test_calculator_that_ran_clean(tmp_path):
    script = tmp_path / "clean.tcl"
    script.write_text("set_delay_calculator lumped_cap\n")
    found = run_calculator(script, tmp_path, "lumped_cap")
    assert found == CalculatorRun("lumped_cap", None, ())


def test_same_as_default_either_way():
    default = [path("p0", 1.0), path("p1", -2.0)]
    same = [path("p0", 1.0, calculator="prima"), path("p1", -2.0, calculator="prima")]
    other = [path("p0", 1.0, calculator="arnoldi"), path("p1", -2.5, calculator="arnoldi")]
    assert pathreport.same_as_default(default + same, "prima")
    assert not pathreport.same_as_default(default + other, "arnoldi")
    assert not pathreport.same_as_default(default, "arnoldi")


def test_judged_only_under_the_default_calculator():
    assert path("p0", 1.0).judged
    assert not path("p0", 1.0, calculator="arnoldi").judged
    assert not path("p0", 1.0, view="sdf", declared="mapped").judged

"""Wire study report"""

from dataclasses import replace

import pytest

from gust.wires import report
from gust.wires.delay import REAL
from gust.wires.reference import Failed

from test_wire_gate import outcome


def timed(name, ladder_seconds, ltra_seconds):
    item = outcome(name, REAL, 10.0, 10.0)
    return replace(item, ladder=replace(item.ladder, seconds=ladder_seconds),
                   ltra=replace(item.ltra, seconds=ltra_seconds))


@pytest.mark.parametrize("names", [("fast", "slow"), ("slow", "fast")])
def test_slowest_runs_in_both_orders(names):
    seconds = {"fast": (0.2, 1.5), "slow": (0.4, 9.0)}
    outcomes = [timed(name, *seconds[name]) for name in names]
    rows = report.slowest_rows(outcomes, count=1)
    print("\n".join(rows))
    assert rows[2:] == [
        "| ladder | slow | gated | 0.40 | ran |",
        "| LTRA | slow | gated | 9.00 | ran |",
    ]


def test_failed_run_counts_among_the_slowest():
    failed = Failed("LTRA", "ngspice exited with 1", "doAnalyses: TRAN:  Timestep too small", 101.4)
    outcomes = [timed("ran", 0.2, 1.5), replace(timed("lost", 0.3, 0.0), ltra=failed)]
    rows = report.slowest_rows(outcomes, count=1)
    assert rows[-1] == "| LTRA | lost | gated | 101.40 | failed |"

    # the failure table quotes ngspice's line, or the message where it printed none
    table = report.failure_rows(outcomes)
    print("\n".join(table))
    assert table[2] == "| lost | gated | LTRA | doAnalyses: TRAN:  Timestep too small | 101.40 |"
    quiet = replace(outcomes[1], ltra=replace(failed, said=None))
    assert "no error line; ngspice exited with 1" in report.failure_rows([quiet])[2]
    assert report.failure_rows([outcomes[0]]) == ["No reference run failed."]


def test_written_table_keeps_a_failed_run_without_values(tmp_path):
    failed = Failed("ladder", "ngspice exited with 1", "Error: unknown subckt", 0.3)
    lost = replace(timed("lost", 0.2, 1.5), ladder=failed)
    path = report.write_table(tmp_path / "wires.csv", [timed("ran", 0.2, 1.5), lost])
    header, ran, row = path.read_text().splitlines()
    columns = dict(zip(header.split(","), row.split(",")))
    print(columns)
    assert columns["ladder_far_ps"] == "" and columns["model_error_pct"] == ""
    assert columns["failed"] == "ladder" and columns["ladder_seconds"] == "0.300"
    assert columns["ltra_seconds"] == "1.500" and columns["ltra_form"] == "RC"

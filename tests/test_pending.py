"""Open items list tests"""

from pathlib import Path

import pytest

from gust.pending import PendingError, check, gate_rows, read_rows


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


# reading rows

def test_rows_skip_comments_and_blank_lines(tmp_path):
    path = write(
        tmp_path,
        "# open items\n\ngust:liberty:sg13g2_mux2_1/*/present  not characterised yet\n"
        "own:drive:stage  not built\n",
    )
    rows = read_rows(path)
    print(f"read {len(rows)} rows")
    assert [row.key for row in rows] == ["gust:liberty:sg13g2_mux2_1/*/present", "own:drive:stage"]
    assert rows[0].check == "liberty"
    assert rows[0].item == "sg13g2_mux2_1/*/present"
    assert rows[1].reason == "not built"


def test_missing_list_fails(tmp_path):
    with pytest.raises(PendingError, match="missing"):
        read_rows(tmp_path / "pending")


@pytest.mark.parametrize("line", ["gust  no check named", "gust:liberty", "gust::x  empty check"])
def test_garbled_key_fails(tmp_path, line):
    with pytest.raises(PendingError):
        read_rows(write(tmp_path, line + "\n"))


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(PendingError, match="no reason"):
        read_rows(write(tmp_path, "own:drive:stage\n"))


# accuracy gates

@pytest.mark.parametrize(
    "key",
    [
        "gust:arcs:sg13g2_inv_2/typ_1p20V_25C/delay/A-Y/fall",
        "gust:reference:typ_1p20V_25C",
        "inversion:arcs",
        "gust:goals:kit_median",
        "gust:*",
        "own:gate:wires-complex",
        "own:accuracy:paths",
    ],
)
def test_gate_rows_are_refused(tmp_path, key, capsys):
    path = write(tmp_path, f"own:drive:stage  not built\n{key}  misses its bound\n")
    assert [row.key for row in gate_rows(read_rows(path))] == [key]
    assert check(path) == 1
    assert "may not be pending" in capsys.readouterr().out


@pytest.mark.parametrize(
    "key",
    [
        "gust:liberty:sg13g2_a221oi_1/typ_1p20V_25C/present",
        "inversion:liberty:typ_0p90V_m40C/present",
        "gust:faults",
        "own:wires:study",
    ],
)
def test_open_rows_pass(tmp_path, key):
    path = write(tmp_path, f"{key}  not built yet\n")
    assert check(path) == 0


def test_project_list_holds_no_gate():
    # the committed list itself
    assert check(Path(__file__).parents[1] / "signoff" / "pending") == 0

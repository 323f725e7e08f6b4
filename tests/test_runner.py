"""ngspice runner and cache tests"""

import hashlib
import json
import pickle

import pytest

from gust.cells.characterise import deck_title
from gust.spice.runner import (
    Cache, SpiceError, _first_error, ngspice_version, parse_values, run_deck, run_deck_timed,
)

DECK = "deck.sp"
LOG = "deck.log"

GOOD_LOG = """\
Circuit: * gust nldm sg13g2_inv_2
No. of Data Rows : 1203
p0_d1               =  7.288273e-11 targ=  1.762161e-10 trig=  1.033333e-10
p0_s1               =  4.356916e-11 targ=  1.956657e-10 trig=  1.520966e-10
"""

# a resistive divider: small, and it needs no kit model
DIVIDER = """\
* gust runner probe {tag}
v1 top 0 1.2
r1 top half 1k
r2 half 0 {lower}

.control
set num_threads=1
op
let level = v(half)
print level
.endc
.end
"""


# measured values in the log

def test_parse_values_reads_each_value():
    values = parse_values(GOOD_LOG, ["p0_d1", "p0_s1"], DECK, LOG)
    assert values == {"p0_d1": 7.288273e-11, "p0_s1": 4.356916e-11}


def test_parse_values_garbled_value():
    text = GOOD_LOG.replace("p0_d1               =  7.288273e-11", "p0_d1 = garbage")
    with pytest.raises(SpiceError, match=r"unparsed value line .*p0_d1 = garbage.* deck\.sp .*deck\.log"):
        parse_values(text, ["p0_d1", "p0_s1"], DECK, LOG)


def test_parse_values_failed_measure():
    # ngspice prints these two lines for a measure whose crossing is missing
    text = GOOD_LOG + (
        "Error: measure  p0_d2  trig(TARG) : out of interval\n"
        " meas tran p0_d2 trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1 failed!\n"
    )
    with pytest.raises(SpiceError, match=r"deck\.sp"):
        parse_values(text, ["p0_d1", "p0_s1"], DECK, LOG)


def test_parse_values_failed_line_alone():
    text = GOOD_LOG + " meas tran p0_d2 trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1 failed!\n"
    with pytest.raises(SpiceError, match="failed!"):
        parse_values(text, ["p0_d1", "p0_s1"], DECK, LOG)


def test_parse_values_missing_value():
    with pytest.raises(SpiceError, match=r"no value for p0_d2 in deck\.sp \(log deck\.log\)"):
        parse_values(GOOD_LOG, ["p0_d1", "p0_s1", "p0_d2"], DECK, LOG)


def test_parse_values_value_printed_twice():
    with pytest.raises(SpiceError, match="printed twice"):
        parse_values(GOOD_LOG + GOOD_LOG, ["p0_d1", "p0_s1"], DECK, LOG)


@pytest.mark.parametrize(
    "line",
    [
        "Warning: singular matrix:  check node y",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1.25e-22: trouble with node y",
        "Error: unknown subckt: x1 y a vdd vss sg13g2_nokit_9",
    ],
    ids=["singular matrix", "timestep too small", "error line"],
)
def test_parse_values_simulator_trouble(line):
    with pytest.raises(SpiceError, match="ngspice reported") as caught:
        parse_values(GOOD_LOG + line + "\n", ["p0_d1", "p0_s1"], DECK, LOG)

    # the error carries ngspice's own line, also across a worker's pickle
    assert caught.value.said == line
    returned = pickle.loads(pickle.dumps(caught.value))
    assert (str(returned), returned.said) == (str(caught.value), line)


TIMESTEP = "doAnalyses: TRAN:  Timestep too small; time = 3.22575e-10, timestep = 2.8e-25"
MEASURE = "Error: measure  far  trig(TARG) : out of interval"


@pytest.mark.parametrize("lines, first", [
    ([TIMESTEP, MEASURE], TIMESTEP),
    ([MEASURE, TIMESTEP], MEASURE),
    (["Circuit: * probe", "No. of Data Rows : 12"], None),
])
def test_first_error_line_in_log_order(lines, first):
    assert _first_error("\n".join(["Circuit: * probe"] + lines) + "\n") == first


def test_missing_value_has_no_ngspice_line():
    with pytest.raises(SpiceError) as caught:
        parse_values(GOOD_LOG, ["p0_d1", "p0_s1", "p0_d2"], DECK, LOG)
    assert caught.value.said is None


def test_parse_values_empty_log():
    with pytest.raises(SpiceError, match="no value"):
        parse_values("", ["p0_d1"], DECK, LOG)


# failed runs

@pytest.mark.spice
@pytest.mark.parametrize(
    "body",
    [
        "v1 a 0 1\nr1 a 0 1k junk= =\n",
        ".include sg13g2_stdcell.spice\nv1 a 0 1\nx1 y a vdd 0 sg13g2_nokit_9\n",
    ],
    ids=["syntax error", "missing subcircuit"],
)
def test_failed_run_names_deck_and_log(kit, tmp_path, cache, body):
    text = f"* gust failing probe\n{body}.control\nop\nlet level = v(a)\nprint level\n.endc\n.end\n"
    failed = tmp_path / "failed"
    with pytest.raises(SpiceError) as caught:
        run_deck(kit, text, ["level"], tmp_path / "run", cache, failed)
    message = str(caught.value)
    print(message)

    # the error names the kept deck and log, and both exist
    kept = list(failed.iterdir())
    assert len(kept) == 1
    assert str(kept[0] / "deck.sp") in message
    assert str(kept[0] / "deck.log") in message
    assert (kept[0] / "deck.sp").read_text() == text
    assert (kept[0] / "deck.log").is_file()
    assert (kept[0] / ".spiceinit").read_text() == kit.spiceinit.read_text()

    # a failed run leaves nothing in the cache
    assert cache.get(text) is None
    assert not cache.folder.exists() or list(cache.folder.iterdir()) == []


@pytest.mark.spice
def test_failed_run_without_failed_folder_names_run_folder(kit, tmp_path, cache):
    text = "* gust failing probe\nv1 a 0 1\nr1 a 0 1k junk= =\n.control\nop\n.endc\n.end\n"
    run = tmp_path / "run"
    with pytest.raises(SpiceError) as caught:
        run_deck(kit, text, ["level"], run, cache)
    assert str(run / "deck.sp") in str(caught.value)
    assert str(run / "deck.log") in str(caught.value)


@pytest.mark.spice
def test_missing_measure_fails_and_is_not_cached(kit, tmp_path, cache):
    # the deck runs cleanly but prints no value called missing
    text = DIVIDER.format(tag="no such value", lower="1k")
    with pytest.raises(SpiceError, match="no value for missing"):
        run_deck(kit, text, ["level", "missing"], tmp_path / "run", cache)
    assert cache.get(text) is None


# cache

def hide_ngspice(monkeypatch, tmp_path):
    """Empty PATH, so that any ngspice run fails."""
    empty = tmp_path / "empty_path"
    empty.mkdir(exist_ok=True)
    monkeypatch.setenv("PATH", str(empty))


@pytest.mark.spice
def test_cache_hit_needs_no_ngspice(kit, tmp_path, cache, monkeypatch):
    text = DIVIDER.format(tag="hit", lower="1k")
    first = run_deck(kit, text, ["level"], tmp_path / "run", cache)
    print(f"first run: {first}")
    assert first["level"] == pytest.approx(0.6, rel=1e-6)

    # run again with ngspice out of reach: the values come from the cache
    hide_ngspice(monkeypatch, tmp_path)
    second = run_deck(kit, text, ["level"], tmp_path / "run_again", cache)
    assert second == first
    assert not (tmp_path / "run_again").exists()


@pytest.mark.spice
def test_changed_text_misses(kit, tmp_path, cache, monkeypatch):
    text = DIVIDER.format(tag="miss", lower="1k")
    run_deck(kit, text, ["level"], tmp_path / "run", cache)

    # add one character to a comment: a new key, so ngspice must run
    changed = text.replace("* gust runner probe miss", "* gust runner probe miss.")
    assert cache.key(changed) != cache.key(text)
    hide_ngspice(monkeypatch, tmp_path)
    with pytest.raises(SpiceError, match="not on PATH"):
        run_deck(kit, changed, ["level"], tmp_path / "run_changed", cache)

    # change only a value below the same title: the new deck's own result comes back
    monkeypatch.undo()
    other = DIVIDER.format(tag="miss", lower="3k")
    values = run_deck(kit, other, ["level"], tmp_path / "run_other", cache)
    assert values["level"] == pytest.approx(0.9, rel=1e-6)
    assert len(list(cache.folder.glob("*.json"))) == 2


@pytest.mark.spice
def test_partial_entry_runs_again(kit, tmp_path, cache, monkeypatch):
    # an entry without every expected name is not a hit
    text = DIVIDER.format(tag="partial", lower="1k")
    cache.put(text, {"other": 1.0})
    hide_ngspice(monkeypatch, tmp_path)
    with pytest.raises(SpiceError, match="not on PATH"):
        run_deck(kit, text, ["level"], tmp_path / "run", cache)


def test_cache_put_get_is_atomic(tmp_path):
    cache = Cache(tmp_path / "cache")
    assert cache.get("* deck a") is None
    cache.put("* deck a", {"p0_d1": 1.5e-11}, 0.25)
    cache.put("* deck b", {"p0_d1": 2.5e-11})

    # one JSON file per deck, named by the SHA-256 of its text, and no .part left
    names = sorted(path.name for path in cache.folder.iterdir())
    digests = [hashlib.sha256(text.encode()).hexdigest() for text in ("* deck a", "* deck b")]
    assert names == sorted(f"{digest}.json" for digest in digests)
    assert list(cache.folder.glob("*.part")) == []

    # read back
    stored = json.loads((cache.folder / f"{digests[0]}.json").read_text())
    assert stored == {"values": {"p0_d1": 1.5e-11}, "seconds": 0.25}
    assert cache.get("* deck a") == {"p0_d1": 1.5e-11}
    assert cache.get("* deck b") == {"p0_d1": 2.5e-11}
    assert cache.seconds("* deck a") == 0.25
    assert cache.seconds("* deck b") is None
    assert cache.seconds("* deck c") is None


@pytest.mark.spice
def test_timed_run_keeps_its_seconds_in_the_cache(kit, tmp_path, cache, monkeypatch):
    text = DIVIDER.format(tag="timed", lower="1k")
    values, seconds = run_deck_timed(kit, text, ["level"], tmp_path / "run", cache)
    print(f"first run: {values} in {seconds:.3f} s")
    assert values["level"] == pytest.approx(0.6, rel=1e-6)
    assert 0 < seconds < 60

    # the cached run gives the seconds recorded when it ran
    hide_ngspice(monkeypatch, tmp_path)
    again = run_deck_timed(kit, text, ["level"], tmp_path / "run_again", cache)
    assert again == (values, seconds)


@pytest.mark.spice
def test_entry_without_seconds_runs_again(kit, tmp_path, cache, monkeypatch):
    # an entry written before runs were timed is not a hit
    text = DIVIDER.format(tag="untimed", lower="1k")
    cache.put(text, {"level": 0.6})
    hide_ngspice(monkeypatch, tmp_path)
    with pytest.raises(SpiceError, match="not on PATH"):
        run_deck_timed(kit, text, ["level"], tmp_path / "run", cache)


def test_failed_put_leaves_no_part_file(tmp_path):
    # a value that JSON cannot hold makes json.dump fail halfway through the write
    cache = Cache(tmp_path / "cache")
    with pytest.raises(TypeError):
        cache.put("* deck a", {"p0_d1": object()})
    assert cache.get("* deck a") is None
    assert list(cache.folder.glob("*.part")) == []


@pytest.mark.spice
def test_run_leaves_no_part_file(kit, tmp_path, cache):
    run_deck(kit, DIVIDER.format(tag="part", lower="1k"), ["level"], tmp_path / "run", cache)
    assert len(list(cache.folder.glob("*.json"))) == 1
    assert list(cache.folder.glob("*.part")) == []


@pytest.mark.spice
def test_run_folder_holds_spiceinit(kit, tmp_path, cache):
    run_deck(kit, DIVIDER.format(tag="spiceinit", lower="1k"), ["level"], tmp_path / "run", cache)
    assert (tmp_path / "run" / ".spiceinit").read_text() == kit.spiceinit.read_text()


@pytest.mark.spice
def test_title_names_kit_and_simulator(kit):
    title = deck_title(kit, "probe")
    print(title)
    assert title.startswith("* gust probe | ")
    assert ngspice_version() in title
    assert str(kit.corner_lib) in title
    first_line = kit.versions.read_text().splitlines()[0].strip()
    assert first_line in title

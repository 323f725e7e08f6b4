"""Job executor tests"""

import os
import subprocess
import sys
import types

import pytest

from gust.cells.characterise import add_seconds
from gust.jobs import run_jobs, worker_folder


def square_in_folder(item, run_folder):
    """Job: square the item and name the folder and process it ran in."""
    assert run_folder == worker_folder()
    assert run_folder.is_dir()
    return item * item, run_folder.name, os.getpid()


def fail_on_three(item, run_folder):
    if item == 3:
        raise ValueError(f"job {item} failed")
    return item


def test_results_in_item_order(tmp_path):
    items = list(range(12))
    results = run_jobs(square_in_folder, items, 2, tmp_path, "test")
    assert [value for value, _, _ in results] == [item * item for item in items]

    # each worker process owns one run folder under the root; a worker that
    # started after the other had taken every job holds an empty one
    for _, folder, pid in results:
        assert folder == f"worker-{pid}"
    folders = {path.name for path in tmp_path.iterdir()}
    assert {folder for _, folder, _ in results} <= folders
    assert 1 <= len(folders) <= 2


def test_first_failure_is_raised(tmp_path):
    with pytest.raises(ValueError, match="job 3 failed"):
        run_jobs(fail_on_three, range(6), 2, tmp_path, "test")


def test_no_items(tmp_path):
    assert run_jobs(square_in_folder, [], 2, tmp_path, "test") == []


def test_worker_folder_outside_a_job():
    with pytest.raises(RuntimeError, match="outside a gust job"):
        worker_folder()


def spend_in_child(item, run_folder):
    """Job: spend item seconds of CPU in a child process, as an ngspice run does."""
    if item:
        code = f"import time\nend = time.process_time() + {item}\nwhile time.process_time() < end: pass"
        subprocess.run([sys.executable, "-c", code], check=True)
    return item


@pytest.mark.parametrize("items", [[0.6, 0.0], [0.0, 0.6]])
def test_core_seconds_follow_their_jobs(tmp_path, items):
    seconds = []
    run_jobs(spend_in_child, items, 2, tmp_path, "test", seconds=seconds)
    print(f"core-seconds {seconds} for jobs {items}")
    assert len(seconds) == 2
    busy = items.index(0.6)
    assert 0.6 <= seconds[busy] < 1.5
    assert seconds[1 - busy] < 0.2


@pytest.mark.parametrize("seconds, expected", [
    ([1.0, 2.0, 4.0], {"typ_1p20V_25C": 5.0, "slow_1p08V_125C": 2.0}),
    ([4.0, 2.0, 1.0], {"typ_1p20V_25C": 5.0, "slow_1p08V_125C": 2.0}),
    ([2.0, 4.0, 1.0], {"typ_1p20V_25C": 3.0, "slow_1p08V_125C": 4.0}),
])
def test_core_seconds_of_each_corner(seconds, expected):
    corner = types.SimpleNamespace
    work = [
        ("kit", "sg13g2_inv_2", corner(name="typ_1p20V_25C")),
        ("kit", "sg13g2_inv_2", corner(name="slow_1p08V_125C")),
        ("kit", "sg13g2_buf_8", corner(name="typ_1p20V_25C")),
    ]
    spent = {"typ_1p20V_25C": 0.0}
    add_seconds(spent, work, seconds)
    assert spent == expected

    # fail on a job without its seconds, and add nothing where no sum is kept
    with pytest.raises(ValueError):
        add_seconds({}, work, seconds[:2])
    add_seconds(None, work, seconds)

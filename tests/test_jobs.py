"""Job executor tests"""

import os

import pytest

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

    # each worker process owns one run folder under the root
    for _, folder, pid in results:
        assert folder == f"worker-{pid}"
    folders = {path.name for path in tmp_path.iterdir()}
    assert folders == {folder for _, folder, _ in results}
    assert 1 <= len(folders) <= 2


def test_first_failure_is_raised(tmp_path):
    with pytest.raises(ValueError, match="job 3 failed"):
        run_jobs(fail_on_three, range(6), 2, tmp_path, "test")


def test_no_items(tmp_path):
    assert run_jobs(square_in_folder, [], 2, tmp_path, "test") == []


def test_worker_folder_outside_a_job():
    with pytest.raises(RuntimeError, match="outside a gust job"):
        worker_folder()

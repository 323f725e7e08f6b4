"""Job executor"""

import os
import resource
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from tqdm import tqdm

_WORKER_FOLDER = None


def _start_worker(runs_root):
    global _WORKER_FOLDER
    _WORKER_FOLDER = Path(runs_root) / f"worker-{os.getpid()}"
    _WORKER_FOLDER.mkdir(parents=True, exist_ok=True)


def worker_folder():
    """Return this worker's own run folder."""
    if _WORKER_FOLDER is None:
        raise RuntimeError("worker_folder() called outside a gust job")
    return _WORKER_FOLDER


def _used_seconds():
    """CPU seconds of this worker and of the children it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def _call(function, item):
    # time the job in its worker, which runs one job at a time
    started = _used_seconds()
    result = function(item, worker_folder())
    return result, _used_seconds() - started


def default_jobs():
    return os.cpu_count() or 1


def run_jobs(function, items, jobs, runs_root, description, seconds=None):
    """Run function(item, run_folder) over items and return results in order.

    Each worker process owns one run folder under runs_root. The first
    failure is raised after the pool has stopped. Where seconds is a list,
    it receives each job's core-seconds in the order of items, its worker's
    and its ngspice runs' together.
    """
    items = list(items)
    if not items:
        return []
    results = [None] * len(items)
    used = [0.0] * len(items)
    jobs = max(1, min(int(jobs), len(items)))
    # show progress in CI logs too, at a slower refresh where no terminal reads it
    interval = 0.1 if sys.stderr.isatty() else 10
    progress = tqdm(total=len(items), desc=description, file=sys.stderr, mininterval=interval)
    with ProcessPoolExecutor(
        max_workers=jobs, initializer=_start_worker, initargs=(str(runs_root),)
    ) as pool:
        futures = {pool.submit(_call, function, item): index for index, item in enumerate(items)}
        try:
            for future in as_completed(futures):
                results[futures[future]], used[futures[future]] = future.result()
                progress.update(1)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
        finally:
            progress.close()
    if seconds is not None:
        seconds.extend(used)
    return results

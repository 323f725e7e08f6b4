"""Job executor"""

import os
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


def _call(function, item):
    return function(item, worker_folder())


def default_jobs():
    return os.cpu_count() or 1


def run_jobs(function, items, jobs, runs_root, description):
    """Run function(item, run_folder) over items and return results in order.

    Each worker process owns one run folder under runs_root. The first
    failure is raised after the pool has stopped.
    """
    items = list(items)
    if not items:
        return []
    results = [None] * len(items)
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
                results[futures[future]] = future.result()
                progress.update(1)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
        finally:
            progress.close()
    return results

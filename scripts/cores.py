"""Cores for the simulations that a command bench starts.

signoff gives each bench one core, and a command bench runs its first simulation on that
core. Further simulations at the same time each need a spare core: make keeps the machine's
count once, hands signoff all but the spare ones, and names the spare ones in
ZEBDUALRATE_SPARE_CORES as lock files that every bench of the run shares. Without that
variable (a bench run by hand) a bench runs its simulations one at a time.
"""

import contextlib
import fcntl
import os
import threading
import time
from pathlib import Path

SPARE_VARIABLE = "ZEBDUALRATE_SPARE_CORES"
POLL_SECONDS = 0.5


def spare_files():
    """The lock files of the spare cores, or none."""
    folder = os.environ.get(SPARE_VARIABLE, "")
    if not folder:
        return []
    path = Path(folder)
    if not path.is_dir():
        raise RuntimeError(f"{SPARE_VARIABLE} names {folder}, which is not a folder")
    return sorted(path.glob("core*"))


class Cores:
    """The bench's own core and the shared spare ones, at most `most` taken at a time."""

    def __init__(self, most):
        if most < 1:
            raise ValueError("a bench runs at least one simulation at a time")
        self.spares = spare_files()
        self.own = threading.Lock()
        self.taken = threading.Semaphore(most)

    @contextlib.contextmanager
    def take(self):
        with self.taken:
            while True:
                if self.own.acquire(blocking=False):
                    try:
                        yield
                    finally:
                        self.own.release()
                    return
                for path in self.spares:
                    with open(path, "a") as handle:
                        try:
                            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                        except BlockingIOError:
                            continue
                        try:
                            yield
                        finally:
                            fcntl.flock(handle, fcntl.LOCK_UN)
                        return
                time.sleep(POLL_SECONDS)


def run_in_order(tasks, most):
    """Run the callables of tasks {name: callable}, started in their order as cores come free.

    Returns {name: result}. After a failure no further task starts, the running ones end,
    and the first error is raised.
    """
    cores = Cores(most)
    results, errors, threads = {}, [], []
    failed = threading.Event()

    def one(name, task, ready):
        with cores.take():
            ready.set()
            if failed.is_set():
                return
            try:
                results[name] = task()
            except Exception as error:  # noqa: BLE001 - handed to the caller below
                errors.append(error)
                failed.set()

    for name, task in tasks.items():
        if failed.is_set():
            break
        ready = threading.Event()
        thread = threading.Thread(target=one, args=(name, task, ready))
        thread.start()
        threads.append(thread)
        # the next task waits until this one holds its core, so the order is kept
        while not ready.wait(POLL_SECONDS):
            if not thread.is_alive():
                break
    for thread in threads:
        thread.join()
    if errors:
        raise errors[0]
    return results

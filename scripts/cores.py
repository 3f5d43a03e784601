"""Cores for the simulations that a command bench starts.

signoff gives each bench one core, and a command bench runs its first simulation on that
core. Further simulations at the same time each need a spare core: make keeps the machine's
count once, hands signoff all but the spare ones, and names the spare ones in
ZEBDUALRATE_SPARE_CORES as lock files that every bench of the run shares. Without that
variable (a bench run by hand) a bench runs its simulations one at a time. While a bench with
priority waits for a core, the others take no spare one.
"""

import contextlib
import fcntl
import os
import threading
import time
from pathlib import Path

SPARE_VARIABLE = "ZEBDUALRATE_SPARE_CORES"
POLL_SECONDS = 0.5
WAITING = "waiting-"


def spare_folder():
    """The folder of the spare cores' lock files, or None."""
    folder = os.environ.get(SPARE_VARIABLE, "")
    if not folder:
        return None
    path = Path(folder)
    if not path.is_dir():
        raise RuntimeError(f"{SPARE_VARIABLE} names {folder}, which is not a folder")
    return path


class Cores:
    """The bench's own core and the shared spare ones, at most `most` taken at a time."""

    def __init__(self, most, priority=False):
        if most < 1:
            raise ValueError("a bench runs at least one simulation at a time")
        self.folder = spare_folder()
        self.spares = sorted(self.folder.glob("core*")) if self.folder else []
        self.priority = priority
        self.own = threading.Lock()
        self.taken = threading.Semaphore(most)

    def _yields(self):
        """A bench without priority leaves the spare cores to one that waits, if it still runs."""
        if self.priority or self.folder is None:
            return False
        for marker in self.folder.glob(WAITING + "*"):
            try:
                os.kill(int(marker.name[len(WAITING):].split("-")[0]), 0)
                return True
            except (ValueError, ProcessLookupError):
                continue
        return False

    @contextlib.contextmanager
    def _waiting(self):
        if not (self.priority and self.spares):
            yield
            return
        marker = self.folder / f"{WAITING}{os.getpid()}-{threading.get_ident()}"
        marker.touch()
        try:
            yield
        finally:
            marker.unlink(missing_ok=True)

    @contextlib.contextmanager
    def take(self):
        with self.taken:
            with self._waiting():
                place = self._acquire()
            try:
                yield
            finally:
                self._release(place)

    def _acquire(self):
        """The own core (None) or an open, locked spare file."""
        while True:
            if self.own.acquire(blocking=False):
                return None
            if not self._yields():
                for path in self.spares:
                    handle = open(path, "a")
                    try:
                        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        handle.close()
                        continue
                    return handle
            time.sleep(POLL_SECONDS)

    def _release(self, place):
        if place is None:
            self.own.release()
        else:
            fcntl.flock(place, fcntl.LOCK_UN)
            place.close()


def run_in_order(tasks, most, priority=False):
    """Run the callables of tasks {name: callable}, started in their order as cores come free.

    Returns {name: result}. After a failure no further task starts, the running ones end,
    and the first error is raised.
    """
    cores = Cores(most, priority)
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

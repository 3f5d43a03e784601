"""Simulations of a command bench: its own core plus the shared spare ones."""

import os
import threading
import time

import pytest

from scripts import cores


def _counting_tasks(count, log):
    lock = threading.Lock()
    state = {"running": 0, "most": 0}

    def task(index):
        def run():
            with lock:
                state["running"] += 1
                state["most"] = max(state["most"], state["running"])
                log.append(index)
            time.sleep(0.3)
            with lock:
                state["running"] -= 1
            return index * 10
        return run

    return {f"task{index}": task(index) for index in range(count)}, state


def _spares(tmp_path, count):
    folder = tmp_path / "cores"
    folder.mkdir()
    for index in range(count):
        (folder / f"core{index}").touch()
    return folder


def test_without_spare_cores_one_at_a_time(monkeypatch):
    monkeypatch.delenv(cores.SPARE_VARIABLE, raising=False)
    started = []
    tasks, state = _counting_tasks(4, started)
    results = cores.run_in_order(tasks, 4)
    assert results == {f"task{index}": index * 10 for index in range(4)}
    assert state["most"] == 1
    assert started == [0, 1, 2, 3]


def test_own_core_and_spares(monkeypatch, tmp_path):
    monkeypatch.setenv(cores.SPARE_VARIABLE, str(_spares(tmp_path, 2)))
    tasks, state = _counting_tasks(6, [])
    cores.run_in_order(tasks, 6)
    assert state["most"] == 3


def test_cap_below_the_free_cores(monkeypatch, tmp_path):
    monkeypatch.setenv(cores.SPARE_VARIABLE, str(_spares(tmp_path, 3)))
    tasks, state = _counting_tasks(5, [])
    cores.run_in_order(tasks, 2)
    assert state["most"] == 2


def test_spares_are_shared_between_benches(monkeypatch, tmp_path):
    # two benches, one spare: at most three simulations in all
    monkeypatch.setenv(cores.SPARE_VARIABLE, str(_spares(tmp_path, 1)))
    lock = threading.Lock()
    state = {"running": 0, "most": 0}

    def task():
        with lock:
            state["running"] += 1
            state["most"] = max(state["most"], state["running"])
        time.sleep(0.3)
        with lock:
            state["running"] -= 1

    benches = [threading.Thread(target=cores.run_in_order, args=({f"t{i}": task for i in range(4)}, 4)) for _ in range(2)]
    for bench in benches:
        bench.start()
    for bench in benches:
        bench.join()
    assert state["most"] == 3


def test_failure_stops_later_tasks(monkeypatch):
    monkeypatch.delenv(cores.SPARE_VARIABLE, raising=False)
    started = []

    def failing():
        started.append("bad")
        raise RuntimeError("ngspice stopped")

    def fine():
        started.append("fine")
        return 1

    with pytest.raises(RuntimeError, match="ngspice stopped"):
        cores.run_in_order({"bad": failing, "later": fine}, 1)
    assert started == ["bad"]


def test_missing_spare_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv(cores.SPARE_VARIABLE, str(tmp_path / "nowhere"))
    with pytest.raises(RuntimeError, match="not a folder"):
        cores.run_in_order({"one": lambda: 1}, 1)


def test_priority_bench_takes_the_spares_first(monkeypatch, tmp_path):
    # a bench without priority holds its own core and takes no spare while the other waits
    folder = _spares(tmp_path, 2)
    monkeypatch.setenv(cores.SPARE_VARIABLE, str(folder))
    low = cores.Cores(3)
    high = cores.Cores(3, priority=True)
    (folder / f"{cores.WAITING}{os.getpid()}-1").touch()
    with low.take():
        assert low._yields()
        assert high._acquire() is None
        spare = high._acquire()
        assert spare is not None
        high._release(spare)
    (folder / f"{cores.WAITING}{os.getpid()}-1").unlink()
    assert not low._yields()


def test_stale_waiting_marker_is_ignored(monkeypatch, tmp_path):
    folder = _spares(tmp_path, 1)
    monkeypatch.setenv(cores.SPARE_VARIABLE, str(folder))
    # no process has this number
    (folder / f"{cores.WAITING}4194305-1").touch()
    assert not cores.Cores(2)._yields()

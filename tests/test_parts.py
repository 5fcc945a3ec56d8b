import subprocess
import sys
import threading
import time

import pytest

from voltlaunch import parts

BUSY = [sys.executable, "-c", "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.3: pass"]


def test_child_cpu_goes_to_its_part(tmp_path):
    parts.SPENT.clear()
    with parts.part("busy"):
        assert parts.run_child(BUSY, tmp_path, tmp_path / "busy.log", 60) == 0
    assert 0.25 < parts.SPENT["busy"] < 2.0
    with parts.part("idle"):
        assert parts.run_child([sys.executable, "-c", "pass"], tmp_path, tmp_path / "idle.log", 60) == 0
    assert parts.SPENT["idle"] < parts.SPENT["busy"]


def test_child_exit_code_and_timeout(tmp_path):
    assert parts.run_child([sys.executable, "-c", "raise SystemExit(3)"], tmp_path, tmp_path / "x.log", 60) == 3
    with pytest.raises(subprocess.TimeoutExpired):
        parts.run_child([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path, tmp_path / "y.log", 0.5)


def fake_room(calls, free):
    def room(gb, still_needed=None, priority=None):
        calls.append((gb, priority))
        return free
    return room


def test_side_by_side_returns_every_part():
    calls = []
    started = threading.Event()

    def eye():
        # holds the first worker until the second has taken a part
        assert started.wait(10)
        return "EYE"

    def pulses():
        started.set()
        return "PULSES"

    tasks = [("eye", eye), ("pulses", pulses), ("static", lambda: "STATIC")]
    done = parts.side_by_side(tasks, workers=2, side_gb=2.3, priority=0, room=fake_room(calls, free=True))
    assert done == {"eye": "EYE", "pulses": "PULSES", "static": "STATIC"}
    assert calls and all(call == (2.3, 0) for call in calls)


def test_first_worker_runs_all_without_room():
    calls = []
    order = []
    tasks = [(name, lambda name=name: order.append(name)) for name in ("lane", "pulses")]
    parts.side_by_side(tasks, workers=2, side_gb=2.3, room=fake_room(calls, free=False))
    assert order == ["lane", "pulses"]


def test_side_by_side_runs_at_once_when_there_is_room():
    both = threading.Barrier(2, timeout=10)
    tasks = [("a", both.wait), ("b", both.wait)]
    parts.side_by_side(tasks, workers=2, side_gb=1.0, room=fake_room([], free=True))


def test_error_of_a_part_is_raised():
    def broken():
        raise ValueError("deck failed")
    with pytest.raises(ValueError, match="deck failed"):
        parts.side_by_side([("a", lambda: 1), ("b", broken)], workers=2, side_gb=1.0,
                           room=fake_room([], free=True))


def test_cpu_figures_count_from_the_snapshot():
    parts.add("lane", 5.0)
    since = parts.snapshot()
    parts.add("lane", 2.0)
    parts.add("codes", 0.5)
    assert parts.cpu_figures(since, ("lane", "codes", "figures")) == {
        "cpu_lane_s": pytest.approx(2.0), "cpu_codes_s": pytest.approx(0.5), "cpu_figures_s": 0.0}


def test_side_worker_stops_waiting_once_no_part_is_left():
    def room(gb, still_needed=None, priority=None):
        for _ in range(2000):
            if not still_needed():
                return False
            time.sleep(0.005)
        raise AssertionError("the side worker waited on with nothing left to take")

    order = []
    tasks = [(name, lambda name=name: order.append(name)) for name in ("lane", "pulses")]
    parts.side_by_side(tasks, workers=2, side_gb=2.3, room=room)
    assert order == ["lane", "pulses"]

import os
import subprocess
import threading
import time

import pytest

from voltlaunch import memory


def meminfo(tmp_path, text):
    path = tmp_path / "meminfo"
    path.write_text(text)
    return path


def test_total_from_meminfo(tmp_path):
    path = meminfo(tmp_path, "MemTotal:       24576000 kB\nMemFree:         1000 kB\n")
    assert memory.total_gb(path) == pytest.approx(24576000 / 1024 ** 2)
    assert memory.budget_gb(path) == pytest.approx(24576000 / 1024 ** 2 - memory.RESERVE_GB)


@pytest.mark.parametrize("text", ["MemFree: 1000 kB\n", "MemTotal: lots kB\n", "MemTotal: 1000 MB\n"])
def test_missing_or_garbled_meminfo_fails(tmp_path, text):
    with pytest.raises(memory.LedgerError):
        memory.total_gb(meminfo(tmp_path, text))


def ended_pid():
    process = subprocess.Popen(["true"])
    process.wait()
    return process.pid


def test_booked_sums_live_and_drops_ended(tmp_path):
    (tmp_path / f"{os.getpid()}-1.gb").write_text("2.9\n")
    (tmp_path / f"{os.getpid()}-2.gb").write_text("0.9\n")
    ended = tmp_path / f"{ended_pid()}-1.gb"
    ended.write_text("2.3\n")
    assert memory.booked(tmp_path) == pytest.approx(3.8)
    assert not ended.exists()


@pytest.mark.parametrize("text", ["", "much\n", "-1\n"])
def test_garbled_booking_fails(tmp_path, text):
    (tmp_path / f"{os.getpid()}-1.gb").write_text(text)
    with pytest.raises(memory.LedgerError):
        memory.booked(tmp_path)


def test_booking_waits_for_room_then_fails_by_count(tmp_path):
    with memory.booking(2.9, folder=tmp_path, budget=4.0):
        with pytest.raises(memory.LedgerError, match="3 polls"):
            with memory.booking(2.3, folder=tmp_path, budget=4.0, poll_s=0, max_polls=3):
                pass
        with memory.booking(1.0, folder=tmp_path, budget=4.0, poll_s=0, max_polls=1) as path:
            assert memory.booked(tmp_path) == pytest.approx(3.9)
    assert not path.exists()
    assert memory.booked(tmp_path) == 0


def test_first_deck_waits_for_room(tmp_path):
    # another bench's deck fills the budget; the first deck of this one waits until it ends
    other = subprocess.Popen(["sleep", "30"])
    (tmp_path / f"{other.pid}-1.gb").write_text("3.0\n")
    admitted = []

    def first_deck():
        with memory.booking(2.3, folder=tmp_path, budget=4.0, poll_s=0.01, max_polls=3000) as path:
            admitted.append(path)

    deck = threading.Thread(target=first_deck)
    deck.start()
    try:
        for _ in range(500):
            if list(tmp_path.glob("*.wait")):
                break
            time.sleep(0.01)
        assert list(tmp_path.glob("*.wait")) and not admitted
    finally:
        other.kill()
        other.wait()
    deck.join(timeout=30)
    assert admitted and admitted[0] is not None
    assert not list(tmp_path.glob("*.gb")) and not list(tmp_path.glob("*.wait"))


def test_room_books_nothing_and_gives_up_when_not_needed(tmp_path):
    assert memory.room(2.0, folder=tmp_path, budget=4.0, poll_s=0, max_polls=1)
    assert memory.booked(tmp_path) == 0
    with memory.booking(3.0, folder=tmp_path, budget=4.0):
        assert not memory.room(2.0, folder=tmp_path, budget=4.0, poll_s=0, still_needed=lambda: False)
        with pytest.raises(memory.LedgerError, match="2 polls"):
            memory.room(2.0, folder=tmp_path, budget=4.0, poll_s=0, max_polls=2)


def test_booking_no_longer_needed_yields_none(tmp_path):
    with memory.booking(3.0, folder=tmp_path, budget=4.0):
        with memory.booking(2.0, folder=tmp_path, budget=4.0, poll_s=0, still_needed=lambda: False) as path:
            assert path is None
        assert memory.booked(tmp_path) == pytest.approx(3.0)


def test_booking_larger_than_budget_fails(tmp_path):
    with pytest.raises(memory.LedgerError):
        with memory.booking(5.0, folder=tmp_path, budget=4.0):
            pass


def test_more_urgent_waiter_goes_first(tmp_path):
    # a live booking waits at priority 0: a priority 1 booking waits behind it, in both orders
    (tmp_path / f"{os.getpid()}-90.wait").write_text("0\n")
    with pytest.raises(memory.LedgerError, match="2 polls"):
        with memory.booking(1.0, folder=tmp_path, budget=4.0, poll_s=0, max_polls=2, priority=1):
            pass
    with memory.booking(1.0, folder=tmp_path, budget=4.0, poll_s=0, max_polls=1, priority=0) as path:
        assert path is not None
    (tmp_path / f"{os.getpid()}-90.wait").write_text("1\n")
    with memory.booking(1.0, folder=tmp_path, budget=4.0, poll_s=0, max_polls=1, priority=0) as path:
        assert path is not None
    assert not list(tmp_path.glob(f"{os.getpid()}-*.gb"))


def test_waiter_of_an_ended_process_is_dropped(tmp_path):
    ended = tmp_path / f"{ended_pid()}-1.wait"
    ended.write_text("0\n")
    with memory.booking(1.0, folder=tmp_path, budget=4.0, poll_s=0, max_polls=1, priority=1) as path:
        assert path is not None
    assert not ended.exists()


def test_a_waiting_booking_leaves_its_mark_and_removes_it(tmp_path):
    seen = []

    def needed():
        seen.append(sorted(p.suffix for p in tmp_path.glob("*.wait")))
        return len(seen) < 3

    with memory.booking(3.0, folder=tmp_path, budget=4.0):
        with memory.booking(2.0, folder=tmp_path, budget=4.0, poll_s=0, still_needed=needed) as path:
            assert path is None
    assert seen[1] == [".wait"]
    assert not list(tmp_path.glob("*.wait"))


@pytest.mark.parametrize("text", ["", "soon\n"])
def test_garbled_waiting_booking_fails(tmp_path, text):
    (tmp_path / f"{os.getpid()}-1.wait").write_text(text)
    with pytest.raises(memory.LedgerError):
        with memory.booking(1.0, folder=tmp_path, budget=4.0, poll_s=0, max_polls=1):
            pass


def test_booking_waits_for_a_core(tmp_path, monkeypatch):
    monkeypatch.setattr(memory, "SLOTS", 1)
    with memory.booking(0.5, folder=tmp_path, budget=20.0):
        with pytest.raises(memory.LedgerError, match="2 polls"):
            with memory.booking(0.5, folder=tmp_path, budget=20.0, poll_s=0, max_polls=2):
                pass
    with memory.booking(0.5, folder=tmp_path, budget=20.0, poll_s=0, max_polls=1) as path:
        assert path.exists()


def test_fits_needs_memory_and_a_core():
    assert memory.fits(2.0, 1.0, 4.0, running=1, slots=2)
    assert not memory.fits(2.0, 1.0, 4.0, running=2, slots=2)
    assert not memory.fits(3.5, 1.0, 4.0, running=0, slots=2)

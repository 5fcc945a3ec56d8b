"""Memory bookings of the simulator runs that share the machine.

A schematic deck of the driver holds 2.2 GB and the whole lane 2.9 GB from the moment it
is parsed, because every kit transistor carries its own model cards. The sign-off command
starts nine benches at once, and a bench may start a second deck beside its first. So each
bench books the memory of its main run when it starts, and a deck run beside it waits until
the bookings of every bench on the machine leave room for it:

    booked + wanted <= total memory - RESERVE_GB

A booking is a file in a folder shared by all benches (one file a booking, named by the
booking process), read under a file lock. The booking of a process that has ended no longer
counts, so a bench killed by the sign-off command frees its memory.
"""

import fcntl
import os
import tempfile
import time
from contextlib import contextmanager
from pathlib import Path

# The reserve leaves room for one second deck beside nine main decks, and for the benches
# that the sign-off command starts late, after its first jobs end (ten benches on nine jobs):
# with 1.5 GB, two calibration benches that started after two second decks took the free
# memory down to 1.6 GB (doc/run_cost.md).
RESERVE_GB = 2.5
POLL_S = 2.0
MAX_POLLS = 3600

# booked sizes, from the peak memory that each deck printed (README, run cost)
LANE_GB = 2.9
DRIVER_GB = 2.3
CAL_GB = 0.9

# priorities of second decks, the most urgent first: a lane's pulse deck, whose bench has
# the longest run of all beside it, then the decks of the driver bench
LANE_SIDE = 0
DRIVER_SIDE = 1

_serial = 0


class LedgerError(RuntimeError):
    pass


def ledger_dir():
    folder = Path(os.environ.get("VOLTLAUNCH_LEDGER")
                  or Path(tempfile.gettempdir()) / f"voltlaunch-memory-{os.getuid()}")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def total_gb(meminfo="/proc/meminfo"):
    """MemTotal of the machine in GB; a missing or unreadable line fails."""
    for line in Path(meminfo).read_text().splitlines():
        words = line.split()
        if words and words[0] == "MemTotal:":
            if len(words) != 3 or words[2] != "kB" or not words[1].isdigit():
                raise LedgerError(f"unreadable MemTotal line in {meminfo}: {line!r}")
            return int(words[1]) / 1024 ** 2
    raise LedgerError(f"no MemTotal line in {meminfo}")


def budget_gb(meminfo="/proc/meminfo"):
    return total_gb(meminfo) - RESERVE_GB


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def booked(folder, is_alive=alive):
    """Sum of the live bookings in GB; the files of ended processes are removed."""
    total = 0.0
    for path in sorted(folder.glob("*.gb")):
        pid_text = path.stem.split("-")[0]
        try:
            pid = int(pid_text)
            size = float(path.read_text())
        except (ValueError, OSError) as error:
            raise LedgerError(f"unreadable booking {path}: {error}") from error
        if size <= 0:
            raise LedgerError(f"booking {path} holds {size} GB")
        if is_alive(pid):
            total += size
        else:
            path.unlink(missing_ok=True)
    return total


def fits(booked_gb, wanted_gb, budget):
    return booked_gb + wanted_gb <= budget


@contextmanager
def _locked(folder):
    with open(folder / "lock", "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def _name():
    global _serial
    _serial += 1
    return f"{os.getpid()}-{_serial}"


def _write(path, text):
    scratch = path.with_name(path.name + ".tmp")
    scratch.write_text(text)
    scratch.replace(path)
    return path


def waiting_ahead(folder, priority, own=None, is_alive=alive):
    """Whether a live booking waits with a more urgent priority (a smaller number) than this one."""
    for path in sorted(folder.glob("*.wait")):
        if path.name == own:
            continue
        try:
            pid = int(path.stem.split("-")[0])
            value = int(path.read_text())
        except (ValueError, OSError) as error:
            raise LedgerError(f"unreadable waiting booking {path}: {error}") from error
        if not is_alive(pid):
            path.unlink(missing_ok=True)
        elif value < priority:
            return True
    return False


def _admit(folder, wanted_gb, wait, limit, poll_s, max_polls, still_needed, priority):
    """Path of the booking once admitted, or None when it is no longer needed."""
    name = _name()
    waiting = folder / f"{name}.wait"
    try:
        for _ in range(max_polls):
            if still_needed is not None and not still_needed():
                return None
            with _locked(folder):
                if not wait or (fits(booked(folder), wanted_gb, limit)
                                and not waiting_ahead(folder, priority, waiting.name)):
                    return _write(folder / f"{name}.gb", f"{wanted_gb}\n")
                if not waiting.exists():
                    _write(waiting, f"{priority}\n")
            time.sleep(poll_s)
    finally:
        waiting.unlink(missing_ok=True)
    raise LedgerError(f"no room for {wanted_gb} GB after {max_polls} polls")


@contextmanager
def booking(wanted_gb, wait=True, folder=None, budget=None, poll_s=POLL_S, max_polls=MAX_POLLS,
            still_needed=None, priority=1):
    """Books wanted_gb for the block; with wait, first waits until it fits the budget.

    The main run of a bench books without waiting: the sign-off command's job count already
    allows for it. A waiting booking goes ahead only when no live booking with a more urgent
    priority (a smaller number) waits as well. A waiting booking that is no longer needed
    (still_needed() false) yields None. Waiting is bounded by a number of polls; running out
    of them fails."""
    folder = Path(folder) if folder else ledger_dir()
    limit = budget_gb() if budget is None else budget
    if wanted_gb <= 0 or wanted_gb > limit:
        raise LedgerError(f"cannot book {wanted_gb} GB of a {limit:.1f} GB budget")
    path = _admit(folder, wanted_gb, wait, limit, poll_s, max_polls, still_needed, priority)
    try:
        yield path
    finally:
        if path is not None:
            path.unlink(missing_ok=True)

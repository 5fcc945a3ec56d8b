"""Memory bookings of the simulator runs that share the machine.

On the kit's subcircuits a deck of the driver held 3.6 GB and the whole lane 4.2 GB from the
moment it was parsed, because every kit transistor carried its own model cards; on shared
cards (voltlaunch.fetcards) they hold far less. The sign-off command starts many benches at
once and a bench may run two decks at a time, so more decks can ask to run than the machine
has memory or cores for. Every deck therefore books its own size for as long as it runs, and
waits until the bookings of every bench on the machine leave room and a core:

    booked + wanted <= total memory - RESERVE_GB, and fewer than SLOTS decks running

A booking is a file in a folder shared by all benches (one file a booking, named by the
booking process), read under a file lock. The booking of a process that has ended no longer
counts, so a bench killed by the sign-off command frees its memory. Only a deck that runs
holds a booking, never one that waits, so every booking is freed when its deck ends and no
two decks can wait on each other.
"""

import fcntl
import os
import tempfile
import time
from contextlib import contextmanager
from pathlib import Path

# With 1.5 GB kept free, two calibration benches that started late, after two second decks
# had been admitted, took the machine's free memory down to 1.6 GB (doc/run_cost.md).
RESERVE_GB = 2.5
POLL_S = 2.0
MAX_POLLS = 3600

# one ngspice run a core
SLOTS = os.cpu_count() or 1

# booked sizes of decks on shared model cards, 1.7 to 2.4 times the peaks that the benches
# printed in CI (0.25 GB for a lane deck, 0.23 for the driver's, 0.30 for the stage's AC deck
# and 0.20 for a calibration run, doc/run_cost.md); the replica sweeps hold under 0.1 GB and
# book nothing
LANE_GB = 0.6
DRIVER_GB = 0.5
STAGE_GB = 0.5
CAL_GB = 0.4

# decks left on the kit's subcircuits, where the header turns mismatch on: the largest such
# deck, and the calibration decks of the mismatch samples (1.60 GB)
KIT_CARDS_GB = 4.4
CAL_KIT_GB = 1.7

# priorities of waiting decks, the most urgent first: the decks of the short benches (the
# calibration loop and the drawn stage's AC deck), which run for seconds to minutes under a
# 30-minute bench limit and waited out that limit at ff behind the lane decks in CI, then the
# decks of a lane bench, whose whole-lane transient is the longest run of all, then those of
# the driver bench
SHORT_PRIORITY = -1
LANE_PRIORITY = 0
DRIVER_PRIORITY = 1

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
    return sum(bookings(folder, is_alive))


def bookings(folder, is_alive=alive):
    """Sizes of the live bookings in GB; the files of ended processes are removed."""
    sizes = []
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
            sizes.append(size)
        else:
            path.unlink(missing_ok=True)
    return sizes


def fits(booked_gb, wanted_gb, budget, running=0, slots=None):
    return booked_gb + wanted_gb <= budget and running < (SLOTS if slots is None else slots)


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


def _admit(folder, wanted_gb, limit, poll_s, max_polls, still_needed, priority, keep=True):
    """Path of the booking once admitted (None without keep), or False when it is no longer needed."""
    name = _name()
    waiting = folder / f"{name}.wait"
    try:
        for _ in range(max_polls):
            if still_needed is not None and not still_needed():
                return False
            with _locked(folder):
                sizes = bookings(folder)
                if (fits(sum(sizes), wanted_gb, limit, len(sizes))
                        and not waiting_ahead(folder, priority, waiting.name)):
                    return _write(folder / f"{name}.gb", f"{wanted_gb}\n") if keep else None
                if not waiting.exists():
                    _write(waiting, f"{priority}\n")
            time.sleep(poll_s)
    finally:
        waiting.unlink(missing_ok=True)
    raise LedgerError(f"no room for {wanted_gb} GB after {max_polls} polls")


def _limit(wanted_gb, budget):
    limit = budget_gb() if budget is None else budget
    if wanted_gb <= 0 or wanted_gb > limit:
        raise LedgerError(f"cannot book {wanted_gb} GB of a {limit:.1f} GB budget")
    return limit


@contextmanager
def booking(wanted_gb, folder=None, budget=None, poll_s=POLL_S, max_polls=MAX_POLLS,
            still_needed=None, priority=DRIVER_PRIORITY):
    """Books wanted_gb for the block once it fits the budget.

    A waiting booking goes ahead only when no live booking with a more urgent priority (a
    smaller number) waits as well. A waiting booking that is no longer needed (still_needed()
    false) yields None. Waiting is bounded by a number of polls; running out of them fails."""
    folder = Path(folder) if folder else ledger_dir()
    limit = _limit(wanted_gb, budget)
    path = _admit(folder, wanted_gb, limit, poll_s, max_polls, still_needed, priority)
    try:
        yield path or None
    finally:
        if path:
            path.unlink(missing_ok=True)


def room(wanted_gb, folder=None, budget=None, poll_s=POLL_S, max_polls=MAX_POLLS, still_needed=None,
         priority=DRIVER_PRIORITY):
    """Waits, as booking does, until wanted_gb would be admitted, and books nothing.

    Returns True then, or False once still_needed() is false. A bench asks this before it
    takes a deck for a second worker, and the deck books for itself when it starts."""
    folder = Path(folder) if folder else ledger_dir()
    limit = _limit(wanted_gb, budget)
    return _admit(folder, wanted_gb, limit, poll_s, max_polls, still_needed, priority, keep=False) is not False

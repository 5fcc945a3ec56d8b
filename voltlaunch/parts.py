"""Parts of a corner bench: their CPU seconds, and the parts that run side by side.

Every simulator run of a bench goes through run_child, which reaps the child with wait4 and
adds its CPU seconds to the part that the calling thread is in. Parts that do not depend on
each other run side by side. Each deck books its own memory when it starts (memory.booking),
so the machine never holds more decks than it has room for. The first worker takes the parts
in turn; a further worker takes a part only once the ledger has room for it (memory.room),
and stops waiting when no part is left, so a full machine runs a bench's decks one by one.
"""

import os
import subprocess
import threading
import time
from contextlib import contextmanager

from voltlaunch import memory

_local = threading.local()
_lock = threading.Lock()
SPENT = {}


def current():
    return getattr(_local, "name", "other")


def add(name, seconds):
    with _lock:
        SPENT[name] = SPENT.get(name, 0.0) + seconds


@contextmanager
def part(name):
    """Children's CPU seconds, and this thread's own, go to part `name` inside the block."""
    outer = current()
    _local.name = name
    started = time.thread_time()
    try:
        yield
    finally:
        add(name, time.thread_time() - started)
        _local.name = outer


def snapshot():
    with _lock:
        return dict(SPENT)


def cpu_figures(since, names):
    """cpu_<name>_s of each part since a snapshot, so a process that runs several benches in
    turn (the margin scan's workers) prints each bench's own seconds."""
    now = snapshot()
    return {f"cpu_{name}_s": now.get(name, 0.0) - since.get(name, 0.0) for name in names}


def run_child(command, cwd, log, timeout):
    """Runs a command with its output in log; returns its exit code, its CPU seconds booked."""
    expired = []

    def expire():
        expired.append(True)
        process.kill()

    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
        timer = threading.Timer(timeout, expire)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    add(current(), usage.ru_utime + usage.ru_stime)
    if expired:
        raise subprocess.TimeoutExpired(command, timeout)
    return process.returncode


def side_by_side(tasks, workers, side_gb, priority=memory.DRIVER_PRIORITY, room=memory.room):
    """Runs named callables, longest first as listed; returns their results by name.

    Workers 1.. wait for room for side_gb at the given priority before each part they take.
    The first error of any part is raised once every worker has stopped."""
    queue = list(tasks)
    results, errors = {}, []
    guard = threading.Lock()

    def take():
        with guard:
            return queue.pop(0) if queue and not errors else None

    def pending():
        with guard:
            return bool(queue) and not errors

    def one(name, job):
        try:
            with part(name):
                value = job()
            with guard:
                results[name] = value
        except BaseException as error:  # raised again below, in the caller's thread
            with guard:
                errors.append(error)

    def first_worker():
        while (task := take()) is not None:
            one(*task)

    def side_worker():
        try:
            while pending() and room(side_gb, still_needed=pending, priority=priority):
                task = take()
                if task is None:
                    return
                one(*task)
        except BaseException as error:  # a ledger that failed; raised again below
            with guard:
                errors.append(error)

    threads = [threading.Thread(target=first_worker, name="part-0")]
    threads += [threading.Thread(target=side_worker, name=f"part-{k}") for k in range(1, workers)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise errors[0]
    return results

"""Simulator runs of the corner benches: the sign-off environment, deck inputs and ngspice."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from voltlaunch import fetcards, kit, memory, parts

ROOT = Path(__file__).resolve().parent.parent


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by the sign-off command: " + ", ".join(missing) + " unset")
    return {
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "stdcells": kit.standard_cells(),
    }


def corner_inputs(workdir, corner_name, cells, header=None, netlists=None, vdd=None):
    """Header path, cell netlists and supply of a corner.

    Outside the sign-off command the header comes from the kit, the netlists are the project's
    own files of the given cells and the supply is the corner's."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if header is None:
        header = workdir / f"{corner_name}.hdr.spice"
        header.write_text(kit.corner_header(corner_name))
    if netlists is None:
        netlists = [ROOT / "spice" / f"{cell}.spice" for cell in cells]
    elif isinstance(netlists, (str, Path)):
        netlists = [netlists]
    if vdd is None:
        known = {**kit.CORNERS, **kit.CROSSINGS}
        if corner_name not in known:
            raise kit.KitError(f"unknown corner {corner_name}")
        vdd = known[corner_name].vdd
    paths = [Path(header).resolve()] + [Path(path).resolve() for path in netlists]
    for path in paths:
        if not path.is_file():
            raise FileNotFoundError(f"deck input missing: {path}")
    return paths[0], paths[1:], float(vdd)


def run(command, cwd, log, timeout):
    code = parts.run_child(command, cwd, log, timeout)
    text = Path(log).read_text(errors="replace")
    if code != 0:
        raise BenchError(f"{command[0]} exited {code}, see {log}")
    return text


# Tolerances of every transient deck on transistors (the lane, pulse, swing and eye decks).
# Device bypass skips a transistor whose terminal voltages and currents moved by less than
# the tolerances since its last evaluation, which most of the 48 segments' static select and
# trim devices do at every step; reltol 2e-3 (default 1e-3), abstol 0.1 nA and vntol 10 uV
# cut the rejected steps. On the first 40 ns of the lane at tt they took the analysis from
# 453 s to 290 s, and moved the far-end waveform by at most 5.5 mV (doc/run_cost.md).
TRANSIENT_OPTIONS = ".option bypass=1 reltol=2e-3 abstol=1e-10 vntol=1e-5"
# The same tolerances with device bypass off, for a deck whose operating point takes source
# stepping (pulses.control_head).
TRANSIENT_OPTIONS_NO_BYPASS = TRANSIENT_OPTIONS.replace("bypass=1", "bypass=0")

# The kit's own ngspice start-up settings. Without ng_nomodcheck the lane netlist
# took minutes to load.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"


# When ngspice rejects a time step that spans a clock edge it has already passed to
# Icarus, the d_cosim shim cannot step back. It reports a time reversal of a few ps and
# goes on. We count these and print the count; every bit that the 32:16 stage sends is
# checked at the near and the far end, so a reversal that upset the data shows there.
TIME_REVERSAL = re.compile(r"Error: time reversal \([^)]*\) in Icarus Shim VPI!")


def cosim_image(image, deck_folder):
    """Path of an Icarus image as a d_cosim model line names it, relative to the folder in which
    ngspice runs the deck.

    ngspice lowers the case of a .model line, its quoted strings too, so an absolute path under
    a folder with capitals named a file that was not there, and the deck ran without its RTL
    (doc/failures.md). The relative path holds only the bench's own lower-case names; one with a
    capital is refused here rather than lost."""
    text = os.path.relpath(Path(image).resolve(), Path(deck_folder).resolve())
    if text != text.lower():
        raise BenchError(f"the co-simulation image {image} is named with capitals from {deck_folder}, "
                         "which ngspice would lower")
    return text


def cosim_model(name, image, delay):
    """The .model line of a d_cosim instance that runs an Icarus image, the one writer of it for
    every deck. image is the path that cosim_image gives: one that is absolute or holds a capital
    is refused, since ngspice would lower it."""
    text = str(image)
    if Path(text).is_absolute() or text != text.lower():
        raise BenchError(f"the co-simulation image {text} is not a lower-case path relative to the deck's "
                         "folder (cosim_image)")
    return f'.model {name} d_cosim(simulation="ivlng" sim_args=["{text}"] delay={delay})'


def ngspice(deck, workdir, gb, priority, timeout=3600, kit_gb=memory.KIT_CARDS_GB):
    """Runs a deck on shared model cards once the memory ledger has room for gb (kit_gb where
    the deck stays on the kit's subcircuits); returns its log and the number of d_cosim time
    reversals. The booking lasts as long as the run."""
    (workdir / ".spiceinit").write_text(SPICEINIT)
    shared = fetcards.share(deck)
    log = workdir / (deck.stem + ".log")
    with memory.booking(gb if shared else max(gb, kit_gb), priority=priority):
        text = run(["ngspice", "-b", deck.name], workdir, log, timeout)
    return text, check_log(text, log)


def check_log(text, log="ngspice log"):
    reversals = len(TIME_REVERSAL.findall(text))
    rest = TIME_REVERSAL.sub("", text)
    # A d_cosim whose simulator did not start only warns of mismatched input counts, then
    # runs the deck without the RTL.
    for marker in ("Error", "error:", "Timestep too small", "simulation(s) aborted", "no such vector",
                   "mismatched XSPICE/co-simulator"):
        if marker in rest:
            raise BenchError(f"ngspice reported '{marker}' in {log}")
    return reversals


def usage(started):
    """CPU seconds of the bench and its simulators, and the largest child's resident memory."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return {
        "cpu_seconds": children.ru_utime + children.ru_stime + time.process_time() - started,
        "peak_memory_mb": max(children.ru_maxrss, own.ru_maxrss) / 1024,
    }


def bench_main(name, call):
    """Run a command bench, print its figures as the sign-off command reads them, and return the exit status."""
    started = time.process_time()
    try:
        out = call()
    except (BenchError, kit.KitError, memory.LedgerError, RuntimeError, ValueError, KeyError, OSError,
            subprocess.TimeoutExpired, StopIteration) as error:
        print(f"bench {name} failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    out.update(usage(started))
    for figure, value in out.items():
        print(f"{figure} = {value:.6g}" if isinstance(value, float) else f"{figure} = {value}")
    return 0

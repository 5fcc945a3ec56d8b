import re
import resource
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tests.tools import require
from voltlaunch import kit
from voltlaunch.prbs import prbs7, words

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "cosim_smoke.sp"
BUILD = ROOT / "build" / "rtl"
WAVES = BUILD / "cosim_smoke.dat"

VDD = 1.8
WORDS = 4
HALF_PERIOD = 6.4e-9

# launch window after a falling clk_half edge, and sample point in the half
LAUNCH_WINDOW = 0.5e-9
SAMPLE_AFTER = 3.0e-9


def tt_header():
    try:
        return kit.corner_header("tt") + f".include {kit.standard_cells()}\n"
    except kit.KitError as error:
        pytest.fail(str(error))


def crossings(time, volts, rising):
    above = volts > VDD / 2
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = volts[index], volts[index + 1]
    return t0 + (VDD / 2 - v0) * (t1 - t0) / (v1 - v0)


def all_crossings(time, volts):
    return np.sort(np.concatenate([crossings(time, volts, True), crossings(time, volts, False)]))


@pytest.fixture(scope="module")
def smoke_run():
    require("iverilog")
    ngspice = require("ngspice")
    make = subprocess.run(["make", "-C", str(ROOT), "rtl"], capture_output=True, text=True)
    assert make.returncode == 0, make.stdout + make.stderr

    # corner header goes right after the title line
    title, body = DECK.read_text().split("\n", 1)
    deck = BUILD / "cosim_smoke_tt.sp"
    deck.write_text(title + "\n" + tt_header() + body)
    WAVES.unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run([ngspice, "-b", str(deck)], cwd=ROOT, capture_output=True, text=True,
                         timeout=900)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = run.stdout + run.stderr
    (BUILD / "cosim_smoke_tt.log").write_text(log)

    assert run.returncode == 0, log[-3000:]
    problems = [line for line in log.splitlines()
                if re.search(r"error|fail|cannot|unable|warning|abort", line, re.IGNORECASE)]
    assert not problems, "\n".join(problems)
    assert WAVES.is_file(), "ngspice wrote no waveforms"

    with WAVES.open() as stream:
        names = stream.readline().split()
    data = np.loadtxt(WAVES, skiprows=1)
    columns = {name: data[:, k] for k, name in enumerate(names)}
    print(f"cosim_smoke tt: ngspice CPU {cpu:.2f} s, {len(data)} time points")
    return columns


def test_d16_carries_prbs7_words(smoke_run):
    time = smoke_run["time"]
    lines = [smoke_run[f"v(d16_{j})"] for j in range(16)]

    # word 0 goes out at the first falling clk_half edge after its word-clock edge
    release = crossings(time, smoke_run["v(rst_n)"], True)
    assert len(release) == 1
    word_edges = crossings(time, smoke_run["v(ck_word)"], True)
    word_edges = word_edges[word_edges > release[0]]
    falls = crossings(time, smoke_run["v(ck_half)"], False)
    launches = falls[falls > word_edges[0]][:2 * WORDS + 1]
    assert len(launches) == 2 * WORDS + 1, "simulation too short for four words"
    assert np.allclose(np.diff(launches), HALF_PERIOD, atol=20e-12)
    assert launches[0] - word_edges[0] == pytest.approx(HALF_PERIOD / 2, abs=20e-12)
    print(f"reset release {release[0] * 1e9:.3f} ns, word 0 edge {word_edges[0] * 1e9:.3f} ns, "
          f"first launch {launches[0] * 1e9:.3f} ns")

    expected_words = words(prbs7(32 * WORDS), WORDS)
    delays = []
    for j, volts in enumerate(lines):
        # low from reset until word 0 leaves
        assert volts[time < launches[0]].max() < 0.1 * VDD, f"d16_{j} not low before word 0"

        expected = []
        for half in range(2 * WORDS):
            bit = (expected_words[half // 2] >> (j + 16 * (half % 2))) & 1
            expected.append(bit)
            sample = np.interp(launches[half] + SAMPLE_AFTER, time, volts)
            level = 1 if sample > 0.9 * VDD else 0 if sample < 0.1 * VDD else None
            assert level == bit, (f"d16_{j} half {half}: {sample:.3f} V, expected bit {bit}")

        # every edge leaves just after a falling clk_half edge
        edges = all_crossings(time, volts)
        edges = edges[edges < launches[-1]]
        changes = sum(a != b for a, b in zip([0] + expected[:-1], expected))
        assert len(edges) == changes, f"d16_{j}: {len(edges)} edges, expected {changes}"
        for edge in edges:
            lag = edge - launches[launches <= edge].max()
            assert 0 < lag < LAUNCH_WINDOW, f"d16_{j} edge at {edge * 1e9:.3f} ns"
            delays.append(lag)

    print(f"falling clk_half to d16 at mid-rail: {min(delays) * 1e12:.0f} to "
          f"{max(delays) * 1e12:.0f} ps over {len(delays)} edges")

import numpy as np
import pytest

from voltlaunch import corner, crossjitter, prbs
from voltlaunch.crossjitter import crossing_jitter, read_figures, run_jitter

UI = corner.UI_NS
FIRST_NS = 2.0
EDGE_NS = 0.06
SWING_V = 0.3
BITS = np.array(prbs.prbs7(200))


def nrz(bits, offset_ps, first_ns=FIRST_NS):
    """Linear edges whose zero crossing after bit k sits offset_ps(k, rising) after the boundary."""
    level = np.where(np.asarray(bits) == 1, SWING_V, -SWING_V)
    times, values = [first_ns - UI], [level[0]]
    for k in range(len(bits) - 1):
        if bits[k] == bits[k + 1]:
            continue
        crossing = first_ns + (k + 0.5) * UI + 1e-3 * offset_ps(k, bits[k + 1] == 1)
        times += [crossing - EDGE_NS / 2, crossing + EDGE_NS / 2]
        values += [level[k], level[k + 1]]
    times.append(first_ns + len(bits) * UI)
    values.append(level[-1])
    return np.array(times), np.array(values)


def measured(offset_ps, bits=BITS, skip=0):
    time_ns, diff = nrz(bits, offset_ps)
    return crossing_jitter(time_ns, diff, FIRST_NS, bits, skip=skip)


def transitions(bits, skip=0):
    return int(np.count_nonzero(np.diff(bits[skip:])))


# known answers

def test_clean_edges_give_no_jitter():
    found = measured(lambda k, rising: 0.0)
    assert found.ddj_ps == pytest.approx(0.0, abs=1e-6)
    assert found.dcd_ps == pytest.approx(0.0, abs=1e-6)
    assert found.even_odd_ps == pytest.approx(0.0, abs=1e-6)
    assert found.bits == BITS.size
    assert found.transitions == transitions(BITS)


def test_late_rising_edges_are_positive_dcd():
    found = measured(lambda k, rising: 3.0 if rising else 0.0)
    assert found.dcd_ps == pytest.approx(3.0, abs=1e-6)
    assert found.ddj_ps == pytest.approx(3.0, abs=1e-6)
    assert found.ddj_ui == pytest.approx(3e-3 / UI, abs=1e-8)


def test_late_falling_edges_are_negative_dcd():
    found = measured(lambda k, rising: 0.0 if rising else 3.0)
    assert found.dcd_ps == pytest.approx(-3.0, abs=1e-6)
    assert found.ddj_ps == pytest.approx(3.0, abs=1e-6)


def test_long_even_uis_are_positive():
    # crossings after even bits 2 ps late make even UIs 2 ps longer and odd ones 2 ps shorter
    found = measured(lambda k, rising: 2.0 if k % 2 == 0 else 0.0)
    assert found.even_odd_ps == pytest.approx(4.0, abs=1e-6)
    assert found.ddj_ps == pytest.approx(2.0, abs=1e-6)


def test_long_odd_uis_are_negative():
    found = measured(lambda k, rising: 0.0 if k % 2 == 0 else 2.0)
    assert found.even_odd_ps == pytest.approx(-4.0, abs=1e-6)


def test_ddj_is_peak_to_peak_about_the_fitted_grid():
    # the grid's own phase moves nothing, so one crossing 5 ps early against the rest sets it
    early = next(k for k in range(60, BITS.size - 1) if BITS[k] != BITS[k + 1])
    found = measured(lambda k, rising: 7.0 - (5.0 if k == early else 0.0))
    assert found.ddj_ps == pytest.approx(5.0, abs=1e-6)


def test_skipped_bits_are_left_out():
    found = measured(lambda k, rising: 9.0 if k < 8 else 0.0, skip=8)
    assert found.ddj_ps == pytest.approx(0.0, abs=1e-6)
    assert found.bits == BITS.size - 8
    assert found.transitions == transitions(BITS, skip=8)


# inputs that must fail

def test_too_few_transitions_raise():
    bits = np.array([0, 1] * 5 + [1] * 40)
    with pytest.raises(ValueError, match="transitions"):
        measured(lambda k, rising: 0.0, bits=bits)


def test_a_wrong_bit_raises():
    time_ns, diff = nrz(BITS, lambda k, rising: 0.0)
    flipped = BITS.copy()
    flipped[50] ^= 1
    with pytest.raises(ValueError, match="sent bit"):
        crossing_jitter(time_ns, diff, FIRST_NS, flipped)


def test_a_grid_a_bit_off_raises():
    time_ns, diff = nrz(BITS, lambda k, rising: 0.0)
    with pytest.raises(ValueError):
        crossing_jitter(time_ns, diff, FIRST_NS + UI, BITS)


def test_a_double_crossing_raises():
    time_ns, diff = nrz(BITS, lambda k, rising: 0.0)
    k = next(k for k in range(10, BITS.size - 1) if BITS[k] != BITS[k + 1])
    boundary = FIRST_NS + (k + 0.5) * UI
    # a ring back through zero just after the edge
    ring = (time_ns > boundary + 0.05) & (time_ns < boundary + 0.1)
    extra_t = boundary + np.array([0.04, 0.06, 0.08, 0.10])
    level = SWING_V if BITS[k + 1] else -SWING_V
    extra_v = np.array([level, -level, level, level]) * 0.5
    keep = ~ring
    order = np.argsort(np.concatenate((time_ns[keep], extra_t)))
    times = np.concatenate((time_ns[keep], extra_t))[order]
    values = np.concatenate((diff[keep], extra_v))[order]
    with pytest.raises(ValueError, match="crossings between"):
        crossing_jitter(times, values, FIRST_NS, BITS)


def test_nan_in_the_waveform_raises():
    time_ns, diff = nrz(BITS, lambda k, rising: 0.0)
    diff[len(diff) // 2] = np.nan
    with pytest.raises(ValueError):
        crossing_jitter(time_ns, diff, FIRST_NS, BITS)


def test_bits_outside_the_waveform_raise():
    time_ns, diff = nrz(BITS[:100], lambda k, rising: 0.0)
    with pytest.raises(ValueError, match="outside"):
        crossing_jitter(time_ns, diff, FIRST_NS, BITS)


# lane run folders

def write_run(folder, far_sample_ns=1.5, bits=150, offset_ps=lambda k, rising: 3.0 if rising else 0.0,
              log=None):
    folder.mkdir(parents=True, exist_ok=True)
    sent = np.array(prbs.prbs7(bits))
    first_ns = corner.word_time_ns() + far_sample_ns
    time_ns, diff = nrz(sent, offset_ps, first_ns)
    time_ns = np.concatenate(([0.0], time_ns))
    diff = np.concatenate(([diff[0]], diff))
    columns = [time_ns * 1e-9, diff / 2, -diff / 2] + [np.zeros_like(time_ns)] * (len(corner.LANE_VECTORS) - 2)
    lines = [" ".join(["time"] + corner.LANE_VECTORS)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    (folder / "lane.txt").write_text("\n".join(lines) + "\n")
    if log is None:
        log = f"bit_errors = 0\nbits_compared = {bits}\nfar_sample_ns = {far_sample_ns}\n"
    (folder / "command.log").write_text(log)
    return folder


def test_a_run_folder_reads_its_alignment(tmp_path):
    found = run_jitter(write_run(tmp_path / "lane_long" / "tt"))
    assert found.dcd_ps == pytest.approx(3.0, abs=1e-3)
    assert found.bits == 150 - corner.EYE_FIRST_BIT
    assert found.transitions == transitions(np.array(prbs.prbs7(150)), skip=corner.EYE_FIRST_BIT)


def test_a_run_folder_with_the_wrong_sampling_instant_raises(tmp_path):
    folder = write_run(tmp_path / "run", log="bits_compared = 150\nfar_sample_ns = 1.9\n")
    with pytest.raises(ValueError):
        run_jitter(folder)


def test_a_missing_log_raises(tmp_path):
    folder = write_run(tmp_path / "run")
    (folder / "command.log").unlink()
    with pytest.raises(FileNotFoundError):
        run_jitter(folder)


def test_a_missing_waveform_raises(tmp_path):
    folder = write_run(tmp_path / "run")
    (folder / "lane.txt").unlink()
    with pytest.raises(FileNotFoundError):
        run_jitter(folder)


def test_a_garbled_waveform_raises(tmp_path):
    folder = write_run(tmp_path / "run")
    lines = (folder / "lane.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (folder / "lane.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="unparsed"):
        run_jitter(folder)


@pytest.mark.parametrize("log, message", [
    ("bits_compared = 150\n", "far_sample_ns"),
    ("bits_compared = 150\nfar_sample_ns = fast\n", "not a number"),
    ("bits_compared = 150\nfar_sample_ns = nan\n", "not finite"),
    ("bits_compared = 150\nfar_sample_ns = 1.5\nfar_sample_ns = 1.6\n", "twice"),
    ("bits_compared = 149.5\nfar_sample_ns = 1.5\n", "count"),
])
def test_a_garbled_log_raises(tmp_path, log, message):
    folder = write_run(tmp_path / "run", log=log)
    with pytest.raises(ValueError, match=message):
        run_jitter(folder)


def test_read_figures_ignores_other_lines(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("bench lane_long\nfar_sample_ns = 1.25\nnote: far_sample_ns = 9\n")
    assert read_figures(path, ("far_sample_ns",)) == {"far_sample_ns": 1.25}


def test_the_table_names_its_run_and_noise(tmp_path):
    for bench in crossjitter.BENCHES:
        write_run(tmp_path / bench / "tt")
    out = tmp_path / "jitter.md"
    status = crossjitter.main([str(tmp_path), "--corners", "tt", "--run", "the run of abc1234",
                               "--command", "make jitter-table", "--out", str(out)])
    text = out.read_text()
    assert status == 0
    assert text.startswith("<!-- generated by python3 -m voltlaunch.crossjitter (make jitter-table)")
    assert "the run of abc1234" in text and "random jitter is not simulated" in text
    assert "| lane_long | tt | 142 |" in text and "| lane_short | tt | 142 |" in text
    assert "+3.00" in text


def test_the_table_fails_on_a_missing_corner(tmp_path):
    write_run(tmp_path / "lane_long" / "tt")
    write_run(tmp_path / "lane_short" / "tt")
    out = tmp_path / "jitter.md"
    status = crossjitter.main([str(tmp_path), "--run", "r", "--out", str(out)])
    assert status == 1
    assert not out.exists()

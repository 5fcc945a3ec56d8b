import numpy as np
import pytest

from voltlaunch import muxcheck
from voltlaunch.prbs import prbs7

VDD = 1.8
STEP = 2e-12
STOP = 64e-9
START = 1.6e-9
RISE = {"ck1250": 0.0, "ck625": 0.11e-9, "ck312": 0.812e-9, "ck156": 2.312e-9}
BUFFER = 220e-12
STAGE = 90e-12
EO_AFTER = 200e-12
WORDS = 8


def steps(t, changes, values, edge=40e-12):
    """values[0] until changes[0], then values[k + 1], joined by linear edges centred on each change."""
    changes = np.asarray(changes, dtype=float)
    points_t = np.ravel(np.column_stack((changes - edge / 2, changes + edge / 2)))
    points_v = np.ravel(np.column_stack((values[:-1], values[1:])))
    return np.interp(t, np.concatenate(([t[0]], points_t)), np.concatenate(([values[0]], points_v)))


def clock(t, name, delay=0.0, invert=False):
    period = muxcheck.PERIOD[name]
    first = START + RISE[name] + 25e-12 + delay
    count = int((t[-1] - first) / (period / 2)) + 1
    changes = first + period / 2 * np.arange(count)
    levels = np.tile([0.0, VDD], count // 2 + 2)[:count + 1]
    return steps(t, changes, VDD - levels if invert else levels)


def edges(name, delay):
    period = muxcheck.PERIOD[name]
    first = START + RISE[name] + 25e-12 + delay
    return first + period / 2 * np.arange(int(STOP / (period / 2)) + 1)


def waveform(tmp_path, flip=None, swap=False, name="muxtree.dat"):
    """Ideal tree: buffers 220 ps, stages 90 ps after each clock edge, E and O 200 ps after the taps' clock."""
    t = np.arange(0, STOP, STEP)
    s = np.array(prbs7(16 * WORDS))
    columns = {"v(vdd_tree)": np.full_like(t, VDD), "i(vtree)": np.full_like(t, -1e-3)}
    for name in muxcheck.PERIOD:
        columns[f"v({name}_src)"] = clock(t, name)
        columns[f"v({name}_in)"] = clock(t, name, 5e-12)
        columns[f"v({name})"] = clock(t, name, 5e-12 + BUFFER)
        columns[f"v(ckb{name[2:]})"] = clock(t, name, 5e-12 + BUFFER, invert=True)

    # stage lines toggle after each edge of their clock
    for line, clk, delay in (("d0", "ck156", muxcheck.PERIOD["ck156"] / 2 + 100e-12),
                             ("d8_0", "ck156", 5e-12 + BUFFER + STAGE), ("d4_0", "ck312", 5e-12 + BUFFER + STAGE)):
        changes = edges(clk, delay)
        columns[f"v({line})"] = steps(t, changes, VDD * (np.arange(changes.size + 1) % 2))

    # E and O from the taps' clock, s[2k] and s[2k+1] from the fourth pair on
    ck_rise = START + RISE["ck1250"] + 25e-12 + 5e-12 + BUFFER
    changes = ck_rise + EO_AFTER + muxcheck.PERIOD["ck1250"] * np.arange(int(STOP / 0.8e-9))
    k = np.arange(changes.size + 1) - 4
    e = np.where(k >= 0, s[2 * np.clip(k, 0, None) % s.size], 0)
    o = np.where(k >= 0, s[(2 * np.clip(k, 0, None) + 1) % s.size], 0)
    if flip is not None:
        e[flip] ^= 1
    if swap:
        e, o = o, e
    columns["v(e)"] = steps(t, changes, VDD * e)
    columns["v(o)"] = steps(t, changes, VDD * o)

    path = tmp_path / name
    table = np.column_stack([t] + [columns[vector] for vector in muxcheck.NAMES])
    np.savetxt(path, table, fmt="%.12e", header="time " + " ".join(muxcheck.NAMES), comments="")
    return path


def test_ideal_tree_has_no_errors(tmp_path):
    figures = muxcheck.check(waveform(tmp_path), words=WORDS)
    assert figures["bit_errors"] == 0
    assert figures["bits_compared"] >= muxcheck.MIN_BITS
    assert figures["eo_after_ck1250_ps"] == pytest.approx(200, abs=1)
    assert figures["eo_after_source1250_ps"] == pytest.approx(200 + 5 + 220, abs=1)
    assert figures["clkbuf625_rise_ps"] == pytest.approx(220, abs=1)
    assert figures["clkbuf156_skew_fall_ps"] == pytest.approx(0, abs=0.5)
    assert figures["mux8to4_ck_rise_to_out_ps_min"] == pytest.approx(90, abs=1)
    assert figures["mux8to4_ck_fall_to_out_ps_max"] == pytest.approx(90, abs=1)
    assert figures["tree_energy_pj_per_bit"] == pytest.approx(1e-3 * VDD / 2.5e9 * 1e12, rel=1e-3)


def test_one_flipped_bit_is_one_error(tmp_path):
    figures = muxcheck.check(waveform(tmp_path, flip=40), words=WORDS)
    assert figures["bit_errors"] == 1


def test_swapped_streams_fail(tmp_path):
    figures = muxcheck.check(waveform(tmp_path, swap=True), words=WORDS)
    assert figures["bit_errors"] > 10


def test_stuck_stage_is_reported(tmp_path):
    path = waveform(tmp_path)
    lines = path.read_text().splitlines()
    column = ["time"] + muxcheck.NAMES
    index = column.index("v(d4_0)")
    rows = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[index] = "0"
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(muxcheck.MuxCheckError, match="d4_0"):
        muxcheck.check(path, words=WORDS)


def test_short_run_fails(tmp_path):
    path = waveform(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5000]) + "\n")
    with pytest.raises(muxcheck.MuxCheckError, match="too short"):
        muxcheck.check(path, words=WORDS)


def test_sources_carry_the_word_lines():
    lines = muxcheck.data_sources(7.137, words=4)
    assert len(lines) == 32
    s = prbs7(64)
    first = lines[0]
    assert first.startswith("vd0 d0_pwl 0 PWL(0 ")
    assert first.split("PWL(0 ")[1].split()[0] == ("{vdd}" if s[0] else "0")
    assert lines[1] == "xd0 d0_pwl 0 0 vdd_bench vdd_bench d0 sky130_fd_sc_hd__buf_2"
    # line 5 changes at the first falling edge exactly when word 1 differs from word 0 there
    changes = "7.1370n" in lines[10]
    assert changes == (s[5] != s[16 + 5])

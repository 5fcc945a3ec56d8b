import numpy as np
import pytest

from voltlaunch import blocks, drvgen, ports, runs, stage
from tests.test_blocks import hand_levels, two_leg_z

ROOT = stage.ROOT
HIGH, LOW = stage.STATES
SWEEP = np.linspace(blocks.BAND_HZ[0], blocks.BAND_HZ[1], blocks.BAND_POINTS)


# gate levels

def pulled_up(gates, leg):
    """Segments of a leg whose pull-up is on (PG low) and pull-down off (NG low)."""
    return sum(1 for segment in range(ports.SEGMENTS)
               if gates[f"PG{leg}{segment}"] == 0 and gates[f"NG{leg}{segment}"] == 0)


def ffe_off_selects():
    # the segment map's FFE-off preset, main and cancel interleaved to catch an index slip
    chosen = ["MAIN_C" if segment % 3 == 1 and segment < 21 else "MAIN_T" for segment in range(24)]
    assert chosen.count("MAIN_C") == 7
    return chosen, hand_levels(chosen)


def test_ffe_off_states_are_data_high_and_low_with_the_other_taps_low():
    assert HIGH == (0, 1, 0) and LOW == (0, 0, 0)


def test_data_high_pulls_up_17_segments_of_leg_p_and_7_of_leg_n():
    chosen, selects = ffe_off_selects()
    gates = stage.gate_levels(selects, HIGH)
    assert pulled_up(gates, "P") == 17 and pulled_up(gates, "N") == 7
    for segment, tap in enumerate(chosen):
        # a MAIN_T segment of leg P sees the main line high, so both its gates are low
        expected = 0 if tap == "MAIN_T" else 1
        for leg, level in (("P", expected), ("N", 1 - expected)):
            assert gates[f"PG{leg}{segment}"] == level and gates[f"NG{leg}{segment}"] == level


def test_data_low_is_the_reverse_and_every_segment_is_pulled_one_way():
    _, selects = ffe_off_selects()
    high = stage.gate_levels(selects, HIGH)
    low = stage.gate_levels(selects, LOW)
    assert pulled_up(low, "P") == 7 and pulled_up(low, "N") == 17
    assert set(low) == set(high) == {name for leg in drvgen.LEGS for segment in range(ports.SEGMENTS)
                                     for name in drvgen.gate_ports(leg, segment)}
    assert all(low[name] == 1 - high[name] for name in high)


def test_pre_and_post_lines_follow_their_own_state():
    chosen = ["PRE_C"] + ["MAIN_T"] * 19 + ["POST_C"] * 3 + ["POST_T"]
    gates = stage.gate_levels(hand_levels(chosen), (1, 0, 0))
    # pre high puts PRE_C low, so segment 0 of leg P is pulled down and of leg N up
    assert gates["PGP0"] == 1 and gates["PGN0"] == 0
    assert gates["PGP1"] == 1 and gates["PGN1"] == 0
    assert gates["PGP20"] == 0 and gates["PGP23"] == 1 and gates["NGN23"] == 0


def test_a_segment_without_exactly_one_select_fails():
    _, selects = ffe_off_selects()
    selects["S0_POST_C"] = 1
    with pytest.raises(blocks.BenchError):
        stage.gate_levels(selects, HIGH)
    selects["S0_POST_C"] = 0
    selects["S0_MAIN_T"] = 0
    with pytest.raises(blocks.BenchError):
        stage.gate_levels(selects, HIGH)


# deck

def deck_text(tmp_path, cold=False):
    _, selects = ffe_off_selects()
    gates = {state: stage.gate_levels(selects, state) for state in stage.STATES}
    return stage.stage_deck("tt", tmp_path / "h.spice", tmp_path / "cells.spice", 1.8, {"pu": 320, "pd": 296},
                            gates, drvgen.stage_ports(), cold=cold)


def joined(text):
    """Deck lines with their continuations folded in."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def test_deck_holds_one_out_stage_and_no_driver(tmp_path):
    text = deck_text(tmp_path)
    instances = [line for line in joined(text) if line.lower().startswith("x")]
    assert len(instances) == 1 and instances[0].split()[-1] == "out_stage"
    assert len(instances[0].split()) == len(drvgen.stage_ports()) + 2
    assert "drv_out" not in text.lower() and "ffe_taps" not in text.lower()
    includes = [line for line in text.splitlines() if line.startswith(".include")]
    assert includes == [f".include {tmp_path / 'h.spice'}", f".include {tmp_path / 'cells.spice'}"]
    assert "cpadp padp 0 2e-13" in text and "cpadn padn 0 2e-13" in text and "rload padp padn 100" in text
    assert "rtrim_PUB0 PUB0 vpwr 1000" in text and "rtrim_PD3 PD3 vpwr 1000" in text


def test_deck_sets_every_gate_in_each_state_before_its_probe_runs(tmp_path):
    control = deck_text(tmp_path)
    control = control[control.index(".control"):]
    high = control[:control.index("echo level ffe_off_010")]
    low = control[control.index("echo level ffe_off_010"):control.index("echo level ffe_off_000")]
    assert high.count("alter vpg") == low.count("alter vpg") == 48
    assert "alter vpgp0 dc = 0\n" in high and "alter vpgn0 dc = 1.8\n" in high
    assert "alter vpgp0 dc = 1.8\n" in low and "alter vngn0 dc = 0\n" in low
    for name in ("ffe_off_010", "ffe_off_000"):
        for pad in ("p", "n"):
            assert f"wrdata sdd_{name}_{pad}.txt v(padp) v(padn)" in control
    assert control.count("ac lin 61 5e+07 1.25e+09") == 4


def test_cold_deck_goes_straight_to_source_stepping(tmp_path):
    warm = deck_text(tmp_path).split(".control")[0].splitlines()
    cold = deck_text(tmp_path, cold=True).split(".control")[0].splitlines()
    assert ".option gminsteps=0" in cold and ".option gminsteps=0" not in warm


def test_netlist_with_other_stage_ports_fails(tmp_path):
    good = tmp_path / "good.spice"
    good.write_text(drvgen.stage_netlist())
    assert stage.stage_ports(good) == drvgen.stage_ports()
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(drvgen.stage_netlist().replace("PADP PADN", "PADN PADP", 1))
    with pytest.raises(stage.StageError):
        stage.stage_ports(swapped)


def test_bodies_go_into_seg_out_only(tmp_path):
    cells = (ROOT / "spice" / "seg_out.spice").read_text() + drvgen.stage_netlist()
    text = stage.with_bodies(cells)
    added = [line for line in text.splitlines() if line.startswith("CX")]
    assert len(added) == 4
    seg_out = text[:text.index(".ends seg_out")]
    assert all(line in seg_out for line in added)
    # the pull-up rail piece's switch end: half of 2 by (3.864 + 2.08) um at 0.106 fF/um^2 and cap high
    assert "CXRURA UX VSS 7.4978e-16" in text
    with pytest.raises(stage.StageError):
        stage.with_bodies(drvgen.stage_netlist())


# figures

def write_sweep(folder, name, r_p, r_n, c_p, c_n):
    columns = two_leg_z(r_p, r_n, c_pad=c_p, c_n=c_n, freq=SWEEP)
    for pad, (vp, vn) in zip(("p", "n"), columns):
        rows = [" frequency v(padp) v(padp) v(padn) v(padn)"]
        rows += [f" {f:.9e} {a.real:.12e} {a.imag:.12e} {b.real:.12e} {b.imag:.12e}"
                 for f, a, b in zip(SWEEP, vp, vn)]
        (folder / f"sdd_{name}_{pad}.txt").write_text("\n".join(rows) + "\n")


LEVELS = "level ffe_off_010 1.02 0.78\nlevel ffe_off_000 0.78 1.02\n"


def expected_db(r_leg, c_pad):
    leg = r_leg / (1 + 2j * np.pi * SWEEP * r_leg * c_pad)
    return 20 * np.log10(np.abs((2 * leg - 100) / (2 * leg + 100))).max()


@pytest.mark.parametrize("heavier", ["ffe_off_010", "ffe_off_000"])
def test_figures_are_the_worst_state_and_pad(tmp_path, heavier):
    lighter = "ffe_off_000" if heavier == "ffe_off_010" else "ffe_off_010"
    write_sweep(tmp_path, heavier, 50.0, 50.0, 1.0e-12, 1.3e-12)
    write_sweep(tmp_path, lighter, 50.0, 50.0, 0.9e-12, 0.9e-12)
    out = stage.stage_figures(LEVELS, tmp_path)
    assert out["pad_cap_pf"] == pytest.approx(1.3, rel=1e-6)
    assert out["sdd22_max_db"] > expected_db(50.0, 1.0e-12)
    assert out["sdd22_max_db"] < expected_db(50.0, 1.3e-12)


def test_matched_legs_give_the_known_return_loss(tmp_path):
    for name in ("ffe_off_010", "ffe_off_000"):
        write_sweep(tmp_path, name, 50.0, 50.0, 1.2e-12, 1.2e-12)
    out = stage.stage_figures(LEVELS, tmp_path)
    assert out["sdd22_max_db"] == pytest.approx(expected_db(50.0, 1.2e-12), abs=1e-6)
    # |S| = x / sqrt(4 + x^2) at 1.25 GHz, x = omega R C = 0.471
    assert out["sdd22_max_db"] == pytest.approx(-12.79, abs=0.01)


def test_missing_or_garbled_ac_output_fails(tmp_path):
    for name in ("ffe_off_010", "ffe_off_000"):
        write_sweep(tmp_path, name, 50.0, 50.0, 1.2e-12, 1.2e-12)
    (tmp_path / "sdd_ffe_off_000_n.txt").unlink()
    with pytest.raises(FileNotFoundError):
        stage.stage_figures(LEVELS, tmp_path)
    write_sweep(tmp_path, "ffe_off_000", 50.0, 50.0, 1.2e-12, 1.2e-12)
    path = tmp_path / "sdd_ffe_off_010_p.txt"
    good = path.read_text()
    path.write_text(good.replace("e-", "x-", 1))
    with pytest.raises(blocks.BenchError):
        stage.stage_figures(LEVELS, tmp_path)
    path.write_text("\n".join(good.splitlines()[:-1]) + "\n")
    with pytest.raises(runs.BenchError):
        stage.stage_figures(LEVELS, tmp_path)


def test_missing_or_crossed_pad_levels_fail(tmp_path):
    for name in ("ffe_off_010", "ffe_off_000"):
        write_sweep(tmp_path, name, 50.0, 50.0, 1.2e-12, 1.2e-12)
    with pytest.raises(stage.StageError):
        stage.stage_figures(LEVELS.splitlines()[0], tmp_path)
    with pytest.raises(stage.StageError):
        stage.stage_figures("level ffe_off_010 0.78 1.02\nlevel ffe_off_000 1.02 0.78\n", tmp_path)
    with pytest.raises(stage.StageError):
        stage.stage_figures(LEVELS + "level ffe_off_000 0.78 1.02\n", tmp_path)
    with pytest.raises(stage.StageError):
        stage.stage_figures("level ffe_off_010 1.02 high\n", tmp_path)


def test_bench_outside_the_sign_off_command_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert stage.main(["stage_ac"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err

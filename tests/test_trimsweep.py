import random
import subprocess

import numpy as np
import pytest

from voltlaunch import trimsweep as ts

VDD = 1.8


def segment_r(code, poly=700.0, fixed=1.0 / 1600, unit=1.0 / 1600 * 0.03):
    return poly + 1.0 / (fixed + code * unit)


def sweep_text(r_of_code, slope_ratio=1.1, order=None, drop=None, garble=None):
    """ngspice output as the sweep deck prints it, pad currents in uA."""
    volts = VDD / 2 + ts.PAD_STEP * (np.arange(ts.PAD_POINTS) - ts.MID_INDEX)
    lines = ["Circuit: made up", f"supply {VDD}"]
    codes = list(range(ts.CODES)) if order is None else order
    for code in codes:
        r = r_of_code(code)
        mid = VDD / 2 / r
        delta = volts - VDD / 2
        up = (mid - delta / (r * slope_ratio)) * 1e6
        down = (mid + delta / (r * slope_ratio)) * 1e6
        for side, values in (("pullup", up), ("pulldown", down)):
            if (side, code) == drop:
                continue
            words = [side, str(code)] + [f"{value:.6g}" for value in values]
            if (side, code) == garble:
                words[5] = "nan(ind)"
            lines.append(" ".join(words))
    lines.append("done")
    return "\n".join(lines)


def known_code():
    r = np.array([segment_r(code) for code in range(ts.CODES)])
    return int(np.argmin(np.abs(r - 1200))), r


def test_known_answer():
    code, r = known_code()
    rows = ts.summarize(ts.parse_sweep(sweep_text(segment_r)))
    for side in ("pu", "pd"):
        row = rows[side]
        assert row["code"] == code
        assert row["r_code"] == pytest.approx(r[code], rel=1e-4)
        assert row["r_weak"] == pytest.approx(r[0], rel=1e-4)
        assert row["r_strong"] == pytest.approx(r[-1], rel=1e-4)
        assert row["spare_weak"] == pytest.approx(100 * code / 127)
        assert row["spare_strong"] == pytest.approx(100 * (127 - code) / 127)
        assert row["step"] == pytest.approx(100 * (r[0] - r[1]) / r[0], rel=1e-3)
        assert row["leg_vi"] == pytest.approx(r[code] / 24, rel=1e-4)
        assert row["leg_dvdi_mid"] == pytest.approx(1.1 * r[code] / 24, rel=1e-3)


def test_row_order_does_not_matter():
    order = list(range(ts.CODES))
    random.Random(7).shuffle(order)
    forward = ts.summarize(ts.parse_sweep(sweep_text(segment_r)))
    shuffled = ts.summarize(ts.parse_sweep(sweep_text(segment_r, order=order)))
    reverse = ts.summarize(ts.parse_sweep(sweep_text(segment_r, order=order[::-1])))
    assert forward == shuffled == reverse


def test_code_running_the_other_way():
    code, r = known_code()
    rows = ts.summarize(ts.parse_sweep(sweep_text(lambda c: segment_r(127 - c))))
    row = rows["pu"]
    assert row["code"] == 127 - code
    assert row["r_weak"] == pytest.approx(r[0], rel=1e-4)
    assert row["spare_weak"] == pytest.approx(100 * code / 127)
    assert row["step"] == pytest.approx(100 * (r[0] - r[1]) / r[0], rel=1e-3)


def test_step_finds_a_bump_in_the_weak_half():
    r = np.array([segment_r(code) for code in range(ts.CODES)])
    r[40] = r[39] * 0.95
    assert ts.weak_half_step(r) == pytest.approx(5.0, rel=1e-6)
    r = np.array([segment_r(code) for code in range(ts.CODES)])
    r[100] = r[99] * 0.9
    assert ts.weak_half_step(r) < 5


def test_nearest_code_rejects_bad_input():
    with pytest.raises(ts.SweepError):
        ts.nearest_code([1200.0] * 10)
    r = [segment_r(code) for code in range(ts.CODES)]
    r[3] = float("nan")
    with pytest.raises(ts.SweepError):
        ts.nearest_code(r)


@pytest.mark.parametrize("text", [
    sweep_text(segment_r, drop=("pulldown", 77)),
    sweep_text(segment_r, garble=("pullup", 5)),
    sweep_text(segment_r).replace(f"supply {VDD}", "supply"),
    sweep_text(segment_r).replace(f"supply {VDD}\n", ""),
    sweep_text(segment_r).replace("pullup 9 ", "pullup 8 "),
    sweep_text(segment_r).replace("pulldown 3 ", "pulldown 3 1.0 "),
    "",
])
def test_missing_or_garbled_output_raises(text):
    with pytest.raises(ts.SweepError):
        ts.parse_sweep(text)


def test_ngspice_error_raises(tmp_path, monkeypatch):
    def fake_run(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, "supply 1.8\nError: unknown subckt: seg_out\n", "")
    monkeypatch.setattr(ts.subprocess, "run", fake_run)
    with pytest.raises(ts.SweepError):
        ts.run_ngspice(tmp_path / "deck.sp", tmp_path / "deck.log")

    def failed_run(*args, **kwargs):
        return subprocess.CompletedProcess(args, 1, "", "")
    monkeypatch.setattr(ts.subprocess, "run", failed_run)
    with pytest.raises(ts.SweepError):
        ts.run_ngspice(tmp_path / "deck.sp", tmp_path / "deck.log")


def test_deck_keeps_the_title_first(tmp_path):
    deck = ts.compose_deck("title line\nV1 a 0 1\n.end\n", tmp_path / "h.spice", [tmp_path / "a.spice"])
    lines = deck.splitlines()
    assert lines[0] == "title line"
    assert lines[1] == f".include {tmp_path / 'h.spice'}"
    assert lines[2] == f".include {tmp_path / 'a.spice'}"
    with pytest.raises(ts.SweepError):
        ts.compose_deck("* comment first\n.end\n", "h", "a")


def test_header_needs_every_model_file(tmp_path):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    models = ("models_global", "models_fet", "models_bjt", "models_diodes",
              "models_resistors", "models_capacitors")
    for stem in ("parameters_fet_ss", "parameters_res_high", "parameters_cap_high", *models):
        (combined / "continuous").mkdir(parents=True, exist_ok=True)
        (combined / "continuous" / f"{stem}.spice").write_text("")
    for relative in ("corners/ss.spice", "corners/ss/specialized_cells.spice",
                     "rescap/res_high__cap_high.spice"):
        (combined / relative).parent.mkdir(parents=True, exist_ok=True)
        (combined / relative).write_text("")
    with pytest.raises(ts.SweepError):
        ts.corner_header("ss", tmp_path)
    (combined / "rescap" / "res_high__cap_high__lin.spice").write_text("")
    header = ts.corner_header("ss", tmp_path)
    assert ".temp 105" in header and ".param vdd=1.71" in header
    assert header.index("parameters_fet_ss") < header.index("models_fet") < header.index("corners/ss.spice")


def test_tran_results_must_all_be_there():
    text = "\n".join(f"result {name} 1e-12" for name in ts.TRAN_RESULTS)
    assert ts.parse_results(text, ts.TRAN_RESULTS)["swing_v"] == 1e-12
    with pytest.raises(ts.SweepError):
        ts.parse_results(text.replace("result swing_v 1e-12", ""), ts.TRAN_RESULTS)
    with pytest.raises(ts.SweepError):
        ts.parse_results(text.replace("swing_v 1e-12", "swing_v"), ts.TRAN_RESULTS)
    with pytest.raises(ts.SweepError):
        ts.parse_results(text + "\nresult swing_v 2", ts.TRAN_RESULTS)

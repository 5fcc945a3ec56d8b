import random
import subprocess

import numpy as np
import pytest

from voltlaunch import trimsweep as ts

VDD = 1.8


def segment_r(code, poly=300.0, fixed=1.0 / 1400, unit=1.0 / 1400 / 400):
    return poly + 1.0 / (fixed + code * unit)


def sweep_text(r_of_code, ratio_pu=1.0, ratio_pd=1.0, order=None, drop=None, garble=None, share=0.2):
    """ngspice output as the sweep deck prints it, pad currents in uA.

    Each side is linear in the pad voltage, with V/I equal to r_of_code(code) at its balance
    point and dV/dI equal to the ratio times that.
    """
    volts = VDD / 2 + ts.PAD_STEP * (np.arange(ts.PAD_POINTS) - ts.MID_INDEX)
    lines = ["Circuit: made up", f"supply {VDD}"]
    codes = list(range(ts.CODES)) if order is None else order
    for code in codes:
        r = r_of_code(code)
        balance = VDD * ts.TARGET_OHM / (r + ts.TARGET_OHM)
        up = ((VDD - balance) / r + (balance - volts) / (ratio_pu * r)) * 1e6
        down = (VDD / 2 / r + (volts - VDD / 2) / (ratio_pd * r)) * 1e6
        rows = [("pullup", [f"{value:.9g}" for value in up]),
                ("pulldown", [f"{value:.9g}" for value in down]),
                ("share", [f"{share:.4f}", f"{share:.4f}"])]
        for side, values in rows:
            if (side, code) == drop:
                continue
            words = [side, str(code)] + values
            if (side, code) == garble:
                words[3] = "nan(ind)"
            lines.append(" ".join(words))
    lines.append("done")
    return "\n".join(lines)


@pytest.fixture(scope="module")
def plain():
    return ts.parse_sweep(sweep_text(segment_r))


@pytest.fixture(scope="module")
def bent():
    return ts.parse_sweep(sweep_text(segment_r, ratio_pu=1.05, ratio_pd=1.10))


def table():
    return np.array([segment_r(code) for code in range(ts.CODES)])


def test_resistance_is_vi_at_the_balance_point(bent):
    r = ts.resistance(bent)
    assert np.allclose(r["pu"], table(), rtol=1e-6)
    assert np.allclose(r["pd"], table(), rtol=1e-6)
    code = 100
    volts = ts.balance_volts(bent, code)
    assert volts == pytest.approx(VDD * 1200 / (table()[code] + 1200), rel=1e-6)


def test_slope_and_ratio_known_answer(bent):
    r = ts.resistance(bent)
    assert np.allclose(ts.slope(bent, "pu", 10), 1.05 * table()[10], rtol=1e-6)
    assert np.allclose(ts.slope(bent, "pd", 10), 1.10 * table()[10], rtol=1e-6)
    found = ts.ratios(bent, r, 200, 300)
    assert len(found["pu"]) == len(found["pd"]) == 5
    assert np.allclose(found["pu"], 1.05, rtol=1e-6)
    assert np.allclose(found["pd"], 1.10, rtol=1e-6)


def test_levels_of_a_50_ohm_leg(plain):
    code = ts.nearest_code(table())
    r = table()[code]
    for level in ts.leg_levels(plain, code, code):
        thevenin = VDD * level["pull_ups"] / ts.SEGMENTS
        leg = r / ts.SEGMENTS
        expected = thevenin + (VDD / 2 - thevenin) * leg / (leg + ts.LOAD_OHM)
        assert level["volts"] == pytest.approx(expected, abs=1e-6)
        assert level["leg"] == pytest.approx(leg, rel=1e-6)
    counts = sorted(level["pull_ups"] for level in ts.leg_levels(plain, code, code))
    assert counts == [0, 7, 8, 16, 17, 24]


def test_summary_known_answer(bent):
    rows = ts.summarize(bent, 1.05, 1.10, coarse_bits=0)
    r = table()
    pu = ts.nearest_code(r, 1200 / 1.05)
    pd = ts.nearest_code(r, r[pu] * 1.05 / 1.10)
    assert (rows["pu"]["code"], rows["pd"]["code"]) == (pu, pd)
    assert rows["pu"]["code_target"] == ts.nearest_code(r)
    assert rows["pu"]["r_weak"] == pytest.approx(r[0], rel=1e-6)
    assert rows["pu"]["r_strong"] == pytest.approx(r[-1], rel=1e-6)
    assert rows["pu"]["spare_weak"] == pytest.approx(100 * pu / 511)
    assert rows["pd"]["spare_strong"] == pytest.approx(100 * (511 - pd) / 511)
    assert rows["pu"]["step"] == pytest.approx(100 * (r[0] - r[1]) / r[0], rel=1e-4)
    assert rows["pd"]["leg_vi"] == pytest.approx(r[pd] / 24, rel=1e-6)
    assert rows["pd"]["leg_dvdi_mid"] == pytest.approx(1.10 * r[pd] / 24, rel=1e-6)
    assert rows["pu"]["ratio_max"] == pytest.approx(1.05, rel=1e-6)
    assert rows["pu"]["share_max"] == pytest.approx(0.2)
    ends = [1.05 * r[pu] / 24, 1.10 * r[pd] / 24]
    assert rows["leg"]["worst"] == pytest.approx(max(ends, key=lambda value: abs(value - 50)), rel=1e-6)


def test_calibration_lands_dvdi_on_50_ohm(bent):
    results, means = ts.calibrate_all({"a": bent, "b": bent}, rounds=2, coarse_bits=0)
    assert means["pu"][0] == pytest.approx(1.05, rel=1e-6)
    assert means["pd"][0] == pytest.approx(1.10, rel=1e-6)
    assert means["pu"][1] == pytest.approx(0, abs=1e-4)
    assert results["a"]["leg"]["worst"] == pytest.approx(50, abs=0.2)
    assert ts.misses(results, means) == []


def test_row_order_does_not_matter():
    order = list(range(ts.CODES))
    random.Random(7).shuffle(order)
    forward = ts.parse_sweep(sweep_text(segment_r))
    shuffled = ts.parse_sweep(sweep_text(segment_r, order=order))
    assert np.array_equal(forward.pull_up, shuffled.pull_up)
    assert np.array_equal(forward.share_down, shuffled.share_down)


def test_code_running_the_other_way():
    r = table()[::-1]
    assert ts.weak_end(r) == ts.CODES - 1
    code = ts.nearest_code(r)
    assert ts.spare(r, code) == pytest.approx((100 * (511 - code) / 511, 100 * code / 511))
    assert ts.weak_half_step(r) == pytest.approx(ts.weak_half_step(table()))


def test_step_finds_a_bump_in_the_weak_half():
    r = table()
    r[40] = r[39] * 0.99
    assert ts.weak_half_step(r) == pytest.approx(1.0, rel=1e-6)
    assert ts.step_at(r, 40) == pytest.approx(1.0, rel=1e-6)
    r = table()
    r[400] = r[399] * 0.9
    assert ts.weak_half_step(r) < 1


def test_worst_from_both_orders():
    assert ts.worst_from([48.0, 53.0]) == ts.worst_from([53.0, 48.0]) == 53.0
    assert ts.worst_from([46.0, 53.0]) == ts.worst_from([53.0, 46.0]) == 46.0
    with pytest.raises(ts.SweepError):
        ts.worst_from([])


def test_misses_are_listed(bent):
    rows = ts.summarize(bent, 1.05, 1.10, coarse_bits=0)
    means = {"pu": (1.05, 0.0), "pd": (1.10, 5.0)}
    found = ts.misses({"tt": rows}, means)
    assert found == ["pull-down: dV/dI ratio 5.00% from its mean, above 4%"]
    rows["pu"]["step"] = 0.8
    rows["leg"]["worst"] = 56.0
    found = ts.misses({"tt": rows}, means)
    assert "tt pull-up: weak-half step 0.80% above 0.75%" in found
    assert "tt: leg dV/dI 56.00 ohm outside 45 to 55" in found


def test_pull_up_with_the_wrong_sign_fails():
    sweep = ts.parse_sweep(sweep_text(segment_r))
    sweep.pull_up = sweep.pull_up[:, ::-1].copy()
    with pytest.raises(ts.SweepError):
        ts.slope(sweep, "pu", 3)


def test_nearest_code_rejects_bad_input():
    with pytest.raises(ts.SweepError):
        ts.nearest_code([1200.0] * 10)
    r = table()
    r[3] = float("nan")
    with pytest.raises(ts.SweepError):
        ts.nearest_code(r)


@pytest.mark.parametrize("text", [
    sweep_text(segment_r, drop=("pulldown", 77)),
    sweep_text(segment_r, drop=("share", 300)),
    sweep_text(segment_r, garble=("pullup", 5)),
    sweep_text(segment_r, share=1.2),
    sweep_text(segment_r).replace(f"supply {VDD}", "supply"),
    sweep_text(segment_r).replace(f"supply {VDD}\n", ""),
    sweep_text(segment_r).replace("pullup 9 ", "pullup 8 "),
    sweep_text(segment_r).replace("pulldown 3 ", "pulldown 3 1.0 "),
    sweep_text(segment_r).replace("share 12 0.2000 0.2000", "share 12 0.2000"),
    "",
])
def test_missing_or_garbled_output_raises(text):
    with pytest.raises(ts.SweepError):
        ts.parse_sweep(text)


def test_ngspice_error_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("VOLTLAUNCH_LEDGER", str(tmp_path / "ledger"))
    (tmp_path / "deck.sp").write_text("* deck\n.end\n")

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


def test_bench_drives_nine_bits_and_every_code():
    text = ts.BENCH.read_text()
    assert "while code < 512" in text
    assert all(f"alter vbu{bit} " in text and f"alter vbd{bit} " in text for bit in range(9))
    assert "alter vbu9 " not in text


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
    assert ".temp -40" in ts.corner_header("ss_cold", tmp_path)


def test_tran_results_must_all_be_there():
    text = "\n".join(f"result {name} 1e-12" for name in ts.TRAN_RESULTS)
    assert ts.parse_results(text, ts.TRAN_RESULTS)["swing_v"] == 1e-12
    with pytest.raises(ts.SweepError):
        ts.parse_results(text.replace("result swing_v 1e-12", ""), ts.TRAN_RESULTS)
    with pytest.raises(ts.SweepError):
        ts.parse_results(text.replace("swing_v 1e-12", "swing_v"), ts.TRAN_RESULTS)
    with pytest.raises(ts.SweepError):
        ts.parse_results(text + "\nresult swing_v 2", ts.TRAN_RESULTS)


def preset_text(pre, main, post, cancel):
    lines = [f"localparam logic [4:0] LONG_{name} = 5'd{value};"
             for name, value in (("PRE", pre), ("MAIN", main), ("POST", post), ("CANCEL", cancel))]
    return "// stored presets\n" + "\n".join(lines) + "\n"


def test_long_levels_follow_the_stored_preset(tmp_path):
    path = tmp_path / "presets.svh"
    path.write_text(preset_text(0, 16, 8, 0))
    assert ts.long_levels(path) == (24, 16, 8, 0)
    path.write_text(preset_text(0, 15, 9, 0))
    assert ts.long_levels(path) == (24, 15, 9, 0)
    path.write_text(preset_text(2, 16, 6, 0))
    assert ts.long_levels(path) == (24, 22, 18, 16, 8, 6, 2, 0)
    path.write_text(preset_text(0, 10, 0, 7))
    assert ts.long_levels(path) == (17, 7)


def test_long_levels_fail_on_a_bad_file(tmp_path):
    with pytest.raises(ts.SweepError):
        ts.long_levels(tmp_path / "missing.svh")
    path = tmp_path / "presets.svh"
    path.write_text(preset_text(0, 16, 8, 0).replace("LONG_POST", "LONG_PST"))
    with pytest.raises(ts.SweepError):
        ts.long_levels(path)
    path.write_text(preset_text(0, 16, 9, 0))
    with pytest.raises(ts.SweepError):
        ts.long_levels(path)


def test_contact_resistance_reaches_every_segment():
    bench = "title\nXup 0 0 padu a b seg_out\nXdn vdd vdd padd c d seg_out\n* seg_out\n"
    text = ts.with_rcontact(bench, 252)
    assert text.count("seg_out rcontact=252") == 2
    assert ts.with_rcontact(bench, None) == bench


@pytest.mark.parametrize("rcontact", [0, -152])
def test_contact_resistance_must_be_positive(rcontact):
    with pytest.raises(ts.SweepError):
        ts.with_rcontact("t\nXup a b seg_out\n", rcontact)


def test_contact_resistance_without_a_segment_fails():
    with pytest.raises(ts.SweepError):
        ts.with_rcontact("t\nXup a b other\n", 252)


# split codes

def split_r(code, coarse_bits=4, overlap=1.6, poly=300.0):
    """Coarse conductance steps on the top bits and a fine series trim below, whose full range is
    overlap coarse steps; the coarse step grows with the setting, so a coarse boundary steps back."""
    fine_bits = ts.ports.TRIM_BITS - coarse_bits
    coarse, fine = divmod(code, 1 << fine_bits)
    coarse_r = 1.0 / (1.0 / 1400 + coarse / 1400 / 12)
    step = coarse_r - 1.0 / (1.0 / 1400 + (coarse + 1) / 1400 / 12)
    return poly + coarse_r - overlap * step * fine / ((1 << fine_bits) - 1)


def split_table(**options):
    return np.array([split_r(code, **options) for code in range(ts.CODES)])


def test_search_follows_the_comparator():
    r = table()
    for target in (r[0] - 1, r[137] + 1e-9, r[137], 0.5 * (r[300] + r[301]), r[-1] - 1):
        code = ts.search_code(r, target)
        assert r[code] >= target or code == 0
        assert code == ts.CODES - 1 or r[code + 1] < target


def test_search_on_a_split_code_keeps_its_coarse_setting():
    r = split_table()
    assert ts.stage_reversals(r, 0)[1] > 0
    assert ts.stage_reversals(r, 4) == (0, 0)
    target = r[5 * 32] - 0.5 * (r[5 * 32] - r[6 * 32])
    code = ts.search_code(r, target)
    assert code // 32 == 5 and 0 < code % 32 < 31
    assert r[code] >= target > r[code + 1]
    assert ts.search_code(r, r[6 * 32]) == 6 * 32


def test_coverage_known_answer():
    assert ts.coverage(split_table(overlap=1.6), 4) == pytest.approx(1.6, rel=1e-9)
    assert ts.coverage(split_table(overlap=0.8), 4) == pytest.approx(0.8, rel=1e-9)
    with pytest.raises(ts.SweepError):
        ts.coverage(table(), 0)


def test_a_short_fine_range_stops_short_of_its_target():
    r = split_table(overlap=0.8)
    target = r[6 * 32] + 0.1 * (r[5 * 32] - r[6 * 32])
    code = ts.search_code(r, target)
    assert code == 5 * 32 + 31
    assert r[code] - target > 0.05 * (r[5 * 32] - r[6 * 32])


def test_steps_stay_inside_a_stage():
    r = split_table()
    boundary = 5 * 32 + 31
    jump = abs(r[boundary + 1] - r[boundary]) / r[boundary]
    assert 100 * jump > ts.step_at(r, boundary, 4)
    assert ts.step_at(r, boundary, 0) == pytest.approx(100 * abs(r[boundary + 1] - r[boundary])
                                                       / max(r[boundary + 1], r[boundary]))
    assert ts.weak_half_step(r, 4) < ts.weak_half_step(r, 0)


def test_wrong_way_steps_are_counted_in_both_stages():
    r = split_table()
    r[3 * 32 + 7] = r[3 * 32 + 6] + 1.0
    assert ts.stage_reversals(r, 4) == (0, 1)
    r = split_table()
    r[9 * 32] = r[8 * 32] + 1.0
    coarse, _ = ts.stage_reversals(r, 4)
    assert coarse == 1


def test_split_misses_are_listed(bent):
    rows = ts.summarize(bent, 1.05, 1.10, coarse_bits=0)
    means = {"pu": (1.05, 0.0), "pd": (1.10, 0.0)}
    rows["pu"]["reversals"] = (1, 0)
    rows["pd"]["coverage"] = 1.2
    rows["pd"]["step_code"] = 0.9
    found = ts.misses({"ff": rows}, means)
    assert "ff pull-up: search not monotonic, 1 coarse and 0 fine steps the wrong way" in found
    assert "ff pull-down: fine range 1.20 of a coarse step, below 1.5" in found
    assert f"ff pull-down: step at code {rows['pd']['code']} 0.90% above 0.75%" in found
    assert not [line for line in ts.misses({"tt": rows}, means) if "fine range" in line]


def test_coarse_bits_out_of_range_fail():
    for bits in (-1, ts.ports.TRIM_BITS):
        with pytest.raises(ts.SweepError):
            ts.fine_size(bits)


# poly sums of the sweep deck

CELL_TEXT = """* made-up segment
.subckt seg_out PG NG PAD A B VDD VSS rcontact=152
XRUS PAD NU sky130_fd_pr__res_generic_po w=1.5 l=5
+ r={2*rcontact/12}
XRUF NU UX VSS sky130_fd_pr__res_high_po_1p41 l=2.4
XMUF UX PG VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15
XRD2 PAD DX VSS sky130_fd_pr__res_high_po_0p35 l=12
XMDF DX NG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.2
.ends seg_out
"""


def test_poly_sums_name_each_side_own_resistors():
    pu, pd = ts.poly_sums(CELL_TEXT).splitlines()
    assert pu == ("let pu_poly = @r.xup.xrus.rsky130_fd_pr__res_generic_po[p] + @r.xup.xruf.x0.rhead[p] "
                  "+ @r.xup.xruf.x0.rbody[p]")
    assert pd.strip() == "let pd_poly = @r.xdn.xrd2.x0.rhead[p] + @r.xdn.xrd2.x0.rbody[p]"


def test_poly_sums_of_the_present_cell_fill_the_bench():
    text = ts.with_poly_sums(ts.BENCH.read_text(), ts.CELL.read_text())
    assert ts.POLY_SUMS not in text
    assert text.count("@r.xup.") > 10 and text.count("@r.xdn.") > 10


@pytest.mark.parametrize("cell", [
    CELL_TEXT.replace("XRD2", "XRX2"),
    CELL_TEXT.replace("XRD2 PAD DX VSS sky130_fd_pr__res_high_po_0p35 l=12\n", ""),
    CELL_TEXT.replace(".subckt seg_out", ".subckt other"),
])
def test_poly_sums_refuse_a_cell_they_cannot_split(cell):
    with pytest.raises(ts.SweepError):
        ts.poly_sums(cell)


def test_bench_needs_its_one_marker():
    with pytest.raises(ts.SweepError):
        ts.with_poly_sums("title\n.end\n", CELL_TEXT)

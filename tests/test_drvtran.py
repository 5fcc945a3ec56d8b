import re
import subprocess

import numpy as np
import pytest

from tests.test_trimsweep import segment_r, sweep_text, table
from tests.tools import require
from voltlaunch import crossed
from voltlaunch import trimsweep as ts

# trim nodes of codes 205 and 214, PUB0..PUB8 then PD0..PD8, as the deck held them by hand
TRIM_205_214 = ("0 vpwr 0 0 vpwr vpwr 0 0 vpwr "
                "0 vpwr vpwr 0 vpwr 0 vpwr vpwr 0").split()


def drv_nodes(deck):
    line = re.search(r"^Xdrv.*?drv_out$", deck, re.S | re.M).group(0)
    return line.replace("\n+", " ").split()[1:-1]


def results_text(swing=0.759):
    values = dict.fromkeys(ts.TRAN_RESULTS, 5e-11)
    values.update(swing_v=swing, skew_rise_s=-4.6e-12, skew_fall_s=4.6e-12, supply_power_w=0.0123)
    return "\n".join(f"result {name} {value}" for name, value in values.items())


# trim in the deck

def test_codes_fill_the_trim_ports():
    nodes = drv_nodes(ts.fill_trim(ts.TRAN_BENCH.read_text(), (205, 214)))
    assert len(nodes) == 8 + 24 * 12 + 18 + 2
    assert nodes[-20:] == TRIM_205_214 + ["vpwr", "0"]


def test_swapped_codes_give_another_trim():
    nodes = drv_nodes(ts.fill_trim(ts.TRAN_BENCH.read_text(), (214, 205)))
    assert nodes[-20:-2] != TRIM_205_214
    assert nodes[-20:-11] == ["vpwr", "0", "0", "vpwr", "0", "vpwr", "0", "0", "vpwr"]


def test_bench_holds_no_trim_of_its_own():
    text = ts.TRAN_BENCH.read_text()
    body = [line for line in text.splitlines() if not line.lstrip().startswith("*")]
    assert sum(ts.TRAN_TRIM in line for line in body) == 1
    assert "tt" not in text.splitlines()[0].split()


@pytest.mark.parametrize("codes", [None, (), (205,), (205, 214, 3), (205, 512), (-1, 214), ("205", 214),
                                   (205.0, 214), (True, 214)])
def test_missing_or_bad_codes_fail(codes):
    with pytest.raises(ts.SweepError):
        ts.fill_trim(ts.TRAN_BENCH.read_text(), codes)


@pytest.mark.parametrize("text", [
    "title\nXdrv a b drv_out\n.end\n",
    "title\n* @TRIM@ only in a comment\nXdrv a b drv_out\n.end\n",
    "title\nXdrv a\n+ @TRIM@\n+ @TRIM@ drv_out\n.end\n",
])
def test_bench_without_one_marker_fails(text):
    with pytest.raises(ts.SweepError):
        ts.fill_trim(text, (205, 214))


def fake_inputs(tmp_path):
    header = tmp_path / "tt.hdr.spice"
    header.write_text("* tt\n")
    cell = tmp_path / "cells.spice"
    cell.write_text("* cells\n")
    return header, [cell]


def test_run_without_codes_never_starts_ngspice(tmp_path, monkeypatch):
    def run(*args):
        raise AssertionError("ngspice started without codes")
    monkeypatch.setattr(ts, "run_ngspice", run)
    header, cells = fake_inputs(tmp_path)
    with pytest.raises(ts.SweepError):
        ts.drv_tran(header, cells, tmp_path, None)
    assert not list(tmp_path.glob("drv_out_tran*.sp"))


def test_run_writes_the_codes_into_its_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(ts, "run_ngspice", lambda deck, log: results_text())
    header, cells = fake_inputs(tmp_path)
    results, _ = ts.drv_tran(header, cells, tmp_path, (205, 214), tag="drv_out_tran_ss")
    deck = (tmp_path / "drv_out_tran_ss.sp").read_text()
    assert ts.TRAN_TRIM not in deck.replace(f"in place of {ts.TRAN_TRIM}", "")
    assert drv_nodes(deck)[-20:-2] == TRIM_205_214
    assert results["swing_v"] == pytest.approx(0.759)


# codes of one corner

def test_corner_codes_use_the_mean_ratios():
    sweep = ts.parse_sweep(sweep_text(segment_r))
    r = table()
    pu, pd = ts.corner_codes(sweep, coarse_bits=0)
    assert pu == int(np.argmin(np.abs(r - 1200 / ts.MEAN_RATIO_PU)))
    assert pd == int(np.argmin(np.abs(r - r[pu] * ts.MEAN_RATIO_PU / ts.MEAN_RATIO_PD)))
    assert pu != ts.nearest_code(r)
    pu, pd = ts.corner_codes(sweep, coarse_bits=5)
    assert pu == ts.search_code(r, 1200 / ts.MEAN_RATIO_PU)
    assert pd == ts.search_code(r, r[pu] * ts.MEAN_RATIO_PU / ts.MEAN_RATIO_PD)


def test_given_codes_skip_the_sweep(tmp_path, monkeypatch):
    seen = {}

    def sweep(*args, **kwargs):
        raise AssertionError("swept although codes were given")

    def tran(header, cells, workdir, codes, tag):
        seen.update(codes=codes, tag=tag, cells=cells)
        return ts.parse_results(results_text(), ts.TRAN_RESULTS), 10.0

    monkeypatch.setattr(ts, "sweep_corner", sweep)
    monkeypatch.setattr(ts, "drv_tran", tran)
    monkeypatch.setattr(ts, "corner_header", lambda name, root: f"* {name}\n")
    monkeypatch.setattr(ts, "standard_cells", lambda root: tmp_path / "hd.spice")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert ts.main(["--drv-tran", "--corner", "ss_cold", "--codes", "304", "270",
                    "--workdir", str(tmp_path)]) == 0
    assert seen["codes"] == [304, 270]
    assert seen["tag"] == "drv_out_tran_ss_cold"
    assert (tmp_path / "ss_cold.hdr.spice").read_text() == "* ss_cold\n"


def test_without_codes_the_corner_is_swept(tmp_path, monkeypatch):
    seen = {}
    sweep = ts.parse_sweep(sweep_text(segment_r))
    monkeypatch.setattr(ts, "sweep_corner", lambda header, cell, workdir, tag: sweep)
    monkeypatch.setattr(ts, "drv_tran", lambda header, cells, workdir, codes, tag: (
        seen.setdefault("codes", codes), (ts.parse_results(results_text(), ts.TRAN_RESULTS), 1.0))[1])
    monkeypatch.setattr(ts, "corner_header", lambda name, root: f"* {name}\n")
    monkeypatch.setattr(ts, "standard_cells", lambda root: tmp_path / "hd.spice")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert ts.main(["--drv-tran", "--corner", "ff", "--workdir", str(tmp_path)]) == 0
    assert seen["codes"] == ts.corner_codes(sweep)


def test_codes_need_the_transient(capsys):
    with pytest.raises(SystemExit):
        ts.main(["--codes", "205", "214"])


# figures for the crossed-corners page

def test_figures_read_back_with_units_and_signs():
    results = ts.parse_results(results_text(), ts.TRAN_RESULTS)
    figures = crossed.parse_figures(ts.format_figures(results, (205, 214), 382.4))
    assert figures["swing_mvppd"] == "759.0"
    assert figures["skew_rise_ps"] == "-4.6"
    assert figures["skew_fall_ps"] == "4.6"
    assert figures["p_rise_ps"] == "50.0"
    assert figures["supply_power_mw"] == "12.30"
    assert (figures["pu_code"], figures["pd_code"]) == ("205", "214")
    assert figures["ngspice_cpu_s"] == "382"
    assert {figure for figure, _ in crossed.DRIVER.rows} == set(figures)


@pytest.mark.parametrize("swing, verdict", [("759.0", "pass"), ("650.0", "pass"), ("900.0", "pass"),
                                            ("649.9", "fail"), ("900.1", "fail"), ("379.5", "fail"),
                                            ("1518.0", "fail")])
def test_swing_against_the_specification(swing, verdict):
    assert crossed.judge(crossed.DRIVER, {"swing_mvppd": swing}, 0)[0] == verdict


def test_swing_not_printed_or_crash_fails():
    assert crossed.judge(crossed.DRIVER, {}, 0)[0] == "fail"
    assert crossed.judge(crossed.DRIVER, {"swing_mvppd": "759.0"}, 2)[0] == "fail"


def test_driver_runs_each_corner_in_its_own_folder(tmp_path):
    args = crossed.command(crossed.DRIVER, "ff_hot_low", tmp_path)
    assert args[1:] == ["-m", "voltlaunch.trimsweep", "--drv-tran", "--corner", "ff_hot_low",
                        "--workdir", f"{tmp_path / 'drv'}/ff_hot_low"]


# the page keeps blocks that have no runs

def test_page_keeps_a_block_without_runs(monkeypatch, tmp_path):
    output = "swing_mvppd = 759.0\np_rise_ps = 64.9\n"
    monkeypatch.setattr(crossed.subprocess, "run",
                        lambda args, **kwargs: crossed.subprocess.CompletedProcess(args, 0, output, ""))
    page = tmp_path / "page.md"
    first = tmp_path / "first"
    crossed.run_block(crossed.DRIVER, ["tt", "ss_cold"], first)
    crossed.write_page(first, page)
    text = page.read_text()
    assert "| launched swing (mVppd) | 650 to 900 (specification) | 759.0 | 759.0 | not run |" in text

    crossed.write_page(tmp_path / "empty", page)
    again = page.read_text()
    section = again.split("## Driver transient")[1].split("\n## ")[0]
    assert "| 759.0 | 759.0 |" in section
    row = next(line for line in again.splitlines() if line.startswith("| Driver transient"))
    assert row.split("|")[3:5] == [" pass ", " pass "]
    assert again.count("## Driver transient") == 1

    output = "swing_mvppd = 600.0\n"
    crossed.run_block(crossed.DRIVER, ["tt"], tmp_path / "second")
    crossed.write_page(tmp_path / "second", page)
    final = page.read_text()
    assert "759.0" not in final
    row = next(line for line in final.splitlines() if line.startswith("| Driver transient"))
    assert row.split("|")[3:5] == [" fail ", " not run "]


def test_unrun_block_is_never_a_pass(monkeypatch, tmp_path):
    parked = crossed.Unrun(name="drv", title="Driver transient", target="make drv-tran", reason="No bench.")
    monkeypatch.setitem(crossed.BLOCKS, "drv", parked)
    page = tmp_path / "page.md"
    crossed.write_page(tmp_path, page)
    row = next(line for line in page.read_text().splitlines() if line.startswith("| Driver transient"))
    assert row.count("not run") == len(crossed.CORNERS)
    assert crossed.main(["drv", "--workdir", str(tmp_path), "--page", str(page)]) == 1


def test_make_targets_pass_the_corner():
    make = require("make")

    def dry(*words):
        result = subprocess.run([make, "-n", "-C", str(crossed.ROOT), *words], capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        return result.stdout

    assert "voltlaunch.trimsweep --drv-tran --corner tt --workdir build/driver/drv_tran/tt" in dry("drv-tran")
    assert "--corner ss_cold --workdir build/driver/drv_tran/ss_cold" in dry("drv-tran", "DRV_CORNER=ss_cold")
    assert "voltlaunch.crossed drv" in dry("crossed-drv")

import json
import subprocess

import pytest

from tests.tools import require
from voltlaunch import crossed, kit

MUX_OUTPUT = """mkdir -p build/crossed/muxtree/ss_cold
cd build/crossed/muxtree/ss_cold && ngspice -b deck.cir > ngspice.log 2>&1
clkbuf1250_skew_rise_ps = 3.41
mux4to2_setup_room_ps = 402.7
bit_errors = {errors}
bits_compared = 300
pair_offset = 4
"""


def completed(stdout, status=0, stderr=""):
    return subprocess.CompletedProcess(["make"], status, stdout, stderr)


def fake_make(monkeypatch, outputs):
    """subprocess.run stand-in answering each corner's target with its canned output."""
    calls = []

    def run(args, **kwargs):
        calls.append(args)
        corner = args[4].split("-", 1)[1].replace("r5-", "")
        return outputs[corner]

    monkeypatch.setattr(crossed.subprocess, "run", run)
    return calls


# figure lines

def test_figures_read_as_printed():
    figures = crossed.parse_figures(MUX_OUTPUT.format(errors=0))
    assert figures == {"clkbuf1250_skew_rise_ps": "3.41", "mux4to2_setup_room_ps": "402.7",
                       "bit_errors": "0", "bits_compared": "300", "pair_offset": "4"}


@pytest.mark.parametrize("line", ["bit_errors = many", "bit_errors = nan", "skew_ps = inf", "bit_errors = 1.2.3"])
def test_garbled_figure_fails(line):
    with pytest.raises(crossed.CrossedError):
        crossed.parse_figures(f"bits_compared = 300\n{line}\n")


def test_figure_printed_twice_with_two_values_fails():
    with pytest.raises(crossed.CrossedError, match="twice"):
        crossed.parse_figures("bit_errors = 0\nbit_errors = 2\n")
    assert crossed.parse_figures("bit_errors = 0\nbit_errors = 0.0\n") == {"bit_errors": "0"}


# criteria

def test_criterion_windows():
    exact = crossed.Criterion("bit_errors", 0, 0)
    assert exact.margin(0) == 0 and exact.margin(3) == -3
    window = crossed.Criterion("swing_mvppd", 650, 900, "specification")
    assert window.margin(700) == 50 and window.margin(880) == 20 and window.margin(640) == -10
    assert window.text() == "650 to 900 (specification)"
    assert crossed.Criterion("room_ps", low=200).text() == "at least 200 (bench)"
    assert crossed.Criterion("skew_ps", high=3).margin(5) == -2


def test_clean_run_passes():
    figures = crossed.parse_figures(MUX_OUTPUT.format(errors=0))
    assert crossed.judge(crossed.MUXTREE, figures, 0) == ("pass", [])


def test_one_bit_error_fails():
    figures = crossed.parse_figures(MUX_OUTPUT.format(errors=1))
    verdict, reasons = crossed.judge(crossed.MUXTREE, figures, 1)
    assert verdict == "fail"
    assert "bit_errors = 1, exactly 0 (bench)" in reasons


def test_missing_criterion_figure_fails():
    verdict, reasons = crossed.judge(crossed.TAPS, {"tap_errors": "0"}, 0)
    assert verdict == "fail" and reasons == ["input_prbs7_violations not printed"]


def test_nonzero_exit_fails_with_good_figures():
    figures = crossed.parse_figures(MUX_OUTPUT.format(errors=0))
    verdict, reasons = crossed.judge(crossed.MUXTREE, figures, 2)
    assert verdict == "fail" and reasons == ["bench exited with status 2"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_crossing_in_both_orders(order):
    criterion = crossed.Criterion("room_ps", low=100)
    values = {"ss_cold": "180", "ff_hot_low": "260", "ss_rc_low": "120", "ff_rc_high": "300"}
    runs = {corner: {"figures": {"room_ps": value}} for corner, value in list(values.items())[::order]}
    runs["tt"] = {"figures": {"room_ps": "90"}}
    assert crossed.worst_corner(runs, criterion) == "ss_rc_low"


def test_no_worst_crossing_on_a_tie():
    runs = {corner: {"figures": {"bit_errors": "0"}} for corner in kit.CROSSINGS}
    assert crossed.worst_corner(runs, crossed.Criterion("bit_errors", 0, 0)) is None
    runs["ff_rc_high"]["figures"]["bit_errors"] = "2"
    assert crossed.worst_corner(runs, crossed.Criterion("bit_errors", 0, 0)) == "ff_rc_high"


# runs through make

def test_crossings_reach_make(monkeypatch, tmp_path):
    outputs = {corner: completed(MUX_OUTPUT.format(errors=0)) for corner in crossed.CORNERS}
    outputs["ff_hot_low"] = completed(MUX_OUTPUT.format(errors=2), status=2)
    calls = fake_make(monkeypatch, outputs)
    runs = crossed.run_block(crossed.MUXTREE, crossed.CORNERS, tmp_path)
    assert sorted(call[4] for call in calls) == sorted(f"muxtree-{c}" for c in crossed.CORNERS)
    assert all(call[5] == f"MUXTREE_BUILD={tmp_path / 'muxtree'}" for call in calls)
    assert runs["ff_hot_low"]["verdict"] == "fail"
    assert [runs[c]["verdict"] for c in ("tt", "ss_cold", "ss_rc_low", "ff_rc_high")] == ["pass"] * 4
    assert json.loads((tmp_path / "results" / "muxtree.json").read_text()) == runs


def test_crash_without_figures_fails(monkeypatch, tmp_path):
    fake_make(monkeypatch, {"ss_cold": completed("", status=2, stderr="make: *** [muxtree-ss_cold] Error 1")})
    run = crossed.run_one(crossed.MUXTREE, "ss_cold", tmp_path)
    assert run["verdict"] == "fail"
    assert run["figures"] == {}
    assert any("no figures" in reason for reason in run["reasons"])
    assert "Error 1" in (tmp_path / "muxtree" / "ss_cold.log").read_text()


def test_garbled_output_fails(monkeypatch, tmp_path):
    fake_make(monkeypatch, {"ss_cold": completed(MUX_OUTPUT.format(errors="x"))})
    run = crossed.run_one(crossed.MUXTREE, "ss_cold", tmp_path)
    assert run["verdict"] == "fail" and run["status"] == 1


def test_missing_make_fails(monkeypatch, tmp_path):
    def run(args, **kwargs):
        raise FileNotFoundError("make")

    monkeypatch.setattr(crossed.subprocess, "run", run)
    result = crossed.run_one(crossed.MUXTREE, "tt", tmp_path)
    assert result["verdict"] == "fail" and result["status"] == 127


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(crossed.CrossedError):
        crossed.run_one(crossed.MUXTREE, "nokit_hot", tmp_path)


def test_garbled_results_file_fails(tmp_path):
    path = crossed.results_path(tmp_path, "taps")
    path.parent.mkdir(parents=True)
    path.write_text("{ not json")
    with pytest.raises(crossed.CrossedError):
        crossed.load_results(tmp_path, "taps")
    path.write_text(json.dumps({"tt": {"figures": {}}}))
    with pytest.raises(crossed.CrossedError):
        crossed.load_results(tmp_path, "taps")


# page

def test_page_keeps_findings_and_marks_missing_runs(monkeypatch, tmp_path):
    outputs = {"tt": completed(MUX_OUTPUT.format(errors=0)), "ss_cold": completed(MUX_OUTPUT.format(errors=3), 1)}
    fake_make(monkeypatch, outputs)
    crossed.run_block(crossed.MUXTREE, ["tt", "ss_cold"], tmp_path)
    page = tmp_path / "page.md"
    page.write_text("old tables\n\n## Findings\n\nThe ss_cold miss comes from the slow clock buffer.\n")
    crossed.write_page(tmp_path, page)
    text = page.read_text()
    assert text.splitlines()[0].startswith("<!-- generated by python3 -m voltlaunch.crossed")
    assert "old tables" not in text
    assert text.endswith("## Findings\n\nThe ss_cold miss comes from the slow clock buffer.\n")
    row = next(line for line in text.splitlines() if line.startswith("| E and O bit errors"))
    assert row.split("|")[3:8] == [" 0 ", " 3 ", " not run ", " not run ", " not run "]
    assert "- ss_cold (`make muxtree-ss_cold`): bench exited with status 1; bit_errors = 3" in text
    assert "schematic" in text


def test_make_knows_every_crossing():
    make = require("make")
    for corner in kit.CROSSINGS:
        for target in (f"muxtree-{corner}", f"taps-r5-{corner}"):
            result = subprocess.run([make, "-n", "-C", str(crossed.ROOT), target], capture_output=True, text=True)
            assert result.returncode == 0, result.stderr
            assert f"corner_header(sys.argv[1]))' \\\n\t{corner} >" in result.stdout.replace("    ", "\t")


# tables printed by a bench that runs every corner itself

SWEEP = """| corner | side | R code 0 | code |
|---|---|---|---|
| tt | pull-up | 1739 | 200 |
| ss | pull-up | 2060 | 400 |
| ss_cold | pull-up | 2100 | 420 |
| ff_hot_low | pull-up | 1500 | 90 |
| ss_rc_low | pull-up | 1800 | 300 |
| ff_rc_high | pull-up | 1600 | 150 |
"""


def test_table_marks_only_the_corner_named():
    text = SWEEP + "missed: ss_rc_low pull-down: leg dV/dI 56.1 ohm outside 45 to 55\n"
    verdicts = crossed.table_verdicts(text, 0)
    assert verdicts["ss_rc_low"]["verdict"] == "fail"
    assert verdicts["ss_rc_low"]["reasons"] == ["missed: ss_rc_low pull-down: leg dV/dI 56.1 ohm outside 45 to 55"]
    assert [verdicts[c]["verdict"] for c in ("tt", "ss_cold", "ff_hot_low", "ff_rc_high")] == ["pass"] * 4


def test_table_failure_with_its_exit():
    verdicts = crossed.table_verdicts(SWEEP + "FAIL ff_hot_low pull-up: less than 10% of the code range to spare\n", 1)
    assert verdicts["ff_hot_low"]["verdict"] == "fail"
    assert verdicts["tt"]["verdict"] == "pass"


def test_table_without_a_row_or_after_a_crash_fails():
    verdicts = crossed.table_verdicts(SWEEP.replace("| ff_rc_high | pull-up | 1600 | 150 |\n", ""), 0)
    assert verdicts["ff_rc_high"] == {"verdict": "fail", "reasons": ["no row in the printed table"]}
    crashed = crossed.table_verdicts(SWEEP, 2)
    assert all(outcome["verdict"] == "fail" for outcome in crashed.values())
    assert crossed.table_verdicts("", 0)["tt"]["verdict"] == "fail"


def test_table_run_reaches_the_page(monkeypatch, tmp_path):
    monkeypatch.setattr(crossed.subprocess, "run", lambda args, **kwargs: completed(SWEEP))
    runs = crossed.run_block(crossed.SEGMENT, crossed.CORNERS, tmp_path)
    assert all(run["verdict"] == "pass" for run in runs.values())
    page = tmp_path / "page.md"
    crossed.write_page(tmp_path, page)
    text = page.read_text()
    assert "| ss_cold | pull-up | 2100 | 420 |" in text
    assert "`make seg-sweep`" in text


def test_cal_runs_each_corner_in_its_own_folder(tmp_path):
    args = crossed.command(crossed.CAL, "ss_rc_low", tmp_path)
    assert args[1:] == ["-m", "voltlaunch.calfront", "cal", "--corner", "ss_rc_low",
                        "--workdir", f"{tmp_path / 'cal'}/ss_rc_low"]


@pytest.mark.parametrize("figures, verdict", [
    ({"rout_ohm": "54.2", "cal_done": "1", "fail_flag": "1"}, "pass"),
    ({"rout_ohm": "55.4", "cal_done": "1", "fail_flag": "1"}, "fail"),
    ({"rout_ohm": "44.9", "cal_done": "1", "fail_flag": "1"}, "fail"),
    ({"rout_ohm": "50.0", "cal_done": "1", "fail_flag": "0"}, "fail"),
    ({"rout_ohm": "50.0", "cal_done": "0", "fail_flag": "1"}, "fail"),
])
def test_cal_against_the_specification(figures, verdict):
    assert crossed.judge(crossed.CAL, figures, 0)[0] == verdict


def test_printed_output_keeps_tables_and_lines_apart():
    printed = SWEEP + "\n| corner | worst |\n|---|---|\n| tt | 49.8 |\nr_pu = 1.0866, largest deviation 2.10%\n"
    printed += "missed: pull-down: dV/dI ratio 4.60% from its mean, above 4%\n"
    blocks = crossed.printed_blocks(printed)
    assert blocks[:2] == ["| corner | side | R code 0 | code |", "|---|---|---|---|"]
    assert blocks[8:14] == ["", "| corner | worst |", "|---|---|", "| tt | 49.8 |", "", "```"]
    assert blocks[-2] == "missed: pull-down: dV/dI ratio 4.60% from its mean, above 4%"
    assert crossed.unattributed(printed) == ["missed: pull-down: dV/dI ratio 4.60% from its mean, above 4%"]
    assert crossed.unattributed(SWEEP + "missed: ss pull-up: weak-half step 0.90% above 0.75%\n") == []


def test_cells_as_printed():
    run = {"figures": {"taps_energy_pj_per_bit": "3.646044e+00", "tap_delay_ps": "237.70", "small": "1.5e-03"}}
    assert crossed.cell(run, "taps_energy_pj_per_bit") == "3.646"
    assert crossed.cell(run, "tap_delay_ps") == "237.70"
    assert crossed.cell(run, "small") == "0.0015"
    assert crossed.cell(run, "bit_errors") == "not printed"
    assert crossed.cell(None, "bit_errors") == "not run"

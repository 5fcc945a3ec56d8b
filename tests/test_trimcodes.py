import numpy as np
import pytest

from voltlaunch import runs, trimcodes


def sweep_table(inp, inn):
    codes = np.arange(trimcodes.CODES, dtype=float)
    return np.column_stack([codes, codes, inp, inn, inp])


def write(path, text):
    path.write_text(text)
    return path


# decisions from the replica sweep

def test_decisions_follow_the_sign_of_node_minus_tap():
    node = np.linspace(0.7, 1.2, trimcodes.CODES)
    tap = np.full(trimcodes.CODES, 0.95)
    decisions = trimcodes.decisions_from_table(sweep_table(node, tap))
    first = int(np.argmax(node > 0.95))
    assert decisions[:first] == [False] * first
    assert decisions[first:] == [True] * (trimcodes.CODES - first)


def test_decisions_refuse_a_short_sweep():
    table = sweep_table(np.ones(trimcodes.CODES), np.zeros(trimcodes.CODES))[:-1]
    with pytest.raises(trimcodes.CalError):
        trimcodes.decisions_from_table(table)


def test_decisions_refuse_codes_out_of_order():
    table = sweep_table(np.ones(trimcodes.CODES), np.zeros(trimcodes.CODES))
    table[[3, 4]] = table[[4, 3]]
    with pytest.raises(trimcodes.CalError):
        trimcodes.decisions_from_table(table)


# tables and logs

def test_read_table(tmp_path):
    path = write(tmp_path / "t.txt", " v-sweep v(pad) i(vpad)\n 0.0 0.8 1e-3\n 1.0 0.9 2e-3\n")
    assert trimcodes.read_table(path, 3).tolist() == [[0.0, 0.8, 1e-3], [1.0, 0.9, 2e-3]]


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(trimcodes.CalError):
        trimcodes.read_table(tmp_path / "none.txt", 3)


@pytest.mark.parametrize("text", [
    "",
    " v-sweep v(pad) i(vpad)\n",
    " v-sweep v(pad)\n 0.0 0.8\n",
    " v-sweep v(pad) i(vpad)\n 0.0 0.8 x\n",
    " v-sweep v(pad) i(vpad)\n 0.0 0.8\n",
    " v-sweep v(pad) i(vpad)\n 0.0 0.8 nan\n",
])
def test_read_table_garbled_fails(tmp_path, text):
    with pytest.raises(trimcodes.CalError):
        trimcodes.read_table(write(tmp_path / "t.txt", text), 3)


@pytest.mark.parametrize("line", [
    "Error: no such vector v(xcal.inp)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-07",
    "Error on line 12 : unknown subckt: xcal ...",
    "run simulation(s) aborted",
    "Warning: mismatched XSPICE/co-simulator input counts: 3/0.",
])
def test_log_errors_fail(line):
    with pytest.raises(trimcodes.CalError):
        trimcodes.check_log("Circuit: voltlaunch\n" + line + "\n")


def test_clean_log_passes():
    trimcodes.check_log("Circuit: voltlaunch replica sweep\nNo. of Data Rows : 512\n")


def test_statistics_and_gmin_notes_pass_the_log_check():
    trimcodes.check_log(GMIN_AND_RUSAGE)


GMIN_AND_RUSAGE = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 512
Total elapsed time (seconds) = 20.5
Total DRAM available = 24103.859 MB.
Shared ngspice pages =    9.355 MB.
Text (code) pages =    6.340 MB.
Stack = 0 bytes.
Number of lines in the deck = 30809
Netlist loading time = 0.710422
Subckt and Param expansion time = 0.813547
Total iterations = 32630
Circuit Equations = 828
Rejected timepoints = 0
Matrix reorder time = 0.184626
Transient trunc time = 0
"""


def test_sweep_deck_uses_klu_and_keeps_the_warm_start(tmp_path):
    header, cells = tmp_path / "h.spice", tmp_path / "cells.spice"
    header.write_text("* h\n")
    cells.write_text("* cells\n")
    for step, pu in ((1, None), (2, 300)):
        text = trimcodes.sweep_deck(step, header, [cells], 1.89, pu)
        head, control = text.split(".control", 1)
        assert ".option klu" in head.splitlines() and "noopiter" not in text
        assert control.index("dc vcode 0 511 1") < control.index("rusage all") < control.index("wrdata")
        cold = trimcodes.sweep_deck(step, header, [cells], 1.89, pu, cold=True)
        assert ".option noopiter" in cold.split(".control", 1)[0].splitlines()
        assert cold.replace(".option noopiter\n", "") == text


GMIN = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


def test_gmin_fallbacks_count_the_points_and_refuse_more_than_the_sweep_holds():
    assert trimcodes.gmin_fallbacks("", 4) == 0
    assert trimcodes.gmin_fallbacks(GMIN + "Total iterations = 680\n" + GMIN, 4) == 2
    assert trimcodes.gmin_fallbacks(" Reference value :  0.00000e+00" + GMIN * 3, 4) == 3
    with pytest.raises(trimcodes.CalError):
        trimcodes.gmin_fallbacks(GMIN * 5, 4)


@pytest.mark.parametrize("fallbacks, warm", [(0, True), (1, True), (3, True), (4, False)])
def test_probe_sweeps_the_first_codes_and_goes_cold_when_every_point_fell_back(fallbacks, warm, tmp_path,
                                                                              monkeypatch):
    decks = []

    def run(deck, text, *args, **kwargs):
        decks.append((deck, text))
        return GMIN * fallbacks

    monkeypatch.setattr(trimcodes, "run_ngspice", run)
    monkeypatch.setattr(trimcodes, "deck_head", lambda title, header, netlists: [f"* {title}"])
    assert trimcodes.warm_start_holds(tmp_path, tmp_path / "h", [tmp_path / "c"], 1.89) is warm
    (deck, text), = decks
    assert deck == tmp_path / "sweep_probe" / "sweep.sp"
    assert "dc vcode 0 3 1" in text.splitlines() and "noopiter" not in text


@pytest.mark.parametrize("warm", [True, False])
def test_both_sweeps_follow_the_probe(warm, tmp_path, monkeypatch):
    header, cells = tmp_path / "h.spice", tmp_path / "cells.spice"
    header.write_text("* h\n")
    cells.write_text("* cells\n")
    sweeps = []

    def run_sweep(workdir, step, header, netlists, vdd, pu=None, cold=False):
        sweeps.append((step, cold))
        return np.zeros((1, 5))

    monkeypatch.setattr(trimcodes, "warm_start_holds", lambda *args: warm)
    monkeypatch.setattr(trimcodes, "run_sweep", run_sweep)
    monkeypatch.setattr(trimcodes, "decisions_from_table", lambda table: [False] * trimcodes.CODES)
    monkeypatch.setattr(trimcodes.logicsim, "calibrate",
                        lambda up, down, folder: {"pu": 200, "pd": 190, "done": 1, "fail": 0})
    assert trimcodes.corner_codes(tmp_path, "ff", header, [cells], 1.89)["pd"] == 190
    assert sweeps == [(1, not warm), (2, not warm)]


def test_code_bits_refuse_out_of_range():
    assert trimcodes.code_bits(5)[:3] == [1, 0, 1]
    with pytest.raises(trimcodes.CalError):
        trimcodes.code_bits(trimcodes.CODES)


# codes that a bench may use

@pytest.mark.parametrize("result", [
    {"pu": 200, "pd": 190, "done": 1, "fail": 1},
    {"pu": 200, "pd": 190, "done": 0, "fail": 0},
])
def test_failed_calibration_stops_the_bench(result, monkeypatch, tmp_path):
    monkeypatch.setattr(trimcodes, "corner_codes", lambda *args: result)
    with pytest.raises(trimcodes.CalError):
        trimcodes.calibrated_codes(tmp_path, "tt", tmp_path / "h", [tmp_path / "n"], 1.8)
    settled = {"pu": 200, "pd": 190, "done": 1, "fail": 0}
    monkeypatch.setattr(trimcodes, "corner_codes", lambda *args: settled)
    assert trimcodes.calibrated_codes(tmp_path, "tt", tmp_path / "h", [tmp_path / "n"], 1.8) == settled


def test_calibration_errors_are_bench_errors():
    assert issubclass(trimcodes.CalError, runs.BenchError)

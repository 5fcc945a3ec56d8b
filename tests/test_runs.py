from contextlib import contextmanager

import pytest

from voltlaunch import kit, runs

REVERSAL = "Error: time reversal (5.195e-08->5.194490902e-08) in Icarus Shim VPI!"


def test_time_reversals_are_counted_not_fatal():
    text = f" Reference value :  5.19421e-08{REVERSAL}\n Reference value : 5.2e-08\n{REVERSAL}\n"
    assert runs.check_log(text) == 2
    assert runs.check_log("No. of Data Rows : 3206\n") == 0


@pytest.mark.parametrize("line", [
    "Error: no such vector xlane.ck1250",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-08",
    "Error: time reversal in something else",
    "simulation(s) aborted",
    "Warning: mismatched XSPICE/co-simulator input counts: 3/0.",
])
def test_other_errors_stop_the_bench(line):
    with pytest.raises(runs.BenchError):
        runs.check_log(f"{REVERSAL}\n{line}\n")


def test_statistics_pass_the_log_check():
    from tests.test_trimcodes import GMIN_AND_RUSAGE
    assert runs.check_log(GMIN_AND_RUSAGE) == 0


def test_every_deck_books_its_own_size_while_it_runs(tmp_path, monkeypatch):
    events = []

    @contextmanager
    def booking(gb, priority):
        events.append(("book", gb, priority))
        yield tmp_path / "booked.gb"
        events.append(("free", gb, priority))

    def run_child(command, cwd, log, timeout):
        events.append(("run", command[-1]))
        log.write_text("No. of Data Rows : 3\n")
        return 0

    monkeypatch.setattr(runs.memory, "booking", booking)
    monkeypatch.setattr(runs.parts, "run_child", run_child)
    header = tmp_path / "header.spice"
    header.write_text(kit.corner_header("tt"))
    deck = tmp_path / "lane_long.sp"
    deck.write_text(f"* lane\n.include {header}\n.end\n")
    assert runs.ngspice(deck, tmp_path, 2.9, 0) == ("No. of Data Rows : 3\n", 0)
    assert events == [("book", 2.9, 0), ("run", "lane_long.sp"), ("free", 2.9, 0)]
    assert "fetcards/lane_long/cards.spice" in deck.read_text()

    # a deck left on the kit's subcircuits books for them
    events.clear()
    header.write_text(kit.corner_header("tt").replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"))
    deck.write_text(f"* lane\n.include {header}\n.end\n")
    runs.ngspice(deck, tmp_path, 0.9, 0, kit_gb=1.7)
    assert events == [("book", 1.7, 0), ("run", "lane_long.sp"), ("free", 1.7, 0)]


def test_cosim_image_is_relative_to_the_deck_folder(tmp_path):
    # A checkout under a folder with capitals: the absolute path would be lowered by ngspice.
    work = tmp_path / "CheckOut" / "run"
    (work / "loop_1200").mkdir(parents=True)
    image = work / "cal_loop.vvp"
    image.write_text("")
    assert runs.cosim_image(image, work) == "cal_loop.vvp"
    assert runs.cosim_image(image, work / "loop_1200") == "../cal_loop.vvp"


def test_cosim_image_with_capitals_fails(tmp_path):
    work = tmp_path / "run"
    (work / "Deck").mkdir(parents=True)
    with pytest.raises(runs.BenchError):
        runs.cosim_image(work / "Source.vvp", work)
    with pytest.raises(runs.BenchError):
        runs.cosim_image(work / "Images" / "source.vvp", work)
    # Going up out of a folder with capitals names no capital.
    assert runs.cosim_image(work / "source.vvp", work / "Deck") == "../source.vvp"


def test_cosim_model_line_names_its_image_and_delay():
    line = runs.cosim_model("ser32", "../lane_source.vvp", "10p")
    assert line == '.model ser32 d_cosim(simulation="ivlng" sim_args=["../lane_source.vvp"] delay=10p)'


def test_cosim_model_refuses_an_absolute_or_capital_image(tmp_path):
    with pytest.raises(runs.BenchError):
        runs.cosim_model("ser32", str(tmp_path / "lane_source.vvp"), "10p")
    with pytest.raises(runs.BenchError):
        runs.cosim_model("cal_loop", "Loop/cal_loop.vvp", "100p")

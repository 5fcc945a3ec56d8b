import pytest

from voltlaunch import corner

REVERSAL = "Error: time reversal (5.195e-08->5.194490902e-08) in Icarus Shim VPI!"


def test_time_reversals_are_counted_not_fatal():
    text = f" Reference value :  5.19421e-08{REVERSAL}\n Reference value : 5.2e-08\n{REVERSAL}\n"
    assert corner.check_log(text) == 2
    assert corner.check_log("No. of Data Rows : 3206\n") == 0


@pytest.mark.parametrize("line", [
    "Error: no such vector xlane.ck1250",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-08",
    "Error: time reversal in something else",
    "simulation(s) aborted",
])
def test_other_errors_stop_the_bench(line):
    with pytest.raises(corner.BenchError):
        corner.check_log(f"{REVERSAL}\n{line}\n")


def test_statistics_pass_the_log_check():
    from tests.test_calfront import GMIN_AND_RUSAGE
    assert corner.check_log(GMIN_AND_RUSAGE) == 0

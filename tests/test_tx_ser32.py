import re
import subprocess
from pathlib import Path

from tests.tools import require

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "rtl" / "tx_ser32"


def test_tx_ser32_bench():
    iverilog = require("iverilog")
    vvp = require("vvp")
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / "tx_ser32_tb.vvp"
    image.unlink(missing_ok=True)

    compile_run = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-s", "tx_ser32_tb", "-o", str(image),
         str(ROOT / "tests/cases/tx_ser32_tb.sv"), str(ROOT / "rtl/tx_ser32.sv")],
        capture_output=True, text=True)
    assert compile_run.returncode == 0, compile_run.stderr
    assert "warning" not in compile_run.stderr.lower(), compile_run.stderr

    sim = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True)
    log = sim.stdout + sim.stderr
    assert sim.returncode == 0, log
    assert "FAIL" not in log, log

    # 40 words, two halves each and two samples a half, plus four reset checks
    verdict = re.search(r"^PASS (\d+) checks$", sim.stdout, re.MULTILINE)
    assert verdict, log
    assert int(verdict.group(1)) == 40 * 2 * 2 + 4

"""Netlists and table of the phase margin scan."""

import pytest

from voltlaunch import scan

CONFIG = """
[library]
cells = ["ser2", "out_stage"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "out_stage"
layout = "build/layout/out_stage.gds"
extracted = "build/layout/out_stage_extracted.spice"
"""


@pytest.fixture
def tree(tmp_path):
    (tmp_path / "spice").mkdir()
    for cell in ("ser2", "out_stage"):
        (tmp_path / "spice" / f"{cell}.spice").write_text(f"* schematic {cell}\n")
    config = tmp_path / "lane.toml"
    config.write_text(CONFIG)
    return tmp_path, config


def test_drawn_cell_comes_from_its_extracted_netlist(tree):
    root, config = tree
    (root / "build" / "layout").mkdir(parents=True)
    extracted = root / "build" / "layout" / "out_stage_extracted.spice"
    extracted.write_text("* extracted out_stage\n")
    paths = scan.cell_netlists(config, root)
    assert paths == {"ser2": root / "spice" / "ser2.spice", "out_stage": extracted}


def test_missing_extracted_netlist_fails(tree):
    root, config = tree
    with pytest.raises(scan.ScanError, match="out_stage_extracted.spice"):
        scan.cell_netlists(config, root)


def test_failed_case_stays_in_the_table():
    good = {"bit_errors": 0, "bits_compared": 269, "latency_ui": 39.96, "eye_width_ui": 0.85,
            "near_bit_errors": 0, "cpu_codes_s": 60.0, "cpu_lane_s": 1740.0, "cpu_figures_s": 0.0}
    results = [
        {"name": "nominal", "figures": good, "error": None, "commit": "abc1234", "command": "make margin-scan"},
        {"name": "CK625 early", "figures": None, "error": "BenchError: ngspice exited 1", "commit": "abc1234",
         "command": "make margin-scan"},
    ]
    text = scan.table(results, "ss", 0.1)
    rows = [line for line in text.splitlines() if line.startswith("| ")]
    assert rows[1] == "| nominal | 0 | 269 | 39.960 | 0.850 | 0 | 30.0 |"
    assert rows[2].startswith("| CK625 early | run failed: BenchError: ngspice exited 1 |")
    assert rows[2].count("|") == rows[1].count("|")
    assert "at ss" in text and "abc1234" in text and "compares 269 PRBS7 bits" in text

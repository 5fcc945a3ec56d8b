from pathlib import Path

import pytest

from voltlaunch import polybody

ROOT = Path(__file__).resolve().parent.parent


def test_half_of_a_known_body():
    # 1.5 by 5.233 um with its heads is 10.97 um^2, half of it at 0.106 fF/um^2 and cap high
    assert polybody.half_farad(1.5, 5.233) == pytest.approx(0.6918e-15, rel=1e-3)
    assert polybody.half_farad(1.5, 5.233, 1.0) == pytest.approx(0.5813e-15, rel=1e-3)


def test_halves_on_both_ends_of_every_generic_resistor_only():
    lines = ["XR1 a b sky130_fd_pr__res_generic_po w=1 l=2.92 r=30",
             "XR2 b c sky130_fd_pr__res_high_po_0p35 l=10",
             "XR3 c d sky130_fd_pr__res_generic_po l=1e-06 w=2e-06"]
    halves = polybody.fixed_halves(lines, "VGND")
    assert [line.split()[:3] for line in halves] == [["CXR1A", "a", "VGND"], ["CXR1B", "b", "VGND"],
                                                      ["CXR3A", "c", "VGND"], ["CXR3B", "d", "VGND"]]
    assert float(halves[0].split()[3]) == pytest.approx(0.5 * 0.106 * 5.0 * 1.19e-15, rel=1e-3)
    assert float(halves[2].split()[3]) == pytest.approx(0.5 * 0.106 * 2 * 3.08 * 1.19e-15, rel=1e-3)


def test_segment_gets_four_model_halves():
    text = (ROOT / "spice" / "seg_out.spice").read_text()
    out = polybody.with_model_halves(text)
    halves = [line for line in out.splitlines() if "cap_p2ps" in line and line.startswith("XC")]
    assert len(halves) == 4
    assert "XCRURA UX VSS sky130_fd_pr__model__parasitic__cap_p2ps w=2 l=5.944 m=0.5" in out
    assert out.index("XCRURA") < out.index(".ends seg_out")


def test_garbled_resistor_or_subcircuit_fails():
    with pytest.raises(polybody.BodyError):
        polybody.fixed_halves(["XR1 a b sky130_fd_pr__res_generic_po w=1"], "VGND")
    with pytest.raises(polybody.BodyError):
        polybody.with_model_halves(".subckt a x\nXR1 x y sky130_fd_pr__res_generic_po w=1 l=2\n")

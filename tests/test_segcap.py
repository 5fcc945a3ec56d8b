import math

import pytest

from tests.tools import require
from voltlaunch import segcap as sc

OMEGA = 2 * math.pi * sc.FREQ_HZ
PORTS = "PG NG PAD " + " ".join(f"PUB{bit}" for bit in range(9)) + " " + " ".join(
    f"PD{bit}" for bit in range(9)) + " VDD VSS"

# 30 fF of device and 20 fF of poly behind 2 kohm, and 15 fF more straight on the pad while
# the pull-down is on (PG high gives B1 a conductance of 1 S).
FAKE_CELL = f"""* stand-in segment
.subckt seg_out {PORTS}
R1 PAD inner 2k
C1 inner VSS 30f
C2 inner VSS {{20f*sw_fox_poly_cap}}
B1 PAD extra I=V(PAD,extra)*V(PG)/1.8
C3 extra VSS 15f
R3 extra VSS 1g
.ends seg_out
"""


def behind(c, r=2e3):
    return c / (1 + (OMEGA * r * c) ** 2)


@pytest.fixture
def kit(tmp_path):
    parameters = tmp_path / "parameters_cap_nom.spice"
    parameters.write_text(".param sw_fox_cap = 1\n.param sw_fox_poly_cap = 1\n")
    header = tmp_path / "corner.hdr.spice"
    header.write_text(f"* made up\n.include {parameters}\n.temp 25\n.param vdd=1.8\n")
    cell = tmp_path / "cell.spice"
    cell.write_text(FAKE_CELL)
    return header, cell


def test_plain_capacitor_behind_a_resistor(kit, tmp_path):
    require("ngspice")
    header, cell = kit
    figures = sc.measure(header, cell, tmp_path / "run", (100, 200), [1.1, 0.7])
    parts = figures["parts"]
    total = behind(50e-15) * 1e15
    devices = behind(30e-15) * 1e15
    for level in ("up17", "up7"):
        assert parts[f"{level}_up"]["total"] == pytest.approx(total, rel=2e-3)
        assert parts[f"{level}_up"]["devices"] == pytest.approx(devices, rel=2e-3)
        assert parts[f"{level}_up"]["poly"] == pytest.approx(total - devices, rel=5e-3)
        assert parts[f"{level}_down"]["total"] == pytest.approx(total + 15.0, rel=2e-3)
        assert parts[f"{level}_down"]["devices"] == pytest.approx(devices + 15.0, rel=2e-3)
    mean = figures["means"]["up17"]["total"]
    assert mean == pytest.approx(total + 15.0 * 7 / 24, rel=2e-3)
    assert figures["means"]["up7"]["total"] == pytest.approx(total + 15.0 * 17 / 24, rel=2e-3)
    assert figures["worst"] == "up7"


def test_extra_capacitance_while_pulling_up_makes_17_up_the_worst(kit, tmp_path):
    require("ngspice")
    header, cell = kit
    cell.write_text(FAKE_CELL.replace("V(PG)/1.8", "(1.8-V(PG))/1.8"))
    figures = sc.measure(header, cell, tmp_path / "run", (100, 200), [1.1, 0.7])
    total = behind(50e-15) * 1e15
    assert figures["parts"]["up17_up"]["total"] == pytest.approx(total + 15.0, rel=2e-3)
    assert figures["parts"]["up17_down"]["total"] == pytest.approx(total, rel=2e-3)
    assert figures["worst"] == "up17"


def test_contact_resistance_reaches_every_probe():
    deck = sc.ac_deck((0, 511), {"up17": 1.1, "up7": 0.7}, rcontact=252)
    instances = [line for line in deck.splitlines() if line.startswith("X")]
    assert len(instances) == 4
    assert all(line.endswith("seg_out rcontact=252") for line in instances)
    assert "rcontact" not in sc.ac_deck((0, 511), {"up17": 1.1}, rcontact=None)


def test_segment_mean_weights_the_states_by_level():
    parts = {"a_up": {"total": 40.0}, "a_down": {"total": 16.0}}
    assert sc.segment_mean(parts, "a", 17)["total"] == pytest.approx((17 * 40 + 7 * 16) / 24)
    assert sc.segment_mean(parts, "a", 7)["total"] == pytest.approx((7 * 40 + 17 * 16) / 24)


def test_worst_level_in_both_orders():
    for first, second in ((30.0, 35.0), (35.0, 30.0)):
        results = {"tt": {"means": {"up17": {"total": first}, "up7": {"total": second}},
                          "worst": "up17" if first > second else "up7"}}
        assert sc.misses(results) == ["tt: 35.0 fF a segment, above 33 fF"]


OUTPUT = """frequency 1.25e+09
admittance up17_up 1e-06 3.14159e-04
admittance up17_down 1e-06 2e-04
done
"""


def test_parse_known_answer():
    caps = sc.parse_admittance(OUTPUT, ["up17_up", "up17_down"])
    assert caps["up17_up"] == pytest.approx(3.14159e-4 / OMEGA)
    assert caps["up17_down"] == pytest.approx(2e-4 / OMEGA)


@pytest.mark.parametrize("text", [
    "",
    OUTPUT.replace("done\n", ""),
    OUTPUT.replace("admittance up17_down 1e-06 2e-04\n", ""),
    OUTPUT.replace("2e-04", "nan"),
    OUTPUT.replace("3.14159e-04", "garbled"),
    OUTPUT.replace("frequency 1.25e+09", "frequency 1e+09"),
    OUTPUT.replace("frequency 1.25e+09\n", ""),
    OUTPUT + "admittance up17_up 1e-06 3e-04\n",
    OUTPUT.replace("1e-06 2e-04", "-1e-06 2e-04"),
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(sc.CapError):
        sc.parse_admittance(text, ["up17_up", "up17_down"])


def test_missing_cell_fails(kit, tmp_path):
    header, _ = kit
    with pytest.raises(sc.CapError):
        sc.measure(header, tmp_path / "nocell.spice", tmp_path / "run", (0, 0), [1.1, 0.7])


def test_header_without_cap_parameters_fails(tmp_path):
    header = tmp_path / "corner.hdr.spice"
    header.write_text("* made up\n.param vdd=1.8\n")
    with pytest.raises(sc.CapError):
        sc.header_without_poly(header, tmp_path)


def test_no_poly_header_zeroes_only_the_poly_factor(kit, tmp_path):
    header, _ = kit
    copy = sc.header_without_poly(header, tmp_path / "..")
    text = copy.read_text()
    included = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert len(included) == 1
    parameters = open(included[0]).read()
    assert ".param sw_fox_poly_cap = 0" in parameters
    assert ".param sw_fox_cap = 1" in parameters

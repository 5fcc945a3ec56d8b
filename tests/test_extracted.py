import re
import subprocess
import sys
from pathlib import Path

import pytest

from tests.tools import require
from voltlaunch import extracted, polybody
from voltlaunch.kit import corner_header

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "extracted_two_segments.spice"
# the segment schematic that the two extracted segments of CASE were drawn from
CASE_SEGMENT = ROOT / "tests" / "cases" / "extracted_two_segments_seg_out.spice"
BUILT = ROOT / "build" / "layout" / "out_stage_extracted.spice"
FET = re.compile(r"sky130_fd_pr__[np]fet_01v8")


def run(tmp_path, text=None, segment=None):
    source = tmp_path / "magic.spice"
    source.write_text(CASE.read_text() if text is None else text)
    target = tmp_path / "out_stage.spice"
    argv = [str(source), str(target), "--segment", str(CASE_SEGMENT if segment is None else segment)]
    return extracted.main(argv), target


def devices(text):
    """Name to (nodes, model, parameters) of every X line."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            split = next(index for index, word in enumerate(words) if "=" in word)
            parameters = dict(word.split("=", 1) for word in words[split:])
            found[words[0]] = (words[1:split - 1], words[split - 1], parameters)
    return found


def transistors(text):
    return {name: item for name, item in devices(text).items() if FET.fullmatch(item[1])}


def capacitors(text):
    return [line.split() for line in text.splitlines() if line[:1] == "C"]


def diffusion_by_net(text):
    """Drain and source area and perimeter on every net, m included."""
    totals = {}
    for (drain, _, source, _), _, parameters in transistors(text).values():
        count = float(parameters.get("m", 1))
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            entry = totals.setdefault(net, [0.0, 0.0])
            entry[0] += count * float(parameters[area])
            entry[1] += count * float(parameters[perimeter])
    return totals


# folding

def test_fingers_fold_to_the_right_m_and_mean_geometry(tmp_path, capsys):
    status, target = run(tmp_path)
    assert status == 0
    out = target.read_text()
    folded = transistors(out)
    assert len(transistors(CASE.read_text())) == 20
    assert len(folded) == 13
    assert "20 from Magic, 13 after folding" in capsys.readouterr().out

    # the second finger is turned, so its as lies on the first one's drain
    nodes, _, parameters = folded["X4"]
    assert nodes == ["XSEGP0_UX", "PGP0", "VPWR", "VPWR"]
    assert parameters["m"] == "2"
    assert float(parameters["ad"]) == pytest.approx(0.85)
    assert float(parameters["as"]) == pytest.approx(1.1)
    assert float(parameters["pd"]) == pytest.approx(6.4)
    assert float(parameters["ps"]) == pytest.approx(7.5)
    assert "X5" not in folded

    # one finger of m=1 and one of m=2 make m=3, the mean weighted by m
    parameters = folded["X13"][2]
    assert parameters["m"] == "3"
    assert float(parameters["ad"]) == pytest.approx((0.0725 + 2 * 0.145) / 3)
    assert float(parameters["as"]) == pytest.approx(0.0525)
    assert "X14" not in folded

    assert folded["X34"][2]["m"] == "2"
    assert float(folded["X34"][2]["ad"]) == pytest.approx(0.58435)
    assert float(folded["X34"][2]["as"]) == pytest.approx(1.1687)


def test_folding_keeps_the_drawn_diffusion_on_every_net(tmp_path):
    status, target = run(tmp_path)
    assert status == 0
    before = diffusion_by_net(CASE.read_text())
    after = diffusion_by_net(target.read_text())
    assert before.keys() == after.keys()
    for net, (area, perimeter) in before.items():
        assert after[net][0] == pytest.approx(area, rel=1e-7), net
        assert after[net][1] == pytest.approx(perimeter, rel=1e-7), net


def test_devices_on_other_nets_or_sizes_stay_apart(tmp_path):
    status, target = run(tmp_path)
    assert status == 0
    folded = transistors(target.read_text())
    # same gate and size, other nets: bits 2 and 3, and the enables of two segments
    for name in ("X6", "X8", "X9", "X11", "X12", "X25"):
        assert "m" not in folded[name][2]
    assert folded["X15"][2]["m"] == "2" and folded["X30"][2]["m"] == "2"

    # another length on the same nets stays its own instance
    text = CASE.read_text().replace("w=6.24 l=0.15\nX6", "w=6.24 l=0.18\nX6")
    status, target = run(tmp_path, text)
    assert status == 0
    folded = transistors(target.read_text())
    assert "X4" in folded and "X5" in folded
    assert "m" not in folded["X4"][2] and "m" not in folded["X5"][2]
    assert len(folded) == 14


# poly bodies

def test_halves_only_on_the_nets_of_generic_poly(tmp_path, capsys):
    status, target = run(tmp_path)
    assert status == 0
    out = target.read_text()
    generic = {name: item for name, item in devices(out).items() if item[1] == "sky130_fd_pr__res_generic_po"}
    assert len(generic) == 9
    halves = [words for words in capacitors(out) if not words[0].startswith("Cw")]
    assert len(halves) == 18
    assert sorted((words[0], words[1]) for words in halves) == sorted(
        [(f"C{name}A", nodes[0]) for name, (nodes, _, _) in generic.items()]
        + [(f"C{name}B", nodes[1]) for name, (nodes, _, _) in generic.items()])
    assert {words[2] for words in halves} == {"VGND"}

    # nets of res_high_po and transistors only get nothing
    nets = {words[1] for words in halves}
    for net in ("XSEGP0_UC2", "XSEGP0_UC8", "XSEGP0_UE8", "XSEGN0_UC8", "VPWR"):
        assert net not in nets

    # 1.5 by 5.23 um with its heads, half of it at cap high
    series = [words for words in halves if words[0] == "CX0A"][0]
    assert float(series[3]) == pytest.approx(0.5 * 0.106e-15 * 1.5 * 7.31 * 1.19, rel=1e-3)
    total = sum(float(words[3]) for words in halves)
    assert f"18 to VGND, {total * 1e15:.1f} fF" in capsys.readouterr().out

    # Magic's own capacitors are passed on unchanged
    assert [words for words in capacitors(out) if words[0].startswith("Cw")] == [
        line.split() for line in CASE.read_text().splitlines() if line.startswith("Cw")]


def test_halves_follow_the_polybody_value(tmp_path):
    status, target = run(tmp_path)
    assert status == 0
    halves = {words[0]: float(words[3]) for words in capacitors(target.read_text())}
    assert halves["CX21B"] == pytest.approx(polybody.half_farad(1.0, 2.275), rel=1e-4)


# contact heads

def test_heads_from_the_schematic_by_width(tmp_path):
    status, target = run(tmp_path)
    assert status == 0
    out = target.read_text()
    for name, (_, model, parameters) in devices(out).items():
        if model == "sky130_fd_pr__res_generic_po":
            expected = {"1.5": "{2*rcontact/12}", "1": "{2*rcontact/9}"}[parameters["w"]]
            assert parameters["r"] == expected, name
        else:
            assert "r" not in parameters, name

    segment = CASE_SEGMENT.read_text()
    for line in segment.splitlines():
        if line.startswith(".param"):
            assert line in out.splitlines()
    subckt = out.split(".subckt", 1)[1].split("\n\n", 1)[0].replace("\n+", " ").split()
    assert subckt == ["out_stage", "PADP", "PADN", "PGP0", "NGP0", "PGN0", "NGN0", "PUB1", "PUB2", "PUB3",
                      "PUB8", "PD0", "VPWR", "VGND", "rcontact=152"]


def test_heads_are_read_not_typed(tmp_path):
    segment = tmp_path / "seg.spice"
    segment.write_text(".subckt seg_out A B C VSS rcontact=99\n"
                       ".param ends_wide = {rcontact/8}\n"
                       ".param ends_narrow = {rcontact/5}\n"
                       "XR1 A B sky130_fd_pr__res_generic_po w=1.5 l=5 r={ends_wide}\n"
                       "XR2 B C sky130_fd_pr__res_generic_po w=1 l=2 r={ends_narrow}\n"
                       ".ends seg_out\n")
    status, target = run(tmp_path, segment=segment)
    assert status == 0
    out = target.read_text()
    assert "VGND rcontact=99" in out
    assert ".param ends_narrow = {rcontact/5}" in out
    assert "X0 PADP XSEGP0_NU sky130_fd_pr__res_generic_po w=1.5 l=5.23 r={ends_wide}" in out
    assert "X27 XSEGN0_UF2 XSEGN0_UX sky130_fd_pr__res_generic_po w=1 l=2.08 r={ends_narrow}" in out
    assert "heads_w1" not in out


def test_heads_reach_the_kit_model(tmp_path):
    # The series resistor between the pad and NU differs by 2 x 100/12 ohm between rcontact 152 and 252.
    require("ngspice")
    status, target = run(tmp_path)
    assert status == 0
    (tmp_path / "header.spice").write_text(corner_header("tt"))
    ohms = []
    for rcontact in (152, 252):
        deck = tmp_path / f"heads_{rcontact}.cir"
        deck.write_text(f"""heads of the extracted stage
.include header.spice
.include {target}
XS PADP PADN PGP0 NGP0 PGN0 NGN0 PUB1 PUB2 PUB3 PUB8 PD0 VPWR VGND out_stage rcontact={rcontact}
VP VPWR 0 1.8
VG VGND 0 0
RP PADP 0 50
RN PADN 0 50
VA PGP0 0 0
VB NGP0 0 0
VC PGN0 0 1.8
VD NGN0 0 1.8
VE PUB1 0 1.8
VF PUB2 0 1.8
VH PUB3 0 1.8
VI PUB8 0 1.8
VJ PD0 0 0
.control
set num_threads=1
op
print v(padp) v(xs.xsegp0_nu)
.endc
.end
""")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                                timeout=120)
        values = dict(re.findall(r"^(v\(\S+\)) = (\S+)$", result.stdout, re.MULTILINE))
        assert set(values) == {"v(padp)", "v(xs.xsegp0_nu)"}, result.stdout + result.stderr
        pad, inner = float(values["v(padp)"]), float(values["v(xs.xsegp0_nu)"])
        ohms.append((inner - pad) / (pad / 50))
    assert ohms[1] - ohms[0] == pytest.approx(2 * 100 / 12, rel=0.01)
    # seg_out gives this resistor about 200 ohm at tt with its heads
    assert ohms[0] == pytest.approx(200, rel=0.05)


# inputs that must fail

def test_width_unknown_to_the_schematic_fails(tmp_path, capsys):
    text = CASE.read_text().replace("X26 PADN XSEGN0_NU sky130_fd_pr__res_generic_po w=1.5",
                                    "X26 PADN XSEGN0_NU sky130_fd_pr__res_generic_po w=2")
    status, target = run(tmp_path, text)
    assert status == 1
    assert not target.exists()
    assert "w=2" in capsys.readouterr().err


@pytest.mark.parametrize("bad", [
    "X4 XSEGP0_UX PGP0 VPWR sky130_fd_pr__pfet_01v8 ad=0.9 pd=6.6 as=1.0 ps=7.0 w=6.24 l=0.15",
    "X4 XSEGP0_UX PGP0 VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.9 pd=6.6 as=1.0 ps=7.0 w=6.24",
    "X4 XSEGP0_UX PGP0 VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.9 pd=6.6 as=1.0 ps=7.0 w=6.24 l=0.15 m=1.5",
    "X4 XSEGP0_UX PGP0 VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0,9 pd=6.6 as=1.0 ps=7.0 w=6.24 l=0.15",
    "X4 XSEGP0_UX PGP0 VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.9 pd=6.6 as=1.0 ps=7.0 w = 6.24 l=0.15",
    "X4 XSEGP0_UX PGP0 VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.9 pd=6.6 as=1.0 ps=7.0 w=6.24 l=0.15 nf=2",
    "X4 XSEGP0_UX VPWR sky130_fd_pr__res_generic_po w=1 l=2 r=30",
    "X4 XSEGP0_UX VPWR sky130_fd_pr__res_high_po_0p35 l=2",
    "Cw9 PADP VGND",
    "Cw9 PADP VGND 1.2e-14x",
    "+ w=2",
    "X4",
])
def test_garbled_line_fails(tmp_path, capsys, bad):
    lines = CASE.read_text().splitlines()
    lines[lines.index(next(line for line in lines if line.startswith("X4 ")))] = bad
    status, target = run(tmp_path, "\n".join(lines) + "\n")
    assert status == 1
    assert not target.exists()
    assert capsys.readouterr().err.startswith("extracted: ")


@pytest.mark.parametrize("bad", [
    "X40 PADP VGND sky130_fd_pr__diode_pw2nd_05v5 a=1 p=4",
    "X40 PADP VGND sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
    "X40 VPWR PGP0 XSEGP0_UX VPWR nokit_pfet w=1 l=0.15 ad=1 as=1 pd=1 ps=1",
    "R1 PADP VGND 50",
    "D1 VGND PADP sky130_fd_pr__diode_pw2nd_05v5",
])
def test_unknown_device_kind_fails(tmp_path, capsys, bad):
    text = CASE.read_text().replace("Cw0 ", f"{bad}\nCw0 ")
    status, _ = run(tmp_path, text)
    assert status == 1
    assert "unknown device" in capsys.readouterr().err


def test_missing_input_fails_and_clears_an_old_output(tmp_path):
    target = tmp_path / "out_stage.spice"
    target.write_text("* from an earlier run\n")
    result = subprocess.run([sys.executable, "-m", "voltlaunch.extracted", str(tmp_path / "none.spice"),
                             str(target)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "none.spice" in result.stderr
    assert not target.exists()


def test_unreadable_input_fails(tmp_path, capsys):
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"\xff\xfe\x00\x81 not text")
    for source in (binary, tmp_path):
        target = tmp_path / "out_stage.spice"
        assert extracted.main([str(source), str(target)]) == 1
        assert not target.exists()
        assert capsys.readouterr().err.startswith("extracted: ")


def test_missing_schematic_fails(tmp_path):
    status, target = run(tmp_path, segment=tmp_path / "none.spice")
    assert status == 1
    assert not target.exists()


def test_no_out_stage_subcircuit_fails(tmp_path, capsys):
    text = CASE.read_text().replace("out_stage", "seg_out")
    status, _ = run(tmp_path, text)
    assert status == 1
    assert "no out_stage subcircuit" in capsys.readouterr().err
    status, _ = run(tmp_path, "* nothing extracted\n")
    assert status == 1


def test_two_substrate_nets_fail(tmp_path, capsys):
    text = CASE.read_text().replace("X35 VGND NGN0 XSEGN0_DX VGND", "X35 VGND NGN0 XSEGN0_DX VSUB")
    status, _ = run(tmp_path, text)
    assert status == 1
    assert "substrate" in capsys.readouterr().err


# the built stage

@pytest.mark.layout
def test_built_stage_netlist():
    if not BUILT.is_file():
        pytest.fail(f"{BUILT.relative_to(ROOT)} is missing: run make layout")
    text = BUILT.read_text()
    found = devices(text)
    # one instance for each transistor line of seg_out, and its two rail pieces
    assert sum(1 for _, model, _ in found.values() if FET.fullmatch(model)) == 48 * 70
    generic = {name: nodes for name, (nodes, model, _) in found.items() if model == "sky130_fd_pr__res_generic_po"}
    assert len(generic) == 48 * 2
    assert all("r" in found[name][2] for name in generic)
    halves = {words[0]: words[1] for words in capacitors(text)
              if words[0][:-1][1:] in generic and words[0][-1] in "AB"}
    assert len(halves) == 2 * 48 * 2
    for name, nodes in generic.items():
        assert (halves[f"C{name}A"], halves[f"C{name}B"]) == tuple(nodes)

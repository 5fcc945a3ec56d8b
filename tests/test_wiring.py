import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from voltlaunch import wiring

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {"poly": (66, 20), "marker": (66, 13), "rpm": (86, 20), "licon": (66, 44), "li": (67, 20),
          "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
          "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20)}
CUT_SIZE = {"licon": 0.17, "mcon": 0.17, "via": 0.15, "via2": 0.2, "via3": 0.2, "via4": 0.8}
STACK = (("mcon", "met1"), ("via", "met2"), ("via2", "met3"), ("via3", "met4"), ("via4", "met5"))


@pytest.fixture(scope="module")
def values():
    return wiring.extract_values(wiring.tech_path())


# drawing helpers

def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))


def squares(cell, layer, centres):
    half = CUT_SIZE[layer] / 2
    for x, y in centres:
        box(cell, layer, x - half, y - half, x + half, y + half)


def array(x, y, rows, columns, step=0.5):
    return [(x + (column - (columns - 1) / 2) * step, y + (row - (rows - 1) / 2) * step)
            for row in range(rows) for column in range(columns)]


def resistor(cell, centres, far=12, implant=False):
    """Poly with its pad-side head under the given contacts and far contacts on the other head."""
    xs, ys = zip(*centres)
    x0, x1, y0 = min(xs) - 0.2, max(xs) + 0.2, min(ys) - 0.2
    y1 = max(max(ys) + 0.2, y0 + 1.5)
    body = x1 + 4
    columns = math.ceil(far / 4)
    far_centres = [(body + 0.25 + 0.34 * (index // 4), y0 + 0.25 + 0.34 * (index % 4)) for index in range(far)]
    box(cell, "poly", x0, y0, body + 0.5 + 0.34 * columns, y1)
    box(cell, "marker", x1, y0 - 0.1, body, y1 + 0.1)
    if implant:
        box(cell, "rpm", x1, y0 - 0.3, body, y1 + 0.3)
    squares(cell, "licon", centres)
    squares(cell, "licon", far_centres)


def stack(cell, x, y, top, rows=2, columns=2):
    """A resistor head at (x, y) and a via stack from its contacts up to a plate on top."""
    centres = array(x, y, rows, columns)
    resistor(cell, centres)
    half_x, half_y = 0.25 * columns + 0.15, 0.25 * rows + 0.15
    box(cell, "li", x - half_x, y - half_y, x + half_x, y + half_y)
    for cut, plate in STACK:
        squares(cell, cut, centres)
        box(cell, plate, x - half_x, y - half_y, x + half_x, y + half_y)
        if plate == top:
            break


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LAYERS[layer][0], texttype=5))


def strip_leg(cell, text, x, y, length, width=1.0, direction=1, narrow=None):
    """A met4 strip from a sink stack at (x, y), labelled at its end."""
    stack(cell, x, y, "met4")
    end = x + direction * length
    start = x - direction * 0.6
    if narrow:
        at, span, narrow_width = narrow
        middle = x + direction * at
        box(cell, "met4", start, y - width / 2, middle, y + width / 2)
        box(cell, "met4", middle, y - narrow_width / 2, middle + direction * span, y + narrow_width / 2)
        box(cell, "met4", middle + direction * span, y - width / 2, end, y + width / 2)
    else:
        box(cell, "met4", start, y - width / 2, end, y + width / 2)
    label(cell, text, "met4", end - direction * 0.25, y)


def write(tmp_path, cell, name="stage.gds"):
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / name
    library.write_gds(str(path))
    return path


def two_strips(tmp_path, length_p, length_n, name="stage.gds", **options):
    cell = gdstk.Cell("out_stage")
    strip_leg(cell, "PADP", 0, 0, length_p, **options)
    strip_leg(cell, "PADN", 0, 10, length_n, **options)
    return write(tmp_path, cell, name)


def stack_ohm(values, top="met4", count=4):
    return sum(values.cut[cut] for cut, plate in STACK[:[plate for _, plate in STACK].index(top) + 1]) / count


# kit values and replica

def test_kit_values_in_ohm(values):
    assert values.sheet["met4"] == pytest.approx(0.047)
    assert values.sheet["met5"] == pytest.approx(0.029)
    assert values.sheet["li"] == pytest.approx(12.8)
    assert values.cut["via4"] == pytest.approx(0.38)
    assert values.cut["mcon"] == pytest.approx(9.3)
    assert values.contact == pytest.approx(152)


def test_missing_layer_value_fails(tmp_path):
    lines = wiring.tech_path().read_text().splitlines(keepends=True)
    nominal = [index for index, line in enumerate(lines) if line.split()[:2] == ["resist", "(allm4)/metal4"]][0]
    path = tmp_path / "nokit.tech"
    path.write_text("".join(lines[:nominal] + lines[nominal + 1:]))
    with pytest.raises(wiring.WiringError, match="allm4"):
        wiring.extract_values(path)
    with pytest.raises(wiring.WiringError, match="no extract section"):
        wiring.extract_values(ROOT / "spice" / "rep_wire.spice")


def test_replica_per_leg(values, tmp_path):
    # 115 squares of met4 at 0.047 ohm, shared by 24 segments
    known = tmp_path / "rep_wire_115.spice"
    known.write_text(".subckt rep_wire A B\nR1 A B sky130_fd_pr__res_generic_m4 w=2 l=230\n.ends\n")
    assert wiring.rep_wire_ohm(values, known) == pytest.approx(115 * 0.047 / 24, rel=1e-6)
    assert wiring.rep_wire_ohm(values) == pytest.approx(126 * 0.047 / 24, rel=1e-6)
    garbled = tmp_path / "rep_wire.spice"
    garbled.write_text(".subckt rep_wire A B\nR1 A B sky130_fd_pr__res_generic_m4 w=2\n.ends\n")
    with pytest.raises(wiring.WiringError):
        wiring.rep_wire_ohm(values, garbled)


# wiring

def test_met4_strip_of_known_squares(values, tmp_path):
    figures, _ = wiring.measure(two_strips(tmp_path, 400, 200))
    expected_p = 400 * values.sheet["met4"] + stack_ohm(values)
    expected_n = 200 * values.sheet["met4"] + stack_ohm(values)
    assert figures["wiring_p_ohm"] == pytest.approx(expected_p, rel=0.01)
    assert figures["wiring_n_ohm"] == pytest.approx(expected_n, rel=0.01)


def test_label_and_sink_swapped_ends(values, tmp_path):
    forward, _ = wiring.measure(two_strips(tmp_path, 300, 300, "forward.gds"))
    backward, _ = wiring.measure(two_strips(tmp_path, 300, 300, "backward.gds", direction=-1))
    expected = 300 * values.sheet["met4"] + stack_ohm(values)
    for figures in (forward, backward):
        assert figures["wiring_p_ohm"] == pytest.approx(expected, rel=0.01)
        assert figures["wiring_n_ohm"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("count", [2, 4])
def test_contact_array_between_two_plates(values, tmp_path, count):
    cell = gdstk.Cell("out_stage")
    for text, y in (("PADP", 0), ("PADN", 10)):
        centres = array(0, y, 2, count // 2)
        resistor(cell, centres)
        squares(cell, "mcon", centres)
        half = 0.25 * count / 2 + 0.15
        box(cell, "li", -half, y - 0.4, half, y + 0.4)
        box(cell, "met1", -half, y - 0.4, half, y + 0.4)
        label(cell, text, "met1", 0, y)
    figures, _ = wiring.measure(write(tmp_path, cell))

    # the rest, 2 to 3 %, is met1 spreading from the label's cell
    assert figures["wiring_p_ohm"] == pytest.approx(values.cut["mcon"] / count, rel=0.04)
    assert figures["wiring_n_ohm"] == pytest.approx(values.cut["mcon"] / count, rel=0.04)


@pytest.mark.parametrize("length_p, length_n", [(300, 100), (100, 300)])
def test_worse_leg_in_both_orders(values, tmp_path, length_p, length_n):
    figures, _ = wiring.measure(two_strips(tmp_path, length_p, length_n))
    longer = "p" if length_p > length_n else "n"
    shorter = "n" if longer == "p" else "p"
    assert figures[f"wiring_{longer}_ohm"] - figures[f"wiring_{shorter}_ohm"] == pytest.approx(
        200 * values.sheet["met4"], rel=0.01)
    assert figures["wiring_ohm"] == figures[f"wiring_{longer}_ohm"]
    assert figures["wiring_rep_diff_ohm"] == pytest.approx(
        figures[f"wiring_{longer}_ohm"] - figures["rep_wire_ohm"], rel=1e-9)
    assert figures["wiring_ohm"] == pytest.approx(300 * values.sheet["met4"] + stack_ohm(values), rel=0.01)


def test_narrowed_stretch_raises_the_figure(values, tmp_path):
    plain, _ = wiring.measure(two_strips(tmp_path, 200, 200, "plain.gds", width=2.0))
    narrowed, _ = wiring.measure(two_strips(tmp_path, 200, 200, "narrow.gds", width=2.0, narrow=(60, 50, 1.0)))
    # 50 um at 1 um in place of 2 um adds 25 squares
    assert narrowed["wiring_ohm"] - plain["wiring_ohm"] == pytest.approx(25 * values.sheet["met4"], rel=0.03)


def test_stage_of_two_rows_about_a_trunk(values, tmp_path):
    path = stage(tmp_path, segments=4)
    figures, notes = wiring.measure(path)
    assert figures["wiring_p_ohm"] == pytest.approx(figures["wiring_n_ohm"], rel=1e-3)
    assert "leg p: 192 poly contacts" in notes[0]
    assert figures["head_contacts_min"] == 12
    assert figures["head_ohm_max"] == pytest.approx(values.contact / 12)


def test_halved_pitch_moves_the_stage_little(tmp_path):
    path = stage(tmp_path, segments=2)
    default, _ = wiring.measure(path)
    finer, _ = wiring.measure(path, pitches={layer.name: layer.pitch / 2 for layer in wiring.CONDUCTORS})
    assert finer["wiring_ohm"] == pytest.approx(default["wiring_ohm"], rel=0.01)


# heads

@pytest.mark.parametrize("fewer", ["p", "n"])
def test_fewest_head_contacts_in_both_orders(values, tmp_path, fewer):
    cell = gdstk.Cell("out_stage")
    for leg, text, y in (("p", "PADP", 0), ("n", "PADN", 10)):
        centres = array(0, y, 3, 4 if leg != fewer else 3)
        resistor(cell, centres, far=12)
        box(cell, "li", -1.2, y - 1, 1.2, y + 1)
        label(cell, text, "li", -1.1, y + 0.9)
    # a res_high_po head of one contact is no res_generic_po head
    resistor(cell, [(0, 20)], far=1, implant=True)
    figures, _ = wiring.measure(write(tmp_path, cell))
    assert figures["head_contacts_min"] == 9
    assert figures["head_ohm_max"] == pytest.approx(values.contact / 9)


def test_head_of_abutting_shapes_and_a_link_between_bodies(tmp_path):
    cell = gdstk.Cell("out_stage")

    # one head of 10 contacts drawn as two abutting boxes, two bodies joined by bare poly
    box(cell, "poly", 0, 20, 1, 21.5)
    box(cell, "poly", 1, 20, 2, 21.5)
    squares(cell, "licon", array(1, 20.75, 2, 5, step=0.34))
    box(cell, "poly", 2, 20, 12, 21.5)
    box(cell, "marker", 2, 19.9, 5, 21.6)
    box(cell, "marker", 7, 19.9, 10, 21.6)
    squares(cell, "licon", array(11, 20.75, 4, 3, step=0.34))
    layout, top = wiring.load(write(tmp_path, cell))
    assert sorted(wiring.head_contacts(layout, top)) == [10, 12]


def test_head_without_contact_fails(tmp_path):
    cell = gdstk.Cell("out_stage")
    strip_leg(cell, "PADP", 0, 0, 50)
    strip_leg(cell, "PADN", 0, 10, 50)
    box(cell, "poly", 0, 20, 6, 21.5)
    box(cell, "marker", 1, 19.9, 5, 21.6)
    squares(cell, "licon", [(0.5, 20.75)])
    with pytest.raises(wiring.WiringError, match="no poly contact"):
        wiring.measure(write(tmp_path, cell))


# broken inputs

def test_missing_label_fails(tmp_path):
    cell = gdstk.Cell("out_stage")
    strip_leg(cell, "PADP", 0, 0, 50)
    stack(cell, 0, 10, "met4")
    with pytest.raises(wiring.WiringError, match="no label PADN"):
        wiring.measure(write(tmp_path, cell))


def test_net_without_sink_fails(tmp_path):
    cell = gdstk.Cell("out_stage")
    strip_leg(cell, "PADP", 0, 0, 50)
    box(cell, "met4", 0, 9, 50, 11)
    label(cell, "PADN", "met4", 25, 10)
    resistor(cell, array(0, 20, 2, 2))
    with pytest.raises(wiring.WiringError, match="PADN reaches no poly contact"):
        wiring.measure(write(tmp_path, cell))


def test_legs_shorted_fail(tmp_path):
    cell = gdstk.Cell("out_stage")
    strip_leg(cell, "PADP", 0, 0, 50)
    strip_leg(cell, "PADN", 0, 10, 50)
    box(cell, "met4", 20, 0, 21, 10)
    with pytest.raises(wiring.WiringError, match="one net"):
        wiring.measure(write(tmp_path, cell))


def test_label_on_no_routing_layer_fails(tmp_path):
    cell = gdstk.Cell("out_stage")
    strip_leg(cell, "PADP", 0, 0, 50)
    stack(cell, 0, 10, "met4")
    cell.add(gdstk.Label("PADN", (0, 10), layer=83, texttype=44))
    with pytest.raises(wiring.WiringError, match="no routing layer"):
        wiring.measure(write(tmp_path, cell))


def test_singular_solve_fails(tmp_path, monkeypatch):
    path = two_strips(tmp_path, 50, 50)
    monkeypatch.setattr(wiring, "spsolve", lambda matrix, vector: vector * float("nan"))
    with pytest.raises(wiring.WiringError, match="no solution"):
        wiring.measure(path)


def test_unreadable_or_missing_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02" + bytes(range(256)) * 4)
    for path in (garbled, tmp_path / "absent.gds"):
        with pytest.raises(wiring.WiringError):
            wiring.measure(path)


def run_cli(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "voltlaunch.wiring", *map(str, args)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def test_command_prints_figures_and_fails_on_a_bad_file(tmp_path):
    good = run_cli(two_strips(tmp_path, 100, 100))
    assert good.returncode == 0, good.stderr
    names = [line.split(" = ")[0] for line in good.stdout.splitlines()]
    assert names == ["wiring_p_ohm", "wiring_n_ohm", "wiring_ohm", "rep_wire_ohm", "wiring_rep_diff_ohm",
                     "head_contacts_min", "head_ohm_max"]
    (tmp_path / "garbled.gds").write_text("not a layout")
    bad = run_cli(tmp_path / "garbled.gds")
    assert bad.returncode != 0 and "wiring:" in bad.stderr and not bad.stdout


# a stage in the shape of out_stage

def segment(library):
    """A segment's pad net: met3 pad at the top edge, down to both series resistors' heads."""
    cell = gdstk.Cell("seg_out")
    for x in (3.0, 11.0):
        centres = array(x, 10, 3, 4, step=0.34)
        resistor(cell, centres, far=12)
        box(cell, "li", x - 0.8, 9.4, x + 0.8, 10.6)
        squares(cell, "mcon", centres)
        box(cell, "met1", x - 0.8, 9.4, x + 0.8, 20)
    box(cell, "met1", 2.2, 18.5, 11.8, 20)
    vias = array(7, 19.25, 2, 6)
    squares(cell, "via", vias)
    squares(cell, "via2", vias)
    box(cell, "met2", 5, 18.5, 9, 20)
    box(cell, "met3", 5, 18, 9, 20)
    library.add(cell)
    return cell


def stage(tmp_path, segments=12, width=16.0, height=20.0, trunk=12.0):
    library = gdstk.Library()
    cell = segment(library)
    top = gdstk.Cell("out_stage")
    span = segments * width
    for leg, text in enumerate(("PADP", "PADN")):
        x0 = leg * (span + 20)
        for index in range(segments):
            x = x0 + index * width
            top.add(gdstk.Reference(cell, (x, 0)))
            top.add(gdstk.Reference(cell, (x, 2 * height + trunk), x_reflection=True))
        for layer in ("met3", "met4", "met5"):
            box(top, layer, x0 + 2, height, x0 + span - 2, height + trunk)
        middle = height + trunk / 2
        squares(top, "via3", [(x, middle + dy) for x in [x0 + 3 + 0.5 * k for k in range(int((span - 6) / 0.5))]
                              for dy in (-2, -1, 0, 1, 2)])
        squares(top, "via4", [(x, middle + dy) for x in [x0 + 3 + 1.6 * k for k in range(int((span - 6) / 1.6))]
                              for dy in (-3.2, 0, 3.2)])
        pad_x = x0 + span / 2
        box(top, "met5", pad_x - 5, middle, pad_x + 5, middle + 30)
        label(top, text, "met5", pad_x, middle + 25)
    library.add(top)
    path = tmp_path / "out_stage.gds"
    library.write_gds(str(path))
    return path


def test_netlist_ports_must_all_be_labelled(tmp_path):
    path = two_strips(tmp_path, 400, 200)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt out_stage PADP\n+ PADN rcontact=152\n.ends out_stage\n")
    figures, _ = wiring.measure(path, netlist=netlist)
    assert figures["labelled_ports"] == 2
    netlist.write_text(".subckt out_stage PADP PADN VPWR\n.ends out_stage\n")
    with pytest.raises(wiring.WiringError, match="VPWR"):
        wiring.measure(path, netlist=netlist)
    netlist.write_text(".subckt other PADP PADN\n.ends other\n")
    with pytest.raises(wiring.WiringError, match="no .subckt out_stage"):
        wiring.measure(path, netlist=netlist)
    with pytest.raises(wiring.WiringError, match="cannot read"):
        wiring.measure(path, netlist=tmp_path / "missing.spice")

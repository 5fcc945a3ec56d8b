import re
from pathlib import Path

import gdstk
import pytest

from layout import seg_out

ROOT = Path(__file__).resolve().parents[1]
EPS = 1e-6


def schematic_ports():
    text = (ROOT / "spice" / "seg_out.spice").read_text()
    header = re.search(r"^\.subckt seg_out(.*?)^(?!\+)", text, re.M | re.S).group(1)
    words = header.replace("\n+", " ").split()
    return [w for w in words if "=" not in w]


@pytest.fixture(scope="module")
def cell():
    library = gdstk.Library("seg", unit=1e-6, precision=5e-9)
    return seg_out.draw(library)


def test_cell_name_and_outline(cell):
    assert cell.name == "seg_out"
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert abs(x0) < EPS and abs(y0) < EPS
    assert abs(x1 - seg_out.WIDTH) < EPS and abs(y1 - seg_out.HEIGHT) < EPS


def test_every_port_has_a_pin():
    ports = schematic_ports()
    assert len(ports) == 23
    assert sorted(seg_out.PINS) == sorted(ports)


@pytest.mark.parametrize("bus", [f"PUB{b}" for b in range(9)] + [f"PD{b}" for b in range(9)])
def test_trim_buses_run_full_width_on_met2(bus):
    layer, datatype, (x0, y0, x1, y1) = seg_out.PINS[bus]
    assert (layer, datatype) == (69, 20)
    assert abs(x0) < EPS and abs(x1 - seg_out.WIDTH) < EPS
    assert y1 - y0 >= 0.3 - EPS


@pytest.mark.parametrize("rail", ["VDD", "VSS"])
def test_rails_run_full_width(rail):
    layer, datatype, (x0, y0, x1, y1) = seg_out.PINS[rail]
    assert (layer, datatype) in ((68, 20), (69, 20))
    assert abs(x0) < EPS and abs(x1 - seg_out.WIDTH) < EPS
    assert y1 - y0 >= 1.5 - EPS


def test_pad_on_top_edge():
    layer, datatype, (x0, y0, x1, y1) = seg_out.PINS["PAD"]
    assert (layer, datatype) == (70, 20)
    assert abs(y1 - seg_out.HEIGHT) < EPS
    # room for the stage's via4 (0.8 um, 0.35 um of metal round it) 0.25 um inside the pin
    assert x1 - x0 >= 2 - EPS and y1 - y0 >= 2 - EPS


def test_gate_pins_on_bottom_edge():
    boxes = []
    for name in ("PG", "NG"):
        layer, datatype, (x0, y0, x1, y1) = seg_out.PINS[name]
        assert (layer, datatype) == (70, 20)
        assert abs(y0) < EPS
        assert x1 - x0 >= 0.8 - EPS and y1 - y0 >= 2 - EPS
        boxes.append((x0, x1))
    (a0, a1), (b0, b1) = sorted(boxes)
    assert b0 - a1 >= 1 - EPS


def test_pins_drawn_and_labelled(cell):
    shapes = {}
    for polygon in cell.polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.bounding_box())
    labels = {label.text for label in cell.labels}
    for name, (layer, datatype, box) in seg_out.PINS.items():
        assert name in labels
        x0, y0, x1, y1 = box
        assert any(bx0 <= x0 + EPS and by0 <= y0 + EPS and bx1 >= x1 - EPS and by1 >= y1 - EPS
                   for (bx0, by0), (bx1, by1) in shapes[(layer, datatype)]), name


def test_inner_shapes_keep_off_the_side_edges(cell):
    full_width = {(69, 20), (64, 20)}
    for polygon in cell.polygons:
        (x0, _), (x1, _) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) in full_width and x0 < EPS and x1 > seg_out.WIDTH - EPS:
            continue
        assert x0 >= 0.5 - EPS and x1 <= seg_out.WIDTH - 0.5 + EPS, (polygon.layer, x0, x1)


def layer_shapes(cell, name):
    layer, datatype = seg_out.LAYERS[name]
    return [p for p in cell.polygons if (p.layer, p.datatype) == (layer, datatype)]


def test_npc_encloses_every_poly_contact(cell):
    # licon.15 of the kit's rules: npc 0.1 um round every contact on poly, here taken square
    npc = layer_shapes(cell, "npc")
    poly = layer_shapes(cell, "poly")
    active = layer_shapes(cell, "diff") + layer_shapes(cell, "tap")
    short = []
    checked = 0
    for contact in layer_shapes(cell, "licon"):
        if not gdstk.boolean(contact, poly, "and") or gdstk.boolean(contact, active, "and"):
            continue
        checked += 1
        (x0, y0), (x1, y1) = contact.bounding_box()
        ring = gdstk.rectangle((x0 - 0.1 + EPS, y0 - 0.1 + EPS), (x1 + 0.1 - EPS, y1 + 0.1 - EPS))
        if gdstk.boolean(ring, npc, "not"):
            short.append((round(x0, 3), round(y0, 3)))
    assert checked > 100
    assert not short, short

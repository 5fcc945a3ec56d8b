import importlib.util
import types
from pathlib import Path

import gdstk
import pytest

from voltlaunch import pulses

ROOT = Path(__file__).resolve().parents[1]


def load_stage_script():
    spec = importlib.util.spec_from_file_location("out_stage_layout", ROOT / "layout" / "out_stage.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def stage_ports():
    return pulses.subckt_ports(ROOT / "spice" / "out_stage.spice", "out_stage")


def stub_segment(width, height, vdd_layer, vss_layer, pad_width, bus_over_rail=False):
    """A seg_out of pins, rails and buses only, as the segment interface describes it."""
    pins = {
        "PG": (70, 20, (2.0, 0.0, 3.0, 2.0)),
        "NG": (70, 20, (4.5, 0.0, 5.5, 2.0)),
        "PAD": (70, 20, ((width - pad_width) / 2, height - 2.0, (width + pad_width) / 2, height)),
        "VSS": (vss_layer, 20, (0.0, 3.0, width, 4.5)),
        "VDD": (vdd_layer, 20, (0.0, height - 8.0, width, height - 6.0)),
    }
    for bit in range(9):
        pins[f"PD{bit}"] = (69, 20, (0.0, 6.0 + 0.6 * bit, width, 6.3 + 0.6 * bit))
        pins[f"PUB{bit}"] = (69, 20, (0.0, height - 20.0 + 0.6 * bit, width, height - 19.7 + 0.6 * bit))
    if bus_over_rail:
        pins["PUB8"] = (69, 20, (0.0, height - 6.5, width, height - 6.2))

    def draw(library):
        cell = gdstk.Cell("seg_out")
        for layer, datatype, (x0, y0, x1, y1) in pins.values():
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
        library.add(cell)
        return cell

    return types.SimpleNamespace(WIDTH=width, HEIGHT=height, PINS=pins, draw=draw)


@pytest.mark.parametrize("width, height, vdd_layer, vss_layer, pad_width, bus_over_rail", [
    (30.0, 160.0, 69, 68, 4.0, False),
    (26.5, 140.0, 68, 69, 6.0, False),
    (30.0, 160.0, 68, 68, 4.0, True),
])
def test_stage_places_48_segments_and_labels_every_port_once(tmp_path, width, height, vdd_layer,
                                                            vss_layer, pad_width, bus_over_rail):
    stage = load_stage_script()
    library = gdstk.Library("out_stage", unit=1e-6, precision=1e-9)
    stage.build(library, stub_segment(width, height, vdd_layer, vss_layer, pad_width, bus_over_rail))
    gds = tmp_path / "out_stage.gds"
    library.write_gds(gds)

    tops = gdstk.read_gds(gds).top_level()
    assert [cell.name for cell in tops] == ["out_stage"]
    top = tops[0]
    assert len(top.references) == 48
    assert {reference.cell.name for reference in top.references} == {"seg_out"}

    texts = [label.text for label in top.labels]
    ports = stage_ports()
    assert sorted(texts) == sorted(ports)
    assert len(set(texts)) == len(texts) == 118

    # each label on a pin shape of its own metal
    for label in top.labels:
        pins = [polygon for polygon in top.polygons
                if polygon.layer == label.layer and polygon.datatype == 16]
        assert any(polygon.contain(label.origin) for polygon in pins), label.text



def test_met1_rail_under_met2_bus_is_refused():
    stage = load_stage_script()
    segment = stub_segment(30.0, 160.0, 68, 68, 4.0)
    segment.PINS["PUB8"] = (69, 20, (0.0, 152.4, 30.0, 152.7))
    segment.PINS["PUB7"] = (69, 20, (0.0, 153.2, 30.0, 153.5))
    with pytest.raises(ValueError, match="clear of met2"):
        stage.build(gdstk.Library("out_stage"), segment)

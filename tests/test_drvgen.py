import importlib.util
import re
from pathlib import Path

import pytest

from voltlaunch import drvgen, ports as names

ROOT = Path(__file__).resolve().parent.parent


def subckt_ports(text):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt"))
    words = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def test_ports_follow_the_agreed_order():
    ports = subckt_ports(drvgen.netlist())
    assert ports[:8] == ["PRE_T", "PRE_C", "MAIN_T", "MAIN_C", "POST_T", "POST_C", "PADP", "PADN"]
    assert ports[8:20] == ["S0_PRE_T", "S0_PRE_C", "S0_MAIN_T", "S0_MAIN_C", "S0_POST_T", "S0_POST_C",
                           "SB0_PRE_T", "SB0_PRE_C", "SB0_MAIN_T", "SB0_MAIN_C", "SB0_POST_T", "SB0_POST_C"]
    assert ports[284:296] == [f"S23_{tap}" for tap in names.TAPS] + [f"SB23_{tap}" for tap in names.TAPS]
    assert ports[296:] == [f"PUB{bit}" for bit in range(9)] + [f"PD{bit}" for bit in range(9)] + ["VPWR", "VGND"]
    assert len(ports) == len(set(ports)) == 316


def instance_words(text, pattern):
    """Instance lines matching pattern, with their + continuations joined."""
    found, current = [], None
    for line in text.splitlines():
        if line.startswith("+") and current is not None:
            current += line[1:].split()
            continue
        current = None
        if re.match(pattern, line):
            current = line.split()
            found.append(current)
    return found


def drawn_column(leg, segment):
    """Column and row of a segment as layout/out_stage.py places it."""
    return (0 if leg == "P" else 12) + segment % 12, "bottom" if segment < 12 else "top"


def test_each_leg_has_24_selects_and_24_segments_with_swapped_inputs():
    text = drvgen.netlist()
    stage = drvgen.stage_netlist()
    for leg, pad in (("P", "PADP"), ("N", "PADN")):
        selectors = instance_words(text, f"XSEL{leg}\\d+ ")
        outputs = instance_words(stage, f"XSEG{leg}\\d+ ")
        assert len(selectors) == len(outputs) == 24
        for segment, words in enumerate(selectors):
            column, row = drawn_column(leg, segment)
            assert words[1:7] == [f"{line.lower()}_{row}{column}" for line in drvgen.LEG_INPUTS[leg]]
            assert words[7:19] == names.select_ports(segment)
            assert words[-1] == "seg_sel" and len(words) == 23
        for segment, words in enumerate(outputs):
            assert words[1:3] == [f"PG{leg}{segment}", f"NG{leg}{segment}"]
            assert words[3] == pad and words[4:22] == names.trim_ports()
            assert words[22:] == ["VPWR", "VGND", "seg_out"]
    assert drvgen.LEG_INPUTS["N"][2:4] == ("MAIN_C", "MAIN_T")


def test_selector_inputs_follow_the_drawn_columns():
    text = drvgen.netlist()
    selectors = {words[0]: words for words in instance_words(text, "XSEL[PN]\\d+ ")}
    # leg P segment 13 is the top row's column 1, leg N segment 5 the bottom row's column 17
    assert selectors["XSELP13"][1] == "pre_t_top1"
    assert selectors["XSELN5"][1:3] == ["pre_c_bottom17", "pre_t_bottom17"]
    assert selectors["XSELN23"][5:7] == ["post_c_top23", "post_t_top23"]
    for line in names.TAPS:
        nodes = [words[1 + drvgen.LEG_INPUTS[words[0][4]].index(line)] for words in selectors.values()]
        assert len(nodes) == len(set(nodes)) == 48


def elements(text, prefix):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith(prefix):
            found[words[0]] = words
    return found


def resistors_of(text, line):
    name = line.lower()
    return {key: (words[1], words[2], float(words[3])) for key, words in elements(text, "rw_").items()
            if key.startswith(f"rw_{name}_")}


def capacitors_of(text, line):
    name = line.lower()
    caps = {}
    for key, words in elements(text, "cw_").items():
        if key.startswith(f"cw_{name}_"):
            assert words[2] == "VGND" and words[3].endswith("f")
            caps[key] = (words[1], float(words[3][:-1]))
    return caps


def distances(resistors, entry):
    """Resistance from the entry to every node of a tree of resistors."""
    neighbours = {}
    for node_a, node_b, ohm in resistors.values():
        neighbours.setdefault(node_a, []).append((node_b, ohm))
        neighbours.setdefault(node_b, []).append((node_a, ohm))
    found, queue = {entry: 0.0}, [entry]
    while queue:
        node = queue.pop()
        for other, ohm in neighbours[node]:
            if other not in found:
                found[other] = found[node] + ohm
                queue.append(other)
    assert len(found) == len(resistors) + 1, "the line is no tree or has a loose piece"
    return found


def test_each_tap_line_is_a_ladder_of_48_taps():
    text = drvgen.netlist()
    for line in names.TAPS:
        resistors = resistors_of(text, line)
        capacitors = capacitors_of(text, line)
        taps = {node for node, _ in capacitors.values() if re.fullmatch(rf"{line.lower()}_(bottom|top)\d+", node)}
        assert len(taps) == 48
        reach = distances(resistors, line)
        assert taps <= set(reach)
        assert all(node in reach for node, _ in capacitors.values())


def test_four_feeds_are_equal_and_each_leg_sits_alike_about_its_feed():
    text = drvgen.netlist()
    for line in names.TAPS:
        reach = distances(resistors_of(text, line), line)
        name = line.lower()
        feeds = [reach[f"{name}_{row}_feed{leg}"] for row in ("bottom", "top") for leg in "pn"]
        assert max(feeds) - min(feeds) < 1e-9
        assert feeds[0] == pytest.approx(94.6 * 0.047 + 3.41 + 6 * 41.455 * 0.25, rel=1e-4)
        for segment in range(24):
            (column_p, row), (column_n, _) = drawn_column("P", segment), drawn_column("N", segment)
            assert reach[f"{name}_{row}{column_p}"] == pytest.approx(reach[f"{name}_{row}{column_n}"])
        # the middle columns 5 and 6 of a group sit half a pitch from their feed, 0 and 11 five and a half
        feed = reach[f"{name}_bottom_feedp"]
        assert reach[f"{name}_bottom5"] - feed == pytest.approx(0.5 * 41.455 * 0.25, rel=1e-4)
        assert reach[f"{name}_bottom0"] - feed == pytest.approx(5.5 * 41.455 * 0.25, rel=1e-4)
        assert reach[f"{name}_top11"] - feed == pytest.approx(5.5 * 41.455 * 0.25, rel=1e-4)


def test_line_totals_match_the_hand_figure():
    # 44 pitches of ladder and 24 of feed at 41.455 um of met2 0.5 um, 0.25 ohm/um; two 94.6 um
    # met4 runs 1 um wide at 0.047 ohm/sq; two via stacks of 3.41 ohm. Capacitance at 0.15 fF/um
    # on 48 pitches of ladder, the feeds and the runs.
    total_ohm = 68 * 41.455 * 0.25 + 2 * 94.6 * 0.047 + 2 * 3.41
    total_ff = (48 + 24) * 41.455 * 0.15 + 2 * 94.6 * 0.15
    assert total_ohm == pytest.approx(720.45, abs=0.01) and total_ff == pytest.approx(476.1, abs=0.1)
    text = drvgen.netlist()
    for line in names.TAPS:
        assert sum(ohm for *_, ohm in resistors_of(text, line).values()) == pytest.approx(total_ohm, rel=2e-4)
        assert sum(ff for _, ff in capacitors_of(text, line).values()) == pytest.approx(total_ff, rel=2e-4)


def test_wire_elements_carry_their_basis_and_temperature_coefficient():
    lines = drvgen.netlist().splitlines()
    for index, line in enumerate(lines):
        if line.startswith(("rw_", "cw_")):
            assert lines[index - 1].startswith("* ") and ("ohm" in lines[index - 1] or "fF/um" in lines[index - 1])
        if line.startswith("rw_"):
            assert re.search(r" tc1=0\.00\d+ tc2=-\S+$", line)


def test_stage_ports_and_instance_agree():
    stage = subckt_ports(drvgen.stage_netlist())
    assert stage[:2] == ["PADP", "PADN"] and stage[-2:] == ["VPWR", "VGND"]
    assert len(stage) == len(set(stage)) == 2 + 96 + 18 + 2
    instance = instance_words(drvgen.netlist(), "XOUT ")
    assert len(instance) == 1 and instance[0][1:-1] == stage and instance[0][-1] == "out_stage"


def test_header_and_one_subcircuit_each(tmp_path):
    out = tmp_path / "drv_out.spice"
    stage = tmp_path / "out_stage.spice"
    assert drvgen.main([str(out), str(stage)]) == 0
    text = out.read_text()
    assert text.splitlines()[0] == ("* generated by python3 -m voltlaunch.drvgen spice/levels/drv_out.spice "
                                    "spice/out_stage.spice")
    assert text.count(".subckt") == 1 and text.rstrip().endswith(".ends drv_out")
    assert stage.read_text().count(".subckt") == 1 and "seg_out" in stage.read_text()


def test_usage_error():
    assert drvgen.main([]) == 2
    assert drvgen.main(["only_one.spice"]) == 2


def _layout_module(name):
    spec = importlib.util.spec_from_file_location(f"{name}_for_drvgen", ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_ladder_geometry_follows_the_drawn_stage():
    segment, stage = _layout_module("seg_out"), _layout_module("out_stage")
    assert drvgen.COLUMN_UM == pytest.approx(segment.WIDTH)
    assert drvgen.ROW_UM == pytest.approx(segment.HEIGHT)
    assert drvgen.ROW_GAP_UM == pytest.approx(stage.ROW_GAP)

"""The lane bench's deck, run and figures on a behavioural stand-in of tx_lane."""

import pytest

from tests import behavioural
from voltlaunch import channels, corner, kit, memory, ports, prbs, runs


@pytest.fixture(scope="module")
def behavioural_run(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("lane_behav")
    header = workdir / "header.spice"
    header.write_text(kit.corner_header("tt"))
    netlist = workdir / "cells.spice"
    netlist.write_text("* no transistor cells in this run\n")
    env = {"dir": workdir, "header": header, "netlist": netlist, "corner": "tt", "vdd": 1.8,
           "stdcells": kit.standard_cells()}

    level = workdir / "tx_lane_behav.spice"
    level.write_text(behavioural.tx_lane(1.8))

    # the long preset (main 15, post -9) tied by hand, as the logic would drive it
    chosen = ["MAIN_T"] * 15 + ["POST_C"] * 9
    sel = [0] * (ports.SEGMENTS * len(ports.TAPS))
    for segment, tap in enumerate(chosen):
        sel[ports.select_index(segment, tap)] = 1
    selects = {"counts": (0, 15, 9, 0), "sel": sel, "sel_b": [1 - bit for bit in sel], "sum_ok": 1}
    codes = {"pu": 256, "pd": 256}
    source_vvp = corner.compile_rtl(workdir)
    channel = channels.build("long", workdir)
    stop_ns = corner.word_edge_ns() + corner.RUN_AFTER_WORD_NS
    text, vectors = corner.lane_deck(env, codes, selects, channel, runs.cosim_image(source_vvp, workdir),
                                     stop_ns, levels=[level])
    deck = workdir / "lane_behav.sp"
    deck.write_text(text)
    # the behavioural lane holds a few MB, so it books a token amount
    runs.ngspice(deck, workdir, 0.1, memory.LANE_PRIORITY)
    waves = corner.measure.read_wrdata(workdir / "lane.txt", vectors)
    out = corner.figures(env, waves, prbs.prbs7(corner.SENT_BITS), stop_ns)
    out.pop("eye")
    return out


def test_behavioural_lane_carries_prbs7(behavioural_run):
    assert behavioural_run["bit_errors"] == 0
    assert behavioural_run["near_bit_errors"] == 0
    assert behavioural_run["bits_compared"] >= 254


def test_behavioural_latency_adds_up(behavioural_run):
    # 32:16 launch 8 UI, 16:8 16 UI, 8:4 8 UI, 4:2 4 UI, taps 2 UI from the first bit of E
    arrivals = [behavioural_run[f"arrival_{name}_ns"] for name in ("d16", "d8", "d4", "e", "pad")]
    assert arrivals == sorted(arrivals)
    assert 30 <= behavioural_run["latency_ui"] <= 48


def test_behavioural_eye_is_open(behavioural_run):
    assert behavioural_run["eye_width_ui"] > 0.5
    assert behavioural_run["eye_height_mv"] > 20

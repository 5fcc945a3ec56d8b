"""Leg-N delay option of the lane deck."""

import math

import pytest

from voltlaunch import corner, ports

ENV = {"header": "header.spice", "netlist": "cells.spice", "stdcells": "cells_hd.spice", "corner": "tt",
       "vdd": 1.8}
UNITS = {"p": 1e-12, "f": 1e-15}


def deck(**options):
    sel = [0] * (ports.SEGMENTS * len(ports.TAPS))
    selects = {"counts": (0, 24, 0, 0), "sel": sel, "sel_b": [1 - bit for bit in sel], "sum_ok": 1}
    codes = {"pu": 100, "pd": 200}
    text, vectors = corner.lane_deck(ENV, codes, selects, "chan.spice", "source.vvp", 170.0, **options)
    return text.splitlines(), vectors


def skew_elements(lines):
    netlist = lines[:lines.index(".control")]
    return [line.split() for line in netlist if line.startswith(("lskew", "cskew", "t"))]


def value(word):
    return float(word[:-1]) * UNITS[word[-1]]


def test_default_deck_has_no_line():
    lines, vectors = deck()
    assert skew_elements(lines) == []
    assert "xchan padp padn outp outn chan_long" in lines
    assert not any("chan_inn" in line for line in lines)
    assert "v(chan_inn)" not in vectors


def test_skew_adds_one_line_on_leg_n():
    plain, plain_vectors = deck()
    lines, vectors = deck(skew_n_ps=5)
    elements = skew_elements(lines)
    inductors = [words for words in elements if words[0].startswith("lskew")]
    capacitors = [words for words in elements if words[0].startswith("cskew")]
    assert len(inductors) + len(capacitors) == len(elements)

    # one chain of inductors from the pad to the channel, every capacitor to ground on it
    node = "padn"
    for words in inductors:
        assert words[1] == node
        node = words[2]
    assert node == "chan_inn"
    chain = {"padn", "chan_inn"} | {words[2] for words in inductors}
    assert all(words[1] in chain and words[2] == "0" for words in capacitors)

    # 50 ohm and 5 ps in all
    inductance = sum(value(words[3]) for words in inductors)
    capacitance = sum(value(words[3]) for words in capacitors)
    assert math.sqrt(inductance / capacitance) == pytest.approx(50.0, rel=1e-9)
    assert math.sqrt(inductance * capacitance) == pytest.approx(5e-12, rel=1e-9)

    assert "xchan padp chan_inn outp outn chan_long" in lines
    assert vectors == plain_vectors + ["v(chan_inn)"]
    assert not any("padp" in line for line in set(lines) - set(plain) if not line.startswith((".save", "wrdata", "xchan")))
    assert len(set(plain) - set(lines)) == 4


def test_skew_delay_scales_the_line():
    lines, _ = deck(skew_n_ps=2.5)
    elements = skew_elements(lines)
    inductance = sum(value(words[3]) for words in elements if words[0].startswith("lskew"))
    capacitance = sum(value(words[3]) for words in elements if words[0].startswith("cskew"))
    assert math.sqrt(inductance * capacitance) == pytest.approx(2.5e-12, rel=1e-9)

"""Leg-N delay option of the lane deck."""

from voltlaunch import corner, ports

ENV = {"header": "header.spice", "netlist": "cells.spice", "stdcells": "cells_hd.spice", "corner": "tt",
       "vdd": 1.8}


def deck(**options):
    sel = [0] * (ports.SEGMENTS * len(ports.TAPS))
    selects = {"counts": (0, 24, 0, 0), "sel": sel, "sel_b": [1 - bit for bit in sel], "sum_ok": 1}
    codes = {"pu": 100, "pd": 200}
    text, vectors = corner.lane_deck(ENV, codes, selects, "chan.spice", "source.vvp", 170.0, **options)
    return text.splitlines(), vectors


def lines_of(lines, first_letter):
    """Element lines of one kind, ahead of the control block."""
    netlist = lines[:lines.index(".control")]
    return [line for line in netlist if line[:1].lower() == first_letter]


def test_default_deck_has_no_line():
    lines, vectors = deck()
    assert lines_of(lines, "t") == []
    assert "xchan padp padn outp outn chan_long" in lines
    assert not any("chan_inn" in line for line in lines)
    assert "v(chan_inn)" not in vectors


def test_skew_adds_one_line_on_leg_n():
    plain, plain_vectors = deck()
    lines, vectors = deck(skew_n_ps=5)
    assert lines_of(lines, "t") == ["tskew padn 0 chan_inn 0 z0=50 td=5p"]
    assert "xchan padp chan_inn outp outn chan_long" in lines
    assert vectors == plain_vectors + ["v(chan_inn)"]

    # nothing else moves, leg P included
    changed = set(lines) ^ set(plain)
    assert changed == {
        "tskew padn 0 chan_inn 0 z0=50 td=5p",
        "xchan padp chan_inn outp outn chan_long",
        "xchan padp padn outp outn chan_long",
        "* channel and far-end load",
        "* extra delay in leg N, channel and far-end load",
        ".save " + " ".join(plain_vectors),
        ".save " + " ".join(vectors),
        "wrdata lane.txt " + " ".join(plain_vectors),
        "wrdata lane.txt " + " ".join(vectors),
    }


def test_skew_delay_is_written_in_ps():
    lines, _ = deck(skew_n_ps=2.5)
    assert lines_of(lines, "t") == ["tskew padn 0 chan_inn 0 z0=50 td=2.5p"]

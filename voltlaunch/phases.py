"""Bench clock phases of the lane, one table for every deck and scan."""

UI_NS = 0.4
EDGE_NS = 0.05
SOURCE_OHM = 50.0

PERIOD_NS = {
    "CK1250": 0.8,
    "CK625": 1.6,
    "CK312": 3.2,
    "CK156": 6.4,
    "CKWORD": 12.8,
}

# Rising edge of each bench phase after a 1.25 GHz rising edge. Each boundary puts the
# data change half way between capture edges at tt, from the mux tree bench's delays
# (clkbuf about 220 ps, ser2 clock to output about 90 ps), and E and O change about 200 ps
# after the 1.25 GHz clock inside ffe_taps rises.
RISE_NS = {
    "CK1250": 0.0,
    "CK625": 0.110,
    "CK312": 0.812,
    "CK156": 2.312,
    "CKWORD": 2.312,
}

# the whole table is laid after this much settling time
START_NS = 1.6


def first_rise(name, shift_ns=None):
    shift = (shift_ns or {}).get(name, 0.0)
    period = PERIOD_NS[name]
    return START_NS + (RISE_NS[name] + shift) % period


def pulse_line(name, vdd, shift_ns=None):
    """PULSE source text with real edges; the word clock shares the 156.25 MHz edge."""
    period = PERIOD_NS[name]
    high = period / 2 - EDGE_NS
    return (f"PULSE(0 {vdd} {first_rise(name, shift_ns):.4f}n {EDGE_NS}n {EDGE_NS}n "
            f"{high:.4f}n {period}n)")

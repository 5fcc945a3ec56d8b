"""Port names shared by the driver netlists, the lane deck and the logic."""

SEGMENTS = 24
TAPS = ("PRE_T", "PRE_C", "MAIN_T", "MAIN_C", "POST_T", "POST_C")
TRIM_BITS = 9
# top bits of a split trim code, searched first with the fine bits at zero (0: one stage)
COARSE_BITS = 5
CODES = 1 << TRIM_BITS


def select_ports(segment):
    """True and complement selects of one segment, in the order of seg_sel's ports."""
    return [f"S{segment}_{tap}" for tap in TAPS] + [f"SB{segment}_{tap}" for tap in TAPS]


def all_select_ports():
    return [name for segment in range(SEGMENTS) for name in select_ports(segment)]


def select_index(segment, tap):
    """Bit of tx_segmap's sel and sel_b buses that drives S<segment>_<tap>."""
    return segment * len(TAPS) + TAPS.index(tap)


def trim_ports():
    """Pull-up enables are active low (PUBk is the complement of bit k), pull-down active high."""
    return [f"PUB{bit}" for bit in range(TRIM_BITS)] + [f"PD{bit}" for bit in range(TRIM_BITS)]


def trim_levels(pull_up, pull_down):
    """Logic level of each trim port for the two codes, in trim_ports order."""
    for code in (pull_up, pull_down):
        if not 0 <= code < CODES:
            raise ValueError(f"trim code {code} outside 0 to {CODES - 1}")
    up = [1 - ((pull_up >> bit) & 1) for bit in range(TRIM_BITS)]
    down = [(pull_down >> bit) & 1 for bit in range(TRIM_BITS)]
    return up + down

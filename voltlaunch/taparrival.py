"""Arrival of the tap lines at the selector outputs: spread within each leg and leg P against leg N."""

from pathlib import Path

import numpy as np

from voltlaunch import measure, ports, pulses, runs

LEGS = ("p", "n")
RUN_LINES = {"pre": ("PRE_T", "PRE_C"), "main": ("MAIN_T", "MAIN_C"), "post": ("POST_T", "POST_C")}
EDGES = ("rise", "fall")
OTHER = {"rise": "fall", "fall": "rise"}
LOW, MIDDLE, HIGH = 0.2, 0.5, 0.8


class ArrivalError(runs.BenchError):
    pass


def output_names(leg):
    return [f"v(xdrv.y{leg}{segment})" for segment in range(ports.SEGMENTS)]


def level_time(time, values, level, start, stop):
    """First crossing of level between samples start and stop, linearly interpolated."""
    for index in range(start, stop):
        below, above = values[index] - level, values[index + 1] - level
        if below == 0:
            return time[index]
        if below * above < 0:
            return time[index] + (time[index + 1] - time[index]) * below / (values[index] - values[index + 1])
    raise ArrivalError(f"no crossing of {level:g} V between samples {start} and {stop}")


def edges(time, values, vdd, name="waveform"):
    """Every full swing from below 20% to above 80% of vdd or back, in time order.

    Each is (direction, mid-swing time, 20-80% time). A swing starts at the last sample in
    the band it leaves, so ringing about the middle inside one swing counts once."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ArrivalError(f"{name}: time and voltage must be one-dimensional and of one length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise ArrivalError(f"{name}: NaN or infinite value")
    if np.any(np.diff(time) <= 0):
        raise ArrivalError(f"{name}: time does not increase")
    if not vdd > 0:
        raise ArrivalError(f"supply of {vdd!r} V")

    low, middle, high = LOW * vdd, MIDDLE * vdd, HIGH * vdd
    found, state, last = [], None, 0
    for index, value in enumerate(values):
        band = "low" if value <= low else "high" if value >= high else None
        if band is None:
            continue
        if state is not None and band != state:
            direction = "rise" if band == "high" else "fall"
            first_level, last_level = (low, high) if direction == "rise" else (high, low)
            start = level_time(time, values, first_level, last, index)
            stop = level_time(time, values, last_level, last, index)
            found.append((direction, level_time(time, values, middle, last, index), stop - start))
        state, last = band, index
    return found


def pulse_edges(time, values, vdd, first, name):
    """The two edges of one pulse, the first in direction first; anything else raises."""
    found = edges(time, values, vdd, name)
    expected = [first, OTHER[first]]
    if [direction for direction, *_ in found] != expected:
        raise ArrivalError(f"{name}: edges {[direction for direction, *_ in found]} where one pulse "
                           f"{expected} was expected")
    return found


def run_figures(waves, run, vdd):
    """Arrivals of one tap run, in which leg P passes the true line and leg N the complement."""
    true_line, complement_line = RUN_LINES[run]
    legs = {}
    for leg, first in (("p", "rise"), ("n", "fall")):
        legs[leg] = [pulse_edges(waves["time"], waves[name], vdd, first, f"{run} {name}")
                     for name in output_names(leg)]
    entry = {line: pulse_edges(waves["time"], waves[f"v({line.lower()})"], vdd, first, f"{run} {line}")
             for line, first in ((true_line, "rise"), (complement_line, "fall"))}

    out = {}
    for event, edge in enumerate(EDGES):
        arrivals = {leg: np.array([found[event][1] for found in legs[leg]]) for leg in LEGS}
        for leg, line, direction in (("p", true_line, edge), ("n", complement_line, OTHER[edge])):
            name = f"{line.lower()}_{direction}"
            out[f"tap_spread_{name}_ps"] = 1e12 * float(arrivals[leg].max() - arrivals[leg].min())
            farthest = int(np.argmax(arrivals[leg]))
            out[f"tap_far_edge_{name}_ps"] = 1e12 * legs[leg][farthest][event][2]
            out[f"tap_far_segment_{name}"] = farthest
        out[f"tap_pn_offset_{run}_{edge}_ps"] = 1e12 * float(arrivals["p"].mean() - arrivals["n"].mean())
        out[f"tap_entry_offset_{run}_{edge}_ps"] = 1e12 * (entry[true_line][event][1]
                                                           - entry[complement_line][event][1])
    return out


def largest_in_size(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise ArrivalError("no values")
    return max(values, key=abs)


def summary(out):
    """Worst spread, P/N offset and far-end edge over every line and edge."""
    def matching(prefix, suffix="_ps"):
        found = [value for name, value in out.items() if name.startswith(prefix) and name.endswith(suffix)]
        if not found:
            raise ArrivalError(f"no {prefix}* figures")
        return found

    return {"tap_spread_max_ps": max(matching("tap_spread_")),
            "tap_pn_offset_max_ps": largest_in_size(matching("tap_pn_offset_")),
            "tap_far_edge_max_ps": max(matching("tap_far_edge_"))}


def figures(directory, vdd, channel="short"):
    """Arrival figures from the selector files of a pulse deck run with selectors."""
    out = {}
    for run in RUN_LINES:
        path = Path(directory) / pulses.selector_file(channel, run)
        try:
            waves = measure.read_wrdata(path, pulses.SELECTOR_VECTORS)
        except (OSError, ValueError) as error:
            raise ArrivalError(f"selector outputs of the {run} run: {error}") from error
        out.update(run_figures(waves, run, vdd))
    out.update(summary(out))
    return out

"""Body capacitance of the res_generic_po resistors, which neither the kit's model nor Magic gives them."""

import re

# The kit's cap_p2ps: 0.106 fF/um^2 of poly over field oxide, over the body and both heads
# (l + 2.08 um), scaled by sw_fox_poly_cap (1.19 at cap high). Half of it sits at each end.
FF_PER_UM2 = 0.106
HEADS_UM = 2.08
CAP_HIGH = 1.19

RESISTOR = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_generic_po\b(.*)$", re.IGNORECASE)
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)(u?)\b")
SUBCKT_END = re.compile(r"^\.ends\b", re.IGNORECASE)


class BodyError(ValueError):
    pass


def size_um(words, line):
    found = {}
    for key, value, unit in SIZE.findall(words):
        number = float(value)
        found[key] = number if unit else (number * 1e6 if number < 1e-3 else number)
    if set(found) != {"w", "l"} or not all(value > 0 for value in found.values()):
        raise BodyError(f"no positive w and l on {line!r}")
    return found["w"], found["l"]


def half_farad(w_um, l_um, factor=CAP_HIGH):
    """One end's half of a body of w by l um, in farad."""
    return 0.5 * FF_PER_UM2 * w_um * (l_um + HEADS_UM) * factor * 1e-15


def resistors(lines):
    """Name, both nodes, w and l of every res_generic_po line."""
    found = []
    for line in lines:
        match = RESISTOR.match(line.strip())
        if match:
            name, plus, minus, rest = match.groups()
            found.append((name, plus, minus, *size_um(rest, line)))
    return found


def fixed_halves(lines, ground, factor=CAP_HIGH):
    """Capacitor lines for both halves of every res_generic_po, at a fixed cap corner."""
    out = []
    for name, plus, minus, w_um, l_um in resistors(lines):
        farad = half_farad(w_um, l_um, factor)
        out.append(f"C{name}A {plus} {ground} {farad:.4e}")
        out.append(f"C{name}B {minus} {ground} {farad:.4e}")
    return out


def model_halves(lines, ground):
    """Both halves of every res_generic_po as the kit's cap_p2ps, which follows the cap corner."""
    out = []
    for name, plus, minus, w_um, l_um in resistors(lines):
        body = f"w={w_um:g} l={l_um + HEADS_UM:g} m=0.5"
        out.append(f"XC{name[1:]}A {plus} {ground} sky130_fd_pr__model__parasitic__cap_p2ps {body}")
        out.append(f"XC{name[1:]}B {minus} {ground} sky130_fd_pr__model__parasitic__cap_p2ps {body}")
    return out


def with_model_halves(subckt_text, ground="VSS"):
    """A subcircuit's text with the halves of its res_generic_po bodies before its .ends."""
    lines = subckt_text.splitlines()
    ends = [index for index, line in enumerate(lines) if SUBCKT_END.match(line.strip())]
    if len(ends) != 1:
        raise BodyError(f"{len(ends)} .ends lines, not one")
    halves = model_halves(lines, ground)
    if not halves:
        return subckt_text
    index = ends[0]
    return "\n".join(lines[:index] + ["* res_generic_po bodies", *halves] + lines[index:]) + "\n"

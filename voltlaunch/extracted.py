"""The project's netlist of the drawn output stage, written from Magic's capacitance-only extraction."""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from voltlaunch import polybody
from voltlaunch.drvgen import wrap

ROOT = Path(__file__).resolve().parent.parent
SEGMENT = ROOT / "spice" / "seg_out.spice"
CELL = "out_stage"
COMMAND = "python3 -m voltlaunch.extracted"

TRANSISTOR = re.compile(r"^sky130_fd_pr__([np])fet_01v8(_lvt|_hvt)?$", re.IGNORECASE)
GENERIC_POLY = "sky130_fd_pr__res_generic_po"
HIGH_POLY = re.compile(r"^sky130_fd_pr__res_x?high_po(_\d+p\d+)?$", re.IGNORECASE)
TRANSISTOR_PARAMETERS = {"ad", "as", "pd", "ps", "w", "l", "m"}
GEOMETRY = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

# Magic draws on a 5 nm grid, so a drawn width within 1 nm of the schematic's is the same width.
WIDTH_TOLERANCE_UM = 1e-3

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?$", re.IGNORECASE)


class ExtractedError(ValueError):
    pass


def spice_number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise ExtractedError(f"{where}: {text!r} is not a number")
    value, suffix = match.groups()
    return float(value) * SUFFIXES.get((suffix or "").lower(), 1.0)


def compact(value):
    return f"{value:.8g}"


@dataclass
class Line:
    number: int
    raw: list
    text: str


def logical_lines(text):
    """Physical lines joined at their '+' continuations, with inline '$' comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        body = re.split(r"\s\$", raw, maxsplit=1)[0].strip()
        if body.startswith("+"):
            if not lines or lines[-1].text.startswith("*") or not lines[-1].text:
                raise ExtractedError(f"line {number}: continuation with nothing to continue")
            lines[-1].raw.append(raw)
            lines[-1].text += " " + body[1:].strip()
        else:
            lines.append(Line(number, [raw], body))
    return lines


@dataclass
class Device:
    line: Line
    name: str
    nodes: list
    model: str
    parameters: dict
    values: dict = field(default_factory=dict)

    @property
    def where(self):
        return f"line {self.line.number} ({self.name})"


def device(line):
    words = line.text.split()
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    positional, assignments = words[:split], words[split:]
    if len(positional) < 3:
        raise ExtractedError(f"line {line.number}: cannot parse {line.text!r}")
    parameters = {}
    for word in assignments:
        key, _, value = word.partition("=")
        if not key or not value or "=" in value or key.lower() in parameters:
            raise ExtractedError(f"line {line.number}: cannot parse {word!r} in {line.text!r}")
        parameters[key.lower()] = value
    return Device(line, positional[0], positional[1:-1], positional[-1], parameters)


def check_transistor(item):
    if len(item.nodes) != 4:
        raise ExtractedError(f"{item.where}: a transistor has 4 nodes, not {len(item.nodes)}")
    unknown = set(item.parameters) - TRANSISTOR_PARAMETERS
    missing = {"w", "l", *GEOMETRY} - set(item.parameters)
    if unknown or missing:
        raise ExtractedError(f"{item.where}: parameters {sorted(unknown)} unknown, {sorted(missing)} missing")
    item.values = {key: spice_number(value, item.where) for key, value in item.parameters.items()}
    item.values.setdefault("m", 1.0)
    multiplier = item.values["m"]
    if multiplier < 1 or multiplier != int(multiplier):
        raise ExtractedError(f"{item.where}: m={item.parameters['m']} is not a whole number of devices")


def check_generic_poly(item):
    if len(item.nodes) != 2 or set(item.parameters) != {"w", "l"}:
        raise ExtractedError(f"{item.where}: res_generic_po comes out of Magic as two nodes with w and l")
    item.values = {key: spice_number(value, item.where) for key, value in item.parameters.items()}


def check_high_poly(item):
    if len(item.nodes) != 3:
        raise ExtractedError(f"{item.where}: {item.model} has 3 nodes, not {len(item.nodes)}")


@dataclass
class Netlist:
    before: list
    subckt: Line
    ports: list
    body: list
    ends: Line
    after: list
    transistors: list
    generic: list
    high: list


def read_magic(text):
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines) if line.text.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.text.lower().startswith(".ends")]
    cells = [(lines[index].text.split() + [""])[1].lower() for index in starts]
    if CELL not in cells:
        raise ExtractedError(f"no {CELL} subcircuit")
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ExtractedError(f"{len(starts)} .subckt and {len(ends)} .ends lines; Magic's netlist is flat")
    start, end = starts[0], ends[0]

    ports = lines[start].text.split()[2:]
    if any("=" in port for port in ports):
        raise ExtractedError(f"line {lines[start].number}: parameters on Magic's .subckt line")
    for line in lines[:start] + lines[end + 1:]:
        if line.text and not line.text.startswith("*"):
            raise ExtractedError(f"line {line.number}: {line.text!r} outside {CELL}")

    transistors, generic, high = [], [], []
    for line in lines[start + 1:end]:
        kind = line.text[:1].upper()
        if not line.text or kind == "*":
            continue
        if kind == "C":
            words = line.text.split()
            if len(words) != 4:
                raise ExtractedError(f"line {line.number}: cannot parse {line.text!r}")
            spice_number(words[3], f"line {line.number}")
            continue
        if kind != "X":
            raise ExtractedError(f"line {line.number}: unknown device kind {line.text.split()[0]!r}")
        item = device(line)
        if TRANSISTOR.match(item.model):
            check_transistor(item)
            transistors.append(item)
        elif item.model.lower() == GENERIC_POLY:
            check_generic_poly(item)
            generic.append(item)
        elif HIGH_POLY.match(item.model):
            check_high_poly(item)
            high.append(item)
        else:
            raise ExtractedError(f"{item.where}: unknown device {item.model}")

    return Netlist(lines[:start], lines[start], ports, lines[start + 1:end], lines[end], lines[end + 1:],
                   transistors, generic, high)


@dataclass
class Heads:
    subckt_parameters: list
    parameter_lines: list
    by_width: dict


def read_heads(path):
    """The .subckt parameters, the .param lines and the r of each res_generic_po width of the segment."""
    lines = logical_lines(Path(path).read_text())
    subckt = [line for line in lines if line.text.lower().startswith(".subckt")]
    if len(subckt) != 1:
        raise ExtractedError(f"{path}: {len(subckt)} .subckt lines, not one")
    subckt_parameters = [word for word in subckt[0].text.split() if "=" in word]
    parameter_lines = [line.text for line in lines if line.text.lower().startswith(".param")]
    if not subckt_parameters:
        raise ExtractedError(f"{path}: no contact parameter on the .subckt line")

    by_width = {}
    for line in lines:
        found = polybody.resistors([line.text])
        if not found:
            continue
        width = found[0][3]
        match = re.search(r"\br\s*=\s*(\{[^}]*\}|\S+)", line.text)
        if not match:
            raise ExtractedError(f"{path} line {line.number}: res_generic_po without its heads in r")
        head = match.group(1)
        known = [key for key in by_width if abs(key - width) < WIDTH_TOLERANCE_UM]
        if known and by_width[known[0]] != head:
            raise ExtractedError(f"{path}: w={width:g} has heads {by_width[known[0]]} and {head}")
        by_width.setdefault(known[0] if known else width, head)
    if not by_width:
        raise ExtractedError(f"{path}: no res_generic_po")
    return Heads(subckt_parameters, parameter_lines, by_width)


def head_of(item, heads):
    width = item.values["w"]
    for known, head in heads.by_width.items():
        if abs(known - width) < WIDTH_TOLERANCE_UM:
            return head
    widths = ", ".join(f"{known:g}" for known in heads.by_width)
    raise ExtractedError(f"{item.where}: res_generic_po of w={width:g}, the schematic has w={widths} only")


def substrate(netlist):
    """The one net under every nfet and poly resistor body."""
    nets = {}
    for item in netlist.transistors:
        if TRANSISTOR.match(item.model).group(1).lower() == "n":
            nets.setdefault(item.nodes[3].lower(), item.nodes[3])
    for item in netlist.high:
        nets.setdefault(item.nodes[2].lower(), item.nodes[2])
    if len(nets) != 1:
        raise ExtractedError(f"substrate nets {sorted(nets.values())}, not one")
    return next(iter(nets.values()))


def fold(transistors):
    """Groups of parallel identical transistors, each in the order Magic wrote them."""
    groups = {}
    for item in transistors:
        drain, gate, source, bulk = (node.lower() for node in item.nodes)
        key = (item.model.lower(), gate, bulk, frozenset((drain, source)),
               round(item.values["w"], 6), round(item.values["l"], 6))
        groups.setdefault(key, []).append(item)
    return list(groups.values())


def folded_line(group):
    """One instance for the group, its ad, as, pd and ps the mean of each device as seen from the first."""
    first = group[0]
    count = sum(item.values["m"] for item in group)
    totals = dict.fromkeys(GEOMETRY, 0.0)
    for item in group:
        turned = item.nodes[0].lower() != first.nodes[0].lower()
        for key in GEOMETRY:
            totals[key] += item.values["m"] * item.values[SWAPPED[key] if turned else key]

    words = [first.name, *first.nodes, first.model]
    for key, value in first.parameters.items():
        if key in GEOMETRY:
            words.append(f"{key}={compact(totals[key] / count)}")
        elif key != "m":
            words.append(f"{key}={value}")
    words.append(f"m={int(count)}")
    return " ".join(words)


def build(magic_text, heads, command=COMMAND):
    netlist = read_magic(magic_text)
    ground = substrate(netlist)

    parameter_names = {word.split("=")[0].lower() for word in heads.subckt_parameters}
    parameter_names |= {line.split()[1].split("=")[0].lower() for line in heads.parameter_lines}
    nets = {node.lower() for item in netlist.transistors + netlist.generic + netlist.high for node in item.nodes}
    nets |= {port.lower() for port in netlist.ports}
    clash = sorted(nets & parameter_names)
    if clash:
        # ngspice puts a parameter's value in place of a node of the same name on long lines
        raise ExtractedError(f"nets named like the contact parameters: {clash}")

    replaced, dropped = {}, set()
    groups = fold(netlist.transistors)
    for group in groups:
        if len(group) > 1:
            replaced[id(group[0].line)] = [folded_line(group)]
            dropped |= {id(item.line) for item in group[1:]}
    for item in netlist.generic:
        replaced[id(item.line)] = [f"{item.line.text} r={head_of(item, heads)}"]

    # Magic already gives each head its poly and metal, so the halves count the head poly a
    # second time (l + 2.08 um), which errs high like the cap-high value.
    halves = polybody.fixed_halves([item.line.text for item in netlist.generic], ground)
    if len(halves) != 2 * len(netlist.generic):
        raise ExtractedError(f"{len(halves)} body halves for {len(netlist.generic)} res_generic_po")

    out = [f"* generated by {command}"]
    out += [raw for line in netlist.before for raw in line.raw]
    out += wrap([".subckt", netlist.subckt.text.split()[1], *netlist.ports, *heads.subckt_parameters])
    out += [""] + (["* poly contact heads", *heads.parameter_lines, ""] if heads.parameter_lines else [])
    for line in netlist.body:
        if id(line) in dropped:
            continue
        out += replaced.get(id(line), line.raw)
    out += ["", "* res_generic_po bodies at cap high", *halves]
    out += [raw for line in [netlist.ends, *netlist.after] for raw in line.raw]

    farad = sum(float(half.split()[3]) for half in halves)
    summary = [
        f"transistor instances: {len(netlist.transistors)} from Magic, {len(groups)} after folding",
        f"res_generic_po given heads: {len(netlist.generic)}",
        f"body halves added: {len(halves)} to {ground}, {farad * 1e15:.1f} fF at cap high",
    ]
    return "\n".join(out) + "\n", summary


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 4) or (len(argv) == 4 and argv[2] != "--segment"):
        print("usage: python3 -m voltlaunch.extracted MAGIC_NETLIST OUTPUT [--segment SEG_OUT]", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    segment = Path(argv[3]) if len(argv) == 4 else SEGMENT
    try:
        text, summary = build(source.read_text(), read_heads(segment), " ".join([COMMAND, *argv]))
    except (OSError, ValueError) as error:
        # A netlist left from an earlier run must not stand in for this one.
        target.unlink(missing_ok=True)
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print("\n".join(summary))
    return 0


if __name__ == "__main__":
    sys.exit(main())

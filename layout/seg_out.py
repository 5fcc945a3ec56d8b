"""Output segment seg_out (spice/seg_out.spice) drawn in plain gdstk shapes of the SKY130 layers."""

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "rpm": (86, 20),
}
LABEL_TYPE = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self):
        self.shapes = []
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.shapes.append((layer, (snap(x0), snap(y0), snap(x1), snap(y1))))

    def box(self, layer, xc, yc, half_x, half_y):
        self.rect(layer, xc - half_x, yc - half_y, xc + half_x, yc + half_y)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, snap(x), snap(y)))


# cell outline
HALF_PITCH = 0.425
FINGER_PITCH = 0.85
LEFT_LONG_X = (1.15, 2.0, 2.85)
LEFT_ROW_X = 4.2
RIGHT_ROW_X = 16.95
VDD_STRAP_X = 15.65
VSS_STRAP_X = 16.3
WIDTH = 30.55
RIGHT_LONG_X = (WIDTH - 2.85, WIDTH - 2.0, WIDTH - 1.15)
HEIGHT = 147.0
TOP_FINGER = HEIGHT - 3.45
NU_Y = HEIGHT - 3.0
BUS_SLOT = 0.6
# The row taps are kept 0.5 um clear of the middle-node lines under the rows, because that
# coupling to the supply shows on the pad.
TAP_DROP = 0.3


# res_high_po finger with the kit's standard heads (0.35 or 1.41 wide), x0 at its left poly edge
def high_po(cv, x0, y_top, width, length):
    y_bot = y_top - length - 4.16
    cv.rect("poly", x0, y_bot, x0 + width, y_top)
    cv.rect("polyres", x0, y_bot + 2.08, x0 + width, y_top - 2.08)
    slots = [0.08] if width < 1 else [0.255, 0.965]
    columns = [0.09] if width < 1 else [0.08, 0.44, 0.8, 1.16]
    for y_head in (y_bot, y_top - 2.16):
        for slot in slots:
            cv.rect("licon", x0 + slot, y_head + 0.08, x0 + slot + 0.19, y_head + 2.08)
        cv.rect("li", x0, y_head, x0 + width, y_head + 2.16)
        for column in columns:
            for row in range(6):
                y = y_head + 0.09 + row * 0.36
                cv.rect("mcon", x0 + column, y, x0 + column + 0.17, y + 0.17)
        cv.rect("met1", x0 + 0.05, y_head + 0.03, x0 + width - 0.05, y_head + 2.135)
    return y_bot


def high_po_implants(cv, x0, x1, y_bot, y_top):
    cv.rect("rpm", x0 - 0.2, y_bot - 0.2, x1 + 0.2, y_top + 0.2)
    cv.rect("psdm", x0 - 0.11, y_bot - 0.11, x1 + 0.11, y_top + 0.11)
    cv.rect("npc", x0 - 0.095, y_bot - 0.095, x1 + 0.095, y_top + 0.095)


# res_generic_po with three contact rows a head, drawn along v from (x0, y0)
def generic_po(cv, x0, y0, width, length, horizontal=False):
    columns = 4 if width > 1.2 else 3
    head = 1.23
    total = length + 2 * head

    def put(layer, u0, v0, u1, v1):
        if horizontal:
            cv.rect(layer, x0 + v0, y0 + u0, x0 + v1, y0 + u1)
        else:
            cv.rect(layer, x0 + u0, y0 + v0, x0 + u1, y0 + v1)

    put("poly", 0, 0, width, total)
    put("polyres", 0, head, width, head + length)
    span = 0.17 * columns + 0.17 * (columns - 1)
    u_first = snap((width - span) / 2)
    heads = []
    for v_head, sign in ((0.0, 1), (total, -1)):
        v_rows = [v_head + sign * (0.08 + 0.34 * row) for row in range(3)]
        v_lo = min(min(v_rows), min(v + sign * 0.17 for v in v_rows))
        v_hi = max(max(v_rows), max(v + sign * 0.17 for v in v_rows))
        for v in v_rows:
            for column in range(columns):
                u = u_first + column * 0.34
                put("licon", u, v, u + 0.17, v + sign * 0.17)
        u_lo, u_hi = u_first, u_first + span
        put("npc", u_lo - 0.1, v_lo - 0.1, u_hi + 0.1, v_hi + 0.1)
        put("li", u_lo - 0.08, v_lo - 0.08, u_hi + 0.08, v_hi + 0.08)
        mcon_u = [u_lo - 0.08 + 0.36 * k for k in range(columns)]
        mcon_v = [v_lo - 0.08 + 0.36 * k for k in range(3)]
        for u in mcon_u:
            for v in mcon_v:
                put("mcon", u, v, u + 0.17, v + 0.17)
        m_u0, m_u1 = mcon_u[0] - 0.06, mcon_u[-1] + 0.17 + 0.06
        m_v0, m_v1 = mcon_v[0] - 0.06, mcon_v[-1] + 0.17 + 0.06
        put("met1", m_u0, m_v0, m_u1, m_v1)
        if horizontal:
            heads.append((x0 + m_v0, y0 + m_u0, x0 + m_v1, y0 + m_u1))
        else:
            heads.append((x0 + m_u0, y0 + m_v0, x0 + m_u1, y0 + m_v1))
    return heads


def via1(cv, x, y):
    cv.box("via", x, y, 0.075, 0.075)


def via2(cv, x, y):
    cv.box("via2", x, y, 0.1, 0.1)


def stack_to_met3(cv, x, y):
    cv.box("met1", x, y, 0.16, 0.16)
    via1(cv, x, y)
    cv.box("met2", x, y, 0.2, 0.2)
    via2(cv, x, y)
    cv.box("met3", x, y, 0.17, 0.2)


def gate(width, length, net, kind, bus=None, contact_shift=0.0):
    return {"w": width, "l": length, "net": net, "kind": kind, "bus": bus, "shift": contact_shift}


def unit_pair(data_w, data_l, enable_w, enable_l, drain, data_net, bus, supply):
    enable = gate(enable_w, enable_l, supply, "E", bus)
    data = gate(data_w, data_l, data_net, "D")
    tie = ("tie", drain.replace("C", "E"))
    return [supply, enable, tie, data, drain, dict(data), tie, dict(enable)]


def mirrored_units(count, *args):
    chain = []
    for _ in range(count):
        chain += unit_pair(*args)
    return chain + [args[-1]]


def contact_rows(height):
    count = max(1, int((height - 0.29) / 0.34 + 1e-9) + 1)
    span = 0.17 + (count - 1) * 0.34
    start = (height - span) / 2
    return [start + k * 0.34 for k in range(count)]


class Row:
    """One row of switches on a common diffusion bottom, drains up, supply down."""

    def __init__(self, x0, chains, supply, gate_net, well):
        self.x0 = x0
        self.chains = chains
        self.supply = supply
        self.gate_net = gate_net
        self.well = well
        self.place()

    def place(self):
        self.items = []
        x = self.x0
        for gap, chain in self.chains:
            x += gap
            for k, element in enumerate(chain):
                if isinstance(element, dict):
                    self.items.append(("g", x, x + element["l"], element, k, chain))
                    x += element["l"]
                elif isinstance(element, tuple):
                    left, right = neighbours(chain, k)
                    width = 0.33 if left["w"] == right["w"] else 0.43
                    self.items.append(("t", x, x + width, element[1], k, chain))
                    x += width
                else:
                    left, right = neighbours(chain, k)
                    width = 0.43 if element and left and right and left["w"] != right["w"] else 0.33
                    self.items.append(("c" if element else "u", x, x + width, element, k, chain))
                    x += width
        self.x1 = x

    def widths(self, kind):
        return [it[3]["w"] for it in self.items if it[0] == "g" and it[3]["kind"] == kind]

    def drains(self):
        return sorted({it[3] for it in self.items if it[0] == "c" and it[3] != self.supply})

    def buses(self):
        found = []
        for it in self.items:
            if it[0] == "g" and it[3]["kind"] == "E" and it[3]["bus"] not in found:
                found.append(it[3]["bus"])
        return found


def neighbours(chain, k):
    left = chain[k - 1] if k > 0 and isinstance(chain[k - 1], dict) else None
    right = chain[k + 1] if k + 1 < len(chain) and isinstance(chain[k + 1], dict) else None
    return left, right


def draw_row(cv, row, y0, y_e, y_u, slots, strap_x):
    pmos = row.well == "n"
    implant = "psdm" if pmos else "nsdm"
    tap_implant = "nsdm" if pmos else "psdm"
    drains = {}
    ties = {}
    gate_contacts = []

    # diffusion, gates, source and drain contacts
    chain_spans = {}
    for kind, xa, xb, element, k, chain in row.items:
        span = chain_spans.setdefault(id(chain), [xa, xb, 0.0])
        span[0], span[1] = min(span[0], xa), max(span[1], xb)
        if kind == "g":
            span[2] = max(span[2], element["w"])
            cv.rect("diff", xa, y0, xb, y0 + element["w"])
            if element["kind"] == "D":
                cv.rect("poly", xa, y0 - 0.67, xb, y0 + element["w"] + 0.13)
            else:
                cv.rect("poly", xa, y0 - 0.13, xb, y_e + 0.33)
            continue
        left, right = neighbours(chain, k)
        heights = [g["w"] for g in (left, right) if g]
        if kind == "t":
            wide, narrow = max(heights), min(heights)
            cv.rect("diff", xa, y0, xb, y0 + narrow)
            if left["w"] >= right["w"]:
                xc = xa + 0.165
            else:
                xc = xb - 0.165
            cv.rect("diff", xc - 0.165, y0, xc + 0.165, y0 + wide)
            rows = contact_rows(wide)
            for y in rows:
                cv.rect("licon", xc - 0.085, y0 + y, xc + 0.085, y0 + y + 0.17)
            cv.rect("li", xc - 0.085, y0 - 1.25, xc + 0.085, y0 + rows[-1] + 0.25)
            cv.rect("mcon", xc - 0.085, y0 - 1.19, xc + 0.085, y0 - 1.02)
            ties.setdefault(element, []).append(xc)
            continue
        if kind == "u":
            wide, narrow = max(heights), min(heights)
            cv.rect("diff", xa, y0, xb, y0 + narrow)
            if left["w"] > right["w"]:
                cv.rect("diff", xa, y0, xa + 0.25, y0 + wide)
            elif right["w"] > left["w"]:
                cv.rect("diff", xb - 0.25, y0, xb, y0 + wide)
            continue
        height = max(heights)
        if len(heights) == 2 and heights[0] != heights[1]:
            xc = xa + 0.165 if left["w"] > right["w"] else xb - 0.165
            cv.rect("diff", xa, y0, xb, y0 + min(heights))
            cv.rect("diff", xc - 0.165, y0, xc + 0.165, y0 + height)
        else:
            cv.rect("diff", xa, y0, xb, y0 + height)
            xc = (xa + xb) / 2
        rows = contact_rows(height)
        for y in rows:
            cv.rect("licon", xc - 0.085, y0 + y, xc + 0.085, y0 + y + 0.17)
        li_bottom = y0 + rows[0] - 0.08
        li_top = y0 + rows[-1] + 0.17 + 0.08
        if element == row.supply:
            cv.rect("li", xc - 0.085, y0 - 1.785 - TAP_DROP, xc + 0.085, li_top)
        else:
            cv.rect("li", xc - 0.085, li_bottom, xc + 0.085, y_u + 0.29)
            cv.rect("mcon", xc - 0.085, y_u + 0.06, xc + 0.085, y_u + 0.23)
            drains.setdefault(element, []).append(xc)
            if any(g and g["kind"] == "D" for g in (left, right)):
                gate_contacts.append(xc)

    # implants, bridged across the gaps between chains
    spans = sorted(chain_spans.values())
    for xa, xb, height in spans:
        cv.rect(implant, xa - 0.125, y0 - 0.125, xb + 0.125, y0 + height + 0.125)
    for (_, xb, h0), (xa, _, h1) in zip(spans, spans[1:]):
        cv.rect(implant, xb, y0 - 0.125, xa, y0 + min(h0, h1) + 0.125)

    # gate strip below, one contact under every drain between data gates
    d_gates = [(it[1], it[2]) for it in row.items if it[0] == "g" and it[3]["kind"] == "D"]
    if d_gates:
        xs = [x for pair in d_gates for x in pair] + [x - 0.2 for x in gate_contacts] + [x + 0.2 for x in gate_contacts]
        cv.rect("poly", min(xs), y0 - 0.67, max(xs), y0 - 0.34)
        cv.rect("npc", min(xs) - 0.1, y0 - 0.69, max(xs) + 0.1, y0 - 0.32)
        for xc in gate_contacts:
            cv.rect("licon", xc - 0.085, y0 - 0.59, xc + 0.085, y0 - 0.42)
            cv.rect("li", xc - 0.085, y0 - 0.68, xc + 0.085, y0 - 0.33)
            cv.rect("mcon", xc - 0.085, y0 - 0.59, xc + 0.085, y0 - 0.42)
        row.gate_line = (min(gate_contacts) - 0.145, max(gate_contacts) + 0.145)
        cv.rect("met1", row.gate_line[0], y0 - 0.65, row.gate_line[1], y0 - 0.36)

    # enable strips above, contacts taken up in li to the trim bus
    groups = []
    for kind, xa, xb, element, k, chain in row.items:
        if kind != "g" or element["kind"] != "E":
            continue
        xc = (xa + xb) / 2 + element["shift"]
        if groups and groups[-1][0] == element["bus"] and xa - groups[-1][2] < 0.5:
            groups[-1][2] = max(xb + 0.06, xc + 0.135)
            groups[-1][3].append(xc)
        else:
            groups.append([element["bus"], min(xa - 0.06, xc - 0.135), max(xb + 0.06, xc + 0.135), [xc]])
    for bus, xa, xb, contacts in groups:
        cv.rect("poly", xa, y_e, xb, y_e + 0.33)
        y_bus = slots[bus]
        for xc in contacts:
            cv.rect("licon", xc - 0.085, y_e + 0.08, xc + 0.085, y_e + 0.25)
            cv.rect("li", xc - 0.085, y_e, xc + 0.085, y_bus + 0.085)
            cv.rect("mcon", xc - 0.085, y_bus - 0.085, xc + 0.085, y_bus + 0.085)
            cv.rect("met1", xc - 0.16, y_bus - 0.16, xc + 0.16, y_bus + 0.16)
            via1(cv, xc, y_bus)
    if groups:
        cv.rect("npc", min(g[1] for g in groups) - 0.04, y_e - 0.02, max(g[2] for g in groups) + 0.04, y_e + 0.35)

    # drain lines
    row.drain_lines = {}
    for net, xs in drains.items():
        cv.rect("met1", min(xs) - 0.145, y_u, max(xs) + 0.145, y_u + 0.29)
        row.drain_lines[net] = (xs, y_u + 0.145)

    # shared nodes of the series pairs, joined under the row
    row.tie_lines = {}
    for net, xs in ties.items():
        cv.rect("met1", min(xs) - 0.145, y0 - 1.25, max(xs) + 0.145, y0 - 0.96)
        row.tie_lines[net] = (xs, y0 - 1.105)

    # supply tap
    tx0, tx1 = row.x0 - 0.2, row.x1 + 0.2
    cv.rect("tap", tx0, y0 - 1.905 - TAP_DROP, tx1, y0 - 1.495 - TAP_DROP)
    cv.rect(tap_implant, tx0 - 0.125, y0 - 2.03 - TAP_DROP, tx1 + 0.125, y0 - 1.37 - TAP_DROP)
    cv.rect("li", tx0 + 0.04, y0 - 1.785 - TAP_DROP, tx1 - 0.04, y0 - 1.615 - TAP_DROP)
    count = int((tx1 - tx0 - 0.24 - 0.17) / 0.5) + 1
    for k in range(count):
        x = tx0 + 0.12 + k * 0.5
        cv.rect("licon", x, y0 - 1.785 - TAP_DROP, x + 0.17, y0 - 1.615 - TAP_DROP)
        cv.rect("mcon", x, y0 - 1.785 - TAP_DROP, x + 0.17, y0 - 1.615 - TAP_DROP)
    cv.rect("met1", min(tx0, strap_x - 0.2), y0 - 1.95 - TAP_DROP, max(tx1, strap_x + 0.2), y0 - 1.45 - TAP_DROP)
    return row


def left_rows():
    def units(count, bit):
        return mirrored_units(count, 0.50, 0.15, 1.35, 0.15, f"UC{bit}", "PG", f"PUB{bit}", "VDD")

    def mixed(parts):
        chain = []
        for count, bit in parts:
            chain += units(count, bit)[:-1]
        return chain + ["VDD"]

    def half(bit):
        return [f"UC{bit}", gate(0.42, 0.15, "PG", "D"), None, gate(0.42, 0.15, "VDD", "E", f"PUB{bit}")]

    bit4 = [gate(1.35, 0.15, "VDD", "E", "PUB4"), None, gate(0.50, 0.15, "PG", "D"), "UC4"]
    fixed = ["VDD"] + [gate(3.12, 0.15, "PG", "D"), "UX", gate(3.12, 0.15, "PG", "D"), "VDD"] * 2
    trim0 = ["UX", gate(0.68, 0.15, "VDD", "E", "PUB0", -0.6), "UF2"]
    trim1 = ["UF2", gate(0.69, 0.15, "VDD", "E", "PUB1", -0.6), "UF1"]
    return [
        [(0.0, units(2, 6)), (0.5, fixed), (0.9, trim0), (0.9, trim1)],
        [(0.0, mixed([(4, 7), (1, 5)]))],
        [(0.0, half(3) + units(4, 8))],
        [(0.0, half(2) + units(4, 8) + bit4)],
    ]


def right_rows():
    def units(count, bit):
        return mirrored_units(count, 0.55, 0.20, 0.84, 0.15, f"DC{bit}", "NG", f"PD{bit}", "VSS")

    bit5 = [gate(0.84, 0.15, "VSS", "E", "PD5"), None, gate(0.55, 0.20, "NG", "D"), "DC5"]
    bit4 = ["DC4", gate(0.42, 0.20, "NG", "D"), None, gate(0.42, 0.15, "VSS", "E", "PD4"), "VSS"]
    bits23 = ["DC2", gate(0.42, 0.20, "NG", "D"), None, gate(0.42, 0.15, "VSS", "E", "PD2"), "VSS",
              gate(0.42, 0.15, "VSS", "E", "PD3"), None, gate(0.42, 0.20, "NG", "D"), "DC3"]
    fixed = ["VSS"] + [gate(2.015, 0.20, "NG", "D"), "DX", gate(2.015, 0.20, "NG", "D"), "VSS"] * 2
    trim0 = ["DX", gate(0.44, 0.15, "VSS", "E", "PD0", -0.6), "DF2"]
    trim1 = ["DF2", gate(0.44, 0.15, "VSS", "E", "PD1", -0.6), "DF1"]
    return [
        [(0.0, bit4), (0.5, fixed), (0.9, trim0), (0.9, trim1)],
        [(0.0, units(2, 7)[:-1] + units(1, 6) + bit5)],
        [(0.0, units(4, 8))],
        [(0.0, bits23)],
    ]


# every short finger in one set a side, hanging from the NU or ND line at the top
LEFT_SET = (
    [("UC8", [5.83] * 4), ("UC7", [5.83] * 2), ("UC6", [5.83]), ("UC5", [12.63])],
    (2.415, 3.255, 2.080, ["UF1", "UF2", "UX"]),
)
RIGHT_SET = (
    [("DC8", [6.01] * 4), ("DC7", [6.01] * 2), ("DC6", [6.01]), ("DC5", [13.00])],
    (4.162, 2.276, 1.395, ["DF1", "DF2", "DX"]),
)


class View:
    """A canvas seen with y mapped to base + sign * y."""

    def __init__(self, cv, base, sign):
        self.cv = cv
        self.base = base
        self.sign = sign

    def y(self, value):
        return self.base + self.sign * value

    def rect(self, layer, x0, y0, x1, y1):
        self.cv.rect(layer, x0, self.y(y0), x1, self.y(y1))

    def box(self, layer, xc, yc, half_x, half_y):
        self.rect(layer, xc - half_x, yc - half_y, xc + half_x, yc + half_y)


def finger_set(cv, x, plan, chain, nu_gap):
    """Fingers hanging from local y = 0 (their NU end), B ends below; returns targets and lowest y."""
    targets = {}
    lowest = 0.0
    x_first = x
    for net, lengths in plan:
        bottoms = []
        for length in lengths:
            bottoms.append((x + 0.175, high_po(cv, x, 0.0, 0.35, length)))
            cv.rect("met1", x + 0.05, -0.5, x + 0.3, nu_gap)
            x += FINGER_PITCH
        y_head = bottoms[0][1] + 1.0
        cv.rect("met1", bottoms[0][0] - 0.125, y_head - 0.25, bottoms[-1][0] + 0.125, y_head + 0.25)
        targets[net] = (bottoms[0][0], y_head, bottoms[-1][0])
        lowest = min(lowest, min(b for _, b in bottoms))
    if plan:
        high_po_implants(cv, x_first - 0.3, x - FINGER_PITCH + 0.65, lowest, 0.0)
        cv.rect("psdm", x_first - 0.41, 0.0, x - FINGER_PITCH + 0.76, nu_gap)
        cv.rect("npc", x_first - 0.395, 0.0, x - FINGER_PITCH + 0.745, nu_gap)
        x += 0.1
    if chain:
        fixed_l, trim1_l, trim0_l, nets = chain
        y_bot = high_po(cv, x, 0.0, 1.41, fixed_l)
        high_po_implants(cv, x - (0.3 if plan else 0.0), x + 1.41, y_bot, 0.0)
        cv.rect("psdm", x - (0.41 if plan else 0.11), 0.0, x + 1.52, nu_gap)
        cv.rect("npc", x - (0.395 if plan else 0.095), 0.0, x + 1.505, nu_gap)
        cv.rect("met1", x + 0.05, -0.5, x + 1.36, nu_gap)
        xg = x + 0.205
        y1_top = y_bot - 0.7
        heads1 = generic_po(cv, xg, y1_top - trim1_l - 2.46, 1.0, trim1_l)
        y0_top = y1_top - trim1_l - 2.46 - 0.4
        heads0 = generic_po(cv, xg, y0_top - trim0_l - 2.46, 1.0, trim0_l)
        cv.rect("met1", xg, heads1[1][1], xg + 1.0, y_bot + 1.0)
        cv.rect("met1", xg, heads0[1][1], xg + 1.0, heads1[0][3])
        x_right = x + 1.41
        uf1_y = (heads1[1][1] + heads1[1][3]) / 2
        uf2_y = (heads0[1][1] + heads1[0][3]) / 2
        cv.rect("met1", xg + 0.5, uf2_y - 0.2, x_right + 0.66, uf2_y + 0.2)
        cv.rect("met1", xg + 0.5, uf1_y - 0.2, x_right + 1.26, uf1_y + 0.2)
        targets[nets[0]] = (x_right + 1.1, uf1_y, x_right + 1.1)
        targets[nets[1]] = (x_right + 0.5, uf2_y, x_right + 0.5)
        targets[nets[2]] = (xg + 0.5, (heads0[0][1] + heads0[0][3]) / 2, xg + 0.5)
        lowest = min(lowest, heads0[0][1] - 0.2)
        x = x_right + 1.26
    return targets, lowest, x


def row_frame(pair):
    buses = [b for r in pair for b in r.buses()]
    we = max(w for r in pair for w in r.widths("E"))
    wd = max(w for r in pair for w in r.widths("D"))
    rise = max(we + 0.25, wd + 0.34)
    y_u = rise + 0.58
    slots = {bus: y_u + 0.65 + BUS_SLOT * k for k, bus in enumerate(buses)}
    top = y_u + 0.65 + BUS_SLOT * (len(buses) - 1) + 0.16
    return rise, y_u, slots, top


class Segment:
    def __init__(self):
        self.cv = Canvas()
        self.pins = {}
        self.used_met3 = []
        self.build()

    def free_x(self, candidates, net, y_lo, y_hi):
        y_lo, y_hi = min(y_lo, y_hi), max(y_lo, y_hi)
        for x in candidates:
            if all(abs(x - used) >= 0.65 or owner == net or y_hi + 0.6 < lo or y_lo - 0.6 > hi
                   for used, owner, lo, hi in self.used_met3):
                self.used_met3.append((x, net, y_lo, y_hi))
                return x
        raise ValueError(f"no free met3 track for {net}")

    def build(self):
        cv = self.cv
        left = [Row(LEFT_ROW_X, chains, "VDD", "PG", "n") for chains in left_rows()]
        right = [Row(RIGHT_ROW_X, chains, "VSS", "NG", "p") for chains in right_rows()]
        assert max(r.x1 for r in left) < VDD_STRAP_X - 0.5
        assert max(r.x1 for r in right) < RIGHT_LONG_X[0] - 1.3

        targets = {}
        self.long_fingers(targets)
        self.top_band()

        # finger sets under the NU and ND lines
        x_sets = {"left": LEFT_ROW_X + 0.65, "right": RIGHT_ROW_X + 0.6}
        top_set = View(cv, TOP_FINGER, 1)
        band_bottom = TOP_FINGER
        for side, (plan, chain) in (("left", LEFT_SET), ("right", RIGHT_SET)):
            found, low, x_end = finger_set(top_set, x_sets[side], plan, chain, NU_Y - TOP_FINGER)
            for net, (x_lo, y, x_hi) in found.items():
                targets[net] = (x_lo, top_set.y(y), x_hi)
            band_bottom = min(band_bottom, top_set.y(low))
            if side == "left":
                cv.rect("met1", LEFT_LONG_X[0] - 0.2, NU_Y - 0.25, x_end + 0.2, NU_Y + 0.25)
            else:
                cv.rect("met1", x_sets[side] - 0.3, NU_Y - 0.25, RIGHT_LONG_X[-1] + 0.2, NU_Y + 0.25)

        # one met2 jog a net: just under its head for a finger of the set, below those for a
        # long finger switched from the upper pair, under the rows for one from the lower pair
        first_row = {}
        for side in (left, right):
            for index, r in enumerate(side):
                for net in r.drains():
                    first_row.setdefault(net, index)
        self.jogs = {}
        self.low_nets = sorted(net for net in first_row if targets[net][1] < band_bottom and first_row[net] >= 2)
        for prefix in ("U", "D"):
            high_nets = sorted((net for net in first_row if net[0] == prefix and net not in self.low_nets),
                               key=lambda net: -targets[net][1])
            y = None
            for net in high_nets:
                head = targets[net][1] - 0.6
                if head < band_bottom:
                    head = y - BUS_SLOT
                y = head if y is None else min(head, y - BUS_SLOT)
                self.jogs[net] = y
        lowest_jog = min(self.jogs.values())

        # two pairs of rows under the jogs, each pair mirrored about its taps
        placed = []
        edge = min(band_bottom - 0.8, lowest_jog - 0.6)
        for upper, lower in ((0, 1), (2, 3)):
            frame_upper = row_frame([left[upper], right[upper]])
            y0_upper = edge - frame_upper[3]
            y0_lower = y0_upper - 4.45 - 2 * TAP_DROP
            frame_lower = row_frame([left[lower], right[lower]])
            placed.append((upper, View(cv, y0_upper, 1), frame_upper))
            placed.append((lower, View(cv, y0_lower, -1), frame_lower))
            edge = y0_lower - frame_lower[3] - 1.0
        stack_bottom = edge + 1.0
        for prefix in ("U", "D"):
            y = stack_bottom
            for net in (n for n in self.low_nets if n[0] == prefix):
                y -= BUS_SLOT
                self.jogs[net] = y
        stack_bottom = min(self.jogs.values()) - 0.4

        # rows
        bus_strips = {}
        for index, view_row, frame in placed:
            rise, y_u, slots, top = frame
            for r in (left[index], right[index]):
                strap = VDD_STRAP_X if r.well == "n" else VSS_STRAP_X
                draw_row(view_row, r, 0.0, rise, y_u, slots, strap)
                r.view = view_row
                r.index = index
            for bus, y in slots.items():
                y = view_row.y(y)
                cv.rect("met2", 0, y - 0.15, WIDTH, y + 0.15)
                bus_strips.setdefault(bus, []).append(y)

        joiner_x = [(VDD_STRAP_X + VSS_STRAP_X) / 2]
        for bus, ys in bus_strips.items():
            if len(ys) > 1:
                x = joiner_x.pop(0)
                for y in ys:
                    via2(cv, x, y)
                cv.rect("met3", x - 0.17, min(ys) - 0.2, x + 0.17, max(ys) + 0.2)
            self.pins[bus] = ("met2", (0.0, min(ys) - 0.15, WIDTH, min(ys) + 0.15))

        # rails under the stack, tied to every row tap by a strap
        rail_top = stack_bottom - 1.0
        vdd_rail = (rail_top - 1.6, rail_top)
        vss_rail = (rail_top - 3.5, rail_top - 1.9)
        for name, (ya, yb), strap, side in (("VDD", vdd_rail, VDD_STRAP_X, left), ("VSS", vss_rail, VSS_STRAP_X, right)):
            cv.rect("met2", 0, ya, WIDTH, yb)
            self.pins[name] = ("met2", (0.0, ya, WIDTH, yb))
            top_tap = max(max(r.view.y(-1.45 - TAP_DROP), r.view.y(-1.95 - TAP_DROP)) for r in side)
            cv.rect("met1", strap - 0.2, ya, strap + 0.2, top_tap)
            for k in range(4):
                via1(cv, strap, ya + 0.3 + k * 0.35)
        for upper, lower in ((left[0], left[1]), (left[2], left[3])):
            top_w = max(upper.widths("D") + upper.widths("E"))
            low_w = max(lower.widths("D") + lower.widths("E"))
            cv.rect("nwell", LEFT_ROW_X - 0.7, lower.view.y(low_w + 0.45),
                    max(upper.x1, lower.x1) + 0.5, upper.view.y(top_w + 0.45))

        # data gates from the bottom pins
        for name, side in (("PG", left), ("NG", right)):
            lo, hi = side[-1].gate_line
            y_top = max(r.view.y(-0.505) for r in side)
            x = self.free_x([lo + 0.3 + 0.05 * k for k in range(200)], name, 0.0, y_top)
            for r in side:
                gl = r.gate_line
                cv.rect("met1", min(gl[0], x - 0.2), r.view.y(-0.65), max(gl[1], x + 0.2), r.view.y(-0.36))
                stack_to_met3(cv, x, r.view.y(-0.505))
            cv.rect("met3", x - 0.4, 0, x + 0.4, 2.0)
            cv.rect("met3", x - 0.17, 0, x + 0.17, y_top + 0.2)
            self.pins[name] = ("met3", (x - 0.4, 0.0, x + 0.4, 2.0))

        # a net drawn in two rows is tied through met3: middle nodes and finger-end drains
        for side in (left, right):
            for kind in ("tie_lines", "drain_lines"):
                for a in range(len(side)):
                    for b in range(a + 1, len(side)):
                        upper, lower = side[a], side[b]
                        for net in sorted(set(getattr(upper, kind)) & set(getattr(lower, kind))):
                            self.link(kind, net, upper, lower)

        # drains to their fingers from the highest row that has them: met3 to the net's jog,
        # met2 across, met1 to the head
        routed = set()
        for side in (left, right):
            for r in side:
                for net in sorted(r.drain_lines, key=lambda n: min(r.drain_lines[n][0])):
                    if net in routed:
                        continue
                    routed.add(net)
                    xs, y_local = r.drain_lines[net]
                    y_line = r.view.y(y_local)
                    y_j = self.jogs[net]
                    x_lo, y_t, x_hi = targets[net]
                    x_s = self.source_x(r, net, y_line, y_j)
                    x_t = min(max(x_s, x_lo), x_hi)
                    cv.rect("met3", x_s - 0.17, min(y_line, y_j) - 0.2, x_s + 0.17, max(y_line, y_j) + 0.2)
                    via2(cv, x_s, y_j)
                    cv.rect("met2", min(x_s, x_t) - 0.2, y_j - 0.2, max(x_s, x_t) + 0.2, y_j + 0.2)
                    via1(cv, x_t, y_j)
                    cv.rect("met1", x_t - 0.16, min(y_j, y_t) - 0.2, x_t + 0.16, max(y_j, y_t) + 0.2)

    def clear_span(self, lines, net, xs, x):
        if min(abs(x - VDD_STRAP_X), abs(x - VSS_STRAP_X)) < 0.6:
            return False
        lo, hi = min(xs + [x]) - 0.145, max(xs + [x]) + 0.145
        for other, (oxs, _) in lines.items():
            if other != net and not (hi + 0.15 <= min(oxs) - 0.145 or lo - 0.15 >= max(oxs) + 0.145):
                return False
        return True

    def source_x(self, r, net, y_line, y_far):
        xs, y_local = r.drain_lines[net]
        candidates = sorted({round(x + 0.05 * k, 3) for x in xs for k in range(-80, 81)},
                            key=lambda c: min(abs(c - x) for x in xs))
        earlier = [x for x, owner, _, _ in self.used_met3 if owner == net]
        x_s = self.free_x([c for c in earlier + candidates if self.clear_span(r.drain_lines, net, xs, c)],
                          net, y_line, y_far)
        self.cv.rect("met1", min(xs + [x_s]) - 0.145, y_line - 0.145, max(xs + [x_s]) + 0.145, y_line + 0.145)
        stack_to_met3(self.cv, x_s, y_line)
        return x_s

    def link(self, kind, net, upper, lower):
        cv = self.cv
        spans = [(r, getattr(r, kind)[net]) for r in (upper, lower)]
        xs_all = spans[0][1][0] + spans[1][1][0]
        candidates = sorted({round(x + 0.05 * k, 3) for x in xs_all for k in range(-20, 21)},
                            key=lambda c: min(abs(c - x) for x in xs_all))
        ys = [r.view.y(y) for r, (_, y) in spans]
        usable = [c for c in candidates
                  if all(self.clear_span(getattr(r, kind), net, xs, c) for r, (xs, _) in spans)]
        x = self.free_x(usable, net, min(ys), max(ys))
        for (r, (xs, _)), y in zip(spans, ys):
            cv.rect("met1", min(xs + [x]) - 0.145, y - 0.145, max(xs + [x]) + 0.145, y + 0.145)
            stack_to_met3(cv, x, y)
        cv.rect("met3", x - 0.17, min(ys), x + 0.17, max(ys))

    def long_fingers(self, targets):
        cv = self.cv
        for xs, plan in ((LEFT_LONG_X, [("UC2", 123.09), ("UC3", 59.97), ("UC4", 26.24)]),
                         (RIGHT_LONG_X[::-1], [("DC2", 137.57), ("DC3", 66.91), ("DC4", 29.95)])):
            for xc, (net, length) in zip(xs, plan):
                y_bot = high_po(cv, xc - 0.175, TOP_FINGER, 0.35, length)
                high_po_implants(cv, xc - 0.435, xc + 0.435, y_bot, TOP_FINGER)
                cv.rect("met1", xc - 0.125, TOP_FINGER - 0.5, xc + 0.125, NU_Y)
                targets[net] = (xc, y_bot + 1.0, xc)

    def top_band(self):
        cv = self.cv
        mid = (VDD_STRAP_X + VSS_STRAP_X) / 2
        length = 5.235
        total = length + 2.46
        y_res = HEIGHT - 2.4
        up = generic_po(cv, mid - 0.35 - total, y_res, 1.5, length, horizontal=True)
        down = generic_po(cv, mid + 0.35, y_res, 1.5, length, horizontal=True)
        pad_heads = (up[1], down[0])
        for x0, y0, x1, y1 in pad_heads:
            for kx in range(2):
                for ky in range(2):
                    x = x0 + 0.3 + kx * 0.5
                    y = y0 + 0.4 + ky * 0.6
                    via1(cv, x, y)
                    via2(cv, x, y)
            cv.rect("met2", x0, y0, x1, y1)
        pad = (mid - 2.2, HEIGHT - 2.0, mid + 2.2, HEIGHT)
        cv.rect("met3", pad[0], min(h[1] for h in pad_heads) - 0.1, pad[2], HEIGHT)
        self.pins["PAD"] = ("met3", pad)
        for x0, y0, x1, y1 in (up[0], down[1]):
            cv.rect("met1", x0, NU_Y - 0.25, x1, y1)


def _plan():
    segment = Segment()
    return segment


_SEGMENT = _plan()
PINS = {
    name: (LAYERS[layer][0], LAYERS[layer][1], tuple(snap(v) for v in box))
    for name, (layer, box) in _SEGMENT.pins.items()
}


def draw(library):
    cell = gdstk.Cell("seg_out")
    for layer, (x0, y0, x1, y1) in _SEGMENT.cv.shapes:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    for name, (number, datatype, (x0, y0, x1, y1)) in PINS.items():
        text_layer = {68: "met1", 69: "met2", 70: "met3"}[number]
        label_number, label_type = LABEL_TYPE[text_layer]
        cell.add(gdstk.Label(name, ((x0 + x1) / 2 if number != 69 else x0 + 0.3, (y0 + y1) / 2),
                             layer=label_number, texttype=label_type))
    library.add(cell)
    return cell

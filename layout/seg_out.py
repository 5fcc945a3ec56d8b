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


# sizes of spice/seg_out.spice
# coarse: finger length of each bit; switch: (w, l, fingers) of the one switch at the rail;
# pass: fingers of 0.42 um in each device of the gate's transmission gate
UP = {
    "fixed": (1.41, 4.135),
    "switch": (15.5, 0.15, 4),
    "rail": (2.0, 3.864),
    "fine": [(1.41, 2.58), (1.41, 0.69), (2.85, 0.653), (5.73, 0.636)],
    "fine_enable": (3.571, 0.15),
    "coarse": {4: 58.591, 5: 28.812, 6: 13.922, 7: 6.478, 8: 2.755},
    "coarse_switch": (0.42, 0.15, {4: 1, 5: 2, 6: 4, 7: 8, 8: 16}),
    "pass": {4: 1, 5: 1, 6: 1, 7: 2, 8: 4},
}
DOWN = {
    "fixed": (1.41, 4.265),
    "switch": (9.0, 0.20, 4),
    "rail": (2.0, 7.598),
    "fine": [(0.35, 4.99), (0.35, 2.01), (0.35, 0.518), (1.41, 2.002)],
    "fine_enable": (0.442, 0.15),
    "coarse": {4: 64.98, 5: 30.659, 6: 14.846, 7: 6.939, 8: 2.986},
    "coarse_switch": (0.42, 0.20, {4: 1, 5: 1, 6: 2, 7: 4, 8: 8}),
    "pass": {4: 1, 5: 1, 6: 1, 7: 1, 8: 2},
}
GATE_W, GATE_L = 0.42, 0.15
FINE_PAIRS = (1, 2, 4, 8)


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


# res_high_po finger with the kit's standard heads, x0 at its left poly edge
# The heads take 0.19 x 2.0 um licon slots at a 0.71 um pitch, as the kit's cells draw them.
def high_po(cv, x0, y_top, width, length):
    y_bot = y_top - length - 4.16
    cv.rect("poly", x0, y_bot, x0 + width, y_top)
    cv.rect("polyres", x0, y_bot + 2.08, x0 + width, y_top - 2.08)
    count = max(1, int((width + 0.01) / 0.71))
    first = (width - 0.19 * count - 0.52 * (count - 1)) / 2
    slots = [first + 0.71 * k for k in range(count)]
    count = int((width - 0.33) / 0.36 + 1e-9) + 1
    first = (width - 0.17 - 0.36 * (count - 1)) / 2
    columns = [first + 0.36 * k for k in range(count)]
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
    # licon 0.17 at 0.34 um and 0.05 um of poly beside, so 3, 4 and 6 a row at 1, 1.5 and 2 um
    columns = int((width - 0.1 + 0.17) / 0.34 + 1e-9)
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
                    width = 0.33 if len({g["w"] for g in (left, right) if g}) == 1 else 0.43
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
            if right is None or (left is not None and left["w"] >= right["w"]):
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
        # npc 0.1 um round every poly contact (licon.15) and 0.04 um past the strips' ends
        contacts = [xc for g in groups for xc in g[3]]
        lo = min(min(g[1] for g in groups) - 0.04, min(contacts) - 0.085 - 0.1)
        hi = max(max(g[2] for g in groups) + 0.04, max(contacts) + 0.085 + 0.1)
        cv.rect("npc", lo, y_e - 0.02, hi, y_e + 0.35)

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




# floorplan
FINGER_PITCH = 0.85
LINE_GAP = 0.45
TOP_ROOM = 3.45
PAD_HALF = 1.0
BUS_SLOT = 0.6
# The row taps are kept 0.5 um clear of the middle-node lines under the rows, because that
# coupling to the supply shows on the pad.
TAP_DROP = 0.3
ROW_FOOT = 2.45
FINE_GAP = 0.6
TRACK = 0.65

# supply straps and gate spine at each side edge, distance from the edge
OUTER_STRAP = 0.7
INNER_STRAP = 1.45
SPINE = 2.4
UNIT_EDGE = 3.0
FINE_EDGE = 3.2

# coarse unit: switch, then the gate block beyond it, away from the fingers
CONTACT = 0.33
SWITCH_GAP = 0.7
RAIL_CONTACT = 0.55
LINE_V = 0.815
GATE_V = -0.505
OTHER_ROW = 1.44
PAD_V = 0.93
FAR_TAP = OTHER_ROW + 1.075
NEAR_TAP = -2.0
# Unit 8 of the pull-up takes its 16 fingers in two rows, the second mirrored about the drain
# line, so that the unit is no wider than the pull-down's.
MIRROR_AXIS = 2 * LINE_V
# Keep 1.3 um from a switch to a finger strip on the pull-down, where the switch's tap implant
# must stay 0.38 um from the strip's psdm, and 1.34 um on the pull-up, where the switch's nwell
# reaches 0.4 um past its diffusion. Strips beside a fixed finger keep 0.84 um of rpm apart.
FIXED_APART = 2.69
STRIP_CLEAR = {"n": 1.335, "p": 1.3}


def implants(cv, x0, x1, y_bot, y_top):
    """rpm, psdm and npc over res_high_po poly from x0 to x1."""
    high_po_implants(cv, x0 - 0.26, x1 + 0.26, y_bot, y_top)


# The fine enables sit beside their drains, so their strip runs above the drain lines and the
# fingers reach those lines on met3 past the bus contacts.
def fine_frame(rows):
    buses = [b for r in rows for b in r.buses()]
    y_u = max(w for r in rows for w in r.widths("E") + r.widths("D")) + 0.2
    rise = y_u + 0.54
    slots = {bus: rise + 0.43 + BUS_SLOT * k for k, bus in enumerate(buses)}
    return rise, y_u, slots, rise + 0.43 + BUS_SLOT * (len(buses) - 1) + 0.16


def switch_frame(row):
    wd = max(row.widths("D"))
    return wd + 0.34, wd + 0.25, {}, wd + 0.54


def side_names(side):
    return ("U", "PG", "PUB", "VDD") if side is UP else ("D", "NG", "PD", "VSS")


def fine_chain(side, bit, count):
    prefix, _, bus, supply = side_names(side)
    drain = f"{prefix}T{bit}"
    if count == 1:
        return [supply, gate(*side["fine_enable"], supply, "E", f"{bus}{bit}"), drain]
    chain = [supply]
    for _ in range(count // 2):
        chain += [gate(*side["fine_enable"], supply, "E", f"{bus}{bit}"), drain,
                  gate(*side["fine_enable"], supply, "E", f"{bus}{bit}"), supply]
    return chain


def switch_chain(side):
    prefix, gate_net, _, _ = side_names(side)
    width, length, fingers = side["switch"]
    tie = ("tie", f"{prefix}X")
    chain = [tie]
    for k in range(fingers):
        chain += [gate(width / fingers, length, gate_net, "D"), f"{prefix}F" if k % 2 == 0 else tie]
    return chain


def chain_width(chain):
    return Row(0.0, [(0.0, chain)], "VDD", "PG", "n").x1


def drains_of(row, net):
    return row.drain_lines[net][0]


class Local:
    """A unit's own frame: u runs from the unit's finger end outward to the side edge, v up
    from the switch diffusion. mirror flips v about an axis."""

    def __init__(self, cv, x_in, sign, y0, mirror=None):
        self.cv, self.x_in, self.sign, self.y0, self.mirror = cv, x_in, sign, y0, mirror

    def x(self, u):
        return self.x_in + self.sign * u

    def y(self, v):
        return self.y0 + (self.mirror - v if self.mirror is not None else v)

    def rect(self, layer, u0, v0, u1, v1):
        self.cv.rect(layer, self.x(u0), self.y(v0), self.x(u1), self.y(v1))


def switch_columns(count, length):
    """Contacts (kind, centre) and gate starts from the inner end; one finger has its drain innermost."""
    kinds = ["D", "S"] if count == 1 else ["S" if k % 2 == 0 else "D" for k in range(count + 1)]
    contacts, gates, u = [], [], 0.0
    for k, kind in enumerate(kinds):
        contacts.append((kind, u + CONTACT / 2))
        u += CONTACT
        if k < len(kinds) - 1:
            gates.append(u)
            u += length
    return contacts, gates, u


def switch_width(count, length):
    return switch_columns(count, length)[2]


def draw_switch(t, count, width, length, pmos):
    """Coarse switch: drains up to the drain line, sources down to the tap, gates joined below."""
    contacts, gates, total = switch_columns(count, length)
    t.rect("diff", 0, 0, total, width)
    t.rect("psdm" if pmos else "nsdm", -0.125, -0.125, total + 0.125, width + 0.125)
    for ug in gates:
        t.rect("poly", ug, -0.67, ug + length, width + 0.13)
    drains = [uc for kind, uc in contacts if kind == "D"]
    lo = min(gates[0], min(drains) - 0.2)
    hi = max(gates[-1] + length, max(drains) + 0.2)
    t.rect("poly", lo, -0.67, hi, -0.34)
    t.rect("npc", lo - 0.1, -0.69, hi + 0.1, -0.32)
    rows = contact_rows(width)
    for kind, uc in contacts:
        for v in rows:
            t.rect("licon", uc - 0.085, v, uc + 0.085, v + 0.17)
        if kind == "D":
            t.rect("li", uc - 0.085, rows[0] - 0.08, uc + 0.085, LINE_V + 0.145)
            t.rect("mcon", uc - 0.085, LINE_V - 0.085, uc + 0.085, LINE_V + 0.085)
            t.rect("licon", uc - 0.085, -0.59, uc + 0.085, -0.42)
            t.rect("li", uc - 0.085, -0.68, uc + 0.085, -0.33)
            t.rect("mcon", uc - 0.085, -0.59, uc + 0.085, -0.42)
        else:
            t.rect("li", uc - 0.085, NEAR_TAP - 0.085, uc + 0.085, rows[-1] + 0.25)
    t.rect("met1", min(drains) - 0.145, LINE_V - 0.145, max(drains) + 0.145, LINE_V + 0.145)
    t.rect("met1", min(drains) - 0.145, GATE_V - 0.145, max(drains) + 0.145, GATE_V + 0.145)
    return drains


def draw_tap(t, u0, u1, vc, implant):
    t.rect("tap", u0, vc - 0.205, u1, vc + 0.205)
    t.rect(implant, u0 - 0.125, vc - 0.33, u1 + 0.125, vc + 0.33)
    lo, hi = min(u0, u1), max(u0, u1)
    t.rect("li", lo + 0.04, vc - 0.085, hi - 0.04, vc + 0.085)
    for k in range(int((hi - lo - 0.24 - 0.17) / 0.5) + 1):
        u = lo + 0.12 + k * 0.5
        t.rect("licon", u, vc - 0.085, u + 0.17, vc + 0.085)
        t.rect("mcon", u, vc - 0.085, u + 0.17, vc + 0.085)
    t.rect("met1", u0, vc - 0.25, u1, vc + 0.25)


def block_width(fingers):
    return block_columns(fingers)[2]


def block_columns(fingers):
    """Contacts (net role, b centre) and gates (net role, b start) from the block's outer end."""
    contacts = [("N", CONTACT / 2), ("RAIL", CONTACT + GATE_L + RAIL_CONTACT / 2)]
    gates = [("BUS", CONTACT), ("N", CONTACT + GATE_L + RAIL_CONTACT)]
    b = CONTACT + 2 * GATE_L + RAIL_CONTACT
    contacts.append(("G", b + CONTACT / 2))
    b += CONTACT
    for k in range(fingers):
        gates.append(("PASS", b))
        b += GATE_L
        contacts.append(("GATE" if k % 2 == 0 else "G", b + CONTACT / 2))
        b += CONTACT
    return contacts, gates, b


def draw_block(t, u_outer, fingers, pmos_near):
    """Enable inverter, transmission gate and keeper of one coarse bit.

    The near row (the keeper's type) holds the inverter half, the keeper and the gate-side pass
    device, the far row the other inverter half and the enable-side pass device. b runs inward
    from the block's outer end."""
    contacts, gates, total = block_columns(fingers)
    far = OTHER_ROW

    def rect(layer, b0, v0, b1, v1):
        t.rect(layer, u_outer - b0, v0, u_outer - b1, v1)

    rail_end = CONTACT + GATE_L + RAIL_CONTACT
    near_implant, far_implant = ("psdm", "nsdm") if pmos_near else ("nsdm", "psdm")

    # diffusion: the far row breaks under the keeper
    rect("diff", 0, 0, total, GATE_W)
    rect("diff", 0, far, rail_end - 0.11, far + GATE_W)
    rect("diff", rail_end + 0.17, far, total, far + GATE_W)
    rect(near_implant, -0.125, -0.125, total + 0.125, GATE_W + 0.125)
    rect(far_implant, -0.125, far - 0.125, total + 0.125, far + GATE_W + 0.125)

    # gates
    last = gates[-1][1] + GATE_L
    for role, b in gates:
        if role == "BUS":
            rect("poly", b, -0.67, b + GATE_L, far + GATE_W + 0.13)
        elif role == "N":
            rect("poly", b, -0.13, b + GATE_L, PAD_V + 0.135)
        else:
            rect("poly", b, -0.67, b + GATE_L, GATE_W + 0.13)
            rect("poly", b, PAD_V - 0.135, b + GATE_L, far + GATE_W + 0.13)
    rect("poly", 0, -0.67, last, -0.34)
    rect("npc", -0.1, -0.69, last + 0.1, -0.32)
    rect("licon", 0.08, -0.59, 0.25, -0.42)
    pad = rail_end - 0.3
    rect("poly", pad, PAD_V - 0.135, last, PAD_V + 0.135)
    rect("licon", rail_end - 0.22, PAD_V - 0.085, rail_end - 0.05, PAD_V + 0.085)
    rect("npc", rail_end - 0.32, PAD_V - 0.185, rail_end + 0.05, PAD_V + 0.185)

    # contacts of both rows
    rows = contact_rows(GATE_W)
    ends = {}
    for role, bc in contacts:
        for v in rows:
            rect("licon", bc - 0.085, v, bc + 0.085, v + 0.17)
            rect("licon", bc - 0.085, far + v, bc + 0.085, far + v + 0.17)
        low, high = rows[0] - 0.08, far + rows[-1] + 0.25
        if role == "RAIL":
            rect("li", bc - 0.085, NEAR_TAP - 0.085, bc + 0.085, rows[-1] + 0.25)
            rect("li", bc - 0.085, far + rows[0] - 0.08, bc + 0.085, FAR_TAP + 0.085)
            continue
        if role == "G":
            low = GATE_V - 0.175
            rect("mcon", bc - 0.085, GATE_V - 0.085, bc + 0.085, GATE_V + 0.085)
        if role == "GATE":
            rect("mcon", bc - 0.085, PAD_V - 0.085, bc + 0.085, PAD_V + 0.085)
        rect("li", bc - 0.085, low, bc + 0.085, high)
        ends.setdefault(role, []).append(bc)

    # inverter output to the keeper and pass gates
    rect("li", 0.08, PAD_V - 0.165, rail_end - 0.05, PAD_V + 0.165)

    # gate line toward the switch, and the gate-side line out to the spine
    rect("met1", min(ends["G"]) - 0.145, GATE_V - 0.145, total, GATE_V + 0.145)
    return {"gate_end": max(ends["GATE"]) + 0.145, "total": total}


def unit_width(side, bit):
    width, length, counts = side["coarse_switch"]
    rows = 2 if counts[bit] > 8 else 1
    return switch_width(counts[bit] // rows, length) + SWITCH_GAP + block_width(side["pass"][bit])


def draw_unit(cv, side, bit, x_in, sign, y0, straps):
    """Coarse bit: switch at the finger end, gate block beyond it; returns its extent and nets.

    straps holds the x of the near supply (met3), the far supply (met1) and the gate spine."""
    width, length, counts = side["coarse_switch"]
    pmos = side is UP
    rows = 2 if counts[bit] > 8 else 1
    per_row = counts[bit] // rows
    switch = switch_width(per_row, length)
    u_block = switch + SWITCH_GAP
    fingers = side["pass"][bit]
    u_outer = u_block + block_width(fingers)
    t = Local(cv, x_in, sign, y0)
    near_implant, far_implant = ("nsdm", "psdm") if pmos else ("psdm", "nsdm")

    drains = draw_switch(t, per_row, width, length, pmos)
    block = draw_block(t, u_outer, fingers, pmos)
    draw_tap(t, -0.2, u_outer + 0.2, NEAR_TAP, near_implant)
    draw_tap(t, u_block, u_outer + 0.2, FAR_TAP, far_implant)
    t.rect("met1", min(drains) - 0.145, GATE_V - 0.145, u_block + 0.1, GATE_V + 0.145)
    near_taps = [t.y(NEAR_TAP)]
    top = FAR_TAP + 0.25
    if rows == 2:
        mirrored = Local(cv, x_in, sign, y0, MIRROR_AXIS)
        draw_switch(mirrored, per_row, width, length, pmos)
        draw_tap(mirrored, -0.2, switch, NEAR_TAP, near_implant)
        mirrored.rect("met1", switch, NEAR_TAP - 0.25, u_outer + 0.2, NEAR_TAP + 0.25)
        near_taps.append(mirrored.y(NEAR_TAP))
        # both gate lines meet in the gap beside the block
        u_join = switch + 0.35
        mirrored.rect("met1", min(drains) - 0.145, GATE_V - 0.145, u_join + 0.145, GATE_V + 0.145)
        t.rect("met1", u_join - 0.145, GATE_V - 0.145, u_join + 0.145, MIRROR_AXIS - GATE_V + 0.145)
        top = MIRROR_AXIS - NEAR_TAP + 0.45

    # wells
    if pmos:
        t.rect("nwell", -0.4, NEAR_TAP - 0.45, u_outer + 0.4, 0.8)
        if rows == 2:
            t.rect("nwell", -0.4, 0.8, switch + 0.25, MIRROR_AXIS - NEAR_TAP + 0.45)
    else:
        t.rect("nwell", u_block - 0.4, 1.0, u_outer + 0.4, FAR_TAP + 0.435)

    # supplies out to the straps at the edge, the gate-side line out to the spine
    near_x, far_x, spine_x = straps
    edge = t.x(u_outer + 0.2)
    for y in near_taps:
        cv.rect("met1", edge, y - 0.25, near_x, y + 0.25)
        stack_to_met3(cv, near_x, y)
    y = t.y(FAR_TAP)
    cv.rect("met1", edge, y - 0.25, far_x - sign * 0.2, y + 0.25)
    gate_y = t.y(PAD_V)
    cv.rect("met1", t.x(u_outer - block["gate_end"]), gate_y - 0.145, spine_x, gate_y + 0.145)
    stack_to_met3(cv, spine_x, gate_y)
    return {"drains": [t.x(u) for u in drains], "line_y": t.y(LINE_V), "bottom": t.y(NEAR_TAP - 0.45),
            "top": t.y(top), "outer": t.x(u_outer), "gate_y": gate_y,
            "near": near_taps, "far": [t.y(FAR_TAP)], "bus_x": t.x(u_outer - CONTACT / 2), "y0": y0,
            "inner": t.x(-0.2)}


class Segment:
    def __init__(self):
        self.cv = Canvas()
        self.pins = {}
        self.used_met3 = []
        self.build()

    def free_x(self, candidates, net, y_lo, y_hi):
        y_lo, y_hi = min(y_lo, y_hi), max(y_lo, y_hi)
        for x in candidates:
            if all(abs(x - used) >= TRACK or owner == net or y_hi + 0.6 < lo or y_lo - 0.6 > hi
                   for used, owner, lo, hi in self.used_met3):
                self.used_met3.append((x, net, y_lo, y_hi))
                return x
        raise ValueError(f"no free met3 track for {net}")

    def drop(self, net, x, y_from, y_to):
        """met3 from one met1 point to another, with a stack at each end."""
        self.free_x([x], net, y_from, y_to)
        stack_to_met3(self.cv, x, y_from)
        stack_to_met3(self.cv, x, y_to)
        self.cv.rect("met3", x - 0.17, min(y_from, y_to) - 0.2, x + 0.17, max(y_from, y_to) + 0.2)

    def draw_row(self, row, y0, frame, strap_x):
        rise, y_u, slots, _ = frame
        view = View(self.cv, y0, 1)
        draw_row(view, row, 0.0, rise, y_u, slots, strap_x)
        row.view = view
        row.y0 = y0
        if row.well == "n":
            top = max(row.widths("D") + row.widths("E"))
            self.cv.rect("nwell", row.x0 - 0.7, y0 - ROW_FOOT, row.x1 + 0.5, y0 + top + 0.45)
        for bus, y in slots.items():
            self.bus(bus, y0 + y)

    def bus(self, name, y):
        if name not in self.pins:
            self.cv.rect("met2", 0, y - 0.15, self.width, y + 0.15)
            self.pins[name] = ("met2", (0.0, y - 0.15, self.width, y + 0.15))

    def line_y(self, row, net):
        return row.view.y(row.drain_lines[net][1])

    def finger(self, x0, w, length, top=0.0, line=LINE_GAP):
        bottom = high_po(self.cv, x0, top, w, length)
        self.cv.rect("met1", x0 + 0.05, top - 0.5, x0 + w - 0.05, line)
        implants(self.cv, x0, x0 + w, bottom, top)
        return bottom

    def build(self):
        cv = self.cv
        sides = {"U": {"sign": -1}, "D": {"sign": 1}}

        # columns across the cell: units, finger strips about the middle, units
        up_switch = Row(0.0, [(0.0, switch_chain(UP))], "VDD", "PG", "n")
        down_switch = Row(0.0, [(0.0, switch_chain(DOWN))], "VSS", "NG", "p")
        up_fixed, down_fixed = up_switch.x1, down_switch.x1
        strip = 0.175 + 0.46
        x_in_up = UNIT_EDGE + max(unit_width(UP, bit) for bit in (5, 6, 7, 8))
        strips = {"UC8": x_in_up + STRIP_CLEAR["n"]}
        strips["UC7"] = strips["UC8"] + FINGER_PITCH
        strips["UC6"] = strips["UC7"] + FINGER_PITCH
        strips["UF"] = strips["UC6"] + max(strip + 0.3 + 0.7 + up_fixed / 2, FIXED_APART)
        strips["UC5"] = strips["UF"] + max(up_fixed / 2 + 0.5 + 0.3 + strip, FIXED_APART)
        strips["UC4"] = strips["UC5"] + FINGER_PITCH
        strips["DC4"] = strips["UC4"] + FINGER_PITCH
        strips["DC5"] = strips["DC4"] + FINGER_PITCH
        strips["DF"] = strips["DC5"] + max(STRIP_CLEAR["p"] + down_fixed / 2, FIXED_APART)
        strips["DC6"] = strips["DF"] + max(STRIP_CLEAR["p"] + down_fixed / 2, FIXED_APART)
        strips["DC7"] = strips["DC6"] + FINGER_PITCH
        strips["DC8"] = strips["DC7"] + FINGER_PITCH
        x_in_down = strips["DC8"] + STRIP_CLEAR["p"]
        self.width = width = snap(x_in_down + max(unit_width(DOWN, bit) for bit in (5, 6, 7, 8)) + UNIT_EDGE)
        sides["U"].update(x_in=x_in_up, spine=SPINE, near=INNER_STRAP, far=OUTER_STRAP)
        sides["D"].update(x_in=x_in_down, spine=width - SPINE, near=width - INNER_STRAP, far=width - OUTER_STRAP)
        for side in sides.values():
            side.update(near_taps=[], far_taps=[], gates=[])

        # pad line over the finger tops and the PAD pin at its middle
        lo, hi = strips["UC8"] - 0.175, strips["DC8"] + 0.175
        cv.rect("met1", lo - 0.125, LINE_GAP - 0.25, hi + 0.125, LINE_GAP + 0.25)
        middle = snap((strips["UC4"] + strips["DC4"]) / 2)
        cv.rect("met1", middle - PAD_HALF, LINE_GAP - 0.25, middle + PAD_HALF, LINE_GAP + 1.25)
        cv.rect("met2", middle - PAD_HALF, LINE_GAP - 0.25, middle + PAD_HALF, LINE_GAP + 1.25)
        columns = int((2 * PAD_HALF - 0.48) / 0.32 + 1e-9) + 1
        for k in range(columns):
            for j in range(3):
                via1(cv, middle - 0.16 * (columns - 1) + 0.32 * k, LINE_GAP - 0.03 + 0.32 * j)
        columns = int((2 * PAD_HALF - 0.8) / 0.4 + 1e-9) + 1
        for k in range(columns):
            for j in range(2):
                via2(cv, middle - 0.2 * (columns - 1) + 0.4 * k, LINE_GAP + 0.1 + 0.4 * j)
        cv.rect("met3", middle - PAD_HALF - 0.2, LINE_GAP - 0.25, middle + PAD_HALF + 0.2, TOP_ROOM)
        self.pins["PAD"] = ("met3", (middle - PAD_HALF - 0.2, TOP_ROOM - 2.0, middle + PAD_HALF + 0.2, TOP_ROOM))

        # finger strips, each hanging from the pad line
        ends = {}
        for net, xc in strips.items():
            side = UP if net[0] == "U" else DOWN
            w, length = side["fixed"] if net[1] == "F" else (0.35, side["coarse"][int(net[-1])])
            ends[net] = self.finger(xc - w / 2, w, length)

        # fixed fingers' switches right under the finger ends
        fixed = {}
        for side, row, net in ((UP, up_switch, "UF"), (DOWN, down_switch, "DF")):
            row.x0 = strips[net] - row.x1 / 2
            row.place()
            frame = switch_frame(row)
            y0 = ends[net] - 0.8 - frame[3]
            tap_x = row.x0 - 0.45 if side is UP else row.x1 + 0.45
            self.draw_row(row, y0, frame, tap_x)
            y_line = self.line_y(row, net)
            cv.rect("met1", strips[net] - 0.15, y_line - 0.145, strips[net] + 0.15, ends[net] + 1.0)
            fixed[side_names(side)[0]] = (row, tap_x)

        # coarse units of bits 8 to 5 at their finger ends, stacked down the side

        def met2_clear(x0, y0, x1, y1):
            return all(bx1 < x0 - 0.14 or bx0 > x1 + 0.14 or by1 < y0 - 0.14 or by0 > y1 + 0.14
                       for layer, (bx0, by0, bx1, by1) in cv.shapes if layer == "met2")

        def place_unit(side, bit, x_in, ceiling, below=False):
            prefix, _, bus_prefix, _ = side_names(side)
            net = f"{prefix}C{bit}"
            info = sides[prefix]
            natural = ends[net] + 1.0 - LINE_V
            rows = 2 if side["coarse_switch"][2][bit] > 8 else 1
            height = (MIRROR_AXIS - NEAR_TAP + 0.45) if rows == 2 else FAR_TAP + 0.25
            y0 = natural if ceiling is None else min(natural, ceiling - 0.5 - height)
            if below:
                # under its own strip, clear of the resistor's implant
                y0 = min(y0, ends[net] - 0.2 - 0.5 - (LINE_V + 0.145))

            # Every enable bus runs the full width, so the unit steps down until its bus, its
            # supply stacks and its gate stack all clear the met2 already drawn.
            while True:
                spots = [(info["near"], y0 + NEAR_TAP), (info["spine"], y0 + PAD_V)]
                if rows == 2:
                    spots.append((info["near"], y0 + MIRROR_AXIS - NEAR_TAP))
                if all(met2_clear(x - 0.2, y - 0.2, x + 0.2, y + 0.2) for x, y in spots):
                    free = [y0 + GATE_V - 0.05 * k for k in range(20)
                            if met2_clear(0, y0 + GATE_V - 0.05 * k - 0.15, self.width, y0 + GATE_V - 0.05 * k + 0.15)]
                    if free:
                        y_bus = free[0]
                        break
                y0 -= 0.1
            unit = draw_unit(cv, side, bit, x_in, info["sign"], y0, (info["near"], info["far"], info["spine"]))
            x = unit["bus_x"]
            cv.rect("li", x - 0.085, min(y0 - 0.67, y_bus - 0.085), x + 0.085, y0 - 0.34)
            cv.rect("mcon", x - 0.085, y_bus - 0.085, x + 0.085, y_bus + 0.085)
            cv.rect("met1", x - 0.16, y_bus - 0.16, x + 0.16, y_bus + 0.16)
            via1(cv, x, y_bus)
            self.bus(f"{bus_prefix}{bit}", y_bus)
            info["near_taps"] += unit["near"]
            info["far_taps"] += unit["far"]
            info["gates"].append(unit["gate_y"])

            # drain line on to the finger end, up into its head where the unit sits lower
            xs = unit["drains"] + [strips[net]]
            cv.rect("met1", min(xs) - 0.145, unit["line_y"] - 0.145, max(xs) + 0.145, unit["line_y"] + 0.145)
            if y0 < natural:
                cv.rect("met1", strips[net] - 0.125, unit["line_y"] - 0.145, strips[net] + 0.125, ends[net] + 1.0)
            return unit

        # gate stacks of the fixed switches and the top ends of their middle-node drops, which
        # the units' buses must clear
        ties = {}
        for side in (UP, DOWN):
            row, _ = fixed[side_names(side)[0]]
            lo, hi = row.gate_line
            x = lo + 0.16 if side is UP else hi - 0.16
            y_gate = row.view.y(-0.505)
            stack_to_met3(cv, x, y_gate)
            cv.rect("met3", x, y_gate - 0.17, sides[side_names(side)[0]]["spine"], y_gate + 0.17)
            sides[side_names(side)[0]]["gates"].append(y_gate)
            net = f"{side_names(side)[0]}X"
            xs, y_local = row.tie_lines[net]
            y_tie = row.view.y(y_local)
            x = sorted(xs, reverse=side is UP)[0]
            stack_to_met3(cv, x, y_tie)
            ties[side_names(side)[0]] = (x, y_tie)
            _, tap_x = fixed[side_names(side)[0]]
            stack_to_met3(cv, tap_x, row.view.y(-1.7 - TAP_DROP))

        units = {}
        for side in (UP, DOWN):
            ceiling = None
            for bit in (8, 7, 6, 5):
                # The strips outside a bit's own have stopped above its end, so its unit comes in
                # under them to its finger, which keeps the drain line to a finger pitch.
                clear = STRIP_CLEAR["n"] if side is UP else -STRIP_CLEAR["p"]
                x_in = strips[f"{side_names(side)[0]}C{bit}"] - clear
                unit = place_unit(side, bit, x_in, ceiling)
                units[(side_names(side)[0], bit)] = unit
                ceiling = unit["bottom"]

        # each fixed switch's tap comes down on met3 to the tap line of unit 5
        for side in (UP, DOWN):
            prefix = side_names(side)[0]
            row, tap_x = fixed[prefix]
            unit = units[(prefix, 5)]
            y_top, y_low = row.view.y(-1.7 - TAP_DROP), unit["near"][0]
            self.free_x([tap_x], side_names(side)[3], y_low, y_top)
            stack_to_met3(cv, tap_x, y_low)
            cv.rect("met3", tap_x - 0.17, y_low - 0.2, tap_x + 0.17, y_top + 0.2)
            inner = unit["inner"]
            if (tap_x - inner) * sides[prefix]["sign"] < 0:
                cv.rect("met1", inner, y_low - 0.25, tap_x, y_low + 0.25)

        # fine block: enables in one row, fingers above it hanging from the UX and DX lines
        fine_up = [(width_, length, f"UT{bit}", fine_chain(UP, bit, FINE_PAIRS[bit]))
                   for bit, (width_, length) in reversed(list(enumerate(UP["fine"])))]
        chains, x, finger_x = [], FINE_EDGE, FINE_EDGE
        for w, length, net, chain in fine_up:
            start = finger_x + w / 2 - chain_width(chain) / 2
            if chains:
                assert start - x >= 0.3, net
            chains.append((start - x if chains else 0.0, chain))
            x = start + chain_width(chain)
            finger_x += w + FINE_GAP
        first = FINE_EDGE + fine_up[0][0] / 2 - chain_width(fine_up[0][3]) / 2
        up_fine = Row(first, chains, "VDD", "PG", "n")
        fine_down = []
        for bit in range(4):
            part = fine_chain(DOWN, bit, FINE_PAIRS[bit])
            fine_down += (part[::-1] if bit == 0 else part[1:])
        down_fine = Row(width - FINE_EDGE - chain_width(fine_down), [(0.0, fine_down)], "VSS", "NG", "p")
        frame_fine = fine_frame([up_fine, down_fine])
        above = frame_fine[3] + 0.8 + LINE_GAP + 0.8 + 2.0
        tallest = {"U": max(length for _, length in UP["fine"]) + 4.16,
                   "D": max(length for _, length in DOWN["fine"]) + 4.16}
        y_fine = min(units[(side_names(side)[0], 5)]["bottom"] - 0.5 - above - tallest[side_names(side)[0]] for side in (UP, DOWN))
        for r, side in ((up_fine, UP), (down_fine, DOWN)):
            self.draw_row(r, y_fine, frame_fine, sides[side_names(side)[0]]["near"])

            stack_to_met3(cv, sides[side_names(side)[0]]["near"], r.view.y(-1.7 - TAP_DROP))
            sides[side_names(side)[0]]["near_taps"].append(r.view.y(-1.7 - TAP_DROP))
        fine_bottom = y_fine - ROW_FOOT

        fine_top = y_fine + frame_fine[3] + 0.8
        rails = {}
        for side, row, fingers in ((UP, up_fine, fine_up), (DOWN, down_fine, None)):
            prefix = side_names(side)[0]
            if fingers is None:
                spots = []
                for bit, (w, length) in enumerate(side["fine"]):
                    xs = drains_of(row, f"DT{bit}")
                    centre = xs[-1] if w < 1 else (xs[1] + xs[2]) / 2
                    spots.append((w, length, f"DT{bit}", centre, xs[-1] if w < 1 else xs[1]))
            else:
                spots, x0 = [], FINE_EDGE
                for w, length, net, _ in fingers:
                    xs = drains_of(row, net)
                    centre = x0 + w / 2
                    spots.append((w, length, net, centre, min(xs, key=lambda x: abs(x - centre))))
                    x0 += w + FINE_GAP
            top = fine_top + tallest[side_names(side)[0]]
            line = top + LINE_GAP
            bottoms = []
            for w, length, net, centre, x_drop in spots:
                bottom = high_po(cv, centre - w / 2, top, w, length)
                cv.rect("met1", centre - w / 2 + 0.05, top - 0.5, centre + w / 2 - 0.05, line)
                bottoms.append(bottom)
                self.drop(net, x_drop, bottom + 1.0, self.line_y(row, net))
            x_lo = min(s[3] - s[0] / 2 for s in spots)
            x_hi = max(s[3] + s[0] / 2 for s in spots)
            implants(cv, x_lo, x_hi, min(bottoms), top)

            # rail piece across the top of the block, from the line to the strap at the edge
            w, length = side["rail"]
            total = length + 2.46
            x0 = FINE_EDGE if side is UP else width - FINE_EDGE - total
            pieces = generic_po(cv, x0, line + 0.8, w, length, horizontal=True)
            outer, inner = (pieces[0], pieces[1]) if side is UP else (pieces[1], pieces[0])
            strap = sides[side_names(side)[0]]["near"]
            cv.rect("met1", min(outer[0], strap - 0.2), outer[1], max(outer[2], strap + 0.2), outer[3])
            stack_to_met3(cv, strap, (outer[1] + outer[3]) / 2)
            sides[side_names(side)[0]]["near_taps"].append((outer[1] + outer[3]) / 2)
            cv.rect("met1", inner[0], line - 0.25, inner[2], inner[3])
            rails[side_names(side)[0]] = (line, min(x_lo, inner[0]), max(x_hi, inner[2]))

        # middle nodes of the fixed switches down to their lines
        for side in (UP, DOWN):
            net = f"{side_names(side)[0]}X"
            x, y_tie = ties[side_names(side)[0]]
            line, x_lo, x_hi = rails[side_names(side)[0]]
            self.free_x([x], net, y_tie, line)
            stack_to_met3(cv, x, line)
            cv.rect("met3", x - 0.17, line - 0.2, x + 0.17, y_tie + 0.2)
            cv.rect("met1", min(x_lo, x - 0.2), line - 0.25, max(x_hi, x + 0.2), line + 0.25)

        # coarse bit 4 at its finger end, below the fine block
        for side in (UP, DOWN):
            info = sides[side_names(side)[0]]
            net = f"{side_names(side)[0]}C4"
            x_in = strips["DC4"] - strip - 0.3 - 0.4 if side is UP else strips["DC4"]
            unit = place_unit(side, 4, x_in, fine_bottom, below=True)
            units[(side_names(side)[0], 4)] = unit

        # rails along the bottom edge, straps up each side, gate spines up to the top unit
        rail_top = min(u["bottom"] for u in units.values()) - 1.0
        bottom = rail_top - 3.9
        vdd = (rail_top - 1.6, rail_top)
        vss = (rail_top - 3.5, rail_top - 1.9)
        cv.rect("met2", 0, vdd[0], width, vdd[1])
        cv.rect("met2", 0, vss[0], width, vss[1])
        self.pins["VDD"] = ("met2", (0.0, vdd[0], width, vdd[1]))
        self.pins["VSS"] = ("met2", (0.0, vss[0], width, vss[1]))
        for side, near_rail, far_rail in ((UP, vdd, vss), (DOWN, vss, vdd)):
            info = sides[side_names(side)[0]]
            # near (keeper-type) supply on met3, far supply on met1 at the edge
            near, far = info["near"], info["far"]
            top_near = max(info["near_taps"])
            cv.rect("met3", near - 0.2, near_rail[0], near + 0.2, top_near + 0.2)
            for k in range(3):
                via2(cv, near, near_rail[0] + 0.35 + 0.45 * k)
            top_far = max(info["far_taps"])
            cv.rect("met1", far - 0.2, far_rail[0], far + 0.2, top_far + 0.25)
            for k in range(4):
                via1(cv, far, far_rail[0] + 0.3 + 0.35 * k)
            spine = info["spine"]
            cv.rect("met3", spine - 0.17, bottom, spine + 0.17, max(info["gates"]) + 0.2)
            cv.rect("met3", spine - 0.4, bottom, spine + 0.4, bottom + 2.0)
            self.pins[side_names(side)[1]] = ("met3", (spine - 0.4, bottom, spine + 0.4, bottom + 2.0))
        self.units = units

        # cell origin at the bottom left
        shift = -bottom
        cv.shapes = [(layer, (x0, snap(y0 + shift), x1, snap(y1 + shift))) for layer, (x0, y0, x1, y1) in cv.shapes]
        self.pins = {name: (layer, (x0, snap(y0 + shift), x1, snap(y1 + shift)))
                     for name, (layer, (x0, y0, x1, y1)) in self.pins.items()}
        self.height = snap(TOP_ROOM + shift)


_SEGMENT = Segment()
WIDTH = round(snap(_SEGMENT.width), 3)
HEIGHT = round(_SEGMENT.height, 3)
PINS = {
    name: (LAYERS[layer][0], LAYERS[layer][1], tuple(round(snap(v), 3) for v in box))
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

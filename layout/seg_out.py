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


# sizes of spice/seg_out.spice: finger (w, l) lists, switch (w, l), fingers a switch and pairs a bit
UP = {
    "fixed": (1.41, 4.135),
    "switch": (15.5, 0.15, 4),
    "rail": (2.0, 3.864),
    "fine": [(1.41, 2.58), (1.41, 0.69), (2.85, 0.653), (5.73, 0.636)],
    "fine_enable": (3.571, 0.15),
    "coarse": {4: [56.047], 5: [27.54], 6: [13.286], 7: [13.286] * 2, 8: [13.286] * 4},
    "pairs": {4: 1, 5: 2, 6: 4, 7: 8, 8: 16},
    "data": (0.42, 0.15),
    "enable": (1.5, 0.15),
}
DOWN = {
    "fixed": (1.41, 4.265),
    "switch": (9.0, 0.20, 4),
    "rail": (2.0, 7.598),
    "fine": [(0.35, 4.99), (0.35, 2.01), (0.35, 0.518), (1.41, 2.002)],
    "fine_enable": (0.442, 0.15),
    "coarse": {4: [63.389], 5: [29.068], 6: [14.05], 7: [14.05] * 2, 8: [14.05] * 4},
    "pairs": {4: 1, 5: 1, 6: 2, 7: 4, 8: 8},
    "data": (0.42, 0.20),
    "enable": (0.55, 0.15),
}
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
ROW_X = 3.35
EDGE_FINGER = 1.15
LINE_GAP = 0.45
TOP_ROOM = 3.45
BUS_SLOT = 0.6
# The row taps are kept 0.5 um clear of the middle-node lines under the rows, because that
# coupling to the supply shows on the pad.
TAP_DROP = 0.3
ROW_FOOT = 2.45
FINE_X = 4.9
FINE_GAP = 0.6
TRACK = 0.65


def implants(cv, x0, x1, y_bot, y_top):
    """rpm, psdm and npc over res_high_po poly from x0 to x1."""
    high_po_implants(cv, x0 - 0.26, x1 + 0.26, y_bot, y_top)


def pair_frame(rows):
    buses = [b for r in rows for b in r.buses()]
    we = max(w for r in rows for w in r.widths("E"))
    wd = max(w for r in rows for w in r.widths("D"))
    rise = max(we + 0.25, wd + 0.34)
    y_u = rise + 0.58
    slots = {bus: y_u + 0.65 + BUS_SLOT * k for k, bus in enumerate(buses)}
    return rise, y_u, slots, y_u + 0.65 + BUS_SLOT * (len(buses) - 1) + 0.16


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


def coarse_units(side, bit, count):
    prefix, gate_net, bus, supply = side_names(side)
    return mirrored_units(count, *side["data"], *side["enable"], f"{prefix}C{bit}", gate_net,
                          f"{bus}{bit}", supply)


def side_names(side):
    return ("U", "PG", "PUB", "VDD") if side is UP else ("D", "NG", "PD", "VSS")


def half_unit(side, bit, drain_first):
    prefix, gate_net, bus, supply = side_names(side)
    data = gate(*side["data"], gate_net, "D")
    enable = gate(*side["enable"], supply, "E", f"{bus}{bit}")
    chain = [f"{prefix}C{bit}", data, None, enable, supply]
    return chain if drain_first else chain[::-1]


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
            if bus not in self.pins:
                y = y0 + y
                self.cv.rect("met2", 0, y - 0.15, self.width, y + 0.15)
                self.pins[bus] = ("met2", (0.0, y - 0.15, self.width, y + 0.15))

    def line_y(self, row, net):
        return row.view.y(row.drain_lines[net][1])

    def build(self):
        cv = self.cv

        # rows, placed along x
        up_top = Row(ROW_X, [(0.0, coarse_units(UP, 8, UP["pairs"][8] // 2))], "VDD", "PG", "n")
        up_middle = Row(ROW_X, [(0.0, coarse_units(UP, 5, 1)[:-1] + coarse_units(UP, 7, 4)[:-1]
                                 + coarse_units(UP, 6, 2))], "VDD", "PG", "n")
        fine_up = [(width, length, f"UT{bit}", fine_chain(UP, bit, FINE_PAIRS[bit]))
                   for bit, (width, length) in reversed(list(enumerate(UP["fine"])))]
        chains, x, finger_x = [(0.0, half_unit(UP, 4, True))], ROW_X + chain_width(half_unit(UP, 4, True)), FINE_X
        for width, length, net, chain in fine_up:
            start = finger_x + width / 2 - chain_width(chain) / 2
            assert start - x >= 0.3, net
            chains.append((start - x, chain))
            x = start + chain_width(chain)
            finger_x += width + FINE_GAP
        up_fine = Row(ROW_X, chains, "VDD", "PG", "n")
        left = [up_top, up_middle, up_fine]
        self.vdd_strap = max(r.x1 for r in left) + 0.6
        self.vss_strap = self.vdd_strap + 0.65
        right_x = self.vss_strap + 0.65

        down_top = Row(right_x, [(0.0, coarse_units(DOWN, 8, DOWN["pairs"][8] // 2))], "VSS", "NG", "p")
        down_middle = Row(right_x, [(0.0, coarse_units(DOWN, 7, 2)[:-1] + coarse_units(DOWN, 6, 1)
                                     + half_unit(DOWN, 5, False)[1:])], "VSS", "NG", "p")
        fine_down = []
        for bit in range(4):
            part = fine_chain(DOWN, bit, FINE_PAIRS[bit])
            fine_down += (part[::-1] if bit == 0 else part[1:])
        down_fine = Row(right_x, [(0.0, fine_down + half_unit(DOWN, 4, False)[1:])], "VSS", "NG", "p")
        right = [down_top, down_middle, down_fine]

        # pad-side fingers: x of each strip centre
        up_strips = [("UC8", x) for x in (4.575, 5.425, 6.275, 7.125)] + \
                    [("UC7", 8.39), ("UC7", 9.24), ("UC6", 15.175)]
        up_switch = Row(17.05, [(0.0, switch_chain(UP))], "VDD", "PG", "n")
        down_switch = Row(right_x + 0.3, [(0.0, switch_chain(DOWN))], "VSS", "NG", "p")
        first = down_switch.x1 + 1.45
        down_strips = [("DC7", first), ("DC7", first + 0.85), ("DC6", first + 1.7)] + \
                      [("DC8", first + 2.55 + FINGER_PITCH * k) for k in range(4)]
        outer = max(down_strips[-1][1] + FINGER_PITCH, max(r.x1 for r in right) + 1.3)
        long_down = (outer, outer + FINGER_PITCH)
        self.width = long_down[1] + EDGE_FINGER
        long_up = (EDGE_FINGER, EDGE_FINGER + FINGER_PITCH)
        width = self.width

        # pad line over every finger top
        cv.rect("met1", long_up[0] - 0.125, LINE_GAP - 0.25, long_down[1] + 0.125, LINE_GAP + 0.25)
        middle = width / 2
        cv.rect("met1", middle - 2.0, LINE_GAP - 0.25, middle + 2.0, LINE_GAP + 1.25)
        cv.rect("met2", middle - 2.0, LINE_GAP - 0.25, middle + 2.0, LINE_GAP + 1.25)
        for k in range(12):
            for j in range(3):
                via1(cv, middle - 1.76 + 0.32 * k, LINE_GAP - 0.03 + 0.32 * j)
        for k in range(9):
            for j in range(2):
                via2(cv, middle - 1.6 + 0.4 * k, LINE_GAP + 0.1 + 0.4 * j)
        cv.rect("met3", middle - 2.2, LINE_GAP - 0.25, middle + 2.2, TOP_ROOM)
        self.pins["PAD"] = ("met3", (middle - 2.2, TOP_ROOM - 2.0, middle + 2.2, TOP_ROOM))

        def finger(x0, w, length, top=0.0, line=LINE_GAP):
            bottom = high_po(cv, x0, top, w, length)
            cv.rect("met1", x0 + 0.05, top - 0.5, x0 + w - 0.05, line)
            return bottom

        # coarse strips and their head lines
        heads, head_line, short_bottom = {}, {}, {}
        for side, strips in ((UP, up_strips), (DOWN, down_strips)):
            for net, xc in strips:
                length = side["coarse"][int(net[-1])][len(heads.get(net, []))]
                bottom = finger(xc - 0.175, 0.35, length)
                heads.setdefault(net, []).append(xc)
                head_line[net] = min(head_line.get(net, 0.0), bottom + 1.0)
                short_bottom[net[0]] = min(short_bottom.get(net[0], 0.0), bottom)
            xs = [xc for _, xc in strips]
            implants(cv, min(xs) - 0.175, max(xs) + 0.175, short_bottom[strips[0][0][0]], 0.0)

        # long fingers of bits 4 and 5
        long_heads = {}
        for side, xs in ((UP, long_up), (DOWN, long_down[::-1])):
            prefix = side_names(side)[0]
            for xc, bit in zip(xs, (4, 5)):
                bottom = finger(xc - 0.175, 0.35, side["coarse"][bit][0])
                implants(cv, xc - 0.175, xc + 0.175, bottom, 0.0)
                long_heads[f"{prefix}C{bit}"] = (xc, bottom + 1.08, bottom + 2.135)
        implants(cv, down_strips[0][1] - 0.175, long_down[1] + 0.175, short_bottom["D"], 0.0)

        # fixed fingers over their data switches
        switch_rows = []
        for side, row in ((UP, up_switch), (DOWN, down_switch)):
            w, length = side["fixed"]
            x0 = (row.x0 + row.x1) / 2 - w / 2
            bottom = finger(x0, w, length)
            implants(cv, x0, x0 + w, bottom, 0.0)
            frame = switch_frame(row)
            y0 = bottom - 0.8 - frame[3]
            self.draw_row(row, y0, frame, self.vdd_strap if side is UP else self.vss_strap)
            net = side_names(side)[0] + "F"
            y_line = self.line_y(row, net)
            xc = x0 + w / 2
            cv.rect("met1", xc - 0.15, y_line - 0.145, xc + 0.15, bottom + 1.0)
            switch_rows.append(row)

        # coarse rows under the strips
        frame_top = pair_frame([up_top, down_top])
        edge = min(min(short_bottom.values()) - 0.8, min(r.y0 for r in switch_rows) - ROW_FOOT - 1.0)
        y_top = edge - frame_top[3]
        frame_middle = pair_frame([up_middle, down_middle])
        y_middle = y_top - ROW_FOOT - 0.6 - frame_middle[3]
        frame_fine = fine_frame([up_fine, down_fine])
        head_y = -DOWN["coarse"][4][0] - 4.16 + 1.08
        y_fine = head_y - frame_fine[1] - 0.145
        for rows, y0, frame in (((up_top, down_top), y_top, frame_top),
                                ((up_middle, down_middle), y_middle, frame_middle),
                                ((up_fine, down_fine), y_fine, frame_fine)):
            for r in rows:
                self.draw_row(r, y0, frame, self.vdd_strap if r.well == "n" else self.vss_strap)

        # strips to their drains: bit 8 on met1 into the top row, bits 6 and 7 on met3 into the next
        for net, xs in heads.items():
            side_rows = (up_top, up_middle) if net[0] == "U" else (down_top, down_middle)
            y_head = head_line[net]
            row = side_rows[0] if net.endswith("8") else side_rows[1]
            targets = drains_of(row, net)
            enables = [(it[1] + it[2]) / 2 for it in row.items if it[0] == "g" and it[3]["kind"] == "E"
                       and row in (up_top, down_top)]
            x_drop = min((x for x in xs if all(abs(x - e) >= 0.45 for e in enables)),
                         key=lambda x: min(abs(x - t) for t in targets))
            cv.rect("met1", min(xs) - 0.17, y_head - 0.25, max(xs) + 0.17, y_head + 0.25)
            y_line = self.line_y(row, net)
            cv.rect("met1", min(targets + [x_drop]) - 0.145, y_line - 0.145, max(targets + [x_drop]) + 0.145,
                    y_line + 0.145)
            if row in (up_top, down_top):
                cv.rect("met1", x_drop - 0.15, y_line - 0.145, x_drop + 0.15, y_head)
            else:
                self.drop(net, x_drop, y_head, y_line)

        # long fingers: bit 5 into the middle row, bit 4 into the fine row, on met1
        for net, row in (("UC5", up_middle), ("DC5", down_middle), ("UC4", up_fine), ("DC4", down_fine)):
            xc, y_head, head_top = long_heads[net]
            y_line = self.line_y(row, net)
            x_drain = drains_of(row, net)[0]
            cv.rect("met1", xc - 0.125, min(y_head, y_line) - 0.145, xc + 0.125, max(y_head, y_line) + 0.145)
            cv.rect("met1", min(xc, x_drain) - 0.125, y_line - 0.145, max(xc, x_drain) + 0.125, y_line + 0.145)

        # fine fingers behind the data switch, hanging from the UX and DX lines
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
                spots, x0 = [], FINE_X
                for w, length, net, _ in fingers:
                    xs = drains_of(row, net)
                    centre = x0 + w / 2
                    spots.append((w, length, net, centre, min(xs, key=lambda x: abs(x - centre))))
                    x0 += w + FINE_GAP
            tallest = max(length for _, length, _, _, _ in spots) + 4.16
            top = fine_top + tallest
            line = top + LINE_GAP
            bottoms = []
            for w, length, net, centre, x_drop in spots:
                bottom = finger(centre - w / 2, w, length, top, line)
                bottoms.append(bottom)
                self.drop(net, x_drop, bottom + 1.0, self.line_y(row, net))
            implants(cv, min(s[3] - s[0] / 2 for s in spots), max(s[3] + s[0] / 2 for s in spots), min(bottoms), top)
            rails[prefix] = (line, min(s[3] - s[0] / 2 for s in spots), max(s[3] + s[0] / 2 for s in spots))

        # rail pieces from the line's end to the supply strap
        for side in (UP, DOWN):
            prefix = side_names(side)[0]
            line, x_lo, x_hi = rails[prefix]
            w, length = side["rail"]
            total = length + 2.46
            if side is UP:
                x0 = self.vdd_strap - 0.5 - total
            else:
                x0 = self.vss_strap + 0.35
            pieces = generic_po(cv, x0, line + 0.8, w, length, horizontal=True)
            inner, outer = (pieces[0], pieces[1]) if side is UP else (pieces[1], pieces[0])
            strap = self.vdd_strap if side is UP else self.vss_strap
            cv.rect("met1", min(outer[0], strap - 0.2), outer[1], max(outer[2], strap + 0.2), outer[3])
            cv.rect("met1", inner[0], line - 0.25, inner[2], inner[3])
            rails[prefix] = (line, min(x_lo, inner[0]), max(x_hi, inner[2]))

        # switch middle nodes down to their lines, and the data gates from the bottom pins
        rail_top = y_fine - ROW_FOOT - 1.0
        bottom = rail_top - 3.9
        for side, row in ((UP, up_switch), (DOWN, down_switch)):
            prefix, gate_net, _, _ = side_names(side)
            net = f"{prefix}X"
            xs, y_local = row.tie_lines[net]
            line, x_lo, x_hi = rails[prefix]
            y_tie = row.view.y(y_local)
            x = self.free_x(sorted(xs, key=lambda c: -abs(c - (row.x0 + row.x1) / 2)), net, y_tie, line)
            stack_to_met3(cv, x, y_tie)
            stack_to_met3(cv, x, line)
            cv.rect("met3", x - 0.17, line - 0.2, x + 0.17, y_tie + 0.2)
            cv.rect("met1", min(x_lo, x - 0.2), line - 0.25, max(x_hi, x + 0.2), line + 0.25)

            rows = [row] + ([up_top, up_middle, up_fine] if side is UP else [down_top, down_middle, down_fine])
            lo, hi = row.gate_line
            y_gate = row.view.y(-0.505)
            candidates = [round(lo + 0.3 + 0.05 * k, 3) for k in range(int((hi - lo) / 0.05))]
            candidates += [round(hi + 0.05 * k, 3) for k in range(60)] + [round(lo - 0.05 * k, 3) for k in range(60)]
            x = self.free_x(candidates, gate_net, bottom, y_gate)
            for r in rows:
                gl = r.gate_line
                cv.rect("met1", min(gl[0], x - 0.2), r.view.y(-0.65), max(gl[1], x + 0.2), r.view.y(-0.36))
                stack_to_met3(cv, x, r.view.y(-0.505))
            cv.rect("met3", x - 0.4, bottom, x + 0.4, bottom + 2.0)
            cv.rect("met3", x - 0.17, bottom, x + 0.17, y_gate + 0.2)
            self.pins[gate_net] = ("met3", (x - 0.4, bottom, x + 0.4, bottom + 2.0))

        # rails under the rows, tied to every row tap by a strap
        for name, (ya, yb), strap, side in (("VDD", (rail_top - 1.6, rail_top), self.vdd_strap,
                                              left + [up_switch]),
                                             ("VSS", (rail_top - 3.5, rail_top - 1.9), self.vss_strap,
                                              right + [down_switch])):
            cv.rect("met2", 0, ya, width, yb)
            self.pins[name] = ("met2", (0.0, ya, width, yb))
            top_tap = max(r.view.y(-1.45 - TAP_DROP) for r in side)
            cv.rect("met1", strap - 0.2, ya, strap + 0.2, top_tap)
            for k in range(4):
                via1(cv, strap, ya + 0.3 + k * 0.35)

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

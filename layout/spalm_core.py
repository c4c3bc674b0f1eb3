import itertools
import os
import pathlib
import sys

import klayout.db as db

# DEVICE SIZES (um)
# Every MOS is drawn as fingers of one width, so w/finger must be a whole number.
MOS = {
    "xm1": dict(w=120, l=0.15, finger=5),
    "xm2": dict(w=120, l=0.15, finger=5),
    "xsw": dict(w=600, l=0.35, finger=10, lvt=True),
    "xpark": dict(w=300, l=0.35, finger=10, lvt=True),
    "xsettle": dict(w=2, l=0.5, finger=2, native=True),
    "xdt": dict(w=32, l=2, finger=16),
    "xmt": dict(w=1120, l=2, finger=16),
    "xctf": dict(w=300, l=10, finger=20),
    "xm3": dict(w=100, l=0.15, finger=5),
    "xm4": dict(w=100, l=0.15, finger=5),
    "xsm": dict(w=200, l=0.15, finger=5),
    "xdm": dict(w=720, l=1, finger=10, lvt=True),
    "xmm": dict(w=900, l=1, finger=10, lvt=True),
}
ROWS = {  # stacked rows that a device group is split over
    "tail": 2,
    "filter_cap": 3,
    "miller_tail": 3,
}
MIM = {  # w, l of the top plate
    "xccp": (22, 22),
    "xccn": (22, 22),
    "xcfp": (12.1, 12.1),
    "xcfn": (12.1, 12.1),
}
RES = {  # w and l of one straight unit, and how many units
    "rb": (0.35, 21, 1),       # Miller gate bias, a side
    "rl": (5.73, 2.2, 2),      # Miller load, in parallel, a side
    "rlc": (5.73, 1, 3),       # Miller coil centre tap to vdd, in parallel
    "rdt": (5.73, 7.8, 5),     # tail diode degeneration, in series
    "rmt": (5.73, 7.8, 7),     # tail output degeneration, in parallel
    "rtf": (0.35, 50, 40),     # tail gate filter, in series
    "rdm": (5.73, 2.67, 4),    # Miller tail diode degeneration, in parallel
    "rmm": (5.73, 2.67, 5),    # Miller tail output degeneration, in parallel
}

# NETS (drain, gate, source)
TERMINALS = {
    "xm1": ("tp", "tn", "xs"),
    "xm2": ("tn", "tp", "xs"),
    "xsw": ("xs", "en", "xd"),
    "xpark": ("vdd", "enb", "xd"),
    "xsettle": ("itail", "settle", "xg"),
    "xdt": ("itail", "itail", "dts"),
    "xmt": ("xd", "xg", "mts"),
    "xctf": ("vss", "xg", "vss"),
    "xm3": ("dp", "gp", "ms"),
    "xm4": ("dn", "gn", "ms"),
    "xsm": ("ms", "en", "mt"),
    "xdm": ("itune", "itune", "dms"),
    "xmm": ("mt", "itune", "mms"),
}

# LAYERS (GDS layer, datatype)
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvi": (75, 20), "native": (81, 60), "rpm": (86, 20),
    "polyres": (66, 13),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44),
}
LABEL_DATATYPE = 5
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# CUTS (size, space, and the least enclosure by either metal on all sides and on two opposite sides)
CUTS = {
    "licon": (0.17, 0.17, 0.0, 0.0),
    "mcon": (0.17, 0.19, 0.03, 0.06),
    "via1": (0.15, 0.17, 0.055, 0.085),
    "via2": (0.2, 0.2, 0.065, 0.085),
    "via3": (0.2, 0.2, 0.065, 0.09),
    "via4": (0.8, 0.8, 0.31, 0.31),
}
CUT_BETWEEN = {("li", "met1"): "mcon", ("met1", "met2"): "via1", ("met2", "met3"): "via2",
               ("met3", "met4"): "via3", ("met4", "met5"): "via4"}

# DEVICE RULES
SD_GAP = 0.36           # poly to poly across a source or drain strip
ENDCAP = 0.13
BAR = 0.33              # gate bar height
BAR_GAP = 0.21          # from an endcap to the other gate's bar
ISLAND_GAP = 0.5        # between diffusions of one row
RING = 0.41             # tap ring width
RING_GAP = 0.45         # from the last poly or diffusion to the ring
RES_RING_GAP = 0.6      # from a resistor's rpm to the ring
HVI_GAP = 0.18          # from the thick-oxide marker to the ring
BUS_GAP = 0.3
MIM_TAB = 1.6           # met4 landing on a MIM's bottom plate
HEAD = 2.08             # poly beyond a resistor body at each end, room for the contacts
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))
        return db.DBox(x0, y0, x1, y1)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.cell.shapes(self.layout.layer(number, LABEL_DATATYPE)).insert(db.DText(text, snap(x), snap(y)))

    def cuts(self, layer, x0, y0, x1, y1, space=None):
        """An array of square cuts centred in the box; returns how many fitted."""
        size = CUTS[layer][0]
        space = space or CUTS[layer][1]
        pitch = size + space
        columns = int((x1 - x0 + space + 1e-6) // pitch)
        rows = int((y1 - y0 + space + 1e-6) // pitch)
        if columns < 1 or rows < 1:
            return 0
        left = snap((x0 + x1) / 2 - (columns * pitch - space) / 2)
        bottom = snap((y0 + y1) / 2 - (rows * pitch - space) / 2)
        for column, row in itertools.product(range(columns), range(rows)):
            x, y = left + column * pitch, bottom + row * pitch
            self.box(layer, x, y, x + size, y + size)
        return columns * rows

    def via(self, cut, x0, y0, x1, y1):
        """Cuts in a metal overlap, with the wider enclosure on the pair of sides where it costs least."""
        least, opposite = CUTS[cut][2:]
        tries = [(opposite, opposite), (opposite, least), (least, opposite)]
        found = max(tries, key=lambda margins: self.fits(cut, x1 - x0 - 2 * margins[0], y1 - y0 - 2 * margins[1]))
        if not self.cuts(cut, x0 + found[0], y0 + found[1], x1 - found[0], y1 - found[1]):
            raise ValueError(f"no {cut} fits in {x1 - x0:.3f} x {y1 - y0:.3f} at ({x0:.3f}, {y0:.3f})")

    @staticmethod
    def fits(cut, width, height):
        size, space = CUTS[cut][:2]
        return int((width + space + 1e-6) // (size + space)) * int((height + space + 1e-6) // (size + space))

    def stack(self, low, high, x0, y0, x1, y1):
        """Metal on every layer from low to high over the box, joined by cut arrays."""
        first, last = METALS.index(low), METALS.index(high)
        for metal in METALS[first:last + 1]:
            self.box(metal, x0, y0, x1, y1)
        for below, above in zip(METALS[first:last], METALS[first + 1:last + 1]):
            self.via(CUT_BETWEEN[below, above], x0, y0, x1, y1)


# ROW PATTERNS

def finger_count(name):
    count = MOS[name]["w"] / MOS[name]["finger"]
    if abs(count - round(count)) > 1e-9:
        raise ValueError(f"{name}: w is not a whole number of fingers")
    return round(count)


def pair_pattern(strips):
    """Drain strips of a and b, 2*strips long: centroids as close as the count allows, and the centre
    line mirrors the pattern into its complement."""
    centre = strips - 0.5
    best = None
    for signs in itertools.product((0, 1), repeat=strips):
        left = ["a" if sign else "b" for sign in signs]
        pattern = left + ["b" if side == "a" else "a" for side in reversed(left)]
        offset = abs(sum(index - centre for index, side in enumerate(pattern) if side == "a"))
        runs = max(len(list(group)) for _, group in itertools.groupby(pattern))
        score = (round(offset, 6), runs, pattern)
        best = min(best, score) if best else score
    return best[2]


def pair_fingers(first, second):
    count = finger_count(first)
    if count != finger_count(second) or count % 2:
        raise ValueError(f"{first} and {second} need equal, even finger counts")
    return [{"a": first, "b": second}[device] for device in pair_pattern(count // 2) for _ in range(2)]


def mirror_islands(output, diode, rows):
    """Each row of a degenerated mirror: the output's fingers on both sides of the diode's, each group on
    its own diffusion since their sources differ. Alternate rows are mirrored, which also balances an
    odd split of the output's fingers."""
    out, dio = finger_count(output), finger_count(diode)
    if out % rows or dio % rows:
        raise ValueError(f"{output} and {diode} do not split into {rows} rows")
    left, right = out // rows // 2, out // rows - out // rows // 2
    middle = dio // rows
    row = [([output] * left, strips_for([output] * left, "s")),
           ([diode] * middle, strips_for([diode] * middle, "s")),
           ([output] * right, strips_for([output] * right, "s")[::-1])]
    flipped = [(fingers, roles[::-1]) for fingers, roles in reversed(row)]
    return [row if index % 2 == 0 else flipped for index in range(rows)]


def strips_for(fingers, start=None):
    """Strip roles ("s", or "d:device") for a finger sequence, so that no drain is shared by two devices."""
    count = len(fingers)
    for first in ([start] if start else ["s", "d"]):
        roles = [first if index % 2 == 0 else ("d" if first == "s" else "s") for index in range(count + 1)]
        if all(role == "s" or index in (0, count) or fingers[index - 1] == fingers[index]
               for index, role in enumerate(roles)):
            return [role if role == "s" else "d:" + fingers[max(index - 1, 0)] for index, role in enumerate(roles)]
    raise ValueError("no strip order fits these fingers")


# DEVICES

def row_size(islands, two_gates, dummies=True):
    """(diffusion span, ring width, ring top above the diffusion, ring bottom below it) of a MOS row."""
    fingers = [device for island in islands for device in island]
    l, w = MOS[fingers[0]]["l"], MOS[fingers[0]]["finger"]
    span = sum(len(island) * (l + SD_GAP) + SD_GAP for island in islands)
    span += ISLAND_GAP * (len(islands) - 1) + (2 * (l + SD_GAP) if dummies else 0)
    above = w + ENDCAP + BAR_GAP + BAR + RING_GAP + RING
    below = ENDCAP + (BAR_GAP + BAR if two_gates else 0) + RING_GAP + RING
    return span, span + 2 * (RING_GAP + RING), above, below


def mos_row(draw, x0, y0, islands, buses, top_gate=None, dummies=True):
    """A row of nfet_01v8, nfet_01v8_lvt or nfet_03v3_nvt fingers of one w and l in a tap ring, with the
    lower left corner of its diffusion at (x0, y0).

    islands holds, for each diffusion of the row, its fingers' devices and optionally the strip roles
    from strips_for. Dummies close the row at both ends. One gate net (top_gate, else the first
    device's) is contacted by a bar above the row, a second by a bar below it. Each net in buses gets a
    met2 track across the diffusion, top to bottom. Returns the row's shapes by role.
    """
    islands = [island if isinstance(island, tuple) else (island, strips_for(island)) for island in islands]
    devices = list(dict.fromkeys(device for fingers, _ in islands for device in fingers))
    first = MOS[devices[0]]
    w, l, lvt, native = first["finger"], first["l"], first.get("lvt", False), first.get("native", False)
    if any((MOS[d]["finger"], MOS[d]["l"], MOS[d].get("lvt", False), MOS[d].get("native", False))
           != (w, l, lvt, native) for d in devices):
        raise ValueError("a row holds fingers of one w, l, type and threshold")
    gates = list(dict.fromkeys(TERMINALS[d][1] for d in devices))
    top_gate = top_gate or gates[0]
    others = [gate for gate in gates if gate != top_gate]
    if len(others) > 1:
        raise ValueError("a row has at most two gate nets")
    bottom_gate = others[0] if others else None
    bar_low = y0 + w + ENDCAP + BAR_GAP
    bar_bottom = y0 - ENDCAP - BAR_GAP - BAR
    shapes = {"bus": {}, "bar": {}, "strip": []}

    # strips, fingers and diffusions along x
    strips, fingers, diffusions = [], [], []
    x = x0
    for index, (devices_here, roles) in enumerate(islands):
        sources = {TERMINALS[d][2] for d in devices_here}
        if len(sources) != 1:
            raise ValueError("the devices of one diffusion share their source")
        source = sources.pop()
        nets = [source if role == "s" else TERMINALS[role[2:]][0] for role in roles]
        gate_nets = [(TERMINALS[d][1], "active") for d in devices_here]
        if dummies and index == 0:
            nets, gate_nets = [nets[0]] + nets, [(nets[0], "dummy")] + gate_nets
        if dummies and index == len(islands) - 1:
            nets, gate_nets = nets + [nets[-1]], gate_nets + [(nets[-1], "dummy")]
        left = x
        for position, net in enumerate(nets):
            strips.append([x + SD_GAP / 2, net, False])
            x += SD_GAP
            if position < len(gate_nets):
                fingers.append((x, *gate_nets[position], len(strips) - 1))
                x += l
        diffusions.append((left, x))
        x += ISLAND_GAP
    right_edge = x - ISLAND_GAP
    if dummies:
        strips[0][2] = strips[-1][2] = True

    # diffusion and implants
    for left, right in diffusions:
        draw.box("diff", left, y0, right, y0 + w)
    draw.box("nsdm", x0 - 0.125, y0 - 0.125, right_edge + 0.125, y0 + w + 0.125)
    if lvt or native:
        draw.box("lvtn", x0 - 0.18, y0 - 0.18, right_edge + 0.18, y0 + w + 0.18)

    # source and drain strips
    for centre, net, outer in strips:
        draw.cuts("licon", centre - 0.085, y0 + 0.06, centre + 0.085, y0 + w - 0.06)
        draw.box("li", centre - 0.085, y0 - 0.02, centre + 0.085, y0 + w + 0.02)
        draw.cuts("mcon", centre - 0.085, y0 - 0.02, centre + 0.085, y0 + w + 0.02)
        low, high = y0 - 0.08, y0 + w + 0.08
        if outer:
            high = bar_low + BAR
        if net == "vss" and bottom_gate is None:
            low = y0 - ENDCAP - RING_GAP - RING / 2
        shapes["strip"].append((net, draw.box("met1", centre - 0.13, low, centre + 0.13, high)))

    # gates
    spans = {top_gate: [], bottom_gate: []}
    for left, gate, kind, strip_index in fingers:
        bottom, top = y0 - ENDCAP, y0 + w + ENDCAP
        if kind == "dummy":
            top = bar_low + BAR
        elif gate == top_gate:
            top = bar_low + BAR
            spans[top_gate].append(left)
        else:
            bottom = bar_bottom
            spans[bottom_gate].append(left)
        draw.box("poly", left, bottom, left + l, top)
        if kind == "dummy":
            centre = left + l / 2
            half = max(l / 2, 0.165)
            outer = strips[0][0] if strip_index == 0 else strips[-1][0]
            draw.box("poly", centre - half, bar_low, centre + half, bar_low + BAR)
            draw.cuts("licon", centre - 0.085, bar_low + 0.08, centre + 0.085, bar_low + BAR - 0.08)
            draw.box("li", centre - half, bar_low, centre + half, bar_low + BAR)
            draw.cuts("mcon", centre - half + 0.06, bar_low, centre + half - 0.06, bar_low + BAR)
            draw.box("met1", min(centre - half, outer - 0.13), bar_low,
                     max(centre + half, outer + 0.13), bar_low + BAR)
    for gate, low in ((top_gate, bar_low), (bottom_gate, bar_bottom)):
        if gate is None:
            continue
        left, right = min(spans[gate]), max(spans[gate]) + l
        draw.box("poly", left, low, right, low + BAR)
        draw.cuts("licon", left + 0.08, low + 0.08, right - 0.08, low + BAR - 0.08)
        draw.box("li", left, low, right, low + BAR)
        draw.cuts("mcon", left + 0.06, low, right - 0.06, low + BAR)
        draw.box("met1", left, low, right, low + BAR)
        draw.box("npc", x0 - 0.1, low - 0.02, right_edge + 0.1, low + BAR + 0.02)
        draw.via("via1", left, low, right, low + BAR)
        shapes["bar"][gate] = (left, low, right, low + BAR)

    # ring
    inner = [x0 - RING_GAP, y0 - ENDCAP - RING_GAP, right_edge + RING_GAP, bar_low + BAR + RING_GAP]
    if bottom_gate:
        inner[1] = bar_bottom - RING_GAP
    outer = ring(draw, *inner)
    if native:
        for layer in ("hvi", "native"):
            draw.box(layer, inner[0] + HVI_GAP, inner[1] + HVI_GAP, inner[2] - HVI_GAP, inner[3] - HVI_GAP)
    shapes["ring"] = outer

    # buses, and the gate bars' met2 across the ring
    for gate, (left, low, right, high) in shapes["bar"].items():
        draw.box("met2", outer[0], low, outer[2], high)
        shapes["bar"][gate] = (outer[0], low, outer[2], high)
    track = (w - BUS_GAP * (len(buses) - 1)) / max(len(buses), 1)
    if buses and track < 0.5:
        raise ValueError(f"{len(buses)} buses do not fit on fingers {w} um wide")
    for index, net in enumerate(buses):
        high = y0 + w - index * (track + BUS_GAP)
        low = high - track
        draw.box("met2", outer[0], low, outer[2], high)
        shapes["bus"][net] = (outer[0], low, outer[2], high)
        for strip_net, strip in shapes["strip"]:
            if strip_net == net:
                draw.cuts("via1", strip.left + 0.055, low + 0.085, strip.right - 0.055, high - 0.085)
    missing = {net for _, net, _ in strips} - set(buses) - ({"vss"} if bottom_gate is None else set())
    if missing:
        raise ValueError(f"nets with no bus: {sorted(missing)}")
    return shapes


def ring(draw, x0, y0, x1, y1):
    """A p+ tap ring around the box, with li and met1 on it. Returns its outer box."""
    a, b, c, d = x0 - RING, y0 - RING, x1 + RING, y1 + RING
    sides = [(a, b, c, y0), (a, y1, c, d), (a, y0, x0, y1), (x1, y0, c, y1)]
    for side in sides:
        draw.box("tap", *side)
        draw.box("li", *side)
        draw.box("met1", *side)
    draw.box("psdm", a - 0.125, b - 0.125, c + 0.125, y0 + 0.125)
    draw.box("psdm", a - 0.125, y1 - 0.125, c + 0.125, d + 0.125)
    draw.box("psdm", a - 0.125, y0 + 0.125, x0 + 0.125, y1 - 0.125)
    draw.box("psdm", x1 - 0.125, y0 + 0.125, c + 0.125, y1 - 0.125)
    for x_low, y_low, x_high, y_high in sides[:2]:
        draw.cuts("licon", x_low + 0.12, y_low + 0.12, x_high - 0.12, y_high - 0.12)
        draw.cuts("mcon", x_low + 0.06, y_low + 0.06, x_high - 0.06, y_high - 0.06)
    for x_low, y_low, x_high, y_high in sides[2:]:
        draw.cuts("licon", x_low + 0.12, y_low + 0.17, x_high - 0.12, y_high - 0.17)
        draw.cuts("mcon", x_low + 0.06, y_low + 0.19, x_high - 0.06, y_high - 0.19)
    return (a, b, c, d)


def mim(draw, x0, y0, w, l, tab):
    """A cap_mim_m3_1 with its lower left corner at (x0, y0). The top plate is met4 over the capm; the
    bottom plate's met3 reaches out on the tab side, where a met4 tab lands on it. Returns (top plate, tab)."""
    draw.box("capm", x0, y0, x0 + w, y0 + l)
    draw.cuts("via3", x0 + 0.3, y0 + 0.3, x0 + w - 0.3, y0 + l - 0.3, space=0.6)
    top = draw.box("met4", x0 + 0.15, y0 + 0.15, x0 + w - 0.15, y0 + l - 0.15)
    plate = [x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2]
    reach = MIM_TAB + 1.4
    side = {"left": 0, "bottom": 1, "right": 2, "top": 3}[tab]
    plate[side] += reach if side > 1 else -reach
    draw.box("met3", *plate)
    box = list(plate)
    box[(side + 2) % 4] = plate[side] + (-MIM_TAB if side > 1 else MIM_TAB)
    tab_box = draw.box("met4", *box)
    draw.via("via3", *box)
    return top, tab_box


def resistor(draw, x0, y0, w, l, across=False):
    """A straight res_high_po with its body's lower left corner at (x0, y0), running up (or right, across).
    Returns its two met1 heads, the one at (x0, y0) first."""

    def box(layer, u0, v0, u1, v1):
        if across:
            return draw.box(layer, x0 + v0, y0 + u0, x0 + v1, y0 + u1)
        return draw.box(layer, x0 + u0, y0 + v0, x0 + u1, y0 + v1)

    def cuts(layer, u0, v0, u1, v1):
        if across:
            return draw.cuts(layer, x0 + v0, y0 + u0, x0 + v1, y0 + u1)
        return draw.cuts(layer, x0 + u0, y0 + v0, x0 + u1, y0 + v1)

    box("poly", 0, -HEAD, w, l + HEAD)
    box("polyres", 0, 0, w, l)
    grow = rpm_grow(w)
    box("rpm", -grow, -HEAD - 0.2, w + grow, l + HEAD + 0.2)
    box("psdm", -grow, -HEAD - 0.2, w + grow, l + HEAD + 0.2)
    box("npc", -0.095, -HEAD - 0.095, w + 0.095, l + HEAD + 0.095)
    heads = []
    for low, high in ((-HEAD, 0), (l, l + HEAD)):
        cuts("licon", 0.08, low + 0.2, w - 0.08, high - 0.2)
        box("li", 0, low + 0.12, w, high - 0.12)
        cuts("mcon", 0.03, low + 0.12, w - 0.03, high - 0.12)
        heads.append(box("met1", 0, low + 0.06, w, high - 0.06))
    return heads


def rpm_grow(w):
    return max(0.2, (1.27 - w) / 2)


def resistor_block_size(units, gap):
    w, l, _ = RES[units[0]]
    grow = rpm_grow(w)
    span = len(units) * (w + gap) - gap + 2 * grow
    height = l + 2 * (HEAD + 0.2)
    margin = RES_RING_GAP + RING
    return span + 2 * margin, height + 2 * margin


def resistor_block(draw, x0, top, units, gap, vss_heads):
    """Vertical res_high_po units of one size side by side in a ptap ring; x0 and top are the ring's left
    and top edges. vss_heads lists the units whose bottom head is tied to the ring. Returns each unit's
    heads (bottom, top) and the ring."""
    w, l, _ = RES[units[0]]
    if any(RES[unit][:2] != (w, l) for unit in units):
        raise ValueError("a resistor block holds units of one size")
    grow = rpm_grow(w)
    margin = RES_RING_GAP + RING
    body = top - margin - 0.2 - HEAD - l
    heads = []
    for index in range(len(units)):
        left = x0 + margin + grow + index * (w + gap)
        heads.append(resistor(draw, left, body, w, l))
    width, height = resistor_block_size(units, gap)
    outer = ring(draw, x0 + RING, top - height + RING, x0 + width - RING, top - RING)
    for index in vss_heads:
        head = heads[index][0]
        draw.box("met1", head.left, outer[1] + RING / 2, head.right, head.top)
    return heads, outer


# FLOORPLAN (um)
# y = 0 is the top edge, where the coil pins are, and x = 0 the centre line. The p side's
# distances are mirrored onto the n side.
TOP_MARGIN = 1.0        # above the first block
ROW_GAP = 1.0           # between the rings of stacked blocks
BAND = 3.0              # height of tp and tn on met5 along the top edge
STRAP = 1.0             # width of a met3 strap
STRAPS = {  # |x| of the strap pairs that join a net's buses down the centre stack
    "xs": [2.0], "xd": [6.0], "ms": [4.5], "mt": [8.0],
    "mms": [14.0, 20.0], "dms": [10.5], "mts": [14.0, 20.0], "dts": [10.5],
}
EN_STRAP = 11.0         # x of the en strap
ENB_STRAP = 13.0        # x of the enb strap
DRAIN_RISER = 15.0      # |x| of the met3 riser from the Miller drain bus
CC_INNER = 18.0         # |x| of the inner edge of Cc
MIM_GAP = 3.4           # between the capm of Cc and of Cf
MIM_TOP = -4.2          # capm top edge of Cc and Cf
RUN_BELOW_MIM = 1.4     # from the bottom plates to the Miller drain run on met3
RL_GAP = 1.3            # between the two load resistors of a side
RB_INNER = 16.0         # |x| of the inner end of the bias resistor's poly
PIN_RISER = 58.0        # |x| of the lp and ln risers to the top edge
CHANNEL = 6.0           # height of the channel for vbm, en, enb and itune on met4
RES_GAP = 1.3           # between wide resistor units
FILTER_GAP = 0.5        # between the gate filter's units
FILTER_SPACE = 2.0      # between the gate filter resistor and its capacitor
SETTLE_GAP = 1.0        # between the tail rows and the fast-settle switch beside them


def place_row(draw, top, islands, buses, top_gate=None, x_centre=0.0, dummies=True):
    """A row centred on x_centre with its ring's top edge at top."""
    plain = [island[0] if isinstance(island, tuple) else island for island in islands]
    gates = {TERMINALS[device][1] for island in plain for device in island}
    span, _, above, _ = row_size(plain, len(gates) > 1, dummies)
    return mos_row(draw, snap(x_centre - span / 2), snap(top - above), islands, buses, top_gate, dummies=dummies)


def strap(draw, x0, x1, targets, low=None, high=None):
    """A vertical met3 strap over the x range, with via2 onto each met2 target box."""
    bottoms = [box[1] for box in targets] + ([low] if low is not None else [])
    tops = [box[3] for box in targets] + ([high] if high is not None else [])
    draw.box("met3", x0, min(bottoms), x1, max(tops))
    for box in targets:
        if box[0] > x0 + 1e-6 or box[2] < x1 - 1e-6:
            raise ValueError(f"a strap at x {x0:.3f} to {x1:.3f} misses the box {box}")
        draw.via("via2", x0, box[1], x1, box[3])


def bridge(draw, upper, lower):
    """met1 joining two rings stacked one above the other, over the width they share."""
    draw.box("met1", max(upper[0], lower[0]), lower[3] - RING, min(upper[2], lower[2]), upper[1] + RING)


def span(sign, a, b):
    """The x range between |x| = a and |x| = b on one side."""
    return tuple(sorted((sign * a, sign * b)))


def box_centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def lines_over_heads(draw, ends, nets):
    """met2 lines across one end of a resistor block's heads, with via1 where a head's net matches."""
    low, high = min(end.bottom for end in ends), max(end.top for end in ends)
    names = list(dict.fromkeys(net for net in nets if net))
    height = (high - low - BUS_GAP * (len(names) - 1)) / len(names)
    lines = {}
    for index, name in enumerate(names):
        y1 = high - index * (height + BUS_GAP)
        line = (ends[0].left, y1 - height, ends[-1].right, y1)
        draw.box("met2", *line)
        lines[name] = line
        for end, net in zip(ends, nets):
            if net == name:
                draw.via("via1", end.left, line[1], end.right, line[3])
    return lines


def degeneration_units(output, diode):
    """Resistor units in one line, the diode's in the middle."""
    out, dio = RES[output][2], RES[diode][2]
    return [output] * (out // 2) + [diode] * dio + [output] * (out - out // 2)


def series(draw, heads, first_join):
    """Join neighbouring units end to end, alternately at the top (1) and bottom (0) heads, starting with
    first_join. Returns which end of the last unit is left free."""
    end = first_join
    for one, other in zip(heads, heads[1:]):
        draw.box("met1", one[end].left, one[end].bottom, other[end].right, one[end].top)
        end = 1 - end
    return end


class Stack:
    """Blocks stacked down the centre line, each in a ring; the vss rings are joined by met1."""

    def __init__(self, draw, top):
        self.draw, self.top, self.blocks, self.nets = draw, top, [], {}

    def add(self, shapes):
        self.blocks.append(shapes["ring"])
        self.top = shapes["ring"][1] - ROW_GAP
        self.lines(shapes.get("bus", {}))
        return shapes

    def row(self, islands, buses, top_gate=None):
        return self.add(place_row(self.draw, self.top, islands, buses, top_gate))

    def resistors(self, units, gap, grounded=()):
        width, _ = resistor_block_size(units, gap)
        heads, ring_box = resistor_block(self.draw, snap(-width / 2), self.top, units, gap, grounded)
        return self.add({"ring": ring_box, "heads": heads})

    def lines(self, lines):
        for name, box in lines.items():
            self.nets.setdefault(name, []).append(box)

    def bridges(self):
        for upper, lower in zip(self.blocks, self.blocks[1:]):
            bridge(self.draw, upper, lower)


def build_core(draw):
    stack = Stack(draw, -TOP_MARGIN)

    # CENTRE STACK
    # Miller coil centre tap, with lc on met5 and vdd on met4 to the top edge
    units = ["rlc"] * RES["rlc"][2]
    centre_tap = stack.resistors(units, RES_GAP)
    for head in centre_tap["heads"]:
        draw.stack("met1", "met5", head[1].left, head[1].bottom, head[1].right, head[1].top)
    tops = [head[1] for head in centre_tap["heads"]]
    draw.box("met5", tops[0].left, tops[0].bottom, tops[-1].right, 0)
    draw.label("met5", "lc", 0, -0.5)
    vdd_line = lines_over_heads(draw, [head[0] for head in centre_tap["heads"]], ["vdd"] * len(units))["vdd"]
    for one, other in zip(centre_tap["heads"], centre_tap["heads"][1:]):
        x = (one[0].right + other[0].left) / 2
        draw.stack("met2", "met4", x - 0.3, vdd_line[1], x + 0.3, vdd_line[3])
        draw.box("met4", x - 0.3, vdd_line[1], x + 0.3, 0)
    draw.label("met4", "vdd", x, -0.3)

    rows = {}
    rows["xcp"] = stack.row([pair_fingers("xm1", "xm2")], ["tn", "xs", "tp"], "tn")
    rows["miller"] = stack.row([pair_fingers("xm3", "xm4")], ["dp", "ms", "dn"], "gp")
    rows["switch"] = stack.row([["xsm"] * finger_count("xsm")], ["ms", "mt"])

    # SIDES
    sides = {sign: draw_side(draw, sign, rows) for sign in (-1, 1)}
    side_bottom = min(bottom for bottom, _ in sides.values())

    # TAIL SWITCH AND PARK DEVICE
    # The row is wider than the gap between the two sides, so it starts below them.
    stack.top = min(stack.top, side_bottom - ROW_GAP)
    park = finger_count("xpark") // 2
    rows["park"] = stack.row([["xpark"] * park + ["xsw"] * finger_count("xsw") + ["xpark"] * park],
                             ["xs", "xd", "vdd"], "en")
    vdd_target = (-STRAP / 2, vdd_line[1], STRAP / 2, vdd_line[3])
    strap(draw, -STRAP / 2, STRAP / 2, [vdd_target, rows["park"]["bus"]["vdd"]])

    # CHANNEL
    channel_top = min(stack.blocks[-1][1], side_bottom) - 1.0
    tracks = {"vbm": channel_top - 1.0, "en": channel_top - 3.0, "itune": channel_top - 3.0,
              "enb": channel_top - 5.0}
    stack.top = channel_top - CHANNEL

    # MILLER TAIL
    miller_tail = [stack.row(islands, ["mt", "mms", "itune", "dms"])
                   for islands in mirror_islands("xmm", "xdm", ROWS["miller_tail"])]
    units = degeneration_units("rmm", "rdm")
    block = stack.resistors(units, RES_GAP, range(len(units)))
    block["line"] = lines_over_heads(draw, [head[1] for head in block["heads"]],
                                     [{"rmm": "mms", "rdm": "dms"}[unit] for unit in units])
    stack.lines(block["line"])

    # CROSS-COUPLED TAIL
    tail = [stack.row(islands, ["xd", "mts", "dts", "itail"], "xg")
            for islands in mirror_islands("xmt", "xdt", ROWS["tail"])]
    units = degeneration_units("rmt", "rdt")
    chain = [index for index, unit in enumerate(units) if unit == "rdt"]
    if chain != list(range(chain[0], chain[0] + len(chain))) or len(chain) % 2 == 0:
        raise ValueError("the series units must be neighbours, and odd in number to end at the bottom")
    grounded = [index for index, unit in enumerate(units) if unit == "rmt"] + [chain[-1]]
    block = stack.resistors(units, RES_GAP, grounded)
    series(draw, [block["heads"][index] for index in chain], 0)
    names = [{"rmt": "mts"}.get(unit) for unit in units]
    names[chain[0]] = "dts"
    block["line"] = lines_over_heads(draw, [head[1] for head in block["heads"]], names)
    stack.lines(block["line"])

    # GATE FILTER
    units = ["rtf"] * RES["rtf"][2]
    filter_width, _ = resistor_block_size(units, FILTER_GAP)
    cap_islands = [["xctf"] * (finger_count("xctf") // ROWS["filter_cap"])]
    _, cap_width, _, _ = row_size(cap_islands, False, dummies=False)
    left = snap(-(filter_width + FILTER_SPACE + cap_width) / 2)
    top = stack.top
    filter_heads, filter_ring = resistor_block(draw, left, top, units, FILTER_GAP, [])
    free_end = series(draw, filter_heads, 1)
    cap_rows = []
    cap_centre = left + filter_width + FILTER_SPACE + cap_width / 2
    for _ in range(ROWS["filter_cap"]):
        cap_rows.append(place_row(draw, top, cap_islands, [], x_centre=cap_centre, dummies=False))
        top = cap_rows[-1]["ring"][1] - ROW_GAP
    for upper, lower in zip(cap_rows, cap_rows[1:]):
        bridge(draw, upper["ring"], lower["ring"])
    last_ring = stack.blocks[-1]
    bridge(draw, last_ring, filter_ring)
    bridge(draw, last_ring, cap_rows[0]["ring"])
    stack.bridges()
    draw.label("met1", "vss", *box_centre((last_ring[0], last_ring[1], last_ring[2], last_ring[1] + RING)))

    # STRAPS DOWN THE CENTRE
    for net, distances in STRAPS.items():
        targets = stack.nets[net]
        for sign, distance in itertools.product((-1, 1), distances):
            x = sign * distance
            strap(draw, x - STRAP / 2, x + STRAP / 2, targets)
        draw.label("met2", net, *box_centre(targets[0]))

    # en from both rows' gates, and enb from xpark's, to the right edge
    edge = PIN_RISER + STRAP / 2
    bars = []
    for name in ("switch", "park"):
        bar = rows[name]["bar"]["en"]
        draw.box("met2", bar[0], bar[1], max(bar[2], EN_STRAP + STRAP / 2), bar[3])
        bars.append((EN_STRAP - STRAP / 2, bar[1], EN_STRAP + STRAP / 2, bar[3]))
    for net, x, targets in (("en", EN_STRAP, bars), ("enb", ENB_STRAP, [rows["park"]["bar"]["enb"]])):
        y = tracks[net]
        strap(draw, x - STRAP / 2, x + STRAP / 2, targets, low=y - STRAP / 2)
        draw.via("via3", x - STRAP / 2, y - STRAP / 2, x + STRAP / 2, y + STRAP / 2)
        draw.box("met4", x - STRAP / 2, y - STRAP / 2, edge, y + STRAP / 2)
        draw.label("met4", net, edge - 0.5, y)

    # itune from the Miller tail to the left edge
    x = miller_tail[0]["ring"][0]
    y = tracks["itune"]
    strap(draw, x, x + STRAP, [row[kind]["itune"] for row in miller_tail for kind in ("bar", "bus")],
          high=y + STRAP / 2)
    draw.via("via3", x, y - STRAP / 2, x + STRAP, y + STRAP / 2)
    draw.box("met4", -edge, y - STRAP / 2, x + STRAP, y + STRAP / 2)
    draw.label("met4", "itune", -edge + 0.5, y)

    # itail from the tail diode to the filter and the left edge
    x = tail[0]["ring"][0]
    first = filter_heads[0][0]
    y = filter_ring[1] - 2.0
    draw.box("met2", first.left, y, first.right, first.top)
    draw.via("via1", first.left, first.bottom, first.right, first.top)
    draw.box("met2", min(x, first.left), y, max(x + STRAP, first.right), y + STRAP)
    strap(draw, x, x + STRAP, [row["bar"]["itail"] for row in tail] + [row["bus"]["itail"] for row in tail]
          + [(x, y, x + STRAP, y + STRAP)])
    draw.via("via3", x, y, x + STRAP, y + STRAP)
    draw.box("met4", -edge, y, x + STRAP, y + STRAP)
    draw.label("met4", "itail", -edge + 0.5, y + STRAP / 2)

    # xg joins the tail gates, the filter's far end and the capacitor
    x = tail[0]["ring"][2] - STRAP
    last = filter_heads[-1][free_end]
    if free_end:
        y = filter_ring[3] + 0.5
        draw.box("met2", last.left, last.bottom, last.right, y + STRAP)
    else:
        y = filter_ring[1] - 1.5 - STRAP
        draw.box("met2", last.left, y, last.right, last.top)
    draw.via("via1", last.left, last.bottom, last.right, last.top)
    draw.box("met2", last.left, y, x + STRAP, y + STRAP)
    cap_bars = []
    for row in cap_rows:
        bar = row["bar"]["xg"]
        draw.box("met2", bar[0], bar[1], max(bar[2], x + STRAP), bar[3])
        cap_bars.append((x, bar[1], x + STRAP, bar[3]))
    strap(draw, x, x + STRAP, [row["bar"]["xg"] for row in tail] + cap_bars + [(x, y, x + STRAP, y + STRAP)])
    draw.label("met2", "xg", *box_centre(tail[0]["bar"]["xg"]))

    # fast-settle switch beside the lower tail row, on the tail's own gate bars
    lower = tail[-1]
    islands = [["xsettle"]]
    _, width, above, below = row_size(islands, False, dummies=False)
    xg_bar, itail_bar = lower["bar"]["xg"], lower["bar"]["itail"]
    right = lower["ring"][0] - SETTLE_GAP
    top = snap((xg_bar[1] + itail_bar[3] + above + below) / 2)
    settle = place_row(draw, top, islands, ["xg", "itail"], x_centre=right - width / 2, dummies=False)
    ring_box = settle["ring"]
    for net, bar, x0 in (("xg", xg_bar, ring_box[0] + 0.1), ("itail", itail_bar, ring_box[2] - 0.1 - STRAP)):
        reach = (ring_box[0], bar[1], lower["ring"][0], bar[3])
        draw.box("met2", *reach)
        strap(draw, x0, x0 + STRAP, [reach, settle["bus"][net]])
    draw.box("met1", ring_box[2] - RING, ring_box[1], lower["ring"][0] + RING, ring_box[3])
    bar = settle["bar"]["settle"]
    draw.box("met2", -edge, bar[1], bar[0], bar[3])
    middle = (bar[1] + bar[3]) / 2
    draw.stack("met2", "met4", -edge, middle - 0.5, -edge + 1.0, middle + 0.5)
    draw.label("met4", "settle", -edge + 0.5, middle)

    # vbm from both bias resistors to the left edge
    y = tracks["vbm"]
    draw.box("met4", -edge, y - STRAP / 2, vbm_x() + STRAP / 2, y + STRAP / 2)
    draw.label("met4", "vbm", -edge + 0.5, y)
    for sign in (-1, 1):
        x = sign * vbm_x()
        draw.box("met3", x - STRAP / 2, y - STRAP / 2, x + STRAP / 2, sides[sign][1])
        draw.via("via3", x - STRAP / 2, y - STRAP / 2, x + STRAP / 2, y + STRAP / 2)


def vbm_x():
    return RB_INNER + RES["rb"][1] + 2 * HEAD - HEAD / 2


def draw_side(draw, sign, rows):
    """Cc, Cf, the load and the bias resistors of one side, and the wiring of its tank, drain and gate
    nets. Returns the lowest y that they use and the top of the vbm end's pad."""
    side = "p" if sign < 0 else "n"
    tank, drain, gate, coil = "t" + side, "d" + side, "g" + side, "l" + side

    # tank node up to the met5 band
    xcp = rows["xcp"]
    edge = xcp["ring"][2] if sign > 0 else -xcp["ring"][0]
    x0, x1 = span(sign, edge - 2.0, edge)
    strap(draw, x0, x1, [xcp["bar"][tank], xcp["bus"][tank]], high=-BAND)
    draw.stack("met3", "met5", x0, -BAND, x1, -TOP_MARGIN)
    cc_w, cc_l = MIM["xcc" + side]
    cf_w, cf_l = MIM["xcf" + side]
    cf_inner = CC_INNER + cc_w + MIM_GAP
    x0, x1 = span(sign, edge - 2.0, cf_inner + cf_w + 0.2)
    draw.box("met5", x0, -BAND, x1, 0)
    draw.label("met5", tank, sign * (edge + 3), -BAND / 2)

    # Cc and Cf under the band, bottom plates up to it
    cc_top, cc_tab = mim(draw, span(sign, CC_INNER, CC_INNER + cc_w)[0], MIM_TOP - cc_l, cc_w, cc_l, "top")
    _, cf_tab = mim(draw, span(sign, cf_inner, cf_inner + cf_w)[0], MIM_TOP - cf_l, cf_w, cf_l, "top")
    for tab in (cc_tab, cf_tab):
        draw.via("via4", tab.left, tab.bottom, tab.right, tab.top)

    # Miller gate to the top plate of Cc
    miller = rows["miller"]
    edge = miller["ring"][2] if sign > 0 else -miller["ring"][0]
    bar = miller["bar"][gate]
    if min(bar[3] + 0.3, cc_top.top) - max(bar[1] - 0.3, cc_top.bottom) < 0.3:
        raise ValueError(f"the {gate} bar does not face the top plate of Cc; move the MIMs")
    x0, x1 = span(sign, edge, edge + 1.7)
    draw.box("met2", x0, bar[1], x1, bar[3])
    x0, x1 = span(sign, edge + 0.5, edge + 1.7)
    draw.via("via2", x0, bar[1], x1, bar[3])
    draw.box("met3", x0, bar[1] - 0.3, x1, bar[3] + 0.3)
    draw.via("via3", x0, bar[1] - 0.3, x1, bar[3] + 0.3)
    x0, x1 = span(sign, edge + 0.5, CC_INNER + 0.5)
    draw.box("met4", x0, bar[1] - 0.3, x1, bar[3] + 0.3)
    draw.label("met4", gate, sign * (edge + 3), (bar[1] + bar[3]) / 2)

    # Miller drain to Cf and the loads, on a met3 run below the MIMs
    bus = miller["bus"][drain]
    x0, x1 = span(sign, edge, DRAIN_RISER + STRAP / 2)
    draw.box("met2", x0, bus[1], x1, bus[3])
    draw.label("met2", drain, sign * (edge - 1), (bus[1] + bus[3]) / 2)
    run_top = MIM_TOP - max(cc_l, cf_l) - 0.2 - RUN_BELOW_MIM
    run = (run_top - STRAP, run_top)
    riser = span(sign, DRAIN_RISER - STRAP / 2, DRAIN_RISER + STRAP / 2)
    strap(draw, *riser, [(riser[0], bus[1], riser[1], bus[3])], low=run[0])
    rl_w, rl_l, rl_count = RES["rl"]
    rl_outer = cf_inner + rl_count * (rl_w + RL_GAP) - RL_GAP
    x0, x1 = span(sign, DRAIN_RISER - STRAP / 2, rl_outer)
    draw.box("met3", x0, run[0], x1, run[1])
    cf_mid = cf_inner + cf_w / 2
    x0, x1 = span(sign, cf_mid - STRAP / 2, cf_mid + STRAP / 2)
    draw.via("via3", x0, run[0], x1, run[1])
    draw.box("met4", x0, run[0], x1, MIM_TOP - cf_l + 1.0)

    # load resistors in parallel, drain end up
    rl_top = run[0] - 1.0 - HEAD
    heads = []
    for index in range(rl_count):
        inner = cf_inner + index * (rl_w + RL_GAP)
        heads.append(resistor(draw, span(sign, inner, inner + rl_w)[0], rl_top - rl_l, rl_w, rl_l))
    for end, metal in ((1, "met3"), (0, "met4")):
        for head in heads:
            draw.stack("met1", metal, head[end].left, head[end].bottom, head[end].right, head[end].top)
    low_heads = [head[0] for head in heads]
    top_heads = [head[1] for head in heads]
    x0, x1 = span(sign, cf_inner, rl_outer)
    draw.box("met3", x0, min(h.bottom for h in top_heads), x1, run[1])
    x0, x1 = span(sign, cf_inner, PIN_RISER + STRAP / 2)
    low_bottom, low_top = min(h.bottom for h in low_heads), max(h.top for h in low_heads)
    draw.box("met4", x0, low_bottom, x1, low_top)
    x0, x1 = span(sign, PIN_RISER - STRAP / 2, PIN_RISER + STRAP / 2)
    draw.box("met4", x0, low_bottom, x1, 0)
    draw.label("met4", coil, sign * PIN_RISER, -0.5)

    # bias resistor across, under Cc: gate end inward, vbm end outward
    rb_w, rb_l, rb_count = RES["rb"]
    if rb_count != 1:
        raise ValueError("the bias resistor is drawn as one unit")
    rb_y = run[0] - 1.0 - 1.27 - rb_w
    length = rb_l + 2 * HEAD
    x_start = span(sign, RB_INNER, RB_INNER + length)[0] + HEAD
    resistor(draw, x_start, rb_y, rb_w, rb_l, across=True)
    pad_x = sign * (RB_INNER + HEAD / 2)
    draw.box("met1", pad_x - 0.5, rb_y - 0.5, pad_x + 0.5, rb_y + rb_w + 0.5)
    draw.stack("met1", "met4", pad_x - 0.5, rb_y + rb_w / 2 - 0.5, pad_x + 0.5, rb_y + rb_w / 2 + 0.5)
    x0, x1 = span(sign, RB_INNER + HEAD / 2 - 0.5, CC_INNER + 1.2)
    draw.box("met4", x0, rb_y + rb_w / 2 - 0.5, x1, rb_y + rb_w / 2 + 0.5)
    x0, x1 = span(sign, CC_INNER + 0.2, CC_INNER + 1.2)
    draw.box("met4", x0, rb_y + rb_w / 2 - 0.5, x1, MIM_TOP - cc_l + 1.0)
    pad_x = sign * vbm_x()
    draw.box("met1", pad_x - 0.5, rb_y - 0.5, pad_x + 0.5, rb_y + rb_w + 0.5)
    draw.stack("met1", "met3", pad_x - 0.5, rb_y + rb_w / 2 - 0.5, pad_x + 0.5, rb_y + rb_w / 2 + 0.5)
    return min(low_bottom, rb_y - 0.5), rb_y + rb_w / 2 + 0.5


def render(gds, png, width=640, height=1200):
    """A picture of the drawn core in the kit's layer colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(pathlib.Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv):
    if len(argv) not in (1, 2):
        raise SystemExit("usage: spalm_core.py OUT.gds [OUT.png]")
    path = pathlib.Path(argv[0])
    path.parent.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("spalm_core")
    build_core(Drawing(layout, cell))
    layout.write(str(path))
    if len(argv) == 2:
        render(path, argv[1])


if __name__ == "__main__":
    main(sys.argv[1:])

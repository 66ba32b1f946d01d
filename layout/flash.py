import sys

import klayout.db as db

LAYER = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
         "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20), "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44),
         "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
         "met4": (71, 20), "capm": (89, 44)}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
LEVELS = ["li", "met1", "met2", "met3", "met4"]
CUTS = {"met1": ("mcon", 0.17, 0.33, 0.29), "met2": ("via", 0.15, 0.32, 0.32), "met3": ("via2", 0.2, 0.37, 0.5),
        "met4": ("via3", 0.2, 0.5, 0.5)}  # cut below the level: name, size, pad below, pad on the level

layout = db.Layout()
layout.dbu = 0.001
shapes = []  # (cell, layer, box, net) of everything drawn with a net, for --check


def nm(value):
    return int(round(value * 1000))


def rect(cell, layer, x1, y1, x2, y2, net=None):
    box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    cell.shapes(layout.layer(*LAYER[layer])).insert(box)
    if net:
        shapes.append((cell.name, layer, box, net))


def label(cell, level, x, y, text):
    cell.shapes(layout.layer(*LABEL[level])).insert(db.Text(text, nm(x), nm(y)))


def square(cell, layer, x, y, size, net=None):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)


def stack(cell, x, y, low, high, net=None):
    """Cuts and pads from level low up to level high, centred on (x, y)."""
    for level in LEVELS[LEVELS.index(low) + 1:LEVELS.index(high) + 1]:
        cut, size, below, above = CUTS[level]
        square(cell, LEVELS[LEVELS.index(level) - 1], x, y, below, net)
        square(cell, cut, x, y, size)
        square(cell, level, x, y, above, net)


def wire(cell, layer, x1, y1, x2, y2, width, net=None):
    """A straight wire between two centre points, its ends squared off half a width beyond them."""
    half = width / 2
    rect(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half, net)


def column(cell, layer, x, y1, y2, size, pitch):
    """Square cuts centred on x, spread evenly between the edges y1 and y2."""
    count = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    start = (y1 + y2) / 2 - ((count - 1) * pitch + size) / 2
    for n in range(count):
        rect(cell, layer, x - size / 2, start + n * pitch, x + size / 2, start + n * pitch + size)
    return start, start + (count - 1) * pitch + size


def row(cell, layer, x1, x2, y, size, pitch):
    count = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    start = (x1 + x2) / 2 - ((count - 1) * pitch + size) / 2
    for n in range(count):
        rect(cell, layer, start + n * pitch, y - size / 2, start + n * pitch + size, y + size / 2)


# DEVICES

def mos(cell, kind, x, y, w, l, sd, gates, down=True, implant=True):
    """Fingers along x from the lower left corner (x, y) of the diffusion. sd names the nets of the source and drain
    strips, gates those of the gates. Gate contacts lie below the diffusion (down) or above it, and the strips leave
    by the other side. Returns the strips' and the gates' terminals, each as (net, x, y) on its met1."""
    strip = max(0.29, 0.54 - l)  # contacted gates on one side need 0.54 um of pitch
    pitch = strip + l
    length = len(sd) * strip + len(gates) * l
    rect(cell, "diff", x, y, x + length, y + w)
    if implant:
        rect(cell, "nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + length + 0.125, y + w + 0.125)
    strips, contacts = [], []
    sign = -1 if down else 1
    for n, net in enumerate(sd):
        centre = x + n * pitch + strip / 2
        low, high = column(cell, "licon", centre, y + 0.06, y + w - 0.06, 0.17, 0.34)
        rect(cell, "li", centre - 0.085, low - 0.08, centre + 0.085, high + 0.08, net)
        column(cell, "mcon", centre, low, high, 0.17, 0.36)
        rect(cell, "met1", centre - 0.13, low - 0.08, centre + 0.13, high + 0.08, net)
        strips.append((net, centre, high if down else low))
    edge = y if down else y + w
    cut = edge + sign * 0.32
    for n, net in enumerate(gates):
        centre = x + strip + n * pitch + l / 2
        near, far = edge + sign * 0.155, edge + sign * 0.485
        rect(cell, "poly", centre - l / 2, y + w + 0.13 if down else y - 0.13, centre + l / 2, near, net)
        half = max(l, 0.33) / 2
        rect(cell, "poly", centre - half, near, centre + half, far, net)
        square(cell, "licon", centre, cut, 0.17)
        rect(cell, "li", centre - 0.165, cut - 0.085, centre + 0.165, cut + 0.085, net)
        square(cell, "mcon", centre, cut, 0.17)
        square(cell, "met1", centre, cut, 0.29, net)
        contacts.append((net, centre, cut))
    if gates:
        first, last = x + strip + l / 2, x + strip + (len(gates) - 1) * pitch + l / 2
        rect(cell, "npc", first - 0.185, cut - 0.185, last + 0.185, cut + 0.185)
    return strips, contacts


def tracks(y, nets, pitch=0.48):
    """Centre lines of met2 tracks stacked upwards from y."""
    return {net: y + n * pitch for n, net in enumerate(nets)}


def drop(cell, terminals, channel, nets=None):
    """met1 from each terminal whose net has a track in the channel to that track, and a via onto it. Returns the
    x extent of each track's vias."""
    reached = {}
    for net, x, y in terminals:
        if net in channel and (nets is None or net in nets):
            wire(cell, "met1", x, y, x, channel[net], 0.26, net)
            stack(cell, x, channel[net], "met1", "met2", net)
            low, high = reached.get(net, (x, x))
            reached[net] = (min(low, x), max(high, x))
    return reached


def run(cell, channel, reached, spans=None):
    """The met2 tracks of a channel, each over its vias, or over the span given for it."""
    for net, y in channel.items():
        x1, x2 = (spans or {}).get(net) or reached.get(net, (None, None))
        if x1 is not None:
            wire(cell, "met2", x1, y, x2, y, 0.26, net)


def tap(cell, kind, x1, x2, y, net):
    """A substrate (p) or well (n) tie along x, 0.29 um high from y, with met1 over it."""
    rect(cell, "tap", x1, y, x2, y + 0.29)
    rect(cell, "psdm" if kind == "p" else "nsdm", x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.415)
    row(cell, "licon", x1 + 0.12, x2 - 0.12, y + 0.145, 0.17, 0.34)
    rect(cell, "li", x1, y, x2, y + 0.29, net)
    row(cell, "mcon", x1 + 0.06, x2 - 0.06, y + 0.145, 0.17, 0.36)
    rect(cell, "met1", x1, y, x2, y + 0.29, net)


RES_WIDTH, HEAD = 1.41, 2.08


def resistor(cell, x, y, l, bottom, top):
    """A res_high_po strip of 1.41 um standing on (x, y); each head carries a met1 pad. Implants are the group's."""
    rect(cell, "poly", x, y, x + RES_WIDTH, y + l + 2 * HEAD)
    rect(cell, "polyres", x, y + HEAD, x + RES_WIDTH, y + HEAD + l)
    for net, start, sign in ((bottom, y + HEAD, -1), (top, y + HEAD + l, 1)):
        for offset in (0.255, 0.965):
            rect(cell, "licon", x + offset, start, x + offset + 0.19, start + sign * 2.0)
        rect(cell, "li", x, start - sign * 0.08, x + RES_WIDTH, start + sign * HEAD, net)
        for n in range(4):
            column(cell, "mcon", x + 0.165 + n * 0.36, min(start, start + sign * 2.0), max(start, start + sign * 2.0), 0.17, 0.36)
        rect(cell, "met1", x + 0.05, start - sign * 0.055, x + RES_WIDTH - 0.05, start + sign * 2.05, net)


def resistor_implants(cell, x1, y1, x2, y2):
    """psdm, rpm and npc around a group of strips whose poly spans the box."""
    rect(cell, "psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    rect(cell, "rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    rect(cell, "npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)


def mim(cell, x, y, size, net):
    """capm of size by size um with its via3 array and met4 top plate; the met3 bottom plate is the caller's."""
    rect(cell, "capm", x, y, x + size, y + size)
    count = int((size - 0.6 - 0.2) / 0.4) + 1
    start = x + size / 2 - ((count - 1) * 0.4 + 0.2) / 2
    for i in range(count):
        for j in range(count):
            rect(cell, "via3", start + i * 0.4, start - x + y + j * 0.4, start + i * 0.4 + 0.2, start - x + y + j * 0.4 + 0.2)
    rect(cell, "met4", x + 0.195, y + 0.195, x + size - 0.195, y + size - 0.195, net)


# COMPARATOR COLUMN
# Every comparator is a column of PITCH um. Its load resistors stand on the left as four strips in the order
# A B B A; tails, input quad, latch pair, NMOS and PMOS rows stack up on the right, with met2 tracks in the
# channels between them and met1 lanes that cross the rows. Lines that every column carries run the whole pitch,
# so that columns placed side by side join them.

PITCH = 26.0
STRIPS = [0.6 + n * 1.91 for n in range(4)]
LOAD = 45.0  # two of these in series make each 90 um load resistor
RES_BOTTOM = 0.5
TAP_X = 8.6  # vertical substrate tie beside the resistors
PA_LANE, PB_LANE = 9.3, 9.75
REF_A_X, REF_B_X = 0.2, 1.0
LANES = {"xp": 9.3, "xn": 9.8, "on": 15.85, "op": 16.65, "set": 19.85, "rst": 20.35}
CK_LANE, VDDA_LANE, SHEET_VIA = 24.6, 25.2, 25.0
CAP_X, CAP_Y, CAP = 0.8, 27.0, 22.0
SHEET = (0.0, 26.7, PITCH, 49.4)

C0 = tracks(1.1, ["nb"])
C1 = tracks(3.5, ["vdda", "vssa", "pta", "ptb", "pa", "pb"])
C2 = tracks(13.5, ["inp", "inn", "ref_a", "ref_b", "pa", "pb", "ck"])
# on and op have other tracks between them in every channel, because coupling between them counts twice in
# regeneration.
C3 = tracks(21.9, ["vssa", "tail", "xn", "xp", "set", "op", "rst", "on"])
MIDDLE = tracks(28.9, ["vssa", "xn", "xp", "op", "set", "rst", "on", "q", "qb", "up", "dn", "vdda"])
C5 = tracks(40.0, ["op", "ck", "on", "set", "rst"])
BOTTOM_VSSA, TOP_VDDA = 0.445, 42.745
GLOBAL = [("vssa", BOTTOM_VSSA), ("nb", C0["nb"]), ("vdda", C1["vdda"]), ("vssa", C1["vssa"]), ("inp", C2["inp"]),
          ("inn", C2["inn"]), ("ck", C2["ck"]), ("vssa", C3["vssa"]), ("vssa", MIDDLE["vssa"]),
          ("vdda", MIDDLE["vdda"]), ("ck", C5["ck"]), ("vdda", TOP_VDDA)]

TAILS = (10.99, 1.9, 1, 1, ["pta", "vssa", "ptb", "vssa", "pta"], ["nb"] * 4)
QUAD = [(10.2, 6.6, 6, 0.5, ["pa", "pta", "pb", "pta", "pa"], ["inp", "ref_a", "ref_a", "inp"]),
        (14.25, 6.6, 6, 0.5, ["pb", "ptb", "pa", "ptb", "pb"], ["inn", "ref_b", "ref_b", "inn"])]
# The latch pair has its drains between fingers, A A B B B B A A, since the outer strips of A B B A would give
# xp twice the junction of xn, and a StrongARM turns such an imbalance into tens of mV of offset.
LATCH = [(11.0, 17.2, 2, 0.3, ["tail", "xp", "tail", "xn", "tail", "xn", "tail", "xp", "tail"], ["pb", "pb", "pa", "pa", "pa", "pa", "pb", "pb"]),
         (16.6, 17.2, 2, 0.15, ["tail", "vssa"], ["ck"])]
NMOS = [(10.3, 26.2, 2, 0.15, ["xp", "on", "xp"], ["op", "op"]),
        (12.04, 26.2, 2, 0.15, ["xn", "op", "xn"], ["on", "on"]),
        (16.9, 26.2, 0.84, 0.15, ["set", "sm", "vssa", "rm", "rst"], ["rst", "on", "op", "set"]),
        (20.75, 26.2, 2, 0.15, ["q", "vssa", "qb"], ["rst", "set"]),
        (22.65, 26.2, 1, 0.15, ["up", "vssa", "dn"], ["on", "op"])]
PMOS = [(10.3, 35.0, 2, 0.15, ["on", "vdda", "op"], ["op", "on"]),
        (12.2, 35.0, 0.84, 0.15, ["on", "vdda", "op"], ["ck", "ck"]),
        (14.1, 35.0, 0.84, 0.15, ["xn", "vdda", "xp"], ["ck", "ck"]),
        (16.9, 35.0, 0.84, 0.15, ["vdda", "set", "vdda", "rst", "vdda"], ["on", "rst", "set", "op"]),
        (20.75, 35.0, 4, 0.15, ["q", "vdda", "qb"], ["rst", "set"]),
        (22.65, 35.0, 0.84, 0.15, ["up", "vdda", "dn"], ["on", "op"])]
NWELL = (9.9, 34.4, 24.5, 43.3)


def devices(cell, kind, rows, down):
    """(strips, gates) of a row of devices."""
    found = [mos(cell, kind, x, y, w, l, sd, gates, down, implant=False) for x, y, w, l, sd, gates in rows]
    # one implant for the row, since the gaps between devices are narrower than its spacing
    implant = db.Region()
    for x, y, w, l, sd, gates in rows:
        length = len(sd) * max(0.29, 0.54 - l) + len(gates) * l
        implant.insert(db.Box(nm(x - 0.125), nm(y - 0.125), nm(x + length + 0.125), nm(y + w + 0.125)))
    cell.shapes(layout.layer(*LAYER["nsdm" if kind == "n" else "psdm"])).insert(implant.sized(200).sized(-200))
    return [one for strips, _ in found for one in strips], [one for _, gates in found for one in gates]


def channel(cell, nets, terminals, spans=None):
    run(cell, nets, drop(cell, terminals, nets), spans)


def lane(cell, net, x, levels):
    """A met1 lane at x joining the met2 tracks at the heights given."""
    wire(cell, "met1", x, min(levels), x, max(levels), 0.26, net)
    for y in levels:
        stack(cell, x, y, "met1", "met2", net)


def globals_(cell):
    for net, y in GLOBAL:
        wire(cell, "met2", 0.13, y, PITCH - 0.13, y, 0.26, net)
    rect(cell, "met3", *SHEET, net="vssa")


def load_resistors(cell, nets):
    """Strips A1 B1 B2 A2: the bottom heads carry vdda, vdda, pb and pa, the top heads the two links."""
    bottoms, tops = nets
    for x, bottom, top in zip(STRIPS, bottoms, tops):
        resistor(cell, x, RES_BOTTOM, LOAD, bottom, top)
    resistor_implants(cell, STRIPS[0], RES_BOTTOM, STRIPS[-1] + RES_WIDTH, RES_BOTTOM + LOAD + 2 * HEAD)


def substrate_ties(cell):
    tap(cell, "p", TAP_X, PITCH - 0.6, 0.3, "vssa")
    rect(cell, "tap", TAP_X, 0.3, TAP_X + 0.29, 28.2)
    rect(cell, "psdm", TAP_X - 0.125, 0.175, TAP_X + 0.415, 28.325)
    column(cell, "licon", TAP_X + 0.145, 0.8, 28.08, 0.17, 0.34)
    rect(cell, "li", TAP_X, 0.3, TAP_X + 0.29, 28.2, "vssa")
    column(cell, "mcon", TAP_X + 0.145, 0.8, 28.14, 0.17, 0.36)
    rect(cell, "met1", TAP_X, 0.3, TAP_X + 0.29, MIDDLE["vssa"], "vssa")
    for y in (BOTTOM_VSSA, C1["vssa"], C3["vssa"], MIDDLE["vssa"]):
        stack(cell, TAP_X + 0.145, y, "met1", "met2", "vssa")
    tap(cell, "p", 17.9, 24.2, 21.35, "vssa")  # the NMOS row's right end lies too far from the other ties
    for x in (20.0, 23.0):
        wire(cell, "met1", x, 21.5, x, C3["vssa"], 0.32, "vssa")
        stack(cell, x, C3["vssa"], "met1", "met2", "vssa")


def comparator(cell):
    globals_(cell)
    substrate_ties(cell)
    load_resistors(cell, (["vdda", "vdda", "pb", "pa"], ["link0", "link1", "link1", "link0"]))
    centres = [x + RES_WIDTH / 2 for x in STRIPS]
    for x, net in zip(centres, ["vdda", "vdda", "pb", "pa"]):
        wire(cell, "met1", x, RES_BOTTOM + 1.6, x, C1[net], 0.26, net)
        stack(cell, x, C1[net], "met1", "met2", net)
    top = RES_BOTTOM + LOAD + 2 * HEAD
    for (a, b), y in (((0, 3), top - 0.5), ((1, 2), top - 1.4)):
        for n in (a, b):
            stack(cell, centres[n], y, "met1", "met2", f"link{a}")
        wire(cell, "met2", centres[a], y, centres[b], y, 0.26, f"link{a}")

    tails, tail_gates = mos(cell, "n", *TAILS, down=True)
    quad, quad_gates = devices(cell, "n", QUAD, down=False)
    latch, latch_gates = devices(cell, "n", LATCH, down=True)
    nmos, nmos_gates = devices(cell, "n", NMOS, down=True)
    pmos, pmos_gates = devices(cell, "p", PMOS, down=False)
    rect(cell, "nwell", *NWELL)
    tap(cell, "n", 10.2, 24.2, 42.6, "vdda")
    for x in (10.4, 17.0, 24.0):
        stack(cell, x, TOP_VDDA, "met1", "met2", "vdda")

    # channels
    def span(net, terminals, *lanes):
        xs = [x for n, x, _ in terminals if n == net] + list(lanes)
        return min(xs), max(xs)

    channel(cell, C0, tail_gates)
    channel(cell, C1, tails + quad, {"pa": span("pa", quad, centres[3]), "pb": span("pb", quad, centres[2] - 2.8)})
    channel(cell, C2, quad_gates + latch_gates, {"ref_a": span("ref_a", quad_gates, REF_A_X), "ref_b": span("ref_b", quad_gates, REF_B_X),
                                                 "pa": span("pa", latch_gates, PA_LANE), "pb": span("pb", latch_gates, PB_LANE)})
    lane(cell, "pa", PA_LANE, [C1["pa"], C2["pa"]])
    lane(cell, "pb", PB_LANE, [C1["pb"], C2["pb"]])
    c3 = {net: span(net, latch + nmos_gates, x) for net, x in LANES.items()}
    middle = {net: span(net, nmos + pmos, x) for net, x in LANES.items()}
    c5 = {net: span(net, pmos_gates, x) for net, x in LANES.items() if net in C5}
    # The latch's two sides carry equal met2, so that their capacitances match: each shorter track runs on as far
    # as its partner does.
    c3["on"], c5["on"] = c3["op"], (c5["op"][0], c5["on"][1])
    c3["xn"] = (c3["xn"][0], c3["xp"][1] + 2.1)
    middle["xn"] = (middle["xn"][0], middle["xp"][1] + LANES["xn"] - LANES["xp"])
    middle["on"] = (middle["on"][0], middle["on"][1] + 2.4)  # for op's longer gate drops in C3
    channel(cell, C3, latch + nmos_gates, c3)
    channel(cell, MIDDLE, nmos + pmos, middle)
    channel(cell, C5, pmos_gates, c5)
    for net in ("xp", "xn"):
        lane(cell, net, LANES[net], [C3[net], MIDDLE[net]])
    for net in ("on", "op", "set", "rst"):
        lane(cell, net, LANES[net], [C3[net], MIDDLE[net], C5[net]])
    lane(cell, "ck", CK_LANE, [C2["ck"], C5["ck"]])
    lane(cell, "vdda", VDDA_LANE, [C1["vdda"], MIDDLE["vdda"], TOP_VDDA])

    # reference inputs
    for x, net in ((REF_A_X, "ref_a"), (REF_B_X, "ref_b")):
        wire(cell, "met3", x, 0, x, C2[net], 0.3, net)
        stack(cell, x, C2[net], "met2", "met3", net)
    stack(cell, SHEET_VIA, MIDDLE["vssa"], "met2", "met3", "vssa")
    outputs = {net: next(x for n, x, _ in nmos if n == net) for net in ("q", "qb", "up", "dn")}

    for net, level, x, y in (("vdda", "met2", 0.5, C1["vdda"]), ("vssa", "met2", 0.5, C1["vssa"]),
                             ("ck", "met2", 0.5, C2["ck"]), ("nb", "met2", 0.5, C0["nb"]),
                             ("inp", "met2", 0.5, C2["inp"]), ("inn", "met2", 0.5, C2["inn"]),
                             ("ref_a", "met3", REF_A_X, 0.3), ("ref_b", "met3", REF_B_X, 0.3)):
        label(cell, level, x, y, net)
    for net, x in outputs.items():
        label(cell, "met2", x, MIDDLE[net], net)
    return outputs


def dummy(cell):
    """The edge column: the load strips and the matched devices as drawn in a comparator, every one shorted to vssa."""
    globals_(cell)
    substrate_ties(cell)
    load_resistors(cell, (["vssa"] * 4, ["vssa"] * 4))
    top = RES_BOTTOM + LOAD + 2 * HEAD
    rect(cell, "met1", STRIPS[0] + 0.05, RES_BOTTOM + 1.0, TAP_X + 0.29, RES_BOTTOM + 1.6, "vssa")
    rect(cell, "met1", STRIPS[0] + 0.05, top - 1.3, STRIPS[-1] + RES_WIDTH - 0.05, top - 0.7, "vssa")
    stack(cell, STRIPS[0] + 0.5, top - 1.0, "met1", "met3", "vssa")
    rows = [[TAILS], QUAD, LATCH]
    for group, down in zip(rows, (True, False, True)):
        devices(cell, "n", [(x, y, w, l, ["vssa"] * len(sd), ["vssa"] * len(gates)) for x, y, w, l, sd, gates in group], down)
        x2 = max(x + len(sd) * max(0.29, 0.54 - l) + len(gates) * l for x, y, w, l, sd, gates in group)
        y1, y2 = min(y for _, y, *_ in group), max(y + w for _, y, w, *_ in group)
        rect(cell, "met1", TAP_X, y1 - 0.46 if down else y1, x2, y2 if down else y2 + 0.46, "vssa")


# LADDER AND REFERENCE BUS
# The ladder runs from lad_bot on the left to lad_top on the right, centred under the middle of the array, so
# that the two halves of every threshold lie mirrored about one point and a linear gradient cancels in each.
# Its units are strips whose nodes alternate between top and bottom heads; a dummy strip closes each end.

COMPARATORS = 16
BUS_TOP, BUS_PITCH = -1.2, 0.6
LADDER_PITCH, UNIT = 1.91, 3.13


def taps(j):
    """(ref_a, ref_b) of comparator j, as the schematic wires them."""
    m = j - 8 if j >= 9 else 9 - j
    high = "lad_top" if m == 8 else f"tap_p_{m}"
    low = "lad_bot" if m == 8 else f"tap_n_{m}"
    return (high, low) if j >= 9 else (low, high)


def node(side, m):
    return ("lad_top" if side == "p" else "lad_bot") if m == 8 else f"tap_{side}_{m}"


def ladder_units():
    """(bottom node, top node) of each strip from left to right, dummies included. The right half mirrors the left."""
    left = [(node("n", 8), node("n", 8))]
    for m in range(8, 1, -1):
        low, high = node("n", m), node("n", m - 1)
        left.append((low, high) if m % 2 == 0 else (high, low))
    left += [("vcm", "tap_n_1"), ("vcm", "tap_n_1")]
    return left + [tuple(one.replace("_n_", "_p_").replace("lad_bot", "lad_top") for one in unit) for unit in reversed(left)]


def foot(net):
    """The strip that carries a node's riser to the bus: one a strip, mirrored about the middle."""
    side, m = ("n", 8) if net == "lad_bot" else ("p", 8) if net == "lad_top" else (net[4], int(net[6]))
    return 9 - m if side == "n" else 10 + m


def ladder(cell, x0, y0):
    """Draws the ladder with its left edge at x0 and its bottom at y0. Returns {node: (x, y) of its riser foot}."""
    strips = ladder_units()
    height = UNIT + 2 * HEAD
    for k, (bottom, top) in enumerate(strips):
        resistor(cell, x0 + k * LADDER_PITCH, y0, UNIT, bottom, top)
    resistor_implants(cell, x0, y0, x0 + (len(strips) - 1) * LADDER_PITCH + RES_WIDTH, y0 + height)
    feet = {}
    for end, y in ((0, y0 + 1.0), (1, y0 + height - 1.0)):
        k = 0
        while k < len(strips):
            first = k
            while k + 1 < len(strips) and strips[k + 1][end] == strips[first][end]:
                k += 1
            net = strips[first][end]
            rect(cell, "met1", x0 + first * LADDER_PITCH + 0.05, y - 0.5, x0 + k * LADDER_PITCH + RES_WIDTH - 0.05, y + 0.5, net)
            k += 1
    for k in (0, len(strips) - 1):  # a dummy's heads are joined, so it is a shorted device
        wire(cell, "met1", x0 + k * LADDER_PITCH + 0.705, y0 + 1.0, x0 + k * LADDER_PITCH + 0.705, y0 + height - 1.0, 0.6, strips[k][0])
    for net in {one for unit in strips for one in unit} - {"vcm"}:
        k = foot(net)
        feet[net] = (x0 + k * LADDER_PITCH + 0.705, y0 + 1.0 if strips[k][0] == net else y0 + height - 1.0)
    return feet


# CLOCK BUFFER AND BIAS

def inverter_chain(cell, x0, y0):
    """Four stages from clk to ck with a taper of about 2.6. NMOS below, PMOS above, gates in the middle channel."""
    # input, output, NMOS finger width and count, PMOS finger width and count
    stages = [("clk", "c1", 1, 1, 2, 1), ("c1", "c2", 2.6, 1, 2.5, 2), ("c2", "c3", 3.4, 2, 3.25, 4), ("c3", "ck", 3.0, 6, 4.25, 8)]
    bottom = tracks(y0 + 0.9, ["vssa", "c1", "c2", "c3", "ck"])
    middle = tracks(y0 + 7.6, ["clk", "c1", "c2", "c3"])
    top = tracks(y0 + 14.8, ["vdda", "c1", "c2", "c3", "ck"])
    lanes = {"c1": x0 + 3.5, "c2": x0 + 6.0, "c3": x0 + 9.6, "ck": x0 + 15.4}
    starts = [x0 + 2.0, x0 + 4.0, x0 + 6.5, x0 + 10.1]
    nrows, prows = [], []
    for x, (gate, out, wn, fn, wp, fp) in zip(starts, stages):
        nrows.append((x, y0 + 3.2, wn, 0.15, [out if n % 2 == 0 else "vssa" for n in range(fn + 1)], [gate] * fn))
        prows.append((x, y0 + 9.9, wp, 0.15, [out if n % 2 == 0 else "vdda" for n in range(fp + 1)], [gate] * fp))
    nstrips, ngates = devices(cell, "n", nrows, down=False)
    pstrips, pgates = devices(cell, "p", prows, down=True)
    rect(cell, "nwell", x0 + 0.7, y0 + 9.3, x0 + 17.1, y0 + 17.9)

    def span(net, terminals):
        xs = [x for n, x, _ in terminals if n == net] + ([lanes[net]] if net in lanes else [])
        return (min(xs), max(xs)) if xs else None

    channel(cell, bottom, nstrips, {net: span(net, nstrips) for net in bottom})
    channel(cell, middle, ngates + pgates, {net: span(net, ngates + pgates) for net in middle if net != "clk"})
    channel(cell, top, pstrips, {net: span(net, pstrips) for net in top} | {"ck": (x0 + 5.0, x0 + 22.0)})
    for net, x in lanes.items():
        lane(cell, net, x, [bottom[net], top[net]] + ([middle[net]] if net in middle else []))
    tap(cell, "p", x0 + 1.0, x0 + 16.8, y0 + 0.1, "vssa")
    tap(cell, "n", x0 + 1.0, x0 + 16.8, y0 + 17.2, "vdda")
    for x in (x0 + 1.3, x0 + 16.3):
        wire(cell, "met1", x, y0 + 0.25, x, bottom["vssa"], 0.32, "vssa")
        stack(cell, x, bottom["vssa"], "met1", "met2", "vssa")
        wire(cell, "met1", x, y0 + 17.35, x, top["vdda"], 0.32, "vdda")
        stack(cell, x, top["vdda"], "met1", "met2", "vdda")
    wire(cell, "met2", x0 + 1.3, bottom["vssa"], x0 + 22.0, bottom["vssa"], 0.26, "vssa")
    wire(cell, "met2", x0 + 1.3, top["vdda"], x0 + 23.0, top["vdda"], 0.26, "vdda")
    label(cell, "met2", x0 + 2.5, middle["clk"], "clk")
    return {"ck": (x0 + 20.0, top["ck"]), "vssa": (x0 + 22.0, bottom["vssa"]), "vdda": (x0 + 23.0, top["vdda"])}


def bias(cell, x0, y0):
    """The preamplifier current mirror: ib's diode and its copy as A B B A A B B A, and nb's diode below them."""
    bottom = tracks(y0 + 0.9, ["vssa", "nb"])
    middle = tracks(y0 + 5.0, ["nb", "ib"])
    top = tracks(y0 + 13.4, ["vdda", "ib", "nb"])
    lanes = {"nb": x0 + 2.0, "ib": x0 + 2.6}
    nstrips, ngates = devices(cell, "n", [(x0 + 4.0, y0 + 2.0, 2.5, 1, ["vssa", "nb", "vssa"], ["nb", "nb"])], down=False)
    pstrips, pgates = devices(cell, "p", [(x0 + 4.0, y0 + 6.6, 6, 0.25, ["ib", "vdda", "nb", "vdda", "ib", "vdda", "nb", "vdda", "ib"], ["ib"] * 8)], down=True)
    rect(cell, "nwell", x0 + 3.4, y0 + 6.0, x0 + 11.0, y0 + 16.3)

    def span(net, terminals):
        xs = [x for n, x, _ in terminals if n == net] + ([lanes[net]] if net in lanes else [])
        return (min(xs), max(xs))

    channel(cell, bottom, nstrips, {"nb": span("nb", nstrips), "vssa": (x0 + 1.0, x0 + 22.0)})
    channel(cell, middle, ngates + pgates, {net: span(net, ngates + pgates) for net in middle})
    channel(cell, top, pstrips, {"ib": span("ib", pstrips), "nb": (x0 + 2.0, x0 + 20.0), "vdda": (x0 + 4.0, x0 + 23.0)})
    lane(cell, "nb", lanes["nb"], [bottom["nb"], middle["nb"], top["nb"]])
    lane(cell, "ib", lanes["ib"], [middle["ib"], top["ib"]])
    tap(cell, "p", x0 + 3.5, x0 + 10.6, y0 + 0.1, "vssa")
    tap(cell, "n", x0 + 4.0, x0 + 10.6, y0 + 15.5, "vdda")
    for x in (x0 + 9.6, x0 + 10.2):
        wire(cell, "met1", x, y0 + 0.25, x, bottom["vssa"], 0.32, "vssa")
        stack(cell, x, bottom["vssa"], "met1", "met2", "vssa")
        wire(cell, "met1", x, y0 + 15.65, x, top["vdda"], 0.32, "vdda")
        stack(cell, x, top["vdda"], "met1", "met2", "vdda")
    label(cell, "met2", x0 + 3.0, middle["ib"], "ib")
    return {"nb": (x0 + 20.0, top["nb"]), "vssa": (x0 + 22.0, bottom["vssa"]), "vdda": (x0 + 23.0, top["vdda"])}


def riser(cell, net, x, y1, y2):
    """met3 from a met2 track at y1 to another at y2."""
    wire(cell, "met3", x, y1, x, y2, 0.3, net)
    stack(cell, x, y1, "met2", "met3", net)
    stack(cell, x, y2, "met2", "met3", net)


# ARRAY

def flash(cell):
    comparator_cell = layout.create_cell("flash_comparator")
    outputs = comparator(comparator_cell)
    dummy_cell = layout.create_cell("flash_dummy")
    dummy(dummy_cell)
    columns = COMPARATORS + 2
    for k in range(columns):
        part = dummy_cell if k in (0, columns - 1) else comparator_cell
        cell.insert(db.CellInstArray(part.cell_index(), db.Trans(nm(k * PITCH), 0)))

    # tap capacitors, each on its comparator's ref_a
    for j in range(1, COMPARATORS + 1):
        x = j * PITCH
        net = taps(j)[0]
        wire(cell, "met3", x + REF_A_X, C2["ref_a"], x + REF_A_X, C2["ref_a"] + 0.6, 0.5, net)
        stack(cell, x + REF_A_X, C2["ref_a"] + 0.6, "met3", "met4", net)
        wire(cell, "met4", x + REF_A_X, C2["ref_a"] + 0.6, x + REF_A_X, CAP_Y + 0.6, 0.5, net)
        wire(cell, "met4", x + REF_A_X, CAP_Y + 0.6, x + CAP_X + 1.0, CAP_Y + 0.6, 0.5, net)
        mim(cell, x + CAP_X, CAP_Y, CAP, net)

    # reference bus
    nets = ["lad_bot", "lad_top"] + [f"tap_{side}_{m}" for m in range(7, 0, -1) for side in "np"]
    bus = {net: BUS_TOP - n * BUS_PITCH for n, net in enumerate(nets)}
    ladder_bottom = min(bus.values()) - 1.0 - UNIT - 2 * HEAD
    width = 20 * LADDER_PITCH - (LADDER_PITCH - RES_WIDTH)
    feet = ladder(cell, columns * PITCH / 2 - width / 2, ladder_bottom)
    reach = {net: [x] for net, (x, _) in feet.items()}
    for net, (x, y) in feet.items():
        stack(cell, x, y, "met1", "met3", net)
        wire(cell, "met3", x, y, x, bus[net], 0.3, net)
        stack(cell, x, bus[net], "met2", "met3", net)
    for j in range(1, COMPARATORS + 1):
        for x, net in zip((j * PITCH + REF_A_X, j * PITCH + REF_B_X), taps(j)):
            wire(cell, "met3", x, 0, x, bus[net], 0.3, net)
            stack(cell, x, bus[net], "met2", "met3", net)
            reach[net].append(x)
    for net, y in bus.items():
        wire(cell, "met2", min(reach[net]), y, max(reach[net]), y, 0.3, net)
    vcm = ladder_bottom + 1.0
    label(cell, "met1", columns * PITCH / 2, vcm, "vcm")
    label(cell, "met2", min(reach["lad_top"]), bus["lad_top"], "lad_top")
    label(cell, "met2", min(reach["lad_bot"]), bus["lad_bot"], "lad_bot")

    # clock buffer below the left dummy, bias below the right one
    ends = inverter_chain(cell, 0.0, -21.0)
    riser(cell, "ck", ends["ck"][0], ends["ck"][1], C2["ck"])
    riser(cell, "vssa", ends["vssa"][0], ends["vssa"][1], BOTTOM_VSSA)
    riser(cell, "vdda", ends["vdda"][0], ends["vdda"][1], C1["vdda"])
    ends = bias(cell, (columns - 1) * PITCH, -21.0)
    riser(cell, "nb", ends["nb"][0], ends["nb"][1], C0["nb"])
    riser(cell, "vssa", ends["vssa"][0], ends["vssa"][1], BOTTOM_VSSA)
    riser(cell, "vdda", ends["vdda"][0], ends["vdda"][1], C1["vdda"])

    # ports
    for net, y in (("vdda", C1["vdda"]), ("vssa", C1["vssa"]), ("inp", C2["inp"]), ("inn", C2["inn"])):
        label(cell, "met2", 0.5, y, net)
    for j in range(1, COMPARATORS + 1):
        for net, x in outputs.items():
            label(cell, "met2", j * PITCH + x, MIDDLE[net], f"{net}{j}")


def shorts():
    """(cell, layer, net, net) of two differently named nets whose shapes touch within one cell."""
    regions = {}
    for cell, layer, box, net in shapes:
        regions.setdefault((cell, layer), {}).setdefault(net, db.Region()).insert(box)
    found = []
    for (cell, layer), nets in sorted(regions.items()):
        names = sorted(nets)
        found += [(cell, layer, a, b) for n, a in enumerate(names) for b in names[n + 1:] if nets[a].interacting(nets[b]).count()]
    return found


if __name__ == "__main__":
    top = layout.create_cell("flash")
    flash(top)
    layout.write(sys.argv[1])
    if "--check" in sys.argv:
        for short in shorts():
            print("short: " + " ".join(short))

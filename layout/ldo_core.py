# ldo_core layout
import os
import klayout.db as db

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("ldo_core")

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABEL = (30, 25)  # Metal3 text
METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
VIAS = ["Via1", "Via2", "Via3"]

STUB = 0.26        # Metal1 stub from a strip or a gate pad up to its track
TRACK = 0.30       # Metal2 track and Metal3 lane width
PITCH = 0.62       # track and lane pitch
ROW_GAP = 3.8      # last track of a channel to the next row's active, enough for wells of two nets
GAP = 1.2          # one device's last strip to the next one's poly bar

drawn = {}         # (layer, net) -> Region, for the check against shorts


def rect(layer, x0, y0, x1, y1, net=None):
    box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    top.shapes(ly.layer(*LAYERS[layer])).insert(box)
    if net is not None:
        drawn.setdefault((layer, net), db.Region()).insert(box.to_itype(ly.dbu))


def via(level, x, y, net):
    rect(VIAS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for layer in METALS[level - 1:level + 1]:
        rect(layer, x - 0.15, y - 0.15, x + 0.15, y + 0.15, net)


def pcell(name, params, x, y, trans=db.DTrans.R0):
    cell = ly.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(trans, db.DVector(x, y))))
    return cell


def um(value):
    return f"{value:.4g}u"


# Device helpers

class Item:
    """One placed thing of a row: its x span, its top, the terminals that go up to the channel."""

    def __init__(self, left, right, top_y, terminals, well=None, tap=None):
        self.left, self.right, self.top_y = left, right, top_y
        self.terminals, self.well, self.tap = terminals, well, tap


def mos(kind, w, l, ng, x, y, drain, gate, source, body=None):
    pcell(kind, {"w": um(w), "l": um(l), "ng": ng}, x, y)
    finger, pitch = w / ng, l + 0.38
    top_y = y + finger

    # join the gate fingers with a poly bar, contacted at its left end
    rect("GatPoly", x - 0.95, top_y + 0.12, x + 0.34 + (ng - 1) * pitch + l, top_y + 0.95)
    rect("Cont", x - 0.68, top_y + 0.62, x - 0.52, top_y + 0.78)
    rect("Metal1", x - 0.76, top_y + 0.54, x - 0.44, top_y + 0.86, gate)
    terminals = [(x - 0.60, top_y + 0.70, gate)]

    # source strips are the even ones
    for k in range(ng + 1):
        strip_x = x + 0.15 + k * pitch
        net = source if k % 2 == 0 else drain
        rect("Metal1", strip_x - 0.08, y, strip_x + 0.08, top_y, net)
        terminals.append((strip_x, top_y - 0.3, net))
    well = body if kind.startswith("pmos") else None
    return Item(x - 0.95, x + ng * pitch + 0.3, top_y + 0.95, terminals, well)


def rhigh(w, l, bends, x, y, one, other):
    # mirror the resistor so that both ends face the channel above it
    cell = ly.create_cell("rhigh", "SG13_dev", {"w": um(w), "l": um(l), "b": str(bends)})
    box = cell.dbbox()
    place_y = y + box.top
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(x - box.left, place_y))))
    pins = []
    shapes = cell.begin_shapes_rec(ly.layer(8, 2))
    while not shapes.at_end():
        pins.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
        shapes.next()
    pins.sort(key=lambda pin: pin.left)
    terminals = []
    for pin, net in zip(pins, (one, other)):
        pin = pin.transformed(db.DTrans(db.DTrans.M0, db.DVector(x - box.left, place_y)))
        drawn.setdefault(("Metal1", net), db.Region()).insert(pin.to_itype(ly.dbu))
        terminals.append((pin.center().x, pin.center().y, net))
    return Item(x, x + box.width(), y + box.height(), terminals)


def tap(kind, x, y, net):
    pcell(kind, {"w": "1u", "l": "1u"}, x - 0.5, y - 0.5)
    rect("Metal1", x - 0.42, y - 0.47, x + 0.42, y + 0.47, net)
    via(1, x, y, net)


# Rows and channels

LANES = {}         # net -> Metal3 lane x
lane_ys = {}       # net -> y where the lane meets a track or a feeder
ROWS = {}          # row name -> (active bottom, last track)
row_top = 0.0      # last track of the row below


def row(name, items, tracks, x0=None):
    """Place the items left to right, then draw the channel of Metal2 tracks above them."""
    global row_top
    y = row_top + ROW_GAP
    edge = (X_ROWS if x0 is None else x0) - GAP
    placed = []
    for item in items:
        kind = item[0]
        if kind == "gap":
            edge += item[1]
            continue

        # a tap sits in the channel, between the strips of its neighbours
        if kind in ("ptap1", "ntap1"):
            centre = edge + 0.65
            placed.append(Item(centre - 0.5, centre + 0.5, y, [], item[1] if kind == "ntap1" else None, (kind, item[1], centre)))
            continue
        if item[1] == "rhigh":
            _, _, w, l, bends, one, other = item
            device = rhigh(w, l, bends, edge + GAP, y, one, other)
        else:
            _, cell, w, l, ng, drain, gate, source, *more = item
            body = more[0] if more else "VIN"
            device = mos(cell, w, l, ng, edge + GAP + 0.95, y, drain, gate, source, body)
            for strip in (more[1] if len(more) > 1 else []):
                centre = edge + GAP + 0.95 + 0.15 + (strip + 0.5) * (l + 0.38)
                tap_kind = "ntap1" if cell.startswith("pmos") else "ptap1"
                placed.append(Item(centre - 0.5, centre + 0.5, y, [], body if tap_kind == "ntap1" else None,
                                   (tap_kind, body if tap_kind == "ntap1" else "GND", centre)))
        placed.append(device)
        edge = device.right
    placed.sort(key=lambda one: one.left)

    # lay the tracks, bottom up in the order given
    base = max(item.top_y for item in placed) + 0.6
    track_y = {net: base + 0.15 + index * PITCH for index, net in enumerate(tracks)}
    last = base + 0.15 + (len(tracks) - 1) * PITCH
    spans = {}
    for item in placed:
        if item.tap:
            kind, net, centre = item.tap
            tap(kind, centre, track_y[net], net)
            spans.setdefault(net, []).append(centre)
        for tx, ty, net in item.terminals:
            assert net in track_y, f"row {name}: no track for {net}"
            rect("Metal1", tx - STUB / 2, ty, tx + STUB / 2, track_y[net] + 0.15, net)
            via(1, tx, track_y[net], net)
            spans.setdefault(net, []).append(tx)
    for net, xs in spans.items():
        if net in LANES:
            xs.append(LANES[net])
            via(2, LANES[net], track_y[net], net)
            lane_ys.setdefault(net, []).append(track_y[net])
        rect("Metal2", min(xs) - 0.3, track_y[net] - TRACK / 2, max(xs) + 0.3, track_y[net] + TRACK / 2, net)
    unused = set(tracks) - set(spans)
    assert not unused, f"row {name}: unused tracks {unused}"

    # cover each run of P devices on one body, and its taps, with one n-well
    runs, previous = [], None
    for item in placed:
        if item.well and previous is not None and previous.well == item.well:
            runs[-1].append(item)
        elif item.well:
            runs.append([item])
        previous = item
    # The kit grows nBuLay under n-well shrunk by 1 um; a tap's own nBuLay must sit wholly inside it.
    for members in runs:
        left = min(member.left for member in members)
        right = max(member.right for member in members)
        taps = [track_y[member.tap[1]] for member in members if member.tap]
        rect("NWell", left - 1.3, y - 0.62, right + 1.3, max([last + 1.2] + [tap_y + 1.8 for tap_y in taps]))
    ROWS[name] = (y, last)
    row_top = last
    print(f"row {name}: {len(placed)} items at y = {y:.2f} um")
    return placed


# Capacitors

def mim(size, x, y, top_net, bottom_net, side):
    """A cmim with both plates brought out on Metal4 feeders toward the lanes on the given side."""
    pcell("cmim", {"w": um(size), "l": um(size)}, x, y)
    sign = 1 if side == "right" else -1
    edge = x + size if side == "right" else x
    bottom_y, top_y = round(y + 0.3 * size, 2), round(y + 0.7 * size, 2)

    # reach the bottom plate through a Metal5 tab
    rect("Metal5", edge + sign * 0.5, bottom_y - 1.0, edge + sign * 3.0, bottom_y + 1.0)
    for dy in (-0.3, 0.3):
        cx = edge + sign * 2.0
        rect("Via4", cx - 0.095, bottom_y + dy - 0.095, cx + 0.095, bottom_y + dy + 0.095)
    rect("Metal4", edge + sign * 1.5, bottom_y - 0.6, edge + sign * 2.5, bottom_y + 0.6, bottom_net)
    feeder(bottom_net, edge + sign * 2.0, bottom_y)

    # bring the top plate out on TopMetal1 to a Metal5 island clear of the bottom plate
    cx = edge + sign * 4.7
    rect("TopMetal1", edge - sign * 1.5, top_y - 1.0, edge + sign * 6.0, top_y + 1.0)
    rect("Metal5", edge + sign * 3.6, top_y - 1.0, edge + sign * 5.8, top_y + 1.0)
    rect("TopVia1", cx - 0.21, top_y - 0.21, cx + 0.21, top_y + 0.21)
    rect("Via4", cx - 0.095, top_y - 0.095, cx + 0.095, top_y + 0.095)
    rect("Metal4", cx - 0.5, top_y - 0.6, cx + 0.5, top_y + 0.6, top_net)
    feeder(top_net, cx, top_y)
    return y + size + 0.6


def feeder(net, x, y):
    lane = LANES[net]
    rect("Metal4", x, y - 0.3, lane + (0.3 if lane > x else -0.3), y + 0.3, net)
    rect("Via3", lane - 0.095, y - 0.095, lane + 0.095, y + 0.095)
    rect("Metal3", lane - 0.15, y - 0.15, lane + 0.15, y + 0.15, net)
    lane_ys.setdefault(net, []).append(y)


def capacitors(column, edge, side):
    """Stack the capacitors of one column, each no lower than the row named beside it."""
    y = None
    for name, size, top_net, bottom_net, beside in column:
        want = ROWS[beside][0]
        y = want if y is None else max(want, y + 3.0)
        x = edge - 6.0 - size if side == "right" else edge + 6.0
        y = mim(size, x, y, top_net, bottom_net, side)
        print(f"capacitor {name}: {size} um at y = {y - size - 0.6:.2f} um")


# Lanes

# Nets that share a lane never meet in one channel. The lanes run side by side for hundreds of um,
# so nets that follow VIN are kept apart from nets held to GND or VOUT, with VIN and GND between.
LEFT_LANES = [
    "cb.sense", "buf.alive", "ea.mirror", "ea.kick_p",
    ("cb.src1", "cb.src3"), ("cb.src2", "cb.src4"),
    ("cb.diode1", "cb.diode3"), ("cb.diode2", "cb.diode4"),
    "cb.pgate", "PBIAS", "VIN",
    "GND", "NBIAS", "kick", "open", "REARM", "cb.run", "cb.pdown", "cb.clamp", "cb.nref", "cb.dref", "cb.ngate",
    "cb.sgate",
    ("cb.sink1", "cb.sink3", "cb.sink5", "cb.sink7", "cb.sink9"),
    ("cb.sink2", "cb.sink4", "cb.sink6", "cb.sink8"),
    ("cb.rep1", "cb.rep3", "cb.rep5", "cb.rep7", "cb.rep9"),
    ("cb.rep2", "cb.rep4", "cb.rep6", "cb.rep8"),
    "cb.knee", "cb.x", "cb.xrep", "cb.cggate", "buf.sinkgate", "ea.tail_gate", "ea.tail",
    "VOUT", "ff.pg", "ff.local", "ff.pdiode", "FB", "VREF",
]
for index, nets in enumerate(LEFT_LANES):
    for net in (nets,) if isinstance(nets, str) else nets:
        LANES[net] = 0.5 + index * PITCH
X_ROWS = 0.5 + len(LEFT_LANES) * PITCH + 3.0

# V2 gets its own lane over the middle of the source array and the pair, so that its tracks span only
# its own drains. V1, the follower's gate (V2BUF, joined to V2 above the core) and the two nets that
# V1's capacitors couple get theirs at the right end of their rows, beside those capacitors.
# V1's lane also runs down to XAW's gate in the amplifier's tail row, so that XAW's drain can sit
# next to V2's lane: the follower drives V1, which bears the long wire better than V2 would.
# The clamp's drain rises on a short lane from XHD in the pass row to the clamp's row.
LANES["V2"] = X_ROWS + 51.0
LANES["v1"] = X_ROWS + 141.0
LANES["V2BUF"] = X_ROWS + 139.76
LANES["buf.cg"] = X_ROWS + 139.14
LANES["ff.gate"] = X_ROWS + 138.52
LANES["buf.drain"] = X_ROWS + 108.4


# Current buffer: sink and replica array

def sink_net(position):
    return {0: "cb.x", 10: "GND"}.get(position, f"cb.sink{position}")


def replica_net(position):
    return {0: "cb.xrep", 10: "GND"}.get(position, f"cb.rep{position}")


# One 12.5u/10u unit each: S sink (XSNK, four a row), R replica (XREP, one a row), D dummy.
# Row 1 is series position 0; the replica's column moves on each row and mirrors between rows r and 9 - r.
SINK_ARRAY = [
    "DDDDDDD",
    "DRSSSSD",
    "DSRSSSD",
    "DSSRSSD",
    "DSSSRSD",
    "DSSSSRD",
    "DRSSSSD",
    "DSRSSSD",
    "DSSRSSD",
    "DSSSRSD",
    "DSSSSRD",
    "DDDDDDD",
]
SINK_UNIT = ("nmosHV", 12.5, 10, 1)

print("drawing the sink and replica array")
for index in reversed(range(len(SINK_ARRAY))):
    position = index - 1
    items = [("ptap1", "GND")]
    for letter in SINK_ARRAY[index]:
        if letter == "S":
            nets = (sink_net(position), "cb.sgate", sink_net(position + 1))
        elif letter == "R":
            nets = (replica_net(position), "cb.ngate", replica_net(position + 1))
        else:
            nets = ("GND", "GND", "GND")
        items += [(f"XSA{index}{letter}", *SINK_UNIT, *nets, "GND"), ("ptap1", "GND")]
    if 0 <= position < 10:
        tracks = ["GND", "cb.sgate", sink_net(position), sink_net(position + 1),
                  "cb.ngate", replica_net(position), replica_net(position + 1)]
    else:
        tracks = ["GND"]
    row(f"sink{index}", items, list(dict.fromkeys(tracks)))


# Current buffer: small N devices

CB_N_BIAS = [
    ("ptap1", "GND"),
    ("XSPL", "nmosHV", 45, 1, 3, "cb.pdown", "NBIAS", "GND"),
    ("ptap1", "GND"),
    ("XRSENSE", "nmosHV", 0.5, 2, 1, "cb.sense", "REARM", "GND"),
    ("XIN", "nmosHV", 1, 4, 1, "open", "cb.sense", "GND"),
    ("XIN2", "nmosHV", 1, 4, 1, "cb.run", "open", "GND"),
    ("ptap1", "GND"),
    ("XKT", "nmosHV", 9, 0.5, 9, "cb.x", "kick", "GND"),
    ("ptap1", "GND"),
    ("XCGR", "nmosHV", 7, 2, 1, "cb.pgate", "cb.cggate", "cb.xrep"),
    ("ptap1", "GND"),
    ("XCLS", "nmosHV", 4, 1, 1, "cb.clamp", "open", "GND"),
    ("ptap1", "GND"),
]
row("cb_n_bias", CB_N_BIAS, ["GND", "cb.cggate", "cb.xrep", "cb.x", "kick", "NBIAS", "cb.pdown", "open",
                             "cb.run", "cb.pgate", "cb.sense", "REARM", "cb.clamp"])

CB_N_REFERENCE = [
    ("ptap1", "GND"),
    ("XREF1", "nmosHV", 0.825, 10, 1, "cb.dref", "cb.nref", "cb.ref1"),
    ("XREF2", "nmosHV", 0.825, 10, 1, "cb.ref1", "cb.nref", "cb.ref2"),
    ("ptap1", "GND"),
    ("XREF3", "nmosHV", 0.825, 10, 1, "cb.ref2", "cb.nref", "cb.ref3"),
    ("XREF4", "nmosHV", 0.825, 10, 1, "cb.ref3", "cb.nref", "GND"),
    ("ptap1", "GND"),
    ("XGD1", "nmosHV", 0.5, 4, 1, "cb.cggate", "cb.cggate", "cb.gdiode1"),
    ("XGD2", "nmosHV", 0.5, 4, 1, "cb.gdiode1", "cb.cggate", "cb.gdiode2"),
    ("XGD3", "nmosHV", 0.5, 4, 1, "cb.gdiode2", "cb.cggate", "cb.gdiode3"),
    ("ptap1", "GND"),
    ("XGD4", "nmosHV", 0.5, 4, 1, "cb.gdiode3", "cb.cggate", "cb.gdiode4"),
    ("XGD5", "nmosHV", 0.5, 4, 1, "cb.gdiode4", "cb.cggate", "cb.gdiode5"),
    ("XGD6", "nmosHV", 0.5, 4, 1, "cb.gdiode5", "cb.cggate", "cb.knee"),
    ("ptap1", "GND"),
    ("XSN", "nmosHV", 2, 4, 1, "cb.sense", "NBIAS", "cb.refsw"),
    ("XSW", "nmosHV", 1, 1, 1, "cb.refsw", "open", "GND"),
    ("ptap1", "GND"),
]
row("cb_n_reference", CB_N_REFERENCE, ["GND", "cb.nref", "cb.dref", "cb.ref1", "cb.ref2", "cb.ref3", "cb.cggate",
                                       "cb.gdiode1", "cb.gdiode2", "cb.gdiode3", "cb.gdiode4", "cb.gdiode5",
                                       "cb.knee", "cb.sense", "NBIAS", "cb.refsw", "open"])

CB_N_KNEE = [("ptap1", "GND")]
for unit in range(1, 9):
    upper = "cb.knee" if unit == 1 else f"cb.knee{unit - 1}"
    lower = "GND" if unit == 8 else f"cb.knee{unit}"
    CB_N_KNEE += [(f"XKN{unit}", "nmosHV", 6, 10, 1, upper, "cb.sgate", lower), ("ptap1", "GND")]
row("cb_n_knee", CB_N_KNEE, ["GND", "cb.sgate", "cb.knee"] + [f"cb.knee{unit}" for unit in range(1, 8)])


# Current buffer: small P devices

CB_P_VIN = [
    ("ntap1", "VIN"),
    ("XPR", "pmosHV", 4, 4, 1, "cb.nref", "PBIAS", "VIN"),
    ("XHP1", "pmosHV", 4, 4, 1, "cb.ngate", "PBIAS", "VIN"),
    ("XHP2", "pmosHV", 4, 4, 1, "cb.ngate", "PBIAS", "VIN"),
    ("ntap1", "VIN"),
    ("XHP3", "pmosHV", 4, 4, 1, "cb.ngate", "PBIAS", "VIN"),
    ("XHP4", "pmosHV", 4, 4, 1, "cb.ngate", "PBIAS", "VIN"),
    ("XGP1", "pmosHV", 4, 4, 1, "cb.cggate", "PBIAS", "VIN"),
    ("ntap1", "VIN"),
    ("XGP2", "pmosHV", 4, 4, 1, "cb.cggate", "PBIAS", "VIN"),
    ("XSC1", "pmosHV", 0.6, 10, 1, "cb.sense", "cb.pgate", "VIN"),
    ("ntap1", "VIN"),
    ("XIP", "pmosHV", 1, 4, 1, "open", "cb.sense", "VIN"),
    ("XIP2", "pmosHV", 1, 4, 1, "cb.run", "open", "VIN"),
    ("ntap1", "VIN"),
    ("XSLN", "pmosHV", 14, 0.5, 4, "cb.feedn", "PBIAS", "VIN"),
    ("XSSN", "pmosHV", 4, 0.5, 1, "cb.ngate", "cb.run", "cb.feedn"),
    ("ntap1", "VIN"),
]
row("cb_p_vin", CB_P_VIN, ["VIN", "cb.pgate", "cb.sense", "PBIAS", "cb.feedn", "open", "cb.run",
                           "cb.nref", "cb.ngate", "cb.cggate"])

# Each of these P devices has its body on its own node, so each has its own n-well and tap.
CB_P_WELLS = [
    ("ntap1", "cb.nref"),
    ("XSH", "pmosHV", 5, 1, 1, "cb.dref", "cb.dref", "cb.nref", "cb.nref"),
    ("gap", 4.5),
    ("ntap1", "cb.ngate"),
    ("XHLP", "pmosHV", 20, 1, 2, "GND", "cb.dref", "cb.ngate", "cb.ngate"),
    # XHLP2 in four parts with a tap between, for the latch-up rule's 20 um to a well tie
    ("ntap1", "cb.ngate"),
    ("XHLP2", "pmosHV", 100, 1, 10, "cb.clamp", "cb.dref", "cb.ngate", "cb.ngate"),
    ("ntap1", "cb.ngate"),
    ("XHLP2", "pmosHV", 100, 1, 10, "cb.clamp", "cb.dref", "cb.ngate", "cb.ngate"),
    ("ntap1", "cb.ngate"),
    ("XHLP2", "pmosHV", 100, 1, 10, "cb.clamp", "cb.dref", "cb.ngate", "cb.ngate"),
    ("ntap1", "cb.ngate"),
    ("XHLP2", "pmosHV", 100, 1, 10, "cb.clamp", "cb.dref", "cb.ngate", "cb.ngate"),
    ("ntap1", "cb.ngate"),
    ("gap", 4.5),
    ("ntap1", "cb.pgate"),
    ("XSPS", "pmosHV", 4, 0.5, 1, "cb.pdown", "cb.run", "cb.pgate", "cb.pgate"),
]
row("cb_p_wells", CB_P_WELLS, ["cb.nref", "cb.ngate", "cb.pgate", "cb.dref", "GND", "cb.pdown", "cb.run",
                               "cb.clamp"])


# Current buffer: source and local P diode array

def source_net(position):
    return {0: "V2", 5: "VIN"}.get(position, f"cb.src{position}")


def diode_net(position):
    return {0: "cb.pgate", 5: "VIN"}.get(position, f"cb.diode{position}")


# One 8u/10u unit each: S source (XSRC, four a row), P diode (XPD, one a row on a diagonal), D dummy.
# Row 1 is series position 0, whose sources drain into V2.
SOURCE_ARRAY = [
    "DDDDDDD",
    "DPSSSSD",
    "DSPSSSD",
    "DSSPSSD",
    "DSSSPSD",
    "DSSSSPD",
    "DDDDDDD",
]
SOURCE_UNIT = ("pmosHV", 8, 10, 1)

print("drawing the source and diode array")
for index in reversed(range(len(SOURCE_ARRAY))):
    position = index - 1
    items = [("ntap1", "VIN")]
    for letter in SOURCE_ARRAY[index]:
        if letter == "S":
            nets = (source_net(position), "cb.pgate", source_net(position + 1))
        elif letter == "P":
            nets = (diode_net(position), "cb.pgate", diode_net(position + 1))
        else:
            nets = ("VIN", "VIN", "VIN")
        items += [(f"XSP{index}{letter}", *SOURCE_UNIT, *nets, "VIN"), ("ntap1", "VIN")]
    if 0 <= position < 5:
        tracks = ["VIN", source_net(position + 1), source_net(position), "cb.pgate",
                  diode_net(position), diode_net(position + 1)]
    else:
        tracks = ["VIN"]
    row(f"source{index}", items, list(dict.fromkeys(tracks)))


# Error amplifier

# The diode and the source sit in the middle, each with its second segment outside it.
EA_MIRROR = [
    ("ntap1", "VIN"),
    ("Xkick_pd", "pmosHV", 4, 4, 1, "ea.kick_p", "ea.kick_p", "VIN"),
    ("Xkick_src", "pmosHV", 4, 4, 1, "kick", "ea.kick_p", "VIN"),
    ("ntap1", "VIN"),
    ("XDM1", "pmosHV", 1, 10, 1, "VIN", "VIN", "VIN"),
    ("ntap1", "VIN"),
    ("Xdiode2", "pmosHV", 1, 10, 1, "ea.diode_1", "ea.mirror", "VIN"),
    ("Xdiode1", "pmosHV", 1, 10, 1, "ea.mirror", "ea.mirror", "ea.diode_1"),
    ("ntap1", "VIN"),
    ("Xsource1", "pmosHV", 1, 10, 1, "ea.source_1", "ea.mirror", "V2"),
    ("Xsource2", "pmosHV", 1, 10, 1, "VIN", "ea.mirror", "ea.source_1"),
    ("ntap1", "VIN"),
    ("XDM2", "pmosHV", 1, 10, 1, "VIN", "VIN", "VIN"),
    ("ntap1", "VIN"),
    ("XHV", "pmosHV", 1, 0.5, 1, "V2", "cb.run", "VIN"),
    ("ntap1", "VIN"),
]
row("ea_mirror", EA_MIRROR, ["VIN", "V2", "ea.mirror", "ea.diode_1", "ea.source_1", "ea.kick_p", "kick", "cb.run"],
    x0=LANES["V2"] - 53.3)

# V2 takes the shared middle strip of two fingers in XCG, XFLOOR and Xlim_sw, next to V2's lane.
# The output limiter's mirror and first stage sit at the edge of their VIN well beside its pair and
# small N devices, so that trip, tref and tripn stay short: their wiring sets how fast the limiter
# lets go. XAW and the copy of the pass device sit under V1's lane, so that V1 and V2BUF stay short.
# XCG's 14 um fingers set this row's channel about 19 um above the active of its short N devices, so
# a GND tap stands beside each N device: every part of each N active stays within 20 um of a
# substrate tie (rule LU.b): 19.83 um at worst, at Xtrip_clamp, as layout/tie_reach.py measures it.
EA_TAIL = [
    ("ptap1", "GND"),
    ("XCG", "nmosHV", 28, 2, 2, "V2", "cb.cggate", "cb.x"),
    ("ptap1", "GND"),
    # drawn with V2 as its drain, though V2 is its source in the schematic, for the shared strip
    ("XFLOOR", "nmosHV", 8, 2, 2, "V2", "cb.cggate", "VIN"),
    ("ptap1", "GND"),
    ("gap", 3.0),
    ("ntap1", "VIN"),
    ("Xlim_sw", "pmosHV", 1, 1, 2, "V2", "ea.tripb", "ea.limit"),
    ("ntap1", "VIN"),
    ("Xinv_p", "pmosHV", 2, 2, 1, "ea.tripb", "ea.tripn", "VIN"),
    ("Xstage_p", "pmosHV", 2, 4, 1, "ea.tripn", "ea.trip", "VIN"),
    ("ntap1", "VIN"),
    ("Xtrip_src", "pmosHV", 2, 4, 1, "ea.trip", "ea.tref", "VIN"),
    ("Xtrip_pd", "pmosHV", 2, 4, 1, "ea.tref", "ea.tref", "VIN"),
    ("ntap1", "VIN"),
    ("gap", 3.0),
    ("ptap1", "GND"),
    ("Xtrip_clamp", "nmosHV", 0.5, 10, 1, "VIN", "VIN", "ea.trip"),
    ("ptap1", "GND"),
    ("Xinv_n", "nmosHV", 0.5, 8, 1, "ea.tripb", "ea.tripn", "GND"),
    ("ptap1", "GND"),
    ("Xstage_n", "nmosHV", 8, 4, 2, "ea.tripn", "NBIAS", "GND"),
    ("ptap1", "GND"),
    ("Xtrip_det", "nmosHV", 6, 4, 2, "ea.trip", "FB", "ea.ttail"),
    ("ptap1", "GND"),
    ("Xtrip_ref", "nmosHV", 12, 4, 2, "ea.tref", "VREF", "ea.ttail"),
    ("ptap1", "GND"),
    ("Xtrip_tail", "nmosHV", 4, 4, 1, "ea.ttail", "ea.tail_gate", "GND"),
    ("ptap1", "GND"),
    ("gap", 3.0),
    ("ntap1", "VIN"),
    ("Xlim_src", "pmosHV", 8, 1, 2, "ea.limtop", "ea.kick_p", "VIN"),
    ("Xlim_copy", "pmosHV", 5, 0.4, 1, "ea.limit", "v1", "ea.limtop"),
    ("ntap1", "VIN"),
    ("XAW", "pmosHV", 10, 1, 2, "V2BUF", "v1", "VOUT"),
    ("ntap1", "VIN"),
    ("gap", 3.0),
    ("ptap1", "GND"),
    ("Xtail", "nmosHV", 2.65, 4, 1, "ea.tail", "ea.tail_gate", "GND"),
    ("ptap1", "GND"),
    ("Xkick_n", "nmosHV", 1, 4, 1, "ea.kick_p", "ea.tail_gate", "GND"),
    ("ptap1", "GND"),
    ("Xkick_tail", "nmosHV", 2, 4, 1, "ea.ktail", "ea.tail_gate", "GND"),
    ("ptap1", "GND"),
    ("Xkick_dio", "nmosHV", 0.5, 0.5, 1, "kick", "kick", "GND"),
    ("ptap1", "GND"),
    ("Xkick_det", "nmosHV", 32, 0.5, 8, "kick", "FB", "ea.ktail"),
    ("ptap1", "GND"),
    ("Xkick_ref", "nmosHV", 1, 0.5, 1, "ea.kdrain", "VREF", "ea.ktail"),
    ("Xkick_cas", "nmosHV", 2, 1, 1, "VIN", "ea.kick_p", "ea.kdrain"),
    ("ptap1", "GND"),
    ("gap", 3.0),
    ("ntap1", "VOUT"),
    ("Xlim_dis", "pmosHV", 1, 2, 1, "GND", "ea.tripb", "VOUT", "VOUT"),
    ("ntap1", "VOUT"),
]
# VOUT's track comes early, so that the sink's well tap stays within 20 um of its active.
row("ea_tail", EA_TAIL, ["V2", "V2BUF", "ea.kick_p", "VIN", "VOUT", "v1", "GND", "cb.cggate", "cb.x", "ea.tail",
                         "ea.tail_gate", "kick", "FB", "ea.ktail", "VREF", "ea.kdrain", "ea.ttail", "ea.tref", "ea.trip",
                         "ea.limit", "ea.limtop", "ea.tripn", "ea.tripb", "NBIAS"],
    x0=LANES["V2"] - 53.3)

# The pair in two rows, ABBA over BAAB, with a dummy at each end and a tap between every two.
PAIR_UNIT = ("nmosHV", 10, 5, 2)
INP = ("ea.mirror", "FB", "ea.tail", "GND")
INN = ("V2", "VREF", "ea.tail", "GND")
DUMMY = ("GND", "GND", "GND", "GND")
for name, order in (("ea_pair_a", ["XDA1", "Xinp1", "Xinn1", "Xinn2", "Xinp2", "XDA2"]),
                    ("ea_pair_b", ["XDB1", "Xinn3", "Xinp3", "Xinp4", "Xinn4", "XDB2"])):
    items = [("ptap1", "GND")]
    for device in order:
        nets = INP if device.startswith("Xinp") else INN if device.startswith("Xinn") else DUMMY
        items += [(device, *PAIR_UNIT, *nets), ("ptap1", "GND")]
    row(name, items, ["V2", "ea.mirror", "ea.tail", "GND", "FB", "VREF"], x0=LANES["V2"] - 39.6)


# Bias filter and sink gate lag

RESISTORS = [
    ("Xtail_res", "rhigh", 0.5, 27.92, 7, "NBIAS", "ea.tail_gate"),
    ("gap", 4.5),
    ("XRS", "rhigh", 0.5, 24.115, 3, "cb.ngate", "cb.sgate"),
]
row("resistors", RESISTORS, ["NBIAS", "ea.tail_gate", "cb.ngate", "cb.sgate"])


# Follower buffer, feed-forward and pass device

BUF_N = [
    ("ptap1", "GND"),
    ("XRALIVE", "nmosHV", 0.5, 2, 1, "buf.alive", "REARM", "GND"),
    ("XOALIVE", "nmosHV", 0.5, 2, 1, "buf.alive", "open", "GND"),
    ("ptap1", "GND"),
    ("XNS", "nmosHV", 4, 4, 2, "buf.cg", "buf.sinkgate", "GND"),
    ("XND", "nmosHV", 2, 4, 1, "buf.sinkgate", "buf.sinkgate", "GND"),
    ("ptap1", "GND"),
    ("XMF", "nmosHV", 2.1, 1, 7, "VOUT", "ff.gate", "GND"),
    ("ptap1", "GND"),
    ("XRS_ff", "nmosHV", 0.3, 6, 1, "ff.pg", "ff.local", "GND"),
    ("XK", "nmosHV", 0.3, 1, 1, "ff.local", "ff.local", "ff.gate"),
    ("ptap1", "GND"),
    ("XND_ff", "nmosHV", 0.3, 1, 1, "ff.local", "ff.local", "GND"),
    ("XSNK_ff", "nmosHV", 2, 4, 1, "ff.pdiode", "NBIAS", "GND"),
    ("ptap1", "GND"),
]
row("buf_n", BUF_N, ["GND", "buf.alive", "open", "REARM", "buf.sinkgate", "NBIAS", "ff.pdiode", "ff.local", "ff.pg",
                     "VOUT", "ff.gate", "buf.cg"],
    x0=LANES["v1"] - 80.0)

BUF_SOURCE = [
    ("ntap1", "VIN"),
    ("XSRC", "pmosHV", 124, 4, 31, "v1", "PBIAS", "VIN", "VIN", [5, 12, 19, 26]),
    ("ntap1", "VIN"),
]
row("buf_source", BUF_SOURCE, ["VIN", "PBIAS", "v1"])

PASS = [
    ("ntap1", "VIN"),
    ("XMP", "pmosHV", 300, 0.4, 30, "VOUT", "v1", "VIN"),
    ("ntap1", "VIN"),
    ("XAP", "pmosHV", 8, 4, 2, "buf.alive", "PBIAS", "VIN"),
    ("XPU", "pmosHV", 6, 0.5, 1, "v1", "buf.alive", "VIN"),
    ("XHD", "pmosHV", 1, 0.5, 1, "buf.drain", "buf.alive", "VIN"),
    ("ntap1", "VIN"),
    ("XG", "pmosHV", 1, 0.5, 1, "GND", "V2BUF", "v1"),
    ("XPN", "pmosHV", 2, 4, 1, "buf.sinkgate", "PBIAS", "VIN"),
    ("ntap1", "VIN"),
    ("XPV", "pmosHV", 4, 1, 1, "buf.held", "buf.alive", "VIN"),
    ("XDH", "pmosHV", 20, 1, 2, "V2BUF", "V2BUF", "buf.held"),
    ("ntap1", "VIN"),
]
row("pass", PASS, ["V2BUF", "VIN", "v1", "PBIAS", "VOUT", "buf.alive", "GND", "buf.sinkgate", "buf.held",
                   "buf.drain"],
    x0=LANES["v1"] - 75.0)

# The follower, its clamp and the feed-forward bias each sit in an n-well on their own body.
BUF_WELLS = [
    ("ntap1", "ff.local"),
    ("XRP", "pmos", 1, 1, 1, "ff.pg", "ff.pg", "ff.local", "ff.local"),
    ("XR", "pmos", 0.3, 4, 1, "ff.gate", "ff.pg", "ff.local", "ff.local"),
    ("gap", 4.5),
    ("ntap1", "VOUT"),
    ("XPD", "pmosHV", 4, 4, 1, "ff.pdiode", "ff.pdiode", "VOUT", "VOUT"),
    ("XPM", "pmosHV", 4, 4, 1, "ff.local", "ff.pdiode", "VOUT", "VOUT"),
    ("ntap1", "VOUT"),
    ("gap", 4.5),
    ("ntap1", "buf.drain"),
    ("XC", "pmosHV", 40, 0.4, 8, "GND", "buf.cg", "buf.drain", "buf.drain"),
    ("gap", 4.5),
    ("ntap1", "v1"),
    ("XS", "pmosHV", 1, 2, 1, "buf.cg", "buf.cg", "v1", "v1"),
    ("XL", "pmosHV", 0.3, 6, 1, "buf.drain", "buf.cg", "v1", "v1"),
    ("ntap1", "v1"),
    ("XF", "pmos", 110, 0.3, 22, "buf.drain", "V2BUF", "v1", "v1"),
    ("ntap1", "v1"),
]
row("buf_wells", BUF_WELLS, ["ff.local", "VOUT", "buf.drain", "v1", "V2BUF", "ff.pg", "ff.gate", "ff.pdiode",
                             "GND", "buf.cg"], x0=LANES["v1"] - 86.0)


# Capacitors, top plate first as in the schematic

LEFT_CAPS = [
    ("XCC", 41.65, "cb.x", "VOUT", "sink5"),
    ("XCGC", 36.5, "cb.cggate", "cb.sgate", "sink5"),
    ("XSCC", 4.5, "cb.sense", "GND", "sink5"),
    ("XCPB", 36.5, "PBIAS", "VIN", "sink5"),
    ("Xtail_cap", 25.8, "ea.tail_gate", "GND", "sink5"),
    ("XCA", 8.165, "buf.alive", "VIN", "sink5"),
]
capacitors(LEFT_CAPS, -1.0, "right")

# C2's bottom plate is VIN, so it shields V2 on the top plate from the substrate.
capacitors([("XC2", 36.5, "V2", "VIN", "ea_mirror")], X_ROWS + 104.0, "left")
capacitors([("XCB", 8.165, "buf.cg", "v1", "buf_source"), ("XCF", 11.55, "ff.gate", "v1", "buf_source")],
           LANES["v1"] + 2.0, "left")


# Draw the lanes and label the ports

for net, ys in lane_ys.items():
    x = LANES[net]
    rect("Metal3", x - TRACK / 2, min(ys) - 0.3, x + TRACK / 2, max(ys) + 0.3, net)

for port in ["VIN", "VOUT", "VREF", "FB", "GND", "NBIAS", "PBIAS", "V2", "V2BUF", "REARM"]:
    ys = lane_ys[port]
    top.shapes(ly.layer(*LABEL)).insert(db.DText(port, db.DTrans(LANES[port], (min(ys) + max(ys)) / 2)))


# Check that no two nets touch or come closer than their spacing rule

print("checking the wiring for shorts")
SPACING = {"Metal1": 0.22, "Metal2": 0.24, "Metal3": 0.24, "Metal4": 0.24}
shorts = 0
for layer, space in SPACING.items():
    nets = {net: region.merged() for (kind, net), region in drawn.items() if kind == layer}
    grown = {net: region.sized(int(space / 2 / ly.dbu)) for net, region in nets.items()}
    everything = db.Region()
    for region in grown.values():
        everything += region
    everything.merge()
    for piece in everything.each():
        inside = [net for net, region in grown.items() if not (region & db.Region(piece)).is_empty()]
        if len(inside) > 1:
            shorts += 1
            print(f"  {layer}: {' and '.join(inside)} meet near {piece.bbox().center() * ly.dbu}")
assert not shorts, f"{shorts} places where two nets meet"

output = globals().get("output", "build/gds/ldo_core.gds")
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
ly.write(output)
print(f"wrote {output}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

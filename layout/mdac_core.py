import os
import sys
import tempfile

import gdstk

PYCELLS = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [PYCELLS, PYCELLS + "/pycell4klayout-api/source/python"]
import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUTPUT = "build/gds/mdac_core.gds"

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = (125, 0), (126, 0), (133, 0), (134, 0)
TEXT_OF = {METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), TOPMETAL1: (126, 25), TOPMETAL2: (134, 25)}

top = gdstk.Cell("mdac_core")
library = gdstk.Library("mdac_core")
library.add(top)


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    texts = TEXT_OF[layer]
    top.add(gdstk.Label(text, (x, y), layer=texts[0], texttype=texts[1]))


# VIA STACKS
# Pads on Metal2 lie along the bars; pads on Metal3 to Metal5 lie along the vertical wires.
CUTS = {METAL1: (VIA1, 0.19), METAL2: (VIA2, 0.19), METAL3: (VIA3, 0.19), METAL4: (VIA4, 0.19),
        METAL5: (TOPVIA1, 0.42), TOPMETAL1: (TOPVIA2, 0.9)}
ORDER = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]


def pad(layer, cut, x, y):
    if cut == TOPVIA1:
        size = {METAL5: 0.62, TOPMETAL1: 1.9}[layer]
        square(layer, x, y, size)
    elif cut == TOPVIA2:
        square(layer, x, y, {TOPMETAL1: 1.9, TOPMETAL2: 2.0}[layer])
    elif layer in (METAL1, METAL2):
        box(layer, x - 0.28, y - 0.155, x + 0.28, y + 0.155)
    else:
        box(layer, x - 0.155, y - 0.28, x + 0.155, y + 0.28)


def stack(x, y, lower, upper):
    for index in range(ORDER.index(lower), ORDER.index(upper)):
        cut, size = CUTS[ORDER[index]]
        square(cut, x, y, size)
        pad(ORDER[index], cut, x, y)
        pad(ORDER[index + 1], cut, x, y)


# KIT DEVICES
# The kit's PCells are made one at a time in KLayout, written to GDS and read back as cells.
device_cells = {}
scratch = tempfile.mkdtemp(prefix="mdac_core_devices_")


def kit_cell(kind, **parameters):
    key = kind + "_" + "_".join(f"{name}{value}" for name, value in sorted(parameters.items()))
    key = key.replace(".", "p")
    if key not in device_cells:
        layout = kdb.Layout()
        made = layout.create_cell(kind, "SG13_dev", {name: str(value) for name, value in parameters.items()})
        holder = layout.create_cell(key)
        holder.insert(kdb.CellInstArray(made.cell_index(), kdb.Trans()))
        holder.flatten(True)
        path = os.path.join(scratch, key + ".gds")
        layout.write(path)
        cell = [c for c in gdstk.read_gds(path).cells if c.name == key][0]
        library.add(cell)
        device_cells[key] = cell
    return device_cells[key]


def extent(cell, layer):
    shapes = [p for p in cell.polygons if (p.layer, p.datatype) == layer]
    points = [point for p in shapes for point in p.points]
    return (min(x for x, _ in points), min(y for _, y in points), max(x for x, _ in points), max(y for _, y in points))


# CHANNEL
# Every net between the rows has one Metal4 track in the channel. Row A (PMOS) reaches its tracks on
# Metal3 from above, row B (NMOS, and the caps and resistors beside the array) on Metal5 from below,
# so the two never cross on one layer.
# phi1 and phi1_b each run between vss shields, since a clock kicked past a rail puts vdd plus the kick
# across the bootstrap's clocked devices.
TRACKS = [
    "phi1e_b", "phi1e", "vcmi", "phi2", "phi2_b", "shield_phi2_b", "phi1", "shield_phi1", "phi1_b",
    "shield_phi1_b", "cf_p", "outp", "vss", "outn",
    "cf_n", "drive_p", "drive_n", "load_p", "load_n", "load_control", "control_low",
    "control", "reference_low", "reference", "refresh_control_p", "refresh_control_n",
    "refresh_output_p", "refresh_output_n", "comp_p", "comp_n", "first_p", "first_n",
    "bias_n_low", "cascode_mid", "bias_n", "bias_cascode_n", "divider_upper", "divider_middle",
    "bias_cascode_p", "vcm", "pair_p", "pair_n", "tail", "bias_feed", "iota", "vdd",
]
CHANNEL_BOTTOM = 0.0
TRACK_PITCH = 0.5
track_y = {net: CHANNEL_BOTTOM + 0.6 + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
CHANNEL_TOP = CHANNEL_BOTTOM + 0.6 + len(TRACKS) * TRACK_PITCH
track_reach = {net: [] for net in TRACKS}
risers = []

ROW_A = CHANNEL_TOP + 1.2
ROW_B = CHANNEL_BOTTOM - 1.4


def vertical(net, x, y, row):
    if row == "A":
        box(METAL3, x - 0.14, track_y[net] - 0.2, x + 0.14, y + 0.2)
        square(VIA3, x, track_y[net], 0.19)
    else:
        box(METAL5, x - 0.14, y - 0.2, x + 0.14, track_y[net] + 0.2)
        square(VIA4, x, track_y[net], 0.19)
        risers.append(x)
    track_reach[net].append(x)


def drop(x, y):
    square(VIA2, x, y, 0.19)
    pad(METAL3, VIA2, x, y)
    square(VIA3, x, y, 0.19)


def lift(x, y, row):
    if row == "A":
        stack(x, y, METAL2, METAL3)
    else:
        stack(x, y, METAL2, METAL5)


# TRANSISTORS
# Gates are joined by a poly bar over the fingers. Even diffusion strips are one terminal on a
# Metal2 bar low in the active area, odd strips the other on a bar high in it, and the gate bar
# carries a third; each bar reaches its track at its own x.
pins = {}


def mos(name, kind, w, l, ng, drain, gate, source, x, row, width=1.6, direct=(), anchor=None):
    cell = kit_cell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
    active = extent(cell, ACTIV)
    finger = active[3] - active[1]
    slot = max(active[2] + 0.2, width)
    if anchor == "d":
        x = x + 0.2 - active[2] - (slot - active[2]) / 2
    elif anchor == "g":
        x = x - active[2] / 2
    else:
        x = x + (slot - active[2]) / 2
    y = ROW_A if row == "A" else ROW_B - finger - 0.66
    top.add(gdstk.Reference(cell, (x, y)))
    pitch = l + 0.38
    left, right = x - (slot - active[2]) / 2, x + active[2] + (slot - active[2]) / 2

    box(GATPOLY, x + 0.15, y + finger + 0.10, x + active[2] - 0.15, y + finger + 0.66)
    count = int((active[2] - 0.62) / 0.4) + 1
    for index in range(count):
        cx = x + 0.23 + index * 0.4 + 0.08
        box(CONT, cx - 0.08, y + finger + 0.30, cx + 0.08, y + finger + 0.46)
    box(METAL1, x + 0.15, y + finger + 0.24, x + active[2] - 0.15, y + finger + 0.52)
    for index in range(int((active[2] - 0.645) / 0.5) + 1):
        square(VIA1, x + 0.35 + index * 0.5, y + finger + 0.38, 0.19)
    bars = {"s": y + 0.22, "d": y + finger - 0.22, "g": y + finger + 0.38}
    for terminal, level in bars.items():
        box(METAL2, left, level - 0.14, right, level + 0.14)
    for strip in range(ng + 1):
        sx = x + 0.15 + strip * pitch
        level = bars["s"] if strip % 2 == 0 else bars["d"]
        square(METAL1, sx, level, 0.31)
        square(VIA1, sx, level, 0.19)

    nets = {"s": source, "d": drain, "g": gate}
    places = {"s": left + 0.2, "g": (left + right) / 2, "d": right - 0.2}
    for terminal in "sgd":
        px, py = places[terminal], bars[terminal]
        pins[(name, terminal)] = (px, py)
        if terminal in direct:
            continue
        lift(px, py, row)
        vertical(nets[terminal], px, py, row)
    return right + 0.6


# MATCHED PAIRS
# Two devices with a common source share one diffusion in two-finger units, in the order given
# (ABBA for a common centroid), with a dummy finger at each end whose gate is tied to the source.
# The first device's gates join above the fingers and the second's below, and the drains go to two
# Metal2 bars at different heights. Returns the slot's edges, where the second's and the first's gate
# bars end; right_edge sets the slot to run from x to it.
# The input pair (direct) is drawn to read the same turned through 180 degrees: its source bar lies in
# the middle with each drain bar next to its own gate bar, both gate bars run the whole slot, and every
# riser also crosses the upper gate bar.
def interdigitated(kind, w, l, order, first, second, source, x, row, direct=False, margin=1.5, right_edge=None):
    units = len(order)
    ng = 2 * units + 2
    finger_w = round(w / (2 * order.count("a")) / 0.005) * 0.005
    cell = kit_cell(kind, w=f"{finger_w * ng:.3f}u", l=f"{l}u", ng=ng)
    active = extent(cell, ACTIV)
    finger = active[3] - active[1]
    if right_edge is not None:
        margin = snap((right_edge - x - active[2]) / 2)
    x0 = snap(x + margin)
    y = ROW_A if row == "A" else ROW_B - finger - 0.66
    top.add(gdstk.Reference(cell, (x0, y)))
    pitch = l + 0.38
    left, right = x0 - margin, x0 + active[2] + margin
    if right_edge is not None:
        left, right = x, right_edge
    strip = lambda s: x0 + 0.15 + s * pitch
    low = lambda f: x0 + 0.34 + f * pitch
    bars = {"s": y + 0.22, "a": y + finger - 0.22, "b": snap(y + finger / 2)}
    if direct:
        bars["s"], bars["b"] = bars["b"], bars["s"]
    gates = {"a": y + finger + 0.38, "b": y - 0.38}
    for level in bars.values():
        box(METAL2, x0, level - 0.14, x0 + active[2], level + 0.14)

    # diffusion strips
    for index in range(ng + 1):
        role = "s" if index % 2 == 1 or index in (0, ng) else order[index // 2 - 1]
        square(METAL1, strip(index), bars[role], 0.31)
        square(VIA1, strip(index), bars[role], 0.19)

    # gates
    vias = {"a": [], "b": []}
    for unit, letter in enumerate(order):
        f0, f1 = 2 * unit + 1, 2 * unit + 2
        sign = 1 if letter == "a" else -1
        edge = y + finger if letter == "a" else y
        near, far = edge + sign * 0.10, edge + sign * 0.66
        box(GATPOLY, low(f0), near, low(f1) + l, far)
        for f in (f0, f1):
            centre = low(f) + l / 2
            box(CONT, centre - 0.08, edge + sign * 0.30, centre + 0.08, edge + sign * 0.46)
        box(METAL1, low(f0), edge + sign * 0.24, low(f1) + l, edge + sign * 0.52)
        middle = snap((low(f0) + low(f1) + l) / 2)
        square(VIA1, middle, gates[letter], 0.19)
        vias[letter].append(middle)
    ends = {"a": right, "b": left}
    for letter in "ab":
        xs = vias[letter] + [ends[letter]] + ([left, right] if direct else [])
        box(METAL2, min(xs) - 0.2, gates[letter] - 0.14, max(xs) + 0.2, gates[letter] + 0.14)

    # dummy fingers, gate to the outer strip
    # The input pair turns its first dummy's gate down.
    for f, outer in ((0, 0), (ng - 1, ng)):
        centre = low(f) + l / 2
        edge, sign = (y, -1) if direct and f == 0 else (y + finger, 1)
        near, far = sorted((edge + sign * 0.10, edge + sign * 0.66))
        box(GATPOLY, low(f), near, low(f) + l, far)
        near, far = sorted((edge + sign * 0.30, edge + sign * 0.46))
        box(CONT, centre - 0.08, near, centre + 0.08, far)
        near, far = sorted((edge + sign * 0.24, edge + sign * 0.52))
        box(METAL1, min(low(f), strip(outer) - 0.08), near, max(low(f) + l, strip(outer) + 0.08), far)
        near, far = sorted((edge - sign * 0.1, edge + sign * 0.52))
        box(METAL1, strip(outer) - 0.08, near, strip(outer) + 0.08, far)

    # lifts, each gate's at the via of its own bar farthest from the other lifts
    nets = {"s": source, "a": first[1], "b": second[1]}
    span = active[2]
    taken = []
    for index, role in enumerate("bsa" if direct else "sab"):
        px = snap(x0 + span * (0.15 + 0.35 * index))
        lift(px, bars[role], row)
        vertical(nets[role], px, bars[role], row)
        if direct:
            box(METAL3, px - 0.14, bars[role], px + 0.14, gates["a"] + 1.0)
        taken.append(px)
    pins[(first[0], "g")] = (right, gates["a"])
    pins[(second[0], "g")] = (left, gates["b"])
    if not direct:
        for letter, net in (("a", first[2]), ("b", second[2])):
            px = max(vias[letter], key=lambda v: min(abs(v - t) for t in taken))
            lift(px, gates[letter], row)
            vertical(net, px, gates[letter], row)
            taken.append(px)
    return left, right


def tap(net, x, row, well=False, y=None):
    y = y if y is not None else ROW_A if row == "A" else ROW_B - 1.66
    box(ACTIV, x, y, x + 1.0, y + 1.0)
    if not well:
        box(PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)
    for cx in (x + 0.25, x + 0.59):
        for cy in (y + 0.25, y + 0.59):
            box(CONT, cx, cy, cx + 0.16, cy + 0.16)
    box(METAL1, x + 0.12, y + 0.12, x + 0.88, y + 0.88)
    square(VIA1, x + 0.5, y + 0.5, 0.19)
    box(METAL2, x - 0.3, y + 0.36, x + 1.3, y + 0.64)
    lift(x + 0.5, y + 0.5, row)
    vertical(net, x + 0.5, y + 0.5, row)
    return x + 1.9


def well(x0, x1):
    box(NWELL, x0, ROW_A - 0.6, x1, ROW_A + 16.5)


# BAND BELOW ROW B
# The caps and resistors of row B hang beside the array, below a small channel of their own whose
# Metal4 tracks lead to Metal5 risers just past the end of row B, since row B's own risers leave no
# room between them.
BAND = 18.0
SUB_TOP = ROW_B - 8.0
SUB_TRACKS = [
    "vcm", "divider_upper", "divider_middle", "bias_cascode_p", "vss", "first_p", "comp_p", "shield_1",
    "first_n", "comp_n", "shield_2", "refresh_output_p", "refresh_control_p", "shield_3", "refresh_output_n",
    "refresh_control_n", "shield_4", "outp", "control", "outn",
]
sub_reach = {net: [] for net in SUB_TRACKS}
band_risers = []
islands = []


def sub_y(net):
    return SUB_TOP - SUB_TRACKS.index(net) * 0.5


def band_drop(net, x, y):
    level = sub_y(net)
    box(METAL5, x - 0.14, y - 0.2, x + 0.14, level + 0.2)
    square(VIA4, x, level, 0.19)
    sub_reach[net].append(x)


def band_rise():
    band = [x for reach in sub_reach.values() for x in reach]
    for index, net in enumerate(SUB_TRACKS):
        x, level = band_risers[index], sub_y(net)
        vertical("vss" if net.startswith("shield") else net, x, level, "B")
        square(VIA4, x, level, 0.19)
        reach = sub_reach[net] + [x] + ([min(band), max(band)] if net.startswith("shield") else [])
        box(METAL4, min(reach) - 0.3, level - 0.13, max(reach) + 0.3, level + 0.13)


def free(x):
    return all(abs(x - riser) >= 0.6 for riser in band_risers)


def clear(x, offsets):
    while not all(free(x + offset) for offset in offsets):
        x += 0.1
    return snap(x)


def spot(start, stop):
    step = 0.1 if stop > start else -0.1
    for index in range(int(abs(stop - start) / 0.1) + 1):
        if free(start + index * step):
            return snap(start + index * step)
    return None


# CAPACITORS
# Row A caps reach down to Metal3, row B caps up on Metal5. The top plate leaves the MIM on
# TopMetal1 and drops to a Metal5 island through TopVia1.
def mim(top_net, bottom_net, size, x, row):
    cell = kit_cell("cmim", w=f"{size}u", l=f"{size}u")
    if row == "A":
        y = ROW_A + 2.6
        top.add(gdstk.Reference(cell, (x, y)))
        bottom_x, island_x, level = x + 0.2, x + size - 1.25, ROW_A + 0.6
        box(METAL5, bottom_x - 0.31, level - 0.31, bottom_x + 0.31, y)
        stack(bottom_x, level, METAL3, METAL5)
        box(METAL3, bottom_x - 0.14, level - 0.2, bottom_x + 0.14, level + 0.2)
        vertical(bottom_net, bottom_x, level, row)
        square(METAL5, island_x, level, 0.62)
        square(TOPVIA1, island_x, level, 0.42)
        box(TOPMETAL1, island_x - 0.84, level - 0.63, island_x + 0.84, y + 0.6)
        stack(island_x, level, METAL3, METAL5)
        vertical(top_net, island_x, level, row)
    else:
        while True:
            bottom_x = spot(x + 0.2, x + min(size / 2 - 1.5, 2.0))
            island_x = spot(x + size - 1.25, x + max(size / 2 + 0.5, size - 3.5))
            if bottom_x is not None and island_x is not None:
                break
            x = snap(x + 0.1)
        y = ROW_B - 2.6 - BAND - size
        top.add(gdstk.Reference(cell, (x, y)))
        level = ROW_B - 1.0 - BAND
        box(METAL5, bottom_x - 0.14, y + size, bottom_x + 0.14, level)
        band_drop(bottom_net, bottom_x, level)
        square(METAL5, island_x, level, 0.62)
        square(TOPVIA1, island_x, level, 0.42)
        box(TOPMETAL1, island_x - 0.84, y + size - 0.6, island_x + 0.84, level + 0.63)
        band_drop(top_net, island_x, level)
        islands.append(island_x)
    return x + size + 2.0


# Caps below the band reach their tracks on TopMetal2 over the band, through a stack that lands on the
# track clear of the band's drops and TopMetal1 islands.
def mim_low(top_net, bottom_net, size, x, y_top):
    cell = kit_cell("cmim", w=f"{size}u", l=f"{size}u")
    top.add(gdstk.Reference(cell, (x, y_top - size)))
    level = y_top + 2.5
    starts = {bottom_net: x + 1.0, top_net: x + size - 2.0}
    for net, start in starts.items():
        sub = sub_y(net)
        # nearest spot over the cap clear of the band's drops and islands
        spots = [snap(x + 1.0 + index * 0.1) for index in range(int((size - 2.0) / 0.1) + 1)]
        spots = [px for px in spots if all(abs(px - other) >= 0.8 for other in sub_reach_all())
                 and all(abs(px - island) >= 3.6 for island in islands)]
        if not spots:
            raise SystemExit(f"no spot over the {top_net} cap for its {net} stack")
        px = min(spots, key=lambda spot: abs(spot - start))
        if net == bottom_net:
            box(METAL5, px - 0.31, y_top, px + 0.31, level + 0.31)
            square(TOPVIA1, px, level, 0.42)
            square(TOPMETAL1, px, level, 1.9)
        else:
            box(TOPMETAL1, px - 0.95, y_top - 1.0, px + 0.95, level + 0.95)
        square(TOPVIA2, px, level, 0.9)
        box(TOPMETAL2, px - 1.0, level - 1.0, px + 1.0, sub + 1.0)
        square(TOPVIA2, px, sub, 0.9)
        square(TOPMETAL1, px, sub, 1.9)
        square(TOPVIA1, px, sub, 0.42)
        square(METAL5, px, sub, 0.62)
        square(VIA4, px, sub, 0.19)
        sub_reach[net].append(px)
        islands.append(px)
    return x + size + 3.0


def sub_reach_all():
    return [x for reach in sub_reach.values() for x in reach] + band_risers


# RESISTORS
# Hung below row B. The far end jogs 1 um aside on Metal2 before it climbs, clear of the near end.
def rppd(first, second, w, l, x):
    cell = kit_cell("rppd", w=f"{w}u", l=f"{l}u", b=0)
    x = clear(x, [w / 2, w / 2 + 1.0])
    y = ROW_B - 1.6 - BAND - l - 0.43
    top.add(gdstk.Reference(cell, (x, y)))
    middle = x + w / 2
    near, far = y + l + 0.28, y - 0.28
    square(VIA1, middle, near, 0.19)
    box(METAL2, middle - 0.3, near - 0.15, middle + 0.3, near + 0.15)
    stack(middle, near, METAL2, METAL5)
    band_drop(first, middle, near)
    square(VIA1, middle, far, 0.19)
    box(METAL2, middle - 0.3, far - 0.15, middle + 1.3, far + 0.15)
    stack(middle + 1.0, far, METAL2, METAL5)
    band_drop(second, middle + 1.0, far)
    return x + w + 2.2


# ARRAY
# Columns alternate sides as p n n p p n n p p n n p, so each side is symmetric about the centre.
# Inside a side, every group takes a unit and its mirror through the centre. The ring and six
# inner units are dummies with both plates on vss.
PITCH_X, PITCH_Y = 7.5, 8.0
SIDES = "pnnppnnppnnp"
BOTTOM_NETS = ["cf_p", "cf_n", "cs_p", "csh_p", "pn_p", "pnw_p", "pnw_n", "pn_n", "csh_n", "cs_n"]
ROW_NETS = ["cs_p", "cf_p", "csh_p", "csh_n", "cf_n", "cs_n"]
CENTRE_NETS = ["pn_p", "pnw_p", "pnw_n", "pn_n"]
BUS_PITCH = 1.2
BUS_LEFT = 0.0
ARRAY_LEFT = BUS_LEFT + (len(BOTTOM_NETS) + 0.5) * BUS_PITCH + 1.3


def bus_x(net):
    return BUS_LEFT + (BOTTOM_NETS.index(net) + 1) * BUS_PITCH


def row_tracks(r):
    nets = CENTRE_NETS if r == 4 else ROW_NETS
    return {net: (k - (len(nets) - 1) / 2) * 1.0 for k, net in enumerate(nets)}


def assign():
    units = {}
    for r in range(4):
        for c in range(12):
            side = SIDES[c]
            j = [k for k in range(12) if SIDES[k] == side].index(c)
            units[(r, c)] = ["cs", "cf", "csh"][(r + j) % 3] + "_" + side
    units[(4, 4)], units[(4, 5)] = "pnw_p", "pnw_n"
    units[(4, 3)], units[(4, 2)] = "pn_p", "pn_n"
    units[(4, 0)], units[(4, 1)] = "vss", "vss"
    for (r, c), group in list(units.items()):
        mirror = (8 - r, 11 - c)
        if mirror not in units:
            units[mirror] = "vss" if group.startswith("pnw") else group
    return units


# Bottom-plate tracks run on Metal3 under a vss plane on Metal4, which is all that the Metal5 plates
# see below them, and a vss line lies between every two tracks, so no bottom-plate net couples to
# another. Each unit drops through one Via4 and one Via3 in a hole of the plane onto its own track.
def array(bottom):
    units = assign()
    origin = lambda r, c: (ARRAY_LEFT + (c + 1) * PITCH_X, bottom + (r + 1) * PITCH_Y)
    cell = kit_cell("cmim", w="4.51u", l="4.51u")
    right = ARRAY_LEFT + 14 * PITCH_X - 2.99 + 0.6
    plane_bottom = origin(-1, 0)[1] - 0.6
    plane_top = origin(9, 0)[1] + 5.11
    holes = []
    for r in range(-1, 10):
        _, oy = origin(r, 0)
        centre = oy + 2.255
        tracks = row_tracks(r) if 0 <= r <= 8 else {}
        for net, offset in tracks.items():
            y = centre + offset
            end = max(origin(r, c)[0] for c in range(12) if units.get((r, c)) == net) + 2.255 + 0.3
            box(METAL3, bus_x(net) - 0.2, y - 0.13, end, y + 0.13)
            square(VIA2, bus_x(net), y, 0.19)
        if tracks:
            for k in range(len(tracks) + 1):
                y = centre + (k - len(tracks) / 2) * 1.0
                box(METAL3, BUS_LEFT, y - 0.13, right, y + 0.13)
                for x in [BUS_LEFT + 0.5 * BUS_PITCH + index * BUS_PITCH for index in range(len(BOTTOM_NETS) + 1)]:
                    square(VIA2, x, y, 0.19)
                    square(VIA3, x, y, 0.19)
                square(VIA3, right - 0.3, y, 0.19)
        for c in range(-1, 13):
            ox, _ = origin(r, c)
            top.add(gdstk.Reference(cell, (ox, oy)))
            group = units.get((r, c), "vss")
            x = ox + 2.255
            if group == "vss":
                square(VIA4, x, centre, 0.19)
            else:
                y = centre + tracks[group]
                square(VIA4, x, y, 0.19)
                square(METAL4, x, y, 0.5)
                square(VIA3, x, y, 0.19)
                holes.append(gdstk.rectangle((x - 0.55, y - 0.55), (x + 0.55, y + 0.55)))
                square(TOPVIA2, x, centre, 0.9)
            if group == "vss" and 0 <= r <= 8 and 0 <= c <= 11:
                box(METAL5, ox - 0.6, oy - 1.8, ox + 5.11, oy)
                box(TOPMETAL1, ox + 1.2, oy - 1.92, ox + 3.31, oy + 0.5)
                square(TOPVIA1, ox + 2.255, oy - 1.29, 0.42)
    plane = gdstk.rectangle((BUS_LEFT, plane_bottom), (right, plane_top))
    for shape in gdstk.boolean(plane, holes, "not", layer=METAL4[0], datatype=METAL4[1]):
        top.add(shape)

    # dummy ring, both plates joined all round
    ring = [(-1, c) for c in range(-1, 13)] + [(r, 12) for r in range(0, 10)]
    ring += [(9, c) for c in range(11, -2, -1)] + [(r, -1) for r in range(8, -1, -1)]
    for (r0, c0), (r1, c1) in zip(ring, ring[1:]):
        (x0, y0), (x1, y1) = origin(r0, c0), origin(r1, c1)
        box(METAL5, x0 + 0.255, y0 + 0.255, x1 + 4.255, y1 + 4.255)
        box(TOPMETAL1, x0 + 1.355, y0 + 1.355, x1 + 3.155, y1 + 3.155)
        square(TOPVIA1, (x0 + x1) / 2 + 2.255, (y0 + y1) / 2 + 2.255, 0.42)

    # summing strips and buses
    # Every strip runs up over both buses, so each crosses the other side's bus and the vss lines alike.
    top_edge = origin(9, 0)[1] + 5.11
    sump_level, sumn_level = top_edge + 6.84, top_edge + 13.76
    xs = {"p": [], "n": []}
    for c in range(12):
        x = origin(0, c)[0] + 2.255
        level = sump_level if SIDES[c] == "p" else sumn_level
        box(TOPMETAL2, x - 1.0, origin(0, c)[1] + 1.2, x + 1.0, sumn_level + 1.0)
        square(TOPVIA2, x, level, 0.9)
        xs[SIDES[c]].append(x)
    lowest = origin(0, 0)[1] + 2.255 - 3.0
    return units, top_edge, sump_level, sumn_level, xs, origin, lowest


def main():
    array_top = ROW_B - 12.0 - 16.2
    units, top_edge, sump_level, sumn_level, strips, origin, lowest = array(array_top - 85.11)
    sump_x, sumn_x = strips["p"][0], strips["n"][1]

    # ROW A: PMOS AND MILLER CAPS
    # The input pair spans the two stems, which continue the strips of columns 0 (p) and 2 (n).
    interdigitated("pmos", 65.33, 0.3, "abbaabba", ("xpinput_p", "pair_p", "sumn"), ("xpinput_n", "pair_n", "sump"),
                   "tail", sump_x, "A", direct=True, right_edge=sumn_x)
    # tail taps, low beside the sump stem and high beside the sumn stem, each riser over the whole pair
    pair_top = pins[("xpinput_p", "g")][1] - 0.38
    tap("tail", sump_x - 2.5, "A", well=True)
    x = tap("tail", sumn_x + 1.5, "A", well=True, y=pair_top - 1.0)
    for riser in (sump_x - 2.0, sumn_x + 2.0):
        box(METAL3, riser - 0.14, ROW_A, riser + 0.14, pair_top + 1.38)
    box(NWELL, sump_x - 3.1, ROW_A - 1.2, x - 0.3, pair_top + 1.2)
    # cascodes and the bias feed, each in a well on its own source
    for name, width, length, fingers, drain, gate, source in (
            ("xpcascode_p", 112, 0.5, 8, "first_p", "bias_cascode_p", "pair_p"),
            ("xpcascode_n", 112, 0.5, 8, "first_n", "bias_cascode_p", "pair_n"),
            ("xpfeed", 9.333, 0.3, 1, "bias_n", "divider_middle", "bias_feed")):
        x += 2.4
        start = x
        x = mos(name, "pmos", width, length, fingers, drain, gate, source, x, "A")
        x = tap(source, x, "A", well=True)
        well(start - 0.6, x - 0.3)
    x += 2.4
    start = x
    x = tap("vdd", x, "A", well=True)
    x = mos("xpdiode", "pmos", 12, 0.5, 2, "iota", "iota", "vdd", x, "A")
    x = mos("xpbias_n", "pmos", 6, 0.5, 1, "bias_feed", "iota", "vdd", x, "A")
    x = mos("xpbias_cascode", "pmos", 6, 0.5, 1, "bias_cascode_n", "iota", "vdd", x, "A")
    x = mos("xpreplica", "pmos", 4.5, 1, 1, "load_control", "control", "vdd", x, "A")
    x = mos("xpreference", "pmos", 4.5, 1, 1, "reference", "reference", "vdd", x, "A")
    for side in "pn":
        x = mos(f"xpshare_output_{side}", "pmos", 2, 0.13, 1, f"refresh_output_{side}", "phi1_b", f"out{side}", x, "A")
        x = mos(f"xprefresh_output_{side}", "pmos", 2, 0.13, 1, f"refresh_output_{side}", "phi2_b", "vcm", x, "A")
        x = mos(f"xpshare_control_{side}", "pmos", 2, 0.13, 1, f"refresh_control_{side}", "phi1_b", "control", x, "A")
        x = mos(f"xprefresh_control_{side}", "pmos", 2, 0.13, 1, f"refresh_control_{side}", "phi2_b", "reference", x, "A")
    x = tap("vdd", x, "A", well=True)
    x = mos("xptail", "pmos", 84, 0.5, 14, "tail", "iota", "vdd", x, "A")
    # five units a side leave the centre pair split
    _, x = interdigitated("pmos", 60, 0.5, "abbabaabba", ("xpload_p", "outp", "iota"), ("xpload_n", "outn", "iota"),
                          "vdd", x, "A", margin=0.6)
    x += 0.6
    x = tap("vdd", x, "A", well=True)
    x = mos("xpflip_p", "pmos", 152, 0.13, 16, "cf_p", "phi2_b", "outp", x, "A")
    x = mos("xpflip_n", "pmos", 152, 0.13, 16, "cf_n", "phi2_b", "outn", x, "A")
    x = mos("xpreset_out", "pmos", 8, 0.13, 2, "outp", "phi1_b", "outn", x, "A")
    x = tap("vdd", x, "A", well=True)
    well(start - 0.6, x - 0.3)
    x += 1.6

    # ROW B: NMOS, CMFB CAPS AND RESISTORS
    mos("xntop_n", "nmos", 8, 0.13, 2, "sumn", "phi1e", "vcmi", sumn_x, "B", width=2.4, direct="d", anchor="d")
    mos("xntop_p", "nmos", 8, 0.13, 2, "sump", "phi1e", "vcmi", sump_x, "B", width=2.4, direct="d", anchor="d")
    # bias and CMFB devices, whose nets stand still, keep the clocked switches away from both stems
    x = tap("vss", sump_x + 1.0, "B")
    x = mos("xncascode_control", "nmos", 5.4, 1, 1, "load_control", "bias_cascode_n", "control_low", x, "B")
    x = mos("xndiode_control", "nmos", 3, 1, 1, "control_low", "load_control", "vss", x, "B")
    x = mos("xncascode_reference", "nmos", 5.4, 1, 1, "reference", "bias_cascode_n", "reference_low", x, "B")
    x = mos("xnsink_reference", "nmos", 3, 1, 1, "reference_low", "bias_n", "vss", x, "B")
    assert x <= pins[("xntop_n", "s")][0] - 0.2 + 0.05, "CMFB devices overlap the sumn switch"
    x = tap("vss", sumn_x + 1.0, "B")
    x = mos("xncascode_bias_n", "nmos", 5.4, 1, 1, "bias_n", "bias_cascode_n", "bias_n_low", x, "B")
    x = mos("xnbias", "nmos", 3, 1, 1, "bias_n_low", "bias_n", "vss", x, "B")
    x = mos("xncascode_bias", "nmos", 5.4, 1, 1, "bias_cascode_n", "bias_cascode_n", "cascode_mid", x, "B")
    x = mos("xncascode_bottom", "nmos", 1, 1, 1, "cascode_mid", "bias_cascode_n", "vss", x, "B")
    x = tap("vss", x + 0.2, "B")
    x = mos("xnflip_p", "nmos", 76, 0.13, 8, "cf_p", "phi2", "outp", x, "B")
    x = mos("xnflip_n", "nmos", 76, 0.13, 8, "cf_n", "phi2", "outn", x, "B")
    x = mos("xnreset_out", "nmos", 4, 0.13, 1, "outp", "phi1", "outn", x, "B")
    x = tap("vss", x + 0.2, "B")
    x = mos("xncascode_p", "nmos", 37.33, 1, 4, "first_p", "bias_cascode_n", "load_p", x, "B")
    x = mos("xncascode_n", "nmos", 37.33, 1, 4, "first_n", "bias_cascode_n", "load_n", x, "B")
    x = tap("vss", x + 0.2, "B")
    x = mos("xnfixed_p", "nmos", 15, 1, 5, "load_p", "bias_n", "vss", x, "B")
    x = mos("xnfixed_n", "nmos", 15, 1, 5, "load_n", "bias_n", "vss", x, "B")
    x = mos("xncontrol_p", "nmos", 6, 1, 2, "load_p", "load_control", "vss", x, "B")
    x = mos("xncontrol_n", "nmos", 6, 1, 2, "load_n", "load_control", "vss", x, "B")
    x = tap("vss", x + 0.2, "B")
    x = mos("xnreset_first", "nmos", 1, 0.13, 1, "first_p", "phi1", "first_n", x, "B")
    _, x = interdigitated("nmos", 32, 0.5, "abba", ("xndrive_p", "drive_p", "first_p"),
                          ("xndrive_n", "drive_n", "first_n"), "vss", x, "B", margin=0.6)
    x += 0.6
    x = tap("vss", x + 0.2, "B")
    x = mos("xncascode_out_p", "nmos", 32, 0.5, 8, "outp", "bias_cascode_n", "drive_p", x, "B")
    x = mos("xncascode_out_n", "nmos", 32, 0.5, 8, "outn", "bias_cascode_n", "drive_n", x, "B")
    x = tap("vss", x + 0.2, "B")
    for side in "pn":
        x = mos(f"xnshare_output_{side}", "nmos", 1, 0.13, 1, f"refresh_output_{side}", "phi1", f"out{side}", x, "B")
        x = mos(f"xnrefresh_output_{side}", "nmos", 1, 0.13, 1, f"refresh_output_{side}", "phi2", "vcm", x, "B")
        x = mos(f"xnshare_control_{side}", "nmos", 1, 0.13, 1, f"refresh_control_{side}", "phi1", "control", x, "B")
        x = mos(f"xnrefresh_control_{side}", "nmos", 1, 0.13, 1, f"refresh_control_{side}", "phi2", "reference", x, "B")
    x = tap("vss", x + 0.2, "B")
    band_risers.extend(snap(max(risers) + 0.8 + index * 0.6) for index in range(len(SUB_TRACKS)))
    x = ARRAY_LEFT + 14 * PITCH_X + 1.0
    x = rppd("vcm", "divider_upper", 0.5, 48, x)
    x = rppd("divider_upper", "divider_middle", 0.5, 48, x)
    x = rppd("divider_middle", "bias_cascode_p", 0.5, 48, x)
    x = rppd("bias_cascode_p", "vss", 0.5, 48, x)
    x = rppd("first_p", "comp_p", 1, 8, x)
    x = rppd("first_n", "comp_n", 1, 8, x)
    x = mim("refresh_control_p", "refresh_output_p", 18.1, x + 0.6, "B")
    x = mim("refresh_control_n", "refresh_output_n", 18.1, x + 0.6, "B")
    x = mim("control", "outp", 6.35, x + 0.6, "B")
    x = mim("control", "outn", 6.35, x + 0.6, "B")
    x = mim("bias_cascode_p", "vss", 8.15, x + 0.6, "B")
    low_top = ROW_B - 2.6 - BAND - 18.1 - 0.6 - 4.8
    x = mim_low("comp_p", "outp", 24.6, ARRAY_LEFT + 14 * PITCH_X + 19.0, low_top)
    x = mim_low("comp_n", "outn", 24.6, x, low_top)
    band_rise()

    # SUMMING NODES
    # sump and sumn come up from the array on TopMetal2 and drop straight onto the input gates and
    # the top-plate switches, so they never share the channel with a bottom-plate or output wire.
    # The stems are the strips of columns 0 and 2 carried on up, each over a vss shield on TopMetal1.
    # Both buses span all twelve strips, with vss lines on TopMetal1 below, between and above them at
    # the same spacing, so each bus sees vss on both sides alike.
    everything = strips["p"] + strips["n"]
    west, east = min(everything) - 1.0, max(everything) + 1.0
    corner_x = origin(9, 12)[0] + 2.255
    for low, high in ((1.2, 4.2), (9.48, 11.12), (16.4, 19.4)):
        box(TOPMETAL1, west - 0.5, top_edge + low, corner_x + 0.82, top_edge + high)
    box(TOPMETAL1, corner_x - 0.82, origin(9, 12)[1] + 2.0, corner_x + 0.82, top_edge + 19.4)
    # Both edge columns of the array are p, so sump couples about 8.5 fF more to the dummy ring and the
    # substrate. A Metal5 plate on vss under the sumn bus gives sumn the same load; its 62.5 um length
    # was set on the extracted netlist.
    plate = 62.5
    start = snap((west + east - plate) / 2)
    box(METAL5, start, top_edge + 9.9, start + plate, top_edge + 15.5)
    for index in range(int(plate / 5.0) + 1):
        square(TOPVIA1, snap(start + 0.5 + index * (plate - 1.0) / int(plate / 5.0)), top_edge + 10.3, 0.42)
    gate_top = max(pins[(gate, "g")][1] for gate in ("xpinput_n", "xpinput_p")) + 1.0
    gate_low = min(pins[(gate, "g")][1] for gate in ("xpinput_n", "xpinput_p"))
    for net, level, stem_x, gate, switch in (("sump", sump_level, sump_x, "xpinput_n", "xntop_p"),
                                             ("sumn", sumn_level, sumn_x, "xpinput_p", "xntop_n")):
        box(TOPMETAL1, west, level - 1.0, east, level + 1.0)
        label(TOPMETAL1, net, west + 1.0, level)
        gate_x, gate_y = pins[(gate, "g")]
        switch_x, switch_y = pins[(switch, "d")]
        stack(gate_x, gate_y, METAL2, TOPMETAL2)
        stack(switch_x, switch_y, METAL2, TOPMETAL2)
        box(TOPMETAL2, stem_x - 1.0, level - 1.0, stem_x + 1.0, gate_top)
        # vss under the stem up to the pair, clear of the switch's via stack
        box(TOPMETAL1, stem_x - 2.0, top_edge + 19.4, stem_x + 2.0, switch_y - 0.95 - 1.64)
        box(TOPMETAL1, stem_x - 2.0, switch_y + 0.95 + 1.64, stem_x + 2.0, gate_low - 0.95 - 1.64)
        tie = stem_x + 1.3
        square(TOPVIA1, tie, track_y["vss"] - 1.0, 0.42)
        square(METAL5, tie, track_y["vss"] - 1.0, 0.62)

    # BOTTOM-PLATE BUSES
    # Metal2, with a vss line between every two. The first three vss lines flank the Cf buses up to the
    # channel and tie the plane to the vss track.
    for index in range(len(BOTTOM_NETS) + 1):
        x = BUS_LEFT + (index + 0.5) * BUS_PITCH
        upper = track_y["vss"] + 0.3 if index < 3 else top_edge
        box(METAL2, x - 0.13, lowest - 0.5, x + 0.13, upper)
        if index < 3:
            drop(x, track_y["vss"])
            track_reach["vss"].append(x)
    for net in BOTTOM_NETS:
        x = bus_x(net)
        upper = track_y[net] + 0.3 if net in track_y else top_edge + 8.0
        box(METAL2, x - 0.19, lowest - 0.3, x + 0.19, upper)
        if net in track_y:
            drop(x, track_y[net])
            track_reach[net].append(x)
        else:
            label(METAL2, net, x, top_edge + 7.5)

    # TRACKS
    # The switch tracks under the stems end as far past the sumn stem as they start before the sump stem.
    for net in ("phi1e", "vcmi"):
        track_reach[net].append(snap(sump_x + sumn_x - min(track_reach[net])))
    # clock shields, tied to the vss bus lines
    shields = [net for net in TRACKS if net.startswith("shield_")]
    clocks = [x for net in ("phi2_b", "phi1", "phi1_b") for x in track_reach[net]]
    for net in shields:
        for index in range(3):
            x = BUS_LEFT + (index + 0.5) * BUS_PITCH
            drop(x, track_y[net])
            track_reach[net].append(x)
        track_reach[net].append(max(clocks))
    for net in TRACKS:
        reach = track_reach[net] or [ARRAY_LEFT, ARRAY_LEFT + 3.0]
        box(METAL4, min(reach) - 0.3, track_y[net] - 0.13, max(reach) + 0.3, track_y[net] + 0.13)
    ports = ["outp", "outn", "cf_p", "cf_n", "vcmi", "vcm", "iota", "phi1", "phi1_b", "phi1e", "phi1e_b",
             "phi2", "phi2_b", "vdd", "vss"]
    for net in ports:
        label(METAL4, net, min(track_reach[net] or [ARRAY_LEFT]) + 0.1, track_y[net])
    for net in ("control", "reference"):
        label(METAL4, "cmfb_" + net, min(track_reach[net]) + 0.1, track_y[net])

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    library.write_gds(OUTPUT)
    (left, bottom), (right, upper) = top.bounding_box()
    print(f"mdac_core {right - left:.1f} x {upper - bottom:.1f} um")


main()

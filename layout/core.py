import atexit
import os
import shutil
import sys
import tempfile

import klayout.db as db

# the kit's PCell library writes its preprocessed modules to the temporary folder
# under fixed names, and two scripts loading it at once remove each other's files
tempfile.tempdir = tempfile.mkdtemp(prefix="sg13g2_pycell_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path.append(root + "/python")
sys.path.append(root + "/python/pycell4klayout-api/source/python")
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0), "Via1": (19, 0),
    "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0), "TopVia2": (133, 0),
    "Metal4.text": (50, 25), "TopMetal1.text": (126, 25), "TopMetal2.text": (134, 25),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25),
}

TRACK_PITCH = 0.7
TRACK_WIDTH = 0.3
SPINE_PITCH = 0.8
SPINE_WIDTH = 0.3


def grid(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    index = layout.layer(*LAYERS[layer])
    cell.shapes(index).insert(db.DBox(grid(min(x1, x2)), grid(min(y1, y2)),
                                      grid(max(x1, x2)), grid(max(y1, y2))))


def pcell(layout, name, params):
    return layout.create_cell(name, "SG13_dev", params)


def place(cell, child, x, y, mirror=False):
    trans = db.DTrans(db.DTrans.M90, grid(x), grid(y)) if mirror else db.DTrans(grid(x), grid(y))
    cell.insert(db.DCellInstArray(child.cell_index(), trans))


def via(cell, x, y, bottom="Metal1", top="Metal2", columns=1, rows=1):
    child = pcell(cell.layout(), "via_stack", {"b_layer": bottom, "t_layer": top,
                                               "vn_columns": columns, "vn_rows": rows,
                                               "vt1_columns": columns, "vt1_rows": rows,
                                               "vt2_columns": columns, "vt2_rows": rows})
    place(cell, child, x, y)


def label(cell, name, x, y, layer="Metal2"):
    layout = cell.layout()
    cell.shapes(layout.layer(*LAYERS[layer + ".text"])).insert(db.DText(name, grid(x), grid(y)))


def tie_row(cell, kind, x, y, length, vertical=False):
    width = 0.78 if kind == "ptap1" else 1.0
    params = {"w": f"{width}u", "l": f"{length}u"} if vertical else {"w": f"{length}u", "l": f"{width}u"}
    place(cell, pcell(cell.layout(), kind, params), x, y)
    return width


def shapes_of(child, layer):
    index = child.layout().layer(*LAYERS[layer])
    return sorted((shape.dbbox() for shape in child.shapes(index).each()), key=lambda b: b.left)


class Block:
    def __init__(self, cell):
        self.cell = cell
        self.tracks = {}      # net -> list of (y, x_left, x_right)
        self.spine = {}       # net -> x
        self.metal2 = []      # (net, box) for the overlap check

    def track(self, net, y, xs):
        self.tracks.setdefault(net, []).append((y, min(xs), max(xs)))


def unit_row(block, units, x0, y0, up, sd_nets, gate_nets, tap_edge):
    # Units are (kind, w, l, ng, gate, strip nets, joined); a joined unit shares its
    # first strip with the last one of the unit before. Source and drain stubs leave
    # on the side away from the gates, and supply strips run into the tie bar.
    cell = block.cell
    x = x0
    previous = None
    sd_points = {}
    gate_points = {}
    height = max(u[1] / u[3] for u in units)
    sd_first = y0 - 0.6 if up else y0 + height + 0.6
    gate_first = y0 + height + 1.0 if up else y0 - 1.0
    sd_y = {net: sd_first - i * TRACK_PITCH * (1 if up else -1) for i, net in enumerate(sd_nets)}
    gate_y = {net: gate_first + i * TRACK_PITCH * (1 if up else -1) for i, net in enumerate(gate_nets)}
    x_right = x0
    for kind, w, l, ng, gate, nets, joined in units:
        child = pcell(cell.layout(), kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng})
        strips = [b for b in shapes_of(child, "Metal1") if b.width() < 0.2]
        fingers = shapes_of(child, "GatPoly")
        active = [b for b in shapes_of(child, "Activ") if b.height() > 0.31 or b.width() > 0.31]
        active = active[0]
        if previous is not None:
            if joined:
                x = previous
            else:
                x = x_right + 0.7 - active.left
        place(cell, child, x, y0)
        h = active.height()
        previous = x + strips[-1].left - strips[0].left
        x_right = x + active.right
        # gate bar
        gx1, gx2 = x + fingers[0].left, x + fingers[-1].right
        if up:
            py1, py2, cy1, my1, my2 = h + 0.18, h + 0.58, h + 0.30, h + 0.24, h + 0.52
        else:
            py1, py2, cy1, my1, my2 = -0.58, -0.18, -0.46, -0.52, -0.24
        box(cell, "GatPoly", gx1, y0 + py1, gx2, y0 + py2)
        for f in fingers:
            c = x + f.center().x
            box(cell, "Cont", c - 0.08, y0 + cy1, c + 0.08, y0 + cy1 + 0.16)
        box(cell, "Metal1", gx1, y0 + my1, gx2, y0 + my2)
        if gate in ("vss", "vdd"):
            s = strips[0]
            edge = y0 + (h if up else 0)
            box(cell, "Metal1", x + s.left, edge, gx1 + 0.05, y0 + (my2 if up else my1))
        else:
            gc = (gx1 + gx2) / 2
            gate_points.setdefault(gate, []).append(gc)
            box(cell, "Metal1", gc - 0.1, y0 + (my2 if up else my1), gc + 0.1, gate_y[gate])
        # source and drain stubs
        for s, net in zip(strips, nets):
            sx = x + (s.left + s.right) / 2
            start = y0 if up else y0 + h
            if net in ("vss", "vdd"):
                box(cell, "Metal1", x + s.left, start, x + s.right, tap_edge + (-0.4 if up else 0.4))
            else:
                sd_points.setdefault(net, []).append(sx)
                box(cell, "Metal1", x + s.left, start, x + s.right, sd_y[net])
    for points, ys in ((sd_points, sd_y), (gate_points, gate_y)):
        for net, xs in points.items():
            for px in xs:
                via(cell, px, ys[net])
            block.track(net, ys[net], xs)
    return x_right


def resistor_field(block, chains, x0, y0, pitch, nets, at_top):
    # Chains have an even number of segments, so both ends of each sit on the
    # rails of one side, away from the tracks of the transistor rows.
    cell = block.cell
    tallest = max(chain[1] for chain in chains)
    if at_top:
        rails = {net: y0 + tallest + 1.3 + i * TRACK_PITCH for i, net in enumerate(nets)}
    else:
        rails = {net: y0 - 1.3 - i * TRACK_PITCH for i, net in enumerate(nets)}
    # dummies at both ends, shorted and tied to vss, since a floating bar stalls the operating point
    for w, l, x in ((chains[0][0], chains[0][1], x0),
                    (chains[-1][0], chains[-1][1], x0 + pitch * (1 + sum(c[2] for c in chains)))):
        place(cell, pcell(cell.layout(), "rppd", {"w": f"{w}u", "l": f"{l}u", "b": 0}), x, y0)
        rail = rails["vss"]
        box(cell, "Metal1", x + w / 2 - 0.15, min(y0 - 0.43, rail), x + w / 2 + 0.15, max(y0 + l + 0.43, rail))
        via(cell, x + w / 2, rail)
        block.track("vss", rail, [x + w / 2])
    x = x0 + pitch
    for w, l, count, first, last in chains:
        child = pcell(cell.layout(), "rppd", {"w": f"{w}u", "l": f"{l}u", "b": 0})
        for i in range(count):
            place(cell, child, x + i * pitch, y0)
        # series links
        for i in range(count - 1):
            yb = y0 + l + 0.13 if (i % 2 == 0) != at_top else y0 - 0.43
            box(cell, "Metal1", x + i * pitch + 0.02, yb, x + (i + 1) * pitch + w - 0.02, yb + 0.3)
        for net, ex in ((first, x + w / 2), (last, x + (count - 1) * pitch + w / 2)):
            yt = rails[net]
            if at_top:
                box(cell, "Metal1", ex - 0.1, y0 + l + 0.13, ex + 0.1, yt)
            else:
                box(cell, "Metal1", ex - 0.1, yt, ex + 0.1, y0 - 0.13)
            via(cell, ex, yt)
            block.track(net, yt, [ex])
        x += count * pitch
    return x + pitch, rails


def wire_spines(block, x0):
    # every net on more than one row gets a Metal3 spine, and its tracks run to it
    cell = block.cell
    nets = [net for net, runs in block.tracks.items() if len({run[0] for run in runs}) > 1]
    for i, net in enumerate(nets):
        block.spine[net] = x0 + i * SPINE_PITCH
    for net, runs in block.tracks.items():
        xs = block.spine.get(net)
        for y, x1, x2 in runs:
            if xs is not None:
                x1, x2 = min(x1, xs), max(x2, xs)
                via(cell, xs, y, "Metal2", "Metal3")
            elif x2 - x1 < 0.3:
                # a lone via still needs the minimum Metal2 area
                x1, x2 = x1 - 0.15, x2 + 0.15
            box(cell, "Metal2", x1 - 0.15, y - TRACK_WIDTH / 2, x2 + 0.15, y + TRACK_WIDTH / 2)
            block.metal2.append((net, db.DBox(x1 - 0.15, y - TRACK_WIDTH / 2, x2 + 0.15, y + TRACK_WIDTH / 2)))
        if xs is not None:
            ys = [run[0] for run in runs]
            box(cell, "Metal3", xs - SPINE_WIDTH / 2, min(ys) - 0.2, xs + SPINE_WIDTH / 2, max(ys) + 0.2)
    # overlap check between nets
    for i, (net_a, a) in enumerate(block.metal2):
        for net_b, b in block.metal2[i + 1:]:
            if net_a != net_b and a.enlarged(0.21, 0.21).overlaps(b):
                raise ValueError(f"Metal2 of {net_a} and {net_b} too close at {a} {b}")
    return x0 + len(nets) * SPINE_PITCH


def tie_frame(cell, block, kind, bars, right, net):
    """Tie bars across a stack of rows at the given heights, joined by tie columns at both ends."""
    width = 0.78 if kind == "ptap1" else 1.0
    for bar in bars:
        tie_row(cell, kind, 0, bar, right + width)
        via(cell, right + width / 2, bar + width / 2)
        block.track(net, bar + width / 2, [right + width / 2])
    # the columns stop short of the bars, since touching tie cells merge or crowd their contacts
    for low, high in zip(bars, bars[1:]):
        for x in (0, right):
            if kind == "ptap1":
                tie_row(cell, kind, x, low + 0.98, high - low - 1.18, vertical=True)
                box(cell, "Activ", x, low + 0.7, x + 0.78, high + 0.08)
                box(cell, "pSD", x - 0.03, low + 0.7, x + 0.81, high + 0.08)
                box(cell, "Metal1", x + 0.14, low + 0.39, x + 0.64, high + 0.39)
            else:
                tie_row(cell, kind, x, low + 1.2, high - low - 1.4, vertical=True)
                box(cell, "Activ", x, low + 0.9, x + 1.0, high + 0.1)
                box(cell, "Metal1", x + 0.08, low + 0.5, x + 0.92, high + 0.5)


def draw_dvcc(layout):
    cell = layout.create_cell("dvcc")
    block = Block(cell)
    n, p = "nmosHV", "pmosHV"
    rows_x = 0.78 + 1.2

    def stack(kind, rows, y):
        width = 0.78 if kind == "ptap1" else 1.0
        y += width
        extents = []
        for units, up, sd, gates in rows:
            h = max(u[1] / u[3] for u in units)
            if up:
                y0 = y + 1.2 + TRACK_PITCH * (len(sd) - 1)
                x_right = unit_row(block, units, rows_x, y0, True, sd, gates, y)
                y = y0 + h + 1.0 + TRACK_PITCH * (len(gates) - 1) + 0.8
            else:
                y0 = y + 0.9 + TRACK_PITCH * (len(gates) - 1)
                bar = y0 + h + 1.2 + TRACK_PITCH * (len(sd) - 1)
                x_right = unit_row(block, units, rows_x, y0, False, sd, gates, bar)
                y = bar
            extents.append((y0, h, x_right))
        return extents, y

    # current sinks
    sinks = [
        (n, 10, 2, 2, "nbias", ["vss", "tail_one", "vss"], False),
        (n, 10, 2, 2, "nbias", ["vss", "tail_two", "vss"], True),
        (n, 10, 2, 2, "sink_bias", ["sink_x_foot", "x", "sink_x_foot"], False),
        (n, 10, 2, 2, "sink_bias", ["sink_z_foot", "z", "sink_z_foot"], False),
        (n, 2, 2, 1, "nbias", ["cascode", "vss"], False),
        (n, 1, 2, 1, "nbias", ["feed", "vss"], False),
        (n, 1, 2, 1, "sink_bias", ["sink_bias", "sink_foot"], False),
    ]
    # input pairs, interdigitated on shared diffusion
    dummy_pair = (n, 12, 0.5, 2, "vss", ["vss"] * 3, False)
    a = (n, 12, 0.5, 2, "y1", ["tail_one", "sum_low", "tail_one"], True)
    b = (n, 12, 0.5, 2, "x", ["tail_one", "mirror_low", "tail_one"], True)
    c = (n, 12, 0.5, 2, "y2", ["tail_two", "mirror_low", "tail_two"], True)
    d = (n, 12, 0.5, 2, "vcm", ["tail_two", "sum_low", "tail_two"], True)
    first_a = a[:-1] + (False,)
    first_c = c[:-1] + (False,)
    pair_one = [dummy_pair, first_a, b, b, a, a, b, b, a, dummy_pair]
    pair_two = [dummy_pair, first_c, d, d, c, c, d, d, c, dummy_pair]
    # pair cascodes
    dummy_lift = (n, 10, 0.5, 2, "vss", ["vss"] * 3, False)
    e = (n, 10, 0.5, 2, "lift", ["sum_low", "sum", "sum_low"], False)
    f = (n, 10, 0.5, 2, "lift", ["mirror_low", "mirror", "mirror_low"], False)
    lifts = [dummy_lift, e, f, f, e, e, f, f, e, dummy_lift]

    y = 0.0
    tie_bars = [y]
    extents, y = stack("ptap1", [(sinks, True, ["tail_one", "tail_two", "x", "z", "sink_x_foot", "sink_z_foot",
                                                "cascode", "feed", "sink_bias", "sink_foot"], ["nbias", "sink_bias"])], y)
    tie_bars.append(y)
    more, y = stack("ptap1", [(pair_one, True, ["sum_low", "mirror_low", "tail_one"], ["y1", "x"]),
                              (pair_two, False, ["mirror_low", "sum_low", "tail_two"], ["y2", "vcm"])], y)
    extents += more
    tie_bars.append(y)
    more, y = stack("ptap1", [(lifts, True, ["sum", "mirror", "sum_low", "mirror_low"], ["lift"])], y)
    extents += more
    tie_bars.append(y)
    n_right = max(e[2] for e in extents) + 1.2
    n_top = y + 0.78
    tie_frame(cell, block, "ptap1", tie_bars, n_right, "vss")
    label(cell, "vss", 0.39, 0.39, "Metal1")
    n_extents = extents

    # pmos rows
    dummy_p = (p, 10, 0.5, 2, "vdd", ["vdd"] * 3, False)
    ci = (p, 5, 0.5, 1, "cascode", ["mirror_foot", "mirror"], False)
    co = (p, 5, 0.5, 1, "cascode", ["sum_foot", "sum"], False)
    mi = (p, 10, 0.5, 2, "mirror", ["mirror_top", "mirror_foot", "mirror_top"], False)
    mo = (p, 10, 0.5, 2, "mirror", ["sum_top", "sum_foot", "sum_top"], False)
    sx = (p, 10, 0.5, 2, "sum", ["source_x_top", "x", "source_x_top"], False)
    sz = (p, 10, 0.5, 2, "sum", ["source_z_top", "z", "source_z_top"], False)
    bias = [
        (p, 4, 1, 1, "feed", ["vdd", "lift"], False),
        (p, 4, 1, 1, "feed", ["vdd", "feed"], False),
        (p, 4, 1, 1, "feed", ["vdd", "sink_bias"], False),
        (p, 1.25, 2, 1, "cascode", ["cascode_top", "cascode"], False),
    ]
    well_bottom = n_top + 2.5
    y = well_bottom + 0.8
    ntap_bars = []
    extents = []
    for units, sd, gates in [
        ([dummy_p, ci, co, mi, mo, mo, mi, co, ci, dummy_p],
         ["mirror_foot", "sum_foot", "mirror", "sum", "mirror_top", "sum_top"], ["mirror", "cascode"]),
        ([dummy_p, sx, sz, sz, sx, sx, sz, sz, sx, dummy_p], ["x", "z", "source_x_top", "source_z_top"], ["sum"]),
        (bias, ["lift", "feed", "sink_bias", "cascode", "cascode_top"], ["feed", "cascode"]),
    ]:
        ntap_bars.append(y)
        more, y = stack("ntap1", [(units, True, sd, gates)], y)
        extents += more
    ntap_bars.append(y)
    p_right = max(e[2] for e in extents) + 1.2
    p_right = max(p_right, n_right)
    p_top = y + 1.0
    tie_frame(cell, block, "ntap1", ntap_bars, p_right, "vdd")
    box(cell, "NWell", -0.8, well_bottom, p_right + 1.8, p_top + 0.8)
    label(cell, "vdd", 0.5, ntap_bars[0] + 0.5, "Metal1")

    # row implants and thick oxide
    for (y0, h, x_right) in n_extents:
        box(cell, "ThickGateOx", rows_x - 0.6, y0 - 0.8, x_right + 0.6, y0 + h + 0.8)
    for (y0, h, x_right) in extents:
        box(cell, "ThickGateOx", rows_x - 0.62, y0 - 0.8, x_right + 0.62, y0 + h + 0.8)
        box(cell, "pSD", rows_x - 0.18, y0 - 0.4, x_right + 0.18, y0 + h + 0.4)

    # resistors
    spine_x = max(n_right, p_right) + 3.0
    spined = {net for net, runs in block.tracks.items() if len({run[0] for run in runs}) > 1}
    spined |= {"vss", "vdd", "sink_foot", "lift", "vcm", "cascode_top", "sum", "sink_x_foot", "sink_z_foot",
               "source_x_top", "source_z_top", "mirror_top", "sum_top"}
    res_x = spine_x + SPINE_PITCH * len(spined) + 1.5
    r1_right, rails = resistor_field(block, [
        (1, 55, 10, "sink_foot", "vss"),
        (1, 35, 8, "lift", "vcm"),
        (1, 15, 2, "vdd", "cascode_top"),
        (1, 20, 2, "sum", "sum_zero"),
    ], res_x, 1.0, 2.0, ["sink_foot", "vss", "lift", "vcm", "vdd", "cascode_top", "sum", "sum_zero"], False)
    resistor_field(block, [
        (2, 27.5, 4, "sink_x_foot", "vss"),
        (2, 27.5, 4, "sink_z_foot", "vss"),
        (2, 24, 2, "vdd", "source_x_top"),
        (2, 24, 2, "vdd", "source_z_top"),
        (2, 12, 2, "vdd", "mirror_top"),
        (2, 12, 2, "vdd", "sum_top"),
    ], res_x, max(1.0 + 55 + 3.0, p_top + 0.5 - 27.5), 3.0,
        ["sink_x_foot", "sink_z_foot", "vss", "vdd", "source_x_top", "source_z_top", "mirror_top", "sum_top"], True)


    # compensation capacitor, top plate on the left
    cap_x, cap_y = r1_right - 9.5, 1.0 + 20 + 3.0
    place(cell, pcell(layout, "cmim", {"w": "8u", "l": "8u"}), cap_x, cap_y)
    top_x = cap_x + 2.0
    box(cell, "TopMetal1", top_x - 0.9, rails["sum_zero"] - 0.9, top_x + 0.9, cap_y + 1.8)
    via(cell, top_x, rails["sum_zero"], "Metal2", "TopMetal1", 2, 2)
    block.track("sum_zero", rails["sum_zero"], [top_x, block.tracks["sum_zero"][0][1]])
    plate_x = cap_x + 6.5
    box(cell, "Metal5", plate_x - 0.6, rails["vdd"], plate_x + 0.6, cap_y)
    via(cell, plate_x, rails["vdd"], "Metal2", "Metal5", 2, 2)
    block.track("vdd", rails["vdd"], [plate_x])

    wire_spines(block, spine_x)

    # ports
    for net in ("y1", "x", "y2", "vcm", "nbias", "z"):
        y, x1, _ = block.tracks[net][0]
        label(cell, net, x1, y)
    return cell


def contacts(cell, x0, y0, x1, y1):
    # one row of contacts along the long side of the box
    along_x = x1 - x0 >= y1 - y0
    length = (x1 - x0) if along_x else (y1 - y0)
    count = max(1, int((length - 0.28 + 0.2) / 0.36))
    start = (length - (count * 0.36 - 0.2)) / 2
    for n in range(count):
        a = start + n * 0.36
        if along_x:
            yc = (y0 + y1) / 2
            box(cell, "Cont", x0 + a, yc - 0.08, x0 + a + 0.16, yc + 0.08)
        else:
            xc = (x0 + x1) / 2
            box(cell, "Cont", xc - 0.08, y0 + a, xc + 0.08, y0 + a + 0.16)


def tie_strip(cell, x0, y0, x1, y1, substrate=True):
    box(cell, "Activ", x0, y0, x1, y1)
    box(cell, "Metal1", x0, y0, x1, y1)
    if substrate:
        box(cell, "pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    contacts(cell, x0, y0, x1, y1)


def draw_level(layout):
    # level device of the in side, mirrored for the ref side
    cell = layout.create_cell("ota_level")
    x0, y0 = 2.0, 13.2
    device = layout.create_cell("nmosHV", "SG13_dev", {"w": "4u", "l": "0.45u", "ng": 1})
    place(cell, device, x0, y0)
    box(cell, "Metal1", x0, y0, x0 + 0.3, y0 + 4.0)
    box(cell, "Metal1", x0 + 0.83, y0, x0 + 1.13, y0 + 4.0)
    # gate contact below the channel
    box(cell, "GatPoly", x0 + 0.34, y0 - 0.9, x0 + 0.79, y0 - 0.1)
    gate_y = y0 - 0.6
    box(cell, "Cont", x0 + 0.485, gate_y - 0.08, x0 + 0.645, gate_y + 0.08)
    box(cell, "Metal1", x0 + 0.215, gate_y - 0.2, x0 + 0.915, gate_y + 0.2)
    via(cell, x0 + 0.565, gate_y, columns=2)
    box(cell, "Metal2", x0 + 0.9, gate_y - 0.3, -10.4, gate_y + 0.3)
    via(cell, -10.1, gate_y, columns=2)
    # source to drain_op, drain to op
    via(cell, x0 + 0.15, 15.0, columns=1, rows=2)
    box(cell, "Metal2", x0 + 0.25, 14.7, -8.05, 15.3)
    via(cell, -7.7, 15.0, columns=2)
    via(cell, x0 + 0.98, 16.2, columns=1, rows=2)
    box(cell, "Metal2", x0 + 1.08, 15.9, -9.25, 16.5)
    via(cell, -8.9, 16.2, columns=2)
    return cell


def draw_ota(layout):
    top = layout.create_cell("ota")
    centre = 34.55
    left, right = -10.4, 2 * centre + 10.4

    # matched nmos quad: one row, common centroid, shared tail sources
    sense_in = ("drain_in", "in")
    sense_ref = ("drain_ref", "ref")
    output_in = ("drain_on", "in")
    output_ref = ("drain_op", "ref")
    quad = [sense_in, sense_ref, output_in, output_ref, output_ref, output_in, sense_ref, sense_in]
    drain_track = {"drain_in": 1.2, "drain_on": 2.8, "drain_op": 4.4, "drain_ref": 6.0}
    gate_track = {"in": 8.9, "ref": 9.9}
    unit = layout.create_cell("nmosHV", "SG13_dev", {"w": "14.7u", "l": "3.92u", "ng": 2})
    dummy = layout.create_cell("nmosHV", "SG13_dev", {"w": "7.35u", "l": "3.92u", "ng": 1})
    for n, (drain, gate) in enumerate(quad):
        x = 8.6 * n
        place(top, unit, x, 0)
        box(top, "Metal1", x + 4.3, 0, x + 4.6, 7.35)
        via(top, x + 4.45, drain_track[drain], columns=1, rows=2)
        box(top, "GatPoly", x + 0.34, 7.45, x + 8.56, 8.15)
        contacts(top, x + 0.6, 7.72, x + 8.3, 7.88)
        box(top, "Metal1", x + 0.5, 7.6, x + 8.4, 8.0)
        box(top, "Metal1", x + 4.1, 7.6, x + 4.8, gate_track[gate] + 0.3)
        via(top, x + 4.45, gate_track[gate], columns=2)
    for x in range(9):
        box(top, "Metal1", 8.6 * x, -1.5, 8.6 * x + 0.3, 7.35)
    for x, stripe in [(-4.3, -4.3), (68.8, 73.1)]:
        place(top, dummy, x, 0)
        box(top, "Metal1", stripe, -1.5, stripe + 0.3, 7.35)
        # dummy gate tied to tail below the row
        box(top, "GatPoly", x + 0.34, -0.9, x + 4.26, -0.1)
        contacts(top, x + 0.6, -0.66, x + 4.0, -0.5)
        box(top, "Metal1", x, -1.5, x + 4.6, -0.4)
    box(top, "Metal1", -4.3, -2.3, 73.4, -1.5)
    for y in drain_track.values():
        box(top, "Metal2", left, y - 0.3, right, y + 0.3)
    for y in gate_track.values():
        box(top, "Metal2", left, y - 0.25, right, y + 0.25)

    # guard ring of the quad
    tie_strip(top, -5.5, -3.2, 74.6, -2.6)
    tie_strip(top, -5.5, 10.6, 74.6, 11.2)
    tie_strip(top, -5.5, -2.6, -4.9, 10.6)
    tie_strip(top, 74.0, -2.6, 74.6, 10.6)

    # level devices beside the quad
    level = draw_level(layout)
    place(top, level, 0, 0)
    place(top, level, 2 * centre, 0, mirror=True)

    # matched pmos array in one nwell
    load_in = ("drain_in", "drain_in", "foot_in")
    load_ref = ("drain_ref", "drain_ref", "foot_ref")
    source_op = ("op", "drain_in", "foot_op")
    source_on = ("on", "drain_ref", "foot_on")
    mirrors = [load_in, source_op, source_on, load_ref, load_ref, source_on, source_op, load_in]
    base = 21.8
    pmos_drain_track = {"drain_in": 22.7, "op": 24.5, "on": 26.3, "drain_ref": 28.1}
    pmos_gate_track = {"drain_ref": 18.6, "drain_in": 19.6}
    foot_track = {"foot_ref": 31.0, "foot_in": 32.2, "foot_op": 33.4, "foot_on": 34.6}
    pmos = layout.create_cell("pmosHV", "SG13_dev", {"w": "30u", "l": "0.6u", "ng": 4})
    pmos_dummy = layout.create_cell("pmosHV", "SG13_dev", {"w": "7.5u", "l": "0.6u", "ng": 1})
    first = centre - 45.32 / 2
    for n, (drain, gate, foot) in enumerate(mirrors):
        x = first + 2.28 + 5.22 * n
        place(top, pmos, x, base)
        for k in range(5):
            xs = x + 0.98 * k
            if k % 2:
                box(top, "Metal1", xs, base, xs + 0.3, base + 7.5)
                via(top, xs + 0.15, pmos_drain_track[drain], columns=1, rows=2)
            else:
                box(top, "Metal1", xs, base, xs + 0.3, base + 8.35)
        box(top, "Metal1", x, base + 7.75, x + 4.22, base + 8.35)
        box(top, "Metal1", x + 1.81, base + 7.75, x + 2.41, foot_track[foot] + 0.3)
        via(top, x + 2.11, foot_track[foot], columns=2)
        box(top, "GatPoly", x + 0.34, base - 0.85, x + 3.88, base - 0.1)
        contacts(top, x + 0.5, base - 0.555, x + 3.72, base - 0.395)
        box(top, "Metal1", x + 0.4, base - 0.75, x + 3.82, base - 0.2)
        box(top, "Metal1", x + 1.81, base - 0.75, x + 2.41, pmos_gate_track[gate] - 0.3)
        via(top, x + 2.11, pmos_gate_track[gate], columns=2)
    ntap_top = 37.0
    for x in [first, first + 45.32 - 1.28]:
        place(top, pmos_dummy, x, base)
        # dummy gate, source and drain all on vdd
        box(top, "GatPoly", x + 0.34, base + 7.6, x + 0.94, base + 8.3)
        box(top, "Cont", x + 0.56, base + 7.87, x + 0.72, base + 8.03)
        box(top, "Metal1", x, base, x + 0.3, ntap_top)
        box(top, "Metal1", x + 0.98, base, x + 1.28, ntap_top)
        box(top, "Metal1", x, base + 7.75, x + 1.28, ntap_top)
    for y in pmos_drain_track.values():
        box(top, "Metal2", left, y - 0.3, right, y + 0.3)
    for y in pmos_gate_track.values():
        box(top, "Metal2", left, y - 0.3, right, y + 0.3)
    tie_strip(top, first - 0.3, 36.0, first + 45.62, ntap_top, substrate=False)
    box(top, "NWell", first - 0.62, base - 0.62, first + 45.94, ntap_top + 0.3)

    # degeneration resistors, four series segments each, dummies at the ends
    pitch = 4.84
    body = 43.2
    length = 25.0
    segment = layout.create_cell("rppd", "SG13_dev", {"w": "4u", "l": "25u", "b": 0})
    columns = [centre + (p - 7.5) * pitch for p in range(-1, 17)]
    for x in columns:
        place(top, segment, x - 2.0, body)
    low, high = body - 0.28, body + length + 0.28
    # resistor order: load_ref, load_in, source_op, source_on, mirrored twice
    bottom_arcs = [(7, 8), (6, 9), (5, 10), (4, 11)]
    top_arcs = [(3, 4), (2, 5), (1, 6), (0, 7), (11, 12), (10, 13), (9, 14), (8, 15)]
    for t, (a, b) in enumerate(bottom_arcs):
        y = body - 1.33 - 1.3 * t
        xa, xb = columns[a + 1], columns[b + 1]
        box(top, "Metal1", xa - 0.4, y - 0.4, xb + 0.4, y + 0.4)
        box(top, "Metal1", xa - 0.4, y, xa + 0.4, low)
        box(top, "Metal1", xb - 0.4, y, xb + 0.4, low)
    for t, (a, b) in enumerate(top_arcs):
        y = body + length + 1.33 + 1.3 * (t % 4)
        xa, xb = columns[a + 1], columns[b + 1]
        box(top, "Metal1", xa - 0.4, y - 0.4, xb + 0.4, y + 0.4)
        box(top, "Metal1", xa - 0.4, high, xa + 0.4, y)
        box(top, "Metal1", xb - 0.4, high, xb + 0.4, y)
    # vdd ends on the left, feet on the right
    box(top, "Metal1", columns[1] - 1.98, body - 0.43, columns[4] + 1.98, body - 0.13)
    box(top, "Metal1", columns[4] - 0.5, ntap_top, columns[4] + 0.5, body - 0.13)
    feet = {15: "foot_ref", 14: "foot_in", 13: "foot_op", 12: "foot_on"}
    for p, foot in feet.items():
        x = columns[p + 1]
        via(top, x, low, columns=2)
        box(top, "Metal2", x - 0.3, low + 0.1, x + 0.3, foot_track[foot] - 0.3)
    foot_end = {"foot_ref": right, "foot_in": columns[15], "foot_op": columns[14], "foot_on": columns[13]}
    for foot, y in foot_track.items():
        start = left if foot == "foot_in" else first + 2.0
        box(top, "Metal2", start, y - 0.3, foot_end[foot] + 0.3, y + 0.3)
    # each dummy segment shorted end to end and tied to vdd, on the left by the vdd bar and on the right
    # by Metal3, which the block leaves free
    for x, side in [(columns[0], -1), (columns[-1], 1)]:
        box(top, "Metal1", x + side * 1.9, body - 0.43, x + side * 2.7, body + length + 0.43)
    box(top, "Metal1", columns[0] - 1.98, body - 0.43, columns[1] - 1.98, body - 0.13)
    tie_y = body - 3.0
    for x, y in ((columns[-1], low), (45.0, ntap_top - 0.5)):
        via(top, x, y, "Metal1", "Metal3")
        box(top, "Metal2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        box(top, "Metal3", x - 0.3, min(y, tie_y) - 0.3, x + 0.3, max(y, tie_y) + 0.3)
    box(top, "Metal3", 45.0 - 0.3, tie_y - 0.3, columns[-1] + 0.3, tie_y + 0.3)

    # columns that join the rows: in side on the left, ref side mirrored on the right
    lines = [
        (-6.5, 1.2, 22.7, [1.2, 19.6, 22.7]),
        (-7.7, 4.4, 15.0, [4.4]),
        (-8.9, 16.2, 24.5, [24.5]),
        (-10.1, 12.6, 32.2, [32.2]),
    ]
    mirrored = {1.2: 6.0, 19.6: 18.6, 22.7: 28.1, 4.4: 2.8, 15.0: 15.0, 16.2: 16.2, 24.5: 26.3, 12.6: 12.6, 32.2: 31.0}
    for x, y0, y1, stops in lines:
        box(top, "Metal1", x - 0.3, y0 - 0.4, x + 0.3, y1 + 0.4)
        for y in stops:
            via(top, x, y, columns=2)
        xr = 2 * centre - x
        ys = [mirrored[y] for y in [y0, y1] + stops]
        box(top, "Metal1", xr - 0.3, min(ys) - 0.4, xr + 0.3, max(ys) + 0.4)
        for y in stops:
            via(top, xr, mirrored[y], columns=2)

    # ports
    label(top, "in", left + 0.2, gate_track["in"], layer="Metal2")
    label(top, "ref", right - 0.2, gate_track["ref"], layer="Metal2")
    label(top, "op", -8.9, 24.0, layer="Metal1")
    label(top, "on", 2 * centre + 8.9, 26.0, layer="Metal1")
    label(top, "tail", centre, -1.9, layer="Metal1")
    label(top, "vdd", centre, 36.5, layer="Metal1")
    label(top, "vss", centre, -2.9, layer="Metal1")
    return top


# C1 and C2 as eight units each, rows A B B A, with a ring of shorted dummies
UNIT_UM = 22.31  # eight units of 22.31 um give 6.00 pF with the perimeter term, as one 63.2 um square
PITCH_UM = 25.0  # 1.49 um between bottom plates of different nets, 3 um between top plates


def pin(cell, layer, name, x1, y1, x2, y2):
    box(cell, layer, x1, y1, x2, y2)
    label(cell, name, (x1 + x2) / 2, (y1 + y2) / 2, layer=layer)


def top_vias(cell, layer, x1, y1, x2, y2, size=0.42, space=0.42):
    # a grid of vias of one kind inside a box, centred
    count_x = max(1, int((x2 - x1 + space) // (size + space)))
    count_y = max(1, int((y2 - y1 + space) // (size + space)))
    start_x = (x1 + x2) / 2 - (count_x * size + (count_x - 1) * space) / 2
    start_y = (y1 + y2) / 2 - (count_y * size + (count_y - 1) * space) / 2
    for i in range(count_x):
        for j in range(count_y):
            x = start_x + i * (size + space)
            y = start_y + j * (size + space)
            box(cell, layer, x, y, x + size, y + size)


def draw_capacitors(layout):
    cell = layout.create_cell("capacitors")
    unit = layout.create_cell("cmim", "SG13_dev", {"w": f"{UNIT_UM}u", "l": f"{UNIT_UM}u"})
    rows = ["dummy", "c1", "c2", "c2", "c1", "dummy"]
    columns = 6
    edge = 0.6  # bottom plate beyond the mim
    plate = 0.32  # top plate inside the mim

    def kind(column, row):
        return "dummy" if column in (0, columns - 1) else rows[row]

    bottom = {"dummy": "vcm", "c1": "vcm", "c2": "zero"}
    top = {"dummy": "vcm", "c1": "lp", "c2": "bp"}
    for row in range(len(rows)):
        for column in range(columns):
            place(cell, unit, column * PITCH_UM, row * PITCH_UM)

    # plates of one net joined across the gaps
    for row in range(len(rows)):
        for column in range(columns):
            x, y = column * PITCH_UM, row * PITCH_UM
            here = kind(column, row)
            if column + 1 < columns:
                right = kind(column + 1, row)
                if bottom[here] == bottom[right]:
                    box(cell, "Metal5", x + UNIT_UM + edge, y - edge, x + PITCH_UM - edge, y + UNIT_UM + edge)
                if top[here] == top[right]:
                    # overlap the top plates, which only join where the metal overlaps
                    box(cell, "TopMetal1", x + UNIT_UM - plate - 1, y + plate, x + PITCH_UM + plate + 1,
                        y + UNIT_UM - plate)
                if here == "dummy" and right == "dummy":
                    # dummy top plates tied to their bottom plates between the mims
                    top_vias(cell, "TopVia1", x + UNIT_UM + edge + 0.1, y + 2, x + PITCH_UM - edge - 0.1,
                             y + UNIT_UM - 2)
            if row + 1 < len(rows):
                above = kind(column, row + 1)
                if bottom[here] == bottom[above]:
                    box(cell, "Metal5", x - edge, y + UNIT_UM + edge, x + UNIT_UM + edge, y + PITCH_UM - edge)
                if top[here] == top[above]:
                    box(cell, "TopMetal1", x + plate, y + UNIT_UM - plate - 1, x + UNIT_UM - plate,
                        y + PITCH_UM + plate + 1)
            if column + 1 < columns and row + 1 < len(rows):
                four = {top[kind(column + i, row + j)] for i in (0, 1) for j in (0, 1)}
                if len(four) == 1:
                    box(cell, "TopMetal1", x + UNIT_UM - plate, y + UNIT_UM - plate, x + PITCH_UM + plate,
                        y + PITCH_UM + plate)
                four = {bottom[kind(column + i, row + j)] for i in (0, 1) for j in (0, 1)}
                if len(four) == 1:
                    box(cell, "Metal5", x + UNIT_UM, y + UNIT_UM, x + PITCH_UM, y + PITCH_UM)

    # lp joins its two rows, and lp and bp leave on TopMetal2 over the dummy ring
    middle = 2.5 * PITCH_UM
    for name, x, rows_on in (("lp", 1.5 * PITCH_UM + UNIT_UM / 2, (1, 4)), ("bp", 3.5 * PITCH_UM + UNIT_UM / 2, (2,))):
        for row in rows_on:
            y = row * PITCH_UM + UNIT_UM / 2
            top_vias(cell, "TopVia2", x - 2.5, y - 2.5, x + 2.5, y + 2.5, size=0.9, space=1.06)
        low = min(rows_on) * PITCH_UM + UNIT_UM / 2 - 3.5
        pin(cell, "TopMetal2", name, x - 3.5, low, x + 3.5, len(rows) * PITCH_UM)
    # zero leaves below the array on Metal4
    x = 2.5 * PITCH_UM + UNIT_UM / 2
    for row in (2, 3):
        y = row * PITCH_UM + UNIT_UM / 2
        top_vias(cell, "Via4", x - 2, y - 2, x + 2, y + 2, size=0.19, space=0.29)
    pin(cell, "Metal4", "zero", x - 2.5, -edge - 3, x + 2.5, 3 * PITCH_UM + UNIT_UM / 2 + 2.5)
    pin(cell, "TopMetal1", "vcm", 0, 0, UNIT_UM, UNIT_UM)
    del middle
    return cell


def via1(cell, x, y):
    box(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, "Metal1", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box(cell, "Metal2", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def draw_resistors(layout):
    """R1, R2 and Rz as 2 um rppd bars, R1 and R2 interdigitated about Rz, with dummy bars at the ends."""
    cell = layout.create_cell("resistors")
    width = 2.0
    pitch = 3.0
    # 4.8 kOhm in four bars of 9.02 um, each 35 Ohm of heads and 129 Ohm/um of body at typical
    lengths = {"r1": 9.02, "r2": 9.02, "rz": 8.47, "dummy": 9.02}
    order = ["dummy", "r1", "r2", "r2", "r1", "rz", "r1", "r2", "r2", "r1", "dummy"]
    bars = {}
    for position, name in enumerate(order):
        bar = layout.create_cell("rppd", "SG13_dev", {"w": f"{width}u", "l": f"{lengths[name]}u"})
        x = position * pitch
        place(cell, bar, x, 0)
        bars[position] = (x + width / 2, -0.28, lengths[name] + 0.28)  # centre, bottom and top head

    def stub(position, end, y):
        x, bottom, top = bars[position]
        head = bottom if end == "bottom" else top
        box(cell, "Metal1", x - 0.4, min(head, y) - 0.25, x + 0.4, max(head, y) + 0.25)
        return x

    def track(name, y, first, last, positions):
        box(cell, "Metal2", first - 0.25, y - 0.25, last + 0.25, y + 0.25)
        for position, end in positions:
            via1(cell, stub(position, end, y), y)

    # bottom jumpers and vcm
    track("r1", -2.0, bars[4][0], bars[6][0], [(4, "bottom"), (6, "bottom")])
    track("r2", -3.5, bars[3][0], bars[7][0], [(3, "bottom"), (7, "bottom")])
    right = len(order) * pitch + 0.5
    track("vcm", -5.0, bars[0][0], right, [(0, "bottom"), (8, "bottom"), (9, "bottom"), (10, "bottom")])
    # top jumpers and vcm
    high = max(lengths.values()) + 0.28
    track("r1", high + 1.5, bars[1][0], bars[4][0], [(1, "top"), (4, "top")])
    track("r1", high + 1.5, bars[6][0], bars[9][0], [(6, "top"), (9, "top")])
    track("vcm", high + 3.0, bars[0][0], right, [(0, "top"), (5, "top"), (10, "top")])
    for first, second in ((2, 3), (7, 8)):
        box(cell, "Metal1", bars[first][0], high - 0.15, bars[second][0], high + 0.15)
    box(cell, "Metal2", right - 0.25, -5.25, right + 0.25, high + 3.25)
    # ports on Metal1 stubs below the tracks
    for position, name in ((1, "in"), (2, "hp"), (5, "zero")):
        x = stub(position, "bottom", -6.5)
        pin(cell, "Metal1", name, x - 0.4, -7.0, x + 0.4, -6.0)
    pin(cell, "Metal2", "vcm", right - 0.25, -5.25, right + 0.25, -4.75)
    return cell


def draw_switch(layout):
    """The switch across Rz and its inverter, nmos below, the vcm well and the vdd well above."""
    cell = layout.create_cell("switch")
    block = Block(cell)
    n, p = "nmosHV", "pmosHV"
    x0 = 0.78 + 1.2
    # 10 um fingers, sources and drains alternating on vcm and zero
    short_n = (n, 60, 0.45, 6, "cal", ["vcm", "zero"] * 3 + ["vcm"], False)
    invert_n = (n, 1, 0.45, 1, "cal", ["cal_b", "vss"], False)
    short_p = (p, 120, 0.4, 12, "cal_b", ["vcm", "zero"] * 6 + ["vcm"], False)
    invert_p = (p, 2, 0.4, 1, "cal", ["cal_b", "vdd"], False)
    extents = []

    # nmos between two tie bars
    y = 0.78
    y0 = y + 1.2 + TRACK_PITCH * 2
    right = unit_row(block, [short_n, invert_n], x0, y0, True, ["vcm", "zero", "cal_b"], ["cal"], y - 0.78)
    extents.append((y0, 10, right))
    top_bar = y0 + 10 + 1.0 + 0.8
    n_right = right + 1.2
    tie_frame(cell, block, "ptap1", (0, top_bar), n_right, "vss")
    for (row_y, h, x_right) in extents:
        box(cell, "ThickGateOx", x0 - 0.6, row_y - 0.8, x_right + 0.6, row_y + h + 0.8)

    widest = n_right
    # two wells: the switch's on vcm, which keeps its body at its source, and the inverter's on vdd
    y = top_bar + 0.78 + 2.5
    for units, well, sd, gates in (([short_p], "vcm", ["vcm", "zero"], ["cal_b"]),
                                   ([invert_p], "vdd", ["cal_b"], ["cal"])):
        well_bottom = y
        bar_low = y + 0.8
        row_y = bar_low + 1.0 + 1.2 + TRACK_PITCH * (len(sd) - 1)
        h = max(u[1] / u[3] for u in units)
        right = unit_row(block, units, x0, row_y, True, sd, gates, bar_low + 1.0)
        bar_high = row_y + h + 1.0 + TRACK_PITCH * (len(gates) - 1) + 0.8
        p_right = max(right + 1.2, n_right)
        widest = max(widest, p_right + 1.0)
        tie_frame(cell, block, "ntap1", (bar_low, bar_high), p_right, well)
        box(cell, "NWell", -0.8, well_bottom, p_right + 1.8, bar_high + 1.8)
        box(cell, "ThickGateOx", x0 - 0.62, row_y - 0.8, right + 0.62, row_y + h + 0.8)
        box(cell, "pSD", x0 - 0.18, row_y - 0.4, right + 0.18, row_y + h + 0.4)
        # wells on different nets need 3.2 um of pwell between them
        y = bar_high + 1.8 + 3.5

    wire_spines(block, widest + 3.0)
    for net in ("zero", "vcm", "cal"):
        y, x1, _ = block.tracks[net][0]
        label(cell, net, x1, y)
    label(cell, "vss", 0.39, 0.39, "Metal1")
    label(cell, "vdd", 0.5, block.tracks["vdd"][0][0], "Metal1")
    return cell


WIRE = 0.38  # under the 0.39 um at which the wide-metal spacing applies


def wire(cell, layer, points):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(cell, layer, min(x1, x2) - WIRE / 2, min(y1, y2) - WIRE / 2, max(x1, x2) + WIRE / 2,
            max(y1, y2) + WIRE / 2)


STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def riser(cell, x, y, bottom, top):
    via(cell, x, y, bottom, top)
    # the via stack's own landings are under the minimum metal area
    for layer in STACK[STACK.index(bottom):STACK.index(top) + 1]:
        half = 0.9 if layer == "TopMetal1" else 0.3
        if layer != "TopMetal2":
            box(cell, layer, x - half, y - half, x + half, y + half)


def draw_core(layout):
    cell = layout.create_cell("core")
    blocks = {}
    for draw, x, y in ((draw_dvcc, 1, 10), (draw_ota, 12, 125), (draw_capacitors, 125, 53.6),
                       (draw_resistors, 5, -12), (draw_switch, 130, 0)):
        block = draw(layout)
        place(cell, block, x, y)
        blocks[block.name] = (x, y)

    def at(block, x, y):
        dx, dy = blocks[block]
        return x + dx, y + dy

    # left channel, one Metal4 line a net, reached by Metal3 lines at their own heights
    lane = {"in": -3, "lp": -5, "vcm": -7, "bp": -9, "hp": -11, "nbias": -13, "vdd": -15, "vss": -17}
    span = {}

    def to_lane(net, x, y, layer_at, up_to=None):
        # from a block's net at (x, y) up to Metal3, optionally via a Metal4 stub to height up_to
        if up_to is None:
            riser(cell, x, y, layer_at, "Metal3")
            wire(cell, "Metal3", [(x, y), (lane[net], y)])
            height = y
        else:
            riser(cell, x, y, layer_at, "Metal4")
            wire(cell, "Metal4", [(x, y), (x, up_to)])
            riser(cell, x, up_to, "Metal3", "Metal4")
            wire(cell, "Metal3", [(x, up_to), (lane[net], up_to)])
            height = up_to
        riser(cell, lane[net], height, "Metal3", "Metal4")
        low, high = span.get(net, (height, height))
        span[net] = (min(low, height), max(high, height))

    # dvcc
    to_lane("in", *at("dvcc", 5.77, 26.16), "Metal2")
    to_lane("lp", *at("dvcc", 5.77, 28.26), "Metal2", up_to=50.5)
    to_lane("vcm", *at("dvcc", 7.53, 27.56), "Metal2", up_to=52.5)
    to_lane("nbias", *at("dvcc", 4.51, 14.28), "Metal2")
    to_lane("hp", *at("dvcc", 15.03, 6.28), "Metal2")
    to_lane("bp", *at("dvcc", 20.79, 5.58), "Metal2", up_to=13.0)
    to_lane("vdd", *at("dvcc", 0.5, 53.32), "Metal1")
    to_lane("vss", *at("dvcc", 0.39, 0.39), "Metal1")
    # ota, its tracks reached at their left ends
    to_lane("lp", *at("ota", -10.0, 24.5), "Metal2")
    to_lane("in", *at("ota", -10.0, 26.3), "Metal2")
    to_lane("bp", *at("ota", -10.0, 8.9), "Metal2")
    to_lane("vcm", *at("ota", -10.0, 9.9), "Metal2")
    to_lane("vdd", *at("ota", 34.55, 36.5), "Metal1")
    to_lane("vss", *at("ota", 34.55, -2.9), "Metal1")
    tail = at("ota", 34.55, -1.9)
    riser(cell, *tail, "Metal1", "Metal3")
    wire(cell, "Metal3", [tail, (-19, tail[1])])
    pin_at(cell, "Metal3", "tail", -19, tail[1])
    # resistors, below the dvcc
    to_lane("in", *at("resistors", 4.0, -6.5), "Metal1", up_to=-22)
    to_lane("hp", *at("resistors", 7.0, -6.5), "Metal1", up_to=-24)
    to_lane("vcm", *at("resistors", 33.5, -5.0), "Metal2", up_to=-30)
    def drop(x, y, layer, height):
        # a Metal4 stub from a block's net at (x, y) to a Metal3 line at height
        if layer != "Metal4":
            riser(cell, x, y, *sorted((layer, "Metal4"), key=STACK.index))
        wire(cell, "Metal4", [(x, y), (x, height)])
        riser(cell, x, height, "Metal3", "Metal4")

    def join(net, x, height):
        wire(cell, "Metal3", [(x, height), (lane[net], height)])
        riser(cell, lane[net], height, "Metal3", "Metal4")
        low, high = span[net]
        span[net] = (min(low, height), max(high, height))

    # capacitors, lp and bp over the top of the array
    for net, x, height in (("lp", 48.66, 210.0), ("bp", 98.66, 207.6)):
        px, py = at("capacitors", x, 150.0)
        box(cell, "TopMetal2", px - 3.5, py - 1.0, px + 3.5, height + 3.5)
        riser(cell, px, height, "Metal3", "TopMetal2")
        join(net, px, height)
    # vcm from the dummy ring, the switch and the resistors along the bottom
    ring = at("capacitors", 23.66, 11.15)
    drop(*ring, "Metal5", -30)
    drop(*at("switch", 2.13, 2.78), "Metal2", -30)
    wire(cell, "Metal3", [(ring[0], -30), (lane["vcm"], -30)])
    # zero joins the bottom plates of C2, Rz and the switch on Metal3 at -5
    strap = at("capacitors", 73.66, -3.6)
    drop(*strap, "Metal4", -5)
    drop(*at("switch", 2.96, 2.08), "Metal2", -5)
    rz = at("resistors", 16.0, -6.5)
    drop(*rz, "Metal1", -5)
    wire(cell, "Metal3", [(rz[0], -5), (strap[0], -5)])
    # switch supplies and cal
    for net, x, y, height in (("vdd", 0.5, 40.56, -34), ("vss", 4.0, 0.39, -36)):
        px, py = at("switch", x, y)
        drop(px, py, "Metal1", height)
        join(net, px, height)
    cal = at("switch", 4.62, 14.38)
    riser(cell, *cal, "Metal2", "Metal4")
    pin_at(cell, "Metal4", "cal", *cal)

    # the lanes and the core's ports at their lower ends
    for net, (low, high) in span.items():
        wire(cell, "Metal4", [(lane[net], low), (lane[net], high)])
        pin_at(cell, "Metal4", net, lane[net], low)
    return cell


def pin_at(cell, layer, name, x, y):
    label(cell, name, x, y, layer=layer)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    os.makedirs("build/gds", exist_ok=True)
    core = draw_core(layout)
    core.write("build/gds/core.gds")


if __name__ == "__main__":
    main()

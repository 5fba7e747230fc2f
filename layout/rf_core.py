#!/usr/bin/env python3
"""Draw rf_core from the SG13G2 PCells and write build/layout/rf_core.gds with its strap table."""

import csv
import os
import pathlib
import sys

KIT_PYTHON = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/layout/rf_core.gds"
STRAPS = ROOT / "build/layout/rf_core_straps.csv"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4"}

# electromigration limits for 11 years at 105 C (SG13G2 Process Specification, section 2.15), mA a um
# of width or a cut; narrow lines are held to the plain density, without the allowance for them
DENSITY = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0}
PER_CUT = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4}

# strap widths in um
INPUT_COLLECTOR = 1.4
OUTPUT_COLLECTOR = 0.5
QUAD_COLLECTOR = 2.4
TAIL_WIDTH = {"tail_main": 5.0, "tail_steer": 2.6}
SPINE_WIDTH = {"tail_main": 2.0, "tail_steer": 2.6}

# quad rows, heights from the lower row's centre: collector tracks halfway between the rows, the
# main tail (topmetal1 centre) over each row's emitters and the steering tail outside it
QUAD_PITCH = 10.5
QUAD_TAIL_Y = {"tail_main": 0.0, "tail_steer": -3.28}
QUAD_C2 = (QUAD_PITCH / 2 - 0.85 - 1.2, QUAD_PITCH / 2 + 0.85 + 1.2)
# the source tracks are fed from the row centre, so their drop is parabolic and a common centroid
# leaves the replica and the reference at the centre about a third of the end drop above the units'
# mean; 8 um holds the end drop under 0.5 mV at 105 C
DAC_SOURCE_TRACK = 8.0
DAC_SOURCE_RAISE = 3.0
VSS_SPINE = 4.0

# gain-stage quad, two rows of fourteen Nx=2 devices
# A main_p, B main_n, C steer_p, D steer_n; the lower row is the upper one turned by 180 degrees
# with p and n exchanged, so main and steering each have their centroid on the centre of the quad
QUAD_ROWS = ["BDACBCACDBDCAB", "ABDCACDBDADBCA"]
QUAD_DEVICES = {
    "A": ("c2_p", "b2_p", "tail_main"),
    "B": ("c2_n", "b2_n", "tail_main"),
    "C": ("c2_n", "b2_p", "tail_steer"),
    "D": ("c2_p", "b2_n", "tail_steer"),
}
INPUT_ORDER = "pnnppn"

# base diodes, Nx=1 each, at the centre of their pair's row on its emitter strap; LVS merges parallel
# npns, so a change of count is made here alone
INPUT_DIODES = 2
OUTPUT_DIODES = 1

# tail dac and the references that copy it: the wide row holds 320 um hv fingers of four units, two
# to a cell with a shared source and their own drains, and the replica's two fingers as one cell at the
# row centre; the narrow row above holds 80 um fingers of one unit, one to a cell
# each row is (finger, fingers a cell, cells between tap columns, fingers of each group, centre cell)
UNIT_FINGER = 80.0
DAC_ROWS = [
    (320.0, 2, [4, 4, 5, 4, 4], {"main_d": 18, "d5": 8, "d4": 4, "d3": 2, "d2": 1, "ref": 3}, "rep"),
    (80.0, 1, [6, 6, 6], {"main_d": 5, "steer_d": 4, "d1": 2, "d0": 1, "level": 3, "rep": 1}, None),
]

# the replica is 0.66% narrow, so its fingers are shorter and its cells sit higher to share the gate strap
REPLICA_FINGER = {320.0: 317.88, 80.0: 79.47}
CELL_PITCH = 5.56
TIE_WIDTH = 0.78
GROUPS = ["main_d", "steer_d", "d5", "d4", "d3", "d2", "d1", "d0", "rep", "ref", "level"]
GROUP_UNITS = {"main_d": 77, "steer_d": 4, "d5": 32, "d4": 16, "d3": 8, "d2": 4, "d1": 2, "d0": 1,
               "rep": 9, "ref": 12, "level": 3}

# switches: gate, source, drain, width, fingers; the on and off switches of a bit share a slot and
# its source track
SWITCH_FINGER = 128


def switch(gate, source, drain, width):
    return gate, source, drain, width, -(-width // SWITCH_FINGER)


SWITCH_SLOTS = [
    [switch("vddd", "main_d", "tail_main", 616)],
    [switch("vddd", "steer_d", "tail_steer", 32)],
] + [
    [switch(f"code{bit}", f"d{bit}", "tail_main", 8 * 2**bit),
     switch(f"code_n{bit}", f"d{bit}", "tail_steer", 8 * 2**bit)]
    for bit in range(5, -1, -1)
]

# the replica's on-switch copy, three fingers of 24 um like its schematic, after bit 5 in the first column
SWITCH_SLOTS.insert(3, [("vddd", "rep", "rep_tail", 72, 3)])
FIRST_COLUMN = 4
LINE_WIDTH = {"tail_main": 5.0, "tail_steer": 2.6, "rep_tail": 1.2}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("rf_core")
variants = {}
straps = []


def shape(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(metal, text, x, y):
    top.shapes(layout.layer(LAYERS[metal][0], 25)).insert(db.DText(text, db.DTrans(x, y)))


def place(pcell, params, x, y, rotation=0):
    key = (pcell, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(pcell, "SG13_dev", params).cell_index()
    top.insert(db.DCellInstArray(variants[key], db.DCplxTrans(1, rotation, False, x, y)))


def via(lower, upper, x, y, columns=1, rows=1, enclose_x=0.05, enclose_y=0.05):
    """Cuts of 0.19 um at 0.41 um pitch centred on x, y, with their metal pads. Arrays of more than
    three cuts both ways need 0.29 um between rows."""
    pitch = 0.41
    row_pitch = 0.48 if min(columns, rows) > 3 else pitch
    width = 0.19 + pitch * (columns - 1)
    height = 0.19 + row_pitch * (rows - 1)
    for column in range(columns):
        for row in range(rows):
            cx = x - width / 2 + column * pitch
            cy = y - height / 2 + row * row_pitch
            shape(CUTS[(lower, upper)], cx, cy, cx + 0.19, cy + 0.19)
    for metal in (lower, upper):
        shape(metal, x - width / 2 - enclose_x, y - height / 2 - enclose_y,
              x + width / 2 + enclose_x, y + height / 2 + enclose_y)


def stack(lower, upper, x, y, columns=2, rows=2):
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last):
        via(METALS[index], METALS[index + 1], x, y, columns, rows)


def fit(width, pitch=0.41, cut=0.19, enclose=0.05):
    """Cuts in a row that fit in width with their enclosure."""
    return max(1, int((width - cut - 2 * enclose) / pitch + 1e-6) + 1)


def fit_rows(height, columns):
    """Rows of cuts that fit in height, at the wider row pitch of a large array."""
    rows = fit(height)
    if columns > 3 and rows > 3:
        rows = max(3, fit(height, 0.48))
    return rows


def riser(lower, x, y, columns, rows, top_columns, top_rows=1):
    """Via arrays from lower up to TopMetal1; TopVia1 cuts are 0.42 um at 0.84 um pitch."""
    stack(lower, "Metal5", x, y, columns, rows)
    width = 0.42 + 0.84 * (top_columns - 1)
    height = 0.42 + 0.84 * (top_rows - 1)
    for column in range(top_columns):
        for row in range(top_rows):
            cx = x - width / 2 + column * 0.84
            cy = y - height / 2 + row * 0.84
            shape("TopVia1", cx, cy, cx + 0.42, cy + 0.42)
    shape("Metal5", x - width / 2 - 0.1, y - height / 2 - 0.1, x + width / 2 + 0.1, y + height / 2 + 0.1)
    shape("TopMetal1", x - width / 2 - 0.42, y - height / 2 - 0.42, x + width / 2 + 0.42, y + height / 2 + 0.42)


# strap table: each entry is measured on the finished drawing, a width across a cut line or the cuts
# in a box, and carries the current of the devices that it names; measure is each (the largest one
# device) or sum, terminal the device terminal (d and s stand for each other, as the extractor swaps
# them), select further terminals or parameters that a device must match, share the number of equal
# parts the strap carries

def strap(name, layer, cut, measure, terminal, net, select="", share=1):
    straps.append((name, layer, "width", cut, measure, terminal, net, select, share))


def cut_count(name, layer, box, measure, terminal, net, select="", share=1):
    straps.append((name, layer, "cuts", box, measure, terminal, net, select, share))


def via_straps(name, lower, upper, x, y, size, current, layers=None):
    """Cut counts of a via array or stack centred on x, y within size = (width, height)."""
    first, last = METALS.index(lower), METALS.index(upper)
    box = (x - size[0] / 2, y - size[1] / 2, x + size[0] / 2, y + size[1] / 2)
    for index in range(first, last):
        cut = CUTS[(METALS[index], METALS[index + 1])]
        cut_count(f"{name} {cut}", cut, box, *current)
    if layers == "top":
        cut_count(f"{name} TopVia1", "TopVia1", box, *current)


def measure_straps():
    regions = {}
    rows = []
    for name, layer, kind, where, measure, terminal, net, select, share in straps:
        if layer not in regions:
            regions[layer] = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
        x1, y1, x2, y2 = where
        if kind == "width":
            probe = db.DBox(min(x1, x2) - 0.001, min(y1, y2) - 0.001, max(x1, x2) + 0.001, max(y1, y2) + 0.001)
            pieces = (regions[layer] & db.Region(probe.to_itype(layout.dbu))).merged()
            middle = db.DPoint((x1 + x2) / 2, (y1 + y2) / 2).to_itype(layout.dbu)
            size = None
            for piece in pieces.each():
                box = piece.bbox()
                if box.contains(middle):
                    size = (box.height() if x1 == x2 else box.width()) * layout.dbu
            if size is None:
                sys.exit(f"strap {name}: no {layer} under its cut line")
            limit = DENSITY[layer] * size
        else:
            box = db.DBox(x1, y1, x2, y2).to_itype(layout.dbu)
            size = (regions[layer] & db.Region(box)).count()
            if size == 0:
                sys.exit(f"strap {name}: no {layer} cut in its box")
            limit = PER_CUT[layer] * size
        rows.append({"strap": name, "layer": layer, "size": f"{size:.3f}" if kind == "width" else str(size),
                     "unit": "um" if kind == "width" else "cuts", "limit_ma": f"{limit:.4f}",
                     "measure": measure, "terminal": terminal, "net": net, "select": select, "share": f"{share:g}"})
    names = [row["strap"] for row in rows]
    duplicates = {name for name in names if names.count(name) > 1}
    if duplicates:
        sys.exit(f"strap names used twice: {sorted(duplicates)}")
    with open(STRAPS, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


# npn rows

def npn_row(x0, y0, devices, collector_tracks, base_tracks, flip=False, stub=None, collector_top="Metal3"):
    """Place npn13G2 devices left to right from x0, each (nx, collector, base, emitter), turned by
    180 degrees when flip is set, and wire collectors and bases to their tracks (centre and width,
    absolute y). A collector stub takes stub Via1 columns at the start of the strip, else the whole
    strip. A device whose collector and base share a net is a diode, wired to that net's track. Returns
    the row's right edge and, for each device, its emitter centre and length, the stub's centre and
    strip height, and the stub's width and Via1 columns."""
    sign = -1 if flip else 1
    x = x0
    emitters = []
    for nx, collector, base, emitter in devices:
        span = 1.85 * (nx - 1)
        origin = x + 3.35 + (span if flip else 0)
        place("npn13G2", {"Nx": nx}, origin, y0, 180 if flip else 0)
        length = 1.85 + span
        centre = origin + sign * span / 2

        columns = stub or fit(length)
        width = 0.19 + 0.41 * (columns - 1) + 0.1
        stub_x = centre if stub is None else centre - sign * (length - width) / 2
        strip_y = y0 + sign * (1.24 if nx > 1 else 1.13)
        if collector == base:
            # diode: collector and base strips joined on metal2 beside the emitter, down to its track
            loop = centre + sign * (length / 2 + 0.275)
            track_y = base_tracks[base]
            base_y = y0 - sign * 1.14
            via("Metal1", "Metal2", stub_x, strip_y, columns, 1, 0.05, 0.005)
            via("Metal1", "Metal2", stub_x, base_y, columns, 1, 0.05, 0.005)
            shape("Metal2", stub_x - width / 2, strip_y - sign * 0.1, loop + sign * 0.8, strip_y + sign * 0.6)
            shape("Metal2", stub_x - width / 2, base_y - 0.1, loop + sign * 0.8, base_y + 0.1)
            shape("Metal2", loop, strip_y + sign * 0.6, loop + sign * 0.8, track_y)
            via("Metal2", "Metal3", loop + sign * 0.4, track_y, 2, 2)
            emitters.append((centre, length, loop + sign * 0.4, strip_y, width, columns))
            x += 6.7 + span
            continue

        # collector strip to its track on metal2, as wide as the strip
        track_y, track_width = collector_tracks[collector]
        via("Metal1", "Metal2", stub_x, strip_y, columns, 1, 0.05, 0.005)
        shape("Metal2", stub_x - width / 2, strip_y, stub_x + width / 2, track_y)
        if collector_top == "Metal3":
            via("Metal2", "Metal3", stub_x, track_y, columns, min(3, fit(track_width)))
        else:
            stack("Metal2", collector_top, stub_x, track_y, columns, 2)

        # base strip to its track
        base_x = origin - sign * 0.45
        y = y0 - sign * 1.14
        track_y = base_tracks[base]
        via("Metal1", "Metal2", base_x, y, 2, 1, 0.05, 0.005)
        reach = 0.25 if track_y > y else -0.25
        shape("Metal2", base_x - 0.35, y - reach * 0.4, base_x + 0.35, track_y + reach)
        via("Metal2", "Metal3", base_x, track_y, 2, 1)

        emitters.append((centre, length, stub_x, strip_y, width, columns))
        x += 6.7 + span
    return x, emitters


def track(net, y, x1, x2, height=0.5):
    shape("Metal3", x1, y - height / 2, x2, y + height / 2)


def ptap(x1, x2, y):
    place("ptap1", {"w": f"{x2 - x1:.2f}u", "l": "0.78u"}, x1, y)


# base tracks below a pair, the p and n tracks 1.7 um apart, because their coupling counts twice
# for the differential signal; the collector tracks above start clear of the emitter pads
BASE_Y = (-2.15, -4.35)
COLLECTOR_GAP = 1.7
PTAP_Y = -6.0
# the diode track carries the whole stage_bias output to every diode of the row
DIODE_Y = -5.5
DIODE_TRACK = 1.2


def stage_row(stage, x0, y0, devices, nets, capacitor, collector_width, exit_y, vss_x, ports):
    """Input or output pair with its two neutralization capacitors at the row ends and its base diodes
    at the centre. The emitters rise to a TopMetal1 strap that leaves the row at its centre for exit_y.
    The collector ports are metal4 pads on the tracks, at the row centre or above each device."""
    c_p, c_n, b_p, b_n, diode = nets
    inner = y0 + 1.2 + collector_width / 2
    outer = inner + collector_width + COLLECTOR_GAP
    collector_tracks = {c_p: (inner, collector_width), c_n: (outer, collector_width)}
    base_tracks = {b_p: y0 + BASE_Y[0], b_n: y0 + BASE_Y[1], diode: y0 + DIODE_Y}
    right, emitters = npn_row(x0 + 7, y0, devices, collector_tracks, base_tracks)
    left = x0 + 7
    cap_left = x0 + 2.5
    cap_right = right + 4.5

    # tracks: the outer collector and inner base reach the left capacitor, the others the right one
    track(c_n, outer, cap_left - 1, right - 2, collector_width)
    track(c_p, inner, left + 1, cap_right + 1, collector_width)
    track(b_p, y0 + BASE_Y[0], cap_left - 1, right - 2, 0.3)
    track(b_n, y0 + BASE_Y[1], left + 1, cap_right + 1, 0.3)

    # left: b_p to c_n, right: b_n to c_p
    for x, top_y, bottom_y in ((cap_left, y0 + BASE_Y[0], outer), (cap_right, y0 + BASE_Y[1], inner)):
        side = capacitor
        cy = y0 + 0.6
        place("cmim", {"w": f"{side}u", "l": f"{side}u"}, x - side / 2, cy - side / 2)
        shape("TopMetal1", x - 0.82, cy - 0.82, x + 0.82, cy + 0.82)

        # top plate down to its base track on topmetal1, bottom plate up on metal5
        shape("TopMetal1", x - 0.82, top_y - 0.82, x + 0.82, cy)
        place("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2}, x, top_y)
        shape("Metal5", x - 0.5, cy, x + 0.5, bottom_y + 0.35)
        place("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}, x, bottom_y)

    # emitters up to a topmetal1 strap over the row, which leaves at the row centre
    for centre, length, *_ in emitters:
        columns = fit(length)
        riser("Metal2", centre, y0, columns, 3, fit(0.19 + 0.41 * (columns - 1) + 0.1, 0.84, 0.42, 0.1))
    start = emitters[0][0] - emitters[0][1] / 2 - 0.5
    end = emitters[-1][0] + emitters[-1][1] / 2 + 0.5
    middle = (start + end) / 2
    shape("TopMetal1", start, y0 - 0.82, end, y0 + 0.82)
    shape("TopMetal1", middle - 1.5, min(y0, exit_y), middle + 1.5, max(y0, exit_y))

    # diode track under the base tracks
    loops = [item[2] for item, device in zip(emitters, devices) if device[1] == diode]
    track(diode, y0 + DIODE_Y, min(loops) - 0.6, max(loops) + 0.6, DIODE_TRACK)
    label("Metal3", diode, loops[0], y0 + DIODE_Y)

    ptap(left, right, y0 + PTAP_Y)
    shape("Metal1", vss_x, y0 + PTAP_Y + 0.14, left + 1, y0 + PTAP_Y + 0.64)
    stack("Metal1", "Metal3", vss_x + 1, y0 + PTAP_Y + 0.39, 2, 1)
    for net, track_y in ((c_p, inner), (c_n, outer)):
        places = [item[2] for item, device in zip(emitters, devices) if device[1] == net]
        for port_x in ([middle] if ports == "centre" else places):
            columns = fit(2.4) if ports == "centre" else next(
                item[5] for item, device in zip(emitters, devices) if device[1] == net)
            via("Metal3", "Metal4", port_x, track_y, columns, min(2, fit(collector_width)))
            label("Metal4", net, port_x, track_y)
    label("Metal3", b_p, (left + right) / 2, y0 + BASE_Y[0])
    label("Metal3", b_n, (left + right) / 2, y0 + BASE_Y[1])

    # straps: one device of each side, the tracks where they carry the whole side, the emitters
    pair = f"c={c_p}|{c_n}|{diode}"
    for net, track_y in ((c_p, inner), (c_n, outer)):
        centre, length, stub_x, strip_y, width, columns = next(
            item for item, device in zip(emitters, devices) if device[1] == net)
        if ports == "centre":
            # each half of the track carries the devices on its side
            side = max(sum(1 for device in devices[:len(devices) // 2] if device[1] == net),
                       sum(1 for device in devices[len(devices) // 2:] if device[1] == net))
            strap(f"{stage} {net} track", "Metal3", (start - 0.5, track_y - collector_width, start - 0.5,
                                                      track_y + collector_width), "each", "c", net, "", 1 / side)
            via_straps(f"{stage} {net} port via", "Metal3", "Metal4", middle, track_y, (2.4, collector_width),
                       ("sum", "c", net))
        else:
            via_straps(f"{stage} {net} port via", "Metal3", "Metal4", stub_x, track_y, (width, collector_width),
                       ("each", "c", net))
        via_straps(f"{stage} {net} strip", "Metal1", "Metal2", stub_x, strip_y, (width, 0.3), ("each", "c", net))
        strap(f"{stage} {net} stub", "Metal2", (stub_x - width, (strip_y + track_y) / 2, stub_x + width,
                                                 (strip_y + track_y) / 2), "each", "c", net)
        via_straps(f"{stage} {net} track via", "Metal2", "Metal3", stub_x, track_y,
                   (width, collector_width - 0.05), ("each", "c", net))
    centre, length, *_ = emitters[0]
    via_straps(f"{stage} emitter riser", "Metal2", "Metal5", centre, y0, (length, 1.5),
               ("each", "e", "vss", f"c={c_p}|{c_n}"), layers="top")
    centre, length, loop, strip_y, width, columns = next(
        item for item, device in zip(emitters, devices) if device[1] == diode)
    # the extraction merges the side-by-side diodes into one device, so a diode's own straps take
    # the mean of the diodes' current rather than the largest device's
    diodes = sum(1 for device in devices if device[1] == diode)
    via_straps(f"{stage} diode riser", "Metal2", "Metal5", centre, y0, (length, 1.5),
               ("sum", "e", "vss", f"c={diode}", diodes), layers="top")
    via_straps(f"{stage} diode strip", "Metal1", "Metal2", centre, strip_y, (width, 0.3),
               ("sum", "c", diode, "", diodes))
    strap(f"{stage} diode loop", "Metal2", (loop - 1.0, y0, loop + 1.0, y0), "sum", "e", "vss", f"c={diode}",
          diodes)
    via_straps(f"{stage} diode track via", "Metal2", "Metal3", loop, y0 + DIODE_Y, (1.0, 0.8),
               ("sum", "e", "vss", f"c={diode}", diodes))
    strap(f"{stage} {diode} track", "Metal3", (loop, y0 + DIODE_Y - 1, loop, y0 + DIODE_Y + 1),
          "sum", "e", "vss", f"c={diode}")
    strap(f"{stage} emitter strap", "TopMetal1", (middle - 2, y0 - 2, middle - 2, y0 + 2), "sum", "e", "vss", pair)
    exit_middle = (y0 + exit_y) / 2
    strap(f"{stage} emitter exit", "TopMetal1", (middle - 3, exit_middle, middle + 3, exit_middle),
          "sum", "e", "vss", pair)
    return cap_right + 3, middle


# mos rows

def gate_bar(gates, length, y_top, overhang=0.05):
    """Poly strap over the ends of the gates at x in gates, a contact above each, metal1 over them."""
    bar_low, bar_high = y_top + 0.45, y_top + 0.95
    for gx in gates:
        shape("GatPoly", gx, y_top + 0.1, gx + length, bar_high)
        centre = gx + length / 2
        shape("Cont", centre - 0.08, y_top + 0.62, centre + 0.08, y_top + 0.78)
    low, high = min(gates), max(gates) + length
    shape("GatPoly", low - overhang, bar_low, high + overhang, bar_high)
    shape("Metal1", low - overhang, y_top + 0.55, high + overhang, y_top + 0.85)


def strip_via(x, y):
    via("Metal1", "Metal2", x + 0.08, y, 1, 2, 0.025, 0.05)


def row_slots(fingers):
    """Group of every finger in a row, point-symmetric about the row centre. The odd groups share the
    central pairs, smallest first, and the other pairs go out from there, each to the group furthest
    behind."""
    count = sum(fingers.values())
    half = list(range(count // 2 - 1, -1, -1))
    odd = sorted((group for group, number in fingers.items() if number % 2), key=fingers.get)
    assert len(odd) % 2 == 0, odd
    slots = [None] * count
    for index in range(0, len(odd), 2):
        slot = half[index // 2]
        slots[slot], slots[count - 1 - slot] = odd[index], odd[index + 1]
    half = half[len(odd) // 2 - 1:]
    pairs = {group: number // 2 for group, number in fingers.items()}
    given = {group: 0 for group in fingers}
    total = sum(pairs.values())
    for step, slot in enumerate(half[1:], start=1):
        group = max(fingers, key=lambda name: pairs[name] * step / total - given[name])
        given[group] += 1
        slots[slot] = slots[count - 1 - slot] = group
    for group, number in fingers.items():
        assert slots.count(group) == number, group
    return slots


def row_cells(x0, groups, per_cell):
    """Cell and tap column positions of a dac row, a tap column at each end and between groups. The
    dummy cells at the ends always hold two fingers."""
    tie_gap = 0.6
    cells, ties = [], [x0]
    x = x0 + TIE_WIDTH + tie_gap
    total = sum(groups)
    for count in groups:
        for _ in range(count):
            two = per_cell == 2 or len(cells) in (0, total - 1)
            cells.append(x)
            x += (5.06 if two else 2.68) + 0.5
        x += tie_gap - 0.5
        ties.append(x)
        x += TIE_WIDTH + tie_gap
    return cells, ties


def group_tracks(finger, groups):
    """Drain track of every group in the row, near its foot, then a source track at the middle of
    every 80 um of finger, raised clear of the drain tracks, so each track takes an equal share of the
    row's current."""
    drains = {group: 6 + 4.6 * index for index, group in enumerate(groups)}
    sources = [UNIT_FINGER * (step + 0.5) + DAC_SOURCE_RAISE for step in range(round(finger / UNIT_FINGER))]
    return drains, sources


# drain tracks and group buses are wider where a group carries more than 1.2 mA
DRAIN_TRACK = {"main_d": 2.8}
BUS_WIDTH = {"main_d": 3.0, "d5": 1.6}
DAC_GROUP_NETS = {group: "xdac_" + group for group in GROUPS}
DAC_GROUP_NETS.update({"rep": "xdac_rep_drain", "ref": "ref_drain", "level": "level"})


def dac(x0, y0):
    """Dac rows bottom up, each with a dummy cell at either end and tap columns between cell groups.
    Every row returns its source current through Metal2 tracks to a riser at the row centre."""
    pitch = 2.38
    vss_x, vbn_x = x0 - 6, x0 - 3
    for group in GROUPS:
        units = sum(finger / UNIT_FINGER * (fingers.get(group, 0) + (2 if centre == group else 0))
                    for finger, _, _, fingers, centre in DAC_ROWS)
        assert units == GROUP_UNITS[group], group
    widths = []
    for _, per_cell, groups, _, _ in DAC_ROWS:
        _, ties = row_cells(x0, groups, per_cell)
        widths.append(ties[-1] + TIE_WIDTH - x0)
    bus_x = {}
    x = x0 + max(widths) + 2.0
    for group in GROUPS:
        width = BUS_WIDTH.get(group, 1.2)
        bus_x[group] = x + width / 2
        x += width + 1.2

    ry = y0
    risers = []
    for (finger, per_cell, groups, fingers, centre), width in zip(DAC_ROWS, widths):
        cells, ties = row_cells(x0, groups, per_cell)
        units = row_slots(fingers)
        centre_cell = len(cells) // 2 if centre else None
        assert len(units) == per_cell * (len(cells) - 2 - (1 if centre else 0))
        row_groups = list(fingers) + ([centre] if centre else [])
        drain_y, source_y = group_tracks(finger, row_groups)
        top_y = ry + finger
        row = f"dac {finger:g} um row"
        unit_select = f"g=vbn w={finger:g}u"
        shape("ThickGateOx", x0 - 0.27, ry - 0.52, x0 + width + 0.27, top_y + 1.3)
        gates = []
        slot = 0
        for index, cx in enumerate(cells):
            if index in (0, len(cells) - 1):
                nets, count, length = ["vss", "vss"], 2, finger
            elif index == centre_cell:
                nets, count, length = [centre, centre], 2, REPLICA_FINGER[finger]
            else:
                nets, count = units[slot:slot + per_cell], per_cell
                slot += per_cell
                length = REPLICA_FINGER[finger] if nets == ["rep"] else finger
            shift = finger - length
            place("nmosHV", {"w": f"{count * length:g}u", "l": "2u", "ng": count}, cx, ry + shift)

            # source strip to the source tracks only, so that no source current runs in the tap rail;
            # drain strips widened, because each carries its finger's current down to the drain track
            source_strip, drain_strips = (1, (0, 2)) if count == 2 else (0, (1,))
            source_x = cx + 0.07 + source_strip * pitch
            for height in source_y:
                strip_via(source_x, ry + height)
            for net, strip in zip(nets, drain_strips):
                sx = cx + 0.07 + strip * pitch
                if net == "vss":
                    shape("Metal1", sx, ry, sx + 0.16, ry - 2.0)
                else:
                    shape("Metal1", sx - 0.2, ry + shift, sx + 0.36, top_y)
                    strip_via(sx, ry + drain_y[net])
            if 0 < index < len(cells) - 1:
                gates += [cx + 0.34 + finger_index * pitch for finger_index in range(count)]

        # dummy gates tied to their source, so LVS drops them as shorted devices
        for cx in (cells[0], cells[-1]):
            gate_bar([cx + 0.34, cx + 0.34 + pitch], 2.0, top_y)
            source_x = cx + 0.07 + pitch
            shape("Metal1", source_x, ry, source_x + 0.16, top_y + 0.85)
        gate_bar(gates, 2.0, top_y)

        # tap columns keep every point of the fingers within 20 um of a tap
        for tie in ties:
            place("ptap1", {"w": f"{TIE_WIDTH}u", "l": f"{finger:g}u"}, tie, ry)
            shape("Metal1", tie + 0.16, ry - 2.0, tie + TIE_WIDTH - 0.16, ry + 0.5)

        for group in row_groups:
            ty = ry + drain_y[group]
            half = DRAIN_TRACK.get(group, 1.2) / 2
            bus = BUS_WIDTH.get(group, 1.2)
            shape("Metal2", x0, ty - half, bus_x[group] + bus / 2, ty + half)
            via("Metal2", "Metal3", bus_x[group], ty, fit(bus), fit_rows(2 * half, fit(bus)))
            net = DAC_GROUP_NETS[group]
            strap(f"{row} {group} drain track", "Metal2", (bus_x[group] - bus / 2 - 1.0, ty - 2 * half,
                                                           bus_x[group] - bus / 2 - 1.0, ty + 2 * half),
                  "sum", "d", net, unit_select)
            via_straps(f"{row} {group} bus via", "Metal2", "Metal3", bus_x[group], ty, (bus, 2 * half),
                       ("sum", "d", net, unit_select))
        centre = x0 + width / 2
        for height in source_y:
            shape("Metal2", x0, ry + height - DAC_SOURCE_TRACK / 2, x0 + width, ry + height + DAC_SOURCE_TRACK / 2)
            riser("Metal2", centre, ry + height, 4, 4, 2, 2)
        tracks = len(source_y)
        reach = DAC_SOURCE_TRACK / 2 + 1
        strap(f"{row} source track", "Metal2", (centre - 3.5, ry + source_y[0] - reach, centre - 3.5,
                                                 ry + source_y[0] + reach),
              "sum", "s", "vss", unit_select, 2 * tracks)
        via_straps(f"{row} source riser", "Metal2", "Metal5", centre, ry + source_y[0], (2.2, 2.2),
                   ("sum", "s", "vss", unit_select, tracks), layers="top")
        risers.append((centre, [ry + height for height in source_y]))

        # one source strip of the row, its taps and the widened drain strip beside it
        cx = cells[1]
        source_x = cx + 0.07 + (pitch if per_cell == 2 else 0)
        strap(f"{row} source strip", "Metal1", (source_x - 0.3, ry + source_y[0] + 20, source_x + 0.5,
                                                ry + source_y[0] + 20), "each", "s", "vss", unit_select,
                  tracks * 2 / per_cell)
        cut_count(f"{row} source strip Via1", "Via1", (source_x - 0.1, ry + source_y[0] - 0.5, source_x + 0.3,
                                                      ry + source_y[0] + 0.5), "each", "s", "vss", unit_select,
                  tracks / per_cell)
        drain_x = cx + 0.07 + (0 if per_cell == 2 else pitch)
        strap(f"{row} drain strip", "Metal1", (drain_x - 0.6, ry + finger / 2, drain_x + 0.8, ry + finger / 2),
              "each", "d", "|".join(DAC_GROUP_NETS.values()), unit_select)

        ptap(x0, x0 + width, ry - 2.4)
        shape("Metal1", vss_x - 1, ry - 2.26, x0 + 1, ry - 1.76)
        stack("Metal1", "Metal3", vss_x, ry - 2.01, 2, 1)
        gate_y = top_y + 0.7
        via("Metal1", "Metal2", gates[0] + 1, gate_y, 2, 1, 0.05, 0.005)
        shape("Metal2", vbn_x - 0.6, gate_y - 0.3, gates[0] + 1.4, gate_y + 0.3)
        via("Metal2", "Metal3", vbn_x, gate_y, 2, 1)
        ry = top_y + 5.0

    # tap rail over the top row
    ptap(x0, x0 + widths[-1], ry - 2.4)
    shape("Metal1", vss_x - 1, ry - 2.26, x0 + 1, ry - 1.76)
    stack("Metal1", "Metal3", vss_x, ry - 2.01, 2, 1)

    bottom, high = y0 - 8, ry
    for group, x in bus_x.items():
        half = BUS_WIDTH.get(group, 1.2) / 2
        shape("Metal3", x - half, bottom - 3, x + half, high - 4)
        net = DAC_GROUP_NETS[group]
        strap(f"dac {group} bus", "Metal3", (x - 2 * half, high - 5, x + 2 * half, high - 5),
              "sum", "d", net, "g=vbn")
    shape("Metal3", vbn_x - 0.6, y0, vbn_x + 0.6, high)
    label("Metal3", "vbn", vbn_x, y0 + 20)
    for group in ("ref", "level"):
        label("Metal3", DAC_GROUP_NETS[group], bus_x[group], high - 10)
    return bus_x, vss_x, bottom, high, risers


# horizontal metal2 and metal4 of the switch block; the drain lines of the two columns cross between
# the tail lines and every source feed crosses the first column, so each slot's rows are moved until
# they clear the wires drawn before
SWITCH_WIRES = {"Metal2": [], "Metal4": []}


def clear(layer, net, box):
    for other, other_net in SWITCH_WIRES[layer]:
        apart_x = max(box[0], other[0]) - min(box[2], other[2])
        apart_y = max(box[1], other[1]) - min(box[3], other[3])
        gap = max(apart_x, apart_y)
        if gap < 0.3 and (net != other_net or gap > 0):
            return False
    return True


def contact_rows(finger, device):
    """Heights of the source rows and of one device's drain rows above the slot's foot. Fingers over
    40 um get two rows and over 100 um four, evenly spread, so no stretch of a widened strip carries
    more than its share."""
    count = 4 if finger > 100 else 2 if finger > 40 else 1
    centres = [finger * (2 * index + 1) / (2 * count) for index in range(count)]
    step = 3.0 if device == 0 else -3.0
    return centres, [centre + step for centre in centres]


def slot_wires(x0, y, finger, devices, placed, bus_x, tail_x, width, shift):
    """Source feeds, source tracks and drain lines of one slot, as (layer, net, box)."""
    source = devices[0][1]
    bus = BUS_WIDTH.get(source, 1.2) / 2
    sources, _ = contact_rows(finger, 0)
    wires = []
    for height in sources:
        source_y = y + height + shift
        wires.append(("Metal2", source, (x0 - 1.4, source_y - 0.6, x0 + width, source_y + 0.6)))
        wires.append(("Metal4", source, (bus_x[source] - bus, source_y - 0.5, x0 - 0.5, source_y + 0.5)))
    for device, (dx, _, drain, fingers) in enumerate(placed):
        reach = tail_x[drain]
        half = LINE_WIDTH[drain] / 2
        for height in contact_rows(finger, device)[1]:
            drain_y = y + height + shift
            wires.append(("Metal2", drain, (min(dx, reach - half), drain_y - 0.6,
                                            max(dx + fingers * 0.51 + 0.3, reach + half), drain_y + 0.6)))
    return wires


def switch_column(x0, y_top, bus_x, slots, tail_x, vss_x):
    """A column of switch slots, each with its rail below and a tap column beside every device;
    drains run right or left to the tail lines."""
    pitch = 0.51
    vddd = []
    y = y_top
    for devices in slots:
        finger = max(total / fingers for *_, total, fingers in devices)
        y -= finger + 5.0
        x = x0
        placed = []
        for gate, source, drain, total, fingers in devices:
            placed.append((x, gate, drain, fingers))
            x += fingers * pitch + 0.3 + 0.6
            place("ptap1", {"w": f"{TIE_WIDTH}u", "l": f"{finger - 0.5:g}u"}, x, y)
            shape("Metal1", x + 0.16, y - 2.0, x + TIE_WIDTH - 0.16, y + 0.5)
            x += TIE_WIDTH + 0.6
        width = x - 0.6 - x0

        # rows shifted by up to 4.5 um where a long finger leaves room
        room = 4.5 if finger > 40 else 3.0 if finger > 20 else 0.0
        shifts = [step * 0.75 * sign for step in range(int(room / 0.75) + 1) for sign in (1, -1)]
        for shift in shifts:
            wires = slot_wires(x0, y, finger, devices, placed, bus_x, tail_x, width, shift)
            if all(clear(*item) for item in wires):
                break
        else:
            sys.exit(f"no clear rows for the switch slot of {devices[0][1]}")
        for layer, net, box in wires:
            SWITCH_WIRES[layer].append((box, net))
            shape(layer, *box)

        # metal4 from the group bus, because the dac's metal2 tracks fill the bus region
        source = devices[0][1]
        bus = BUS_WIDTH.get(source, 1.2)
        sources, _ = contact_rows(finger, 0)
        for height in sources:
            source_y = y + height + shift
            stack("Metal2", "Metal4", x0 - 0.9, source_y, 2, 2)
            via("Metal3", "Metal4", bus_x[source], source_y, fit(bus), 2)

        for device, (dx, gate, drain, fingers) in enumerate(placed):
            place("nmos", {"w": f"{devices[device][3]:g}u", "l": "0.13u", "ng": fingers}, dx, y)
            gate_bar([dx + 0.34 + index * pitch for index in range(fingers)], 0.13, y + finger, 0.2)

            # strips widened from 0.16 to 0.3 um over the whole finger
            for strip in range(fingers + 1):
                sx = dx + strip * pitch
                shape("Metal1", sx, y, sx + 0.3, y + finger)
            for height in sources:
                for strip in range(0, fingers + 1, 2):
                    strip_via(dx + 0.07 + strip * pitch, y + height + shift)
            drain_rows = contact_rows(finger, device)[1]
            for height in drain_rows:
                for strip in range(1, fingers + 1, 2):
                    strip_via(dx + 0.07 + strip * pitch, y + height + shift)
                via("Metal2", "Metal3", tail_x[drain], y + height + shift, fit(LINE_WIDTH[drain]), 2)
            bar_y = y + finger + 0.7
            if gate == "vddd":
                vddd.append((bar_y, dx))
            else:
                label("Metal1", gate, dx + (fingers * pitch + 0.3) / 2, bar_y)

            # straps: an inner drain strip takes two fingers, and each row a share of the device
            net = DAC_GROUP_NETS[source]
            rows = len(drain_rows)
            taken = 2 if fingers > 1 else 1
            strip_x = dx + pitch + 0.15
            row_y = y + drain_rows[0] + shift
            strap(f"switch {gate} {source} strip", "Metal1", (strip_x - 0.3, y + finger - 1, strip_x + 0.3,
                                                               y + finger - 1), "each", "s", net, f"g={gate}",
                  2 * rows / taken)
            cut_count(f"switch {gate} {source} strip Via1", "Via1", (strip_x - 0.2, row_y - 0.5, strip_x + 0.2,
                                                                     row_y + 0.5), "each", "s", net, f"g={gate}",
                      rows / taken)
            middle = (dx + tail_x[drain]) / 2 if abs(dx - tail_x[drain]) > 8 else dx + fingers * pitch + 0.3
            strap(f"switch {gate} {source} drain line", "Metal2", (middle, row_y - 1.2, middle, row_y + 1.2),
                  "sum", "s", net, f"g={gate}", rows)
            via_straps(f"switch {gate} {source} tail via", "Metal2", "Metal3", tail_x[drain], row_y,
                       (LINE_WIDTH[drain], 1.2), ("sum", "s", net, f"g={gate}", rows))

        # straps of the source side, which carries the group's current
        net = DAC_GROUP_NETS[source]
        gates = "|".join(gate for gate, *_ in devices)
        rows = len(sources)
        row_y = y + sources[0] + shift
        strap(f"switch {source} source line", "Metal2", (x0 + 0.2, row_y - 1.2, x0 + 0.2, row_y + 1.2),
              "sum", "s", net, f"g={gates}", rows)
        feed_x = (bus_x[source] + x0) / 2
        strap(f"switch {source} feed", "Metal4", (feed_x, row_y - 1.2, feed_x, row_y + 1.2),
              "sum", "s", net, f"g={gates}", rows)
        via_straps(f"switch {source} bus via", "Metal3", "Metal4", bus_x[source], row_y, (bus, 1.0),
                   ("sum", "s", net, f"g={gates}", rows))
        via_straps(f"switch {source} feed stack", "Metal2", "Metal4", x0 - 0.9, row_y, (1.0, 1.0),
                   ("sum", "s", net, f"g={gates}", rows))

        ptap(x0, x0 + width, y - 2.4)
        shape("Metal1", x0 + width - 1, y - 2.26, vss_x + 1, y - 1.76)
        stack("Metal1", "Metal3", vss_x, y - 2.01, 2, 1)
    low = y - 3
    shape("Metal3", vss_x - 1, low, vss_x + 1, y_top)
    return vddd, low


def column_width(slots):
    pitch = 0.51
    return max(sum(fingers * pitch + 0.3 + 1.2 + TIE_WIDTH for *_, fingers in devices) - 0.6
               for devices in slots)


def switches(x0, y_top, bus_x):
    first, second = SWITCH_SLOTS[:FIRST_COLUMN], SWITCH_SLOTS[FIRST_COLUMN:]
    first_vss = x0 + column_width(first) + 3
    tail_x = {}
    x = first_vss + 1.5
    for net, width in LINE_WIDTH.items():
        tail_x[net] = x + width / 2
        x += width + 0.9
    second_x = x + 1.5
    widest = column_width(second)
    second_vss = second_x + widest + 3

    vddd, low = switch_column(x0, y_top, bus_x, first, tail_x, first_vss)
    _, low_second = switch_column(second_x, y_top, bus_x, second, tail_x, second_vss)

    # replica switch output, a port
    shape("Metal3", tail_x["rep_tail"] - 0.6, min(low, low_second), tail_x["rep_tail"] + 0.6, y_top - 3)
    label("Metal3", "rep_tail", tail_x["rep_tail"], y_top - 4)
    ptap(x0, second_x + widest, y_top - 2.4)
    for x in (first_vss, second_vss):
        shape("Metal1", x - 1, y_top - 2.26, x + 1, y_top - 1.76)
        stack("Metal1", "Metal3", x, y_top - 2.01, 2, 1)
    shape("Metal1", second_x + widest - 1, y_top - 2.26, second_vss, y_top - 1.76)

    vddd_x = x0 - 2.4
    for bar_y, switch_x in vddd:
        shape("Metal1", vddd_x - 0.6, bar_y - 0.15, switch_x + 1, bar_y + 0.15)
        stack("Metal1", "Metal3", vddd_x, bar_y, 2, 1)
    ys = [bar_y for bar_y, _ in vddd]
    shape("Metal3", vddd_x - 0.6, min(ys) - 0.5, vddd_x + 0.6, max(ys) + 0.5)
    label("Metal3", "vddd", vddd_x, max(ys))
    return tail_x, [first_vss, second_vss], min(low, low_second)


def main():
    # tail dac and its switches
    bus_x, vss_x, dac_bottom, dac_top, risers = dac(0.0, 0.0)
    tail_x, switch_vss, switch_bottom = switches(max(bus_x.values()) + 5.0, dac_top, bus_x)
    bottom = min(dac_bottom, switch_bottom) - 2
    shape("Metal4", vss_x - 1, bottom - 1, max(switch_vss) + 1, bottom + 1)
    shape("Metal3", vss_x - 1, bottom - 1, vss_x + 1, dac_top)
    for x in [vss_x] + switch_vss:
        stack("Metal3", "Metal4", x, bottom, 2, 2)
        shape("Metal3", x - 1, bottom - 1, x + 1, switch_bottom + 3)

    # vss: a topmetal1 bus over the top of the dac and a spine up the left edge, the one place where
    # the core's ground leaves; the metal3 taps join it only at the label, so no return current runs
    # in the tap network
    bus_y = dac_top - 1.0
    centre_x, heights = risers[0]
    spine_x = vss_x - 1.0
    shape("TopMetal1", centre_x - 1.5, heights[0], centre_x + 1.5, bus_y)
    for short_x, short_heights in risers[1:]:
        for height in short_heights:
            shape("TopMetal1", min(short_x, centre_x) - 1.05, height - 1.5, max(short_x, centre_x) + 1.05,
                  height + 1.5)
            strap("dac short row return", "TopMetal1", ((short_x + centre_x) / 2, height - 2,
                                                         (short_x + centre_x) / 2, height + 2),
                  "sum", "s", "vss", "g=vbn w=80u")
    shape("TopMetal1", spine_x - VSS_SPINE / 2, bus_y - 1.5, centre_x + 1.5, bus_y + 1.5)
    riser("Metal3", vss_x, bus_y, 2, 2, 1)
    label("TopMetal1", "vss", spine_x, bus_y)
    strap("dac return", "TopMetal1", (centre_x - 3, heights[-1] + 20, centre_x + 3, heights[-1] + 20),
          "sum", "s", "vss", "g=vbn")

    # signal path above the dac: input pair, quad, output pair
    y = dac_top + 8
    pair = [(1, "c1_p" if side == "p" else "c1_n", "b1_p" if side == "p" else "b1_n", "vss") for side in INPUT_ORDER]
    half = len(pair) // 2
    devices = pair[:half] + [(1, "vb1", "vb1", "vss")] * INPUT_DIODES + pair[half:]
    _, input_middle = stage_row("input", vss_x + 1, y, devices, ("c1_p", "c1_n", "b1_p", "b1_n", "vb1"), 1.75,
                                INPUT_COLLECTOR, bus_y, vss_x, "centre")

    # quad: the upper row is turned by 180 degrees, so both rows share the collector tracks between them
    # on metal5; the tails run on topmetal1, main over the emitters and steering outside them, so that
    # no wide tail metal lies over the base and collector stubs, and the base tracks stay on metal3
    low = y + 14
    high = low + QUAD_PITCH
    tracks = {
        "c2_p": [(low + QUAD_C2[0], QUAD_COLLECTOR)], "c2_n": [(low + QUAD_C2[1], QUAD_COLLECTOR)],
        "b2_p": [(low + BASE_Y[0], 0.3), (high - BASE_Y[0], 0.3)], "b2_n": [(low + BASE_Y[1], 0.3), (high - BASE_Y[1], 0.3)],
    }
    tails = {"tail_main": [low + QUAD_TAIL_Y["tail_main"], high - QUAD_TAIL_Y["tail_main"]],
             "tail_steer": [low + QUAD_TAIL_Y["tail_steer"], high - QUAD_TAIL_Y["tail_steer"]]}
    right = 0
    rows = []
    for index, (row, pattern) in enumerate(((low, QUAD_ROWS[1]), (high, QUAD_ROWS[0]))):
        sign = 1 if index == 0 else -1
        devices = [(2, *QUAD_DEVICES[letter]) for letter in pattern]
        right, emitters = npn_row(
            vss_x + 3, row, devices, {net: tracks[net][0] for net in ("c2_p", "c2_n")},
            {net: tracks[net][index][0] for net in ("b2_p", "b2_n")}, flip=index == 1, stub=2, collector_top="Metal5")
        tap_y = row + PTAP_Y if index == 0 else row - PTAP_Y - 0.78
        ptap(vss_x + 3, right, tap_y)
        shape("Metal1", vss_x - 1, tap_y + 0.14, vss_x + 4, tap_y + 0.64)
        stack("Metal1", "Metal3", vss_x, tap_y + 0.39, 2, 1)

        # emitters up to their tail on topmetal1, the metal5 pad reaching over to the track
        for (centre, length, *_), device in zip(emitters, devices):
            tail_y = row + sign * QUAD_TAIL_Y[device[3]]
            stack("Metal2", "Metal5", centre, row, 4, 2)
            shape("Metal5", centre - 0.76, min(row - 0.35, tail_y - 0.31), centre + 0.76, max(row + 0.35, tail_y + 0.31))
            shape("TopVia1", centre - 0.21, tail_y - 0.21, centre + 0.21, tail_y + 0.21)
        rows.append((row, sign, devices, emitters))

    # straps of one device a side and of the tails a row carries
    for row, sign, devices, emitters in rows:
        name = f"quad {'lower' if sign == 1 else 'upper'}"
        for net in ("c2_p", "c2_n"):
            centre, length, stub_x, strip_y, width, columns = next(
                item for item, device in zip(emitters, devices) if device[1] == net)
            track_y = tracks[net][0][0]
            via_straps(f"{name} {net} strip", "Metal1", "Metal2", stub_x, strip_y, (width, 0.3), ("each", "c", net))
            strap(f"{name} {net} strip", "Metal1", (centre + sign * 0.7, strip_y - 0.5, centre + sign * 0.7,
                                                    strip_y + 0.5), "each", "c", net, "", 2)
            strap(f"{name} {net} stub", "Metal2", (stub_x - 1.0, (strip_y + track_y) / 2, stub_x + 1.0,
                                                   (strip_y + track_y) / 2), "each", "c", net)
            via_straps(f"{name} {net} stack", "Metal2", "Metal5", stub_x, track_y, (width, 0.8), ("each", "c", net))
        for net in ("tail_main", "tail_steer"):
            centre, length, *_ = next(item for item, device in zip(emitters, devices) if device[3] == net)
            tail_y = row + sign * QUAD_TAIL_Y[net]
            via_straps(f"{name} {net} riser", "Metal2", "Metal5", centre, row, (1.6, 0.8), ("each", "e", net))
            cut_count(f"{name} {net} riser TopVia1", "TopVia1", (centre - 0.5, tail_y - 0.5, centre + 0.5, tail_y + 0.5),
                      "each", "e", net)

    # collector tracks to their ports at the quad's right end, base tracks on to metal4 lines
    port_x = right + 1.5
    for net in ("c2_p", "c2_n"):
        height, width = tracks[net][0]
        shape("Metal5", vss_x + 5.5, height - width / 2, port_x + 1.2, height + width / 2)
        columns = fit(2.4)
        via("Metal4", "Metal5", port_x, height, columns, fit_rows(width, columns))
        label("Metal4", net, port_x, height)
        strap(f"quad {net} track", "Metal5", (vss_x + 6, height - width, vss_x + 6, height + width), "sum", "c", net)
        via_straps(f"quad {net} port via", "Metal4", "Metal5", port_x, height, (2.4, width), ("sum", "c", net))
    spine = {"b2_p": port_x + 3.5, "b2_n": port_x + 5.5}
    for net in ("b2_p", "b2_n"):
        for height, width in tracks[net]:
            track(net, height, vss_x + 5.5, spine[net] + 0.5, width)
            via("Metal3", "Metal4", spine[net], height, 1, 1)
        shape("Metal4", spine[net] - 0.5, min(h for h, _ in tracks[net]) - 0.5, spine[net] + 0.5,
              max(h for h, _ in tracks[net]) + 0.5)
        label("Metal4", net, spine[net], tracks[net][0][0])

    # tails: each row's topmetal1 tracks, the steering one down to a metal5 line and the main one to a
    # topmetal1 line further right, so the two never cross on one layer
    steer_x = spine["b2_n"] + 2.5
    main_x = steer_x + 5.2
    reach = {"tail_steer": steer_x, "tail_main": main_x}
    ends = {"tail_steer": steer_x + 1.5, "tail_main": main_x + 1.0}
    for net, heights in tails.items():
        for height in heights:
            shape("TopMetal1", vss_x + 5.5, height - 0.82, ends[net], height + 0.82)
        strap(f"quad {net} track", "TopMetal1", (reach[net] - 3, heights[0] - 1.5, reach[net] - 3, heights[0] + 1.5),
              "sum", "e", net, "", 2)
    for height in tails["tail_steer"]:
        for column in (-0.84, 0.0, 0.84):
            shape("TopVia1", steer_x + column - 0.21, height - 0.21, steer_x + column + 0.21, height + 0.21)
        shape("Metal5", steer_x - 1.15, height - 0.31, steer_x + 1.15, height + 0.31)
    cut_count("quad tail_steer track TopVia1", "TopVia1", (steer_x - 1, tails["tail_steer"][0] - 1, steer_x + 1,
                                                           tails["tail_steer"][0] + 1), "sum", "e", "tail_steer", "", 2)

    turns = {"tail_main": dac_top + 3.5, "tail_steer": dac_top + 8.0}
    layers = {"tail_main": "TopMetal1", "tail_steer": "Metal5"}
    for net, turn in turns.items():
        half = SPINE_WIDTH[net] / 2
        layer, x = layers[net], reach[net]
        shape(layer, x - half, turn - half, x + half, max(tails[net]) + 0.82)
        shape(layer, min(x, tail_x[net]) - half, turn - half, max(x, tail_x[net]) + half, turn + half)
        half = TAIL_WIDTH[net] / 2
        shape("Metal3", tail_x[net] - half, switch_bottom + 3, tail_x[net] + half, turn + half)
        columns = fit(2 * half)
        if layer == "TopMetal1":
            riser("Metal3", tail_x[net], turn, columns, fit_rows(2 * half, columns), 3, 3)
        else:
            stack("Metal3", "Metal5", tail_x[net], turn, columns, fit_rows(2 * half, columns))
        strap(f"{net} line", "Metal3", (tail_x[net] - 2 * half, turn - 8, tail_x[net] + 2 * half, turn - 8),
              "sum", "e", net)
        strap(f"{net} spine", layer, (x - 2 * half, turn + 2 * half + 1, x + 2 * half, turn + 2 * half + 1),
              "sum", "e", net)
        strap(f"{net} turn", layer, ((x + tail_x[net]) / 2, turn - 2 * half, (x + tail_x[net]) / 2, turn + 2 * half),
              "sum", "e", net)
        via_straps(f"{net} turn via", "Metal3", "Metal5", tail_x[net], turn, (2 * half, 2 * half), ("sum", "e", net),
                   layers="top" if layer == "TopMetal1" else None)

    output_y = high + 14
    exit_y = output_y + 0.8 + 2 * OUTPUT_COLLECTOR + COLLECTOR_GAP + 2.5
    devices = [(5, "c3_p", "b3_p", "vss")] + [(1, "vb3", "vb3", "vss")] * OUTPUT_DIODES + [(5, "c3_n", "b3_n", "vss")]
    _, output_middle = stage_row("output", vss_x + 1, output_y, devices, ("c3_p", "c3_n", "b3_p", "b3_n", "vb3"), 2.27,
                                 OUTPUT_COLLECTOR, exit_y, vss_x, "above")
    shape("Metal3", vss_x - 1, dac_top, vss_x + 1, output_y)

    # output emitters back along the top and down the spine to the bus
    shape("TopMetal1", spine_x - VSS_SPINE / 2, exit_y - 1.5, output_middle + 1.5, exit_y + 1.5)
    shape("TopMetal1", spine_x - VSS_SPINE / 2, bus_y, spine_x + VSS_SPINE / 2, exit_y)
    strap("vss spine", "TopMetal1", (spine_x - VSS_SPINE, bus_y + 4, spine_x + VSS_SPINE, bus_y + 4),
          "sum", "e", "vss", "c=c3_p|c3_n|vb3")
    strap("vss bus", "TopMetal1", (spine_x + VSS_SPINE / 2 + 0.5, bus_y - 2, spine_x + VSS_SPINE / 2 + 0.5, bus_y + 2),
          "sum", "e|s", "vss")
    strap("vss bus dac side", "TopMetal1", ((input_middle + centre_x) / 2, bus_y - 2, (input_middle + centre_x) / 2,
                                            bus_y + 2), "sum", "s", "vss", "g=vbn")

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    measure_straps()
    print(f"wrote {OUTPUT.relative_to(ROOT)} and {STRAPS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()

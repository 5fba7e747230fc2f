#!/usr/bin/env python3
"""Draw rf_core from the SG13G2 PCells and write build/layout/rf_core.gds."""

import os
import pathlib
import sys

KIT_PYTHON = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/layout/rf_core.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3"}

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

# tail dac: the wide row holds 320 um hv fingers of four units, the narrow row above it 80 um fingers
# for the odd remainder; two fingers to a cell with a shared source and their own drains, so any two
# groups can sit side by side
UNIT_FINGER = 80.0
DAC_ROWS = [
    (320.0, [3, 4, 5, 4, 3], {"main_d": 19, "d5": 8, "d4": 4, "d3": 2, "d2": 1}),
    (80.0, [3, 3], {"main_d": 1, "steer_d": 4, "d1": 2, "d0": 1}),
]
CELL_PITCH = 5.56
TIE_WIDTH = 0.78
GROUPS = ["main_d", "steer_d", "d5", "d4", "d3", "d2", "d1", "d0"]
GROUP_UNITS = {"main_d": 77, "steer_d": 4, "d5": 32, "d4": 16, "d3": 8, "d2": 4, "d1": 2, "d0": 1}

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

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("rf_core")
variants = {}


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
    """Cuts of 0.19 um at 0.41 um pitch centred on x, y, with their metal pads."""
    pitch = 0.41
    width = 0.19 + pitch * (columns - 1)
    height = 0.19 + pitch * (rows - 1)
    for column in range(columns):
        for row in range(rows):
            cx = x - width / 2 + column * pitch
            cy = y - height / 2 + row * pitch
            shape(CUTS[(lower, upper)], cx, cy, cx + 0.19, cy + 0.19)
    for metal in (lower, upper):
        shape(metal, x - width / 2 - enclose_x, y - height / 2 - enclose_y,
              x + width / 2 + enclose_x, y + height / 2 + enclose_y)


def stack(lower, upper, x, y, columns=2, rows=2):
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last):
        via(METALS[index], METALS[index + 1], x, y, columns, rows)


# npn rows

def npn_row(x0, y0, devices, collector_tracks, base_tracks, emitter_tracks, flip=False):
    """Place npn13G2 devices left to right from x0, each (nx, collector, base, emitter), turned by
    180 degrees when flip is set, and wire them to the tracks (absolute y; emitters also a via row
    count). Returns the row's right edge."""
    sign = -1 if flip else 1
    x = x0
    for nx, collector, base, emitter in devices:
        span = 1.85 * (nx - 1)
        origin = x + 3.35 + (span if flip else 0)
        place("npn13G2", {"Nx": nx}, origin, y0, 180 if flip else 0)
        stub = origin - sign * 0.45

        # collector and base strips to their tracks on metal2
        for strip_y, track_y in ((1.24 if nx > 1 else 1.13, collector_tracks[collector]),
                                 (-1.14, base_tracks[base])):
            y = y0 + sign * strip_y
            via("Metal1", "Metal2", stub, y, 2, 1, 0.05, 0.005)
            reach = 0.25 if track_y > y else -0.25
            shape("Metal2", stub - 0.35, y - reach * 0.4, stub + 0.35, track_y + reach)
            via("Metal2", "Metal3", stub, track_y, 2, 1)

        # emitter box to its track
        columns = int((1.85 + span - 0.3) // 0.41) + 1
        centre = origin + sign * span / 2
        via("Metal2", "Metal3", centre, emitter_tracks[emitter][0], columns, emitter_tracks[emitter][1],
            0.005, 0.005)
        x += 6.7 + span
    return x


def track(net, y, x1, x2, height=0.5):
    shape("Metal3", x1, y - height / 2, x2, y + height / 2)


def ptap(x1, x2, y):
    place("ptap1", {"w": f"{x2 - x1:.2f}u", "l": "0.78u"}, x1, y)


# the p and n tracks of a pair are 1.7 um apart, because their coupling counts twice for the
# differential signal
COLLECTOR_Y = (2.15, 4.35)
BASE_Y = (-2.15, -4.35)
PTAP_Y = -6.0


def stage_row(x0, y0, devices, nets, capacitor, vss_x):
    """Input or output pair with its two neutralization capacitors at the row ends."""
    c_p, c_n, b_p, b_n = nets
    collector_tracks = {c_p: y0 + COLLECTOR_Y[0], c_n: y0 + COLLECTOR_Y[1]}
    base_tracks = {b_p: y0 + BASE_Y[0], b_n: y0 + BASE_Y[1]}
    right = npn_row(x0 + 7, y0, devices, collector_tracks, base_tracks, {"vss": (y0, 2)})
    left = x0 + 7
    cap_left = x0 + 2.5
    cap_right = right + 4.5

    # tracks: the outer collector and inner base reach the left capacitor, the others the right one
    track(c_n, y0 + COLLECTOR_Y[1], cap_left - 1, right - 2)
    track(c_p, y0 + COLLECTOR_Y[0], left + 1, cap_right + 1)
    track(b_p, y0 + BASE_Y[0], cap_left - 1, right - 2, 0.3)
    track(b_n, y0 + BASE_Y[1], left + 1, cap_right + 1, 0.3)
    track("vss", y0, vss_x, right, 1.0)

    # left: b_p to c_n, right: b_n to c_p
    for x, top_y, bottom_y in ((cap_left, BASE_Y[0], COLLECTOR_Y[1]), (cap_right, BASE_Y[1], COLLECTOR_Y[0])):
        side = capacitor
        cy = y0 + 0.6
        place("cmim", {"w": f"{side}u", "l": f"{side}u"}, x - side / 2, cy - side / 2)
        shape("TopMetal1", x - 0.82, cy - 0.82, x + 0.82, cy + 0.82)

        # top plate down to its base track on topmetal1, bottom plate up on metal5
        shape("TopMetal1", x - 0.82, y0 + top_y - 0.82, x + 0.82, cy)
        place("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2},
              x, y0 + top_y)
        shape("Metal5", x - 0.5, cy, x + 0.5, y0 + bottom_y + 0.35)
        place("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2},
              x, y0 + bottom_y)

    ptap(left, right, y0 + PTAP_Y)
    shape("Metal1", vss_x, y0 + PTAP_Y + 0.14, left + 1, y0 + PTAP_Y + 0.64)
    stack("Metal1", "Metal3", vss_x + 1, y0 + PTAP_Y + 0.39, 2, 1)
    label("Metal3", c_p, (left + right) / 2, y0 + COLLECTOR_Y[0])
    label("Metal3", c_n, (left + right) / 2, y0 + COLLECTOR_Y[1])
    label("Metal3", b_p, (left + right) / 2, y0 + BASE_Y[0])
    label("Metal3", b_n, (left + right) / 2, y0 + BASE_Y[1])
    return cap_right + 3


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
    """Group of every finger in a row, point-symmetric about the row centre. The two odd groups share
    the central pair, and the other pairs go out from the centre, each to the group furthest behind."""
    count = sum(fingers.values())
    half = list(range(count // 2 - 1, -1, -1))
    odd = sorted((group for group, number in fingers.items() if number % 2), key=fingers.get)
    assert len(odd) == 2, odd
    slots = [None] * count
    slots[half[0]], slots[count - 1 - half[0]] = odd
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


def row_cells(x0, groups):
    """Cell and tap column positions of a dac row, a tap column at each end and between groups."""
    tie_gap = 0.6
    cells, ties = [], [x0]
    x = x0 + TIE_WIDTH + tie_gap
    for count in groups:
        for _ in range(count):
            cells.append(x)
            x += CELL_PITCH
        x += 5.06 - CELL_PITCH + tie_gap
        ties.append(x)
        x += TIE_WIDTH + tie_gap
    return cells, ties


def group_tracks(finger, groups):
    """Drain track of every group in the row, then vss tracks every 80 um, so no point of a source
    strip is more than 40 um of metal1 from a contact to vss."""
    drains = {group: 6 + 9.5 * index for index, group in enumerate(groups)}
    sources = [UNIT_FINGER * step - 1.5 for step in range(1, round(finger / UNIT_FINGER) + 1)]
    return drains, sources


def dac(x0, y0):
    """Dac rows bottom up, each with a dummy cell at either end and tap columns between cell groups."""
    pitch = 2.38
    vss_x, vbn_x = x0 - 6, x0 - 3
    for group in GROUPS:
        units = sum(finger / UNIT_FINGER * fingers.get(group, 0) for finger, _, fingers in DAC_ROWS)
        assert units == GROUP_UNITS[group], group
    widths = []
    for _, groups, _ in DAC_ROWS:
        _, ties = row_cells(x0, groups)
        widths.append(ties[-1] + TIE_WIDTH - x0)
    bus_x = {group: x0 + max(widths) + 2.6 + 2.4 * index for index, group in enumerate(GROUPS)}

    ry = y0
    for (finger, groups, fingers), width in zip(DAC_ROWS, widths):
        cells, ties = row_cells(x0, groups)
        units = row_slots(fingers)
        assert len(units) == 2 * (len(cells) - 2)
        drain_y, source_y = group_tracks(finger, fingers)
        top_y = ry + finger
        shape("ThickGateOx", x0 - 0.27, ry - 0.52, x0 + width + 0.27, top_y + 1.3)
        drains = ["vss", "vss"] + units + ["vss", "vss"]
        gates = []
        for index, cx in enumerate(cells):
            place("nmosHV", {"w": f"{2 * finger:g}u", "l": "2u", "ng": 2}, cx, ry)

            # shared source down to the rail, each drain to its group's track
            source_x = cx + 0.07 + pitch
            shape("Metal1", source_x, ry, source_x + 0.16, ry - 2.0)
            for height in source_y:
                strip_via(source_x, ry + height)
            for side, strip in enumerate((0, 2)):
                sx = cx + 0.07 + strip * pitch
                net = drains[2 * index + side]
                if net == "vss":
                    shape("Metal1", sx, ry, sx + 0.16, ry - 2.0)
                else:
                    strip_via(sx, ry + drain_y[net])
            if 0 < index < len(cells) - 1:
                gates += [cx + 0.34, cx + 0.34 + pitch]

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

        for group in fingers:
            ty = ry + drain_y[group]
            shape("Metal2", x0, ty - 0.6, bus_x[group] + 0.6, ty + 0.6)
            via("Metal2", "Metal3", bus_x[group], ty, 2, 2)
        for height in source_y:
            shape("Metal2", vss_x - 0.6, ry + height - 0.6, x0 + width, ry + height + 0.6)
            via("Metal2", "Metal3", vss_x, ry + height, 2, 2)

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
        shape("Metal3", x - 0.6, bottom - 3, x + 0.6, high - 4)
    shape("Metal3", vbn_x - 0.6, y0, vbn_x + 0.6, high)
    label("Metal3", "vbn", vbn_x, y0 + 20)
    return bus_x, vss_x, bottom, high


# horizontal metal2 and metal4 of the switch block; the drain lines of the two columns cross between
# the tail lines and every source feed crosses the first column, so each slot's rows are moved until
# they clear the wires drawn before
SWITCH_WIRES = {"Metal2": [], "Metal4": []}


def clear(layer, net, box):
    for other, other_net in SWITCH_WIRES[layer]:
        apart_x = max(box[0], other[0]) - min(box[2], other[2])
        apart_y = max(box[1], other[1]) - min(box[3], other[3])
        if net != other_net and max(apart_x, apart_y) < 0.3:
            return False
    return True


def contact_rows(finger, device):
    """Heights of the source rows and of one device's drain rows above the slot's foot. Long fingers
    get two rows each, at a quarter and three quarters of the finger."""
    centres = [finger / 4, 3 * finger / 4] if finger > 40 else [finger / 2]
    step = 3.0 if device == 0 else -3.0
    return centres, [centre + step for centre in centres]


def slot_wires(x0, y, finger, devices, placed, bus_x, tail_x, width, shift):
    """Source feeds, source tracks and drain lines of one slot, as (layer, net, box)."""
    source = devices[0][1]
    sources, _ = contact_rows(finger, 0)
    wires = []
    for height in sources:
        source_y = y + height + shift
        wires.append(("Metal2", source, (x0 - 1.4, source_y - 0.6, x0 + width, source_y + 0.6)))
        wires.append(("Metal4", source, (bus_x[source] - 0.6, source_y - 0.5, x0 - 0.5, source_y + 0.5)))
    for device, (dx, _, drain, fingers) in enumerate(placed):
        reach = tail_x[drain]
        for height in contact_rows(finger, device)[1]:
            drain_y = y + height + shift
            wires.append(("Metal2", drain, (min(dx, reach - 0.6), drain_y - 0.6,
                                            max(dx + fingers * 0.51 + 0.3, reach + 0.6), drain_y + 0.6)))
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
        room = 4.5 if finger > 40 else 0.0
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
        sources, _ = contact_rows(finger, 0)
        for height in sources:
            source_y = y + height + shift
            stack("Metal2", "Metal4", x0 - 0.9, source_y, 2, 2)
            via("Metal3", "Metal4", bus_x[devices[0][1]], source_y, 2, 2)

        for device, (dx, gate, drain, fingers) in enumerate(placed):
            place("nmos", {"w": f"{devices[device][3]:g}u", "l": "0.13u", "ng": fingers}, dx, y)
            gate_bar([dx + 0.34 + index * pitch for index in range(fingers)], 0.13, y + finger, 0.2)
            for height in sources:
                for strip in range(0, fingers + 1, 2):
                    strip_via(dx + 0.07 + strip * pitch, y + height + shift)
            for height in contact_rows(finger, device)[1]:
                for strip in range(1, fingers + 1, 2):
                    strip_via(dx + 0.07 + strip * pitch, y + height + shift)
                via("Metal2", "Metal3", tail_x[drain], y + height + shift, 2, 2)
            bar_y = y + finger + 0.7
            if gate == "vddd":
                vddd.append((bar_y, dx))
            else:
                label("Metal1", gate, dx + (fingers * pitch + 0.3) / 2, bar_y)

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
    first, second = SWITCH_SLOTS[:3], SWITCH_SLOTS[3:]
    first_vss = x0 + column_width(first) + 3
    tail_x = {"tail_main": first_vss + 3, "tail_steer": first_vss + 5.4}
    second_x = tail_x["tail_steer"] + 3
    widest = column_width(second)
    second_vss = second_x + widest + 3

    vddd, low = switch_column(x0, y_top, bus_x, first, tail_x, first_vss)
    _, low_second = switch_column(second_x, y_top, bus_x, second, tail_x, second_vss)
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
    bus_x, vss_x, dac_bottom, dac_top = dac(0.0, 0.0)
    tail_x, switch_vss, switch_bottom = switches(max(bus_x.values()) + 5.0, dac_top, bus_x)
    bottom = min(dac_bottom, switch_bottom) - 2
    shape("Metal4", vss_x - 1, bottom - 1, max(switch_vss) + 1, bottom + 1)
    shape("Metal3", vss_x - 1, bottom - 1, vss_x + 1, dac_top)
    for x in [vss_x] + switch_vss:
        stack("Metal3", "Metal4", x, bottom, 2, 2)
        shape("Metal3", x - 1, bottom - 1, x + 1, switch_bottom + 3)

    # signal path above the dac: input pair, quad, output pair
    y = dac_top + 8
    stage_row(vss_x + 1, y, [(1, "c1_p" if side == "p" else "c1_n", "b1_p" if side == "p" else "b1_n", "vss")
                             for side in INPUT_ORDER], ("c1_p", "c1_n", "b1_p", "b1_n"), 1.75, vss_x)

    # quad: the upper row is turned by 180 degrees, so both rows share the collector tracks between them
    low, high = y + 14, y + 23
    tracks = {
        "c2_p": [low + 3.3], "c2_n": [low + 5.7],
        "b2_p": [low - 2.15, high + 2.15], "b2_n": [low - 4.35, high + 4.35],
        "tail_main": [low + 0.4, high - 0.4], "tail_steer": [low - 0.42, high + 0.42],
    }
    right = 0
    for index, (row, pattern) in enumerate(((low, QUAD_ROWS[1]), (high, QUAD_ROWS[0]))):
        devices = [(2, *QUAD_DEVICES[letter]) for letter in pattern]
        right = npn_row(vss_x + 3, row, devices, {net: tracks[net][0] for net in ("c2_p", "c2_n")},
                        {net: tracks[net][index] for net in ("b2_p", "b2_n")},
                        {net: (tracks[net][index], 1) for net in ("tail_main", "tail_steer")}, flip=index == 1)
        tap_y = row + PTAP_Y if index == 0 else row - PTAP_Y - 0.78
        ptap(vss_x + 3, right, tap_y)
        shape("Metal1", vss_x - 1, tap_y + 0.14, vss_x + 4, tap_y + 0.64)
        stack("Metal1", "Metal3", vss_x, tap_y + 0.39, 2, 1)

    spine = {net: right + 2 + 2.2 * index
             for index, net in enumerate(["b2_p", "b2_n", "c2_p", "c2_n", "tail_main", "tail_steer"])}
    for net, heights in tracks.items():
        for height in heights:
            track(net, height, vss_x + 5.5, spine[net] + 0.6, 0.3 if net.startswith("b") else 0.5)
            via("Metal3", "Metal4", spine[net], height, 1, 1)
    quad_y = [low, high]
    for net in ["b2_p", "b2_n", "c2_p", "c2_n"]:
        shape("Metal4", spine[net] - 0.5, min(tracks[net]) - 0.5, spine[net] + 0.5, max(tracks[net]) + 0.5)
        label("Metal4", net, spine[net], tracks[net][0])

    # tails from the switches up to the quad; the right-hand line turns higher so the two never cross
    for net, turn in (("tail_main", dac_top + 1.5), ("tail_steer", dac_top + 4)):
        shape("Metal4", spine[net] - 0.5, turn - 0.5, spine[net] + 0.5, quad_y[1] + 1)
        shape("Metal4", spine[net] - 0.5, turn - 0.5, tail_x[net] + 0.6, turn + 0.5)
        shape("Metal3", tail_x[net] - 0.6, switch_bottom + 3, tail_x[net] + 0.6, turn + 0.6)
        stack("Metal3", "Metal4", tail_x[net], turn, 2, 2)

    stage_row(vss_x + 1, quad_y[1] + 14, [(5, "c3_p", "b3_p", "vss"), (5, "c3_n", "b3_n", "vss")],
              ("c3_p", "c3_n", "b3_p", "b3_n"), 2.27, vss_x)
    shape("Metal3", vss_x - 1, dac_top, vss_x + 1, quad_y[1] + 14)
    label("Metal3", "vss", vss_x, dac_top - 10)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()

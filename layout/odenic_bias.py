import math

import pya

# sizes that a retune may change
RB_LENGTH = 11.5

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PINS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

WIDTH = 127.0
LEFT = 2.6
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.5
RISER_PITCH = 0.8
RAIL_WIDTH = 2.5

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("odenic_bias")
tracks = {}
columns = []
rows = {}
lefts = []


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def pin(layer, name, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
    box(layer, x1, y1, x2, y2)
    top.shapes(layout.layer(*PINS[layer])).insert(pya.DBox(x1, y1, x2, y2))
    text = pya.DText(name, pya.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
    top.shapes(layout.layer(*TEXTS[layer])).insert(text)


def contacts(x1, x2, y):
    n = int((x2 - x1 - 0.16) / 0.36) + 1
    start = (x1 + x2) / 2 - (n - 1) * 0.18
    for i in range(n):
        cx = start + i * 0.36
        box("Cont", cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)


def vias(layer, x1, y1, x2, y2):
    nx = max(1, int((x2 - x1 - 0.19) / 0.41) + 1)
    ny = max(1, int((y2 - y1 - 0.19) / 0.41) + 1)
    for i in range(nx):
        for j in range(ny):
            cx = (x1 + x2) / 2 + (i - (nx - 1) / 2) * 0.41
            cy = (y1 + y2) / 2 + (j - (ny - 1) / 2) * 0.41
            box(layer, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


def stack(x, y, bottom, upper, width=0.29, height=0.29):
    first, last = METALS.index(bottom), METALS.index(upper)
    for level in range(first, last + 1):
        box(METALS[level], x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    for level in range(first, last):
        vias(VIAS[level], x - width / 2 + 0.05, y - height / 2 + 0.05, x + width / 2 - 0.05, y + height / 2 - 0.05)


def strap(x, y_from, y_to):
    low, high = sorted((y_from, y_to))
    box("Metal1", x - 0.145, low - 0.145, x + 0.145, high + 0.145)


def claim_column(x, y1, y2):
    for other, low, high in columns:
        if abs(other - x) < RISER_PITCH and low < y2 + 0.6 and y1 < high + 0.6:
            return False
    columns.append((x, y1, y2))
    return True


def track(key, net):
    return tracks[(key, net)]


def mos(kind, width, length, fingers, source, drain, gate):
    return {"kind": kind, "w": width, "l": length, "ng": fingers,
            "strips": [source if i % 2 == 0 else drain for i in range(fingers + 1)],
            "gates": [(0, fingers - 1, gate)]}


def resistor(length, first, second, upright=False):
    return {"kind": "rppd", "l": length, "heads": (first, second), "upright": upright}


def gap(width):
    return {"kind": "gap", "w": width}


def local_strip(spec, low, high, net):
    inner = [k for k in range(low + 1, high + 1) if spec["strips"][k] == net]
    if inner:
        return inner[len(inner) // 2]
    if low == 0 and spec["strips"][0] == net:
        return 0
    if spec["strips"][high + 1] == net and high + 1 == spec["ng"]:
        return high + 1
    return None


def height_of(spec):
    if spec["kind"] == "rppd":
        return spec["l"] + 0.43 if spec["upright"] else 0.98
    if spec["kind"] == "gap":
        return 0.0
    return spec["w"] / spec["ng"]


def place(spec, x, y):
    if spec["kind"] == "rppd":
        params = {"w": "1u", "l": f"{spec['l']:g}u", "b": "0"}
        rotation = 0 if spec["upright"] else 1
        origin = (x, y) if spec["upright"] else (x + spec["l"] + 0.43, y)
    else:
        params = {"w": f"{spec['w']:g}u", "l": f"{spec['l']:g}u", "ng": str(spec["ng"])}
        rotation, origin = 0, (x, y)
    cell = layout.create_cell(spec["kind"], "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, *origin)))
    if spec["kind"] == "rppd":
        if spec["upright"]:
            return x + 1.0, [], []
        return x + spec["l"] + 0.86, [], []
    strips = sorted(b.bbox().center().x for b in pya.Region(cell.begin_shapes_rec(layout.layer(8, 0))).merged().each())
    gates = sorted((b.bbox().left, b.bbox().right) for b in pya.Region(cell.begin_shapes_rec(layout.layer(5, 0))).merged().each())
    dbu = layout.dbu
    return x + cell.dbbox().right - 0.3, [x + s * dbu for s in strips], [(x + a * dbu, x + b * dbu) for a, b in gates]


def draw_row(name, specs, y_start, thick=True, x_start=LEFT, device_gap=1.2):
    gate_nets = []
    for spec in specs:
        if spec["kind"] == "rppd" and spec["upright"]:
            gate_nets.append(spec["heads"][0])
        for low, high, net in spec.get("gates", []):
            if local_strip(spec, low, high, net) is None:
                gate_nets.append(net)
    gate_nets = list(dict.fromkeys(gate_nets))
    for k, net in enumerate(gate_nets):
        tracks[(name + "_gate", net)] = {"y": round(y_start + 0.5 + TRACK_PITCH * k, 2), "xs": []}
    y = round(y_start + (TRACK_PITCH * len(gate_nets) + 1.5 if gate_nets else 1.0), 2)
    rows[name] = y
    lefts.clear()
    row_height = math.ceil(max(height_of(spec) for spec in specs) * 100) / 100
    up_taps, down_taps, extents = [], [], []
    x = x_start
    for spec in specs:
        x = round(x, 2)
        if spec["kind"] == "gap":
            x += spec["w"]
            continue
        left = x
        lefts.append(x)
        right, strips, gates = place(spec, x, y)
        extents.append((left, right, spec["kind"]))
        if spec["kind"] == "rppd":
            first, second = spec["heads"]
            if spec["upright"]:
                down_taps.append((first, x + 0.5, y - 0.28))
                up_taps.append((second, x + 0.5, y + spec["l"] + 0.28))
            else:
                up_taps.append((first, x + 0.15, y + 0.5))
                up_taps.append((second, x + spec["l"] + 0.71, y + 0.5))
        else:
            finger = spec["w"] / spec["ng"]
            for strip, net in zip(strips, spec["strips"]):
                up_taps.append((net, strip, y + finger))
            for low, high, net in spec["gates"]:
                left_edge, right_edge = gates[low][0], gates[high][1]
                box("GatPoly", left_edge, y - 0.66, right_edge, y - 0.1)
                yc = y - 0.4
                contacts(left_edge + 0.07, right_edge - 0.07, yc)
                box("Metal1", left_edge + 0.02, yc - 0.13, right_edge - 0.02, yc + 0.13)
                local = local_strip(spec, low, high, net)
                if local is not None:
                    strip = strips[local]
                    box("Metal1", min(strip - 0.08, left_edge + 0.02), yc - 0.13, max(strip + 0.08, right_edge - 0.02), yc + 0.13)
                    box("Metal1", strip - 0.08, yc, strip + 0.08, y + 0.1)
                else:
                    down_taps.append((net, (left_edge + right_edge) / 2, yc))
        x = right + device_gap
    up_nets = list(dict.fromkeys(net for net, _, _ in up_taps))
    y_top = y + row_height
    for k, net in enumerate(up_nets):
        tracks[(name, net)] = {"y": round(y_top + 1.0 + TRACK_PITCH * k, 2), "xs": []}
    for net, x_tap, y_from in up_taps:
        key = (name, net)
        strap(x_tap, y_from, tracks[key]["y"])
        stack(x_tap, tracks[key]["y"], "Metal1", "Metal2")
        tracks[key]["xs"].append(x_tap)
    for net, x_tap, y_from in down_taps:
        key = (name + "_gate", net)
        strap(x_tap, y_from, tracks[key]["y"])
        stack(x_tap, tracks[key]["y"], "Metal1", "Metal2")
        tracks[key]["xs"].append(x_tap)
    if thick:
        groups = []
        for left, right, kind in extents:
            hv = kind in ("nmosHV", "pmosHV")
            if hv and groups and groups[-1][2]:
                groups[-1][1] = right
            elif hv:
                groups.append([left, right, True])
            else:
                groups.append([left, right, False])
        for left, right, hv in groups:
            if hv:
                box("ThickGateOx", left - 0.7, y - 1.0, right + 0.7, y + row_height + 0.7)
    return y, round(y_top + 1.0 + TRACK_PITCH * max(len(up_nets) - 1, 0) + 0.25, 2)


def tie_row(name, y, net, p_type):
    low, high = y + 0.4, y + 1.0
    box("Activ", 0.6, low, WIDTH - 0.6, high)
    if p_type:
        box("pSD", 0.57, low - 0.03, WIDTH - 0.57, high + 0.03)
    box("Metal1", 0.6, low, WIDTH - 0.6, high)
    contacts(0.67, WIDTH - 0.67, (low + high) / 2)
    vias("Via1", 0.8, low + 0.1, WIDTH - 0.8, high - 0.1)
    tracks[(name, net)] = {"y": (low + high) / 2, "xs": [0.6, WIDTH - 0.6], "width": 0.6}
    return high + 0.55


def riser(net, x, y_low=None):
    ys = [t["y"] for (key, n), t in tracks.items() if n == net]
    low = min(ys) if y_low is None else y_low
    high = max(ys)
    box("Metal3", x - 0.25, low - 0.25, x + 0.25, high + 0.25)
    for (key, n), t in tracks.items():
        if n == net:
            stack(x, t["y"], "Metal2", "Metal3", 0.5, 0.5)
            t["xs"].append(x)


def free_column(x, low, high):
    for step in range(0, 400):
        for candidate in (x + step * 0.1, x - step * 0.1):
            if 1.0 <= candidate <= WIDTH - 1.0 and claim_column(candidate, low, high):
                return candidate
    raise ValueError(f"no riser column near x = {x:.2f} um")


def top_plate_stack(x, y):
    stack(x, y, "Metal2", "Metal5", 0.6, 0.6)
    box("Metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box("TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)


def capacitor(x, y_bottom_track, bottom_key, top_key, bottom_x, top_x):
    side = 18.0
    y = y_bottom_track - side / 2
    cell = layout.create_cell("cmim", "SG13_dev", {"w": "18u", "l": "18u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, False, x, y)))
    bottom, upper = tracks[bottom_key], tracks[top_key]
    stack(bottom_x, bottom["y"], "Metal2", "Metal5", 0.6, 0.6)
    bottom["xs"].append(bottom_x)
    claim_column(bottom_x, bottom["y"] - 0.3, bottom["y"] + 0.3)
    top_plate_stack(top_x, upper["y"])
    upper["xs"].append(top_x)
    claim_column(top_x, upper["y"] - 0.3, upper["y"] + 0.3)
    box("TopMetal1", x + side - 2.0, upper["y"] - 0.82, top_x + 0.82, upper["y"] + 0.82)


# vdd rail with the well tie under it
box("Metal2", 0.0, 0.0, WIDTH, RAIL_WIDTH)
box("Activ", 0.6, 0.6, WIDTH - 0.6, RAIL_WIDTH - 0.6)
box("Metal1", 0.6, 0.6, WIDTH - 0.6, RAIL_WIDTH - 0.6)
for row in (0.9, 1.25, 1.6):
    contacts(0.67, WIDTH - 0.67, row)
vias("Via1", 0.8, 0.75, WIDTH - 0.8, RAIL_WIDTH - 0.75)
tracks[("rail", "VDD")] = {"y": RAIL_WIDTH / 2, "xs": [0.0, WIDTH], "width": RAIL_WIDTH}
pin("Metal2", "VDD", 0.0, 0.0, 1.0, RAIL_WIDTH)

# mirrors of the dcur reference
HV_PMOS = "pmosHV"
HV_NMOS = "nmosHV"
_, y = draw_row("dcur", [
    mos(HV_PMOS, 67, 2, 17, "VDD", "mvpo_drain", "dcur"),
    mos(HV_PMOS, 80, 2, 20, "VDD", "mvpm_drain", "dcur"),
    mos(HV_PMOS, 28, 2, 8, "VDD", "mvpr_drain", "dcur"),
], RAIL_WIDTH + 0.3)
y = tie_row("dcur_tie", y, "VDD", False)

# their cascodes
_, y = draw_row("dcur_cascode", [
    mos(HV_PMOS, 105, 1, 26, "mvpo_drain", "VBT", "vcp"),
    mos(HV_PMOS, 124, 1, 31, "mvpm_drain", "dcur", "vcp"),
    gap(2.0),
    mos(HV_PMOS, 1, 0.45, 1, "VDD", "dcur", "EN_H"),
] + [mos(HV_PMOS, 1, 0.45, 1, "VDD", net, "EN_H") for net in ("mvpo_drain", "mvpm_drain")], y)
y = tie_row("dcur_cascode_tie", y, "VDD", False)

# vp mirrors interdigitated in one device, a dummy finger at each end
MIRROR_PATTERN = ["M5", "MNF", "MBN", "M3", "M4", "M5", "MVU", "MNF", "M5"]
MIRROR_DRAIN = {"M3": "m3_drain", "M4": "m4_drain", "M5": "m5_drain", "MVU": "mvu_drain", "MBN": "vcn", "MNF": "VBN"}
fingers = 2 * len(MIRROR_PATTERN) + 2
mirror = {"kind": HV_PMOS, "w": 4 * fingers, "l": 2, "ng": fingers,
          "strips": ["VDD"] + sum((["VDD", MIRROR_DRAIN[unit]] for unit in MIRROR_PATTERN), []) + ["VDD", "VDD"],
          "gates": [(0, 0, "VDD"), (1, fingers - 2, "vp"), (fingers - 1, fingers - 1, "VDD")]}
_, y = draw_row("mirror", [
    mirror,
    gap(1.0),
    mos(HV_PMOS, 4.4, 0.45, 4, "net4", "VBP", "VBP"),
    gap(34.0),
    mos(HV_PMOS, 0.3, 12, 1, "VDD", "sx", "ENB_H"),
], y)
y = tie_row("mirror_tie", y, "VDD", False)

# cascodes of the vp mirrors
_, y = draw_row("mirror_cascode", [
    mos(HV_PMOS, 24, 1, 6, "m5_drain", "VBT", "vcp"),
    mos(HV_PMOS, 8, 1, 2, "m3_drain", "vp", "vcp"),
    mos(HV_PMOS, 8, 1, 2, "net3", "vcp", "vcp"),
    mos(HV_PMOS, 8, 1, 2, "m4_drain", "vn", "vcp"),
    mos(HV_PMOS, 8, 1, 2, "mvu_drain", "vs2", "vcp"),
    mos(HV_PMOS, 42, 1, 10, "mvpr_drain", "vnx", "vcp"),
    gap(2.0),
] + [mos(HV_PMOS, 1, 0.45, 1, "VDD", net, "EN_H")
       for net in ("vp", "vcp", "m5_drain", "m3_drain", "m4_drain", "mvu_drain", "mvpr_drain")], y)
y = tie_row("mirror_cascode_tie", y, "VDD", False)
box("NWell", 0.0, 0.0, WIDTH, y - 0.2)
NWELL_TOP = y - 0.2

# nmos region from here up
y = tie_row("pair_tie_low", NWELL_TOP + 1.2, "VSS", True)

# beta multiplier pair in common centroid, M1 on A and M2 on B, a dummy at each end
PAIR_PATTERN = "DBBABBBBABBD"
PAIR_SOURCE = {"A": "VSS", "B": "net1", "D": "VSS"}
PAIR_DRAIN = {"A": "m1_drain", "B": "m2_drain", "D": "VSS"}
PAIR_GATE = {"A": "vn", "B": "vn", "D": "VSS"}
_, y = draw_row("pair", [
    mos(HV_NMOS, 16, 1, 4, PAIR_SOURCE[unit], PAIR_DRAIN[unit], PAIR_GATE[unit]) for unit in PAIR_PATTERN
] + [
    gap(2.0),
    mos(HV_NMOS, 32, 1, 8, "VSS", "vcp", "vn"),
] + [mos(HV_NMOS, 1, 0.45, 1, "VSS", net, "ENB_H") for net in ("m1_drain", "m2_drain")], y)
y = tie_row("pair_tie", y, "VSS", True)

# cascodes above the pair units they serve, start-up devices at the far end
CASCODE_SOURCE = {"A": "m1_drain", "B": "m2_drain", "D": "VSS"}
CASCODE_DRAIN = {"A": "vn", "B": "vp", "D": "VSS"}
CASCODE_GATE = {"A": "vcn", "B": "vcn", "D": "VSS"}
_, y = draw_row("cascode", [
    mos(HV_NMOS, 16, 1, 4, CASCODE_SOURCE[unit], CASCODE_DRAIN[unit], CASCODE_GATE[unit]) for unit in PAIR_PATTERN
] + [
    gap(2.0),
    mos(HV_NMOS, 32, 1, 8, "net2", "vcn", "vcn"),
    gap(4.0),
    mos(HV_NMOS, 16, 1, 4, "VSS", "sx", "vn"),
    mos(HV_NMOS, 8, 0.45, 1, "vcn", "vp", "sx"),
    mos(HV_NMOS, 1, 1, 1, "VSS", "vcp", "sx"),
] + [mos(HV_NMOS, 1, 0.45, 1, "VSS", net, "ENB_H") for net in ("vn", "vcn", "sx")], y)
y = tie_row("cascode_tie", y, "VSS", True)

# vgs over r branch, the vbt output and rb between dummies
_, y = draw_row("branch", [
    mos(HV_NMOS, 64, 2, 16, "net5", "dcur", "vs2"),
    mos(HV_NMOS, 32, 1, 8, "mvd1_drain", "vs2", "vs2"),
    mos(HV_NMOS, 32, 1, 8, "VSS", "mvd1_drain", "mvd1_drain"),
    gap(0.6),
    resistor(RB_LENGTH, "VSS", "VSS", upright=True),
    gap(1.2),
    resistor(RB_LENGTH, "VSS", "net1", upright=True),
    gap(1.2),
    resistor(RB_LENGTH, "VSS", "VSS", upright=True),
    gap(0.6),
    mos(HV_NMOS, 160, 0.45, 16, "VSS", "mbt_source", "EN_H"),
    gap(1.0),
    mos("nmos", 213, 0.9, 24, "mbt_source", "VBT", "VBT"),
], y, device_gap=0.8)
y = tie_row("branch_tie", y, "VSS", True)

# vbp sink and its reference
_, y = draw_row("sink", [
    mos(HV_NMOS, 128, 3, 32, "VSS", "VBP", "vnx"),
], y)
y = tie_row("sink_tie", y, "VSS", True)

_, y = draw_row("sink_reference", [
    mos(HV_NMOS, 128, 3, 32, "VSS", "vnx", "vnx"),
] + [mos(HV_NMOS, 1, 0.45, 1, "VSS", net, "ENB_H") for net in ("vnx", "vs2", "mbt_source", "mvd1_drain")], y)
y = tie_row("sink_reference_tie", y, "VSS", True)

# long resistors, and the vbn follower in its own well tied to vbn
_, y = draw_row("resistors", [
    resistor(90, "VDD", "net3"),
    gap(1.5),
    resistor(7, "net5", "VSS"),
    gap(3.0),
    mos(HV_PMOS, 40, 0.45, 8, "VBN", "VSS", "REFF"),
    gap(2.5),
    mos(HV_NMOS, 1, 0.45, 1, "VSS", "VBN", "ENB_H"),
], y)
MBF_X, mbf_y = lefts[-2], rows["resistors"]
box("Activ", MBF_X - 2.3, mbf_y, MBF_X - 1.6, mbf_y + 5.0)
box("Metal1", MBF_X - 2.3, mbf_y, MBF_X + 0.23, mbf_y + 5.0)
for k in range(12):
    contacts(MBF_X - 2.3 + 0.07, MBF_X - 1.6 - 0.07, mbf_y + 0.3 + 0.4 * k)
box("NWell", MBF_X - 2.9, mbf_y - 1.0, MBF_X + 7.4, mbf_y + 5.7)
_, y = draw_row("resistors_second", [
    resistor(52, "net2", "VSS"),
    gap(1.5),
    resistor(34, "VDD", "net4"),
], y)
y = tie_row("resistors_tie", y, "VSS", True)

# vss rail along the top edge
HEIGHT = y + RAIL_WIDTH
box("Metal2", 0.0, y, WIDTH, HEIGHT)
tracks[("rail_top", "VSS")] = {"y": y + RAIL_WIDTH / 2, "xs": [0.0, WIDTH], "width": RAIL_WIDTH}
pin("Metal2", "VSS", 0.0, y, 1.0, HEIGHT)

# capacitors over the mirror row and the resistors
capacitor(40.0, track("mirror", "VBP")["y"], ("mirror", "VBP"), ("mirror", "VDD"), 48.0, 60.6)
capacitor(60.0, track("resistors", "VSS")["y"], ("resistors", "VSS"), ("resistors", "VBN"), 66.0, 80.6)

# pins on the bottom edge ride on their own risers
BOTTOM_PINS = {"VBP": 3.0, "VBN": 85.0, "EN_H": 92.0, "VBT": WIDTH - 3.0}
for net, x in BOTTOM_PINS.items():
    ys = [t["y"] for (key, n), t in tracks.items() if n == net]
    if not claim_column(x, 0.0, max(ys)):
        raise ValueError(f"pin column of {net} is taken")
    riser(net, x, 0.25)
    pin("Metal3", net, x - 0.25, 0.0, x + 0.25, 1.0)

# supply risers at both sides
for net, inset in (("VDD", 1.0), ("VSS", 2.0)):
    ys = [t["y"] for (key, n), t in tracks.items() if n == net]
    for x in (inset, WIDTH - inset):
        if not claim_column(x, min(ys), max(ys)):
            raise ValueError(f"supply column of {net} is taken")
        riser(net, x)

# one riser for every other net on more than one track
nets = sorted({n for (key, n) in tracks} - set(BOTTOM_PINS) - {"VDD", "VSS"})
for net in nets:
    own = [t for (key, n), t in tracks.items() if n == net]
    if len(own) < 2:
        continue
    centres = sorted(x for t in own for x in t["xs"])
    ys = [t["y"] for t in own]
    riser(net, free_column(centres[len(centres) // 2], min(ys), max(ys)))

# pins on the left edge
for net, key in (("EN_H", "dcur_cascode_gate"), ("ENB_H", "mirror_gate"), ("REFF", "resistors_gate"),
                 ("VBT", "dcur_cascode"), ("VBP", "mirror")):
    t = track(key, net)
    t["xs"].append(0.3)
    pin("Metal2", net, 0.0, t["y"] - TRACK_WIDTH / 2, 1.0, t["y"] + TRACK_WIDTH / 2)

# tracks
for (key, net), t in tracks.items():
    if not t["xs"]:
        continue
    half = t.get("width", TRACK_WIDTH) / 2
    box("Metal2", max(0.0, min(t["xs"]) - 0.3), t["y"] - half, min(WIDTH, max(t["xs"]) + 0.3), t["y"] + half)

layout.write(output)

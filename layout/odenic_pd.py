import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
}
PINS = {"Metal1": (8, 2), "Metal2": (10, 2)}
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25)}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("odenic_pd")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))


def pin(layer, name, x1, y1, x2, y2):
    box(layer, x1, y1, x2, y2)
    top.shapes(layout.layer(*PINS[layer])).insert(pya.DBox(x1, y1, x2, y2))
    text = pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
    top.shapes(layout.layer(*TEXTS[layer])).insert(text)


def device(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def contacts(x1, x2, y):
    n = int((x2 - x1 - 0.16) / 0.36) + 1
    start = (x1 + x2) / 2 - (n - 1) * 0.18
    for i in range(n):
        cx = start + i * 0.36
        box("Cont", cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)


def via(x, y):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def tie(x1, y1, x2, y2, p_type=True):
    box("Activ", x1, y1, x2, y2)
    if p_type:
        box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    contacts(x1 + 0.07, x2 - 0.07, (y1 + y2) / 2)


# rows, tracks and rails
NMOS_TOP = 4.5
PMOS_BOTTOM = NMOS_TOP + 3.0
TRACK_Y = {"A": NMOS_TOP + 0.6, "B": NMOS_TOP + 1.2, "C": NMOS_TOP + 1.8, "D": NMOS_TOP + 2.4}
VSS_LOW, VSS_HIGH = 0.0, 1.0
VDD_LOW, VDD_HIGH = PMOS_BOTTOM + 4.7, PMOS_BOTTOM + 6.1
WELL_LOW = PMOS_BOTTOM - 0.7

# the gate contact sits on the gate itself, the drain via on the widened drain strap
GATE = 0.565
DRAIN = 1.03
tracks = {}


def gate_tap(x, track):
    y = TRACK_Y[track]
    box("Cont", x + GATE - 0.08, y - 0.08, x + GATE + 0.08, y + 0.08)
    box("Metal1", x + GATE - 0.13, y - 0.19, x + GATE + 0.13, y + 0.19)
    via(x + GATE, y)
    return x + GATE


def drain_tap(x, track):
    via(x + DRAIN, TRACK_Y[track])
    return x + DRAIN


def nmos(x, width):
    device("nmosHV", x, NMOS_TOP - width, w=f"{width:g}u", l="0.45u", ng=1)
    box("Metal1", x + 0.03, VSS_HIGH - 0.1, x + 0.27, NMOS_TOP - width + 0.1)


def pmos(x, width, length=0.45):
    device("pmosHV", x, PMOS_BOTTOM, w=f"{width:g}u", l=f"{length:g}u", ng=1)
    box("Metal1", x + 0.03, PMOS_BOTTOM + width - 0.1, x + 0.27, VDD_LOW + 0.1)


def net(name, track, *xs):
    tracks.setdefault(name, (track, []))[1].extend(xs)


# receiver: MIN under the right end of the long pull-up MPU, drains joined
RECEIVER_X = 1.0
MIN_X = RECEIVER_X + 7.55
pmos(RECEIVER_X, 0.5, 8.0)
nmos(MIN_X, 3.0)
box("GatPoly", MIN_X + 0.34, NMOS_TOP, MIN_X + 0.79, TRACK_Y["A"] + 0.2)
net("EN", "A", gate_tap(MIN_X, "A"))
box("Metal1", MIN_X + 0.9, NMOS_TOP - 0.1, MIN_X + 1.16, PMOS_BOTTOM + 0.1)
net("a", "B", drain_tap(MIN_X, "B"))
# pull-up gate to vss down the empty left part of the nmos row
pull_x = RECEIVER_X + GATE
pull_y = PMOS_BOTTOM - 0.45
box("GatPoly", RECEIVER_X + 0.34, PMOS_BOTTOM - 0.75, RECEIVER_X + 0.79, PMOS_BOTTOM)
box("Cont", pull_x - 0.08, pull_y - 0.08, pull_x + 0.08, pull_y + 0.08)
box("Metal1", pull_x - 0.13, VSS_HIGH - 0.1, pull_x + 0.13, pull_y + 0.145)

# inverter chains, one column each, gates joined across the gap
CHAIN_X = RECEIVER_X + 9.6
PITCH = 2.2
STAGES = [
    (0.5, 1.0, "a", "n1"), (1.5, 0.6, "n1", "n2"), (4.0, 1.5, "n2", "EN_H"),
    (0.5, 0.5, "n1", "m1"), (1.5, 0.6, "m1", "m2"), (4.0, 1.5, "m2", "ENB_H"),
]
NET_TRACK = {"a": "B", "n1": "C", "n2": "A", "EN_H": "D", "m1": "A", "m2": "B", "ENB_H": "A"}
for k, (p_width, n_width, gate_net, drain_net) in enumerate(STAGES):
    x = CHAIN_X + PITCH * k
    pmos(x, p_width)
    nmos(x, n_width)
    box("GatPoly", x + 0.34, NMOS_TOP, x + 0.79, PMOS_BOTTOM)
    box("Metal1", x + 0.9, NMOS_TOP - 0.1, x + 1.16, PMOS_BOTTOM + 0.1)
    net(gate_net, NET_TRACK[gate_net], gate_tap(x, NET_TRACK[gate_net]))
    net(drain_net, NET_TRACK[drain_net], drain_tap(x, NET_TRACK[drain_net]))

# hold devices, MHN in the nmos row and MHP beside it in the pmos row
HOLD_N_X = CHAIN_X + PITCH * len(STAGES)
HOLD_P_X = HOLD_N_X + PITCH
nmos(HOLD_N_X, 2.0)
box("GatPoly", HOLD_N_X + 0.34, NMOS_TOP, HOLD_N_X + 0.79, TRACK_Y["A"] + 0.2)
box("Metal1", HOLD_N_X + 0.9, NMOS_TOP - 0.1, HOLD_N_X + 1.16, TRACK_Y["B"] + 0.2)
net("ENB_H", "A", gate_tap(HOLD_N_X, "A"))
net("VBT", "B", drain_tap(HOLD_N_X, "B"))
pmos(HOLD_P_X, 2.0)
box("GatPoly", HOLD_P_X + 0.34, TRACK_Y["D"] - 0.2, HOLD_P_X + 0.79, PMOS_BOTTOM)
box("Metal1", HOLD_P_X + 0.9, TRACK_Y["C"] - 0.2, HOLD_P_X + 1.16, PMOS_BOTTOM + 0.1)
net("EN_H", "D", gate_tap(HOLD_P_X, "D"))
net("VBP", "C", drain_tap(HOLD_P_X, "C"))
RIGHT = HOLD_P_X + 2.2

# tracks, with the ports run out to the cell's edges
net("EN", "A", 0.0)
for name in ("EN_H", "ENB_H", "VBT", "VBP"):
    net(name, tracks[name][0], RIGHT)
for name, (track, xs) in tracks.items():
    y = TRACK_Y[track]
    box("Metal2", max(min(xs) - 0.145, 0.0), y - 0.15, min(max(xs) + 0.145, RIGHT), y + 0.15)
pin("Metal2", "EN", 0.0, TRACK_Y["A"] - 0.15, 1.0, TRACK_Y["A"] + 0.15)
for name in ("EN_H", "ENB_H", "VBT", "VBP"):
    y = TRACK_Y[tracks[name][0]]
    pin("Metal2", name, RIGHT - 1.0, y - 0.15, RIGHT, y + 0.15)

# well with its tie under the vdd rail, one implant over the pmos row
box("NWell", RECEIVER_X - 0.7, WELL_LOW, RIGHT - 0.3, VDD_HIGH)
box("pSD", RECEIVER_X - 0.18, PMOS_BOTTOM - 0.4, HOLD_P_X + 1.31, PMOS_BOTTOM + 4.4)
tie(RECEIVER_X, VDD_LOW + 0.15, RIGHT - 1.0, VDD_LOW + 0.75, p_type=False)
pin("Metal1", "VDD", 0.0, VDD_LOW, RIGHT, VDD_HIGH)

# substrate tie under the vss rail
tie(0.3, VSS_LOW + 0.3, RIGHT - 0.3, VSS_HIGH - 0.3)
pin("Metal1", "VSS", 0.0, VSS_LOW, RIGHT, VSS_HIGH)

box("ThickGateOx", 0.0, VSS_LOW, RIGHT, VDD_HIGH)

layout.write(output)

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PINS = {"Metal1": (8, 2), "Metal2": (10, 2), "TopMetal1": (126, 2)}
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25), "TopMetal1": (126, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

tracks = {}
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("odenic_core")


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
    strips = sorted(b.bbox().center().x for b in pya.Region(cell.begin_shapes_rec(layout.layer(8, 0))).merged().each())
    gates = sorted((b.bbox().left, b.bbox().right) for b in pya.Region(cell.begin_shapes_rec(layout.layer(5, 0))).merged().each())
    dbu = layout.dbu
    return [x + s * dbu for s in strips], [(x + a * dbu, x + b * dbu) for a, b in gates]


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


def strap(x, y_from, y_to, upper=None):
    low, high = sorted((y_from, y_to))
    if y_to > y_from:
        high += 0.145
    else:
        low -= 0.145
    box("Metal1", x - 0.145, low, x + 0.145, high)
    if upper:
        stack(x, y_to, "Metal1", upper)


def tap(track, x, y_from):
    strap(x, y_from, TRACK_Y[track], "Metal2")
    tracks.setdefault(track, []).append(x)


def hbus(layer, x1, x2, y, width=0.5):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def clear_of(x, others, reach=0.475, gap=0.475):
    offsets = [i * 0.005 for i in range(-round(reach / 0.005), round(reach / 0.005) + 1)]
    distance = lambda o: min([abs(x + o - other) for other in others] + [9.0])
    best = max(offsets, key=lambda o: (distance(o), -abs(o)))
    if distance(best) < gap:
        raise ValueError(f"no place for a gate strap near x = {x:.3f} um")
    return x + best


def unit_gate(gates, y_activ):
    left, right = gates[0][0], gates[-1][1]
    y1, y2 = y_activ - 0.66, y_activ - 0.1
    box("GatPoly", left, y1, right, y2)
    yc = (y1 + y2) / 2 - 0.02
    contacts(left + 0.07, right - 0.07, yc)
    box("Metal1", left + 0.02, yc - 0.13, right - 0.02, yc + 0.13)
    return yc


def side_gate(x_contacts, gates, y1, y2):
    box("GatPoly", min(x_contacts[0], gates[0][0]), y1, max(x_contacts[1], gates[-1][1]), y2)
    yc = (y1 + y2) / 2
    contacts(x_contacts[0] + 0.1, x_contacts[1] - 0.1, yc)
    box("Metal1", x_contacts[0] + 0.05, yc - 0.15, x_contacts[1] - 0.05, yc + 0.15)
    return (x_contacts[0] + x_contacts[1]) / 2, yc


def tie(x1, y1, x2, y2, p_type=True):
    box("Activ", x1, y1, x2, y2)
    if p_type:
        box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    box("Metal1", x1, y1, x2, y2)
    contacts(x1 + 0.07, x2 - 0.07, (y1 + y2) / 2)


def top_plate_stack(x, y):
    stack(x, y, "Metal1", "Metal5", 0.6, 0.6)
    box("Metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box("TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)


# rows and tracks
PMOS_Y = 12.6
TRACK_Y = {"s1": 7.95, "s1r": 8.75, "ret": 9.55, "L": 11.25, "xc": 11.25, "t": 11.25,
           "x": -1.2, "reff": -3.2, "ts": -1.75, "en": -3.0, "n2": PMOS_Y + 6.8}
TRACK_WIDTH = {"t": 1.0, "ts": 1.0, "n2": 3.0}
VSS_LOW, VSS_HIGH = -4.8, -4.0
VDD_LOW, VDD_HIGH = PMOS_Y + 9.0, PMOS_Y + 9.8

# input pair in common centroid
pair_drains = []
for k, half in enumerate("ABBABAAB"):
    strips, gates = device("nmosHV", 3.0 * k, 0.0, w="15u", l="0.45u", ng=2)
    yc = unit_gate(gates, 0.0)
    tap("x" if half == "A" else "reff", strips[1], yc)
    for s in (strips[0], strips[2]):
        tap("s1" if half == "A" else "s1r", s, 7.5)
    tap("L" if half == "A" else "ret", strips[1], 7.5)
    pair_drains.append(strips[1])
box("ThickGateOx", -0.27, -0.95, 23.23, 8.1)

# output device and return diode, interdigitated
strips, gates = device("pmosHV", 0.0, PMOS_Y, w="160u", l="0.45u", ng=32)
for u, role in enumerate("BABABABBABABABAB"):
    drain = strips[2 * u + 1]
    yc = unit_gate(gates[2 * u:2 * u + 2], PMOS_Y)
    # move the gate strap along its pad away from the pair's drain straps, which land on the same buses
    strap_x = clear_of(drain, pair_drains)
    if role == "A":
        tap("L", strap_x, yc)
        tap("n2", drain, PMOS_Y + 5.0)
    else:
        box("Metal1", drain - 0.08, yc, drain + 0.08, PMOS_Y)
        tap("ret", strap_x, yc)
for s in strips[0::2]:
    box("Metal1", s - 0.145, PMOS_Y + 5.0, s + 0.145, VDD_LOW + 0.1)

# cascode
M2C_X = -23.5
strips, gates = device("pmosHV", M2C_X, PMOS_Y, w="120u", l="0.45u", ng=24)
_, yc = side_gate((M2C_X - 1.7, M2C_X - 0.45), gates, PMOS_Y + 5.1, PMOS_Y + 5.54)
pin("Metal1", "VBP", M2C_X - 1.65, yc - 0.15, M2C_X - 0.5, yc + 0.15)
for s in strips[0::2]:
    tap("n2", s, PMOS_Y + 5.0)
for s in strips[1::2]:
    tap("xc", s, PMOS_Y)
tracks["xc"].append(-1.8)
box("Metal3", -2.05, TRACK_Y["x"] - 0.25, -1.55, TRACK_Y["xc"] + 0.25)
stack(-1.8, TRACK_Y["xc"], "Metal2", "Metal3", 0.5, 0.5)
stack(-1.8, TRACK_Y["x"], "Metal2", "Metal3", 0.5, 0.5)
tracks["x"].append(-1.8)
box("Metal2", M2C_X - 0.1, TRACK_Y["xc"] - 3.75, -1.55, TRACK_Y["xc"] + 0.25)
pin("Metal2", "X", -12.0, TRACK_Y["xc"] - 3.0, -11.0, TRACK_Y["xc"] - 2.0)

# power-down pull-ups on l, ret and n2
pull_gates = []
for x, width, net in ((27.9, "2u", "L"), (29.6, "2u", "ret"), (31.3, "1u", "n2")):
    strips, gates = device("pmosHV", x, PMOS_Y, w=width, l="0.45u", ng=1)
    pull_gates += gates
    box("Metal1", strips[0] - 0.08, PMOS_Y, strips[0] + 0.08, PMOS_Y + 1.0)
    box("Metal1", strips[0] - 0.145, PMOS_Y + 1.0, strips[0] + 0.145, VDD_LOW + 0.1)
    tap(net, strips[1], PMOS_Y + (1.0 if net == "n2" else 0.0))
box("GatPoly", pull_gates[-1][0], PMOS_Y + 1.0, pull_gates[-1][1], PMOS_Y + 2.3)
box("pSD", 27.9 - 0.18, PMOS_Y - 0.4, 31.3 + 1.31, PMOS_Y + 2.4)
en_x, en_y = side_gate((33.0, 34.2), pull_gates, PMOS_Y + 2.1, PMOS_Y + 2.54)
stack(en_x, en_y, "Metal1", "Metal3", 0.5, 0.5)
box("Metal3", en_x - 0.25, TRACK_Y["en"] - 0.25, en_x + 0.25, en_y + 0.25)
stack(en_x, TRACK_Y["en"], "Metal2", "Metal3", 0.5, 0.5)
tracks.setdefault("en", []).append(en_x)

# well, tie and thick oxide of the pmos row
box("NWell", -25.6, PMOS_Y - 0.7, 34.9, VDD_HIGH + 0.7)
box("ThickGateOx", -25.6, PMOS_Y - 1.0, 34.9, VDD_HIGH + 0.7)
tie(-24.9, VDD_LOW, 34.2, VDD_HIGH, p_type=False)
box("Metal2", -24.9, VDD_LOW - 0.2, 34.2, VDD_HIGH + 1.2)
vias("Via1", -24.7, VDD_LOW + 0.2, 34.0, VDD_HIGH - 0.2)
pin("Metal1", "VDD", -20.0, VDD_LOW, -19.0, VDD_HIGH)

# load resistor, degeneration halves and dummies side by side
D1_X, RL_X, R2A_X, R2B_X, D2_X = 36.0, 41.0, 46.0, 55.0, 64.0
RL_Y, R2_Y = 1.87, 5.5
RL_LENGTH = 10.0
for x, y, w, l in ((D1_X, RL_Y, "4u", f"{RL_LENGTH:g}u"), (RL_X, RL_Y, "4u", f"{RL_LENGTH:g}u"), (R2A_X, R2_Y, "8u", "0.5u"),
                   (R2B_X, R2_Y, "8u", "0.5u"), (D2_X, R2_Y, "8u", "0.5u")):
    device("rppd", x, y, w=w, l=l, b=0)

# dummies tied to vss
box("Metal1", D1_X + 0.02, VSS_LOW, D1_X + 3.98, RL_Y + RL_LENGTH + 0.93)
box("Metal1", D2_X + 0.02, VSS_LOW, D2_X + 7.98, R2_Y + 0.93)

# rl from ret to l
box("Metal1", RL_X + 0.02, TRACK_Y["L"] - 0.145, RL_X + 3.98, RL_Y + RL_LENGTH + 0.93)
vias("Via1", RL_X + 0.1, TRACK_Y["L"] - 0.095, RL_X + 3.9, TRACK_Y["L"] + 0.095)
tracks["L"] += [RL_X, RL_X + 4.0]
rl_ret_x = RL_X + 2.0
stack(rl_ret_x, RL_Y - 0.28, "Metal1", "Metal3", 0.5, 0.5)
box("Metal3", rl_ret_x - 0.25, RL_Y - 0.53, rl_ret_x + 0.25, TRACK_Y["ret"] + 0.25)
stack(rl_ret_x, TRACK_Y["ret"], "Metal2", "Metal3", 0.5, 0.5)
tracks["ret"].append(rl_ret_x)

# r2 halves from s1 and s1r to t
for x, track in ((R2A_X + 1.8, "s1"), (R2B_X + 1.8, "s1r")):
    stack(x, R2_Y - 0.28, "Metal1", "Metal3", 0.5, 0.5)
    box("Metal3", x - 0.25, R2_Y - 0.53, x + 0.25, TRACK_Y[track] + 0.25)
    stack(x, TRACK_Y[track], "Metal2", "Metal3", 0.5, 0.5)
    tracks[track].append(x)
box("Metal1", R2A_X + 7.98, R2_Y + 0.63, R2B_X + 0.02, R2_Y + 0.93)
t_x = R2A_X + 6.3
stack(t_x, R2_Y + 0.78, "Metal1", "Metal3", 0.5, 0.5)
box("Metal3", t_x - 0.25, R2_Y + 0.53, t_x + 0.25, TRACK_Y["t"] + 0.25)
stack(t_x, TRACK_Y["t"], "Metal2", "Metal3", 0.5, 0.5)
tracks.setdefault("t", []).append(t_x)

# tail
MT_X = 75.5
strips, gates = device("nmos", MT_X, 0.0, w="240u", l="0.9u", ng=24)
vbt_x, vbt_y = side_gate((MT_X - 1.5, MT_X - 0.35), gates, -0.66, -0.1)
for s in strips[1::2]:
    tap("t", s, 10.0)
for s in strips[0::2]:
    tap("ts", s, 0.0)
strap(vbt_x, vbt_y, -1.1)
top_plate_stack(vbt_x, -1.1)

# enable switch under the tail
MEN_X = 110.5
strips, gates = device("nmosHV", MEN_X, 0.0, w="160u", l="0.45u", ng=16)
en2_x, en2_y = side_gate((MEN_X - 1.5, MEN_X - 0.35), gates, -0.66, -0.1)
tap("en", en2_x, en2_y)
for s in strips[1::2]:
    tap("ts", s, 0.0)
for s in strips[0::2]:
    box("Metal1", s - 0.08, 10.0, s + 0.08, 11.2)
box("ThickGateOx", MEN_X - 1.7, -0.95, MEN_X + 13.85, 10.6)
tie(MEN_X - 0.5, 11.0, MEN_X + 14.7, 11.8)
box("Metal1", MEN_X + 14.1, VSS_LOW, MEN_X + 14.7, 11.8)

# substrate tie along the bottom
tie(-25.6, VSS_LOW, MEN_X + 14.7, VSS_HIGH)
pin("Metal1", "VSS", -25.0, VSS_LOW, -24.0, VSS_HIGH)

# buses
for name, xs in tracks.items():
    hbus("Metal2", min(xs) - 0.3, max(xs) + 0.3, TRACK_Y[name], TRACK_WIDTH.get(name, 0.5))
hbus("Metal2", -25.6, min(tracks["reff"]), TRACK_Y["reff"])
pin("Metal2", "REFF", -25.6, TRACK_Y["reff"] - 0.25, -24.6, TRACK_Y["reff"] + 0.25)
pin("Metal2", "EN_H", 60.0, TRACK_Y["en"] - 0.25, 61.0, TRACK_Y["en"] + 0.25)

# trim capacitor on l, four units
C_X, C_Y = 41.6, 13.9
for i in range(2):
    for j in range(2):
        device("cmim", C_X + 2.0 * i, C_Y + 2.0 * j, w="1.15u", l="1.15u")
box("Metal5", C_X - 0.6, C_Y - 0.6, C_X + 3.75, C_Y + 3.75)
top_plate_stack(C_X + 1.0, 12.3)
box("TopMetal1", C_X - 0.1, 11.48, C_X + 3.25, C_Y + 3.25)
box("Metal5", C_X + 3.05, VSS_LOW, C_X + 3.75, C_Y)
stack(C_X + 3.4, (VSS_LOW + VSS_HIGH) / 2, "Metal1", "Metal5", 0.7, 0.8)

# tail decoupling, two units
CT_Y = -70.0
for x in (0.0, 62.0):
    device("cmim", x, CT_Y, w="60u", l="60u")
box("Metal5", 60.0, CT_Y, 62.0, CT_Y + 60.0)
box("TopMetal1", 0.39, CT_Y + 59.0, 62.0 + 59.61, -7.5)
box("TopMetal1", vbt_x - 0.82, -9.0, vbt_x + 0.82, -1.1)
pin("TopMetal1", "VBT", 30.0, -9.0, 31.0, -8.0)
for x in (2.0, 14.0, 26.0, 50.0, 88.0, 102.0, 116.0):
    box("Metal5", x, CT_Y + 60.6, x + 4.0, VSS_HIGH)
    stack(x + 2.0, (VSS_LOW + VSS_HIGH) / 2, "Metal1", "Metal5", 4.0, 0.8)

layout.write(output)

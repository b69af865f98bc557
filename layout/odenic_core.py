import pya

# sizes that a retune after extraction may change
RL_LENGTH = 3.1
CLEAD_SIDE = 32.0
CN_SIDE = 9.5
C_UNIT_SIDE = 3.5

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PINS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "TopMetal1": (126, 2)}
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "TopMetal1": (126, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

tracks = {}
straps_below = []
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


def device(name, x, y, rotation=0, **params):
    cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))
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


def riser(track, x, y_from, bottom="Metal1"):
    stack(x, y_from, bottom, "Metal3", 0.5, 0.5)
    box("Metal3", x - 0.25, min(y_from, TRACK_Y[track]) - 0.25, x + 0.25, max(y_from, TRACK_Y[track]) + 0.25)
    stack(x, TRACK_Y[track], "Metal2", "Metal3", 0.5, 0.5)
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


def top_plate_stack(x, y, bottom="Metal1"):
    stack(x, y, bottom, "Metal5", 0.6, 0.6)
    box("Metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box("TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)


# rows and tracks
CASCODE_Y, TAIL_Y = 12.5, -16.0
PMOS_Y = CASCODE_Y + 11.8
TRACK_Y = {"x": -1.2, "reff": -3.7, "s1": 8.3, "s1r": 9.1, "n1": 10.6, "n1r": 11.7, "vbn": CASCODE_Y + 7.88,
           "ret": CASCODE_Y + 8.7, "L": CASCODE_Y + 10.2, "xc": CASCODE_Y + 10.2, "n2": PMOS_Y + 6.8, "t": TAIL_Y + 11.2,
           "ts": TAIL_Y - 1.75}
TRACK_WIDTH = {"t": 1.0, "ts": 1.0, "n2": 3.0}
TIE_LOW, TIE_HIGH = 9.75, 10.05
VSS_LOW, VSS_HIGH = TAIL_Y - 3.8, TAIL_Y - 3.0
VDD_LOW, VDD_HIGH = PMOS_Y + 9.0, PMOS_Y + 9.8

# input pair in common centroid, one cascode unit above each pair unit, a dummy at each end
PAIR_X = 31.7
PAIR_PITCH_GAP = 1.2
pair_units = []
x = PAIR_X
for half in "D" + "ABBABAAB" + "D":
    fingers = 2 if half == "D" else 6
    strips, gates = device("nmosHV", x, 0.0, w=f"{7.5 * fingers:g}u", l="0.45u", ng=fingers)
    pair_units.append((half, strips, gates))
    x = strips[-1] + 0.15 + PAIR_PITCH_GAP
pair_left = PAIR_X
pair_right = pair_units[-1][1][-1] + 0.15
tie_pads = []
for half, strips, gates in pair_units:
    yc = unit_gate(gates, 0.0)
    if half == "D":
        box("Metal1", strips[1] - 0.08, yc, strips[1] + 0.08, 0.0)
        for s in strips:
            strap(s, 7.5, (TIE_LOW + TIE_HIGH) / 2)
        box("Metal1", strips[0] - 0.145, TIE_LOW, strips[-1] + 0.145, TIE_HIGH)
        continue
    centre = strips[3]
    tap("x" if half == "A" else "reff", centre, yc)
    for s in strips[0::2]:
        tap("s1" if half == "A" else "s1r", s, 7.5)
    for s in strips[1::2]:
        tap("n1" if half == "A" else "n1r", s, 7.5)
    tie_pads += [centre - 0.83, centre + 0.83]
box("ThickGateOx", pair_left - 0.7, -0.95, pair_right + 0.7, CASCODE_Y + 8.5)

# cascodes, with one gate line across their tops
cascode_gates = []
for half, strips, gates in pair_units:
    if half == "D":
        continue
    centre = strips[3]
    c_strips, c_gates = device("nmosHV", centre - 0.98, CASCODE_Y, w="15u", l="0.45u", ng=2)
    cascode_gates += c_gates
    for s in (c_strips[0], c_strips[2]):
        tap("n1" if half == "A" else "n1r", s, CASCODE_Y)
    tap("L" if half == "A" else "ret", c_strips[1], CASCODE_Y + 7.5)
    straps_below.append(c_strips[1])
VBN_POLY_LOW, VBN_POLY_HIGH = CASCODE_Y + 7.6, CASCODE_Y + 8.16
box("GatPoly", cascode_gates[0][0], VBN_POLY_LOW, cascode_gates[-1][1] + 1.4, VBN_POLY_HIGH)
vbn_y = (VBN_POLY_LOW + VBN_POLY_HIGH) / 2
vbn_pads = [(cascode_gates[2 * k + 1][1] + cascode_gates[2 * k + 2][0]) / 2 for k in range(len(cascode_gates) // 2 - 1)]
vbn_pads.append(cascode_gates[-1][1] + 0.9)
for pad in vbn_pads:
    box("Cont", pad - 0.23, vbn_y - 0.08, pad - 0.07, vbn_y + 0.08)
    box("Metal1", pad - 0.3, vbn_y - 0.15, pad + 0.3, vbn_y + 0.15)
    box("Via1", pad + 0.0, vbn_y - 0.095, pad + 0.19, vbn_y + 0.095)
    tracks.setdefault("vbn", []).append(pad)

# substrate tie between the pair and the cascodes
box("Activ", pair_left - 0.4, TIE_LOW, pair_right + 0.4, TIE_HIGH)
box("pSD", pair_left - 0.43, TIE_LOW - 0.03, pair_right + 0.43, TIE_HIGH + 0.03)
gaps = [(pair_units[k][1][-1] + pair_units[k + 1][1][0]) / 2 for k in range(len(pair_units) - 1)]
for pad in tie_pads + gaps[1:-1] + [pair_left - 0.2, pair_right + 0.2]:
    box("Metal1", pad - 0.16, TIE_LOW, pad + 0.16, TIE_HIGH)
    box("Cont", pad - 0.08, TIE_LOW + 0.07, pad + 0.08, TIE_HIGH - 0.07)
box("Metal1", pair_left - 0.33, TIE_LOW, pair_left + 0.3, TIE_HIGH)
box("Metal1", pair_right - 0.3, TIE_LOW, pair_right + 0.33, TIE_HIGH)

# output device and return diode, interleaved
M2_X = 36.8
M2_PATTERN = "ABABABAABABABAABABABAABABABA"
strips, gates = device("pmosHV", M2_X, PMOS_Y, w=f"{5 * 2 * len(M2_PATTERN)}u", l="0.45u", ng=2 * len(M2_PATTERN))
for u, role in enumerate(M2_PATTERN):
    drain = strips[2 * u + 1]
    yc = unit_gate(gates[2 * u:2 * u + 2], PMOS_Y)
    # move the gate strap along its pad away from the cascodes' drain straps, which cross the same tracks
    strap_x = clear_of(drain, straps_below)
    if role == "A":
        tap("L", strap_x, yc)
        tap("n2", drain, PMOS_Y + 5.0)
    else:
        box("Metal1", drain - 0.08, yc, drain + 0.08, PMOS_Y)
        tap("ret", strap_x, yc)
for s in strips[0::2]:
    box("Metal1", s - 0.145, PMOS_Y + 5.0, s + 0.145, VDD_LOW + 0.1)

# cascode of the output device, in the same well, with x on a wide plate below it
M2C_X = 4.6
strips, gates = device("pmosHV", M2C_X, PMOS_Y, w="180u", l="0.45u", ng=36)
_, yc = side_gate((M2C_X - 1.7, M2C_X - 0.45), gates, PMOS_Y + 5.1, PMOS_Y + 5.54)
pin("Metal1", "VBP", M2C_X - 1.65, yc - 0.15, M2C_X - 0.5, yc + 0.15)
for s in strips[0::2]:
    tap("n2", s, PMOS_Y + 5.0)
for s in strips[1::2]:
    tap("xc", s, PMOS_Y)
X_RISER = (pair_units[0][1][-1] + pair_units[1][1][0]) / 2
x_plate_right = strips[-1] + 0.1
box("Metal2", M2C_X - 1.85, TRACK_Y["xc"] - 3.75, x_plate_right, TRACK_Y["xc"] + 0.25)
box("Metal3", X_RISER - 0.25, TRACK_Y["x"] - 0.25, X_RISER + 0.25, TRACK_Y["xc"] - 3.5)
stack(X_RISER, TRACK_Y["xc"] - 3.5, "Metal2", "Metal3", 0.5, 0.5)
stack(X_RISER, TRACK_Y["x"], "Metal2", "Metal3", 0.5, 0.5)
tracks["x"].append(X_RISER)
pin("Metal2", "X", M2C_X - 1.85, TRACK_Y["xc"] - 3.75, M2C_X + 0.15, TRACK_Y["xc"] + 0.25)

# power-down pull-ups on L, ret and n2
PULL_X = 85.5
pull_gates = []
for k, (width, net) in enumerate((("2u", "L"), ("2u", "ret"), ("1u", "n2"))):
    x = PULL_X + 1.7 * k
    strips, gates = device("pmosHV", x, PMOS_Y, w=width, l="0.45u", ng=1)
    pull_gates += gates
    box("Metal1", strips[0] - 0.08, PMOS_Y, strips[0] + 0.08, PMOS_Y + 1.0)
    box("Metal1", strips[0] - 0.145, PMOS_Y + 1.0, strips[0] + 0.145, VDD_LOW + 0.1)
    tap(net, strips[1], PMOS_Y + (1.0 if net == "n2" else 0.0))
pull_right = PULL_X + 3.4 + 1.13
box("GatPoly", pull_gates[-1][0], PMOS_Y + 1.0, pull_gates[-1][1], PMOS_Y + 2.3)
box("pSD", PULL_X - 0.18, PMOS_Y - 0.4, pull_right + 0.18, PMOS_Y + 2.4)
en_x, en_y = side_gate((pull_right + 0.6, pull_right + 1.8), pull_gates, PMOS_Y + 2.1, PMOS_Y + 2.54)

# well, tie and thick oxide of the pmos row
WELL_LEFT, WELL_RIGHT = M2C_X - 2.1, pull_right + 2.5
box("NWell", WELL_LEFT, PMOS_Y - 0.7, WELL_RIGHT, VDD_HIGH + 0.7)
box("ThickGateOx", WELL_LEFT, PMOS_Y - 1.0, WELL_RIGHT, VDD_HIGH + 0.7)
tie(WELL_LEFT + 0.7, VDD_LOW, WELL_RIGHT - 0.7, VDD_HIGH, p_type=False)
box("Metal2", WELL_LEFT + 0.7, VDD_LOW - 0.2, WELL_RIGHT - 0.7, VDD_HIGH + 1.2)
vias("Via1", WELL_LEFT + 0.9, VDD_LOW + 0.2, WELL_RIGHT - 0.9, VDD_HIGH - 0.2)
pin("Metal1", "VDD", WELL_LEFT + 1.0, VDD_LOW, WELL_LEFT + 2.0, VDD_HIGH)

# degeneration halves side by side between dummies, turned upright at the left of the pair
R2_X, R2_Y, R2_PITCH = 22.6, -1.0, 2.4
R2_WIDTH = 16.0
heads = []
for k in range(4):
    x = R2_X + R2_PITCH * k
    device("rppd", x, R2_Y, rotation=1, w=f"{R2_WIDTH:g}u", l="0.5u", b=0)
    heads.append((x - 0.78, x + 0.28))
r2_low, r2_high = R2_Y + 0.02, R2_Y + R2_WIDTH - 0.02
(d1_left, d1_right), (a_left, a_right), (b_left, b_right), (d2_left, d2_right) = heads
for left, right in ((d1_left, d1_right), (d2_left, d2_right)):
    box("Metal1", left - 0.15, r2_high - 0.3, right + 0.15, r2_high)
box("Metal1", a_right - 0.15, r2_low, b_left + 0.15, r2_low + 0.3)
for x, track in ((a_left, "s1"), (b_right, "s1r")):
    stack(x, TRACK_Y[track], "Metal1", "Metal2")
    tracks[track].append(x)
riser("t", (a_right + b_left) / 2, r2_low + 0.75)
box("Metal1", (a_right + b_left) / 2 - 0.25, r2_low, (a_right + b_left) / 2 + 0.25, r2_low + 1.0)
# the dummies go to the tie between the pair and the cascodes
box("Metal1", d2_right - 0.15, TIE_LOW, pair_left, TIE_HIGH)
stack(d1_left, r2_high - 0.5, "Metal1", "Metal2")
stack(d2_right, r2_high - 0.5, "Metal1", "Metal2")
hbus("Metal2", d1_left - 0.145, d2_right + 0.145, r2_high - 0.5, 0.29)

# load resistor between dummies at the right of the tracks
RL_X, RL_Y = 99.0, 17.0
for x in (RL_X - 5.0, RL_X, RL_X + 5.0):
    device("rppd", x, RL_Y, w="4u", l=f"{RL_LENGTH:g}u", b=0)
rl_top = RL_Y + RL_LENGTH + 0.38
for x in (RL_X - 5.0, RL_X + 5.0):
    box("Metal1", x + 0.02, RL_Y - 0.43, x + 3.98, RL_Y + RL_LENGTH + 0.43)
strap(RL_X + 3.2, rl_top, TRACK_Y["L"], "Metal2")
tracks["L"].append(RL_X + 3.2)
riser("ret", RL_X + 0.8, RL_Y - 0.28)

# tail
MT_X = 2.0
strips, gates = device("nmos", MT_X, TAIL_Y, w="640u", l="0.9u", ng=64)
mt_right = strips[-1] + 0.15
vbt_x, vbt_y = side_gate((MT_X - 1.5, MT_X - 0.35), gates, TAIL_Y - 0.66, TAIL_Y - 0.1)
for s in strips[1::2]:
    tap("t", s, TAIL_Y + 10.0)
for s in strips[0::2]:
    tap("ts", s, TAIL_Y)
top_plate_stack(vbt_x, vbt_y)

# enable switch beside the tail
MEN_X = mt_right + 2.7
strips, gates = device("nmosHV", MEN_X, TAIL_Y, w="480u", l="0.45u", ng=48)
men_right = strips[-1] + 0.15
en2_x, en2_y = side_gate((MEN_X - 1.5, MEN_X - 0.35), gates, TAIL_Y - 0.66, TAIL_Y - 0.1)
for s in strips[1::2]:
    tap("ts", s, TAIL_Y)
for s in strips[0::2]:
    box("Metal1", s - 0.08, TAIL_Y + 10.0, s + 0.08, TAIL_Y + 11.2)
box("ThickGateOx", MEN_X - 1.7, TAIL_Y - 0.95, men_right + 0.52, TAIL_Y + 10.6)
tie(MEN_X - 0.5, TAIL_Y + 11.0, men_right + 0.9, TAIL_Y + 11.8)
box("Metal1", men_right + 0.3, VSS_LOW, men_right + 0.9, TAIL_Y + 11.8)

# enable line from the pull-ups down to the switch
stack(en_x, en_y, "Metal1", "Metal3", 0.5, 0.5)
box("Metal3", en_x - 0.25, en2_y - 0.25, en_x + 0.25, en_y + 0.25)
box("Metal3", en2_x - 0.25, en2_y - 0.25, en_x + 0.25, en2_y + 0.25)
stack(en2_x, en2_y, "Metal1", "Metal3", 0.5, 0.5)
pin("Metal3", "EN_H", en_x - 0.25, 0.0, en_x + 0.25, 1.0)

# substrate tie along the bottom, and vss up the sides of the pair and the resistors
CORE_RIGHT = men_right + 0.9
tie(0.0, VSS_LOW, CORE_RIGHT, VSS_HIGH)
pin("Metal1", "VSS", 0.0, VSS_LOW, 1.0, VSS_HIGH)
box("Metal1", pair_right + 0.3, TAIL_Y + 11.0, pair_right + 0.9, TIE_HIGH)
box("Metal1", pair_right + 0.2, TIE_LOW, pair_right + 0.9, TIE_HIGH)
VSS_SPINE = RL_X + 9.5
box("Metal1", VSS_SPINE - 0.4, TAIL_Y + 11.0, VSS_SPINE + 0.4, RL_Y + RL_LENGTH + 0.43)
box("Metal1", RL_X + 8.98, RL_Y - 0.43, VSS_SPINE, RL_Y + RL_LENGTH + 0.43)
box("Metal1", RL_X - 4.98, RL_Y - 1.4, VSS_SPINE, RL_Y - 0.9)
box("Metal1", RL_X - 4.98, RL_Y - 1.4, RL_X - 4.0, RL_Y)

# lead capacitor on the tail node, over the tail's left end and the degeneration
CLEAD_X, CLEAD_Y = 1.5, -14.0
device("cmim", CLEAD_X, CLEAD_Y, w=f"{CLEAD_SIDE:g}u", l=f"{CLEAD_SIDE:g}u")
t_stack_x = CLEAD_X + CLEAD_SIDE + 2.4
top_plate_stack(t_stack_x, TRACK_Y["t"], "Metal2")
tracks["t"].append(t_stack_x)
box("TopMetal1", CLEAD_X + CLEAD_SIDE - 2.0, TRACK_Y["t"] - 0.82, t_stack_x + 0.82, TRACK_Y["t"] + 0.82)
box("Metal5", CLEAD_X + 4.0, VSS_LOW, CLEAD_X + 8.0, CLEAD_Y)
stack(CLEAD_X + 6.0, (VSS_LOW + VSS_HIGH) / 2, "Metal1", "Metal5", 4.0, 0.8)

# trim units and the neutralising capacitor on L, above the load resistor
C_X, C_Y = 95.6, 25.0
C_PITCH = C_UNIT_SIDE + 0.6
for i in range(2):
    for j in range(2):
        device("cmim", C_X + C_PITCH * i, C_Y + C_PITCH * j, w=f"{C_UNIT_SIDE:g}u", l=f"{C_UNIT_SIDE:g}u")
c_right = C_X + C_PITCH + C_UNIT_SIDE
box("Metal5", C_X - 0.6, C_Y - 0.6, c_right + 0.6, C_Y + C_PITCH + C_UNIT_SIDE + 0.6)
box("TopMetal1", C_X + 0.49, C_Y + 0.49, c_right - 0.49, C_Y + C_PITCH + C_UNIT_SIDE - 0.49)
CN_X = c_right + 2.0
device("cmim", CN_X, C_Y, w=f"{CN_SIDE:g}u", l=f"{CN_SIDE:g}u")
box("TopMetal1", c_right - 2.0, C_Y + 0.49, CN_X + 2.0, C_Y + CN_SIDE - 0.49)
# take L up through the trim unit above the stack, since TopMetal1 beside a MIM must keep 0.6 um
l_stack_x = c_right - 1.0
top_plate_stack(l_stack_x, TRACK_Y["L"], "Metal2")
tracks["L"].append(l_stack_x)
box("TopMetal1", l_stack_x - 0.82, TRACK_Y["L"], l_stack_x + 0.82, C_Y + 2.0)
c_vss_y = TRACK_Y["L"] + 0.9
box("Metal5", C_X - 0.6, c_vss_y, C_X + 0.6, C_Y)
stack(C_X, c_vss_y, "Metal1", "Metal5", 1.2, 0.8)
box("Metal1", C_X - 0.3, RL_Y + RL_LENGTH, C_X + 0.3, c_vss_y)

# tail decoupling, two units
CT_Y = VSS_LOW - 61.2
for x in (0.0, 62.0):
    device("cmim", x, CT_Y, w="60u", l="60u")
box("Metal5", 60.0, CT_Y, 62.0, CT_Y + 60.0)
box("TopMetal1", 0.49, CT_Y + 57.0, 62.0 + 59.51, CT_Y + 59.51)
box("TopMetal1", vbt_x - 0.82, CT_Y + 57.0, vbt_x + 0.82, vbt_y)
pin("TopMetal1", "VBT", vbt_x - 0.82, CT_Y + 57.5, vbt_x + 0.82, CT_Y + 58.5)
for x in (14.0, 26.0, 38.0, 50.0, 70.0, 88.0, 106.0):
    box("Metal5", x, CT_Y + 60.6, x + 4.0, VSS_HIGH)
    stack(x + 2.0, (VSS_LOW + VSS_HIGH) / 2, "Metal1", "Metal5", 4.0, 0.8)

# vbt from the neutralising capacitor down the right edge to the decoupling units
VBT_EDGE = men_right - 1.2
box("Metal5", CN_X + CN_SIDE, C_Y + 1.0, VBT_EDGE + 1.0, C_Y + 3.0)
box("Metal5", VBT_EDGE - 1.0, CT_Y + 57.3, VBT_EDGE + 1.0, C_Y + 3.0)
box("TopVia1", VBT_EDGE - 0.21, CT_Y + 57.79, VBT_EDGE + 0.21, CT_Y + 58.21)
box("TopMetal1", 62.0 + 57.0, CT_Y + 57.0, VBT_EDGE + 0.82, CT_Y + 59.51)

# buses
for name, xs in tracks.items():
    hbus("Metal2", min(xs) - 0.3, max(xs) + 0.3, TRACK_Y[name], TRACK_WIDTH.get(name, 0.5))
hbus("Metal2", 0.0, min(tracks["reff"]), TRACK_Y["reff"])
pin("Metal2", "REFF", 0.0, TRACK_Y["reff"] - 0.25, 1.0, TRACK_Y["reff"] + 0.25)
vbn_end = max(tracks["vbn"]) + 0.3
pin("Metal2", "VBN", vbn_end - 1.0, TRACK_Y["vbn"] - 0.25, vbn_end, TRACK_Y["vbn"] + 0.25)

layout.write(output)

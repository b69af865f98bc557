import pya

LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PINS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("odenic_inbias")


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


def contacts(x1, x2, y):
    n = int((x2 - x1 - 0.16) / 0.36) + 1
    start = (x1 + x2) / 2 - (n - 1) * 0.18
    for i in range(n):
        cx = start + i * 0.36
        box("Cont", cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)


def vias(layer, x1, y1, x2, y2, pitch_x=0.41):
    nx = max(1, int((x2 - x1 - 0.19) / pitch_x) + 1)
    ny = max(1, int((y2 - y1 - 0.19) / 0.41) + 1)
    for i in range(nx):
        for j in range(ny):
            cx = (x1 + x2) / 2 + (i - (nx - 1) / 2) * pitch_x
            cy = (y1 + y2) / 2 + (j - (ny - 1) / 2) * 0.41
            box(layer, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


def stack(x, y, bottom, upper, width=0.29, height=0.29):
    first, last = METALS.index(bottom), METALS.index(upper)
    for level in range(first, last + 1):
        box(METALS[level], x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    for level in range(first, last):
        vias(VIAS[level], x - width / 2 + 0.05, y - height / 2 + 0.05, x + width / 2 - 0.05, y + height / 2 - 0.05)


def top_plate_stack(x, y, bottom="Metal1"):
    stack(x, y, bottom, "Metal5", 0.6, 0.6)
    box("Metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box("TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)


# floorplan
WIDTH = 35.7
RAIL_LOW, RAIL_HIGH = 0.0, 1.0
CREF_X, CREF_Y, CREF_SIDE = 1.6, 2.6, 30.0
RS_X, RS_Y, RS_WIDTH = WIDTH - 1.5, 36.5, 24.0
X_MIDDLE = RS_Y + RS_WIDTH / 2
# Put REFF 24.7 um below the middle of X, as on the core's left edge, so that both wires run straight.
REFF_Y = X_MIDDLE - 24.7

# series resistor, upright, with PAD on its left head and X on its right head
device("rppd", RS_X, RS_Y, rotation=1, w=f"{RS_WIDTH:g}u", l="0.65u", b=0)
strap_low, strap_high = RS_Y + 0.02, RS_Y + RS_WIDTH - 0.02
pad_left, pad_right = RS_X - 3.6, RS_X - 0.78
# Space the via columns 0.29 um apart, because an array of more than three rows and columns needs it one way.
box("Metal1", pad_left, strap_low, pad_right, strap_high)
vias("Via1", pad_left + 0.05, strap_low + 0.05, pad_right - 0.05, strap_high - 0.05, pitch_x=0.48)
box("Metal2", pad_left, strap_low, pad_right, strap_high)
vias("Via2", pad_left + 0.05, strap_low + 0.05, pad_right - 0.05, strap_high - 0.05, pitch_x=0.48)
box("Metal3", 0.0, strap_low, pad_right, strap_high)
# Lay Metal4 and Metal5 over the pad's plate, joined at the strap and at the pin, to halve its resistance.
for layer in ("Metal4", "Metal5"):
    box(layer, 0.0, strap_low, pad_right, strap_high)
for via in ("Via3", "Via4"):
    vias(via, pad_left + 0.05, strap_low + 0.05, pad_right - 0.05, strap_high - 0.05, pitch_x=0.48)
    vias(via, 0.05, strap_low + 0.05, 2.8, strap_high - 0.05, pitch_x=0.48)
pin("Metal3", "PAD", 0.0, strap_low, 1.0, strap_high)
x_left, x_right = RS_X + 0.13, WIDTH - 0.2
box("Metal1", x_left, strap_low, x_right, strap_high)
vias("Via1", x_left + 0.05, strap_low + 0.05, x_right - 0.05, strap_high - 0.05)
box("Metal2", x_left, strap_low, WIDTH, strap_high)
pin("Metal2", "X", WIDTH - 1.0, strap_low, WIDTH, strap_high)

# filter resistor under the capacitor's left edge, REF at its lower head
RREF_X, RREF_Y = 2.0, REFF_Y - 4.28
device("rppd", RREF_X, RREF_Y, w="1u", l="4u", b=0)
box("Metal1", 0.0, RREF_Y - 0.53, RREF_X + 0.98, RREF_Y - 0.13)
pin("Metal1", "REF", 0.0, RREF_Y - 0.53, 1.0, RREF_Y - 0.13)
vias("Via1", RREF_X + 0.07, REFF_Y - 0.15, RREF_X + 0.93, REFF_Y + 0.15)
box("Metal2", RREF_X + 0.02, REFF_Y - 0.25, WIDTH, REFF_Y + 0.25)
pin("Metal2", "REFF", WIDTH - 1.0, REFF_Y - 0.25, WIDTH, REFF_Y + 0.25)

# filter capacitor, top plate to REFF at the right
device("cmim", CREF_X, CREF_Y, w=f"{CREF_SIDE:g}u", l=f"{CREF_SIDE:g}u")
reff_stack_x = CREF_X + CREF_SIDE + 2.4
top_plate_stack(reff_stack_x, REFF_Y, "Metal2")
box("TopMetal1", CREF_X + CREF_SIDE - 2.0, REFF_Y - 0.82, reff_stack_x + 0.82, REFF_Y + 0.82)

# substrate tie and vss rail along the bottom
box("Activ", 0.3, RAIL_LOW + 0.2, WIDTH - 0.3, RAIL_HIGH - 0.2)
box("pSD", 0.27, RAIL_LOW + 0.17, WIDTH - 0.27, RAIL_HIGH - 0.17)
contacts(0.37, WIDTH - 0.37, (RAIL_LOW + RAIL_HIGH) / 2)
pin("Metal1", "VSS", 0.0, RAIL_LOW, WIDTH, RAIL_HIGH)
for x in (4.0, 12.0, 20.0, 28.0):
    box("Metal5", x, RAIL_LOW + 0.1, x + 4.0, CREF_Y)
    stack(x + 2.0, (RAIL_LOW + RAIL_HIGH) / 2, "Metal1", "Metal5", 4.0, 0.8)

layout.write(output)

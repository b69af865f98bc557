import os

import pya

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
}
PINS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
options = pya.LoadLayoutOptions()
options.cell_conflict_resolution = pya.LoadLayoutOptions.CellConflictResolution.RenameCell
for leaf in ("odenic_core", "odenic_bias", "odenic_inbias", "odenic_pd"):
    layout.read(os.path.join(leaves, f"{leaf}.gds"), options)
top = layout.create_cell("odenic")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))


def pin(layer, name, x1, y1, x2, y2):
    box(layer, x1, y1, x2, y2)
    top.shapes(layout.layer(*PINS[layer])).insert(pya.DBox(x1, y1, x2, y2))
    top.shapes(layout.layer(*TEXTS[layer])).insert(pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def vias(layer, x1, y1, x2, y2):
    nx = max(1, int((x2 - x1 - 0.19) / 0.48) + 1)
    ny = max(1, int((y2 - y1 - 0.19) / 0.41) + 1)
    for i in range(nx):
        for j in range(ny):
            cx = (x1 + x2) / 2 + (i - (nx - 1) / 2) * 0.48
            cy = (y1 + y2) / 2 + (j - (ny - 1) / 2) * 0.41
            box(layer, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)


def stack(x, y, bottom, upper, width=0.5, height=0.5):
    first, last = METALS.index(bottom), METALS.index(upper)
    for level in range(first, last + 1):
        box(METALS[level], x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    for level in range(first, last):
        vias(VIAS[level], x - width / 2 + 0.05, y - height / 2 + 0.05, x + width / 2 - 0.05, y + height / 2 - 0.05)


def place(name, x, y, mirror=False):
    cell = layout.cell(name)
    trans = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, pya.DVector(x, y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    ports = {}
    for layer, texts in TEXTS.items():
        for shape in cell.shapes(layout.layer(*texts)).each():
            if shape.is_text():
                point = trans * shape.dtext.trans.disp.to_p()
                ports.setdefault(shape.text_string, []).append((layer, point.x, point.y))
    return cell.dbbox().transformed(trans), ports


def port(ports, name, layer):
    found = [(x, y) for metal, x, y in ports[name] if metal == layer]
    if len(found) != 1:
        raise ValueError(f"{name} on {layer}: {len(found)} labels")
    return found[0]


# floorplan
CHANNEL = 3.0
core, core_ports = place("odenic_core", 0.0, 0.0)
bias_y = core.top + CHANNEL
bias, bias_ports = place("odenic_bias", 0.0, bias_y)
inbias_cell = layout.cell("odenic_inbias").dbbox()
LEFT_COLUMN = -10.0
x_core = port(core_ports, "X", "Metal2")
inbias_x_pin = [shape.dtext.y for shape in layout.cell("odenic_inbias").shapes(layout.layer(*TEXTS["Metal2"])).each()
                if shape.is_text() and shape.text_string == "X"]
inbias, inbias_ports = place("odenic_inbias", LEFT_COLUMN - inbias_cell.width(), x_core[1] - inbias_x_pin[0])
pd_cell = layout.cell("odenic_pd").dbbox()
pd, pd_ports = place("odenic_pd", LEFT_COLUMN - pd_cell.width(), bias_y + pd_cell.height(), mirror=True)
left = inbias.left
jog_y = core.top + 1.0

# x, short and wide from the series resistor to the core
box("Metal2", LEFT_COLUMN - 0.5, x_core[1] - 0.5, x_core[0], x_core[1] + 0.5)

# reff to the core, and up the channel to the bias
reff_inbias = port(inbias_ports, "REFF", "Metal2")
reff_core = port(core_ports, "REFF", "Metal2")
box("Metal2", LEFT_COLUMN - 0.5, reff_inbias[1] - 0.25, reff_core[0], reff_core[1] + 0.25)
REFF_X = -1.6
reff_bias = port(bias_ports, "REFF", "Metal2")
stack(REFF_X, reff_core[1], "Metal2", "Metal4")
box("Metal4", REFF_X - 0.25, reff_core[1], REFF_X + 0.25, reff_bias[1])
stack(REFF_X, reff_bias[1], "Metal2", "Metal4")
box("Metal2", REFF_X, reff_bias[1] - 0.25, reff_bias[0], reff_bias[1] + 0.25)

# vss spine from the substrate ties at the bottom to the bias's rail at the top
SPINE_X = -4.5
vss_inbias = port(inbias_ports, "VSS", "Metal1")
vss_core = port(core_ports, "VSS", "Metal1")
vss_bias = port(bias_ports, "VSS", "Metal2")
vss_pd = port(pd_ports, "VSS", "Metal1")
box("Metal1", LEFT_COLUMN - 0.5, vss_inbias[1] - 0.5, SPINE_X + 1.0, vss_inbias[1] + 0.5)
box("Metal1", SPINE_X - 1.0, vss_inbias[1] - 0.5, SPINE_X + 1.0, vss_core[1] + 0.4)
box("Metal1", SPINE_X - 1.0, vss_core[1] - 0.4, vss_core[0], vss_core[1] + 0.4)
box("Metal5", SPINE_X - 1.0, vss_inbias[1] - 0.5, SPINE_X + 1.0, vss_bias[1] + 1.25)
stack(SPINE_X, vss_inbias[1], "Metal1", "Metal5", 2.0, 0.8)
box("Metal1", LEFT_COLUMN - 0.5, vss_pd[1] - 0.5, SPINE_X + 1.0, vss_pd[1] + 0.5)
stack(SPINE_X, vss_pd[1], "Metal1", "Metal5", 2.0, 0.8)
stack(SPINE_X, vss_bias[1], "Metal2", "Metal5", 2.0, 2.0)
box("Metal2", SPINE_X, vss_bias[1] - 1.25, vss_bias[0], vss_bias[1] + 1.25)

# vdd from the bias's rail to the core's bus and the power-down cell
vdd_bias = port(bias_ports, "VDD", "Metal2")
vdd_pd = port(pd_ports, "VDD", "Metal1")
for x in (10.0, 30.0, 50.0, 70.0):
    box("Metal2", x, core.top - 1.0, x + 4.0, bias_y + 1.0)
box("Metal1", left, vdd_pd[1] - 0.7, -0.5, vdd_pd[1] + 0.7)
stack(-0.5, vdd_pd[1], "Metal1", "Metal2", 0.6, 1.4)
box("Metal2", -0.5, vdd_pd[1] - 0.7, 1.0, vdd_pd[1] + 0.7)

# enable and hold lines between the power-down cell and the bias
for k, name in enumerate(("EN_H", "VBP", "VBT", "ENB_H")):
    column = LEFT_COLUMN + 0.8 + 0.8 * k
    start = port(pd_ports, name, "Metal2")
    end = port(bias_ports, name, "Metal2")
    box("Metal2", LEFT_COLUMN - 0.5, start[1] - 0.15, column + 0.25, start[1] + 0.15)
    stack(column, start[1], "Metal2", "Metal3", 0.5, 0.3)
    box("Metal3", column - 0.25, start[1], column + 0.25, end[1])
    stack(column, end[1], "Metal2", "Metal3", 0.5, 0.3)
    box("Metal2", column, end[1] - 0.15, end[0], end[1] + 0.15)

# bias lines down into the core
for name, layer in (("VBP", "Metal1"), ("VBN", "Metal2"), ("EN_H", "Metal3")):
    upper = port(bias_ports, name, "Metal3")
    lower = port(core_ports, name, layer)
    box("Metal3", upper[0] - 0.25, jog_y - 0.25, upper[0] + 0.25, bias_y + 1.0)
    box("Metal3", min(upper[0], lower[0]) - 0.25, jog_y - 0.25, max(upper[0], lower[0]) + 0.25, jog_y + 0.25)
    box("Metal3", lower[0] - 0.25, lower[1] - 0.15, lower[0] + 0.25, jog_y + 0.25)
    if layer != "Metal3":
        stack(lower[0], lower[1], layer, "Metal3", 0.6, 0.29)
vbt_bias = port(bias_ports, "VBT", "Metal3")
box("Metal3", vbt_bias[0] - 0.25, jog_y, vbt_bias[0] + 0.25, bias_y + 1.0)
stack(vbt_bias[0], jog_y, "Metal3", "Metal5", 1.0, 1.0)
# the core's vbt strip on Metal5 runs along its right edge up to y = 28 um
box("Metal5", vbt_bias[0] - 0.5, 27.0, vbt_bias[0] + 0.5, jog_y + 0.5)

# ports
pad = port(inbias_ports, "PAD", "Metal3")
pin("Metal3", "PAD", left, pad[1] - 11.9, left + 1.0, pad[1] + 11.9)
ref = port(inbias_ports, "REF", "Metal1")
pin("Metal1", "REF", left, ref[1] - 0.2, left + 1.0, ref[1] + 0.2)
en = port(pd_ports, "EN", "Metal2")
box("Metal2", left, en[1] - 0.15, en[0], en[1] + 0.15)
pin("Metal2", "EN", left, en[1] - 0.15, left + 1.0, en[1] + 0.15)
pin("Metal1", "VDD", left, vdd_pd[1] - 0.7, left + 1.0, vdd_pd[1] + 0.7)
pin("Metal1", "VSS", left, vss_inbias[1] - 0.5, left + 1.0, vss_inbias[1] + 0.5)

layout.write(output)

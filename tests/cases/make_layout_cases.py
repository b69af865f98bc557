import sys
from pathlib import Path

import klayout.db as db

CASES = Path(__file__).resolve().parent
DBU = 0.001

ACTIVE = (1, 0)
CONTACT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
INDUCTOR = (27, 0)
NWELL = (31, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOP_METAL2 = (134, 0)


def substrate_tie(x1, y1, x2, y2, contact=True):
    shapes = [(ACTIVE, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]
    if contact:
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        shapes += [(CONTACT, (x - 0.08, y - 0.08, x + 0.08, y + 0.08)),
                   (METAL1, (x - 0.2, y - 0.2, x + 0.2, y + 0.2))]
    return shapes


def ring_tie(hole):
    # The N+ square sits in the middle of a ring tie, so its farthest point is its
    # center, half the hole's side away from the ring, and no vertex of it.
    outer = hole + 2
    bars = [(0, 0, outer, 1), (0, hole + 1, outer, outer), (0, 1, 1, hole + 1),
            (hole + 1, 1, outer, hole + 1)]
    shapes = [(layer, bar) for bar in bars for layer in (ACTIVE, PSD)]
    middle = outer / 2
    shapes += [(CONTACT, (middle - 0.08, 0.42, middle + 0.08, 0.58)),
               (METAL1, (middle - 0.2, 0.3, middle + 0.2, 0.7))]
    return shapes + [(ACTIVE, (3, 3, hole - 1, hole - 1))]


def pair_of_lines(layer, wide, narrow, space, run):
    return [(layer, (0, 0, wide, run)), (layer, (wide + space, 0, wide + space + narrow, run))]


def latchup_cases():
    return {
        "lu_pass": ring_tie(40.0),
        "lu_fail": ring_tie(40.04),
        # nearest edge 2 um from the tie, far corner 21.95 um
        "lu_every_part": substrate_tie(0, 0, 1, 1) + [(ACTIVE, (3, 0, 20, 12))],
        # the P+ Activ beside the far end has no contact
        "lu_uncontacted": substrate_tie(0, 0, 1, 1) + [(ACTIVE, (3, 0, 24, 1))]
                          + substrate_tie(25, 0, 26, 1, contact=False),
        "lu_no_tie": [(ACTIVE, (0, 0, 2, 1))],
        "lu_nwell_only": [(NWELL, (0, 0, 10, 10)), (ACTIVE, (2, 2, 3, 3))],
    }


def metal1_cases():
    return {
        "m1_pass": pair_of_lines(METAL1, 0.35, 0.16, 0.22, 2),
        "m1_fail": pair_of_lines(METAL1, 0.35, 0.16, 0.21, 2),
        # 0.21 um over 0.8 um on one side, 0.3 um over 2 um on the other
        "m1_short_run": [(METAL1, (0, 0, 0.35, 2)), (METAL1, (0.56, 0, 0.72, 0.8)),
                         (METAL1, (-0.46, 0, -0.3, 2))],
        "m1_width_limit": pair_of_lines(METAL1, 0.3, 0.16, 0.21, 2),
        "m1_merged_fail": [(METAL1, (0, 0, 0.2, 2)), (METAL1, (0.2, 0, 0.35, 2)),
                           (METAL1, (0.56, 0, 0.72, 2))],
        "m1_notch_fail": [(METAL1, (0, 0, 0.35, 3)), (METAL1, (0.56, 0, 0.91, 3)),
                          (METAL1, (0, 0, 0.91, 0.5))],
    }


def upper_metal_cases():
    return {
        "m2_pass": pair_of_lines(METAL2, 0.4, 0.2, 0.24, 2),
        "m2_fail": pair_of_lines(METAL2, 0.4, 0.2, 0.23, 2),
        "m4_fail": pair_of_lines(METAL4, 0.4, 0.2, 0.23, 2),
        "wide10_pass": pair_of_lines(METAL1, 10.5, 0.5, 0.6, 12),
        "wide10_fail": pair_of_lines(METAL5, 10.5, 0.5, 0.59, 12),
        "tm2_pass": pair_of_lines(TOP_METAL2, 5.5, 2, 5.0, 52),
        "tm2_fail": pair_of_lines(TOP_METAL2, 5.5, 2, 4.99, 52),
        "tm2_inductor": pair_of_lines(TOP_METAL2, 5.5, 2, 4.99, 52)
                        + [(INDUCTOR, (-5, -5, 20, 60))],
    }


def units(layout, value):
    return round(value / layout.dbu)


def add_shapes(layout, cell, shapes):
    for layer, (x1, y1, x2, y2) in shapes:
        box = db.Box(*(units(layout, value) for value in (x1, y1, x2, y2)))
        cell.shapes(layout.layer(*layer)).insert(box)


def write(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    # Write zero dates in the library and cell headers, so that a rerun gives the same bytes.
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def write_flat(folder, name, shapes):
    layout = new_layout()
    add_shapes(layout, layout.create_cell(name), shapes)
    write(layout, folder / f"{name}.gds")


def write_instances(folder):
    layout = new_layout()
    top = layout.create_cell("m1_instance_fail")
    line = layout.create_cell("wide_line")
    add_shapes(layout, line, [(METAL1, (0, 0, 0.35, 2))])
    for x in (0, 0.56):
        top.insert(db.CellInstArray(line.cell_index(), db.Trans(units(layout, x), 0)))
    write(layout, folder / "m1_instance_fail.gds")


def write_structure_cases(folder):
    layout = new_layout()
    for name in ("first_top", "second_top"):
        add_shapes(layout, layout.create_cell(name), [(METAL1, (0, 0, 0.35, 2))])
    write(layout, folder / "two_tops.gds")
    write(new_layout(), folder / "no_cells.gds")


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else CASES
    folder.mkdir(parents=True, exist_ok=True)
    for cases in (latchup_cases(), metal1_cases(), upper_metal_cases()):
        for name, shapes in cases.items():
            write_flat(folder, name, shapes)
    write_instances(folder)
    write_structure_cases(folder)


if __name__ == "__main__":
    main()

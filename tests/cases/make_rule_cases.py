#!/usr/bin/env python3
"""Layouts for the kit rule tests (drawn at test time, never committed)"""

import random
import sys
from pathlib import Path

import klayout.db as db

TOP = "case"
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
    "Unused": (63, 0),
}


class Drawing:
    """One flat top cell on a 1 nm grid, drawn in um."""

    def __init__(self, top=TOP):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(top)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))
        return self

    def polygon(self, layer, points):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))
        return self

    def nplus(self, left, bottom, right, top):
        return self.box("Activ", left, bottom, right, top)

    def tie(self, left, bottom, right, top, contact=True):
        """P+ active with a 0.16 um contact at its centre."""
        self.box("Activ", left, bottom, right, top).box("pSD", left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
        if contact:
            x, y = (left + right) / 2, (bottom + top) / 2
            self.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        return self

    def write(self, path):
        self.layout.write(str(path))


# Latch-up cases

def tie_along(distance):
    """N+ whose far end lies distance from the side of a tie."""
    return Drawing().tie(-1, 0, 0, 1).nplus(distance - 2, 0, distance, 1)


def tie_diagonal(distance):
    """N+ whose far corner lies distance from the corner of a tie, along a 3-4-5 diagonal."""
    x, y = 0.6 * distance, 0.8 * distance
    return Drawing().tie(-1, -1, 0, 0).nplus(x - 1, y - 1, x, y)


def two_areas(far_first):
    """N+ areas 16 um and 12 um from one tie, the far one on the left or the right."""
    drawing = Drawing().tie(-0.5, 0, 0.5, 1)
    far, near = (-0.5 - 16, -0.5 - 14), (0.5 + 10, 0.5 + 12)
    if not far_first:
        far, near = (-near[1], -near[0]), (-far[1], -far[0])
    drawing.nplus(far[0], 0, far[1], 1)
    drawing.nplus(near[0], 0, near[1], 1)
    return drawing


def long_area():
    """One N+ area running 30 um from a tie, so its far third is out of reach."""
    return Drawing().tie(-1, 0, 0, 1).nplus(0.5, 0, 30, 1)


def guard_ring():
    """N+ at the middle of a contacted P+ ring with a 44 um hole, so 22 um from it."""
    drawing = Drawing().tie(-1, -1, 45, 0).tie(-1, 44, 45, 45)
    drawing.box("Activ", -1, 0, 0, 44).box("Activ", 44, 0, 45, 44)
    drawing.box("pSD", -1.2, -1.2, 0.2, 45.2).box("pSD", 43.8, -1.2, 45.2, 45.2)
    return drawing.nplus(21, 21, 23, 23)


def placed():
    """N+ in a rotated child cell whose far end lies 20.1 um from a tie in the top cell."""
    drawing = Drawing().tie(-1, 0, 0, 1)
    child = drawing.layout.create_cell("child")
    child.shapes(drawing.layout.layer(*LAYERS["Activ"])).insert(db.DBox(-2, -1, 0, 0))
    rotated = db.DCellInstArray(child.cell_index(), db.DCplxTrans(1, 180, False, 18.1, 0))
    drawing.cell.insert(rotated)
    return drawing


def bare_tie():
    """An uncontacted P+ area 5 um from N+ and a contacted tie 25 um from it."""
    return Drawing().tie(-6, 0, -5, 1, contact=False).tie(24, 0, 25, 1).nplus(-1, 0, 0, 1)


def well_only():
    """N+ inside an N-well only, with some Metal1."""
    return Drawing().box("NWell", -5, -5, 40, 5).nplus(30, 0, 31, 1).box("Metal1", 0, 0, 2, 0.2)


def no_psd():
    drawing = Drawing().nplus(0, 0, 1, 1).box("Activ", 3, 0, 4, 1)
    return drawing.box("Cont", 3.42, 0.42, 3.58, 0.58)


def no_contact():
    return Drawing().tie(3, 0, 4, 1, contact=False).nplus(0, 0, 1, 1)


# Metal spacing cases

def beside(layer, width, space, run, length=None, wide_on_top=False):
    """A line of width with a 0.2 um neighbour space away, facing it over run."""
    length = length or run + 4
    drawing = Drawing()
    drawing.box(layer, 0, 0, length, width)
    start = (length - run) / 2
    drawing.box(layer, start, width + space, start + run, width + space + 0.2)
    return drawing


def two_gaps(small_below):
    """A 0.5 um Metal1 line with neighbours 0.200 um and 0.215 um away, in either order."""
    below, above = (0.2, 0.215) if small_below else (0.215, 0.2)
    drawing = Drawing().box("Metal1", 0, 0, 5, 0.5)
    drawing.box("Metal1", 1, -below - 0.2, 4, -below)
    drawing.box("Metal1", 1, 0.5 + above, 4, 0.5 + above + 0.2)
    return drawing


def two_wide(space):
    """Two 0.5 um Metal1 lines side by side."""
    return Drawing().box("Metal1", 0, 0, 5, 0.5).box("Metal1", 0, 0.5 + space, 5, 1.0 + space)


def notch(space):
    """A U of Metal1 with 0.5 um arms 3 um long around a notch."""
    gap = 0.5 + space
    points = [(0, 0), (gap + 0.5, 0), (gap + 0.5, 4), (gap, 4), (gap, 1), (0.5, 1), (0.5, 4), (0, 4)]
    return Drawing().polygon("Metal1", points)


def line_end(space):
    """A Metal1 line ending space away from the side of a wide line."""
    return Drawing().box("Metal1", 0, 0, 5, 0.5).box("Metal1", 2, 0.5 + space, 2.16, 4)


def inductor(space):
    """A wide TopMetal2 line under IND next to another line."""
    drawing = beside("TopMetal2", 5.5, space, 55)
    return drawing.box("IND", -1, -1, 60, 6)


# Inputs that must fail

def two_tops():
    drawing = Drawing()
    drawing.layout.create_cell("other").shapes(drawing.layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    return drawing.nplus(0, 0, 1, 1).tie(2, 0, 3, 1)


def unused_layers():
    return Drawing().box("Unused", 0, 0, 5, 5)


def no_cell():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


CASES = {
    "lub_tie_19p9": (lambda: tie_along(19.9), "N+ end 19.9 um from a tie"),
    "lub_tie_20p1": (lambda: tie_along(20.1), "N+ end 20.1 um from a tie"),
    "lub_diagonal_19p9": (lambda: tie_diagonal(19.9), "N+ corner 19.9 um from a tie corner, diagonal"),
    "lub_diagonal_20p1": (lambda: tie_diagonal(20.1), "N+ corner 20.1 um from a tie corner, diagonal"),
    "lub_far_left": (lambda: two_areas(True), "N+ 16 um left and 12 um right of a tie"),
    "lub_far_right": (lambda: two_areas(False), "N+ 12 um left and 16 um right of a tie"),
    "lub_long_area": (long_area, "N+ running 30 um from a tie"),
    "lub_guard_ring": (guard_ring, "N+ 22 um inside a P+ ring"),
    "lub_placed_20p1": (placed, "N+ in a rotated child cell, 20.1 um from a tie"),
    "lub_bare_tie": (bare_tie, "uncontacted P+ at 5 um, contacted tie at 25 um"),
    "lub_well_only": (well_only, "N+ in an N-well only"),
    "lub_no_psd": (no_psd, "active without pSD"),
    "lub_no_contact": (no_contact, "P+ without Cont"),
    "m1_space_0p23": (lambda: beside("Metal1", 0.31, 0.23, 3), "0.31 um Metal1, neighbour 0.23 um away"),
    "m1_space_0p21": (lambda: beside("Metal1", 0.31, 0.21, 3), "0.31 um Metal1, neighbour 0.21 um away"),
    "m1_width_0p30": (lambda: beside("Metal1", 0.30, 0.19, 3), "0.30 um Metal1, neighbour 0.19 um away"),
    "m1_run_0p9": (lambda: beside("Metal1", 0.31, 0.19, 0.9), "0.31 um Metal1, 0.19 um over 0.9 um"),
    "m1_run_1p1": (lambda: beside("Metal1", 0.31, 0.19, 1.1), "0.31 um Metal1, 0.19 um over 1.1 um"),
    "m1_two_gaps_small_below": (lambda: two_gaps(True), "gaps 0.200 um below and 0.215 um above"),
    "m1_two_gaps_small_above": (lambda: two_gaps(False), "gaps 0.215 um below and 0.200 um above"),
    "m1_two_wide_0p21": (lambda: two_wide(0.21), "two 0.5 um lines 0.21 um apart"),
    "m1_notch_0p21": (lambda: notch(0.21), "0.21 um notch between 0.5 um arms"),
    "m1_line_end_0p19": (lambda: line_end(0.19), "line end 0.19 um from a 0.5 um line"),
    "m1_f_run_10p5": (lambda: beside("Metal1", 10.5, 0.5, 10.5), "10.5 um Metal1, 0.5 um over 10.5 um"),
    "m1_f_run_9p5": (lambda: beside("Metal1", 10.5, 0.5, 9.5), "10.5 um Metal1, 0.5 um over 9.5 um"),
    "m1_f_width_9p9": (lambda: beside("Metal1", 9.9, 0.5, 12), "9.9 um Metal1, 0.5 um over 12 um"),
    "tm2_run_55": (lambda: beside("TopMetal2", 5.5, 4.5, 55), "5.5 um TopMetal2, 4.5 um over 55 um"),
    "tm2_run_45": (lambda: beside("TopMetal2", 5.5, 4.5, 45), "5.5 um TopMetal2, 4.5 um over 45 um"),
    "tm2_width_4p9": (lambda: beside("TopMetal2", 4.9, 4.5, 55), "4.9 um TopMetal2, 4.5 um over 55 um"),
    "tm2_inductor": (lambda: inductor(4.5), "5.5 um TopMetal2 under IND, 4.5 um over 55 um"),
    "two_tops": (two_tops, "two top cells"),
    "unused_layers": (unused_layers, "only a layer that no rule reads"),
    "no_cell": (no_cell, "a layout without a cell"),
}
for number in range(2, 6):
    for space in (0.23, 0.25):
        name = f"m{number}_space_{space:.2f}".replace("0.", "0p")
        CASES[name] = (lambda number=number, space=space: beside(f"Metal{number}", 0.40, space, 3),
                       f"0.40 um Metal{number}, neighbour {space} um away")
CASES["m2_width_0p39"] = (lambda: beside("Metal2", 0.39, 0.23, 3), "0.39 um Metal2, neighbour 0.23 um away")


def write_all(folder, log=print):
    """Write every case to folder, with the broken files; returns the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, (draw, note) in CASES.items():
        draw().write(folder / f"{name}.gds")
        log(f"wrote {name}.gds: {note}")

    # Write the files that are not layouts
    (folder / "empty.gds").write_bytes(b"")
    (folder / "garbled.gds").write_bytes(bytes(random.Random(17).getrandbits(8) for _ in range(4096)))
    whole = (folder / "m1_space_0p21.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(whole[: len(whole) // 2])
    log("wrote empty.gds, garbled.gds (4096 seeded random bytes) and truncated.gds (half of m1_space_0p21.gds)")
    return folder


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else "build/rule_cases")

#!/usr/bin/env python3
"""Latch-up and wide-metal spacing on SG13G2"""

import argparse
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# Drawing layers (layer, datatype) as the kit's KLayout layer properties give them
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Longest distance from N+ active in the substrate to a substrate tie (um)
TIE_REACH = 20.0

PASS, FAIL, EMPTY = "pass", "FAIL", "nothing to check"


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width: float
    run: float
    space: float

    def title(self):
        return (f"{self.layer} space {self.space:g} um beside a line wider than {self.width:g} um "
                f"over a parallel run above {self.run:g} um")


# Wide-line spacing rules (um)
SPACING_RULES = [SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22), SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    SPACING_RULES += [SpacingRule(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                      SpacingRule(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
SPACING_RULES.append(SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class LayoutError(Exception):
    """The layout cannot be read or the rules cannot be decided on it."""


@dataclass
class Result:
    rule: str
    title: str
    status: str = PASS
    measured: list = field(default_factory=list)
    worst: float = None
    where: tuple = None
    violations: list = field(default_factory=list)


def load(path, top_name=None):
    """The layout and its top cell; LayoutError when either is missing or unreadable."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise LayoutError(f"{path}: the file is empty")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        raise LayoutError(f"{path}: not a readable layout ({reason})") from None
    if layout.cells() == 0:
        raise LayoutError(f"{path}: the layout holds no cell")

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell named {top_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)[:6])
        raise LayoutError(f"{path}: {len(tops)} top cells ({names}...), name the one to check")
    return layout, tops[0]


class Shapes:
    """Flattened, merged regions of the kit layers under one cell."""

    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        self.regions = {}
        for name, (layer, datatype) in LAYERS.items():
            index = layout.find_layer(layer, datatype)
            region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
            self.regions[name] = region.merged()

    def __getitem__(self, name):
        return self.regions[name]

    def drawn(self, name):
        return not self.regions[name].is_empty()

    def to_dbu(self, microns):
        return round(microns / self.dbu)

    def um(self, value):
        return value * self.dbu

    def point(self, box):
        return (self.um(box.center().x), self.um(box.center().y))

    def place(self, box):
        x, y = self.point(box)
        return f"({x:.3f}, {y:.3f})"

    def extent(self, box):
        return (f"x {self.um(box.left):.3f} to {self.um(box.right):.3f}, "
                f"y {self.um(box.bottom):.3f} to {self.um(box.top):.3f}")


def grown(pieces, radius):
    """The convex pieces of the ties grown by radius (dbu) with round corners, merged."""
    if radius <= 0:
        return pieces.merged()

    # Size each piece with sharp corners, then round its convex corners about the
    # original vertices. Pieces are kept apart until the end, because a rounded corner
    # next to a short edge of a merged shape would be cut short.
    corners = max(16, math.ceil(math.pi / math.acos(max(-1.0, 1.0 - 0.5 / radius))))
    sized = pieces.sized(radius, 5)
    sized.merged_semantics = False
    return sized.rounded_corners(0, radius, corners).merged()


def beyond(nplus, pieces, radius):
    """The parts of nplus farther than radius (dbu) from every tie."""
    return nplus - grown(pieces, radius)


def convex(region):
    pieces = region.decompose_convex_to_region()
    pieces.merged_semantics = False
    return pieces


def check_latchup(shapes):
    result = Result("LU.b", f"N+ active outside the wells within {TIE_REACH:g} um of a contacted substrate tie")

    # Split active into N+ and P+ outside NWell and PWell:block
    wells = shapes["NWell"] | shapes["PWell.block"]
    implant_p = shapes["pSD"] | shapes["nSD.block"]
    nplus = ((shapes["Activ"] - implant_p) - wells).merged()
    pplus = ((shapes["Activ"] & shapes["pSD"]) - wells).merged()
    ties = pplus.overlapping(shapes["Cont"])
    bare = pplus.count() - ties.count()
    result.measured.append(f"N+ areas outside the wells {nplus.count()}, contacted substrate ties {ties.count()}"
                           f" (P+ areas outside the wells without a contact, not counted: {bare})")

    # Report a layout with nothing to check
    if nplus.is_empty():
        why = "no Activ is drawn" if not shapes.drawn("Activ") else "every N+ active lies in a well"
        result.status = EMPTY
        result.measured.append(f"{why}, so LU.b has nothing to check")
        return result

    # Fail every N+ area when no tie exists
    if ties.is_empty():
        if not shapes.drawn("pSD"):
            why = "no pSD is drawn, so there is no P+ active and no substrate tie"
        elif not shapes.drawn("Cont"):
            why = "no Cont is drawn, so no substrate tie is contacted"
        else:
            why = "no contacted P+ active lies outside the wells"
        result.status = FAIL
        result.worst = math.inf
        result.measured.append(why)
        for polygon in nplus.each():
            result.violations.append(f"N+ area without a tie, {shapes.extent(polygon.bbox())}")
        return result

    # Bisect the tie reach that covers every N+ area
    limit = shapes.to_dbu(TIE_REACH)
    low, high = 0, limit
    rest = nplus
    pieces = convex(ties)
    outside = beyond(nplus, pieces, limit).merged()
    if not outside.is_empty():
        low = high
        box = nplus.bbox() + ties.bbox()
        high = math.ceil(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        # Keep only what is still uncovered and the ties that can reach it, because a
        # longer reach covers a superset and the search then stays quick on large blocks.
        near = convex(ties.interacting(rest.sized(high)))
        uncovered = beyond(rest, near, middle)
        if uncovered.is_empty():
            high = middle
        else:
            low = middle
            rest = uncovered

    # Measure the last uncovered corners exactly, because the rounded corners follow
    # the circle only to a grid step. Report the farthest corner itself, because the
    # box around symmetric pieces can have its centre far from every one of them.
    near = ties.interacting(rest.sized(high))
    edges = list(near.edges().each())
    corners = [point for polygon in rest.each() for point in polygon.each_point_hull()]
    distances = [min(edge.euclidian_distance(point) for edge in edges) for point in corners]
    exact = max(distances)
    corner = corners[distances.index(exact)]
    result.worst = shapes.um(min(max(exact, low), high))
    result.where = (shapes.um(corner.x), shapes.um(corner.y))
    result.measured.append(f"farthest N+ from a tie {result.worst:.3f} um at "
                           f"({result.where[0]:.3f}, {result.where[1]:.3f})")

    # List the N+ parts out of reach
    for piece in outside.each():
        result.violations.append(f"N+ farther than {TIE_REACH:g} um from every tie, {shapes.extent(piece.bbox())}")
    if result.violations:
        result.status = FAIL
    return result


def line_of(edge):
    """The line an edge lies on, as its primitive direction and offset, and the span along it."""
    dx, dy = edge.dx(), edge.dy()
    step = math.gcd(dx, dy)
    dx, dy = dx // step, dy // step
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    ends = sorted((edge.p1.x * dx + edge.p1.y * dy, edge.p2.x * dx + edge.p2.y * dy))
    return (dx, dy, dx * edge.p1.y - dy * edge.p1.x), ends


class Sides:
    """The sides of wide lines, merged along each line for quick look-up."""

    def __init__(self, edges):
        spans = {}
        for edge in edges.each():
            if edge.is_degenerate():
                continue
            key, ends = line_of(edge)
            spans.setdefault(key, []).append(ends)
        self.spans = {}
        for key, ends in spans.items():
            merged = []
            for start, stop in sorted(ends):
                if merged and start <= merged[-1][1]:
                    merged[-1][1] = max(merged[-1][1], stop)
                else:
                    merged.append([start, stop])
            self.spans[key] = merged

    def longest_on(self, edge):
        """The longest stretch of edge that is the side of a wide line (dbu)."""
        if edge.is_degenerate():
            return 0
        key, (start, stop) = line_of(edge)
        longest = 0
        for low, high in self.spans.get(key, ()):
            longest = max(longest, min(stop, high) - max(start, low))
        return longest / math.hypot(key[0], key[1])


def check_spacing(shapes, rule):
    result = Result(rule.name, rule.title())
    metal = shapes[rule.layer]
    if metal.is_empty():
        result.status = EMPTY
        result.measured.append(f"no {rule.layer} is drawn, so {rule.name} has nothing to check")
        return result

    # Open the layer by the width, keeping what is wider
    half = shapes.to_dbu(rule.width / 2)
    lines = metal - shapes["IND"] if rule.layer == "TopMetal2" else metal
    wide = (lines.sized(-half).sized(half) & metal).merged()
    result.measured.append(f"{rule.layer} shapes {metal.count()}, parts wider than {rule.width:g} um {wide.count()}")
    if wide.is_empty():
        result.status = EMPTY
        result.measured.append(f"no {rule.layer} line is wider than {rule.width:g} um, so {rule.name} has nothing to check")
        return result

    # Find facing gaps within twice the rule beside a wide line
    search = shapes.to_dbu(2 * rule.space)
    gaps = metal.space_check(search, whole_edges=False, metrics=db.Metrics.Projection, shielded=True)
    wide_edges = wide.edges()
    sides = Sides(wide_edges)
    gaps = gaps.interacting(wide_edges)
    min_run, space = shapes.to_dbu(rule.run), shapes.to_dbu(rule.space)
    worst = None
    for pair in gaps.each():
        run = max(sides.longest_on(pair.first), sides.longest_on(pair.second))
        if run <= min_run:
            continue
        distance = pair.distance()
        if worst is None or distance < worst[0]:
            worst = (distance, run, pair.bbox())
        if distance < space:
            result.violations.append(f"space {shapes.um(distance):.3f} um over a run of {shapes.um(run):.3f} um "
                                     f"at {shapes.place(pair.bbox())}")

    # Report the smallest space found
    if worst is None:
        result.measured.append(f"no wide line has a neighbour within {shapes.um(search):g} um "
                               f"over a run above {rule.run:g} um")
    else:
        result.worst = shapes.um(worst[0])
        result.where = shapes.point(worst[2])
        result.measured.append(f"smallest space beside a wide line {result.worst:.3f} um over a run of "
                               f"{shapes.um(worst[1]):.3f} um at {shapes.place(worst[2])}")
    if result.violations:
        result.status = FAIL
    return result


def say(line):
    print(line, flush=True)


def check(path, top_name=None, log=say):
    """Every result on one layout; LayoutError when the rules cannot be decided."""
    layout, cell = load(path, top_name)
    log(f"reading {path}, top cell {cell.name}, grid {layout.dbu * 1000:g} nm")
    shapes = Shapes(layout, cell)
    read = [name for name in LAYERS if shapes.drawn(name)]
    if not any(name in read for name in ("Activ", *[rule.layer for rule in SPACING_RULES])):
        raise LayoutError(f"{path}: cell {cell.name} holds no Activ and no metal, "
                          "so neither rule can be decided (is it an SG13G2 layout?)")
    log(f"layers drawn: {', '.join(read)}")

    results = []
    for checker, argument in [(check_latchup, None), *[(check_spacing, rule) for rule in SPACING_RULES]]:
        started = time.perf_counter()
        result = checker(shapes) if argument is None else checker(shapes, argument)
        report(result, time.perf_counter() - started, log)
        results.append(result)
    return results


def report(result, seconds, log):
    log(f"{result.rule}: {result.title}")
    for line in result.measured:
        log(f"  {line}")
    for line in result.violations:
        log(f"  violation: {line}")
    log(f"  {result.rule} {result.status}, {len(result.violations)} violations ({seconds:.2f} s)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules of SG13G2 on a GDS.")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("top", nargs="?", help="top cell (needed when the file has several)")
    parser.add_argument("--need", action="append", default=[], metavar="RULE",
                        help="fail when RULE (for example LU.b or M1.e) has nothing to check")
    args = parser.parse_args(argv)

    known = {"LU.b", *[rule.name for rule in SPACING_RULES]}
    unknown = [name for name in args.need if name not in known]
    if unknown:
        parser.error(f"unknown rule {', '.join(unknown)}")

    started = time.perf_counter()
    try:
        results = check(args.gds, args.top)
    except LayoutError as error:
        print(f"kit rules UNDECIDED: {error}")
        return 2

    violations = sum(len(result.violations) for result in results)
    failed = [result.rule for result in results if result.status == FAIL]
    empty = [result.rule for result in results if result.status == EMPTY]
    missing = [name for name in args.need if name in empty]
    print(f"kit rules: {len(results)} checks, {violations} violations, nothing to check in "
          f"{', '.join(empty) or 'none'} ({time.perf_counter() - started:.1f} s)")
    if missing:
        print(f"kit rules UNDECIDED: {', '.join(missing)} found nothing to check")
        return 2
    if failed:
        print(f"kit rules FAIL: {', '.join(failed)}")
        return 1
    print("kit rules PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())

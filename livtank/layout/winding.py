"""Octagonal windings on the top metals, drawn as mitred strips with exact 45 degree edges."""

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from .tech import (GRID, TM1_SPACE, TM1_WIDTH, TM2_SPACE, TM2_WIDTH, TV2, TV2_SPACE,
                   TV2_TM1_ENC, TV2_TM2_ENC, LayoutError, layer)

SQRT2 = math.sqrt(2.0)
METALS = ("TopMetal2", "TopMetal1")
MIN_WIDTH = {"TopMetal2": TM2_WIDTH, "TopMetal1": TM1_WIDTH}
MIN_SPACE = {"TopMetal2": TM2_SPACE, "TopMetal1": TM1_SPACE}
TV2_ENC = max(TV2_TM1_ENC, TV2_TM2_ENC)
VIA_MIN_SIZE = TV2 + 2 * TV2_ENC


def snap(value):
    return int(round(value / GRID)) * GRID


def corner(apothem):
    """Half-length of a flat side of the regular octagon with this apothem (centre line)."""
    return snap(apothem * SQRT2) - apothem


# strips and their joints

def _direction(a, b):
    dx, dy = b[0] - a[0], b[1] - a[1]
    if dx == 0 and dy == 0:
        raise LayoutError(f"zero-length piece at {a}")
    if not (dx == 0 or dy == 0 or abs(dx) == abs(dy)):
        raise LayoutError(f"piece {a} to {b} is not at a multiple of 45 degrees")
    return ((dx > 0) - (dx < 0), (dy > 0) - (dy < 0))


def _side_line(point, direction, sign, half_width):
    """The strip edge on the left (sign +1) or right (-1) of a piece, as n.p = c."""
    nx, ny = -direction[1], direction[0]
    shift = half_width if 0 in direction else snap(half_width * SQRT2)
    return nx, ny, nx * point[0] + ny * point[1] + sign * shift


def _cut_line(point, direction, extension):
    return direction[0], direction[1], direction[0] * point[0] + direction[1] * point[1] + extension


def _meet(line1, line2):
    n1x, n1y, c1 = line1
    n2x, n2y, c2 = line2
    det = n1x * n2y - n1y * n2x
    if abs(det) != 1:
        raise LayoutError("two diagonal pieces meet, or a diagonal piece ends: "
                          "its corners would fall off the grid")
    return ((c1 * n2y - n1y * c2) // det, (n1x * c2 - c1 * n2x) // det)


@dataclass
class Run:
    """A centre line on one metal; an end is 'flat', or 'via' to reach w/2 past the point."""

    metal: str
    points: list
    width: int
    start: str = "flat"
    end: str = "flat"

    def reversed(self):
        return Run(self.metal, self.points[::-1], self.width, self.end, self.start)

    def mirrored(self):
        return Run(self.metal, [(x, -y) for x, y in self.points], self.width, self.start, self.end)


def run_polygons(run):
    """One quadrilateral per straight piece; neighbours share their mitre edge."""
    if run.metal not in METALS:
        raise LayoutError(f"{run.metal} is not a top metal")
    if run.width % (2 * GRID):
        raise LayoutError(f"width {run.width} nm: half of it must lie on the {GRID} nm grid")
    if run.width < MIN_WIDTH[run.metal]:
        raise LayoutError(f"{run.metal} width {run.width} nm is below {MIN_WIDTH[run.metal]} nm")
    points = [tuple(p) for p in run.points]
    if len(points) < 2:
        raise LayoutError("a run needs two points")
    for p in points:
        if p[0] % GRID or p[1] % GRID:
            raise LayoutError(f"point {p} is off the {GRID} nm grid")
    directions = [_direction(a, b) for a, b in zip(points, points[1:])]
    for d1, d2 in zip(directions, directions[1:]):
        if d1 == d2:
            raise LayoutError("two pieces of one run continue straight on: join them")
        if d1 == (-d2[0], -d2[1]):
            raise LayoutError("a run turns back on itself")
    half = run.width // 2

    def ends(index, sign):
        d = directions[index]
        start_point, end_point = points[index], points[index + 1]
        side = _side_line(start_point, d, sign, half)
        if index == 0:
            extension = half if run.start == "via" else 0
            first = _meet(side, _cut_line(start_point, d, -extension))
        else:
            first = _meet(side, _side_line(start_point, directions[index - 1], sign, half))
        if index == len(directions) - 1:
            extension = half if run.end == "via" else 0
            last = _meet(side, _cut_line(end_point, d, extension))
        else:
            last = _meet(side, _side_line(end_point, directions[index + 1], sign, half))
        if (last[0] - first[0]) * d[0] + (last[1] - first[1]) * d[1] <= 0:
            raise LayoutError(f"piece {start_point} to {end_point} is too short for its "
                              f"width {run.width} nm and its joints")
        return first, last

    polygons = []
    for index in range(len(directions)):
        left_first, left_last = ends(index, +1)
        right_first, right_last = ends(index, -1)
        polygons.append(kdb.Polygon([kdb.Point(*left_first), kdb.Point(*left_last),
                                     kdb.Point(*right_last), kdb.Point(*right_first)]))
    return polygons


def draw_run(cell, run):
    shapes = cell.shapes(layer(cell.layout(), run.metal))
    for polygon in run_polygons(run):
        shapes.insert(polygon)


def via_stack(cell, centre, size):
    """TopVia2 array in the size x size landing centred on a point."""
    if size < VIA_MIN_SIZE:
        raise LayoutError(f"a {size} nm landing cannot hold a TopVia2 ({VIA_MIN_SIZE} nm needed)")
    pitch = TV2 + TV2_SPACE
    count = (size - 2 * TV2_ENC + TV2_SPACE) // pitch
    used = count * TV2 + (count - 1) * TV2_SPACE
    start = (-used // 2) // GRID * GRID
    shapes = cell.shapes(layer(cell.layout(), "TopVia2"))
    for i in range(count):
        for j in range(count):
            x = centre[0] + start + i * pitch
            y = centre[1] + start + j * pitch
            shapes.insert(kdb.Box(x, y, x + TV2, y + TV2))
    return count * count


# one winding: a symmetric octagonal spiral with its ports at the bottom

@dataclass(frozen=True)
class Ring:
    apothem: int
    width: int
    metal: str = "TopMetal2"


@dataclass
class Winding:
    """Runs, vias and terminal points of one winding, in its own frame (ports at the bottom)."""

    name: str
    rings: list
    runs: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    terminals: dict = field(default_factory=dict)
    gaps: dict = field(default_factory=dict)
    flipped: bool = False

    def mirrored(self):
        flip = Winding(self.name, self.rings, [r.mirrored() for r in self.runs],
                       [((x, -y), size) for (x, y), size in self.vias],
                       {k: ((x, -y), -d) for k, ((x, y), d) in self.terminals.items()},
                       {("top" if side == "bottom" else "bottom", k): v
                        for (side, k), v in self.gaps.items()},
                       not self.flipped)
        return flip


def crossing_landing(width, spacing, step):
    """x of the via landings of a crossing between rings `step` apart.

    The TopMetal2 arm runs diagonally through the middle, so the ring ends that
    stop beside it must keep the TopMetal2 space from its edge.
    """
    clear = (width / 2 + spacing) * SQRT2 + width / 2 - step / 2
    return math.ceil(max(clear, step / 2 + 0.75 * width) / GRID) * GRID + width // 2


def half_ring(apothem, side, bottom_end, top_end):
    """Points of the left (side -1) or right (+1) half, bottom to top."""
    a = corner(apothem)
    for x in (bottom_end, top_end):
        if x >= a:
            raise LayoutError(f"ring of apothem {apothem} nm: an end at {x} nm is past the "
                              f"corner at {a} nm, so the ring is too small for what meets it")
    return [(side * bottom_end, -apothem), (side * a, -apothem), (side * apothem, -a),
            (side * apothem, a), (side * a, apothem), (side * top_end, apothem)]


def build_winding(name, rings, spacing, port_x, shunt=False):
    """Rings from outer to inner; crossings alternate top, bottom, top ... from ring 0.

    Returns the winding without its leads: terminals hold where each lead or the
    centre tap leaves the winding and in which direction.
    """
    if not rings:
        raise LayoutError(f"{name}: no rings")
    width = rings[0].width
    for ring in rings:
        if ring.width != width or ring.metal != rings[0].metal:
            raise LayoutError(f"{name}: every ring of a winding has one width and one metal")
    for outer, inner in zip(rings, rings[1:]):
        if outer.apothem - inner.apothem < width + spacing:
            raise LayoutError(f"{name}: rings at {outer.apothem} and {inner.apothem} nm "
                              f"overlap or break the {spacing} nm space")
    metal = rings[0].metal
    other = "TopMetal1" if metal == "TopMetal2" else "TopMetal2"
    winding = Winding(name, list(rings))
    turns = len(rings)

    # where each ring half ends at the bottom and top
    ends = []
    for k in range(turns):
        bottom = top = 0
        if k == 0:
            bottom = port_x
        ends.append([bottom, top])
    landings = []
    for k in range(turns - 1):
        step = rings[k].apothem - rings[k + 1].apothem
        if step % (2 * GRID):
            raise LayoutError(f"{name}: ring step {step} nm must be a multiple of {2 * GRID} nm")
        landing = crossing_landing(width, spacing, step)
        landings.append(landing)
        row = 1 if k % 2 == 0 else 0
        ends[k][row] = landing
        ends[k + 1][row] = landing
        if landing + width > corner(rings[k + 1].apothem):
            raise LayoutError(f"{name}: ring {k + 1} is too small for the crossing from ring {k}")
    if turns > 1 and port_x < width // 2 + spacing // 2:
        raise LayoutError(f"{name}: port gap too narrow")
    for side in ("bottom", "top"):
        for k in range(turns):
            winding.gaps[(side, k)] = ends[k][0 if side == "bottom" else 1]

    # halves of each ring: the TopMetal2 arm of a crossing is part of the left half above it
    for k, ring in enumerate(rings):
        r = ring.apothem
        left = half_ring(r, -1, *ends[k])
        right = half_ring(r, +1, *ends[k])
        winding.runs.append(Run(metal, left, width))
        winding.runs.append(Run(metal, right, width))

    # crossings: one arm on the winding's metal, the other on the other metal with vias
    for k in range(turns - 1):
        top = k % 2 == 0
        sign = 1 if top else -1
        r_out, r_in = rings[k].apothem, rings[k + 1].apothem
        step = r_out - r_in
        landing = landings[k]
        # the arm on the winding's metal continues ring k's left half into ring k+1's right half
        arm = [(-landing, sign * r_out), (-step // 2, sign * r_out), (step // 2, sign * r_in),
               (landing, sign * r_in)]
        winding.runs.append(Run(metal, arm, width))
        bridge = [(landing, sign * r_out), (step // 2, sign * r_out), (-step // 2, sign * r_in),
                  (-landing, sign * r_in)]
        winding.runs.append(Run(other, bridge, width, "via", "via"))
        for point in (bridge[0], bridge[-1]):
            winding.vias.append((point, width))
    _mark_via_ends(winding)

    # terminals: the two port leads and the centre tap leave downwards or upwards
    r0 = rings[0].apothem
    winding.terminals["a"] = ((-port_x, -r0), -1)
    winding.terminals["b"] = ((port_x, -r0), -1)
    inner = rings[-1].apothem
    if turns % 2:
        winding.terminals["c"] = ((0, inner + width // 2), +1)
    else:
        winding.terminals["c"] = ((0, -inner - width // 2), -1)

    if shunt:
        _add_shunts(winding, width, spacing)
    return winding


def _mark_via_ends(winding):
    """Runs of the winding's own metal that end on a via landing are split there."""
    via_points = {point for point, _ in winding.vias}
    for run in winding.runs:
        if tuple(run.points[0]) in via_points and run.start == "flat" and run.metal == winding.rings[0].metal:
            run.start = "via"
        if tuple(run.points[-1]) in via_points and run.end == "flat" and run.metal == winding.rings[0].metal:
            run.end = "via"


def _add_shunts(winding, width, spacing):
    """A TopMetal1 copy under each half ring from corner to corner, tied at both ends."""
    if winding.rings[0].metal != "TopMetal2":
        raise LayoutError(f"{winding.name}: only a TopMetal2 winding can be shunted")
    new_runs = list(winding.runs)
    shunts = []
    for k, ring in enumerate(winding.rings):
        r = ring.apothem
        a = corner(r)
        inset = a - width
        for end in (winding.gaps[("bottom", k)], winding.gaps[("top", k)]):
            if end + width + TM1_SPACE > inset:
                raise LayoutError(f"{winding.name}: ring {k} has no room for a shunt "
                                  "beside what meets it")
        for side in (-1, 1):
            points = [(side * inset, -r), (side * a, -r), (side * r, -a), (side * r, a),
                      (side * a, r), (side * inset, r)]
            shunts.append(Run("TopMetal1", points, width, "via", "via"))
            for point in (points[0], points[-1]):
                winding.vias.append((point, width))
    # the TopMetal2 halves get a joint at each shunt end so the nodes exist
    split = []
    shunt_ends = {p for s in shunts for p in (s.points[0], s.points[-1])}
    for run in new_runs:
        if run.metal != "TopMetal2":
            split.append(run)
            continue
        split.extend(_split_at(run, shunt_ends))
    winding.runs = split + shunts


def _split_at(run, cut_points):
    """Split a run at any of the points that lie inside one of its pieces."""
    pieces = []
    current = [run.points[0]]
    start_kind = run.start
    for a, b in zip(run.points, run.points[1:]):
        inside = [p for p in cut_points if _strictly_inside(p, a, b)]
        inside.sort(key=lambda p: abs(p[0] - a[0]) + abs(p[1] - a[1]))
        for p in inside:
            current.append(p)
            pieces.append(Run(run.metal, current, run.width, start_kind, "flat"))
            current = [p]
            start_kind = "flat"
        current.append(b)
    pieces.append(Run(run.metal, current, run.width, start_kind, run.end))
    return pieces


def _strictly_inside(p, a, b):
    cross = (b[0] - a[0]) * (p[1] - a[1]) - (b[1] - a[1]) * (p[0] - a[0])
    if cross:
        return False
    t = (p[0] - a[0]) * (b[0] - a[0]) + (p[1] - a[1]) * (b[1] - a[1])
    return 0 < t < (b[0] - a[0]) ** 2 + (b[1] - a[1]) ** 2


def lead(start, direction, stop, width, underpasses, metal="TopMetal2", drop=None,
         anchor=None):
    """A straight vertical lead from start to y = stop, changing metal under each span.

    underpasses: (y1, y2) spans crossed on the other metal, with their via points
    already placed clear of what they pass under; drop: a y from which the lead
    stays on the other metal to its end; anchor: the y of the ring's centre line,
    where the lead may begin on the other metal through a via under the ring.
    """
    x, y0 = start
    other = "TopMetal1" if metal == "TopMetal2" else "TopMetal2"
    breaks = []
    for y1, y2 in sorted(underpasses, key=lambda span: direction * span[0]):
        breaks.extend([y1, y2])
    if drop is not None:
        breaks.append(drop)
    first_metal = metal
    if anchor is not None and breaks and (breaks[0] - y0) * direction < width:
        # no room to dive after leaving the ring: take the via under the ring itself
        breaks = breaks[1:]
        y0 = anchor
        metal, other = other, metal
    ys = [y0] + breaks + [stop]
    for y_from, y_to in zip(ys, ys[1:]):
        if (y_to - y_from) * direction <= 0:
            raise LayoutError(f"lead at x = {x} nm: no room between {y_from} and {y_to} nm")
    runs, vias = [], []
    for index, (y_from, y_to) in enumerate(zip(ys, ys[1:])):
        run_metal = metal if index % 2 == 0 else other
        start_kind = "via" if index > 0 or metal != first_metal else "flat"
        end_kind = "via" if index < len(ys) - 2 else "flat"
        runs.append(Run(run_metal, [(x, y_from), (x, y_to)], width, start_kind, end_kind))
    for y in breaks + ([y0] if metal != first_metal else []):
        vias.append(((x, y), width))
    return runs, vias

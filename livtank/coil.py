"""Lumped model of drawn coils: read back from the GDS, then L, k, R and C per winding."""

import hashlib
import math
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import numpy as np

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
DESIGN_FREQUENCY = 24e9

# SG13G2 Process Specification Rev. 1.2: sheet resistance and its temperature
# coefficient (2.13), TopVia2 resistance (2.14), layer thicknesses (2.16),
# substrate resistivity (2.13) and the oxide's relative permittivity (Fig. 1.1.2)
METAL = {
    "TopMetal2": {"sheet": 0.011, "tc1": 3800e-6, "thickness": 3.0e-6, "layer": (134, 0)},
    "TopMetal1": {"sheet": 0.018, "tc1": 3700e-6, "thickness": 2.0e-6, "layer": (126, 0)},
}
TOPVIA2 = {"resistance": 1.1, "layer": (133, 0)}
OXIDE_PERMITTIVITY = 4.1
SILICON_PERMITTIVITY = 11.9
SUBSTRATE_RESISTIVITY = 0.50   # ohm m, 50 ohm cm

# heights of the metal bottoms above the silicon: STI 400 nm, then the isolators
# and metals of Section 2.16 up to TopMetal1 (6.03 um above Activ) and TopMetal2
# (2.8 um above TopMetal1)
BOTTOM = {"TopMetal1": 6.43e-6, "TopMetal2": 11.23e-6}

# silicon under the coil down to a grounded backside, as in the field solver's
# stackup; its mirror image of every current is part of the inductance
SUBSTRATE_DEPTH = 183.87e-6

PIN_LAYERS = {(134, 2): "TopMetal2", (126, 2): "TopMetal1"}
SNAP = 20          # nm, piece ends closer than this are one node
FILAMENTS = 4      # filaments across a strip's width for mutual inductance


class CoilError(ValueError):
    """The drawing cannot be read back as windings."""


# read-back of pieces

@dataclass
class Piece:
    metal: str
    start: np.ndarray
    end: np.ndarray
    width: float          # nm
    shunt: str = ""       # metal of a parallel strip under it, if any

    @property
    def length(self):
        return float(np.hypot(*(self.end - self.start)))


def _is_45(vector):
    dx, dy = vector
    return dx == 0 or dy == 0 or abs(dx) == abs(dy)


def piece_from_polygon(points, metal):
    """Centre line and width of a strip drawn as a quadrilateral.

    The long sides are the opposite pair that is parallel at a multiple of 45
    degrees; mitre edges at a 45 degree turn never are. A rectangle is read
    along its longer side, and a square is refused.
    """
    if len(points) != 4:
        raise CoilError(f"{metal} polygon with {len(points)} corners at {points[0]} nm: "
                        "a coil is drawn as one quadrilateral per straight piece")
    p = [np.array(q, dtype=float) for q in points]
    edges = [p[(i + 1) % 4] - p[i] for i in range(4)]
    candidates = []
    for i in (0, 1):
        a, b = edges[i], edges[i + 2]
        if abs(a[0] * b[1] - a[1] * b[0]) < 1e-6 and _is_45(a) and _is_45(b):
            direction = a / np.hypot(*a)
            normal = np.array([-direction[1], direction[0]])
            separation = abs(float(np.dot(p[i + 2] - p[i], normal)))
            candidates.append((separation, i))
    if not candidates:
        raise CoilError(f"{metal} polygon at {points[0]} nm has no pair of parallel sides")
    if len(candidates) == 2:
        if abs(candidates[0][0] - candidates[1][0]) < 1:
            raise CoilError(f"{metal} square at {points[0]} nm: its direction is undefined")
        candidates.sort()
    width, i = candidates[0]
    ends = [(p[(i + 1) % 4] + p[(i + 2) % 4]) / 2, (p[(i + 3) % 4] + p[i]) / 2]
    return Piece(metal, ends[1], ends[0], width)


def _shapes(cell, layer_index):
    out = []
    iterator = cell.begin_shapes_rec(layer_index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_polygon() or shape.is_box() or shape.is_path():
            polygon = shape.polygon.transformed(iterator.trans())
            out.append([(pt.x, pt.y) for pt in polygon.each_point_hull()])
        iterator.next()
    return out


def _labels(cell, layer_index):
    out = []
    iterator = cell.begin_shapes_rec(layer_index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            out.append((text.string, (text.x, text.y)))
        iterator.next()
    return out


def geometry_digest(layout, cell):
    """sha256 over the flattened coil layers, sorted, in database units."""
    digest = hashlib.sha256()
    for number, datatype in sorted([m["layer"] for m in METAL.values()] + [TOPVIA2["layer"]]
                                   + list(PIN_LAYERS)):
        index = layout.find_layer(number, datatype)
        polygons = sorted(tuple(sorted(points)) for points in _shapes(cell, index)) \
            if index is not None else []
        digest.update(f"{number}/{datatype}:{polygons}".encode())
    return digest.hexdigest()


# windings as chains of pieces

@dataclass
class Winding:
    name: str
    chain: list                                   # pieces in order from terminal a to b
    taps: dict = field(default_factory=dict)      # terminal -> (chain index, pieces)
    vias: list = field(default_factory=list)      # via counts passed along the chain

    def length(self):
        return sum(piece.length for piece in self.chain)


@dataclass
class Drawing:
    windings: dict
    digest: str
    cell: str


class _Nodes:
    def __init__(self):
        self.parent = {}

    def find(self, key):
        while self.parent.setdefault(key, key) != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def union(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def read_drawing(layout, cell):
    """Windings from the coil layers, pins and labels of one cell (flattened)."""
    pieces = []
    for metal, data in METAL.items():
        index = layout.find_layer(*data["layer"])
        if index is None:
            continue
        for points in _shapes(cell, index):
            pieces.append(piece_from_polygon(points, metal))
    if not pieces:
        raise CoilError(f"{cell.name} holds no TopMetal1 or TopMetal2")

    # via clusters: each landing joins the piece ends inside it
    via_index = layout.find_layer(*TOPVIA2["layer"])
    clusters = []
    if via_index is not None:
        region = kdb.Region()
        for points in _shapes(cell, via_index):
            region.insert(kdb.Polygon([kdb.Point(*q) for q in points]))
        grown = region.sized(600).merged()
        for polygon in grown.each():
            box = polygon.bbox()
            count = region.interacting(kdb.Region(polygon)).count()
            clusters.append((box, count))

    nodes = _Nodes()
    ends = []
    for number, piece in enumerate(pieces):
        for side, point in enumerate((piece.start, piece.end)):
            key = (number, side)
            ends.append((key, piece.metal, point))
            nodes.find(key)
    # a strip may run on past its landing, so an end counts within a quarter width of it
    for key, metal, point in ends:
        reach = 100 + pieces[key[0]].width / 4
        for index, (box, _) in enumerate(clusters):
            if box.left - reach <= point[0] <= box.right + reach and \
                    box.bottom - reach <= point[1] <= box.top + reach:
                nodes.union(key, ("via", index))
    for i, (key1, metal1, point1) in enumerate(ends):
        for key2, metal2, point2 in ends[i + 1:]:
            if metal1 == metal2 and np.hypot(*(point1 - point2)) < SNAP:
                nodes.union(key1, key2)

    # node positions: a via cluster's centre, else the mean of its ends
    position = {}
    for index, (box, _) in enumerate(clusters):
        position[nodes.find(("via", index))] = np.array([box.center().x, box.center().y], float)
    gathered = {}
    for key, _, point in ends:
        gathered.setdefault(nodes.find(key), []).append(point)
    for root, points in gathered.items():
        position.setdefault(root, np.mean(points, axis=0))

    degree = {}
    for key, _, _ in ends:
        degree[nodes.find(key)] = degree.get(nodes.find(key), 0) + 1

    # pins name the terminals
    pins = {}
    for (number, datatype), metal in PIN_LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for text, point in _labels(cell, index):
            label = text.lower()
            if len(label) < 2 or label[-1] not in "abc":
                raise CoilError(f"pin label {text!r}: a coil pin ends in a, b or c")
            if label in pins:
                raise CoilError(f"pin {text!r} appears twice")
            pins[label] = (metal, np.array(point, float))

    def node_at(metal, point):
        best = None
        for key, end_metal, end_point in ends:
            if end_metal != metal:
                continue
            distance = np.hypot(*(end_point - point))
            if best is None or distance < best[0]:
                best = (distance, nodes.find(key))
        return best

    pin_nodes = {}
    for label, (metal, point) in pins.items():
        found = node_at(metal, point)
        if found is None or found[0] > 5000:
            raise CoilError(f"pin {label} at {point} nm is on no lead end")
        pin_nodes[label] = found[1]

    # T-joints: a loose end that lies on another piece of its metal, within half a width
    for key, metal, point in ends:
        root = nodes.find(key)
        if degree[root] != 1 or root in pin_nodes.values():
            continue
        number = key[0]
        width = pieces[number].width
        for other_key, other_metal, other_point in ends:
            other_root = nodes.find(other_key)
            if other_key[0] == number or other_metal != metal or other_root == root:
                continue
            if np.hypot(*(other_point - point)) <= width / 2 + SNAP:
                nodes.union(root, other_root)
                position[nodes.find(root)] = position.get(other_root, other_point)
                break

    def node(number, side):
        return nodes.find((number, side))

    # a TopMetal1 strip on the centre line of a TopMetal2 strip is its shunt
    def span(number):
        a = position[node(number, 0)]
        b = position[node(number, 1)]
        return tuple(sorted([tuple(np.round(a)), tuple(np.round(b))]))

    via_nodes = {nodes.find(("via", index)) for index in range(len(clusters))}
    top_spans = {span(n): n for n, piece in enumerate(pieces) if piece.metal == "TopMetal2"}
    lower = [n for n, piece in enumerate(pieces) if piece.metal == "TopMetal1"]
    runs = _Nodes()
    for number in lower:
        runs.find(number)
    joined = {}
    for number in lower:
        for side in (0, 1):
            key = node(number, side)
            if key not in via_nodes:
                joined.setdefault(key, []).append(number)
    for members in joined.values():
        for other in members[1:]:
            runs.union(members[0], other)
    groups = {}
    for number in lower:
        groups.setdefault(runs.find(number), []).append(number)
    shunts = set()
    for members in groups.values():
        run_ends = [node(n, side) for n in members for side in (0, 1)]
        loose = [key for key in run_ends if run_ends.count(key) == 1]
        if all(span(n) in top_spans for n in members) and loose and \
                all(key in via_nodes for key in loose):
            shunts.update(members)
    active = []
    for number, piece in enumerate(pieces):
        if number in shunts:
            pieces[top_spans[span(number)]].shunt = "TopMetal1"
            continue
        active.append(number)

    adjacency = {}
    for number in active:
        a, b = node(number, 0), node(number, 1)
        if a == b:
            raise CoilError(f"piece {number} closes on itself")
        adjacency.setdefault(a, []).append((number, b))
        adjacency.setdefault(b, []).append((number, a))

    names = sorted({label[:-1] for label in pins})
    windings = {}
    used = set()
    for name in names:
        if f"{name}a" not in pins or f"{name}b" not in pins:
            raise CoilError(f"winding {name} lacks pin {name}a or {name}b")
        start, goal = pin_nodes[f"{name}a"], pin_nodes[f"{name}b"]
        chain_numbers, chain_nodes = _walk(adjacency, start, goal, name)
        chain = []
        for number, (a, b) in zip(chain_numbers, zip(chain_nodes, chain_nodes[1:])):
            piece = pieces[number]
            chain.append(Piece(piece.metal, position[a], position[b], piece.width, piece.shunt))
        used.update(chain_numbers)
        winding = Winding(name, chain)
        # vias along the chain: a node that is a via cluster where the metal changes
        for i in range(1, len(chain)):
            if chain[i].metal != chain[i - 1].metal:
                winding.vias.append(_cluster_count(chain_nodes[i], nodes, clusters))
        if f"{name}c" in pins:
            tap_numbers, tap_nodes, joint = _tap(adjacency, pin_nodes[f"{name}c"],
                                                 set(chain_nodes), name)
            used.update(tap_numbers)
            tap = [Piece(pieces[n].metal, position[a], position[b], pieces[n].width)
                   for n, (a, b) in zip(tap_numbers, zip(tap_nodes, tap_nodes[1:]))]
            winding.taps["c"] = (chain_nodes.index(joint), tap)
        windings[name] = winding
    loose = [n for n in active if n not in used]
    if loose:
        piece = pieces[loose[0]]
        raise CoilError(f"{len(loose)} pieces belong to no winding, e.g. {piece.metal} at "
                        f"{np.round(piece.start).tolist()} nm")
    return Drawing(windings, geometry_digest(layout, cell), cell.name)


def _cluster_count(node_key, nodes, clusters):
    for index, (_, count) in enumerate(clusters):
        if nodes.find(("via", index)) == node_key:
            return count
    raise CoilError("the metal changes along a winding without a TopVia2")


def _walk(adjacency, start, goal, name):
    """The one path from a to b; a branch that is not a tap is refused."""
    path_numbers, path_nodes = [], [start]
    previous = None
    current = start
    seen = {start}
    while current != goal:
        options = [(n, other) for n, other in adjacency.get(current, []) if n != previous]
        onward = [(n, other) for n, other in options if other not in seen]
        if not onward:
            raise CoilError(f"winding {name} is open between its pins")
        if len(onward) > 1:
            # a branch: keep the way that reaches b, the other is a tap checked later
            reaching = [(n, o) for n, o in onward if _reaches(adjacency, o, goal, seen | {current})]
            if len(reaching) != 1:
                raise CoilError(f"winding {name} has {len(reaching)} paths onward")
            onward = reaching
        number, following = onward[0]
        path_numbers.append(number)
        path_nodes.append(following)
        seen.add(following)
        previous = number
        current = following
    return path_numbers, path_nodes


def _reaches(adjacency, start, goal, blocked):
    stack, seen = [start], set(blocked)
    while stack:
        node_key = stack.pop()
        if node_key == goal:
            return True
        if node_key in seen:
            continue
        seen.add(node_key)
        stack.extend(other for _, other in adjacency.get(node_key, []))
    return False


def _tap(adjacency, start, chain_nodes, name):
    numbers, path = [], [start]
    previous = None
    current = start
    while current not in chain_nodes:
        onward = [(n, o) for n, o in adjacency.get(current, []) if n != previous]
        if len(onward) != 1:
            raise CoilError(f"the centre tap of {name} branches or ends before the winding")
        number, current = onward[0]
        numbers.append(number)
        path.append(current)
        previous = number
    return numbers, path, current


# inductance: partial self and mutual inductances of the straight pieces
# (Greenhouse's method for planar spirals, with the mutual terms of any two
# pieces from Neumann's formula over filaments spread across each width)

_GAUSS_X, _GAUSS_W = np.polynomial.legendre.leggauss(12)
_BREAKS = np.array([0.0, 0.02, 0.1, 0.3, 0.5, 0.7, 0.9, 0.98, 1.0])


def _quadrature():
    nodes, weights = [], []
    for low, high in zip(_BREAKS, _BREAKS[1:]):
        nodes.append(low + (high - low) * (_GAUSS_X + 1) / 2)
        weights.append((high - low) / 2 * _GAUSS_W)
    return np.concatenate(nodes), np.concatenate(weights)


_T, _W = _quadrature()


def self_inductance(length, width, thickness):
    """Partial self-inductance of a straight bar (Greenhouse, after Grover), SI units."""
    if length <= 0:
        return 0.0
    return MU0 * length / (2 * math.pi) * (
        math.log(2 * length / (width + thickness)) + 0.50049 + (width + thickness) / (3 * length))


def _filaments(piece, z):
    """Filament end points (n, 2, 3) across the strip's width, in metres."""
    start = piece.start * 1e-9
    end = piece.end * 1e-9
    direction = (end - start) / np.hypot(*(end - start))
    normal = np.array([-direction[1], direction[0]])
    offsets = (np.arange(FILAMENTS) + 0.5) / FILAMENTS - 0.5
    out = []
    for offset in offsets * piece.width * 1e-9:
        shift = normal * offset
        out.append([[*(start + shift), z], [*(end + shift), z]])
    return np.array(out)


def filament_mutual(a0, a1, b0, b1):
    """Neumann's mutual inductance of two straight filaments, SI units.

    The inner integral along b is done exactly (the potential of a uniform
    line); the outer one by graded Gauss-Legendre along a.
    """
    la = np.linalg.norm(a1 - a0)
    lb = np.linalg.norm(b1 - b0)
    ea = (a1 - a0) / la
    eb = (b1 - b0) / lb
    cosine = float(np.dot(ea, eb))
    if abs(cosine) < 1e-12:
        return 0.0
    points = a0[None, :] + np.outer(_T * la, ea)
    u0 = (b0[None, :] - points) @ eb
    u1 = u0 + lb
    rel = b0[None, :] - points
    rho2 = np.maximum(np.einsum("ij,ij->i", rel, rel) - u0 ** 2, 0.0)
    floor = (1e-3 * min(la, lb)) ** 2
    rho2 = np.maximum(rho2, floor)
    potential = np.arcsinh(u1 / np.sqrt(rho2)) - np.arcsinh(u0 / np.sqrt(rho2))
    return MU0 / (4 * math.pi) * cosine * la * float(np.dot(_W, potential))


def mutual(piece_a, piece_b, image=True):
    """Mutual inductance of two pieces, less that of b's image in the grounded backside."""
    za = _centre_height(piece_a.metal)
    zb = _centre_height(piece_b.metal)
    fa = _filaments(piece_a, za)
    fb = _filaments(piece_b, zb)
    total = 0.0
    for a0, a1 in fa:
        for b0, b1 in fb:
            total += filament_mutual(a0, a1, b0, b1)
    if image:
        mirrored = fb.copy()
        mirrored[:, :, 2] = -2 * SUBSTRATE_DEPTH - zb
        for a0, a1 in fa:
            for b0, b1 in mirrored:
                total -= filament_mutual(a0, a1, b0, b1)
    return total / (len(fa) * len(fb))


def image_inductance(piece):
    """The (negative) mutual inductance of a piece with its own image."""
    z = _centre_height(piece.metal)
    fa = _filaments(piece, z)
    mirrored = fa.copy()
    mirrored[:, :, 2] = -2 * SUBSTRATE_DEPTH - z
    total = sum(filament_mutual(a0, a1, b0, b1) for a0, a1 in fa for b0, b1 in mirrored)
    return -total / len(fa) ** 2


def _centre_height(metal):
    return BOTTOM[metal] + METAL[metal]["thickness"] / 2


def _split_index(winding):
    """Where a winding is cut in two: at its tap, or at the joint nearest half its length."""
    if "c" in winding.taps:
        return winding.taps["c"][0]
    lengths = np.cumsum([piece.length for piece in winding.chain])
    return int(np.argmin(abs(lengths[:-1] - lengths[-1] / 2))) + 1


def _sections(winding):
    """Every winding is two sections, a to its middle (the tap if it has one) and on to b."""
    index = _split_index(winding)
    return [winding.chain[:index], winding.chain[index:]]


def _nearest_node(winding, piece_index):
    """a, mid or b: the node nearest the middle of a piece along the winding."""
    lengths = np.cumsum([piece.length for piece in winding.chain])
    middle = (lengths[piece_index] - winding.chain[piece_index].length / 2) / lengths[-1]
    return ("a", "_mid", "b")[int(np.argmin([abs(middle), abs(middle - 0.5), abs(middle - 1)]))]


def inductance_matrix(drawing):
    """Section names and their partial-inductance matrix, in H."""
    names, groups = [], []
    for name, winding in drawing.windings.items():
        sections = _sections(winding)
        for number, pieces in enumerate(sections):
            names.append(f"{name}{number + 1}")
            groups.append(pieces)
    everything = [(g, p) for g, pieces in enumerate(groups) for p in pieces]
    matrix = np.zeros((len(groups), len(groups)))
    for i, (group_a, piece_a) in enumerate(everything):
        thickness = METAL[piece_a.metal]["thickness"]
        matrix[group_a, group_a] += self_inductance(piece_a.length * 1e-9, piece_a.width * 1e-9,
                                                    thickness) + image_inductance(piece_a)
        for group_b, piece_b in everything[i + 1:]:
            value = mutual(piece_a, piece_b)
            matrix[group_a, group_b] += value
            matrix[group_b, group_a] += value
    return names, matrix


def winding_inductance(names, matrix, drawing):
    """Whole-winding L (a to b) and signed k between windings, from the sections."""
    members = {}
    for index, section in enumerate(names):
        owner = section[:-1]
        members.setdefault(owner, []).append(index)
    order = list(drawing.windings)
    reduced = np.array([[matrix[np.ix_(members[a], members[b])].sum() for b in order]
                        for a in order])
    coupling = reduced / np.sqrt(np.outer(np.diag(reduced), np.diag(reduced)))
    return order, reduced, coupling


# resistance

def skin_depth(resistivity, frequency):
    return math.sqrt(resistivity / (math.pi * frequency * MU0))


def strip_resistance(length, width, metal, frequency=None, metal_res=1.0, temperature=27.0):
    """R of a strip: DC, or with the current in a skin of depth delta around its perimeter."""
    data = METAL[metal]
    resistivity = data["sheet"] * data["thickness"] * metal_res * (
        1 + data["tc1"] * (temperature - 27.0))
    thickness = data["thickness"]
    area = width * thickness
    if frequency:
        delta = skin_depth(resistivity, frequency)
        if 2 * delta < min(width, thickness):
            area = 2 * delta * (width + thickness - 2 * delta)
    return resistivity * length / area


def piece_resistance(piece, **conditions):
    main = strip_resistance(piece.length * 1e-9, piece.width * 1e-9, piece.metal, **conditions)
    if not piece.shunt:
        return main
    under = strip_resistance(piece.length * 1e-9, piece.width * 1e-9, piece.shunt, **conditions)
    return main * under / (main + under)


def winding_resistance(winding, **conditions):
    pieces = sum(piece_resistance(piece, **conditions) for piece in winding.chain)
    vias = sum(TOPVIA2["resistance"] / count for count in winding.vias)
    return pieces + vias


# capacitance

def oxide_capacitance(winding):
    """Metal-to-substrate capacitance through the oxide, from each piece's area."""
    total = 0.0
    for piece in winding.chain:
        area = piece.length * piece.width * 1e-18
        total += OXIDE_PERMITTIVITY * EPS0 * area / BOTTOM[piece.metal]
    return total


def substrate_network(winding):
    """Shunt C and R of the silicon between the winding and the grounded backside.

    A narrow strip far above its ground spreads its field well beyond its own
    width, so C per length follows Hammerstad's microstrip formula,
    C' = eps_eff / (c Z), Z = 60 ln(8h/w + w/4h) / sqrt(eps_eff), with
    eps_eff = (eps_si + 1) / 2 for w << h. The silicon conducts, so R = eps / (sigma C)
    from its dielectric relaxation time. Each winding is taken alone.
    """
    effective = (SILICON_PERMITTIVITY + 1) / 2
    capacitance = 0.0
    for piece in winding.chain:
        height = SUBSTRATE_DEPTH + BOTTOM[piece.metal]
        width = piece.width * 1e-9
        logarithm = math.log(8 * height / width + width / (4 * height))
        capacitance += effective * piece.length * 1e-9 / (299792458.0 * 60 * logarithm)
    relaxation = SILICON_PERMITTIVITY * EPS0 * SUBSTRATE_RESISTIVITY
    return capacitance, relaxation / capacitance


def interwinding_capacitance(first, second):
    """Overlap on different metals through the 2.8 um isolator, plus the side walls of
    parallel neighbours on one metal, gathered at the nearest nodes of each winding."""
    gap_between = BOTTOM["TopMetal2"] - BOTTOM["TopMetal1"] - METAL["TopMetal1"]["thickness"]
    out = {}
    for i, a in enumerate(first.chain):
        for j, b in enumerate(second.chain):
            overlap, distance = _parallel_overlap(a, b)
            if overlap <= 0:
                continue
            value = 0.0
            if a.metal != b.metal:
                width = _width_overlap(a, b)
                if width > 0:
                    value = OXIDE_PERMITTIVITY * EPS0 * overlap * width * 1e-18 / gap_between
            elif distance < 3 * max(a.width, b.width):
                edge = distance - (a.width + b.width) / 2
                if edge > 0:
                    thickness = METAL[a.metal]["thickness"]
                    value = OXIDE_PERMITTIVITY * EPS0 * thickness * overlap / edge
            if value:
                key = (_nearest_node(first, i), _nearest_node(second, j))
                out[key] = out.get(key, 0.0) + value
    return out


def _parallel_overlap(a, b):
    """Length (nm) over which two parallel pieces run side by side, and their distance."""
    da = (a.end - a.start) / a.length
    db = (b.end - b.start) / b.length
    if abs(da[0] * db[1] - da[1] * db[0]) > 1e-9:
        return 0.0, 0.0
    normal = np.array([-da[1], da[0]])
    distance = abs(float(np.dot(b.start - a.start, normal)))
    ta = sorted([0.0, a.length])
    tb = sorted([float(np.dot(b.start - a.start, da)), float(np.dot(b.end - a.start, da))])
    return max(0.0, min(ta[1], tb[1]) - max(ta[0], tb[0])), distance


def _width_overlap(a, b):
    _, distance = _parallel_overlap(a, b)
    low = max(-a.width / 2, distance - b.width / 2)
    high = min(a.width / 2, distance + b.width / 2)
    return max(0.0, high - low)


# eddy loss that a neighbouring winding adds

def normal_field(source_pieces, point):
    """B_z (T per A) at a point on TopMetal2's centre plane from unit current in the pieces
    (Biot-Savart over each piece's filaments)."""
    total = 0.0
    for piece in source_pieces:
        for a0, a1 in _filaments(piece, _centre_height(piece.metal)):
            total += _segment_bz(a0, a1, point) / FILAMENTS
    return total


def _segment_bz(a0, a1, point):
    length = np.linalg.norm(a1 - a0)
    direction = (a1 - a0) / length
    rel = point - a0
    along = float(np.dot(rel, direction))
    perpendicular = rel - along * direction
    distance = np.linalg.norm(perpendicular)
    if distance < 1e-9:
        return 0.0
    sine_end = (length - along) / math.hypot(length - along, distance)
    sine_start = -along / math.hypot(along, distance)
    magnitude = MU0 / (4 * math.pi * distance) * (sine_end - sine_start)
    return magnitude * float(np.cross(direction, perpendicular / distance)[2])


def eddy_resistance(source, neighbours, frequency=DESIGN_FREQUENCY):
    """Series R that eddy currents in neighbouring windings' metal add to a winding.

    Each neighbour piece is taken as a strip that expels the normal field, with
    the current crowded in a skin of depth delta at its edges:
    P / l = Rs a (ln(2a / delta) - 2) <H^2> for a half-width a and sheet
    resistance Rs = rho / delta, with <H^2> the mean square of the normal field
    across the strip per ampere peak.
    """
    total = 0.0
    for neighbour in neighbours:
        for piece in neighbour.chain:
            data = METAL[piece.metal]
            resistivity = data["sheet"] * data["thickness"]
            delta = skin_depth(resistivity, frequency)
            half = piece.width * 1e-9 / 2
            if half <= delta:
                continue
            middle = (piece.start + piece.end) / 2 * 1e-9
            direction = (piece.end - piece.start) / piece.length
            normal = np.array([-direction[1], direction[0]])
            offsets = ((np.arange(FILAMENTS) + 0.5) / FILAMENTS - 0.5) * 2 * half
            squares = [normal_field(source.chain, np.array([*(middle + normal * offset),
                                                            _centre_height(piece.metal)])) ** 2
                       for offset in offsets]
            field_squared = float(np.mean(squares)) / MU0 ** 2
            power = resistivity / delta * half * (math.log(2 * half / delta) - 2) \
                * field_squared * piece.length * 1e-9
            total += 2 * power
    return total


# the whole model

@dataclass
class Model:
    drawing: Drawing
    sections: list
    matrix: np.ndarray
    windings: list
    inductance: np.ndarray
    coupling: np.ndarray
    resistance_dc: dict
    resistance_ac: dict
    eddy: dict
    oxide: dict
    substrate: dict
    interwinding: dict

    def quality(self, name, frequency=DESIGN_FREQUENCY):
        index = self.windings.index(name)
        resistance = self.resistance_ac[name] + self.eddy[name]
        return 2 * math.pi * frequency * self.inductance[index, index] / resistance


def build_model(drawing, frequency=DESIGN_FREQUENCY):
    sections, matrix = inductance_matrix(drawing)
    order, reduced, coupling = winding_inductance(sections, matrix, drawing)
    windings = drawing.windings
    resistance_dc = {n: winding_resistance(w) for n, w in windings.items()}
    resistance_ac = {n: winding_resistance(w, frequency=frequency) for n, w in windings.items()}
    eddy = {n: eddy_resistance(w, [o for m, o in windings.items() if m != n], frequency)
            for n, w in windings.items()}
    oxide = {n: oxide_capacitance(w) for n, w in windings.items()}
    substrate = {n: substrate_network(w) for n, w in windings.items()}
    interwinding = {}
    for i, a in enumerate(order):
        for b in order[i + 1:]:
            interwinding[(a, b)] = interwinding_capacitance(windings[a], windings[b])
    return Model(drawing, sections, matrix, order, reduced, coupling, resistance_dc,
                 resistance_ac, eddy, oxide, substrate, interwinding)


# SPICE subcircuit

MODEL_PREFIX = "coilmodel_"


def _resistance_expression(pieces, frequency):
    """R of a run of pieces at temperature and metal_res, with the skin depth recomputed."""
    groups = {}
    for piece in pieces:
        key = (piece.metal, round(piece.width), piece.shunt)
        groups[key] = groups.get(key, 0.0) + piece.length * 1e-9
    terms = []
    for (metal, width, shunt), length in sorted(groups.items()):
        strips = [_strip_expression(metal, width * 1e-9, length, frequency)]
        if shunt:
            strips.append(_strip_expression(shunt, width * 1e-9, length, frequency))
            terms.append(f"(({strips[0]})*({strips[1]})/(({strips[0]})+({strips[1]})))")
        else:
            terms.append(f"({strips[0]})")
    return "+".join(terms) if terms else "0"


def _strip_expression(metal, width, length, frequency):
    data = METAL[metal]
    return (f"rstrip({data['sheet']:.6e},{data['tc1']:.6e},{data['thickness']:.6e},"
            f"{width:.6e},{length:.6e})")


def _strip_function(frequency):
    """R of a strip of sheet R rs, TC tc, thickness t, width w and length len."""
    rho = "(rs*t*metal_res*(1+tc*(temper-27)))"
    delta = f"sqrt({rho}/(pi*{frequency:.6e}*{MU0:.9e}))"
    return f".func rstrip(rs,tc,t,w,len) {{{rho}*len/(2*{delta}*(w+t-2*{delta}))}}"


def _ports(drawing):
    """The subcircuit's pins in order: a, b and any tap c of each winding."""
    ports = []
    for winding_name, winding in drawing.windings.items():
        ports += [f"{winding_name}a", f"{winding_name}b"]
        if "c" in winding.taps:
            ports.append(f"{winding_name}c")
    return ports


def spice_model(model, frequency=DESIGN_FREQUENCY, source=""):
    """The model as one subcircuit; R at `frequency`, metal_res and temper left as expressions."""
    drawing = model.drawing
    name = MODEL_PREFIX + drawing.cell
    lines = [f"* lumped model of coil {drawing.cell}, generated by livtank.coil"
             + (f" from {source}" if source else ""),
             f"* geometry sha256 {drawing.digest}",
             f"* R at {frequency / 1e9:g} GHz with the skin effect; metal_res and temper "
             "are read from the deck"]
    for index, winding_name in enumerate(model.windings):
        lines.append(f"* {winding_name}: L {model.inductance[index, index] * 1e12:.2f} pH, "
                     f"Rdc {model.resistance_dc[winding_name]:.4f} ohm, "
                     f"R {model.resistance_ac[winding_name]:.4f} ohm, "
                     f"eddy {model.eddy[winding_name]:.4f} ohm, Q {model.quality(winding_name):.2f}")
    lines.append(f".subckt {name} {' '.join(_ports(drawing))} sub")
    lines.append(_strip_function(frequency))

    # series branches, one inductor per section
    inductors = []
    for winding_name, winding in drawing.windings.items():
        sections = _sections(winding)
        nodes = [f"{winding_name}a", f"{winding_name}_mid", f"{winding_name}b"]
        eddy = model.eddy[winding_name] / len(sections)
        via_share = sum(TOPVIA2["resistance"] / count for count in winding.vias) / len(sections)
        for number, pieces in enumerate(sections):
            label = f"{winding_name}{number + 1}"
            inner = f"{label}_x"
            expression = _resistance_expression(pieces, frequency)
            lines.append(f"R{label} {nodes[number]} {inner} "
                         f"r={{{expression}+{eddy + via_share:.6e}}}")
            lines.append(f"L{label} {inner} {nodes[number + 1]} "
                         f"{model.matrix[model.sections.index(label)][model.sections.index(label)]:.6e}")
            inductors.append(label)
        if "c" in winding.taps:
            _, tap = winding.taps["c"]
            lines.append(f"R{winding_name}_tap {winding_name}_mid {winding_name}c "
                         f"r={{{_resistance_expression(tap, frequency)}}}")

        # oxide and silicon under each end of each section
        capacitance = model.oxide[winding_name] / len(sections) / 2
        silicon_c, silicon_r = model.substrate[winding_name]
        for position, node in enumerate(nodes):
            share = 2 if 0 < position < len(nodes) - 1 else 1
            lines.append(f"C{winding_name}_ox{position} {node} {winding_name}_si{position} "
                         f"{capacitance * share:.6e}")
            lines.append(f"C{winding_name}_si{position} {winding_name}_si{position} sub "
                         f"{silicon_c * share / (2 * len(sections)):.6e}")
            lines.append(f"R{winding_name}_si{position} {winding_name}_si{position} sub "
                         f"{silicon_r * 2 * len(sections) / share:.6e}")

    # couplings between every pair of sections
    for i, first in enumerate(inductors):
        for second in inductors[i + 1:]:
            a, b = model.sections.index(first), model.sections.index(second)
            k = model.matrix[a, b] / math.sqrt(model.matrix[a, a] * model.matrix[b, b])
            lines.append(f"K{first}_{second} L{first} L{second} {k:.6f}")

    # capacitance between windings, at the nearest nodes of each
    for (first, second), values in model.interwinding.items():
        for (end_first, end_second), value in sorted(values.items()):
            lines.append(f"C{first}{end_first}_{second}{end_second} {first}{end_first} "
                         f"{second}{end_second} {value:.6e}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def model_digest(spice_text):
    for line in spice_text.splitlines():
        if line.startswith("* geometry sha256 "):
            return line.split()[-1]
    raise CoilError("the model names no geometry")


def check_model(spice_text, layout, cell):
    """A model must come from exactly the drawn geometry."""
    drawn = geometry_digest(layout, cell)
    named = model_digest(spice_text)
    if named != drawn:
        raise CoilError(f"model of {cell.name} was made for geometry {named[:12]}, "
                        f"the drawing is {drawn[:12]}: the model is stale")


def model_impedance(model, frequencies, workdir, ngspice="ngspice"):
    """Z of the written subcircuit between each winding's pins, by ngspice.

    One copy of the coil is excited at each port with 1 A into its a pin, the
    other ports left open, as the field solver's ports see it; sub is ground.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    name = MODEL_PREFIX + model.drawing.cell
    (workdir / "model.sp").write_text(spice_model(model))
    windings = model.windings
    pins = _ports(model.drawing)
    lines = [f"* impedance of {name}", ".param metal_res=1", ".include model.sp"]
    for copy, excited in enumerate(windings):
        nodes = [f"{pin}_{copy}" for pin in pins]
        lines.append(f"X{copy} {' '.join(nodes)} 0 {name}")
        lines += [f"Rleak_{node} {node} 0 1e9" for node in nodes]
        lines.append(f"I{copy} {excited}b_{copy} {excited}a_{copy} dc 0 ac 1")
    vectors = []
    steps = sorted(frequencies)
    if len(steps) > 1 and not all(math.isclose(b - a, steps[1] - steps[0], rel_tol=1e-9)
                                  for a, b in zip(steps, steps[1:])):
        raise CoilError("frequencies must be evenly spaced")
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"ac lin {len(steps)} {steps[0]:.6e} {steps[-1]:.6e}"]
    for copy in range(len(windings)):
        for row, winding_name in enumerate(windings):
            vector = f"z{row}_{copy}"
            lines.append(f"let {vector} = v({winding_name}a_{copy}) - v({winding_name}b_{copy})")
            vectors.append(vector)
    lines += [f"wrdata z.txt {' '.join(vectors)}", ".endc", ".end"]
    (workdir / "impedance.sp").write_text("\n".join(lines) + "\n")
    output = workdir / "z.txt"
    if output.exists():
        output.unlink()
    completed = subprocess.run([ngspice, "-b", "impedance.sp"], cwd=workdir, capture_output=True,
                               text=True, timeout=600)
    if completed.returncode != 0 or not output.exists():
        raise CoilError(f"ngspice failed on the coil model:\n{completed.stdout[-1500:]}"
                        f"{completed.stderr[-1500:]}")
    rows = [line.split() for line in output.read_text().splitlines()[1:] if line.strip()]
    count = len(windings)
    z = []
    for frequency, row in zip(steps, rows):
        values = [float(v) for v in row]
        if len(values) != 1 + 2 * count * count or not math.isclose(values[0], frequency,
                                                                    rel_tol=1e-6):
            raise CoilError(f"ngspice wrote an unexpected line: {' '.join(row)}")
        matrix = np.zeros((count, count), complex)
        for index in range(count * count):
            copy, row_index = divmod(index, count)
            matrix[row_index, copy] = values[1 + 2 * index] + 1j * values[2 + 2 * index]
        z.append(matrix)
    if len(z) != len(steps):
        raise CoilError(f"ngspice gave {len(z)} of {len(frequencies)} frequencies")
    return z

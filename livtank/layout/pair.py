"""Common-centroid differential pair.

Each side is split into two-finger units (source, gate, drain, gate, source)
placed ABBA along one row, so both halves share one centroid. A units have
their gate bar above the row and B units are the same cell mirrored, so the
gates of A and of B reach buses at the same distance above and below. The
drains and sources of each side run to buses on the side opposite its gate.
Dummy units at both ends have every terminal on the ring.
"""

from dataclasses import dataclass

import klayout.db as kdb

from . import tech
from .mos import Mos
from .rings import guard_ring, RING_WIDTH
from .tech import LayoutError, box, label
from .vias import via1

UNIT_FINGERS = 2
UNIT_GAP = 400
BUS_WIDTH = 700
BUS_SPACE = 400
BUS_OFFSET = 800
PAD = tech.VIA1 + 2 * tech.VIA1_ENC
STRAP = 200


def abba(units):
    """Unit sequence for `units` per side: ABBA repeated."""
    if units < 2 or units % 2:
        raise LayoutError(f"{units} units per side cannot be placed common-centroid "
                          "(an even count of two-finger units is needed)")
    return "".join("AB" if i % 2 == 0 else "BA" for i in range(units))


@dataclass(frozen=True)
class PairSpec:
    """Width per finger and length in um, fingers per side, dummy fingers per end."""

    finger_width: float
    fingers: int
    length: float
    dummies: int = 2

    def validate(self):
        if not isinstance(self.fingers, int) or self.fingers < 1:
            raise LayoutError(f"fingers = {self.fingers!r} must be a positive integer")
        if self.fingers % (2 * UNIT_FINGERS):
            raise LayoutError(
                f"{self.fingers} fingers per side cannot be common-centroid: "
                f"a multiple of {2 * UNIT_FINGERS} is needed")
        if not isinstance(self.dummies, int) or self.dummies < 1:
            raise LayoutError(f"dummies = {self.dummies!r}: at least one dummy finger "
                              "is needed at each end")
        unit = Mos.from_um("n", self.finger_width, self.length, UNIT_FINGERS)
        dummy = Mos.from_um("n", self.finger_width, self.length, self.dummies)
        return unit, dummy

    @property
    def width(self):
        return self.finger_width * self.fingers


def _bus_span(index, above, row_top):
    """y range of bus `index` on one side of the row."""
    if above:
        low = row_top + BUS_OFFSET + index * (BUS_WIDTH + BUS_SPACE)
        return low, low + BUS_WIDTH
    high = -BUS_OFFSET - index * (BUS_WIDTH + BUS_SPACE)
    return high - BUS_WIDTH, high


def draw_pair(layout, name, spec, nets=("a", "b"), order=None):
    """Draw the pair into a new cell; ports are g<x>, d<x>, s<x> for each side and vss.

    `order` overrides the unit sequence (A and B letters), for tests.
    """
    unit, dummy = spec.validate()
    units = spec.fingers // UNIT_FINGERS
    if order is None:
        order = abba(units)
    elif sorted(order) != sorted(abba(units)):
        raise LayoutError(f"order {order!r} does not hold {units} units of each side")
    cell = layout.create_cell(name)
    unit_cell = unit.draw(layout, f"{name}_unit")
    dummy_cell = dummy.draw(layout, f"{name}_dummy")
    row_top = unit.finger_width

    # row placement
    placements = []
    x = 0
    for kind in ["D"] + list(order) + ["D"]:
        device = dummy if kind == "D" else unit
        placements.append((kind, x, device))
        x += device.active_length + UNIT_GAP
    row_right = x - UNIT_GAP

    # buses: gate nearest the row, then drain, then source
    side_a, side_b = nets
    buses = {}
    for index, role in enumerate(("g", "d", "s")):
        buses[f"{role}{side_a}"] = _bus_span(index, role == "g", row_top)
        buses[f"{role}{side_b}"] = _bus_span(index, role != "g", row_top)

    top = max(span[1] for span in buses.values())
    bottom = min(span[0] for span in buses.values())
    devices = kdb.Box(0, bottom, row_right, top)
    ring_box = guard_ring(cell, layout, devices, "n")
    ring_inner = ring_box.enlarged(-RING_WIDTH, -RING_WIDTH)

    for key, (low, high) in buses.items():
        box(cell, layout, "Metal2", ring_box.left, low, ring_box.right, high)
        label(cell, layout, "Metal2", key,
              kdb.Box(ring_box.left, low, ring_box.left + RING_WIDTH, high))

    for kind, x, device in placements:
        if kind == "D":
            _place_dummy(cell, layout, dummy_cell, device, x, ring_inner,
                         toward_left=(x == 0))
            continue
        side = side_a if kind == "A" else side_b
        _place_unit(cell, layout, unit_cell, device, x, kind == "B", buses, side)

    label(cell, layout, "Metal1", "vss",
          kdb.Box(ring_box.left, ring_box.bottom, ring_box.right, ring_box.bottom + RING_WIDTH))
    cell.shapes(tech.layer(layout, "prBoundary")).insert(ring_box)
    return cell


def _place_unit(cell, layout, unit_cell, device, x, mirrored, buses, side):
    w = device.finger_width
    if mirrored:
        # mirror about the row's centre line
        trans = kdb.Trans(kdb.Trans.M0, kdb.Vector(x, w))
    else:
        trans = kdb.Trans(kdb.Vector(x, 0))
    cell.insert(kdb.CellInstArray(unit_cell.cell_index(), trans))

    def flip(y):
        return w - y if mirrored else y

    # gate: stub from the gate bar to the gate bus
    gate = device.gate_metal()
    centre = x + (gate.left + gate.right) // 2
    low, high = buses[f"g{side}"]
    _stub(cell, layout, centre, flip(gate.center().y), low, high)

    # sources and drains: strips run to the far side
    for index in range(device.fingers + 1):
        left, right = device.strip_x(index)
        role = "s" if index % 2 == 0 else "d"
        low, high = buses[f"{role}{side}"]
        _stub(cell, layout, x + (left + right) // 2, flip(device.strip_bottom), low, high)


def _stub(cell, layout, centre, start, low, high):
    """Metal1 from y=start to the bus, with a via landing on the bus."""
    half = PAD // 2
    end = high if low > start else low
    box(cell, layout, "Metal1", centre - tech.M1_WIDTH // 2, start, centre + tech.M1_WIDTH // 2, end)
    via1(cell, layout, centre - half, low, centre + half, high)


def _place_dummy(cell, layout, dummy_cell, device, x, ring_inner, toward_left):
    cell.insert(kdb.CellInstArray(dummy_cell.cell_index(), kdb.Trans(kdb.Vector(x, 0))))
    outward = ring_inner.left if toward_left else ring_inner.right

    def to_ring(y1, y2, start, end):
        if toward_left:
            box(cell, layout, "Metal1", outward - tech.M1_WIDTH, y1, end, y2)
        else:
            box(cell, layout, "Metal1", start, y1, outward + tech.M1_WIDTH, y2)

    gate = device.gate_metal()
    to_ring(gate.bottom, gate.top, x + gate.left, x + gate.right)

    strap_top = -tech.GAT_ENDCAP - tech.M1_SPACE
    strap_bottom = strap_top - STRAP
    first, _ = device.strip_x(0)
    _, last = device.strip_x(device.fingers)
    for index in range(device.fingers + 1):
        left, right = device.strip_x(index)
        box(cell, layout, "Metal1", x + left, strap_bottom, x + right, device.strip_top)
    to_ring(strap_bottom, strap_top, x + first, x + last)

#!/usr/bin/env python3
"""Guard-ring rule: every gate of a named cell lies inside a closed, contacted tap ring.

NMOS gates need a p+ ring (Activ and pSD outside NWell); PMOS gates need an
n+ ring inside NWell. Both the ring's diffusion and its Metal1 must close
around the gates, and the diffusion must carry contacts.
"""

import argparse
import sys

import klayout.db as kdb

from livtank.layout import tech
from livtank.layout.inspect import InspectError, read


def _inside(iterator, top, only):
    if only is None or only.cell_index() == top.cell_index():
        return True
    return any(element.cell_inst().cell_index == only.cell_index()
               for element in iterator.path())


def _region(layout, top, name, only=None):
    """Merged shapes of a layer under `top`, or only those drawn inside cell `only`."""
    region = kdb.Region()
    iterator = kdb.RecursiveShapeIterator(layout, top, tech.layer(layout, name))
    while not iterator.at_end():
        shape = iterator.shape()
        if (shape.is_box() or shape.is_polygon() or shape.is_path()) \
                and _inside(iterator, top, only):
            region.insert(shape.polygon.transformed(iterator.trans()))
        iterator.next()
    return region.merged()


def _holes(ring):
    region = kdb.Region()
    for polygon in ring.each():
        for index in range(polygon.holes()):
            region.insert(kdb.Polygon(list(polygon.each_point_hole(index))))
    return region.merged()


def check(gds, top, group):
    """List of problems; an empty list passes. Unreadable input raises InspectError."""
    layout, top_cell = read(gds, top)
    group_cell = layout.cell(group)
    if group_cell is None:
        raise InspectError(f"{gds} has no cell {group}")
    if group_cell.cell_index() != top_cell.cell_index() and \
            group_cell.cell_index() not in top_cell.called_cells():
        raise InspectError(f"{group} is not placed under {top}")

    gates = _region(layout, top_cell, "GatPoly", group_cell) & \
        _region(layout, top_cell, "Activ", group_cell)
    if gates.is_empty():
        raise InspectError(f"{group} has no gates")

    activ = _region(layout, top_cell, "Activ")
    psd = _region(layout, top_cell, "pSD")
    nwell = _region(layout, top_cell, "NWell")
    poly = _region(layout, top_cell, "GatPoly")
    cont = _region(layout, top_cell, "Cont")
    metal1 = _region(layout, top_cell, "Metal1")

    taps = activ - poly
    rings = {
        "n": ((taps & psd) - nwell).merged(),
        "p": ((taps & nwell) - psd).merged(),
    }
    names = {"n": "p+ substrate", "p": "n-well"}
    problems = []
    pmos = gates & nwell
    for kind, kind_gates in (("n", gates - pmos), ("p", pmos)):
        if kind_gates.is_empty():
            continue
        diffusion = rings[kind]
        contacted = diffusion.interacting(cont)
        interior = _holes(contacted)
        enclosed = kind_gates.inside(interior)
        # metal inside the ring is left out, so a plate over the devices neither opens nor closes it
        metal = (metal1 - interior).merged().interacting(contacted)
        if enclosed.count() != kind_gates.count():
            left = kind_gates.count() - enclosed.count()
            problems.append(f"{left} of {kind_gates.count()} gates of {group} are not "
                            f"inside a closed, contacted {names[kind]} ring")
            continue
        covered = kind_gates.inside(_holes(metal))
        if covered.count() != kind_gates.count():
            problems.append(f"the Metal1 of the {names[kind]} ring around {group} is not closed")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--top", required=True)
    parser.add_argument("--group", required=True, help="cell whose gates need the ring")
    args = parser.parse_args(argv)
    try:
        problems = check(args.gds, args.top, args.group)
    except InspectError as error:
        print(f"FAIL guard ring: {error}", file=sys.stderr)
        return 2
    if problems:
        print("FAIL guard ring: " + "; ".join(problems), file=sys.stderr)
        return 1
    print(f"PASS guard ring: every gate of {args.group} in {args.top} is enclosed")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Geometry read back from drawn layouts: gate areas and centroids by net."""

import klayout.db as kdb

from . import tech


class InspectError(RuntimeError):
    """The layout cannot be read or lacks what was asked for."""


def read(gds, top=None):
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise InspectError(f"cannot read {gds}: {error}") from None
    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise InspectError(f"{gds} has {len(tops)} top cells; name one")
        return layout, tops[0]
    cell = layout.cell(top)
    if cell is None:
        raise InspectError(f"{gds} has no cell {top}")
    return layout, cell


def gates_by_net(layout, cell):
    """Map each labelled net to the region of its gates (GatPoly over Activ)."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))

    def drawn(name):
        return l2n.make_layer(tech.layer(layout, name), name)

    activ = drawn("Activ")
    poly = drawn("GatPoly")
    cont = drawn("Cont")
    diffusion = activ - poly
    l2n.register(diffusion, "diffusion")
    for layer in (poly, diffusion, cont):
        l2n.connect(layer)
    l2n.connect(poly, cont)
    l2n.connect(diffusion, cont)

    # the metal stack, with the port labels on each metal's pin layer
    below = cont
    for name in tech.METAL_STACK:
        layer = drawn(name)
        l2n.connect(layer)
        l2n.connect(below, layer)
        if "Via" not in name:
            labels = l2n.make_text_layer(tech.layer(layout, f"{name}.pin"), f"{name}_labels")
            l2n.connect(layer, labels)
        below = layer
    l2n.extract_netlist()

    result = {}
    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise InspectError(f"no circuit extracted for {cell.name}")
    for net in circuit.each_net():
        name = net.name
        if not name:
            continue
        shapes = l2n.shapes_of_net(net, poly, True)
        gates = (shapes & activ).merged()
        if not gates.is_empty():
            result[name] = result.get(name, kdb.Region()) + gates
    return result


def centroid(region):
    """Area-weighted centre of a region, in nm; (area, x, y)."""
    area = 0
    sx = 0.0
    sy = 0.0
    for polygon in region.merged().each():
        for trapezoid in kdb.Region(polygon).decompose_trapezoids().each():
            a = trapezoid.area()
            c = trapezoid.bbox().center()
            # trapezoids from Manhattan shapes are boxes
            area += a
            sx += a * c.x
            sy += a * c.y
    if area == 0:
        raise InspectError("empty region has no centroid")
    return area, sx / area, sy / area


def _net_of(gates, label):
    """The extracted net that carries `label`; a net may carry several labels."""
    names = [name for name in gates if label in name.split(",")]
    return names[0] if names else None


def pair_balance(gds, top, side_a="ga", side_b="gb"):
    """Gate areas and centroids of the two halves of a pair, read from the GDS."""
    layout, cell = read(gds, top)
    gates = gates_by_net(layout, cell)
    nets = {label: _net_of(gates, label) for label in (side_a, side_b)}
    missing = [label for label, net in nets.items() if net is None]
    if missing:
        raise InspectError(f"{top}: no gates on net {', '.join(missing)}")
    if nets[side_a] == nets[side_b]:
        raise InspectError(f"{top}: {side_a} and {side_b} are one net ({nets[side_a]})")
    area_a, xa, ya = centroid(gates[nets[side_a]])
    area_b, xb, yb = centroid(gates[nets[side_b]])
    return {
        "area_a_um2": area_a * 1e-6,
        "area_b_um2": area_b * 1e-6,
        "offset_x_nm": xa - xb,
        "offset_y_nm": ya - yb,
    }


def check_balance(balance, offset_limit_nm, area_limit_pct):
    """Problems with a pair's balance; an empty list passes."""
    problems = []
    for axis in ("x", "y"):
        offset = balance[f"offset_{axis}_nm"]
        if abs(offset) > offset_limit_nm:
            problems.append(f"centroids differ by {offset:.1f} nm in {axis} "
                            f"(limit {offset_limit_nm} nm)")
    area_a = balance["area_a_um2"]
    area_b = balance["area_b_um2"]
    larger = max(area_a, area_b)
    mismatch = 100.0 * abs(area_a - area_b) / larger if larger > 0 else 100.0
    if mismatch > area_limit_pct:
        problems.append(f"gate areas differ by {mismatch:.2f} % (limit {area_limit_pct} %)")
    return problems

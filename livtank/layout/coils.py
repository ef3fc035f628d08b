"""The spiral inductor and the triple-coupled coil, built from octagonal windings."""

from dataclasses import dataclass

import klayout.db as kdb

from .tech import GRID, LayoutError, layer, to_nm
from .winding import (METALS, MIN_SPACE, MIN_WIDTH, Ring, Run, build_winding, corner,
                      draw_run, lead, run_polygons, snap, via_stack)

# layers kept clear of fill and implants under a coil, as the kit's inductors do
KEEPOUT_LAYERS = ("PWell.block", "Activ.nofill", "GatPoly.nofill", "Metal1.nofill",
                  "Metal2.nofill", "Metal3.nofill", "Metal4.nofill", "Metal5.nofill",
                  "TopMetal1.nofill", "TopMetal2.nofill")
LEAD_LENGTH = 20000
MARKER_MARGIN = 5000
PIN_LENGTH = 2000
TERMINAL_GAP = 6000
MAX_GAP = 20000


@dataclass(frozen=True)
class WindingSpec:
    """One winding in um, as a designer gives it: turns, width, spacing, inner diameter."""

    turns: int
    width: float
    spacing: float
    inner: float
    metal: str = "TopMetal2"
    ports: str = "bottom"
    port_gap: float = 0.0
    centre_tap: bool = False
    shunt: bool = False
    pitch: float = 0.0

    def rings(self):
        if not isinstance(self.turns, int) or isinstance(self.turns, bool) or self.turns < 1:
            raise LayoutError(f"turns must be a whole number of at least 1, not {self.turns!r}")
        if self.metal not in METALS:
            raise LayoutError(f"{self.metal} is not a top metal")
        width = to_nm(self.width, "width")
        spacing = to_nm(self.spacing, "spacing")
        inner = to_nm(self.inner, "inner diameter")
        if width % (2 * GRID):
            raise LayoutError(f"width {self.width} um must be a multiple of {2 * GRID} nm")
        if width < MIN_WIDTH[self.metal]:
            raise LayoutError(f"width {self.width} um is below the {self.metal} minimum "
                              f"of {MIN_WIDTH[self.metal] / 1000} um")
        if spacing < MIN_SPACE[self.metal]:
            raise LayoutError(f"spacing {self.spacing} um is below the {self.metal} minimum "
                              f"of {MIN_SPACE[self.metal] / 1000} um")
        if inner <= 0 or inner % (2 * GRID):
            raise LayoutError(f"inner diameter {self.inner} um must be positive and a "
                              f"multiple of {2 * GRID} nm")
        pitch = to_nm(self.pitch, "pitch") if self.pitch else width + spacing
        if pitch < width + spacing:
            raise LayoutError(f"pitch {self.pitch} um is below width plus spacing")
        if pitch % (2 * GRID):
            given = f"pitch {self.pitch} um" if self.pitch else \
                f"width plus spacing ({(width + spacing) / 1000} um)"
            raise LayoutError(f"{given} must be a multiple of {2 * GRID} nm")
        innermost = inner // 2 + width // 2
        return [Ring(innermost + (self.turns - 1 - k) * pitch, width, self.metal)
                for k in range(self.turns)]

    def gap(self):
        width = to_nm(self.width, "width")
        spacing = to_nm(self.spacing, "spacing")
        if self.port_gap:
            gap = to_nm(self.port_gap, "port gap")
        else:
            gap = spacing + (width + 2 * spacing if self.centre_tap and self.turns % 2 == 0 else 0)
        if gap < spacing:
            raise LayoutError(f"port gap {self.port_gap} um is below the spacing")
        half = snap((gap + width) / 2)
        return half


class Coil:
    """Windings placed about one centre, their leads, and the checks that keep them apart."""

    def __init__(self, specs, lead_length=LEAD_LENGTH, drop_leads=False, stubs=False):
        self.specs = dict(specs)
        self.drop_leads = drop_leads
        self.stubs = stubs
        self.windings = {}
        self.runs = {}
        self.vias = {}
        self.pins = {}
        for name, spec in self.specs.items():
            if spec.ports not in ("bottom", "top"):
                raise LayoutError(f"{name}: ports go 'bottom' or 'top', not {spec.ports!r}")
            winding = build_winding(name, spec.rings(), to_nm(spec.spacing, "spacing"),
                                    spec.gap(), spec.shunt)
            if spec.ports == "top":
                winding = winding.mirrored()
            self.windings[name] = winding
        self.reach = {side: max(self._outer_edge(w, side) for w in self.windings.values())
                      for side in ("bottom", "top")}
        self.lead_length = lead_length
        self.ranks = self._rank_leads() if stubs else {}
        for name in self.windings:
            self._add_leads(name)
        self._check_clearances()

    def _rank_leads(self):
        """Leads nearer the axis end first, so the ones outside can turn in over them."""
        groups = {"bottom": [], "top": []}
        for name, winding in self.windings.items():
            (x, _), direction = winding.terminals["a"]
            groups["top" if direction > 0 else "bottom"].append((abs(x), name, "ab"))
            if self.specs[name].centre_tap:
                _, direction = winding.terminals["c"]
                groups["top" if direction > 0 else "bottom"].append((0, name, "c"))
        ranks = {}
        for side, members in groups.items():
            for rank, (_, name, terminals) in enumerate(sorted(members)):
                for terminal in terminals:
                    ranks[(name, terminal)] = rank
        return ranks

    @staticmethod
    def _outer_edge(winding, side):
        ring = winding.rings[0]
        return ring.apothem + ring.width // 2

    def stop(self, side, rank=0):
        widest = max(w.rings[0].width for w in self.windings.values())
        spaced = max(to_nm(spec.spacing, "spacing") for spec in self.specs.values())
        stagger = rank * 2 * (widest + spaced)
        return (1 if side == "top" else -1) * (self.reach[side] + self.lead_length + stagger)

    def _crossings(self, name, x, y_from, direction, width, metal):
        """Spans where a lead must change metal to pass another winding's rings."""
        spans = []
        for other_name, other in self.windings.items():
            if other_name == name:
                continue
            side = "top" if direction > 0 else "bottom"
            for k, ring in enumerate(other.rings):
                y_ring = direction * ring.apothem
                if (y_ring - y_from) * direction <= 0:
                    continue
                if abs(x) < other.gaps[(side, k)] - ring.width // 2:
                    continue
                if abs(x) + width // 2 >= corner(ring.apothem) - ring.width:
                    raise LayoutError(f"{name}: a lead at x = {x / 1000} um meets a corner of "
                                      f"{other_name}, ring {k}")
                if ring.metal != metal:
                    continue
                clearance = ring.width // 2 + MIN_SPACE[metal] + width // 2
                spans.append([y_ring - direction * clearance, y_ring + direction * clearance])
        spans.sort(key=lambda span: direction * span[0])
        merged = []
        for span in spans:
            if merged and (span[0] - merged[-1][1]) * direction < 2 * width:
                merged[-1][1] = span[1]
            else:
                merged.append(span)
        return [tuple(span) for span in merged]

    def _add_leads(self, name):
        spec = self.specs[name]
        winding = self.windings[name]
        runs = list(winding.runs)
        vias = list(winding.vias)
        width = winding.rings[0].width
        metal = winding.rings[0].metal
        ends = {}
        wanted = ["a", "b"] + (["c"] if spec.centre_tap else [])
        if spec.centre_tap and spec.turns > 2:
            raise LayoutError(f"{name}: a centre tap needs one or two turns; with more it "
                              "would cross the winding's own crossing")
        for terminal in wanted:
            (x, y), direction = winding.terminals[terminal]
            side = "top" if direction > 0 else "bottom"
            rank = self.ranks.get((name, terminal), 0)
            stop = self.stop(side, rank)
            spans = self._crossings(name, x, y, direction, width, metal)
            drop = None
            if terminal in ("a", "b") and (self.drop_leads or metal != "TopMetal2"):
                # the kit's inductor3 takes LA and LB on TopMetal1, and a TopMetal1
                # winding ends on TopMetal2 like the others
                drop = stop - direction * (width + PIN_LENGTH)
            anchor = y - direction * (width // 2) if terminal == "c" else y
            lead_runs, lead_vias = lead((x, y), direction, stop, width, spans, metal, drop, anchor)
            vias.extend(lead_vias)
            if terminal == "c":
                runs.extend(lead_runs)
            elif lead_runs[0].metal != metal:
                runs = _land(runs, lead_runs)
            else:
                runs = _join(runs, lead_runs)
            ends[terminal] = (x, stop, direction, lead_runs[-1].metal)
            if terminal != "c" and self.stubs and (rank > 0 or 2 * abs(x) - width > MAX_GAP):
                # a stub turns the lead in over the leads inside, to a gap a port can span
                tip = (1 if x > 0 else -1) * snap((TERMINAL_GAP + width) / 2)
                if abs(tip) >= abs(x):
                    raise LayoutError(f"{name}: port gap already narrower than a stub's")
                for run in runs:
                    if tuple(run.points[-1]) == (x, stop) and run.end == "flat":
                        run.points.append((tip, stop))
                        break
                    if tuple(run.points[0]) == (x, stop) and run.start == "flat":
                        run.points.insert(0, (tip, stop))
                        break
                else:
                    raise LayoutError(f"{name}: lead end not found for its stub")
                ends[terminal] = (tip, stop, 0, run.metal)
        self.runs[name] = runs
        self.vias[name] = vias
        for terminal, (x, stop, direction, end_metal) in ends.items():
            if direction:
                y1 = stop - direction * PIN_LENGTH
                pin_box = kdb.Box(x - width // 2, min(y1, stop), x + width // 2, max(y1, stop))
            else:
                x1 = x - PIN_LENGTH if x < 0 else x + PIN_LENGTH
                pin_box = kdb.Box(min(x, x1), stop - width // 2, max(x, x1), stop + width // 2)
            self.pins[f"{name}{terminal}"] = (end_metal, pin_box)

    def regions(self, name):
        out = {metal: kdb.Region() for metal in METALS}
        for run in self.runs[name]:
            for polygon in run_polygons(run):
                out[run.metal].insert(polygon)
        for region in out.values():
            region.merge()
        return out

    def _check_clearances(self):
        self.drawn = drawn = {name: self.regions(name) for name in self.windings}
        for name, regions in drawn.items():
            for metal, region in regions.items():
                narrow = region.width_check(MIN_WIDTH[metal] - 1)
                close = region.space_check(MIN_SPACE[metal])
                for found, what in ((narrow, "narrower than"), (close, "closer than")):
                    if not found.is_empty():
                        where = next(iter(found.each())).first.p1
                        raise LayoutError(f"{name}: {metal} {what} its minimum near "
                                          f"({where.x / 1000}, {where.y / 1000}) um")
        names = list(drawn)
        for i, first in enumerate(names):
            for second in names[i + 1:]:
                for metal in METALS:
                    a, b = drawn[first][metal], drawn[second][metal]
                    if not (a & b).is_empty():
                        raise LayoutError(f"{first} and {second} overlap on {metal}")
                    close = a.separation_check(b, MIN_SPACE[metal])
                    if not close.is_empty():
                        where = next(iter(close.each())).first.p1
                        raise LayoutError(f"{first} and {second} are closer than the {metal} "
                                          f"space near ({where.x / 1000}, {where.y / 1000}) um")

    def draw(self, cell, labels=None):
        layout = cell.layout()
        for name in self.windings:
            for run in self.runs[name]:
                draw_run(cell, run)
            for centre, size in self.vias[name]:
                via_stack(cell, centre, size)
        for pin, (metal, pin_box) in self.pins.items():
            text = (labels or {}).get(pin, pin)
            cell.shapes(layer(layout, f"{metal}.pin")).insert(pin_box)
            centre = pin_box.center()
            cell.shapes(layer(layout, f"{metal}.pin")).insert(kdb.Text(text, centre.x, centre.y))
        return cell

    def outline(self, margin=MARKER_MARGIN):
        """Chamfered box around everything drawn."""
        extent = kdb.Box()
        for regions in self.drawn.values():
            for region in regions.values():
                extent += region.bbox()
        extent = extent.enlarged(margin, margin)
        return _chamfered_box(max(abs(extent.left), abs(extent.right)), -extent.bottom,
                              extent.top)

    def marker(self, margin=MARKER_MARGIN):
        """Chamfered box around the windings whose bottom and top edges cross the pins."""
        return _chamfered_box(max(self.reach.values()) + margin,
                              self.reach["bottom"] + self.lead_length - PIN_LENGTH // 2,
                              self.reach["top"] + self.lead_length - PIN_LENGTH // 2)


def _chamfered_box(half, bottom, top):
    """Box from -half to half and -bottom to top, with 45 degree corners."""
    chamfer = snap(0.29 * min(half, bottom, top))
    return kdb.Polygon([kdb.Point(-half + chamfer, -bottom), kdb.Point(half - chamfer, -bottom),
                        kdb.Point(half, -bottom + chamfer), kdb.Point(half, top - chamfer),
                        kdb.Point(half - chamfer, top), kdb.Point(-half + chamfer, top),
                        kdb.Point(-half, top - chamfer), kdb.Point(-half, -bottom + chamfer)])


def _join(runs, lead_runs):
    """Continue the ring half that ends at the lead's start into the lead's first run."""
    first = lead_runs[0]
    start = tuple(first.points[0])
    for index, run in enumerate(runs):
        if tuple(run.points[0]) == start and run.start == "flat":
            joined = Run(run.metal, first.points[::-1] + run.points[1:], run.width,
                         first.end, run.end)
            return runs[:index] + [joined] + runs[index + 1:] + lead_runs[1:]
        if tuple(run.points[-1]) == start and run.end == "flat":
            joined = Run(run.metal, run.points + first.points[1:], run.width,
                         run.start, first.end)
            return runs[:index] + [joined] + runs[index + 1:] + lead_runs[1:]
    raise LayoutError(f"no ring end at {start} for a lead")


def _land(runs, lead_runs):
    """The ring half ending where a lead dives at once reaches over the via landing."""
    start = tuple(lead_runs[0].points[0])
    for run in runs:
        if tuple(run.points[0]) == start and run.start == "flat":
            run.start = "via"
            return runs + lead_runs
        if tuple(run.points[-1]) == start and run.end == "flat":
            run.end = "via"
            return runs + lead_runs
    raise LayoutError(f"no ring end at {start} for a lead")


def _keepout(cell, polygon, text):
    layout = cell.layout()
    for name in ("IND",) + KEEPOUT_LAYERS:
        cell.shapes(layer(layout, name)).insert(polygon)
    box = polygon.bbox()
    cell.shapes(layer(layout, "TEXT")).insert(kdb.Text(text, box.center().x, box.top - 1000))


def spiral(layout, name, turns, width, spacing, inner, centre_tap=False):
    """The kit's symmetric inductor form, drawn by us: inductor2, or inductor3 with a tap.

    Dimensions in um. Pins LA and LB (and LC) sit where the leads cross the IND marker.
    """
    spec = WindingSpec(turns, width, spacing, inner, centre_tap=centre_tap)
    lead_length = LEAD_LENGTH
    if centre_tap:
        # room to drop LA and LB to TopMetal1 clear of the ring
        lead_length = max(lead_length, snap(1.5 * to_nm(width, "width") + to_nm(spacing, "spacing")
                                            + PIN_LENGTH + 1000))
    coil = Coil({"l": spec}, lead_length, drop_leads=centre_tap)
    cell = layout.create_cell(name)
    coil.draw(cell, labels={"la": "LA", "lb": "LB", "lc": "LC"})
    marker = coil.marker()
    _keepout(cell, marker, "inductor3" if centre_tap else "inductor2")
    for pin, text in (("la", "LA"), ("lb", "LB"), ("lc", "LC")):
        if pin in coil.pins:
            pin_box = coil.pins[pin][1]
            cell.shapes(layer(layout, "IND.pin")).insert(pin_box)
            centre = pin_box.center()
            cell.shapes(layer(layout, "IND.text")).insert(kdb.Text(text, centre.x, centre.y))
    return cell, coil


# the triple coil's arrangements; each names the primary p and secondaries s1 and s2
ARRANGEMENTS = ("concentric", "interleaved", "stacked")


def triple_coil(layout, name, arrangement, primary, secondary1, secondary2, shunt=()):
    """A centre-tapped primary and two secondaries, symmetric about the y axis.

    primary, secondary1, secondary2: dicts of WindingSpec fields (um). By default
    the primary's ports go down and secondary 1's up; secondary 2's go up in the
    concentric arrangement and down in the others.
    shunt names the windings that get a TopMetal1 trace under their TopMetal2.
    """
    if arrangement not in ARRANGEMENTS:
        raise LayoutError(f"arrangement {arrangement!r} is not one of {', '.join(ARRANGEMENTS)}")
    unknown = set(shunt) - {"p", "s1", "s2"}
    if unknown:
        raise LayoutError(f"no winding named {', '.join(sorted(unknown))}")
    ports = {"p": "bottom", "s1": "top", "s2": "top" if arrangement == "concentric" else "bottom"}
    specs = {}
    for winding, given in (("p", primary), ("s1", secondary1), ("s2", secondary2)):
        given = dict(given)
        given.setdefault("ports", ports[winding])
        given.setdefault("centre_tap", winding == "p")
        specs[winding] = WindingSpec(shunt=winding in shunt, **given)
    if arrangement == "stacked":
        if specs["s1"].metal != "TopMetal1":
            raise LayoutError("stacked: secondary 1 lies on TopMetal1 under the primary")
        if "s1" in shunt or "p" in shunt:
            raise LayoutError("stacked: the primary and secondary 1 share a footprint, "
                              "so neither can take a shunt")
    coil = Coil(specs, stubs=True)
    _check_arrangement(arrangement, coil)
    cell = layout.create_cell(name)
    coil.draw(cell)
    _keepout(cell, coil.outline(), "coil3")
    return cell, coil


def _check_arrangement(arrangement, coil):
    rings = {name: [r.apothem for r in w.rings] for name, w in coil.windings.items()}
    p, s1, s2 = rings["p"], rings["s1"], rings["s2"]
    if arrangement == "concentric":
        if not (min(p) > max(s1) and min(s1) > max(s2)):
            raise LayoutError("concentric: windings must nest, primary outermost")
    elif arrangement == "interleaved":
        if len(p) < 2 or not any(p[k] > r > p[k + 1] for r in s1 for k in range(len(p) - 1)):
            raise LayoutError("interleaved: a turn of secondary 1 must lie between two "
                              "turns of the primary")
        if not min(p) > max(s2):
            raise LayoutError("interleaved: secondary 2 lies inside the primary")
    else:
        if sorted(p) != sorted(s1):
            raise LayoutError("stacked: secondary 1 must have the primary's footprint")
        if not min(p) > max(s2):
            raise LayoutError("stacked: secondary 2 lies inside the primary")

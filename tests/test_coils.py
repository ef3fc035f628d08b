"""The spiral and the triple coil: limits, drawn geometry, kit DRC and kit LVS."""

import importlib.util
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import klayout.db as kdb
import pytest

from livtank.layout.coils import spiral, triple_coil
from livtank.layout.tech import GRID, LAYERS, LayoutError

from conftest import ROOT, need, new_layout
from kit_drc import run_deck

SPIRAL = dict(turns=2, width=6, spacing=2.1, inner=90)
CONCENTRIC = (dict(turns=1, width=10, spacing=2.1, inner=200),
              dict(turns=1, width=8, spacing=2.1, inner=160, port_gap=40),
              dict(turns=1, width=8, spacing=2.1, inner=120, port_gap=16))
INTERLEAVED = (dict(turns=2, width=8, spacing=2.1, inner=190, pitch=20.2, port_gap=40),
               dict(turns=1, width=8, spacing=2.1, inner=210.2, port_gap=56),
               dict(turns=1, width=8, spacing=2.1, inner=150, port_gap=16))
STACKED = (dict(turns=1, width=10, spacing=2.1, inner=200, port_gap=30),
           dict(turns=1, width=10, spacing=2.1, inner=200, metal="TopMetal1", port_gap=30),
           dict(turns=1, width=8, spacing=2.1, inner=150, port_gap=4))
# smallest inner diameter whose inner ring still holds the crossing of SPIRAL
SMALLEST_INNER = 78.73

MIN_WIDTH = {"TopMetal2": 2000, "TopMetal1": 1640}
MIN_SPACE = {"TopMetal2": 2000, "TopMetal1": 1640}
MIRROR = kdb.Trans(kdb.Trans.M90)


def _changed(specs, index, **change):
    specs = [dict(spec) for spec in specs]
    specs[index].update(change)
    return specs


def _spiral(**change):
    return spiral(new_layout(), "spiral", **dict(SPIRAL, **change))


def _triple(arrangement, specs, shunt=()):
    return triple_coil(new_layout(), arrangement, arrangement, *specs, shunt=shunt)


# examples

def spiral_two_turns(layout):
    return spiral(layout, "spiral_two_turns", **SPIRAL)[0]


def spiral_centre_tap(layout):
    return spiral(layout, "spiral_centre_tap", **SPIRAL, centre_tap=True)[0]


def spiral_three_turns(layout):
    return spiral(layout, "spiral_three_turns", 3, 6, 2.1, 120)[0]


def concentric(layout):
    return triple_coil(layout, "concentric", "concentric", *CONCENTRIC)[0]


def interleaved(layout):
    return triple_coil(layout, "interleaved", "interleaved", *INTERLEAVED)[0]


def stacked_shunted(layout):
    return triple_coil(layout, "stacked_shunted", "stacked", *STACKED, shunt=("s2",))[0]


EXAMPLES = {draw.__name__: draw for draw in (spiral_two_turns, spiral_centre_tap,
                                              spiral_three_turns, concentric, interleaved,
                                              stacked_shunted)}
CHECKED_BY_DECK = ("spiral_two_turns", "spiral_centre_tap", "concentric", "interleaved",
                   "stacked_shunted")


@pytest.fixture(params=list(EXAMPLES))
def example(request):
    """Drawn shapes of one example by layer, unmerged."""
    layout = new_layout()
    cell = EXAMPLES[request.param](layout)
    drawn = {}
    for name in ("TopMetal1", "TopMetal2", "TopVia2"):
        # a copy: a region made straight from the iterator dies with its layout
        drawn[name] = kdb.Region()
        drawn[name].insert(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
    return drawn


# limits of the spiral

@pytest.mark.parametrize("change, reason", [
    (dict(width=1.98), "width 1.98 um is below the TopMetal2 minimum"),
    (dict(width=6.005), "multiple of 10 nm"),
    (dict(spacing=1.995), "spacing 1.995 um is below the TopMetal2 minimum"),
    (dict(inner=0), "inner diameter 0 um must be positive"),
    (dict(turns=0), "whole number"),
    (dict(turns=2.5), "whole number"),
    (dict(turns=3, inner=120, centre_tap=True), "centre tap needs one or two turns"),
    (dict(inner=SMALLEST_INNER - 0.01), "ring 1 is too small for the crossing"),
], ids=["narrow", "width off step", "close", "no inner", "no turns", "half turn",
        "tap on three turns", "crossing too big"])
def test_spiral_refuses(change, reason):
    with pytest.raises(LayoutError, match=reason):
        _spiral(**change)


@pytest.mark.parametrize("centre_tap", [False, True])
def test_smallest_inner_holds_the_crossing(centre_tap):
    _spiral(inner=SMALLEST_INNER, centre_tap=centre_tap)


def test_spiral_at_minimum_width_builds():
    _spiral(width=2)


@pytest.mark.xfail(strict=True, reason="diagonal sides snap outward, so their space is about "
                   "3 nm below the spacing asked for and 2.0 um is refused as too close")
def test_spiral_at_minimum_spacing_builds():
    _spiral(spacing=2.0)


def test_odd_spacing_is_refused_by_name():
    with pytest.raises(LayoutError, match="spacing"):
        _spiral(spacing=2.005)


# limits of the triple coil

@pytest.mark.parametrize("index, change, reason", [
    (2, dict(width=1.98), "below the TopMetal2 minimum"),
    (1, dict(width=8.005), "multiple of 10 nm"),
    (0, dict(spacing=1.995), "spacing 1.995 um is below"),
    (2, dict(inner=0), "must be positive"),
    (1, dict(turns=0), "whole number"),
    (2, dict(turns=1.5), "whole number"),
    (0, dict(turns=3), "p: a centre tap needs one or two turns"),
], ids=["narrow", "width off step", "close", "no inner", "no turns", "half turn",
        "tap on three turns"])
def test_triple_coil_refuses_a_winding(index, change, reason):
    with pytest.raises(LayoutError, match=reason):
        _triple("concentric", _changed(CONCENTRIC, index, **change))


def test_unknown_arrangement_is_refused():
    with pytest.raises(LayoutError, match="not one of"):
        _triple("braided", CONCENTRIC)


def test_shunt_on_unknown_winding_is_refused():
    with pytest.raises(LayoutError, match="no winding named s3"):
        _triple("concentric", CONCENTRIC, shunt=("s3",))


def test_concentric_windings_must_nest():
    swapped = [CONCENTRIC[0], CONCENTRIC[2], CONCENTRIC[1]]
    with pytest.raises(LayoutError, match="must nest"):
        _triple("concentric", swapped)


def test_stacked_secondary_must_lie_on_topmetal1():
    with pytest.raises(LayoutError, match="secondary 1 lies on TopMetal1"):
        _triple("stacked", _changed(STACKED, 1, metal="TopMetal2"))


def test_stacked_primary_takes_no_shunt():
    with pytest.raises(LayoutError, match="neither can take a shunt"):
        _triple("stacked", STACKED, shunt=("p",))


def test_interleaved_secondary_must_lie_between_primary_turns():
    with pytest.raises(LayoutError, match="must lie between"):
        _triple("interleaved", _changed(INTERLEAVED, 1, inner=280))


def test_overlapping_windings_are_refused():
    with pytest.raises(LayoutError, match="s1 and s2 overlap"):
        _triple("concentric", _changed(CONCENTRIC, 2, inner=CONCENTRIC[1]["inner"],
                                       port_gap=CONCENTRIC[1]["port_gap"]))


# drawn geometry

def _off_45_degrees(region):
    return [str(edge) for polygon in region.each() for edge in polygon.each_edge()
            if edge.dx() and edge.dy() and abs(edge.dx()) != abs(edge.dy())]


def _off_grid(region):
    points = []
    for polygon in region.each():
        points.extend(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            points.extend(polygon.each_point_hole(hole))
    return [str(point) for point in points if point.x % GRID or point.y % GRID]


@pytest.mark.xfail(strict=True, reason="each piece is its own quadrilateral so that the coil "
                   "model can read it back, and the mitre it shares with the next piece runs "
                   "at 67.5 degrees; the merged metal is judged below")
def test_drawn_polygons_have_45_degree_edges(example):
    for metal in ("TopMetal1", "TopMetal2"):
        bad = _off_45_degrees(example[metal])
        assert not bad, f"{metal}: {len(bad)} edges off 45 degrees, first {bad[0]}"


def test_drawn_vertices_are_on_grid(example):
    for metal in ("TopMetal1", "TopMetal2"):
        bad = _off_grid(example[metal])
        assert not bad, f"{metal}: {len(bad)} vertices off the {GRID} nm grid, first {bad[0]}"


def test_merged_metal_is_45_degrees_on_grid(example):
    for metal in ("TopMetal1", "TopMetal2"):
        merged = example[metal].merged()
        assert not _off_45_degrees(merged), f"{metal} merged has edges off 45 degrees"
        assert not _off_grid(merged), f"{metal} merged has vertices off the grid"


@pytest.mark.parametrize("metal", ["TopMetal2", "TopMetal1"])
def test_merged_metal_keeps_width_and_space(example, metal):
    merged = example[metal].merged()
    narrow = merged.width_check(MIN_WIDTH[metal])
    close = merged.space_check(MIN_SPACE[metal])
    assert narrow.is_empty(), f"{metal} narrower than {MIN_WIDTH[metal]} nm: " \
        f"{next(iter(narrow.each()))}"
    assert close.is_empty(), f"{metal} closer than {MIN_SPACE[metal]} nm: " \
        f"{next(iter(close.each()))}"


def test_topvia2_size_and_enclosure(example):
    vias = list(example["TopVia2"].each())
    assert vias, "no TopVia2"
    odd = [str(via) for via in vias
           if not via.is_box() or via.bbox().width() != 900 or via.bbox().height() != 900]
    assert not odd, f"TopVia2 not 0.9 um square: {odd[:3]}"
    landings = kdb.Region([via.bbox().enlarged(500, 500) for via in vias])
    for metal in ("TopMetal1", "TopMetal2"):
        bare = landings - example[metal].merged()
        assert bare.is_empty(), f"TopVia2 enclosed by less than 0.5 um of {metal} " \
            f"near {bare.bbox()}"


def test_top_metals_are_mirror_symmetric(example):
    metals = (example["TopMetal1"] + example["TopMetal2"]).merged()
    asymmetry = metals ^ metals.transformed(MIRROR)
    assert asymmetry.is_empty(), f"asymmetric about x = 0 near {asymmetry.bbox()}"


def test_topmetal2_is_mirror_symmetric_but_at_crossings(example):
    # a crossing's TopMetal2 arm mirrors onto its TopMetal1 bridge, never onto TopMetal2
    topmetal2 = example["TopMetal2"].merged()
    topmetal1 = example["TopMetal1"].merged()
    asymmetry = (topmetal2 ^ topmetal2.transformed(MIRROR)) \
        - (topmetal1 + topmetal1.transformed(MIRROR))
    assert asymmetry.is_empty(), f"TopMetal2 asymmetric about x = 0 near {asymmetry.bbox()}"


# kit DRC, one run over all deck examples

TOP = "coils"
SPACING = 50000
# the top metal rules, and one rule of the extra deck to prove it ran
RULES_THAT_MUST_BE_LISTED = ("TM1.a", "TM1.b", "TV2.a", "TV2.c", "TV2.d", "TM2.a", "TM2.b",
                             "Cnt.g")


def topmetal2_space_fault(layout):
    cell = layout.create_cell("topmetal2_space_fault")
    shapes = cell.shapes(layout.layer(*LAYERS["TopMetal2"]))
    # 1.5 um apart, under TM2.b
    shapes.insert(kdb.Box(0, 0, 10000, 10000))
    shapes.insert(kdb.Box(11500, 0, 21500, 10000))
    return cell


def _row(layout):
    top = layout.create_cell(TOP)
    x = 0
    for draw in [EXAMPLES[name] for name in CHECKED_BY_DECK] + [topmetal2_space_fault]:
        cell = draw(layout)
        extent = cell.bbox()
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x - extent.left, 0)))
        x += extent.width() + SPACING


def _check(folder):
    return run_deck(folder, TOP, RULES_THAT_MUST_BE_LISTED)


@pytest.fixture(scope="module")
def deck_run(tmp_path_factory):
    """The deck starts in its own thread; the tests wait for it."""
    folder = tmp_path_factory.mktemp("coil_drc")
    layout = new_layout()
    _row(layout)
    layout.write(str(folder / f"{TOP}.gds"))
    with ThreadPoolExecutor(max_workers=1) as pool:
        yield pool.submit(_check, folder)


def _in_cell(violations, cell):
    return ", ".join(f"{rule} x{count}" for (where, rule), count in sorted(violations.items())
                     if where == cell)


@pytest.mark.parametrize("name", CHECKED_BY_DECK + (TOP,))
def test_kit_deck_passes(deck_run, name):
    broken = _in_cell(deck_run.result(), name)
    assert not broken, f"{name} breaks {broken}"


def test_topmetal2_space_fault_is_flagged(deck_run):
    violations = deck_run.result()
    assert violations[("topmetal2_space_fault", "TM2.b")], \
        f"TopMetal2 1.5 um apart not flagged as TM2.b " \
        f"(found: {_in_cell(violations, 'topmetal2_space_fault') or 'nothing'})"


# kit LVS, through scripts/spiral_lvs.py

def _spiral_lvs():
    spec = importlib.util.spec_from_file_location("spiral_lvs", ROOT / "scripts" / "spiral_lvs.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


spiral_lvs = _spiral_lvs()

EXTRACTED = """* Extracted by KLayout with SG13G2 LVS runset

.SUBCKT spiral_inductor3 LA LB LC
L$1 LA LC LB \\$4 inductor3 w=6u s=2.097u d=90.006u nr_r=2
.ENDS spiral_inductor3
"""


def test_lvs_reads_the_extracted_device():
    (device,) = spiral_lvs.devices(EXTRACTED)
    assert device.model == "inductor3"
    assert device.nets == ("LA", "LC", "LB", "\\$4")
    assert device.parameters["w"] == pytest.approx(6e-6)
    assert device.parameters["d"] == pytest.approx(90.006e-6)
    assert device.parameters["nr_r"] == 2
    assert spiral_lvs.the_inductor([device], spiral_lvs.CASES[1]) is device


@pytest.mark.parametrize("line", ["L$1 inductor3 w=6u",
                                  "L$1 LA LC LB sub inductor3 w=6furlong",
                                  "L$1 LA LC w=6u LB sub inductor3",
                                  ".param w=6u"])
def test_lvs_refuses_an_unparsed_line(line):
    with pytest.raises(spiral_lvs.LvsError):
        spiral_lvs.devices(EXTRACTED.replace("L$1 LA LC LB \\$4 inductor3 w=6u s=2.097u "
                                             "d=90.006u nr_r=2", line))


def test_lvs_needs_the_inductor():
    with pytest.raises(spiral_lvs.LvsError, match="no inductor3 device"):
        spiral_lvs.the_inductor([], spiral_lvs.CASES[1])
    (device,) = spiral_lvs.devices(EXTRACTED)
    with pytest.raises(spiral_lvs.LvsError, match="no inductor device"):
        spiral_lvs.the_inductor([device], spiral_lvs.CASES[0])


@pytest.mark.parametrize("log", ["", "Congratulations! Netlists match.\n"
                                     "ERROR : Netlists don't match"])
def test_lvs_needs_one_verdict(log):
    with pytest.raises(spiral_lvs.LvsError, match="verdict"):
        spiral_lvs.verdict(log)


def test_lvs_needs_the_kit(tmp_path):
    with pytest.raises(spiral_lvs.LvsError, match="no LVS runner"):
        spiral_lvs.find_deck(str(tmp_path / "nokit"))


def test_lvs_final_line_passes_only_when_every_case_matches():
    assert spiral_lvs.final_line(2, []) == (True, "PASS spiral LVS: 2 cases match")
    passed, line = spiral_lvs.final_line(2, ["spiral_inductor3"])
    assert not passed
    assert line == "FAIL spiral LVS: 1 of 2 cases fail (spiral_inductor3)"
    assert spiral_lvs.final_line(0, [])[0] is False


def test_lvs_without_the_kit_ends_in_one_fail_line(tmp_path):
    completed = subprocess.run([sys.executable, str(ROOT / "scripts" / "spiral_lvs.py"),
                                "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True,
                               env=dict(os.environ, PDK_ROOT=str(tmp_path / "nokit")), check=False)
    assert completed.returncode == 1
    assert completed.stdout == ""
    assert completed.stderr.splitlines() == [
        f"FAIL spiral LVS: no LVS runner at $PDK_ROOT/{spiral_lvs.DECK}"]


@pytest.mark.parametrize("case", spiral_lvs.CASES, ids=lambda case: case.name)
def test_kit_lvs_extracts_and_matches_the_spiral(tmp_path, case):
    deck = spiral_lvs.find_deck(os.environ.get("PDK_ROOT"))
    python = os.environ.get("PYTHON_EXE") or sys.executable
    result = spiral_lvs.run_case(case, tmp_path / case.name, deck, python)
    assert result.device.model == case.device
    assert result.device.parameters["nr_r"] == case.turns
    assert result.matched, spiral_lvs.report(result)

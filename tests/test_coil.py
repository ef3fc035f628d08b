"""The lumped coil model: read-back, hand checks of L and k, signs, staleness, SPICE."""

import math
import re
import subprocess

import numpy as np
import pytest

from livtank import coil
from livtank.cells import coil_candidates
from livtank.layout.coils import triple_coil
from livtank.layout.winding import corner

from conftest import need, new_layout


def octagon(apothem, metal="TopMetal2", width=10000):
    """A closed octagon of centre-line pieces, anticlockwise, in nm."""
    a = corner(apothem)
    points = [(a, -apothem), (apothem, -a), (apothem, a), (a, apothem), (-a, apothem),
              (-apothem, a), (-apothem, -a), (-a, -apothem)]
    return [coil.Piece(metal, np.array(p, float), np.array(q, float), width)
            for p, q in zip(points, points[1:] + points[:1])]


def loop_inductance(pieces):
    total = 0.0
    for i, piece in enumerate(pieces):
        total += coil.self_inductance(piece.length * 1e-9, piece.width * 1e-9,
                                      coil.METAL[piece.metal]["thickness"])
        for other in pieces[i + 1:]:
            total += 2 * coil.mutual(piece, other, image=False)
    return total


def cross_inductance(first, second):
    return sum(coil.mutual(a, b, image=False) for a in first for b in second)


def equal_area_radius(apothem):
    return apothem * math.sqrt(8 * math.tan(math.pi / 8) / math.pi)


def elliptic(k):
    """Complete elliptic integrals K and E of modulus k, by the arithmetic-geometric mean."""
    a, b, total, power = 1.0, math.sqrt(1 - k * k), 0.0, 0.5
    c = k
    total = power * c * c
    while abs(c) > 1e-15:
        a, b, c = (a + b) / 2, math.sqrt(a * b), (a - b) / 2
        power *= 2
        total += power * c * c
    first = math.pi / (2 * a)
    return first, first * (1 - total)


def coaxial_mutual(r1, r2, distance):
    """Maxwell's mutual inductance of two coaxial circular filaments."""
    k = math.sqrt(4 * r1 * r2 / ((r1 + r2) ** 2 + distance ** 2))
    big_k, big_e = elliptic(k)
    return coil.MU0 * math.sqrt(r1 * r2) * ((2 / k - k) * big_k - 2 / k * big_e)


def test_one_turn_loop_against_a_circular_loop():
    apothem = 50e3
    model = loop_inductance(octagon(apothem))
    radius = equal_area_radius(apothem) * 1e-9
    # thin ring of rectangular section: geometric mean distance 0.2235 (w + t)
    gmd = 0.2235 * (10e-6 + coil.METAL["TopMetal2"]["thickness"])
    closed_form = coil.MU0 * radius * (math.log(8 * radius / gmd) - 2)
    assert model == pytest.approx(closed_form, rel=0.04)


@pytest.mark.parametrize("outer, inner, metals", [
    (60e3, 60e3, ("TopMetal2", "TopMetal1")),
    (70e3, 50e3, ("TopMetal2", "TopMetal2")),
    (100e3, 60e3, ("TopMetal2", "TopMetal2")),
])
def test_coupling_of_two_loops_against_coaxial_filaments(outer, inner, metals):
    # narrow strips, so the filament formula applies
    first = octagon(outer, metals[0], width=2000)
    second = octagon(inner, metals[1], width=2000)
    k_model = cross_inductance(first, second) / math.sqrt(
        loop_inductance(first) * loop_inductance(second))
    distance = coil.BOTTOM[metals[0]] - coil.BOTTOM[metals[1]] \
        + (coil.METAL[metals[0]]["thickness"] - coil.METAL[metals[1]]["thickness"]) / 2
    r1, r2 = equal_area_radius(outer) * 1e-9, equal_area_radius(inner) * 1e-9
    gmd = 0.2235 * (2e-6 + 3e-6)
    self1 = coil.MU0 * r1 * (math.log(8 * r1 / gmd) - 2)
    self2 = coil.MU0 * r2 * (math.log(8 * r2 / gmd) - 2)
    k_closed = coaxial_mutual(r1, r2, distance) / math.sqrt(self1 * self2)
    assert k_model == pytest.approx(k_closed, abs=0.03)


def test_opposite_currents_give_negative_mutual():
    first = octagon(60e3)
    reversed_second = [coil.Piece(p.metal, p.end, p.start, p.width) for p in octagon(45e3)][::-1]
    assert cross_inductance(first, reversed_second) < 0 < cross_inductance(first, octagon(45e3))


@pytest.fixture(scope="module")
def concentric():
    layout, cell = coil_candidates.build("coil_concentric")
    return layout, cell, coil.build_model(coil.read_drawing(layout, cell))


def test_candidate_reads_back_as_three_windings(concentric):
    _, _, model = concentric
    assert model.windings == ["p", "s1", "s2"]
    assert model.sections == ["p1", "p2", "s11", "s12", "s21", "s22"]
    drawing = model.drawing
    assert "c" in drawing.windings["p"].taps
    # the primary and secondary 1 are drawn in opposite senses, the secondaries alike
    assert model.coupling[0, 1] < 0 and model.coupling[0, 2] < 0 and model.coupling[1, 2] > 0


def _relabel(layout, cell, swap):
    """Swap two pin labels in place, which reverses that winding's direction."""
    for layer_info in [(134, 2), (126, 2)]:
        index = layout.find_layer(*layer_info)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text.string in swap:
                text = shape.text
                text.string = swap[text.string]
                shape.text = text


def test_k_signs_flip_when_a_winding_is_reversed(concentric):
    layout, cell, model = concentric
    copy_layout, copy_cell = coil_candidates.build("coil_concentric")
    _relabel(copy_layout, copy_cell, {"s1a": "s1b", "s1b": "s1a"})
    flipped = coil.build_model(coil.read_drawing(copy_layout, copy_cell))
    assert flipped.coupling[0, 1] == pytest.approx(-model.coupling[0, 1], abs=1e-9)
    assert flipped.coupling[1, 2] == pytest.approx(-model.coupling[1, 2], abs=1e-9)
    assert flipped.coupling[0, 2] == pytest.approx(model.coupling[0, 2], abs=1e-9)
    assert flipped.inductance[1, 1] == pytest.approx(model.inductance[1, 1], rel=1e-9)


def test_shunt_lowers_resistance_only():
    plain_layout, plain = coil_candidates.build("coil_concentric")
    shunt_layout, shunted = coil_candidates.build("coil_concentric_shunt")
    a = coil.build_model(coil.read_drawing(plain_layout, plain))
    b = coil.build_model(coil.read_drawing(shunt_layout, shunted))
    assert b.inductance[0, 0] == pytest.approx(a.inductance[0, 0], rel=0.01)
    assert b.resistance_dc["p"] < 0.8 * a.resistance_dc["p"]
    assert b.quality("p") > a.quality("p")


def test_model_of_another_geometry_is_stale(concentric):
    layout, cell, model = concentric
    text = coil.spice_model(model)
    coil.check_model(text, layout, cell)
    arrangement, primary, secondary1, secondary2, shunt = \
        coil_candidates.CANDIDATES["coil_concentric"]
    wider = dict(secondary2, port_gap=18)
    other_layout = new_layout()
    other, _ = triple_coil(other_layout, "coil_concentric", arrangement, primary, secondary1,
                           wider, shunt)
    with pytest.raises(coil.CoilError, match="stale"):
        coil.check_model(text, other_layout, other)
    with pytest.raises(coil.CoilError, match="names no geometry"):
        coil.check_model(text.replace("geometry sha256", "geometry"), layout, cell)


def test_model_name_differs_from_every_cell(concentric):
    _, _, model = concentric
    text = coil.spice_model(model)
    name = re.search(r"^\.subckt (\S+)", text, re.M).group(1)
    assert name == "coilmodel_coil_concentric"
    makefile = (coil_candidates.Path(__file__).parent.parent / "Makefile").read_text()
    cells = re.search(r"^CELLS := (.*)$", makefile, re.M).group(1).split()
    assert name not in cells + list(coil_candidates.CANDIDATES)


def test_spice_model_matches_the_python_model(concentric, tmp_path):
    """ngspice of the written subcircuit at 2 GHz, where the oxide hardly matters."""
    need("ngspice")
    _, _, model = concentric
    (tmp_path / "model.sp").write_text(coil.spice_model(model))
    (tmp_path / "check.sp").write_text("""* coil model read back
.param metal_res=1
.include model.sp
X1 pa pb pc s1a s1b s2a s2b 0 coilmodel_coil_concentric
I1 pb pa dc 0 ac 1
Vc pc 0 0
Rb pb 0 1e9
R1 s1a 0 1e12
R2 s1b 0 1e12
R3 s2a 0 1e12
R4 s2b 0 1e12
.control
set numdgt=10
ac lin 1 2e9 2e9
let z = v(pa)-v(pb)
print real(z) imag(z)
.endc
.end
""")
    completed = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True,
                               text=True, timeout=120)
    assert completed.returncode == 0, completed.stdout[-2000:] + completed.stderr[-2000:]
    values = dict(re.findall(r"^(real|imag)\(z\)\s*=\s*(\S+)", completed.stdout, re.M))
    assert set(values) == {"real", "imag"}, completed.stdout[-2000:]
    inductance = float(values["imag"]) / (2 * math.pi * 2e9)
    assert inductance == pytest.approx(model.inductance[0, 0], rel=0.01)
    tap = coil.winding_resistance(model.drawing.windings["p"], frequency=24e9)
    assert float(values["real"]) == pytest.approx(tap + model.eddy["p"], rel=0.02)


def test_garbled_drawings_are_refused():
    with pytest.raises(coil.CoilError, match="corners"):
        coil.piece_from_polygon([(0, 0), (10, 0), (10, 10), (5, 15), (0, 10)], "TopMetal2")
    with pytest.raises(coil.CoilError, match="square"):
        coil.piece_from_polygon([(0, 0), (10, 0), (10, 10), (0, 10)], "TopMetal2")
    with pytest.raises(coil.CoilError, match="parallel"):
        coil.piece_from_polygon([(0, 0), (10, 0), (13, 7), (0, 10)], "TopMetal2")


def test_open_winding_and_missing_pin_are_refused():
    layout, cell = coil_candidates.build("coil_concentric")
    index = layout.find_layer(134, 0)
    shapes = list(cell.shapes(index).each())
    # drop one piece of the primary's ring (the leftmost strip)
    leftmost = min(shapes, key=lambda shape: shape.bbox().left)
    cell.shapes(index).erase(leftmost)
    with pytest.raises(coil.CoilError, match="open|no winding"):
        coil.read_drawing(layout, cell)

    layout, cell = coil_candidates.build("coil_concentric")
    _relabel(layout, cell, {"s2b": "s2x"})
    with pytest.raises(coil.CoilError):
        coil.read_drawing(layout, cell)


def test_resistance_follows_metal_res_and_temperature():
    base = coil.strip_resistance(100e-6, 10e-6, "TopMetal2")
    assert base == pytest.approx(0.011 * 10, rel=1e-9)
    hot = coil.strip_resistance(100e-6, 10e-6, "TopMetal2", temperature=127.0)
    assert hot == pytest.approx(base * (1 + 3800e-6 * 100), rel=1e-9)
    skin = coil.strip_resistance(100e-6, 10e-6, "TopMetal2", frequency=24e9)
    delta = coil.skin_depth(0.011 * 3e-6, 24e9)
    assert delta == pytest.approx(0.59e-6, rel=0.02)
    assert skin / base == pytest.approx(30e-12 / (2 * delta * (13e-6 - 2 * delta)), rel=1e-9)


def test_two_turn_spiral_reads_back_through_its_crossing():
    # the crossing's strips run past their TopVia2 landings, so the ends lie beside the via cluster
    from livtank.layout.coils import spiral
    layout = new_layout()
    cell, _ = spiral(layout, "ld", 2, 5, 2.1, 80)
    drawing = coil.read_drawing(layout, cell)
    winding = drawing.windings["l"]
    assert len(winding.vias) == 2
    assert winding.length() > 2 * 4 * 80e3
    model = coil.build_model(drawing)
    one_turn = coil.build_model(coil.read_drawing(*_spiral(1, 5, 2.1, 80)))
    assert 2.5 < model.inductance[0, 0] / one_turn.inductance[0, 0] < 4.0


def _spiral(turns, width, spacing, inner):
    from livtank.layout.coils import spiral
    layout = new_layout()
    cell, _ = spiral(layout, f"ld{turns}", turns, width, spacing, inner)
    return layout, cell

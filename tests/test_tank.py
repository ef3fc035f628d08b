import math

import numpy as np
import pytest

from livtank import tank
from livtank.tank import Coupling, Tank, TankError

F = 24e9
W = 2 * np.pi * F

# unequal secondaries and couplings, so no symmetry hides a swapped index
TANK = Tank(lp=110e-12, ls1=90e-12, ls2=125e-12, rp=0.7, rs1=0.8, rs2=1.5, cs1=120e-15, cs2=210e-15)
COUPLING = Coupling(0.52, 0.37, 0.11)


def secondary(inductance, resistance, capacitance):
    return resistance + 1j * W * inductance + 1 / (1j * W * capacitance)


def matrix_solve(t, c):
    """Zin from Eq. (1) by a linear solve, in ngspice's sign (+j w M)."""
    inductances = np.array([t.lp, t.ls1, t.ls2])
    z = 1j * W * c.matrix() * np.sqrt(np.outer(inductances, inductances))
    z += np.diag([t.rp, t.rs1 + 1 / (1j * W * t.cs1), t.rs2 + 1 / (1j * W * t.cs2)])
    return z[0, 0] - z[0, 1:] @ np.linalg.solve(z[1:, 1:], z[1:, 0])


def test_uncoupled_tank_is_the_primary_alone():
    z = tank.exact(TANK, Coupling(0, 0, 0), F)
    assert z == TANK.rp + 1j * W * TANK.lp


def test_one_secondary_gives_the_classical_reflected_impedance():
    k = 0.45
    m = k * math.sqrt(TANK.lp * TANK.ls1)
    expected = TANK.rp + 1j * W * TANK.lp + W**2 * m**2 / secondary(TANK.ls1, TANK.rs1, TANK.cs1)
    assert tank.exact(TANK, Coupling(k, 0, 0), F) == pytest.approx(expected, rel=1e-12)


def test_swapping_the_secondaries_changes_nothing():
    z = tank.exact(TANK, COUPLING, F)
    assert tank.exact(TANK.swapped(), COUPLING.swapped(), F) == pytest.approx(z, rel=1e-12)
    assert tank.exact(TANK.swapped(), COUPLING, F) != pytest.approx(z, rel=1e-3)


@pytest.mark.parametrize("flip", ["k12", "k13", "k23"])
def test_one_sign_flips_only_the_cross_term(flip):
    m12 = COUPLING.k12 * math.sqrt(TANK.lp * TANK.ls1)
    m13 = COUPLING.k13 * math.sqrt(TANK.lp * TANK.ls2)
    m23 = COUPLING.k23 * math.sqrt(TANK.ls1 * TANK.ls2)
    s1 = secondary(TANK.ls1, TANK.rs1, TANK.cs1)
    s2 = secondary(TANK.ls2, TANK.rs2, TANK.cs2)
    common = W**2 * m23**2 + s1 * s2
    # ngspice's +j w M gives the cross term the sign opposite to the paper's Eq. (2)
    cross = -2j * W**3 * m12 * m13 * m23 / common
    rest = TANK.rp + 1j * W * TANK.lp + (W**2 * m12**2 * s2 + W**2 * m13**2 * s1) / common

    flipped = Coupling(**{name: -value if name == flip else value
                          for name, value in vars(COUPLING).items()})
    assert tank.exact(TANK, COUPLING, F) == pytest.approx(rest + cross, rel=1e-12)
    assert tank.exact(TANK, flipped, F) == pytest.approx(rest - cross, rel=1e-12)


def test_only_the_product_sign_matters():
    a = tank.exact(TANK, Coupling(-0.52, 0.37, 0.11), F)
    b = tank.exact(TANK, Coupling(0.52, 0.37, -0.11), F)
    c = tank.exact(TANK, Coupling(-0.52, -0.37, -0.11), F)
    assert a == pytest.approx(b, rel=1e-12)
    assert a == pytest.approx(c, rel=1e-12)


@pytest.mark.parametrize("coupling", [COUPLING, Coupling(-0.52, 0.37, 0.11), Coupling(0.6, 0.6, 0.6)])
def test_eq2_equals_the_matrix_solve_of_eq1(coupling):
    assert tank.exact(TANK, coupling, F) == pytest.approx(matrix_solve(TANK, coupling), rel=1e-12)


def test_paper_sign_is_every_k_negated():
    assert Coupling.paper(0.3, 0.2, 0.1) == Coupling(-0.3, -0.2, -0.1)


def test_frequency_array_gives_the_points_one_by_one():
    frequencies = np.array([20e9, 24e9, 28e9])
    together = tank.exact(TANK, COUPLING, frequencies)
    assert list(together) == [tank.exact(TANK, COUPLING, f) for f in frequencies]


# simplified form, Eq. (8)-(10)

def equal_tank(rs, cs=200e-15):
    return Tank(100e-12, 100e-12, 100e-12, 0.65, rs, rs, cs, cs)


def test_simplified_equals_exact_with_lossless_secondaries():
    coupling = Coupling(0.4, 0.4, 0.4)
    assert tank.simplified(equal_tank(0), coupling, F) == pytest.approx(
        tank.exact(equal_tank(0), coupling, F), rel=1e-12)


@pytest.mark.parametrize("coupling", [Coupling(0.4, 0.4, 0.4), Coupling(0.4, 0.4, -0.4)])
def test_simplified_keeps_the_first_order_in_rs(coupling):
    t = equal_tank(1e-3)
    exact = tank.exact(t, coupling, F) - t.rp
    simplified = tank.simplified(t, coupling, F) - t.rp
    assert simplified.real == pytest.approx(exact.real, rel=1e-4)


def test_simplified_departs_at_large_rs():
    coupling = Coupling(0.65, 0.65, 0.1)
    exact = tank.quality(tank.exact(equal_tank(4), coupling, F))
    simplified = tank.quality(tank.simplified(equal_tank(4), coupling, F))
    assert abs(simplified / exact - 1) > 0.02


def test_quality_and_inductance():
    z = complex(0.65, W * 100e-12)
    assert tank.quality(z) == pytest.approx(W * 100e-12 / 0.65)
    assert tank.inductance(z, F) == pytest.approx(100e-12)
    assert tank.quality(complex(0, 15)) == math.inf


# passivity

@pytest.mark.parametrize("k23", [0.1, -0.1, 0.0, -0.5])
def test_passive_bound_just_inside_and_just_outside(k23):
    bound = tank.passive_bound(k23)
    assert 2 * bound**2 == pytest.approx(1 + k23)
    inside = Coupling(bound - 1e-6, bound - 1e-6, k23)
    outside = Coupling(bound + 1e-6, bound + 1e-6, k23)
    assert inside.passive
    tank.exact(TANK, inside, F)
    assert not outside.passive
    assert "not positive definite" in outside.why_not_passive()
    with pytest.raises(TankError, match="not positive definite"):
        tank.exact(TANK, outside, F)
    with pytest.raises(TankError, match="not positive definite"):
        tank.simplified(TANK, outside, F)


def test_paper_sign_with_equal_k_stops_being_passive_at_half():
    assert Coupling.paper(0.4999, 0.4999, 0.4999).passive
    assert not Coupling.paper(0.5, 0.5, 0.5).passive
    assert not Coupling.paper(0.5001, 0.5001, 0.5001).passive
    assert Coupling(0.9, 0.9, 0.9).passive
    assert Coupling.paper(0.6, 0.6, 0.6).least_eigenvalue() == pytest.approx(1 - 2 * 0.6)


def test_reproduction_may_evaluate_a_coupling_that_is_not_passive():
    coupling = Coupling.paper(0.6, 0.6, 0.6)
    z = tank.exact(TANK, coupling, F, passive_only=False)
    assert z == pytest.approx(matrix_solve(TANK, coupling), rel=1e-12)
    assert coupling.why_not_passive()
    assert Coupling(0.6, 0.6, 0.6).why_not_passive() == ""


# refused inputs

@pytest.mark.parametrize("k", [1.0, -1.0, 1.2, math.nan, math.inf])
def test_coupling_of_one_or_more_is_refused(k):
    with pytest.raises(TankError):
        Coupling(0.3, k, 0.1)
    with pytest.raises(TankError):
        tank.passive_bound(k)


@pytest.mark.parametrize("field, value", [
    ("lp", 0.0), ("ls1", -1e-12), ("ls2", 0.0), ("cs1", 0.0), ("cs2", -1e-15),
    ("rp", -0.1), ("rs1", -1e-9), ("rs2", -1.0), ("lp", math.nan), ("rs1", "1"), ("cs1", True),
])
def test_bad_tank_values_are_refused(field, value):
    values = dict(vars(TANK))
    values[field] = value
    with pytest.raises(TankError, match=field):
        Tank(**values)


@pytest.mark.parametrize("f", [0.0, -24e9, math.nan, np.array([24e9, 0.0])])
def test_bad_frequency_is_refused(f):
    with pytest.raises(TankError, match="frequency"):
        tank.exact(TANK, COUPLING, f)
    with pytest.raises(TankError, match="frequency"):
        tank.simplified(TANK, COUPLING, f)


def test_lossless_tank_is_allowed():
    assert Tank(100e-12, 100e-12, 100e-12, 0, 0, 0, 100e-15, 100e-15).rp == 0.0

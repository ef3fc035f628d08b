import math

import pytest

from livtank import kit
from livtank.study import varactor
from livtank.study.varactor import (UNIT, Unit, VaractorError, check_grid, check_swing,
                                    describing_average, large_signal, monotonic_range, small_signal, steepest)

from conftest import need

F = 24e9
OMEGA = 2 * math.pi * F

# lv nmos PSP model cards (both): gate contact RINT in ohm m2, oxide TOXO in m
RINT = 1.3025e-11
TOXO = 2.2404e-9
# RF card only: RGO per instance, RSHG in ohm/sq; NGCON = 2 from the kit subcircuit, XGW the PSP default
RGO = 40.0
RSHG = 3.0
XGW = 0.1e-6


def hand_gate_resistance(unit, rfmode):
    contact = RINT / (unit.width * unit.length)
    if rfmode == 0:
        return contact
    finger = unit.width / unit.fingers
    sheet = RSHG * (finger / 6 + XGW) / (2 * unit.length) / unit.fingers
    return RGO + contact + sheet


# inputs refused

@pytest.mark.parametrize("width, length, fingers", [
    (10e-6, 0.13e-6, 5),
    (10e-6, 0.13e-6, 4),
    (10e-6, 0.129e-6, 8),
    (100.1e-6, 0.13e-6, 8),
    (1.0e-6, 0.13e-6, 8),
    (10e-6, 0.13e-6, 8.0),
    (10e-6, "0.13u", 8),
    (math.nan, 0.13e-6, 8),
])
def test_a_unit_just_past_a_limit_or_garbled_is_refused(width, length, fingers):
    with pytest.raises(VaractorError):
        Unit(width, length, fingers)


def test_the_unit_at_its_limits_is_taken():
    assert Unit(100e-6, 0.13e-6, 6).fingers == 6
    assert Unit(1.2e-6, 0.13e-6, 8).finger_um == pytest.approx(0.15)


def test_an_unknown_corner_is_refused():
    with pytest.raises(VaractorError, match="nocorner"):
        small_signal("nocorner", (0.0, 0.6))
    with pytest.raises(VaractorError):
        large_signal("nocorner", 0.3, (0.0, 0.6))


@pytest.mark.parametrize("grid", [
    (),
    (0.0, 0.6, 0.6),
    (0.0, 0.7, 0.6),
    (0.0, 1.2001),
    (-0.0001, 0.6),
    tuple(0.04 * step for step in range(26)),
    "0.0 0.6",
    (0.0, math.nan),
    (0.0, True),
    None,
])
def test_a_bad_grid_is_refused(grid):
    with pytest.raises(VaractorError):
        check_grid(grid)


def test_the_full_grid_is_taken():
    assert len(check_grid(varactor.GRID)) == 25 and check_grid(varactor.GRID)[-1] == 1.2


@pytest.mark.parametrize("swing", [0.0, -0.1, 1.2001, math.inf, "0.3"])
def test_a_swing_not_positive_or_above_the_supply_is_refused(swing):
    with pytest.raises(VaractorError):
        check_swing(swing, 1.2)


def test_a_swing_at_the_supply_is_taken():
    assert check_swing(1.2, 1.2) == 1.2


def test_a_swing_above_the_corner_supply_is_refused_before_a_run():
    supply = kit.corners()["ss_hot"].vdd
    with pytest.raises(VaractorError, match="supply"):
        large_signal("ss_hot", supply + 0.001, (0.0, 0.6))


@pytest.mark.parametrize("options", [{"rfmode": 2}, {"cycles": 4, "kept": 4}, {"steps": 19}, {"vgate": 0.0}])
def test_bad_transient_settings_are_refused(options):
    with pytest.raises(VaractorError):
        large_signal("tt", 0.3, (0.0, 0.6), **options)


# judgement of a curve

def test_steepest_slope_is_found_in_either_order():
    vtunes = (0.0, 0.1, 0.2, 0.3)
    assert steepest(vtunes, (16.0, 12.0, 11.5, 11.0)) == pytest.approx((0.05, -40.0))
    assert steepest(vtunes, (16.0, 15.5, 15.0, 11.0)) == pytest.approx((0.25, -40.0))


def test_steepest_slope_keeps_its_sign_and_the_first_of_equals():
    assert steepest((0.0, 0.1, 0.2), (10.0, 12.0, 12.5)) == pytest.approx((0.05, 20.0))
    assert steepest((0.0, 0.1, 0.2), (12.0, 11.0, 10.0)) == pytest.approx((0.05, -10.0))


def test_steepest_slope_uses_the_grid_spacing():
    assert steepest((0.0, 0.05, 0.45), (10.0, 9.5, 1.5)) == pytest.approx((0.25, -20.0))


@pytest.mark.parametrize("cs, expected", [
    ((10, 9, 8, 8.5, 8.0), (0.0, 0.2)),
    ((10, 10.5, 10, 9, 8), (0.1, 0.4)),
    ((10, 9, 9, 8, 7), (0.2, 0.4)),
    ((10, 9, 8, 7, 6), (0.0, 0.4)),
    ((10, 9, 9.5, 8.5, 9), (0.0, 0.1)),
])
def test_monotonic_range_is_the_longest_falling_run(cs, expected):
    assert monotonic_range((0.0, 0.1, 0.2, 0.3, 0.4), cs) == pytest.approx(expected)


def test_a_curve_that_never_falls_is_refused():
    with pytest.raises(VaractorError, match="does not fall"):
        monotonic_range((0.0, 0.1, 0.2), (8.0, 8.0, 9.0))


def test_a_curve_of_mismatched_or_garbled_length_is_refused():
    with pytest.raises(VaractorError):
        steepest((0.0, 0.1, 0.2), (8.0, 9.0))
    with pytest.raises(VaractorError):
        steepest((0.0,), (8.0,))
    with pytest.raises(VaractorError):
        monotonic_range((0.0, 0.1), (8.0, "x"))


# arithmetic on planted bench output

def planted_small(admittance):
    """A bench that answers the small-signal deck with admittance(slot, gate, vtune) per model."""
    def bench(deck, where, params, workdir, names):
        assert deck == varactor.SMALL_DECK
        found = {}
        for slot in range(params["npoints"]):
            for model, y in zip("abh", admittance(slot, params[f"vg{slot}"], params[f"vt{slot}"])):
                found[f"y{model}_re{slot}"] = y.real
                found[f"y{model}_im{slot}"] = y.imag
        return found
    return bench


def series_rc(c_ff, r_ohm):
    return 1 / (r_ohm + 1 / (1j * OMEGA * c_ff * 1e-15))


def parallel_c(c_ff, r_ohm):
    return c_ff / (1 + (OMEGA * c_ff * 1e-15 * r_ohm) ** 2)


def test_c_q_and_the_rgo_split_from_planted_admittances(monkeypatch):
    # rfmode=1: 30 ohm per instance and 5 ohm else, so the halves have 15 + 5; the split is larger at slot 1
    splits = (30.0, 34.0)
    def admittance(slot, gate, vtune):
        c = (16.0, 9.0)[slot]
        per_instance = splits[slot]
        return (series_rc(c, 10.0), series_rc(c, per_instance + 5.0), series_rc(c, per_instance / 2 + 5.0))
    monkeypatch.setattr(kit, "bench", planted_small(admittance))
    curve = small_signal("tt", (0.0, 0.6))
    first, second = curve.points
    assert first.c0_ff == pytest.approx(parallel_c(16.0, 10.0))
    assert first.q0 == pytest.approx(1 / (OMEGA * 16e-15 * 10.0))
    assert first.r0_ohm == pytest.approx(10.0) and first.r1_ohm == pytest.approx(35.0)
    assert [point.r_split_ohm for point in curve.points] == pytest.approx([30.0, 34.0])
    assert all(point.r_rgo_ohm == pytest.approx(30.0) for point in curve.points)
    assert second.r_other_ohm == pytest.approx(39.0 - 30.0 - 10.0)
    assert second.q1_no_rgo == pytest.approx(1 / (OMEGA * 9e-15 * 9.0))


def test_rgo_is_the_least_split_in_either_order(monkeypatch):
    for splits in ((30.0, 34.0), (34.0, 30.0)):
        monkeypatch.setattr(kit, "bench", planted_small(
            lambda slot, gate, vtune: (series_rc(10, 10), series_rc(10, splits[slot] + 5),
                                       series_rc(10, splits[slot] / 2 + 5))))
        assert small_signal("tt", (0.0, 0.6)).points[0].r_rgo_ohm == pytest.approx(30.0)


def test_summary_takes_c_max_and_c_min_in_either_order(monkeypatch):
    for cs in ((16.0, 12.0, 9.0), (9.0, 12.0, 16.0)):
        monkeypatch.setattr(kit, "bench", planted_small(
            lambda slot, gate, vtune: (series_rc(cs[slot], 10), series_rc(cs[slot], 50), series_rc(cs[slot], 30))))
        summary = small_signal("tt", (0.0, 0.6, 1.2)).summary(1)
        top, bottom = cs.index(16.0), cs.index(9.0)
        assert summary.c_max_ff == pytest.approx(parallel_c(16.0, 50))
        assert summary.c_min_ff == pytest.approx(parallel_c(9.0, 50))
        assert summary.q_at_c_max == pytest.approx(1 / (OMEGA * 16e-15 * 50))
        assert summary.q_at_c_min == pytest.approx(1 / (OMEGA * 9e-15 * 50))
        assert summary.c_max_ff_um == pytest.approx(summary.c_max_ff / 10)
        assert (top, bottom) in ((0, 2), (2, 0))


@pytest.mark.parametrize("y", [complex(0, 1e-3), complex(-1e-6, 1e-3), complex(1e-4, -1e-3)])
def test_a_lossless_active_or_inductive_admittance_is_refused(monkeypatch, y):
    monkeypatch.setattr(kit, "bench", planted_small(lambda slot, gate, vtune: (y, y, y)))
    with pytest.raises(VaractorError):
        small_signal("tt", (0.0,))


def test_describing_average_weights_on_a_quadratic_c(monkeypatch):
    # C = a + b (v - vgate)^2 averages to a + b A^2 / 4 over a cycle of the fundamental
    a, b, amplitude = 12e-15, 20e-15, 0.3
    def admittance(slot, gate, vtune):
        y = complex(1e-5, OMEGA * (a + b * (gate - 0.9) ** 2))
        return (y, y, y)
    monkeypatch.setattr(kit, "bench", planted_small(admittance))
    expected = (a + b * amplitude ** 2 / 4) * 1e15
    assert describing_average("tt", 0.4, amplitude) == pytest.approx(expected, rel=1e-9)


def test_effective_c_from_planted_fourier_sums(monkeypatch):
    def bench(deck, where, params, workdir, names):
        found = {"samples": params["cycles"] * params["steps"] + 1}
        for slot in range(params["npoints"]):
            found[f"cos_part{slot}"] = OMEGA * params["amplitude"] * (14e-15 - slot * 1e-15)
            found[f"sin_part{slot}"] = params["amplitude"] * 2e-5
        return found
    monkeypatch.setattr(kit, "bench", bench)
    curve = large_signal("tt", 0.3, (0.0, 0.1, 0.2))
    assert curve.capacitances() == pytest.approx([14.0, 13.0, 12.0])
    assert curve.points[0].g_s == pytest.approx(2e-5)
    assert curve.summary().monotonic_everywhere


def test_a_short_resampled_transient_is_refused(monkeypatch):
    def bench(deck, where, params, workdir, names):
        return {**{name: 1e-15 for name in names}, "samples": params["cycles"] * params["steps"]}
    monkeypatch.setattr(kit, "bench", bench)
    with pytest.raises(VaractorError, match="samples"):
        large_signal("tt", 0.3, (0.0,))


def test_tabulation_rows_from_planted_benches(monkeypatch):
    def bench(deck, where, params, workdir, names):
        if deck == varactor.SMALL_DECK:
            return planted_small(lambda slot, gate, vtune: (series_rc(16 - 4 * vtune, 10),
                                                              series_rc(18 - 4 * vtune, 50),
                                                              series_rc(18 - 4 * vtune, 30)))(
                deck, where, params, workdir, names)
        found = {"samples": params["cycles"] * params["steps"] + 1}
        for slot in range(params["npoints"]):
            found[f"cos_part{slot}"] = OMEGA * params["amplitude"] * (15 - 3 * params[f"vt{slot}"]) * 1e-15
            found[f"sin_part{slot}"] = 1e-5
        return found
    monkeypatch.setattr(kit, "bench", bench)
    table = varactor.tabulate(["tt", "ss_hot"], (0.0, 0.6, 1.2), (0.3,), workdir="unused")
    small_rows, large_rows = varactor.rows(table)
    assert [(row["corner"], row["rfmode"]) for row in small_rows] == [
        ("tt", 0), ("tt", 1), ("ss_hot", 0), ("ss_hot", 1)]
    assert small_rows[1]["r_rgo_ohm"] == pytest.approx(40.0)
    assert large_rows[0]["slope_ff_v"] == pytest.approx(-3.0)
    assert table.runs_large == 4
    with pytest.raises(VaractorError):
        varactor.tabulate([], swings=(0.3,))


# ngspice at one corner, few points

@pytest.fixture(scope="module")
def tt_curve(tmp_path_factory):
    need("ngspice")
    return small_signal("tt", (0.0, 0.35, 0.4, 1.2), workdir=tmp_path_factory.mktemp("small"))


def test_rfmode0_loss_is_the_gate_contact_resistance_by_hand(tt_curve):
    for point in tt_curve.points:
        assert point.r0_ohm == pytest.approx(hand_gate_resistance(UNIT, 0), rel=0.02)
    point = tt_curve.points[0]
    assert point.q0 == pytest.approx(1 / (OMEGA * point.c0_ff * 1e-15 * hand_gate_resistance(UNIT, 0)), rel=0.02)


def test_the_split_finds_rgo_of_40_ohm(tt_curve):
    assert tt_curve.points[0].r_rgo_ohm == pytest.approx(RGO, rel=0.03)


def test_rfmode1_q_at_c_max_against_the_hand_gate_resistance(tt_curve):
    point = tt_curve.points[0]
    hand = 1 / (OMEGA * point.c1_ff * 1e-15 * hand_gate_resistance(UNIT, 1))
    assert point.q1 == pytest.approx(hand, rel=0.1)
    assert point.q1 < point.q0 / 4


def test_c_max_against_the_oxide_capacitance_by_hand(tt_curve):
    oxide = 3.9 * 8.854e-12 / TOXO * UNIT.width * UNIT.length * 1e15
    summary = tt_curve.summary(0)
    assert 0.65 * oxide < summary.c_max_ff < 1.35 * oxide
    assert tt_curve.points[0].c0_ff == summary.c_max_ff and tt_curve.points[-1].c0_ff == summary.c_min_ff


def test_grid_slope_against_a_local_derivative(tt_curve, tmp_path):
    summary = tt_curve.summary(0)
    vtune, slope = summary.steepest_vtune, summary.slope_ff_v
    assert vtune == pytest.approx(0.375)
    local = small_signal("tt", (0.37, 0.38), workdir=tmp_path)
    derivative = (local.points[1].c0_ff - local.points[0].c0_ff) / 0.01
    assert slope == pytest.approx(derivative, rel=0.15)
    assert slope < 0


def test_ac_c_against_a_10_mv_transient(tt_curve, tmp_path):
    transient = large_signal("tt", 0.01, (0.4,), workdir=tmp_path)
    assert transient.points[0].c_ff == pytest.approx(tt_curve.points[2].c0_ff, rel=0.01)


def test_effective_c_and_its_slope_against_the_describing_average(tmp_path):
    need("ngspice")
    grid = (0.3, 0.35)
    transient = large_signal("tt", 0.3, grid, workdir=tmp_path / "swing")
    averages = [describing_average("tt", vtune, 0.3, workdir=tmp_path / f"average_{index}")
                for index, vtune in enumerate(grid)]
    assert transient.capacitances() == pytest.approx(averages, rel=0.01)
    assert transient.summary().slope_ff_v == pytest.approx((averages[1] - averages[0]) / 0.05, rel=0.05)


def test_a_deck_that_is_missing_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(varactor, "SMALL_DECK", tmp_path / "varactor.sp")
    with pytest.raises(kit.KitError, match="no such bench"):
        small_signal("tt", (0.0,), workdir=tmp_path / "run")


def test_a_deck_that_drops_a_figure_fails(monkeypatch, tmp_path):
    need("ngspice")
    garbled = tmp_path / "varactor_swing.sp"
    garbled.write_text(varactor.SWING_DECK.read_text().replace("print samples", ""))
    monkeypatch.setattr(varactor, "SWING_DECK", garbled)
    with pytest.raises(kit.KitError, match="samples"):
        large_signal("tt", 0.3, (0.0,), workdir=tmp_path / "run")

import math

import pytest

from livtank import core, kit
from livtank.study import helper

from conftest import ROOT, need

CASES = ROOT / "tests" / "cases" / "study_helper"

SIZE = helper.helper_size(16)
CURRENT = 0.95e-3
W24 = 2 * math.pi * 24e9


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    need("ngspice")
    folder = tmp_path_factory.mktemp("helper")
    tied = helper.bias("tt", SIZE, CURRENT, workdir=folder / "bias")
    return {model: helper.point("tt", SIZE, CURRENT, model, tied=tied, workdir=folder)
            for model in ("rfmode0", "rfmode1", "rfmode1_own_gate")}


def toy_device(gm=6e-3, gds=0.4e-3, cgs=14e-15, cgd=7e-15, cdb=10e-15):
    return core.Device.simple(gm, 0.7e-3, gds, cgs, cgd, cdb=cdb)


def entry(width, current, conductance, capacitance, corner="ss_hot", model="rfmode0", f=24e9):
    y = complex(-conductance, 2 * math.pi * f * capacitance)
    return helper.Entry(corner, model, width, current, y, f)


# per-side admittance against the pair itself in ngspice

@pytest.mark.parametrize("model", ["rfmode0", "rfmode1", "rfmode1_own_gate"])
def test_pair_bench_agrees_with_core_helper(typical, model, tmp_path):
    item = typical[model]
    run = helper.pair("tt", SIZE, CURRENT, item.bias.vgate, model, workdir=tmp_path)
    assert run.vs == pytest.approx(helper.SOURCE_V, abs=2e-3)
    assert run.current_a == pytest.approx(CURRENT, rel=1e-6)
    for y_model, y_a, y_b in zip((item.y_main, item.y_upper), run.y_a, run.y_b):
        assert y_a == pytest.approx(y_b, rel=1e-6)
        assert y_a.real < 0
        assert y_model.real == pytest.approx(y_a.real, rel=0.03)
        assert y_model.imag == pytest.approx(y_a.imag, rel=0.03)


def test_pair_bench_refuses_an_unknown_model(tmp_path):
    with pytest.raises((helper.HelperError, core.CoreError)):
        helper.pair("tt", SIZE, CURRENT, 1.0, "rfmode2", workdir=tmp_path)


def test_core_helper_is_minus_gm_plus_gds_per_side_by_hand():
    y = helper.side_admittance(toy_device(), 24e9)[0]
    assert y.real == pytest.approx(-6e-3 + 0.4e-3, rel=1e-9)
    assert y.imag / W24 == pytest.approx(14e-15 + 10e-15 + 4 * 7e-15, rel=1e-9)


# bias with gate and drain at one level

def test_drain_iteration_meets_the_tied_bench(typical):
    item = typical["rfmode0"]
    assert item.operating.vd == pytest.approx(item.bias.vgate, abs=1e-6)
    assert item.operating.vgs == pytest.approx(item.bias.vgs, abs=helper.DRAIN_TOLERANCE)
    assert item.gm == pytest.approx(item.bias.gm, rel=0.02)
    assert item.gds == pytest.approx(item.bias.gds, rel=0.05)


def test_gamma_from_the_operating_point_agrees_with_a_noise_run(typical):
    tied = typical["rfmode0"].bias
    assert 0.5 < tied.gamma < 1.5
    assert tied.gamma == pytest.approx(tied.gamma_noise, rel=0.15)


def test_held_current_at_ff_cold_gives_back_the_held_voltage(typical, tmp_path):
    vhold = typical["rfmode0"].bias.vgate
    held = helper.bias("ff_cold", SIZE, CURRENT, vhold=vhold, workdir=tmp_path)
    assert held.held_current > CURRENT
    again = helper.bias("ff_cold", SIZE, held.held_current, workdir=tmp_path / "again")
    assert again.vgate == pytest.approx(vhold, abs=1e-3)


def test_bias_refuses_an_unknown_corner_and_a_held_voltage_under_the_source(tmp_path):
    with pytest.raises(helper.HelperError):
        helper.bias("nokit", SIZE, CURRENT, workdir=tmp_path)
    with pytest.raises(helper.HelperError):
        helper.bias("tt", SIZE, CURRENT, vhold=0.2, workdir=tmp_path)


def test_bias_fails_on_a_missing_bench_or_a_missing_figure(monkeypatch, tmp_path):
    need("ngspice")
    monkeypatch.setattr(helper, "BIAS_BENCH", CASES / "no_such_bench.sp")
    with pytest.raises(kit.KitError):
        helper.bias("tt", SIZE, CURRENT, workdir=tmp_path / "missing")
    monkeypatch.setattr(helper, "BIAS_BENCH", CASES / "bias_short.sp")
    with pytest.raises(kit.KitError, match="in_noise"):
        helper.bias("tt", SIZE, CURRENT, workdir=tmp_path / "short")


def test_helper_size_uses_two_micron_fingers():
    assert [helper.helper_size(width).fingers for width in helper.WIDTHS] == [2, 4, 6, 8]
    with pytest.raises(helper.HelperError):
        helper.helper_size(-4)


# tank, noise and phase noise against hand formulas

def test_tank_resistance_by_hand():
    assert helper.tank_resistance(117e-15, 12, 24.3e9) == pytest.approx(24 / (2 * math.pi * 24.3e9 * 117e-15))
    assert helper.tank_resistance(117e-15, 12, 24.3e9) == pytest.approx(1343.4, abs=0.5)
    assert helper.tank_conductance(117e-15, 20, 24e9) == pytest.approx(0.8822e-3, rel=1e-3)


def test_noise_factor_by_hand():
    assert helper.noise_factor(1.0, 1.9e-3, 1343.4, 0.6) == pytest.approx(5.415, abs=0.005)
    assert helper.noise_factor(0.5, 1.9e-3, 1343.4, 1.2) == pytest.approx(5.415 / 4, abs=0.002)
    with pytest.raises(helper.HelperError):
        helper.noise_factor(1.0, 1.9e-3, 1343.4, 0.0)


def test_leeson_by_hand():
    # 2 k T F / P = 2 * 1.380649e-23 * 300.15 * 2 / (0.36 / 2686.8) = 1.2371e-16; (24.3e9 / 24e6)^2 = 1.02516e6
    found = helper.leeson(2.0, 0.6, 1343.4, 12, temp=27.0)
    assert found == pytest.approx(10 * math.log10(1.2371e-16 * 1.02516e6), abs=0.01)
    assert found == pytest.approx(-98.97, abs=0.02)
    assert helper.leeson(4.0, 0.6, 1343.4, 12) == pytest.approx(found + 3.0103, abs=1e-3)


def test_edge_shift_by_hand():
    assert helper.edge_shift(10e-15) == pytest.approx(26.7e9 * (math.sqrt(117 / 127) - 1))
    assert helper.edge_shift(10e-15) == pytest.approx(-1.0726e9, rel=1e-3)
    assert helper.edge_shift(0.0) == 0.0


def test_supply_current_counts_core_bias_and_helper():
    assert helper.supply_current(0.0) == pytest.approx(4.75e-3)
    assert helper.supply_current(0.25e-3) == pytest.approx(5.0e-3)
    assert helper.supply_current(0.26e-3) > helper.CURRENT_LIMIT


# conductance ratio with the side capacitance held

def test_margin_from_start_up_agrees_with_the_conductance_ratio():
    toy = toy_device(gm=2e-3, gds=0.2e-3)
    found = helper.margin(1.25e-3, 20e-15, toy, 117e-15, 12)
    expected = helper.ratio(1.25e-3, 1.8e-3, 117e-15, 12)
    assert expected == pytest.approx(3.05e-3 / (W24 * 117e-15 / 12), rel=1e-9)
    assert found.margin == pytest.approx(expected, rel=0.02)
    assert found.nominal.f == pytest.approx(24e9, rel=0.01)


def test_margin_refuses_a_helper_that_takes_the_whole_side():
    with pytest.raises(helper.HelperError):
        helper.margin(1.25e-3, 70e-15, toy_device(cgs=20e-15, cdb=20e-15), 117e-15, 12)


class FakePoint:
    """Enough of a Point for the counting methods."""

    def __init__(self, device):
        self.operating = type("Operating", (), {"device": device})()
        self.gm = device.gm

    def capacitance(self, f):
        return float(helper.side_admittance(self.operating.device, f)[0].imag / (2 * math.pi * f))


def test_counting_methods_by_hand():
    found = {(r.q, r.core_conductance, r.method): r.ratio
             for r in helper.readings(FakePoint(toy_device()), core_conductances=(1e-3,), qualities=(12,))}
    tank = W24 * 117e-15 / 12
    assert found[(12, 1e-3, "core_alone")] == pytest.approx(1e-3 / tank)
    assert found[(12, 1e-3, "model")] == pytest.approx(6.6e-3 / tank)
    assert found[(12, 1e-3, "gm_only")] == pytest.approx(7e-3 / tank)
    assert found[(12, 1e-3, "half")] == pytest.approx(3.8e-3 / tank)
    assert found[(12, 1e-3, "quarter")] == pytest.approx(2.4e-3 / tank)
    assert found[(12, 1e-3, "added")] == pytest.approx(6.6e-3 / tank * 117 / 169)


def test_implied_quality_by_hand():
    assert helper.implied_quality(1.5e-3) == pytest.approx(W24 * 117e-15 * 0.75 / 1.5e-3)


# the least helper that reaches a ratio

TANK_G = W24 * 117e-15 / 12


def test_smallest_takes_the_least_width_or_current_in_either_order():
    low_current = entry(8, 0.25e-3, 3e-3, 20e-15)
    narrow = entry(4, 0.5e-3, 3e-3, 10e-15)
    for entries in ([low_current, narrow], [narrow, low_current]):
        assert helper.smallest(1e-3, 30e-15, 117e-15, 12, entries, 2.0).entry is narrow
        assert helper.smallest(1e-3, 30e-15, 117e-15, 12, entries, 2.0, order="current").entry is low_current


def test_smallest_breaks_a_tie_by_the_other_key_in_either_order():
    narrow = entry(4, 0.5e-3, 3e-3, 10e-15)
    wide = entry(8, 0.5e-3, 3.2e-3, 20e-15)
    for entries in ([narrow, wide], [wide, narrow]):
        assert helper.smallest(1e-3, 30e-15, 117e-15, 12, entries, 2.0, order="current").entry is narrow
    low = entry(4, 0.25e-3, 3e-3, 10e-15)
    high = entry(4, 0.5e-3, 3.2e-3, 10e-15)
    for entries in ([low, high], [high, low]):
        assert helper.smallest(1e-3, 30e-15, 117e-15, 12, entries, 2.0).entry is low


def test_smallest_just_reaches_and_just_misses_the_target():
    only = entry(4, 0.5e-3, 2e-3, 10e-15)
    reached = (1e-3 + 2e-3) / TANK_G
    choice = helper.smallest(1e-3, 30e-15, 117e-15, 12, [only], reached * (1 - 1e-9))
    assert choice.ratio == pytest.approx(reached)
    assert helper.smallest(1e-3, 30e-15, 117e-15, 12, [only], reached * (1 + 1e-6)) is None


def test_smallest_keeps_the_side_capacitance():
    fits = entry(4, 0.5e-3, 3e-3, 87e-15 - 1e-18)
    too_big = entry(4, 0.5e-3, 3e-3, 87e-15 + 1e-18)
    assert helper.smallest(1e-3, 30e-15, 117e-15, 12, [fits], 2.0).spare_capacitance >= 0
    assert helper.smallest(1e-3, 30e-15, 117e-15, 12, [too_big], 2.0) is None
    assert helper.smallest(1e-3, 30e-15, 117e-15, 12, [fits], 2.0, c_reserved=2e-18) is None


def test_smallest_looks_only_at_its_corner_and_model():
    typical = entry(4, 0.25e-3, 9e-3, 10e-15, corner="tt")
    slow = entry(8, 0.5e-3, 3e-3, 10e-15)
    rf = entry(4, 0.25e-3, 9e-3, 10e-15, model="rfmode1")
    assert helper.smallest(1e-3, 30e-15, 117e-15, 12, [typical, slow, rf], 2.0).entry is slow


def test_smallest_refuses_missing_and_garbled_inputs():
    good = entry(4, 0.5e-3, 3e-3, 10e-15)
    with pytest.raises(helper.HelperError):
        helper.smallest(1e-3, 30e-15, 117e-15, 12, [entry(4, 0.5e-3, 3e-3, 10e-15, corner="tt")], 2.0)
    with pytest.raises(helper.HelperError):
        helper.smallest(1e-3, 30e-15, 117e-15, 12, [good, entry(4, 0.5e-3, 2e-3, 12e-15)], 2.0)
    with pytest.raises(helper.HelperError):
        helper.smallest(1e-3, 30e-15, 117e-15, 12, [good, entry(8, 0.5e-3, 3e-3, 10e-15, f=37e9)], 2.0)
    with pytest.raises(helper.HelperError):
        helper.smallest(1e-3, 30e-15, 117e-15, 12, [good], -2.0)
    with pytest.raises(helper.HelperError):
        helper.smallest(1e-3, 30e-15, 117e-15, 12, [good], 2.0, order="area")
    with pytest.raises(helper.HelperError):
        helper.smallest(float("nan"), 30e-15, 117e-15, 12, [good], 2.0)
    with pytest.raises(helper.HelperError):
        helper.Entry("ss_hot", "rfmode0", 4, 0.5e-3, complex(float("nan"), 0), 24e9)
    with pytest.raises(helper.HelperError):
        helper.Entry("ss_hot", "rfmode0", 4, 0.5e-3, "garbled", 24e9)


def test_upper_gain_refuses_a_helper_without_gain(typical):
    item = typical["rfmode0"]
    assert 0 < item.upper_gain < 1.5
    lossy = helper.Point("tt", "rfmode0", item.bias, item.operating, complex(1e-4, 1e-3), item.y_upper)
    with pytest.raises(helper.HelperError):
        lossy.upper_gain


def test_report_has_every_section(typical):
    points = list(typical.values())
    text = helper.report(points)
    assert "## tt" in text and "## Phase noise at 1 MHz, tt, dBc/Hz" in text
    row = helper.costs(points)[0]
    assert row["tap_ma"] == pytest.approx(1.9)
    assert row["feed_drop_v"] == pytest.approx(0.19)
    assert row["supply_mirror_ma"] == pytest.approx(4.6 + 0.15 + 1.9)
    assert row["tail_v"] == pytest.approx(1.2 - 0.15 - typical["rfmode0"].bias.vgs)
    assert row["c24_rf1_ff"] > row["c24_ff"]

import math
from dataclasses import replace

import pytest

from livtank import core, kit
from livtank.study import design, feed, transient

from conftest import ROOT, need

CASES = ROOT / "tests" / "cases" / "study_transient"
TT = kit.corners()["tt"]
W = 2 * math.pi * 24e9


def figures(**changes):
    """A plausible set of printed figures, both sides equal."""
    values = {name: 0.0 for name in transient.names()}
    values.update(idd_op=4.6e-3, itail_p_op=2.3e-3, itail_n_op=2.3e-3, vs_op=0.21, frequency=23e9,
                  gate_amplitude=1.0, gate_early_amplitude=1.0, drain_amplitude=0.3, common_amplitude=0.05,
                  idd_avg=5e-3, idd_early=5e-3, ict_avg=0.0)
    for side in transient.SIDES:
        values.update({f"itail_{side}": 2.5e-3, f"vtail_min_{side}": 0.3, f"vtail_avg_{side}": 0.35,
                       f"below_share_{side}": 0.0})
        for quantity in transient.QUANTITIES:
            values[f"{quantity}_min_{side}"] = -0.5
            values[f"{quantity}_max_{side}"] = 1.0
    values.update(changes)
    return values


BIAS = transient.Bias("tt", "le_tail", 0.93, "replica", 0.403, 0.156)


# bench elements against hand formulas

def test_le_network_is_4_ohm_at_dc_and_q_10_at_24_ghz():
    bench = transient.bench_for(TT)
    r_parallel, l_prime = bench.le_network()
    z = bench.le.r_dc + 1 / (1 / r_parallel + 1 / (1j * W * l_prime))
    # 4 nH at Q 10: 2 pi 24 GHz 4 nH = 603.2 ohm, so 60.32 ohm in series
    assert z.real == pytest.approx(60.32, rel=1e-3)
    assert z.imag == pytest.approx(603.2, rel=1e-3)
    assert bench.le.r_dc == design.LE_DC_OHM == 4.0


def test_coil_and_drain_losses_follow_their_q():
    ss_hot = kit.corners()["ss_hot"]
    bench = transient.bench_for(ss_hot)
    assert bench.q_coil == pytest.approx(16.4, abs=0.1)
    assert bench.l_coil == pytest.approx(377.8e-12, rel=2e-3)
    assert bench.r_coil == pytest.approx(W * bench.l_coil / bench.q_coil)
    assert bench.r_coil == pytest.approx(3.47, abs=0.02)
    # 280 pH at Q 22: 42.22 ohm / 22
    assert bench.r_drain == pytest.approx(1.919, abs=2e-3)


def test_half_couplings_come_from_the_drawings():
    primary, drain_spiral = transient.couplings()
    assert abs(primary) < 0.05
    assert 0.4 < drain_spiral < 0.6


def test_tank_capacitance_resonates_the_half_coil_by_hand():
    bench = transient.bench_for(TT)
    total = 1 / (W**2 * bench.l_coil)
    assert total == pytest.approx(116.4e-15, rel=2e-3)
    assert transient.tank_capacitance(55e-15, bench) == pytest.approx(total - 55e-15)


def test_deck_parameters_take_the_gate_offset_and_the_coupled_halves():
    bench = transient.bench_for(TT)
    values = transient.params(bench, BIAS)
    assert values["r_gate"] == pytest.approx(3.742 - 40, abs=1e-3)
    assert transient.params(bench, BIAS, model="rfmode0")["r_gate"] == pytest.approx(3.742, abs=1e-3)
    assert values["l_coil"] * (1 + values["k_coil"]) == pytest.approx(bench.l_coil)
    assert values["l_drain"] * (1 + values["k_drain"]) == pytest.approx(280e-12)
    assert values["tail"] == 1 and values["vds5"] == BIAS.vds5
    ground = transient.params(bench, replace(BIAS, feed="le_ground", vg_tail=None, vds5=None))
    assert ground["tail"] == 0


@pytest.mark.parametrize("changes", [dict(cycles=400.0), dict(cycles=99), dict(steps=19), dict(window=3),
                                     dict(cycles=100, window=46), dict(cycles=True)])
def test_deck_parameters_refuse_bad_counts(changes):
    with pytest.raises(transient.TransientError):
        transient.params(transient.bench_for(TT), BIAS, **changes)


def test_unknown_names_are_refused():
    with pytest.raises(core.CoreError):
        transient.params(transient.bench_for(TT), BIAS, model="rfmode2")
    with pytest.raises(transient.TransientError):
        transient.corner_named("nokit")
    with pytest.raises(transient.TransientError):
        transient.bias(TT, "tail", "build/study/transient/unused")
    with pytest.raises(transient.TransientError):
        transient.bench_for(TT, k_coil=1.0)


# picking the worst side

def test_worst_span_in_both_orders():
    a, b = transient.Span(-0.2, 1.5), transient.Span(-0.4, 1.1)
    for order in ((a, b), (b, a)):
        result = transient.worst(order)
        assert (result.low, result.high) == (-0.4, 1.5)
    with pytest.raises(transient.TransientError):
        transient.worst([])
    with pytest.raises(transient.TransientError):
        transient.Span(1.0, 0.9)


@pytest.mark.parametrize("first, second", [("p", "n"), ("n", "p")])
def test_settled_takes_the_worse_side(first, second):
    result = transient.settled(figures(**{f"vtail_min_{first}": 0.25, f"vtail_min_{second}": 0.31,
                                          f"below_share_{first}": 0.0, f"below_share_{second}": 0.1,
                                          f"vsb_min_{first}": -0.35, f"vsb_min_{second}": -0.1,
                                          f"vgd_min_{first}": -1.7, f"vgd_min_{second}": -1.2}), BIAS)
    assert result.tail_min == 0.25
    assert result.headroom == pytest.approx(0.25 - BIAS.vds5)
    assert result.below_share == 0.1
    assert result.source_min == -0.35 and result.source_forward
    assert result.vgd.low == -1.7
    assert result.overstress() == ["vgd"]


@pytest.mark.parametrize("value, failing", [(1.6, []), (1.6001, ["vds"]), (-1.6001, ["vds"])])
def test_overstress_just_past_the_limit(value, failing):
    end = "max" if value > 0 else "min"
    result = transient.settled(figures(**{f"vds_{end}_n": value}), BIAS)
    assert result.overstress() == failing


def test_source_forward_bias_just_past_the_limit():
    assert not transient.settled(figures(vsb_min_p=-0.3, vsb_min_n=-0.2), BIAS).source_forward
    assert transient.settled(figures(vsb_min_p=-0.2, vsb_min_n=-0.3001), BIAS).source_forward


def test_le_ground_has_no_current_source_figures():
    ground = replace(BIAS, feed="le_ground", tap="fixed", vg_tail=None, vds5=None)
    result = transient.settled(figures(), ground)
    assert result.tail_min is None and result.headroom is None and result.below_share is None


def test_amplitude_floor_just_past_the_limit():
    assert transient.settled(figures(gate_amplitude=0.1, gate_early_amplitude=0.1), BIAS).gate_amplitude == 0.1
    with pytest.raises(transient.TransientError, match="does not oscillate"):
        transient.settled(figures(gate_amplitude=0.0999, gate_early_amplitude=0.0999), BIAS)
    with pytest.raises(transient.TransientError, match="does not oscillate"):
        transient.settled(figures(gate_amplitude=math.nan), BIAS)


@pytest.mark.parametrize("name, early", [("gate_amplitude", "gate_early_amplitude"), ("idd_avg", "idd_early")])
def test_settling_just_past_the_tolerance(name, early):
    value = figures()[name]
    for sign in (1, -1):
        transient.settled(figures(**{early: value * (1 + sign * 0.0199)}), BIAS)
        with pytest.raises(transient.TransientError, match="not settled"):
            transient.settled(figures(**{early: value * (1 + sign * 0.0201)}), BIAS)


def test_a_missing_or_bad_figure_fails():
    values = figures()
    del values["vgb_min_n"]
    with pytest.raises(transient.TransientError, match="vgb_min_n"):
        transient.settled(values, BIAS)
    with pytest.raises(transient.TransientError, match="frequency"):
        transient.settled(figures(frequency=0.0), BIAS)


# ngspice runs

@pytest.fixture(scope="module")
def tt_bias(tmp_path_factory):
    need("ngspice")
    return transient.bias(TT, "le_tail", tmp_path_factory.mktemp("bias"))


@pytest.fixture(scope="module")
def tt_run(tt_bias, tmp_path_factory):
    return transient.simulate(TT, tt_bias, workdir=tmp_path_factory.mktemp("tt"))


def test_tt_oscillates_and_settles(tt_run):
    assert tt_run.gate_amplitude > 1.0
    assert tt_run.bias.tap == "replica"
    assert tt_run.idd_op == pytest.approx(2 * design.CURRENT, rel=5e-3)
    assert tt_run.itail_op == pytest.approx(2 * design.CURRENT, rel=5e-3)


def test_supply_current_is_the_sum_of_the_two_current_sources(tt_run):
    assert tt_run.idd == pytest.approx(tt_run.itail, rel=5e-3)
    assert abs(tt_run.ict) < 1e-3 * tt_run.idd


def test_current_sources_carry_their_dc_current_at_the_mean_drain_voltage(tt_run, tmp_path):
    """The rise of the settled current is the current sources' own output conductance."""
    params = dict(vg_tail=tt_run.bias.vg_tail, vds=tt_run.tail_mean, w_tail=feed.SOURCE.w,
                  l_tail=feed.SOURCE.l, ng_tail=feed.SOURCE.ng)
    dc = kit.bench(CASES / "current_source.sp", TT, params, tmp_path, ["i_source"])
    assert tt_run.itail == pytest.approx(2 * dc["i_source"], rel=0.01)
    assert tt_run.tail_mean > feed.VTAIL + 0.1


def test_frequency_meets_the_small_signal_zero_phase(tt_run, tmp_path):
    small = transient.small_signal(TT, tt_run.figures["vs_op"], workdir=tmp_path)
    assert small.f_zero == pytest.approx(24e9, rel=0.01)
    # the full swing of 1.5 V per side pulls the frequency 4 % down
    assert tt_run.frequency == pytest.approx(small.f_zero, rel=0.06)
    assert tt_run.frequency < small.f_zero


def test_frequency_at_low_amplitude_meets_the_small_signal_zero_phase(tt_bias, tmp_path):
    bench = transient.bench_for(TT, q_coil=5.6)
    small = transient.small_signal(TT, 0.209, bench, workdir=tmp_path / "small")
    assert 1.1 < small.margin < 1.4
    result = transient.simulate(TT, tt_bias, bench, workdir=tmp_path / "tran")
    assert result.gate_amplitude < 0.9
    assert result.frequency == pytest.approx(small.f_zero, rel=0.02)


def test_a_lossy_tank_does_not_oscillate(tt_bias, tmp_path):
    bench = transient.bench_for(TT, q_coil=3.0)
    with pytest.raises((transient.TransientError, kit.KitError)):
        transient.simulate(TT, tt_bias, bench, workdir=tmp_path)


def test_a_tap_at_ac_ground_loses_the_differential_mode(tt_bias, tmp_path):
    """With no resistance in the tap feed the common mode near 31 GHz wins."""
    bench = transient.bench_for(TT, r_tap=0.0)
    with pytest.raises(transient.TransientError, match="does not oscillate"):
        transient.simulate(TT, tt_bias, bench, workdir=tmp_path)


def test_a_garbled_deck_fails(tt_bias, tmp_path):
    with pytest.raises(kit.KitError, match="ngspice failed"):
        transient.simulate(TT, tt_bias, workdir=tmp_path, deck=CASES / "garbled.sp")


def test_a_deck_with_missing_figures_fails(tt_bias, tmp_path):
    with pytest.raises(kit.KitError, match="missing figures"):
        transient.simulate(TT, tt_bias, workdir=tmp_path, deck=CASES / "missing.sp")

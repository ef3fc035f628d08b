import dataclasses

import pytest

from livtank import kit
from livtank.study import design, feed

from conftest import ROOT, need

CASES = ROOT / "tests" / "cases" / "study_feed"


@pytest.fixture(scope="module")
def tt_stacks(tmp_path_factory):
    need("ngspice")
    return feed.stacks("tt", workdir=tmp_path_factory.mktemp("feed_dc"))


@pytest.fixture(scope="module")
def tt_noise(tt_stacks, tmp_path_factory):
    folder = tmp_path_factory.mktemp("feed_noise")
    return {rfmode: feed.noise(tt_stacks["le_tail"], rfmode=rfmode, workdir=folder / f"rf{rfmode}")
            for rfmode in (0, 1)}


@pytest.fixture(scope="module")
def saturated_noise(tmp_path_factory):
    """The current source held at 0.4 V at tt, well above its 5 % point."""
    need("ngspice")
    folder = tmp_path_factory.mktemp("feed_saturated")
    tail = feed.stacks("tt", vtail=0.4, workdir=folder / "dc")["tail"]
    assert tail.headroom > 0.2
    return {rfmode: feed.noise(tail, rfmode=rfmode, workdir=folder / f"rf{rfmode}") for rfmode in (0, 1)}


# DC stack against a second run and a hand formula

def test_centre_tap_agrees_with_a_single_device_run(tt_stacks, tmp_path):
    stack = tt_stacks["le_tail"]
    params = dict(vs=stack.vs, ids=stack.ids, w=feed.CORE.w, l=feed.CORE.l, ng=feed.CORE.ng)
    single = kit.bench(CASES / "single_device.sp", kit.corners()["tt"], params, tmp_path, ["vgs_single"])
    assert stack.vct == pytest.approx(stack.vs + single["vgs_single"], abs=2e-3)


def test_every_stack_carries_the_design_current_and_holds_its_drain(tt_stacks):
    for stack in tt_stacks.values():
        assert stack.core_current == pytest.approx(feed.IDS, rel=1e-3)
        assert stack.vgs == pytest.approx(stack.vct - stack.vs)
    assert tt_stacks["le_tail"].source_vds == pytest.approx(feed.VTAIL, abs=2e-3)
    assert tt_stacks["tail"].vs == pytest.approx(feed.VTAIL, abs=2e-3)


def test_le_drop_is_ids_times_the_dc_resistance(tt_stacks):
    resistance = feed.LE.r_dc
    assert resistance == pytest.approx(design.LE_DC_OHM)
    assert tt_stacks["le_ground"].vs == pytest.approx(2.3e-3 * resistance, abs=0.5e-3)
    le_tail = tt_stacks["le_tail"]
    assert le_tail.vs - le_tail.source_vds == pytest.approx(le_tail.le_drop, abs=0.5e-3)


def test_five_percent_point_is_near_the_model_saturation_voltage(tt_stacks):
    stack = tt_stacks["le_tail"]
    assert stack.source_vds5 == pytest.approx(stack.source_vdsat, abs=0.04)


def test_threshold_agrees_with_a_sqrt_id_extrapolation(tt_stacks, tmp_path):
    stack = tt_stacks["le_tail"]
    params = dict(vs=stack.vs, w=feed.CORE.w, l=feed.CORE.l, ng=feed.CORE.ng)
    figures = kit.bench(CASES / "vth.sp", kit.corners()["tt"], params, tmp_path, ["vth_extrapolated"])
    assert stack.vth == pytest.approx(figures["vth_extrapolated"], abs=0.06)


def test_swing_limits_follow_their_definitions(tt_stacks):
    tail = tt_stacks["tail"]
    assert tail.swing_saturation == pytest.approx(1.2 + tail.vth - tail.vct)
    assert tail.tap_margin == pytest.approx(1.2 - 0.15 - tail.vct)
    assert tail.swing_trough == pytest.approx((tail.source_vds - tail.source_vds5) / 0.5)
    assert tt_stacks["le_tail"].swing_trough is None
    assert tt_stacks["le_ground"].headroom is None


def test_dc_stack_does_not_depend_on_rfmode(tt_stacks, tmp_path):
    rf = feed.stacks("tt", rfmode=1, workdir=tmp_path)
    for name in feed.FEEDS:
        assert rf[name].vct == pytest.approx(tt_stacks[name].vct, abs=0.5e-3)


def test_tap_limited_stack_puts_the_tap_at_vdd_minus_the_dropout(tmp_path):
    need("ngspice")
    limited = feed.tap_limited("ss_cold_108", workdir=tmp_path)
    for stack in limited.values():
        assert stack.vct == pytest.approx(1.08 - 0.15, abs=feed.TAP_TOLERANCE)
    # Le's DC drop comes off the current source's drain
    drop = limited["tail"].source_vds - limited["le_tail"].source_vds
    assert drop == pytest.approx(limited["le_tail"].le_drop, abs=2e-3)


# noise against the hand values and the model's own densities

def test_drain_noise_at_24ghz_within_4kt_gamma_gm_with_nqs(saturated_noise):
    assert 2 / 3 <= saturated_noise[1].gamma_rf <= 1.3


@pytest.mark.xfail(strict=True, reason="the quasi-static model's drain noise rises far above fT: "
                   "gamma is about 1.5 at 24 GHz against 0.8 at 1 GHz with the drain held at 0.4 V")
def test_drain_noise_at_24ghz_within_4kt_gamma_gm_quasi_static(saturated_noise):
    assert 2 / 3 <= saturated_noise[0].gamma_rf <= 1.3


def test_drain_noise_at_1ghz_within_4kt_gamma_gm_quasi_static(tmp_path):
    need("ngspice")
    tail = feed.stacks("tt", vtail=0.4, workdir=tmp_path / "dc")["tail"]
    plateau = feed.noise(tail, f=1e9, workdir=tmp_path / "noise")
    assert 2 / 3 <= plateau.gamma_rf <= 1.3


def test_1mhz_density_is_the_models_thermal_plus_flicker(tt_noise):
    figures = tt_noise[0]
    assert figures.density_low ** 2 == pytest.approx(figures.thermal + figures.flicker_1hz / 1e6, rel=0.05)


def test_rfmode_excess_at_1mhz_is_mostly_gate_resistance(tt_noise):
    excess = tt_noise[1].density_low ** 2 - tt_noise[0].density_low ** 2
    assert 1.0 <= excess / feed.gate_resistance_noise(tt_noise[1]) <= 1.6


def test_transfer_through_le_agrees_with_the_lumped_network(tt_noise):
    for figures in tt_noise.values():
        assert figures.transfer_rf == pytest.approx(feed.transfer_by_hand(figures), rel=0.02)


def test_le_blocks_the_noise_that_a_bare_tail_passes(tt_stacks, tt_noise, tmp_path):
    bare = feed.noise(tt_stacks["tail"], workdir=tmp_path)
    assert bare.transfer_rf == 1.0
    assert tt_noise[0].conductance_rf < 1e-3 * bare.conductance_rf
    assert bare.conductance_rf == pytest.approx(bare.density_rf ** 2 / (4 * 1.380649e-23 * 300.15))


# inputs

@pytest.mark.parametrize("options", [
    dict(corner="nocorner"),
    dict(ids=0.0), dict(ids=-2.3e-3), dict(ids=float("nan")), dict(ids="2.3m"),
    dict(vtail=1.2), dict(vtail=0.0), dict(vtail={"le_tail": 0.2}),
    dict(rfmode=2), dict(rfmode=True),
    dict(dropout=0.0), dict(source_share=1.0),
])
def test_bad_stack_inputs_are_refused(options):
    arguments = dict(corner="tt", ids=2.3e-3, vtail=0.2, rfmode=0, dropout=0.15, source_share=0.5)
    arguments.update(options)
    with pytest.raises(feed.FeedError):
        feed.checked(**arguments)


def test_stack_inputs_just_inside_the_limits_pass():
    corner, held = feed.checked("tt", 1e-12, 1.2 - 1e-9, 1, 1e-9, 0.999)
    assert corner.name == "tt" and held == {"le_tail": 1.2 - 1e-9, "tail": 1.2 - 1e-9}


@pytest.mark.parametrize("build", [
    lambda: feed.Inductor(l=0.0), lambda: feed.Inductor(l=-2e-9), lambda: feed.Inductor(q=0.0),
    lambda: feed.Device(0.0, 0.5e-6, 1), lambda: feed.Device(20e-6, 0.5e-6, 0),
    lambda: feed.Device(20e-6, 0.5e-6, 2.0), lambda: feed.Device(0.149e-6, 0.5e-6, 1),
    lambda: feed.Capacitor(0.0, 45e-6),
])
def test_bad_parts_are_refused(build):
    with pytest.raises(feed.FeedError):
        build()


def test_parts_at_their_limits_pass():
    assert feed.Device(0.15e-6, 0.5e-6, 1).gate_area == pytest.approx(0.075e-12)
    assert feed.Capacitor(45e-6, 45e-6).area == pytest.approx(2025e-12)
    assert feed.Inductor(l=2e-9, q=10).r == pytest.approx(30.159, abs=1e-3)


def test_noise_refuses_a_feed_without_a_current_source(tt_stacks):
    with pytest.raises(feed.FeedError):
        feed.noise(tt_stacks["le_ground"])
    with pytest.raises(feed.FeedError):
        feed.noise({"feed": "tail"})
    with pytest.raises(feed.FeedError):
        feed.stack("tt", "le_source")
    with pytest.raises(feed.FeedError):
        feed.stacks("tt", source=(400e-6, 0.5e-6, 80))


def test_a_garbled_bench_fails(monkeypatch, tmp_path):
    need("ngspice")
    garbled = tmp_path / "feed_dc.sp"
    garbled.write_text(feed.DC_BENCH.read_text().replace("print vs_c id_c", "print id_c"))
    monkeypatch.setattr(feed, "DC_BENCH", garbled)
    with pytest.raises(kit.KitError, match="vs_c"):
        feed.stacks("tt", workdir=tmp_path / "run")


def test_a_missing_bench_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(feed, "DC_BENCH", tmp_path / "nothing.sp")
    with pytest.raises(kit.KitError, match="no such bench"):
        feed.stacks("tt", workdir=tmp_path / "run")


def test_a_tap_search_that_does_not_settle_fails(monkeypatch, tmp_path):
    need("ngspice")
    monkeypatch.setattr(feed, "TAP_STEPS", 1)
    with pytest.raises(feed.FeedError, match="did not settle"):
        feed.tap_limited("ss_hot", workdir=tmp_path)


# picks and judgements on planted stacks

def planted(**fields):
    base = dict(corner="tt", feed="tail", rfmode=0, vdd=1.2, ids=2.3e-3, vct=0.9, vs=0.2, vgs=0.7, vth=0.47,
                gm=16e-3, gmb=2e-3, gds=0.6e-3, core_current=2.3e-3, le_drop=0.0, tap_margin=0.15,
                swing_saturation=0.3, source_vg=0.4, source_vds=0.2, source_vdsat=0.16, source_vds5=0.15,
                swing_trough=0.1)
    base.update(fields)
    return feed.Stack(**base)


@pytest.mark.parametrize("saturation, trough, least", [(0.3, 0.1, 0.1), (0.1, 0.3, 0.1)])
def test_swing_is_the_least_limit_in_either_order(saturation, trough, least):
    assert planted(swing_saturation=saturation, swing_trough=trough).swing == least


def test_swing_without_a_trough_limit_is_the_saturation_limit():
    assert planted(feed="le_tail", swing_trough=None).swing == 0.3


@pytest.mark.parametrize("fields, fits", [
    (dict(tap_margin=0.0), True), (dict(tap_margin=-1e-6), False),
    (dict(source_vds=0.15), True), (dict(source_vds=0.15 - 1e-6), False),
])
def test_fit_needs_the_tap_and_the_current_source(fields, fits):
    assert planted(**fields).fits is fits


def test_stack_is_frozen():
    with pytest.raises(dataclasses.FrozenInstanceError):
        planted().vct = 1.0

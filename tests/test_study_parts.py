import math
from pathlib import Path

import pytest

from livtank import kit
from livtank.study import parts

CASES = Path(__file__).parent / "cases" / "study_parts"
F = 24e9
W = 2 * math.pi * F


# hand-check helpers

def test_series_rc_and_back():
    z = parts.series_rc(2.0, 100e-15, F)
    assert z.real == 2.0
    assert z.imag == pytest.approx(-1 / (W * 100e-15))
    assert z.imag == pytest.approx(-66.315, rel=1e-4)
    r, c = parts.series_form(z, F)
    assert (r, c) == (pytest.approx(2.0), pytest.approx(100e-15))


def test_parallel_rc_and_back():
    # 10 kohm across 10 fF at 24 GHz: X = 663.1 ohm, so R_s = R X^2 / (R^2 + X^2)
    z = parts.parallel_rc(1e4, 10e-15, F)
    x = 1 / (W * 10e-15)
    assert z.real == pytest.approx(1e4 * x * x / (1e8 + x * x), rel=1e-9)
    assert z.real == pytest.approx(43.78, rel=1e-3)
    rp, cp = parts.parallel_form(z, F)
    assert (rp, cp) == (pytest.approx(1e4), pytest.approx(10e-15))


def test_quality_sign_and_refusals():
    assert parts.quality(complex(1, -50)) == 50
    with pytest.raises(parts.PartsError):
        parts.quality(complex(1, 50))
    with pytest.raises(parts.PartsError):
        parts.quality(complex(0, -50))
    with pytest.raises(parts.PartsError):
        parts.quality(complex(-1, -50))
    with pytest.raises(parts.PartsError):
        parts.series_form(complex(1, 5), F)
    with pytest.raises(parts.PartsError):
        parts.parallel_form(complex(-1, -50), F)


def test_unit_q_on_by_hand():
    # two 100 fF cmims of 0.5 ohm and a 10 ohm switch: 50 fF in series with 11 ohm
    expected = 1 / (W * 50e-15 * 11.0)
    assert parts.unit_q_on(10.0, 100e-15, 0.5, F) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(12.06, rel=1e-3)


def test_unit_q_off_by_hand():
    # a lossless 10 fF switch with two 100 fF cmims: 8.33 fF, loss 1 ohm only
    q = parts.unit_q_off(10e-15, 1e30, 100e-15, 0.5, F)
    c_series = 1 / (1 / 10e-15 + 2 / 100e-15)
    assert q == pytest.approx(1 / (W * c_series * 1.0), rel=1e-9)


def test_unit_impedance_bias_limits():
    mim = parts.series_rc(0.4, 75e-15, F)
    switch = complex(36.6, -1.5)
    # a bias resistor of near-infinite impedance drops out
    far = complex(1e15, 0)
    assert parts.unit_impedance(switch, mim, far) == pytest.approx(2 * mim + switch, rel=1e-9)
    # each bias resistor carries half the switch, so two of R sit across it as 2R
    bias = complex(100.0, 0)
    assert parts.unit_impedance(switch, mim, bias) == pytest.approx(
        2 * mim + switch * 200 / (switch + 200), rel=1e-12)


def test_rfcmim_hand_terms():
    # 7 x 7 um, 5 um feed, 75 fF at 24 GHz, from the model's fitted terms as a hand formula
    rmim = 0.0463973 + 0.00219577 + 0.961292 / 5 + 0.00307712 * 7 + 0.000217076 * 7
    rskin = 0.154618 + 0.00702016 * 7
    x = W * (1.18545e-12 + 6.95462e-14 * 7)
    z = parts.rfcmim_impedance_hand(7, 7, 5, 75e-15, F)
    assert z.real == pytest.approx(rmim + rskin * x * x / (rskin**2 + x * x))
    assert z.real == pytest.approx(0.3872, rel=1e-3)
    # 2.96 pH of plate and 3.59 pH of feed twice; the 1.67 pH skin part sits across Rskin instead
    lplate = 0.353158 * 7 + 0.485684
    lfeed = 6.03468 + 0.0814268 * 7 - 0.821243 * math.log(5) / math.log(1.55)
    lskin = 1.18545 + 0.0695462 * 7
    skin = rskin * rskin * x / (rskin**2 + x * x)
    assert z.imag == pytest.approx(skin + W * (lplate + 2 * lfeed - lskin) * 1e-12 - 1 / (W * 75e-15))


# input checks

def test_unknown_corner_refused():
    with pytest.raises(parts.PartsError, match="nocorner"):
        parts.corner_of("nocorner")
    with pytest.raises(parts.PartsError):
        parts.corner_of(None)
    assert parts.corner_of("ss_hot").process == "ss"


@pytest.mark.parametrize("width_um, fingers, length_um", [
    (18.0, 9, 0.129), (18.0, 9, 10.01),
    (1.34, 9, 0.13),                # 0.149 um fingers
    (99.0, 9, 0.13),                # 11 um fingers
    (18.0, 8, 0.13), (18.0, 0, 0.13), (18.0, 9.0, 0.13), (18.0, True, 0.13), (18.0, 65, 0.13),
    (201.0, 21, 0.13), (float("nan"), 9, 0.13), ("18", 9, 0.13),
])
def test_switch_sizes_refused(width_um, fingers, length_um):
    with pytest.raises(parts.PartsError):
        parts.check_switch(width_um, fingers, length_um)


@pytest.mark.parametrize("width_um, fingers, length_um", [
    (18.0, 9, 0.13), (18.0, 9, 10.0), (1.35, 9, 0.13), (90.0, 9, 0.13), (10, 1, 0.13), (200.0, 21, 0.13),
])
def test_switch_sizes_taken(width_um, fingers, length_um):
    parts.check_switch(width_um, fingers, length_um)


@pytest.mark.parametrize("f_hz", [0, -24e9, 1.99e9, 100.1e9, float("nan"), "24e9", None])
def test_frequency_refused(f_hz):
    with pytest.raises(parts.PartsError):
        parts.check_frequency(f_hz)


def test_frequency_limits_taken():
    assert parts.check_frequency(2e9) == 2e9
    assert parts.check_frequency(100e9) == 100e9


@pytest.mark.parametrize("w_um, l_um, wfeed_um", [
    (6.99, 7, 5), (7, 6.99, 5), (75.01, 7, 5), (7, 75.01, 5), (7, 7, 0.99), (7, 7, 5.81),
])
def test_cmim_sizes_refused(w_um, l_um, wfeed_um):
    with pytest.raises(parts.PartsError):
        parts.check_cmim(w_um, l_um, wfeed_um)


def test_cmim_sizes_taken():
    parts.check_cmim(7, 7, 5.8)
    parts.check_cmim(75, 75, 1)


def test_bias_check_limits():
    parts.check_bias("tt", 0.0099, 1.1901, 1.2)
    parts.check_bias("tt", -0.0099, 1.2099, 1.2)
    for on, off in ((0.0101, 1.2), (-0.0101, 1.2), (0.0, 1.1899), (0.0, 1.2101)):
        with pytest.raises(parts.PartsError):
            parts.check_bias("tt", on, off, 1.2)


def test_switch_record_refuses_bad_impedances():
    with pytest.raises(parts.PartsError):
        parts.switch_record("tt", "floating", "rfmode0", F, 18, 9, 0.13,
                            complex(-1, 0), complex(1, -1e3))
    with pytest.raises(parts.PartsError):
        parts.switch_record("tt", "floating", "rfmode0", F, 18, 9, 0.13, complex(30, 0), complex(1, 1e3))


def test_switch_record_figures_by_hand():
    # 36 ohm on; 5 fF in parallel with 200 kohm off; 18 um wide
    z_off = parts.parallel_rc(2e5, 5e-15, F)
    record = parts.switch_record("tt", "floating", "rfmode1", F, 18.0, 9, 0.13, complex(36, -1.5), z_off)
    assert record.ron_ohm_um == pytest.approx(648.0)
    assert record.coff_ff == pytest.approx(5.0)
    assert record.coff_ff_um == pytest.approx(5.0 / 18)
    assert record.ron_coff_ps == pytest.approx(0.18)
    assert record.rpoff_ohm == pytest.approx(2e5)
    assert record.q_off == pytest.approx(2e5 * W * 5e-15)


def test_tabulate_refuses_no_corners():
    with pytest.raises(parts.PartsError):
        parts.tabulate(corners=[])
    with pytest.raises(parts.PartsError):
        parts.tabulate(corners=["nocorner"])


# benches that fail

def test_missing_bench_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(parts, "BENCHES", tmp_path)
    with pytest.raises(kit.KitError, match="no such bench"):
        parts.cmim("tt", workdir=tmp_path / "run")


@pytest.mark.parametrize("case, message", [("garbled", "not a number"), ("missing", "missing figures")])
def test_bad_bench_output_fails(case, message, tmp_path, monkeypatch):
    monkeypatch.setattr(parts, "BENCHES", CASES / case)
    with pytest.raises(kit.KitError, match=message):
        parts.cmim("tt", workdir=tmp_path)


# benches at tt

@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    return parts.corner_parts("tt", workdir=tmp_path_factory.mktemp("tt"))


@pytest.fixture(scope="module")
def checks(tmp_path_factory):
    root = tmp_path_factory.mktemp("check")
    return {rfmode: parts.switch_check("tt", rfmode, workdir=root / str(rfmode)) for rfmode in (0, 1)}


@pytest.mark.parametrize("model, rfmode", [("rfmode0", 0), ("rfmode1", 1)])
@pytest.mark.parametrize("form", parts.FORMS)
def test_switch_against_y_matrix(tt, checks, form, model, rfmode):
    # same device without cmims, bias resistors or probes, one pin driven at a time
    record = tt.switches.get(form, model)
    check = checks[rfmode]
    assert record.z_on() == pytest.approx(getattr(check, f"{form}_on"), rel=1e-3)
    assert record.z_off() == pytest.approx(getattr(check, f"{form}_off"), rel=1e-3)


def test_ron_against_dc(tt, checks):
    for model, rfmode in (("rfmode0", 0), ("rfmode1", 1)):
        ron_dc = checks[rfmode].ron_dc_ohm
        assert tt.switches.get("floating", model).ron_ohm == pytest.approx(ron_dc, rel=0.01)
        assert tt.switches.get("grounded", model).ron_ohm == pytest.approx(ron_dc, rel=0.03)


def test_grounded_coff_above_floating(tt):
    # grounded, the gate and body capacitances of the drain add in full; floating, half of them
    for model in parts.MODELS:
        floating = tt.switches.get("floating", model).coff_ff
        grounded = tt.switches.get("grounded", model).coff_ff
        assert 1.5 * floating < grounded < 2.5 * floating


def test_rgo_is_forty_ohm_at_the_gate(tt):
    assert tt.switches.rgo_seen_ohm == pytest.approx(parts.RGO_OHM, abs=1e-3)


def test_rgo_part_of_rfmode(tt):
    get = tt.switches.get
    # floating, the gate is a virtual ground, so RGO carries no current
    floating, floating_no_rgo = get("floating", "rfmode1"), get("floating", "rfmode1_no_rgo")
    assert floating.q_off == pytest.approx(floating_no_rgo.q_off, rel=1e-4)
    # grounded, RGO is part of the off loss, but not all of the rfmode 1 extra
    loss = {model: get("grounded", model).z_off().real for model in parts.MODELS}
    assert loss["rfmode0"] < loss["rfmode1_no_rgo"] < loss["rfmode1"]
    share = (loss["rfmode1"] - loss["rfmode1_no_rgo"]) / (loss["rfmode1"] - loss["rfmode0"])
    assert 0.2 < share < 0.6


def test_per_um_figures_hold_with_width(tt, tmp_path):
    narrow = parts.switches("tt", width_um=10.0, fingers=5, workdir=tmp_path)
    for model in ("rfmode0", "rfmode1"):
        wide, small = tt.switches.get("floating", model), narrow.get("floating", model)
        assert small.ron_ohm == pytest.approx(wide.ron_ohm * 1.8, rel=0.01)
        assert small.ron_ohm_um == pytest.approx(wide.ron_ohm_um, rel=0.01)
        assert small.coff_ff_um == pytest.approx(wide.coff_ff_um, rel=0.08)


def test_cmim_against_hand(tt):
    mim = tt.cmim
    # cap_carea 1.5 fF/um2 and 40 aF/um of edge at tt, and the model's fixed series resistance
    assert mim.c_low_ff == pytest.approx(1.5 * 49 + 0.04 * 28, rel=1e-6)
    assert mim.cmim_r_ohm == pytest.approx(parts.KIT_CMIM_OHM, rel=1e-6)
    assert mim.cmim_q == pytest.approx(1 / (W * 74.62e-15 * 0.055), rel=1e-4)
    hand = parts.rfcmim_impedance_hand(7, 7, 5, mim.c_low_ff * 1e-15, F)
    assert mim.rfcmim_r_ohm == pytest.approx(hand.real, rel=0.01)
    assert mim.rfcmim_c_ff == pytest.approx(parts.series_form(hand, F)[1] * 1e15, rel=0.002)
    assert mim.rfcmim_q == pytest.approx(parts.quality(hand), rel=0.01)
    assert mim.study_r_ohm == mim.rfcmim_r_ohm
    assert 5 < mim.rfcmim_r_ohm / mim.cmim_r_ohm < 10


@pytest.mark.parametrize("index", [0, 1])
def test_unit_against_hand(tt, index):
    unit = tt.units[index]
    assert unit.model == ("rfmode0", "rfmode1")[index]
    assert unit.q_on == pytest.approx(unit.q_on_hand, rel=0.01)
    assert unit.q_off == pytest.approx(unit.q_off_hand, rel=0.01)
    assert unit.c_on_ff == pytest.approx(unit.c_on_hand_ff, rel=0.01)
    assert unit.c_off_ff == pytest.approx(unit.c_off_hand_ff, rel=0.01)
    # on, Ron and the two cmims in series alone give Q within a few percent
    assert unit.q_on == pytest.approx(unit.q_on_no_bias, rel=0.03)
    assert unit.c_on_ff == pytest.approx(tt.cmim.cmim_c_ff / 2, rel=0.03)
    assert unit.ratio == pytest.approx(unit.c_on_ff / unit.c_off_ff)


def test_bias_resistor_against_hand(tt):
    # rppd at tt: 260 ohm/sq over 38 / 0.506 squares, and 35 ohm.um at each head
    hand = 260 * 38 / 0.506 + 2 * 35 / 0.5
    assert tt.units[0].bias_ohm == pytest.approx(hand, rel=0.03)
    assert tt.units[0].bias_ohm == tt.units[1].bias_ohm


def test_unit_off_q_set_by_bias_resistors(tt):
    # without the bias resistors the off unit would be far better
    for unit in tt.units:
        assert unit.q_off < 0.5 * unit.q_off_no_bias


def test_tabulate_one_corner(tmp_path):
    rows = parts.tabulate(corners=["ff_cold"], workdir=tmp_path)
    assert [row.corner for row in rows] == ["ff_cold"]
    assert [unit.model for unit in rows[0].units] == ["rfmode0", "rfmode1"]
    # cap bcs scales the area term by 0.9; the model's TC1 and TC2 apply at -40 C
    delta = -40 - 27
    drift = 1 + 3.6e-6 * delta + 2e-9 * delta**2
    assert rows[0].cmim.c_low_ff == pytest.approx((0.9 * 1.5 * 49 + 0.04 * 28) * drift, rel=1e-6)

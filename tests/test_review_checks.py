import shutil

import numpy as np
import pytest

from livtank.measure import MeasureError, parse_figures

from conftest import ROOT, need, run

NAMES = ["s1_f_low_hz", "s1_f_high_hz", "s1_rp_ratio_series_loss", "s1_rp_ratio_parallel_loss"]


def _input_impedance(f, series):
    """|Z| at the primary of two coupled resonators, the deck's circuit."""
    twopi = 2 * np.pi
    inductance, k, q = 100e-12, 0.4, 15
    f_primary, f_secondary = 27.9e9, 29e9
    c_primary = 1 / (twopi * f_primary) ** 2 / inductance
    c_secondary = 1 / (twopi * f_secondary) ** 2 / inductance
    w = twopi * f
    if series:
        r1, r2 = twopi * f_primary * inductance / q, twopi * f_secondary * inductance / q
        g1 = g2 = 0
    else:
        r1 = r2 = 0
        g1 = 1 / (q * twopi * f_primary * inductance)
        g2 = 1 / (q * twopi * f_secondary * inductance)
    secondary = r2 + 1j * w * inductance + 1 / (1j * w * c_secondary + g2)
    loop = r1 + 1j * w * inductance + (w * k * inductance) ** 2 / secondary
    return abs(1 / (1 / loop + 1j * w * c_primary + g1))


def _peaks(series):
    f = np.linspace(15e9, 45e9, 30001)
    z = _input_impedance(f, series)
    low = f < 30e9
    return f[low][z[low].argmax()], f[~low][z[~low].argmax()], z[~low].max() / z[low].max()


def test_s1_deck_agrees_with_the_closed_form(tmp_path):
    shutil.copy(ROOT / "benches" / "review" / "s1_modes.sp", tmp_path)
    result = run([need("ngspice"), "-b", "s1_modes.sp"], cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout, NAMES)
    f_low, f_high, ratio_series = _peaks(series=True)
    _, _, ratio_parallel = _peaks(series=False)
    assert figures["s1_f_low_hz"] == pytest.approx(f_low, rel=1e-3)
    assert figures["s1_f_high_hz"] == pytest.approx(f_high, rel=1e-3)
    assert figures["s1_rp_ratio_series_loss"] == pytest.approx(ratio_series, rel=1e-3)
    assert figures["s1_rp_ratio_parallel_loss"] == pytest.approx(ratio_parallel, rel=1e-3)


def test_parse_reads_each_figure():
    text = "noise\nab = 1.5e9\n  cd=  -2 \n"
    assert parse_figures(text, ["ab", "cd"]) == {"ab": 1.5e9, "cd": -2.0}


@pytest.mark.parametrize("text, message", [
    ("ab = 1\n", "missing"),
    ("ab = 1\ncd = fast\n", "not a number"),
    ("ab = 1\ncd = 2\ncd = 3\n", "twice"),
    ("ab = 1\ncd = nan\n", "nan"),
    ("", "missing"),
])
def test_parse_refuses_bad_output(text, message):
    with pytest.raises(MeasureError, match=message):
        parse_figures(text, ["ab", "cd"])

"""Switch, switched cmim bank unit and cmim loss at the tank frequencies, per corner."""

import math
from dataclasses import dataclass
from pathlib import Path

from livtank import checks, kit

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "study"
RUNS = ROOT / "build" / "study" / "parts"

F_TANK = 24e9
F_MAX = 100e9
# the cmim bench also reads C at this frequency, so the study frequency must sit above it
F_LOW = 1e9

# default switch: nine 2 um fingers, so drain and source have equal areas
WIDTH_UM = 18.0
FINGERS = 9
LENGTH_UM = 0.13

CMIM_UM = 7.0
WFEED_UM = 5.0

# bias resistors: rppd at its minimum width, about 19 kohm at tt
BIAS_W_UM = 0.5
BIAS_L_UM = 38.0

# the kit's cap_cmim carries this series resistance and nothing else
KIT_CMIM_OHM = 0.055
# gate resistance the lv nmos model adds per instance with rfmode=1
RGO_OHM = 40.0

FORMS = ("floating", "grounded")
MODELS = ("rfmode0", "rfmode1", "rfmode1_no_rgo")
FORM_KEYS = {"floating": "fl", "grounded": "gr"}
MODEL_KEYS = {"rfmode0": "rf0", "rfmode1": "rf1", "rfmode1_no_rgo": "norgo"}


class PartsError(ValueError):
    """An input outside the kit's ranges, or a figure that cannot be read."""


# hand checks

def omega(f_hz):
    return 2 * math.pi * f_hz


def series_rc(r_ohm, c_f, f_hz):
    """Impedance of R in series with C."""
    return complex(r_ohm, -1 / (omega(f_hz) * c_f))


def parallel_rc(r_ohm, c_f, f_hz):
    """Impedance of R in parallel with C."""
    return 1 / complex(1 / r_ohm, omega(f_hz) * c_f)


def series_form(z, f_hz):
    """(R, C) of the series R-C with impedance z; z must be capacitive."""
    if z.imag >= 0:
        raise PartsError(f"impedance {z} is not capacitive")
    return z.real, -1 / (omega(f_hz) * z.imag)


def parallel_form(z, f_hz):
    """(R, C) of the parallel R-C with impedance z; z must be capacitive and lossy."""
    y = 1 / z
    if y.imag <= 0:
        raise PartsError(f"impedance {z} is not capacitive")
    if y.real <= 0:
        raise PartsError(f"impedance {z} has no loss to express as a parallel resistance")
    return 1 / y.real, y.imag / omega(f_hz)


def quality(z):
    """Q of a capacitive impedance, -X/R."""
    if z.real <= 0:
        raise PartsError(f"impedance {z} has no positive resistance, so its Q is undefined")
    if z.imag >= 0:
        raise PartsError(f"impedance {z} is not capacitive")
    return -z.imag / z.real


def parallel(a, b):
    return a * b / (a + b)


def unit_impedance(switch_z, mim_z, bias_z):
    """Differential unit: cmim, switch, cmim, with one bias resistor from each switch pin to ground.

    The tank drives the unit differentially, so the switch's middle is a
    virtual ground and each bias resistor sits across half the switch.
    """
    return 2 * mim_z + parallel(switch_z, 2 * bias_z)


def unit_q_on(ron_ohm, c_mim_f, r_mim_ohm, f_hz):
    """Q of the on unit from Ron and two series cmims alone, with the bias resistors left out."""
    return quality(2 * series_rc(r_mim_ohm, c_mim_f, f_hz) + ron_ohm)


def unit_q_off(coff_f, rpoff_ohm, c_mim_f, r_mim_ohm, f_hz):
    """Q of the off unit from the switch's parallel Coff and Rp and two series cmims alone."""
    return quality(2 * series_rc(r_mim_ohm, c_mim_f, f_hz) + parallel_rc(rpoff_ohm, coff_f, f_hz))


# input checks

def corner_of(name):
    corners = kit.corners()
    if not isinstance(name, str) or name not in corners:
        raise PartsError(f"corner {name!r} is not one of {sorted(corners)}")
    return corners[name]


def number(name, value, low, high):
    return checks.number(name, value, PartsError, low=low, high=high)


def check_switch(width_um, fingers, length_um):
    if isinstance(fingers, bool) or not isinstance(fingers, int) or not 1 <= fingers <= 64:
        raise PartsError(f"fingers {fingers!r} must be a whole number from 1 to 64")
    # with an even count the drain has fewer diffusions than the source, and the
    # differential impedance is then no longer a two-terminal figure
    if fingers % 2 == 0:
        raise PartsError(f"fingers {fingers}: an odd count is needed for equal drain and source areas")
    number("length_um", length_um, 0.13, 10.0)
    number("width_um", width_um, 0.15, 200.0)
    number("finger width (um)", width_um / fingers, 0.15, 10.0)


def check_frequency(f_hz):
    return number("freq_hz", f_hz, 2 * F_LOW, F_MAX)


def check_cmim(w_um, l_um, wfeed_um):
    # cap_rfcmim is fitted from 7 to 75 um, with the feed 1 um up to w - 1.2 um
    number("cmim w_um", w_um, 7.0, 75.0)
    number("cmim l_um", l_um, 7.0, 75.0)
    number("wfeed_um", wfeed_um, 1.0, w_um - 1.2)


def workdir_for(workdir, deck, corner, f_hz):
    if workdir is not None:
        return Path(workdir)
    return RUNS / f"{deck}_{corner}_{f_hz / 1e9:g}ghz"


def impedance(figures, key):
    return complex(figures[f"{key}_re"], figures[f"{key}_im"])


# switch

@dataclass(frozen=True)
class Switch:
    corner: str
    form: str
    model: str
    freq_hz: float
    width_um: float
    fingers: int
    length_um: float
    ron_ohm: float
    xon_ohm: float
    coff_ff: float
    rpoff_ohm: float
    q_off: float
    ron_ohm_um: float
    coff_ff_um: float
    ron_coff_ps: float

    def z_on(self):
        return complex(self.ron_ohm, self.xon_ohm)

    def z_off(self):
        return parallel_rc(self.rpoff_ohm, self.coff_ff * 1e-15, self.freq_hz)


@dataclass(frozen=True)
class SwitchSet:
    corner: str
    freq_hz: float
    records: tuple
    rgo_seen_ohm: float

    def get(self, form, model):
        for record in self.records:
            if record.form == form and record.model == model:
                return record
        raise PartsError(f"no switch record for {form}, {model}")


def check_bias(corner, vd_on, vd_off, vdd, tolerance=0.01):
    """The switch pins must sit at 0 (on) and vdd (off) after the bias resistors."""
    if abs(vd_on) > tolerance or abs(vd_off - vdd) > tolerance:
        raise PartsError(f"{corner}: switch pins at {vd_on} V and {vd_off} V, not at 0 and {vdd} V")


def switch_record(corner, form, model, f_hz, width_um, fingers, length_um, z_on, z_off):
    if z_on.real <= 0:
        raise PartsError(f"{corner} {form} {model}: on resistance {z_on.real} ohm is not positive")
    if z_off.real <= 0:
        # the ideal floating switch in rfmode 0 can print a zero or slightly negative loss
        rpoff, coff = math.inf, (1 / z_off).imag / omega(f_hz)
        q_off = math.inf
    else:
        rpoff, coff = parallel_form(z_off, f_hz)
        q_off = quality(z_off)
    if coff <= 0:
        raise PartsError(f"{corner} {form} {model}: off capacitance {coff} F is not positive")
    return Switch(corner, form, model, f_hz, width_um, fingers, length_um,
                  ron_ohm=z_on.real, xon_ohm=z_on.imag, coff_ff=coff * 1e15, rpoff_ohm=rpoff,
                  q_off=q_off, ron_ohm_um=z_on.real * width_um, coff_ff_um=coff * 1e15 / width_um,
                  ron_coff_ps=z_on.real * coff * 1e12)


def switch_names():
    return [f"{FORM_KEYS[form]}_{MODEL_KEYS[model]}_{state}_{part}"
            for form in FORMS for model in MODELS for state in ("on", "off") for part in ("re", "im")]


def switches(corner, width_um=WIDTH_UM, fingers=FINGERS, length_um=LENGTH_UM, freq_hz=F_TANK,
             cmim_um=CMIM_UM, workdir=None):
    """Ron and Coff of the switch, floating and grounded, rfmode 0, 1 and 1 without RGO."""
    corner_object = corner_of(corner)
    check_switch(width_um, fingers, length_um)
    check_frequency(freq_hz)
    check_cmim(cmim_um, cmim_um, 1.0)
    params = {"f": freq_hz, "w_sw": width_um * 1e-6, "ng_sw": fingers, "l_sw": length_um * 1e-6,
              "wc": cmim_um * 1e-6, "lc": cmim_um * 1e-6, "wb": BIAS_W_UM * 1e-6,
              "lb": BIAS_L_UM * 1e-6, "rgo": RGO_OHM}
    names = switch_names() + ["vd_on", "vd_off", "gate_rf1_re", "gate_norgo_re"]
    figures = kit.bench(BENCHES / "switch.sp", corner_object, params,
                        workdir_for(workdir, "switch", corner, freq_hz), names)

    check_bias(corner, figures["vd_on"], figures["vd_off"], corner_object.vdd)
    records = []
    for form in FORMS:
        for model in MODELS:
            key = f"{FORM_KEYS[form]}_{MODEL_KEYS[model]}"
            records.append(switch_record(corner, form, model, freq_hz, width_um, fingers, length_um,
                                         impedance(figures, f"{key}_on"),
                                         impedance(figures, f"{key}_off")))
    return SwitchSet(corner, freq_hz, tuple(records),
                     figures["gate_rf1_re"] - figures["gate_norgo_re"])


@dataclass(frozen=True)
class SwitchCheck:
    corner: str
    rfmode: int
    freq_hz: float
    ron_dc_ohm: float
    floating_on: complex
    floating_off: complex
    grounded_on: complex
    grounded_off: complex


def switch_check(corner, rfmode=0, width_um=WIDTH_UM, fingers=FINGERS, length_um=LENGTH_UM,
                 freq_hz=F_TANK, workdir=None):
    """The switch's impedances from its Y matrix with ideal sources, and its DC Ron."""
    corner_object = corner_of(corner)
    check_switch(width_um, fingers, length_um)
    check_frequency(freq_hz)
    if rfmode not in (0, 1) or isinstance(rfmode, bool):
        raise PartsError(f"rfmode {rfmode!r} is not 0 or 1")
    params = {"f": freq_hz, "w_sw": width_um * 1e-6, "ng_sw": fingers, "l_sw": length_um * 1e-6,
              "rf": rfmode}
    figures = kit.bench(BENCHES / "switch_check.sp", corner_object, params,
                        workdir_for(workdir, f"switch_check_rf{rfmode}", corner, freq_hz),
                        ["ron_dc", "y_on_re", "y_on_im", "y_off_re", "y_off_im",
                         "y_gr_on_re", "y_gr_on_im", "y_gr_off_re", "y_gr_off_im"])
    return SwitchCheck(corner, rfmode, freq_hz, figures["ron_dc"],
                       impedance(figures, "y_on"), impedance(figures, "y_off"),
                       impedance(figures, "y_gr_on"), impedance(figures, "y_gr_off"))


# cmim

@dataclass(frozen=True)
class Cmim:
    corner: str
    freq_hz: float
    w_um: float
    l_um: float
    wfeed_um: float
    c_low_ff: float
    cmim_c_ff: float
    cmim_r_ohm: float
    cmim_q: float
    rfcmim_c_ff: float
    rfcmim_r_ohm: float
    rfcmim_q: float
    rfcmim_bottom_c_ff: float
    rfcmim_bottom_r_ohm: float
    rfcmim_bottom_q: float
    study_r_ohm: float


def cmim(corner, w_um=CMIM_UM, l_um=CMIM_UM, wfeed_um=WFEED_UM, freq_hz=F_TANK, workdir=None):
    """cap_cmim and cap_rfcmim of one size; the study takes the rfcmim's series R."""
    corner_object = corner_of(corner)
    check_cmim(w_um, l_um, wfeed_um)
    check_frequency(freq_hz)
    params = {"f": freq_hz, "f_low": F_LOW, "wc": w_um * 1e-6, "lc": l_um * 1e-6,
              "wfeed": wfeed_um * 1e-6}
    names = ["cmim_c_low", "rfcmim_c_low", "cmim_re", "cmim_im", "rfcmim_top_re", "rfcmim_top_im",
             "rfcmim_bottom_re", "rfcmim_bottom_im"]
    figures = kit.bench(BENCHES / "cmim.sp", corner_object, params,
                        workdir_for(workdir, "cmim", corner, freq_hz), names)
    forms = {}
    for key in ("cmim", "rfcmim_top", "rfcmim_bottom"):
        z = impedance(figures, key)
        r, c = series_form(z, freq_hz)
        forms[key] = (c * 1e15, r, quality(z))
    return Cmim(corner, freq_hz, w_um, l_um, wfeed_um, figures["cmim_c_low"] * 1e15,
                *forms["cmim"], *forms["rfcmim_top"], *forms["rfcmim_bottom"],
                study_r_ohm=forms["rfcmim_top"][1])


def rfcmim_impedance_hand(w_um, l_um, wfeed_um, c_f, f_hz):
    """cap_rfcmim with its bottom plate grounded, from the model's fitted plate, feed and skin terms.

    The oxide and substrate branch hangs on the grounded side of the feed
    inductance, so it is left out.
    """
    rmim = (0.0463973 + 0.00219577 * l_um / w_um + 0.961292 / wfeed_um + 0.00307712 * l_um
            + 0.000217076 * l_um * l_um / w_um)
    rskin = 0.154618 + 0.00702016 * l_um
    lskin = 1.18545e-12 + 6.95462e-14 * l_um
    lplate = (0.353158 * l_um + 0.485684 * l_um / w_um) * 1e-12
    lfeed = (6.03468 + 0.0814268 * w_um - 0.821243 * math.log(wfeed_um) / math.log(1.55)) * 1e-12
    inductance = (lplate + lfeed - lskin) + lfeed
    return (parallel(rskin, complex(0, omega(f_hz) * lskin)) + rmim
            + complex(0, omega(f_hz) * inductance - 1 / (omega(f_hz) * c_f)))


# bank unit

@dataclass(frozen=True)
class BankUnit:
    corner: str
    model: str
    freq_hz: float
    width_um: float
    fingers: int
    cmim_um: float
    bias_ohm: float
    mim_series_ohm: float
    c_on_ff: float
    c_off_ff: float
    ratio: float
    q_on: float
    q_off: float
    c_on_hand_ff: float
    c_off_hand_ff: float
    q_on_hand: float
    q_off_hand: float
    q_on_no_bias: float
    q_off_no_bias: float


def unit_names():
    return (["r_bias_dc"]
            + [f"unit_{key}_{state}_{part}" for key in ("rf0", "rf1") for state in ("on", "off")
               for part in ("re", "im")]
            + [f"bias_{state}_{part}" for state in ("on", "off") for part in ("re", "im")])


@dataclass(frozen=True)
class CornerParts:
    corner: str
    freq_hz: float
    switches: SwitchSet
    cmim: Cmim
    units: tuple


def corner_parts(corner, width_um=WIDTH_UM, fingers=FINGERS, length_um=LENGTH_UM, cmim_um=CMIM_UM,
                 freq_hz=F_TANK, mim_series_ohm=None, workdir=None):
    """Switches, cmim and the bank unit (rfmode 0 and 1) at one corner.

    mim_series_ohm is the whole series R of each cmim in the unit; by default
    it is the cap_rfcmim's at this corner and frequency. The unit's hand
    prediction combines the switch bench's Ron and Coff, the cmim and the bias
    resistor measured alone.
    """
    corner_object = corner_of(corner)
    check_switch(width_um, fingers, length_um)
    check_frequency(freq_hz)
    check_cmim(cmim_um, cmim_um, 1.0)
    root = workdir_for(workdir, "parts", corner, freq_hz)
    mim = cmim(corner, cmim_um, cmim_um, min(WFEED_UM, cmim_um - 1.2), freq_hz, root / "cmim")
    if mim_series_ohm is None:
        mim_series_ohm = mim.study_r_ohm
    number("mim_series_ohm", mim_series_ohm, KIT_CMIM_OHM, 100.0)
    sws = switches(corner, width_um, fingers, length_um, freq_hz, cmim_um, root / "switch")

    params = {"f": freq_hz, "w_sw": width_um * 1e-6, "ng_sw": fingers, "l_sw": length_um * 1e-6,
              "wc": cmim_um * 1e-6, "lc": cmim_um * 1e-6, "wb": BIAS_W_UM * 1e-6,
              "lb": BIAS_L_UM * 1e-6, "r_extra": mim_series_ohm - KIT_CMIM_OHM}
    figures = kit.bench(BENCHES / "bank_unit.sp", corner_object, params, root / "unit", unit_names())

    mim_z = series_rc(mim_series_ohm, mim.cmim_c_ff * 1e-15, freq_hz)
    units = []
    for model, key in (("rfmode0", "rf0"), ("rfmode1", "rf1")):
        switch = sws.get("floating", model)
        z_on = impedance(figures, f"unit_{key}_on")
        z_off = impedance(figures, f"unit_{key}_off")
        hand_on = unit_impedance(switch.z_on(), mim_z, impedance(figures, "bias_on"))
        hand_off = unit_impedance(switch.z_off(), mim_z, impedance(figures, "bias_off"))
        c_on, c_off = series_form(z_on, freq_hz)[1], series_form(z_off, freq_hz)[1]
        units.append(BankUnit(
            corner, model, freq_hz, width_um, fingers, cmim_um, figures["r_bias_dc"], mim_series_ohm,
            c_on_ff=c_on * 1e15, c_off_ff=c_off * 1e15, ratio=c_on / c_off,
            q_on=quality(z_on), q_off=quality(z_off),
            c_on_hand_ff=series_form(hand_on, freq_hz)[1] * 1e15,
            c_off_hand_ff=series_form(hand_off, freq_hz)[1] * 1e15,
            q_on_hand=quality(hand_on), q_off_hand=quality(hand_off),
            q_on_no_bias=unit_q_on(switch.ron_ohm, mim.cmim_c_ff * 1e-15, mim_series_ohm, freq_hz),
            q_off_no_bias=unit_q_off(switch.coff_ff * 1e-15, switch.rpoff_ohm, mim.cmim_c_ff * 1e-15,
                                     mim_series_ohm, freq_hz)))
    return CornerParts(corner, freq_hz, sws, mim, tuple(units))


def bank_unit(corner, **options):
    """The bank unit's records, rfmode 0 then 1; options as for corner_parts."""
    return corner_parts(corner, **options).units


# every corner

def tabulate(freq_hz=F_TANK, corners=None, workdir=None, **sizes):
    """corner_parts at every corner of kit.corners(), in that order."""
    names = list(kit.corners()) if corners is None else list(corners)
    if not names:
        raise PartsError("no corners to tabulate")
    rows = []
    for name in names:
        folder = None if workdir is None else Path(workdir) / f"{name}_{freq_hz / 1e9:g}ghz"
        rows.append(corner_parts(name, freq_hz=freq_hz, workdir=folder, **sizes))
    return rows

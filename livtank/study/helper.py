"""Cross-coupled helper pair across the primary: operating point, per-side admittance and costs per corner."""

import argparse
import math
import numbers
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from livtank import checks, core, kit
from livtank.study import design, device

ROOT = Path(__file__).resolve().parents[2]
BIAS_BENCH = ROOT / "benches" / "study" / "helper_bias.sp"
PAIR_BENCH = ROOT / "benches" / "study" / "helper_pair.sp"
RUNS = ROOT / "build" / "study" / "helper"

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# helper sizes in um, fingers of 2 um at the lv device's least length
WIDTHS = (4.0, 8.0, 12.0, 16.0)
FINGER_WIDTH = 2.0
LENGTH = 0.13
CURRENTS = (0.25e-3, 0.5e-3, 0.75e-3, 0.95e-3)
MODELS = ("rfmode0", "rfmode1", "rfmode1_own_gate")
SOURCE_V = design.SOURCE_V

F_MAIN = 24e9
F_UPPER = 37e9
F_EDGE = design.BAND[1]
F_NOISE = 1e9

# example side of the primary: half of 754 pH, 117 fF in all at 24 GHz
SIDE_C = 117e-15
QUALITIES = (12.0, 20.0)
CORE_CONDUCTANCES = (1.0e-3, 1.25e-3, 1.5e-3)

# noise and phase noise at tt and mid code
AMPLITUDES = (0.6, 1.0)
F_CARRIER = 24.3e9
OFFSET = 1e6
F_CORE = 2.0

# centre tap: a resistive feed from the replica, or a low-dropout pmos supply
FEED_OHM = 100.0
TAP_DROPOUT = 0.15

# supply current row
CORE_CURRENT = 2 * design.CURRENT
BIAS_CURRENT = 0.15e-3
CURRENT_LIMIT = 5e-3

# the earlier budget: worst margin at ss_hot without and with a 2 x 0.95 mA helper
BUDGET = (1.34, 2.09)

# fixed-point steps on the drain voltage until it sits at the gate's DC level
DRAIN_TOLERANCE = 1e-3
DRAIN_STEPS = 6

PAIR_FIGURES = ["vs_op", "id_a", "id_b"] + [f"y{side}{index}_{part}" for side in "ab" for index in (1, 2)
                                             for part in ("re", "im")]
BIAS_FIGURES = ["vgs_tied", "gm_op", "gds_op", "gmb_op", "sid_op", "id_held", "in_noise"]


class HelperError(ValueError):
    """An input the helper study refuses, or a result it cannot decide."""


def _number(name, value, low=None, positive=False):
    return checks.number(name, value, HelperError, low=low, positive=positive)


def _model(model):
    if model not in MODELS:
        raise HelperError(f"model {model!r} is not one of {', '.join(MODELS)}")
    return model


def helper_size(width):
    """The helper device of `width` um in fingers of FINGER_WIDTH."""
    width = _number("width", width, positive=True)
    fingers = max(1, round(width / FINGER_WIDTH))
    return device.Size(width, LENGTH, fingers)


def side_admittance(helper_device, f):
    """Per-side admittance of the pair in differential mode, from core.Helper, at each f in Hz."""
    w = 2 * np.pi * np.atleast_1d(np.asarray(f, dtype=float))
    return core.Helper(helper_device).admittance(w)


# operating point with gate and drain at one DC level

@dataclass(frozen=True)
class Bias:
    """One helper device with its gate tied to its drain, source at vs. Volts, amperes, siemens.

    ``sid`` is the model's channel thermal noise (A^2/Hz) at the operating
    point, ``noise`` the drain noise density (A/sqrt(Hz)) from a noise run at
    F_NOISE with gate and drain held at that point. ``held_current`` is the
    current with gate and drain held at ``vhold``, or None when not asked.
    """

    corner: str
    size: device.Size
    current: float
    vs: float
    temp: float
    vgs: float
    gm: float
    gds: float
    gmb: float
    sid: float
    noise: float
    vhold: float | None = None
    held_current: float | None = None

    @property
    def vgate(self):
        return self.vs + self.vgs

    @property
    def gamma(self):
        """Channel noise over 4kT gm."""
        return self.sid / (4 * BOLTZMANN * (self.temp + KELVIN) * self.gm)

    @property
    def gamma_noise(self):
        """The same from the noise run's drain density."""
        return self.noise**2 / (4 * BOLTZMANN * (self.temp + KELVIN) * self.gm)


def _corner(name):
    corners = kit.corners()
    if name not in corners:
        raise HelperError(f"corner {name!r} is not one of {', '.join(corners)}")
    return corners[name]


def bias(corner_name, size, current, vs=SOURCE_V, vhold=None, workdir=RUNS / "bias"):
    """Gate and drain tied in DC at `current`, from benches/study/helper_bias.sp (rfmode 0)."""
    corner = _corner(corner_name)
    current = _number("current", current, positive=True)
    vs = _number("vs", vs, low=0)
    asked = vhold is not None
    vhold = _number("vhold", vhold, positive=True) if asked else corner.vdd
    if asked and vhold <= vs:
        raise HelperError(f"vhold {vhold} V must be above the source's {vs} V")
    params = {"w": size.width * 1e-6, "l": size.length * 1e-6, "ng": size.fingers, "rfmode": 0,
              "ids": current, "vs": vs, "vhold": vhold, "f_noise": F_NOISE}
    folder = Path(workdir) / f"{corner.name}_w{size.width:g}_ng{size.fingers}_i{current * 1e3:g}_vs{vs:g}"
    figures = kit.bench(BIAS_BENCH, corner, params, folder, BIAS_FIGURES)
    if figures["gm_op"] <= 0 or figures["sid_op"] <= 0:
        raise HelperError(f"{folder.name}: gm {figures['gm_op']!r} and sid {figures['sid_op']!r} must be positive")
    return Bias(corner.name, size, current, vs, corner.temp, figures["vgs_tied"], figures["gm_op"],
                figures["gds_op"], figures["gmb_op"], figures["sid_op"], figures["in_noise"],
                vhold if asked else None, figures["id_held"] if asked else None)


@dataclass(frozen=True)
class Point:
    """The helper at one corner, size, current and model, with its per-side admittance (S)."""

    corner: str
    model: str
    bias: Bias
    operating: device.OperatingPoint
    y_main: complex
    y_upper: complex

    @property
    def width(self):
        return self.bias.size.width

    @property
    def current(self):
        return self.bias.current

    @property
    def gm(self):
        return self.operating.gm

    @property
    def gds(self):
        return self.operating.gds

    @property
    def conductance_main(self):
        """-G per side at F_MAIN, positive when the pair gives gain."""
        return -self.y_main.real

    @property
    def conductance_upper(self):
        return -self.y_upper.real

    @property
    def capacitance_main(self):
        return self.y_main.imag / (2 * math.pi * F_MAIN)

    @property
    def capacitance_upper(self):
        return self.y_upper.imag / (2 * math.pi * F_UPPER)

    @property
    def upper_gain(self):
        """-G at F_UPPER over -G at F_MAIN."""
        if self.conductance_main <= 0:
            raise HelperError(f"{self.corner} {self.width:g} um: no negative conductance at {F_MAIN:.4g} Hz")
        return self.conductance_upper / self.conductance_main

    def capacitance(self, f):
        return float(side_admittance(self.operating.device, f)[0].imag / (2 * math.pi * f))

    def entry(self):
        return Entry(self.corner, self.model, self.width, self.current, self.y_main, F_MAIN)


def point(corner_name, size, current, model="rfmode0", vs=SOURCE_V, tied=None, workdir=RUNS):
    """The helper's small-signal device with its drain at the gate's DC level.

    The tied bench gives the first drain voltage; device.measure is then
    repeated with vd = vs + vgs until the two agree within DRAIN_TOLERANCE.
    """
    _model(model)
    workdir = Path(workdir)
    tied = tied or bias(corner_name, size, current, vs, workdir=workdir / "bias")
    if (tied.corner, tied.size, tied.current, tied.vs) != (corner_name, size, current, vs):
        raise HelperError("the tied bias belongs to another corner, size, current or source voltage")
    corner = _corner(corner_name)
    # the drawn gate's resistance, except where the rf model's own RGO stands for it
    gate = 0.0 if model == "rfmode1" else device.gate_resistance(size)
    vd = tied.vgate
    for _ in range(DRAIN_STEPS):
        operating = device.measure(corner, size, current, vs, model, vd=round(vd, 6),
                                   workdir=workdir / "device", rg=gate)
        if abs(vs + operating.vgs - vd) <= DRAIN_TOLERANCE:
            break
        vd = vs + operating.vgs
    else:
        raise HelperError(f"{corner_name} {size.width:g} um {current * 1e3:g} mA: the drain did not "
                          f"settle at the gate's level in {DRAIN_STEPS} runs")
    y_main, y_upper = side_admittance(operating.device, (F_MAIN, F_UPPER))
    return Point(corner_name, model, tied, operating, complex(y_main), complex(y_upper))


def table(corner_names=None, widths=WIDTHS, currents=CURRENTS, models=MODELS, vs=SOURCE_V, workdir=RUNS):
    """Every helper point, with each corner's tied bench also holding tt's gate voltage.

    The held current shows what a bias voltage fixed at tt gives at the other
    corners, where a mirror would hold the current itself.
    """
    names = list(corner_names or kit.corners())
    if "tt" not in names:
        names.insert(0, "tt")
    workdir = Path(workdir)
    points = []
    for width in widths:
        size = helper_size(width)
        for current in currents:
            typical = bias("tt", size, current, vs, workdir=workdir / "bias")
            for name in names:
                tied = typical if name == "tt" else bias(name, size, current, vs, typical.vgate,
                                                         workdir=workdir / "bias")
                for model in models:
                    points.append(point(name, size, current, model, vs, tied, workdir))
    return points


# ngspice check of the pair itself

@dataclass(frozen=True)
class PairRun:
    """The cross-coupled pair in ngspice: common source voltage, device currents, per-side Y at two f."""

    vs: float
    current_a: float
    current_b: float
    f: tuple
    y_a: tuple
    y_b: tuple


def pair(corner_name, size, current, vct, model="rfmode0", f=(F_MAIN, F_UPPER), workdir=RUNS / "pair"):
    """Two kit devices cross-coupled, tail at 2 x current, a and b at vct with opposite AC drive."""
    corner = _corner(corner_name)
    rfmode, offset = device.model_setting(_model(model))
    gate = (0.0 if model == "rfmode1" else device.gate_resistance(size)) + offset
    first, last = (_number("f", value, positive=True) for value in f)
    params = {"w": size.width * 1e-6, "l": size.length * 1e-6, "ng": size.fingers, "rfmode": rfmode,
              "rgate": gate or device.TINY_OHM,
              "ids": _number("current", current, positive=True), "vct": _number("vct", vct, positive=True),
              "f_first": first, "f_last": last}
    folder = Path(workdir) / f"{corner.name}_w{size.width:g}_i{current * 1e3:g}_{model}"
    figures = kit.bench(PAIR_BENCH, corner, params, folder, PAIR_FIGURES)

    def y(side, index):
        return complex(figures[f"y{side}{index}_re"], figures[f"y{side}{index}_im"])

    return PairRun(figures["vs_op"], figures["id_a"], figures["id_b"], (first, last),
                   (y("a", 1), y("a", 2)), (y("b", 1), y("b", 2)))


# tank, noise and phase noise

def tank_conductance(c_side, q, f):
    """Loss conductance per side of a tank of total side capacitance c_side and quality q."""
    return 2 * math.pi * _number("f", f, positive=True) * _number("c_side", c_side, positive=True) / \
        _number("q", q, positive=True)


def tank_resistance(c_side, q, f):
    """Differential parallel resistance of the tank, 2 Q / (w C_side)."""
    return 2 / tank_conductance(c_side, q, f)


def noise_factor(gamma, current, resistance, amplitude):
    """A switching pair's noise factor, 4 gamma I R / (pi V0), with I the pair's total current."""
    gamma = _number("gamma", gamma, positive=True)
    current = _number("current", current, low=0)
    resistance = _number("resistance", resistance, positive=True)
    amplitude = _number("amplitude", amplitude, positive=True)
    return 4 * gamma * current * resistance / (math.pi * amplitude)


def leeson(factor, amplitude, resistance, q, f0=F_CARRIER, offset=OFFSET, temp=27.0):
    """Phase noise in dBc/Hz, 10 log10((2 k T F / P) (f0 / (2 Q df))^2) with P = V0^2 / (2 R)."""
    factor = _number("factor", factor, positive=True)
    power = _number("amplitude", amplitude, positive=True) ** 2 / (2 * _number("resistance", resistance,
                                                                                 positive=True))
    spread = _number("f0", f0, positive=True) / (2 * _number("q", q, positive=True) *
                                                 _number("offset", offset, positive=True))
    kelvin = _number("temp", temp, low=-KELVIN) + KELVIN
    return 10 * math.log10(2 * BOLTZMANN * kelvin * factor / power * spread**2)


def edge_shift(c_helper, c_side=SIDE_C, f_edge=F_EDGE):
    """How far f_edge falls when c_helper is added to a side of c_side at that frequency, in Hz."""
    c_helper = _number("c_helper", c_helper, low=0)
    return f_edge * (math.sqrt(c_side / (c_side + c_helper)) - 1)


def supply_current(helper_total, core_current=CORE_CURRENT, bias_current=BIAS_CURRENT):
    return core_current + bias_current + _number("helper_total", helper_total, low=0)


# conductance ratio with the side capacitance held

@dataclass(frozen=True)
class Entry:
    """A helper's per-side admittance at frequency f (S, Hz), for the sizing search."""

    corner: str
    model: str
    width: float
    current: float
    admittance: complex
    f: float

    def __post_init__(self):
        _number("width", self.width, positive=True)
        _number("current", self.current, positive=True)
        _number("f", self.f, positive=True)
        if not isinstance(self.admittance, numbers.Complex) or not np.isfinite(complex(self.admittance)):
            raise HelperError(f"admittance {self.admittance!r} is not a finite number")

    @property
    def conductance(self):
        return -complex(self.admittance).real

    @property
    def capacitance(self):
        return complex(self.admittance).imag / (2 * math.pi * self.f)


def ratio(core_conductance, helper_conductance, c_side, q, f=F_MAIN):
    """Conductance ratio of a side with its capacitance held: (core -G + helper -G) / tank G.

    Conductances are given as the negative conductance, positive for gain.
    """
    total = _number("core_conductance", core_conductance) + _number("helper_conductance", helper_conductance)
    return total / tank_conductance(c_side, q, f)


@dataclass(frozen=True)
class Reading:
    """One way of counting the helper, and the ratio it gives for one core and tank."""

    q: float
    core_conductance: float
    method: str
    ratio: float


# how the earlier budgets may have counted the helper: the share of its -G per side, and
# whether its capacitance was added on top of the side (so L must fall and the tank G rises)
METHODS = {
    "model": (1.0, False),
    "gm_only": (None, False),
    "half": (0.5, False),
    "quarter": (0.25, False),
    "added": (1.0, True),
}


def readings(point, core_conductances=CORE_CONDUCTANCES, qualities=QUALITIES, c_side=SIDE_C, f=F_MAIN):
    """The conductance ratio of each counting method for every core -G and tank Q."""
    found = []
    helper_g = -side_admittance(point.operating.device, f)[0].real
    helper_c = point.capacitance(f)
    for q in qualities:
        for core_g in core_conductances:
            found.append(Reading(q, core_g, "core_alone", ratio(core_g, 0.0, c_side, q, f)))
            for method, (share, added) in METHODS.items():
                counted = point.gm if share is None else share * helper_g
                value = ratio(core_g, counted, c_side, q, f)
                if added:
                    value *= c_side / (c_side + helper_c)
                found.append(Reading(q, core_g, method, value))
    return found


def implied_quality(counted, step=BUDGET[1] - BUDGET[0], c_side=SIDE_C, f=F_MAIN):
    """Tank Q at which a helper counted as `counted` siemens per side lifts the ratio by `step`."""
    return 2 * math.pi * f * c_side * _number("step", step, positive=True) / \
        _number("counted", counted, positive=True)


@dataclass(frozen=True)
class LinearCore:
    """A core side as a negative conductance scaled with k and a held capacitance, with a helper beside it."""

    conductance: float
    capacitance: float
    helper: core.Helper | None = None

    def admittance(self, f, k=1.0):
        w = np.atleast_1d(2 * np.pi * np.asarray(f, dtype=float))
        y = -k * self.conductance + 1j * w * self.capacitance
        if self.helper is not None:
            y = y + self.helper.admittance(w, k)
        return y if np.ndim(f) else complex(y[0])


def margin(core_conductance, core_capacitance, helper_device, c_side, q, f=F_MAIN):
    """Start-up margin from core.start_up, the helper's capacitance taken out of the side's own.

    The tank is half the coil, tuned with c_side at f and carrying all the
    loss for quality q, and the rest of c_side as a lossless capacitor.
    """
    c_side = _number("c_side", c_side, positive=True)
    helper = core.Helper(helper_device) if helper_device is not None else None
    c_helper = 0.0 if helper is None else float(side_admittance(helper_device, f)[0].imag / (2 * math.pi * f))
    rest = c_side - _number("core_capacitance", core_capacitance, low=0) - c_helper
    if rest <= 0:
        raise HelperError(f"core {core_capacitance * 1e15:.1f} fF and helper {c_helper * 1e15:.1f} fF "
                          f"leave nothing of the side's {c_side * 1e15:.1f} fF")
    w = 2 * math.pi * f
    tank = core.Tank(core.Inductor.with_q(1 / (w**2 * c_side), q, f), core.Capacitor(rest))
    side = LinearCore(_number("core_conductance", core_conductance), core_capacitance, helper)
    return core.start_up(side, tank, f, 0.8 * f, 1.2 * f)


@dataclass(frozen=True)
class Choice:
    entry: Entry
    ratio: float
    spare_capacitance: float


ORDERS = {"width": lambda item: (item.width, item.current), "current": lambda item: (item.current, item.width)}


def smallest(core_conductance, core_capacitance, c_side, q, entries, target, corner_name="ss_hot",
             model="rfmode0", c_reserved=0.0, order="width"):
    """The least helper that reaches `target` at the corner with the side capacitance held, or None.

    Least means least width, then least current, or with order="current" the
    other way round. The helper's and the core's capacitance and c_reserved
    must fit in c_side. Every entry of the corner and model must share one
    frequency and name each (width, current) once.
    """
    if order not in ORDERS:
        raise HelperError(f"order {order!r} is not one of {', '.join(ORDERS)}")
    target = _number("target", target, positive=True)
    c_side = _number("c_side", c_side, positive=True)
    core_capacitance = _number("core_capacitance", core_capacitance, low=0)
    c_reserved = _number("c_reserved", c_reserved, low=0)
    _model(model)
    chosen = [entry for entry in entries if entry.corner == corner_name and entry.model == model]
    if not chosen:
        raise HelperError(f"no helper entry at {corner_name} with {model}")
    keys = [(entry.width, entry.current) for entry in chosen]
    if len(set(keys)) != len(keys):
        raise HelperError(f"a helper size and current is given twice at {corner_name}")
    frequencies = {entry.f for entry in chosen}
    if len(frequencies) != 1:
        raise HelperError(f"helper entries at {corner_name} come at more than one frequency")
    best = None
    for entry in sorted(chosen, key=ORDERS[order]):
        spare = c_side - core_capacitance - entry.capacitance - c_reserved
        if spare < 0:
            continue
        value = ratio(core_conductance, entry.conductance, c_side, q, entry.f)
        if value >= target:
            best = Choice(entry, value, spare)
            break
    return best


# tables per corner

def _by(points, model):
    return {(item.corner, item.width, item.current): item for item in points if item.model == model}


def costs(points, c_side=SIDE_C, qualities=QUALITIES, amplitudes=AMPLITUDES):
    """One row per corner, width and current: every cost the helper brings, from the rfmode0 points.

    rfmode1's capacitance and upper-mode gain are given beside rfmode0's.
    """
    plain = _by(points, "rfmode0")
    rf = _by(points, "rfmode1")
    corners = kit.corners()
    rows = []
    for key, item in plain.items():
        name = key[0]
        corner = corners[name]
        other = rf.get(key)
        total = 2 * item.current
        held = item.bias.held_current if item.bias.held_current is not None else item.current
        row = {
            "corner": name, "width_um": item.width, "current_ma": item.current * 1e3,
            "vgs_v": item.bias.vgs, "gm_ms": item.gm * 1e3, "gds_ms": item.gds * 1e3,
            "gamma": item.bias.gamma,
            "tap_ma": total * 1e3, "feed_drop_v": total * FEED_OHM, "ldo_tap_max_v": corner.vdd - TAP_DROPOUT,
            "vct_v": item.bias.vgate, "tail_v": corner.vdd - TAP_DROPOUT - item.bias.vgs,
            "g24_ms": item.conductance_main * 1e3, "c24_ff": item.capacitance_main * 1e15,
            "g37_ms": item.conductance_upper * 1e3, "upper_gain": item.upper_gain,
            "c_edge_ff": item.capacitance(F_EDGE) * 1e15,
            "edge_mhz": edge_shift(item.capacitance(F_EDGE), c_side) / 1e6,
            "supply_mirror_ma": supply_current(total) * 1e3,
            "supply_held_ma": supply_current(2 * held) * 1e3,
        }
        if other is not None:
            row.update({"c24_rf1_ff": other.capacitance_main * 1e15, "g37_rf1_ms": other.conductance_upper * 1e3,
                        "upper_gain_rf1": other.upper_gain,
                        "edge_rf1_mhz": edge_shift(other.capacitance(F_EDGE), c_side) / 1e6})
        for q in qualities:
            resistance = tank_resistance(c_side, q, F_CARRIER)
            for amplitude in amplitudes:
                factor = noise_factor(item.bias.gamma, total, resistance, amplitude)
                row[f"fh_q{q:g}_v{amplitude:g}"] = factor
                if name == "tt":
                    row[f"pn_q{q:g}_v{amplitude:g}"] = leeson(F_CORE + factor, amplitude, resistance, q,
                                                              temp=corner.temp)
        rows.append(row)
    return rows


def _format_table(rows, columns):
    head = "| " + " | ".join(title for title, _, _ in columns) + " |"
    rule = "|" + "|".join("---" for _ in columns) + "|"
    lines = [head, rule]
    for row in rows:
        cells = []
        for _, key, form in columns:
            value = row.get(key)
            cells.append("-" if value is None else format(value, form))
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


POINT_COLUMNS = [
    ("W um", "width_um", "g"), ("I mA", "current_ma", "g"), ("Vgs V", "vgs_v", ".3f"),
    ("gm mS", "gm_ms", ".2f"), ("gds mS", "gds_ms", ".3f"), ("gamma", "gamma", ".2f"),
    ("drawn rg ohm", "rg_ohm", ".1f"), ("-G24 rf0", "g24_ms", ".2f"), ("-G24 rf1", "g24_rf1_ms", ".2f"), ("-G24 rf1-RGO", "g24_own_ms", ".2f"),
    ("C24 fF rf0", "c24_ff", ".1f"), ("C24 rf1", "c24_rf1_ff", ".1f"), ("C24 rf1-RGO", "c24_own_ff", ".1f"),
    ("-G37 rf0", "g37_ms", ".2f"), ("-G37 rf1", "g37_rf1_ms", ".2f"), ("-G37 rf1-RGO", "g37_own_ms", ".2f"),
    ("C37 fF rf0", "c37_ff", ".1f"), ("C37 rf1", "c37_rf1_ff", ".1f"),
]

COST_COLUMNS = [
    ("W um", "width_um", "g"), ("I mA", "current_ma", "g"), ("tap mA", "tap_ma", ".2f"),
    ("100 ohm drop V", "feed_drop_v", ".3f"), ("LDO tap max V", "ldo_tap_max_v", ".2f"),
    ("tap for 0.25 V tail", "vct_v", ".2f"), ("tail V at LDO max", "tail_v", ".2f"),
    ("Fh Q12 0.6V", "fh_q12_v0.6", ".2f"), ("Fh Q12 1V", "fh_q12_v1", ".2f"),
    ("Fh Q20 0.6V", "fh_q20_v0.6", ".2f"), ("Fh Q20 1V", "fh_q20_v1", ".2f"),
    ("-G37 mS", "g37_ms", ".2f"), ("G37/G24", "upper_gain", ".2f"), ("G37/G24 rf1", "upper_gain_rf1", ".2f"),
    ("C26.7 fF", "c_edge_ff", ".1f"), ("df edge MHz", "edge_mhz", ".0f"), ("df rf1 MHz", "edge_rf1_mhz", ".0f"),
    ("supply mirror mA", "supply_mirror_ma", ".2f"), ("supply held mA", "supply_held_ma", ".2f"),
]


def point_rows(points):
    models = {model: _by(points, model) for model in MODELS}
    rows = []
    for key, item in models["rfmode0"].items():
        row = {"corner": key[0], "width_um": item.width, "current_ma": item.current * 1e3,
               "vgs_v": item.bias.vgs, "gm_ms": item.gm * 1e3, "gds_ms": item.gds * 1e3,
               "gamma": item.bias.gamma, "rg_ohm": device.gate_resistance(item.bias.size),
               "g24_ms": item.conductance_main * 1e3,
               "c24_ff": item.capacitance_main * 1e15, "g37_ms": item.conductance_upper * 1e3,
               "c37_ff": item.capacitance_upper * 1e15}
        for model, suffix in (("rfmode1", "rf1"), ("rfmode1_own_gate", "own")):
            other = models[model].get(key)
            if other is not None:
                row.update({f"g24_{suffix}_ms": other.conductance_main * 1e3,
                            f"c24_{suffix}_ff": other.capacitance_main * 1e15,
                            f"g37_{suffix}_ms": other.conductance_upper * 1e3,
                            f"c37_{suffix}_ff": other.capacitance_upper * 1e15})
        rows.append(row)
    return rows


def report(points):
    """Markdown: the points and the costs, one table each per corner, and the phase noise at tt."""
    point_table = point_rows(points)
    cost_table = costs(points)
    lines = [f"Helper devices at vs = {SOURCE_V} V with gate and drain at one DC level, fingers of "
             f"{FINGER_WIDTH:g} um. Conductances in mS per side, capacitances in fF per side.", ""]
    for name in dict.fromkeys(row["corner"] for row in point_table):
        lines += [f"## {name}", "", _format_table([r for r in point_table if r["corner"] == name],
                                                   POINT_COLUMNS), ""]
        lines += [_format_table([r for r in cost_table if r["corner"] == name], COST_COLUMNS), ""]
    typical = [row for row in cost_table if row["corner"] == "tt"]
    if typical:
        columns = [("W um", "width_um", "g"), ("I mA", "current_ma", "g")]
        columns += [(f"L Q{q:g} {v:g}V", f"pn_q{q:g}_v{v:g}", ".1f") for q in QUALITIES for v in AMPLITUDES]
        lines += ["## Phase noise at 1 MHz, tt, dBc/Hz", ""]
        baseline = {"width_um": 0, "current_ma": 0}
        for q in QUALITIES:
            resistance = tank_resistance(SIDE_C, q, F_CARRIER)
            for v in AMPLITUDES:
                baseline[f"pn_q{q:g}_v{v:g}"] = leeson(F_CORE, v, resistance, q)
        lines += [_format_table([baseline] + typical, columns), ""]
    return "\n".join(lines)


def reconciliation(points, c_side=SIDE_C):
    """Markdown: the ratio of each counting method for the helpers at ss_hot, rfmode0."""
    lines = ["## Reconciliation at ss_hot, rfmode0, side of 117 fF held", ""]
    methods = ["core_alone", *METHODS]
    for item in points:
        if item.corner != "ss_hot" or item.model != "rfmode0" or item.current != max(CURRENTS):
            continue
        lines.append(f"{item.width:g} um at {item.current * 1e3:g} mA: gm {item.gm * 1e3:.2f} mS, "
                     f"-G {item.conductance_main * 1e3:.2f} mS, C {item.capacitance_main * 1e15:.1f} fF per side")
        lines.append("")
        rows = []
        for reading in readings(item, c_side=c_side):
            rows.append(reading)
        header = "| Q | core -G mS | " + " | ".join(methods) + " | margin (start_up) |"
        lines += [header, "|" + "---|" * (len(methods) + 3)]
        for q in QUALITIES:
            for core_g in CORE_CONDUCTANCES:
                cells = [next(r.ratio for r in rows if r.q == q and r.core_conductance == core_g
                              and r.method == method) for method in methods]
                found = margin(core_g, 0.0, item.operating.device, c_side, q)
                lines.append(f"| {q:g} | {core_g * 1e3:g} | " + " | ".join(f"{v:.2f}" for v in cells)
                             + f" | {found.margin:.2f} |")
        counted = {"model": item.conductance_main, "half": item.conductance_main / 2,
                   "quarter": item.conductance_main / 4}
        lines += ["", "Tank Q at which the budget's step of 0.75 follows: " +
                  ", ".join(f"{name} {implied_quality(value):.1f}" for name, value in counted.items()), ""]
    return "\n".join(lines)


# core per side for the sizing example: C1 and C2 in series beside the device, stated in the report
CORE_CAPACITANCE = 30e-15
TARGET = 2.3


def sizing(points, target=TARGET, core_capacitance=CORE_CAPACITANCE, c_side=SIDE_C,
           models=("rfmode0", "rfmode1_own_gate")):
    """Markdown: the least helper reaching `target` at ss_hot for each order, model, tank Q and core -G."""
    entries = [item.entry() for item in points]
    lines = [f"## Least helper for a ratio of {target:g} at ss_hot", "",
             f"Core capacitance {core_capacitance * 1e15:g} fF per side, side held at "
             f"{c_side * 1e15:g} fF.", "",
             "| least | model | Q | core -G mS | helper | ratio | spare fF |", "|---|---|---|---|---|---|---|"]
    for order in ORDERS:
        for model in models:
            for q in QUALITIES:
                for core_g in CORE_CONDUCTANCES:
                    choice = smallest(core_g, core_capacitance, c_side, q, entries, target, "ss_hot", model,
                                      order=order)
                    if choice is None:
                        cells = ["none", "-", "-"]
                    else:
                        cells = [f"{choice.entry.width:g} um, {choice.entry.current * 1e3:g} mA",
                                 f"{choice.ratio:.2f}", f"{choice.spare_capacitance * 1e15:.1f}"]
                    lines.append(f"| {order} | {model} | {q:g} | {core_g * 1e3:g} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="helper pair table over the corners")
    parser.add_argument("--corner", action="append", help="corner name, repeatable (default: all)")
    parser.add_argument("--out", default=str(RUNS / "report.md"))
    args = parser.parse_args(argv)
    points = table(args.corner)
    text = report(points) + "\n" + reconciliation(points) + "\n" + sizing(points)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

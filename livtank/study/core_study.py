"""Where the core's start-up margin can come from: C1, C2, the drain network, the tank's Q."""

import math
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import numpy as np

from livtank import core, kit
from livtank.study import design, drain
from livtank.study import device as device_bench

# the device model that the study's figures stand on (see the rfmode table)
BASIS = "rfmode1_own_gate"

C1_VALUES = (0.0, 10e-15, 20e-15, 40e-15, 60e-15, 80e-15)
C2_VALUES = (30e-15, 45e-15, 60e-15, 90e-15, 120e-15, 160e-15, 200e-15)
CM_VALUES = (0.0, 5e-15, 10e-15, 15e-15, 20e-15, 25e-15, 30e-15)

# a cmim of 7 x 7 um loses about this much at 24 GHz (cap_rfcmim); C1 and C2 carry it
MIM_OHM = 0.39
# Le with a Q of 10 at 24 GHz, from the source to the current source's node
LE_VALUES = (2e-9, design.LE)
LE_Q = 10.0

BAND_POINTS = (22e9, 24.5e9, 27e9)
Q_VALUES = (10.0, 12.0, 15.0, 20.0)
DESIGN_Q = 12.0
MARGIN = 2.0

# With C1 = C2 the device leaves saturation at the gate's peak once vg (1 + |vd/vg|)
# passes Vth + vdd - Vct, about 0.5 V at ss_hot; 0.6 keeps a 0.3 V gate swing inside it.
DRAIN_GAIN_LIMIT = 0.6


class StudyError(RuntimeError):
    """A study step that cannot decide."""


@dataclass(frozen=True)
class Config:
    """C1 beside Cgs, C2 and Le, and the drain network (no spiral: drain at AC ground), in F and H."""

    c1: float
    c2: float
    spiral: str = ""
    cm: float = 0.0
    le: float = LE_VALUES[0]

    def __post_init__(self):
        core._number("c1", self.c1, low=0)
        core._number("c2", self.c2, positive=True)
        core._number("cm", self.cm, low=0)
        core._number("le", self.le, positive=True)
        if self.spiral and self.spiral not in drain.SPIRALS:
            raise StudyError(f"unknown spiral {self.spiral!r}")
        if not self.spiral and self.cm:
            raise StudyError("CM needs a drain spiral")

    @property
    def label(self):
        drain_part = f"{self.spiral}, CM {self.cm * 1e15:g} fF" if self.spiral else "drain at AC ground"
        return f"C1 {self.c1 * 1e15:g} fF, C2 {self.c2 * 1e15:g} fF, Le {self.le * 1e9:g} nH, {drain_part}"


def half_core(op, config, tables, helper_device=None):
    """One side of the core at an operating point; tables hold the spirals at op's corner."""
    c1 = core.Capacitor(config.c1, MIM_OHM) if config.c1 > 0 else core.Open()
    if config.spiral:
        drain_branch = drain.network(tables[(config.spiral, op.corner)], config.cm)
    else:
        drain_branch = core.Short()
    helper = core.Helper(helper_device) if helper_device is not None else None
    return core.HalfCore(op.device, c1, core.Capacitor(config.c2, MIM_OHM),
                         core.Inductor.with_q(config.le, LE_Q, 24e9), drain_branch, helper)


def operating_points(corners, model=BASIS, workdir="build/study/device"):
    rg = device_bench.gate_resistance(design.CORE)
    return {name: device_bench.measure(corner, design.CORE, design.CURRENT, design.SOURCE_V, model,
                                       workdir=workdir, rg=rg)
            for name, corner in corners.items()}


def spiral_tables(corners, workdir="build/study/drain"):
    return {(name, corner_name): drain.spiral_table(name, corner, workdir)
            for name in drain.SPIRALS for corner_name, corner in corners.items()}


@dataclass(frozen=True)
class Evaluation:
    """One configuration at one corner: -G and the core's own C at the band points, and the boost."""

    config: Config
    corner: str
    g: tuple
    c: tuple
    boost: drain.Boost

    def room(self, q):
        """Capacitance left for the tank at conductance ratio MARGIN, least over the band points."""
        return min(q * g / (MARGIN * 2 * math.pi * f) - c for f, g, c in zip(BAND_POINTS, self.g, self.c))


def evaluate(config, op, tables):
    model = half_core(op, config, tables)
    y = model.admittance(np.asarray(BAND_POINTS))
    g = tuple(float(-value.real) for value in y)
    c = tuple(float(value.imag / (2 * math.pi * f)) for value, f in zip(y, BAND_POINTS))
    return Evaluation(config, op.corner, g, c,
                      drain.boost(model, design.BOOST_BAND, design.UPPER_BAND))


def configurations():
    configs = [Config(c1, c2, le=le) for c1, c2, le in product(C1_VALUES, C2_VALUES, LE_VALUES)]
    configs += [Config(c1, c2, spiral, cm, le) for c1, c2, spiral, cm, le
                in product(C1_VALUES, C2_VALUES, drain.SPIRALS, CM_VALUES, LE_VALUES)]
    return configs


@dataclass(frozen=True)
class Outcome:
    """A configuration over every corner."""

    config: Config
    evaluations: tuple

    def worst(self, key):
        """The evaluation with the least key; the first of equal ones."""
        return min(self.evaluations, key=key)

    @property
    def room(self):
        return self.worst(lambda e: e.room(DESIGN_Q)).room(DESIGN_Q)

    @property
    def band_min(self):
        return self.worst(lambda e: e.boost.band_min).boost.band_min

    @property
    def selective(self):
        return all(e.boost.selective for e in self.evaluations)

    @property
    def drain_gain(self):
        return max(e.boost.drain_gain for e in self.evaluations)


def search(ops, tables, configs=None):
    configs = configurations() if configs is None else configs
    if not ops:
        raise StudyError("no operating points")
    return [Outcome(config, tuple(evaluate(config, op, tables) for op in ops.values()))
            for config in configs]


def best(outcomes, selective=None, drained=None, gain_limit=DRAIN_GAIN_LIMIT):
    """The outcome with the most room at DESIGN_Q among those that qualify; the first of equal ones."""
    pool = [o for o in outcomes
            if (selective is None or o.selective == selective)
            and (drained is None or bool(o.config.spiral) == drained)
            and (gain_limit is None or o.drain_gain <= gain_limit)]
    if not pool:
        return None
    return max(pool, key=lambda o: o.room)


def tank_for(c_core, c_rest, q, f):
    """Half the primary and the other capacitance on a side, resonating with the core's C at f."""
    w = 2 * math.pi * f
    total = c_core + c_rest
    loss = core.Conductance(w * total / q)
    branches = [loss] + ([core.Capacitor(c_rest)] if c_rest > 0 else [])
    return core.Tank(core.Inductor(1 / (w**2 * total)), core.Parallel(tuple(branches)))


def own_capacitance(model, f):
    """The capacitance that the core itself puts on a side at f."""
    return float(model.admittance(f).imag / (2 * math.pi * f))


def window(f):
    low, high = device_bench.GRID[0], device_bench.GRID[1]
    return max(low, 0.75 * f), min(high, 1.3 * f)


def start_up(model, c_rest, q, f):
    c_core = own_capacitance(model, f)
    return core.start_up(model, tank_for(c_core, c_rest, q, f), f, *window(f))


@dataclass(frozen=True)
class Limit:
    """The most capacitance a side may hold at f with start-up margin MARGIN at tank Q."""

    f: float
    q: float
    c_core: float
    c_total: float
    margin_at_core: float

    @property
    def share(self):
        """Share of the side's capacitance that is not the core's own, at the limit."""
        return (self.c_total - self.c_core) / self.c_total if self.c_total > self.c_core else 0.0


def capacitance_limit(model, q, f, margin=MARGIN, steps=16):
    """Bisection on the capacitance beside the core, a fixed number of steps."""
    c_core = own_capacitance(model, f)
    at_core = start_up(model, 0.0, q, f).margin
    if at_core < margin:
        return Limit(f, q, c_core, c_core, at_core)
    low, high = 0.0, 2e-12
    if start_up(model, high, q, f).margin >= margin:
        raise StudyError(f"margin {margin} still holds with {high * 1e15:g} fF beside the core")
    for _ in range(steps):
        middle = (low + high) / 2
        if start_up(model, middle, q, f).margin >= margin:
            low = middle
        else:
            high = middle
    return Limit(f, q, c_core, c_core + low, at_core)


def negative_conductance(model, grid):
    return [float(-model.admittance(f).real) for f in grid]


def write_csv(path, header, rows, columns):
    lines = [header, ",".join(columns)]
    for row in rows:
        lines.append(",".join(_cell(row[column]) for column in columns))
    Path(path).write_text("\n".join(lines) + "\n")


def _cell(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def corners_in_order():
    corners = kit.corners()
    return {name: corners[name] for name in ("tt", "ss_hot", "ff_cold", "ss_cold_108", "ff_hot_108",
                                             "ff_capwcs", "ss_capbcs")}


# the coil candidates' primary, from the field solver's volume report

COIL_REPORT = Path(__file__).resolve().parents[2] / "doc" / "coil_em" / "volume.toml"
COIL_CANDIDATE = "coil_concentric"
# TopMetal2's temperature coefficient (SG13G2 Process Specification, 2.13)
METAL_TC = 0.0038


@dataclass(frozen=True)
class Coil:
    """A primary's differential L and Q at 24 GHz, at tt."""

    name: str
    l: float
    q: float

    def q_at(self, corner):
        """Q with the metal's resistance at the corner; the solver's loss is all taken as metal."""
        scale = corner.metal_res * (1 + METAL_TC * (corner.temp - 27))
        return self.q / math.sqrt(scale)


def candidate_coil(path=COIL_REPORT, name=COIL_CANDIDATE, f=24e9):
    from livtank import coil_em
    report = coil_em.read_report(path)
    for candidate in report.candidates:
        if candidate.name != name:
            continue
        for point in candidate.points:
            if math.isclose(point.frequency_hz, f):
                return Coil(name, point.l_h["p"], point.q["p"])
        raise StudyError(f"{path}: {name} has no point at {f:g} Hz")
    raise StudyError(f"{path}: no candidate {name}")


@dataclass(frozen=True)
class CoilMargin:
    corner: str
    q: float
    c_total: float
    c_core: float
    conductance_ratio: float
    margin: float


def coil_margin(model, coil, corner, f=24e9):
    """The core on the candidate's primary alone (no switches, no varactors) at f."""
    w = 2 * math.pi * f
    c_total = 1 / (w**2 * coil.l / 2)
    c_core = own_capacitance(model, f)
    if c_total <= c_core:
        raise StudyError(f"the core's own {c_core * 1e15:.1f} fF exceed the {c_total * 1e15:.1f} fF "
                         f"that {coil.name} resonates with at {f:g} Hz")
    q = coil.q_at(corner)
    result = start_up(model, c_total - c_core, q, f)
    return CoilMargin(corner.name, q, c_total, c_core, result.conductance_ratio, result.margin)


@dataclass(frozen=True)
class PrimaryTuning:
    """How much of the band the primary's capacitance can cover at start-up margin MARGIN."""

    q: float
    c_fixed: float
    c_low_max: float
    c_top: float

    @property
    def ratio(self):
        """Highest over lowest frequency that switching the primary's capacitance alone can give."""
        return math.sqrt(self.c_low_max / self.c_top) if self.c_low_max > self.c_top else 1.0

    @property
    def share_of_band(self):
        """That ratio as a share of the band's, in logarithms; the rest is the secondaries'."""
        needed = design.BAND[1] / design.BAND[0]
        return min(1.0, math.log(self.ratio) / math.log(needed))


def primary_tuning(model, q, c_fixed):
    """The lowest code may hold the limit at the band's bottom; the top code holds the core and c_fixed."""
    low, high = design.BAND
    limit = capacitance_limit(model, q, low)
    c_top = own_capacitance(model, high) + c_fixed
    return PrimaryTuning(q, c_fixed, limit.c_total, c_top)


@dataclass(frozen=True)
class LowestCode:
    """The tank's Q at the lowest code when the primary's switched units cover the band alone.

    The units that are on at the lowest code hold a share of the side's
    capacitance; with on/off ratio r each must switch (1 - (f_low / f_high)^2) / (1 - 1/r)
    of it. A unit of two cmims and a floating switch has Q_on = 1 / (w Ron Coff (r - 1))
    in series with the cmims' own Q.
    """

    ratio: float
    share_on: float
    q_unit: float
    q_tank: float

    @property
    def fits(self):
        return self.share_on < 1


def lowest_code(ratio, q_coil, ron_coff, q_mim, q_varactor, varactor_share, f=design.BAND[0]):
    ratio = core._number("ratio", ratio)
    if ratio <= 1:
        raise StudyError(f"an on/off ratio of {ratio!r} switches nothing")
    for name, value in (("q_coil", q_coil), ("ron_coff", ron_coff), ("q_mim", q_mim),
                        ("q_varactor", q_varactor)):
        core._number(name, value, positive=True)
    core._number("varactor_share", varactor_share, low=0)
    low, high = design.BAND
    share_on = (1 - (low / high) ** 2) / (1 - 1 / ratio)
    w = 2 * math.pi * f
    q_unit = 1 / (w * ron_coff * (ratio - 1) + 1 / q_mim)
    loss = 1 / q_coil + share_on / q_unit + varactor_share / q_varactor
    return LowestCode(ratio, share_on, q_unit, 1 / loss)


@dataclass(frozen=True)
class Closing:
    """Start-up margin at the lowest code when the primary's capacitance covers the band alone."""

    c_core_low: float
    c_core_high: float
    c_low: float
    q: float
    margin: float
    conductance_ratio: float


def closing(model, q, c_fixed):
    """The top code holds the core and c_fixed at the band's top; the lowest code the ratio's square."""
    low, high = design.BAND
    c_core_low = own_capacitance(model, low)
    c_core_high = own_capacitance(model, high)
    c_low = (c_core_high + core._number("c_fixed", c_fixed, low=0)) * (high / low) ** 2
    if c_low <= c_core_low:
        raise StudyError("the core alone holds more than the lowest code needs")
    result = start_up(model, c_low - c_core_low, q, low)
    return Closing(c_core_low, c_core_high, c_low, q, result.margin, result.conductance_ratio)

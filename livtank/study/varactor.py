"""Inversion-mode MOS varactor of the fine tuning at 24 GHz, small and large signal, per corner."""

import argparse
import math
import numbers
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from livtank import checks, kit

ROOT = Path(__file__).resolve().parents[2]
SMALL_DECK = ROOT / "benches" / "study" / "varactor.sp"
SWING_DECK = ROOT / "benches" / "study" / "varactor_swing.sp"
RUNS = ROOT / "build" / "study" / "varactor"

SLOTS = 25
F = 24e9
VGATE = 0.9
VTUNE_MAX = 1.2
GATE_MAX = 1.6
GRID = tuple(round(0.05 * step, 2) for step in range(SLOTS))
SWINGS = (0.15, 0.3, 0.45, 0.6)
CYCLES = 12
KEPT = 4
STEPS = 200


class VaractorError(ValueError):
    """An input the varactor benches refuse, or a result they cannot use."""


def _number(name, value):
    return checks.number(name, value, VaractorError)


def _count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < least:
        raise VaractorError(f"{name} = {value!r} must be a whole number of at least {least}")
    return int(value)


@dataclass(frozen=True)
class Unit:
    """One varactor: total width and length in m, and its finger count."""

    width: float
    length: float
    fingers: int

    def __post_init__(self):
        width = _number("width", self.width)
        length = _number("length", self.length)
        if not 1e-6 <= width <= 100e-6:
            raise VaractorError(f"width {width!r} m is outside 1 to 100 um")
        if not 0.13e-6 <= length <= 10e-6:
            raise VaractorError(f"length {length!r} m is outside 0.13 to 10 um")
        # The split bench uses two halves of fingers/2. The RF card changes DLQ below
        # three fingers, so each half must keep at least three to stay the same device.
        fingers = _count("fingers", self.fingers, 6)
        if fingers % 2:
            raise VaractorError(f"fingers = {fingers} must be even for the split into halves")
        if width / fingers < 0.15e-6:
            raise VaractorError(f"finger width {width / fingers!r} m is below the kit's 0.15 um")
        object.__setattr__(self, "width", width)
        object.__setattr__(self, "length", length)
        object.__setattr__(self, "fingers", fingers)

    @property
    def width_um(self):
        return self.width * 1e6

    @property
    def finger_um(self):
        return self.width_um / self.fingers

    def params(self):
        return {"w": self.width, "l": self.length, "ng": self.fingers}


UNIT = Unit(10e-6, 0.13e-6, 8)


def corner(name):
    """A corner of kit.corners() by name."""
    corners = kit.corners()
    if not isinstance(name, str) or name not in corners:
        raise VaractorError(f"corner {name!r} is not one of {', '.join(corners)}")
    return corners[name]


def check_grid(grid):
    """The vtune grid as a tuple: 1 to 25 points, strictly rising, within 0 to 1.2 V."""
    if isinstance(grid, (str, bytes)):
        raise VaractorError("the vtune grid must be a sequence of numbers")
    try:
        values = tuple(_number("vtune", value) for value in grid)
    except TypeError:
        raise VaractorError("the vtune grid must be a sequence of numbers") from None
    if not values:
        raise VaractorError("the vtune grid is empty")
    if len(values) > SLOTS:
        raise VaractorError(f"{len(values)} vtune points; the benches hold {SLOTS}")
    for value in values:
        if not 0 <= value <= VTUNE_MAX:
            raise VaractorError(f"vtune {value!r} V is outside 0 to {VTUNE_MAX} V")
    for before, after in zip(values, values[1:]):
        if not after > before:
            raise VaractorError(f"the vtune grid is not strictly rising at {before!r}, {after!r}")
    return values


def check_swing(amplitude, supply):
    amplitude = _number("swing", amplitude)
    if not 0 < amplitude <= supply:
        raise VaractorError(f"swing {amplitude!r} V must be positive and at most the supply {supply} V")
    return amplitude


def check_gate(vgate, supply):
    vgate = _number("vgate", vgate)
    if not 0 < vgate <= supply:
        raise VaractorError(f"gate voltage {vgate!r} V must be positive and at most the supply {supply} V")
    return vgate


def _slots(prefix, values):
    # unused slots are excluded by .if in the deck, but ngspice still substitutes their parameters
    return {f"{prefix}{slot}": values[min(slot, len(values) - 1)] for slot in range(SLOTS)}


def _workdir(workdir, corner_name, tag):
    return Path(workdir) if workdir is not None else RUNS / corner_name / tag


# small signal

def admittances(corner_name, gates, tunes, unit=UNIT, f=F, workdir=None):
    """Gate admittance in S at each (gate, vtune) pair from one AC run.

    Returns one (rfmode=0, rfmode=1, rfmode=1 in two halves) triple of complex
    values per pair.
    """
    where = corner(corner_name)
    if len(gates) != len(tunes) or not gates:
        raise VaractorError(f"{len(gates)} gate voltages for {len(tunes)} vtune values")
    if len(gates) > SLOTS:
        raise VaractorError(f"{len(gates)} points; the bench holds {SLOTS}")
    gates = [_number("gate voltage", value) for value in gates]
    tunes = [_number("vtune", value) for value in tunes]
    for gate, tune in zip(gates, tunes):
        if not 0 <= gate <= GATE_MAX or not 0 <= tune <= VTUNE_MAX:
            raise VaractorError(f"gate {gate!r} V or vtune {tune!r} V is outside 0 to {GATE_MAX} "
                                f"or 0 to {VTUNE_MAX} V")
    f = _number("frequency", f)
    if f <= 0:
        raise VaractorError(f"frequency {f!r} Hz must be positive")
    params = {"f": f, "npoints": len(gates), **unit.params(), **_slots("vg", gates), **_slots("vt", tunes)}
    names = [f"y{model}_{part}{slot}" for slot in range(len(gates))
             for model in "abh" for part in ("re", "im")]
    found = kit.bench(SMALL_DECK, where, params, _workdir(workdir, where.name, "small"), names)
    return tuple(tuple(complex(found[f"y{model}_re{slot}"], found[f"y{model}_im{slot}"]) for model in "abh")
                 for slot in range(len(gates)))


def _c_q_r(y, f):
    if not y.real > 0:
        raise VaractorError(f"gate admittance {y!r} S has no positive loss")
    if not y.imag > 0:
        raise VaractorError(f"gate admittance {y!r} S is not capacitive")
    return y.imag / (2 * math.pi * f) * 1e15, y.imag / y.real, (1 / y).real


@dataclass(frozen=True)
class CvPoint:
    """One vtune point: C in fF, Q = Im(Y)/Re(Y) and series R = Re(1/Y) in ohm.

    r_split_ohm is twice the drop in the rfmode=1 series R when the device is
    split into two halves: what is fixed per instance. That is RGO, and where
    the gate sees the body also the RF card's RBULKO and RWELLO, which are per
    instance as well. r_rgo_ohm is the curve's RGO (see small_signal).
    r_other_ohm is the rfmode=1 series R less RGO and less r0_ohm, the gate
    contact resistance that both models have: channel, substrate and gate sheet.
    q1_no_rgo is the rfmode=1 Q with RGO taken out of the series impedance.
    """

    vtune: float
    c0_ff: float
    q0: float
    r0_ohm: float
    c1_ff: float
    q1: float
    r1_ohm: float
    r_split_ohm: float
    r_rgo_ohm: float
    r_other_ohm: float
    q1_no_rgo: float


@dataclass(frozen=True)
class CvSummary:
    """Extremes and steepest slope of one C-V curve; C in fF, slope in fF/V, vtune in V."""

    c_max_ff: float
    c_min_ff: float
    ratio: float
    steepest_vtune: float
    slope_ff_v: float
    q_at_c_max: float
    q_at_c_min: float
    width_um: float
    q_no_rgo_at_c_max: float = math.nan
    q_no_rgo_at_c_min: float = math.nan
    r_rgo_ohm: float = math.nan

    @property
    def c_max_ff_um(self):
        return self.c_max_ff / self.width_um

    @property
    def c_min_ff_um(self):
        return self.c_min_ff / self.width_um

    @property
    def slope_ff_v_um(self):
        return self.slope_ff_v / self.width_um


@dataclass(frozen=True)
class CvCurve:
    corner: str
    vgate: float
    unit: Unit
    f: float
    points: tuple

    def vtunes(self):
        return [point.vtune for point in self.points]

    def capacitances(self, rfmode):
        return [getattr(point, f"c{_rfmode(rfmode)}_ff") for point in self.points]

    def summary(self, rfmode):
        rfmode = _rfmode(rfmode)
        cs = self.capacitances(rfmode)
        qs = [getattr(point, f"q{rfmode}") for point in self.points]
        top, bottom = cs.index(max(cs)), cs.index(min(cs))
        vtune, slope = steepest(self.vtunes(), cs)
        extra = {}
        if rfmode == 1:
            extra = {"q_no_rgo_at_c_max": self.points[top].q1_no_rgo,
                     "q_no_rgo_at_c_min": self.points[bottom].q1_no_rgo,
                     "r_rgo_ohm": self.points[top].r_rgo_ohm}
        return CvSummary(cs[top], cs[bottom], cs[top] / cs[bottom], vtune, slope, qs[top], qs[bottom],
                         self.unit.width_um, **extra)


def _rfmode(value):
    if value not in (0, 1) or isinstance(value, bool):
        raise VaractorError(f"rfmode = {value!r} must be 0 or 1")
    return value


def small_signal(corner_name, grid=GRID, vgate=VGATE, unit=UNIT, f=F, workdir=None):
    """C-V and Q at f over the vtune grid, gate held at vgate; rfmode=0 and 1 side by side.

    RGO is taken as the smallest split value over the grid. That is the point
    of strongest inversion, where the channel screens the body and the split
    changes nothing but RGO.
    """
    grid = check_grid(grid)
    vgate = check_gate(vgate, corner(corner_name).vdd)
    results = admittances(corner_name, [vgate] * len(grid), grid, unit, f, workdir)
    measured = []
    for vtune, (plain, rf, halves) in zip(grid, results):
        c0, q0, r0 = _c_q_r(plain, f)
        c1, q1, r1 = _c_q_r(rf, f)
        measured.append((vtune, c0, q0, r0, c1, q1, r1, 2 * (r1 - _c_q_r(halves, f)[2]), rf))
    rgo = min(row[7] for row in measured)
    points = []
    for vtune, c0, q0, r0, c1, q1, r1, split, rf in measured:
        bare = _c_q_r(1 / (1 / rf - rgo), f)
        points.append(CvPoint(vtune, c0, q0, r0, c1, q1, r1, split, rgo, r1 - rgo - r0, bare[1]))
    return CvCurve(corner_name, vgate, unit, float(f), tuple(points))


# large signal

@dataclass(frozen=True)
class SwingPoint:
    """Effective C in fF from the quadrature fundamental, loss G in S from the in-phase one."""

    vtune: float
    c_ff: float
    g_s: float


@dataclass(frozen=True)
class SwingSummary:
    steepest_vtune: float
    slope_ff_v: float
    monotonic_from: float
    monotonic_to: float
    monotonic_everywhere: bool


@dataclass(frozen=True)
class SwingCurve:
    corner: str
    amplitude: float
    vgate: float
    rfmode: int
    unit: Unit
    f: float
    points: tuple

    def vtunes(self):
        return [point.vtune for point in self.points]

    def capacitances(self):
        return [point.c_ff for point in self.points]

    def summary(self):
        vtunes, cs = self.vtunes(), self.capacitances()
        vtune, slope = steepest(vtunes, cs)
        low, high = monotonic_range(vtunes, cs)
        return SwingSummary(vtune, slope, low, high, (low, high) == (vtunes[0], vtunes[-1]))


def large_signal(corner_name, amplitude, grid=GRID, vgate=VGATE, unit=UNIT, rfmode=0, f=F,
                 cycles=CYCLES, kept=KEPT, steps=STEPS, workdir=None):
    """Effective C over the vtune grid at one peak swing per tank node, from one transient.

    The transient runs a fixed count of cycles at a fixed step of 1/steps of a
    period; the Fourier sums take the last kept cycles.
    """
    where = corner(corner_name)
    grid = check_grid(grid)
    amplitude = check_swing(amplitude, where.vdd)
    vgate = check_gate(vgate, where.vdd)
    rfmode = _rfmode(rfmode)
    f = _number("frequency", f)
    if f <= 0:
        raise VaractorError(f"frequency {f!r} Hz must be positive")
    cycles = _count("cycles", cycles, 2)
    kept = _count("kept cycles", kept, 1)
    steps = _count("steps per cycle", steps, 20)
    if kept >= cycles:
        raise VaractorError(f"{kept} analysed cycles leave no settling in {cycles}")
    params = {"f": f, "npoints": len(grid), "vgate": vgate, "amplitude": amplitude, "rfmode": rfmode,
              "steps": steps, "cycles": cycles, "kept": kept, **unit.params(), **_slots("vt", grid)}
    names = [f"{part}{slot}" for slot in range(len(grid)) for part in ("cos_part", "sin_part")] + ["samples"]
    tag = f"swing_{amplitude:g}_rf{rfmode}"
    found = kit.bench(SWING_DECK, where, params, _workdir(workdir, where.name, tag), names)
    if found["samples"] != cycles * steps + 1:
        raise VaractorError(f"{found['samples']:g} samples after resampling, not {cycles * steps + 1}")
    omega = 2 * math.pi * f
    points = tuple(SwingPoint(vtune, found[f"cos_part{slot}"] / (omega * amplitude) * 1e15,
                              found[f"sin_part{slot}"] / amplitude)
                   for slot, vtune in enumerate(grid))
    return SwingCurve(corner_name, amplitude, vgate, rfmode, unit, f, points)


def describing_average(corner_name, vtune, amplitude, vgate=VGATE, unit=UNIT, rfmode=0, f=F,
                       nodes=SLOTS, workdir=None):
    """Effective C in fF by averaging the small-signal C over one cycle of the gate swing.

    With v = vgate + A sin(phi), the fundamental gives C_eff as the mean of
    C(v) 2 cos(phi)^2 over the cycle. Put u = sin(phi) and this is
    (2/pi) times the integral of C(vgate + A u) sqrt(1 - u^2) over -1 to 1,
    taken by Gauss-Chebyshev quadrature of the second kind.
    """
    where = corner(corner_name)
    amplitude = check_swing(amplitude, where.vdd)
    vgate = check_gate(vgate, where.vdd)
    vtune = check_grid([vtune])[0]
    rfmode = _rfmode(rfmode)
    nodes = _count("nodes", nodes, 2)
    angles = [math.pi * index / (nodes + 1) for index in range(1, nodes + 1)]
    gates = [vgate + amplitude * math.cos(angle) for angle in angles]
    results = admittances(corner_name, gates, [vtune] * nodes, unit, f, workdir)
    total = 0.0
    for angle, triple in zip(angles, results):
        total += 2 / (nodes + 1) * math.sin(angle) ** 2 * triple[rfmode].imag / (2 * math.pi * f)
    return total * 1e15


# judgement of a curve

def _curve(vtunes, cs):
    vtunes = check_grid(vtunes)
    cs = [_number("C", value) for value in cs]
    if len(cs) != len(vtunes):
        raise VaractorError(f"{len(cs)} capacitances for {len(vtunes)} vtune points")
    if len(vtunes) < 2:
        raise VaractorError("a slope needs at least two points")
    return vtunes, cs


def steepest(vtunes, cs):
    """Largest |dC/dvtune| between neighbours: (midpoint vtune in V, signed slope in fF/V).

    The first of equal slopes is taken.
    """
    vtunes, cs = _curve(vtunes, cs)
    best = None
    for index in range(len(vtunes) - 1):
        slope = (cs[index + 1] - cs[index]) / (vtunes[index + 1] - vtunes[index])
        if best is None or abs(slope) > abs(best[1]):
            best = ((vtunes[index] + vtunes[index + 1]) / 2, slope)
    return best


def monotonic_range(vtunes, cs):
    """Longest run of the grid over which C falls at every step: (first vtune, last vtune).

    A flat or rising step ends a run. The first of equal runs is taken. Where no
    step falls the curve does not tune and the result is refused.
    """
    vtunes, cs = _curve(vtunes, cs)
    best, start = None, 0
    for index in range(len(vtunes)):
        falls = index + 1 < len(vtunes) and cs[index + 1] < cs[index]
        if falls:
            continue
        if index > start and (best is None or index - start > best[1] - best[0]):
            best = (start, index)
        start = index + 1
    if best is None:
        raise VaractorError("C does not fall anywhere on the grid")
    return vtunes[best[0]], vtunes[best[1]]


# every corner

@dataclass(frozen=True)
class Tabulation:
    small: dict
    large: dict
    seconds_small: float
    seconds_large: float
    runs_large: int


def tabulate(corners=None, grid=GRID, swings=SWINGS, rfmodes=(0, 1), vgate=VGATE, unit=UNIT, workdir=None):
    """Small- and large-signal curves at every corner; large keyed by (corner, swing, rfmode)."""
    names = list(kit.corners()) if corners is None else list(corners)
    if not names:
        raise VaractorError("no corners to tabulate")
    if not swings:
        raise VaractorError("no swings to tabulate")
    root = Path(workdir) if workdir is not None else RUNS
    small, large = {}, {}
    start = time.perf_counter()
    for name in names:
        small[name] = small_signal(name, grid, vgate, unit, workdir=root / name / "small")
    seconds_small = time.perf_counter() - start
    start = time.perf_counter()
    for name in names:
        for amplitude in swings:
            for rfmode in rfmodes:
                large[(name, amplitude, rfmode)] = large_signal(
                    name, amplitude, grid, vgate, unit, rfmode,
                    workdir=root / name / f"swing_{amplitude:g}_rf{rfmode}")
    return Tabulation(small, large, seconds_small, time.perf_counter() - start, len(large))


def rows(table):
    """Flat records for a document: one per corner and model, one per corner, swing and model."""
    small_rows = []
    for name, curve in table.small.items():
        for rfmode in (0, 1):
            s = curve.summary(rfmode)
            small_rows.append({
                "corner": name, "rfmode": rfmode, "c_max_ff": s.c_max_ff, "c_min_ff": s.c_min_ff,
                "ratio": s.ratio, "steepest_vtune_v": s.steepest_vtune, "slope_ff_v": s.slope_ff_v,
                "q_at_c_max": s.q_at_c_max, "q_at_c_min": s.q_at_c_min, "r_rgo_ohm": s.r_rgo_ohm,
                "q_no_rgo_at_c_max": s.q_no_rgo_at_c_max, "q_no_rgo_at_c_min": s.q_no_rgo_at_c_min,
                "c_max_ff_um": s.c_max_ff_um, "c_min_ff_um": s.c_min_ff_um, "slope_ff_v_um": s.slope_ff_v_um,
            })
    large_rows = []
    for (name, amplitude, rfmode), curve in table.large.items():
        s = curve.summary()
        cs = curve.capacitances()
        large_rows.append({
            "corner": name, "swing_v": amplitude, "rfmode": rfmode, "c_max_ff": max(cs), "c_min_ff": min(cs),
            "steepest_vtune_v": s.steepest_vtune, "slope_ff_v": s.slope_ff_v,
            "monotonic_from_v": s.monotonic_from, "monotonic_to_v": s.monotonic_to,
            "monotonic_everywhere": s.monotonic_everywhere,
        })
    return small_rows, large_rows


def _format(records):
    if not records:
        return ""
    keys = list(records[0])
    lines = ["\t".join(keys)]
    for record in records:
        lines.append("\t".join(f"{record[key]:.4g}" if isinstance(record[key], float) else str(record[key])
                               for key in keys))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="varactor C-V at 24 GHz over the corners")
    parser.add_argument("--corner", action="append", help="one corner; repeat for more (default: all)")
    parser.add_argument("--curves", action="store_true", help="print every C-V curve as well")
    args = parser.parse_args(argv)
    try:
        table = tabulate(args.corner)
    except (VaractorError, kit.KitError) as error:
        print(f"FAIL varactor: {error}", file=sys.stderr)
        return 1
    small_rows, large_rows = rows(table)
    unit = UNIT
    print(f"unit: W = {unit.width_um:g} um in {unit.fingers} fingers of {unit.finger_um:g} um, "
          f"L = {unit.length * 1e6:g} um, gate at {VGATE} V, {F / 1e9:g} GHz")
    print(_format(small_rows))
    print()
    print(_format(large_rows))
    print()
    print(f"small signal: {len(table.small)} runs in {table.seconds_small:.1f} s; "
          f"large signal: {table.runs_large} runs in {table.seconds_large:.1f} s")
    if args.curves:
        for name, curve in table.small.items():
            for point in curve.points:
                print(name, "small", f"{point.vtune:.2f}", *(f"{getattr(point, field):.4g}" for field in
                      ("c0_ff", "q0", "r0_ohm", "c1_ff", "q1", "r1_ohm", "r_split_ohm", "r_other_ohm",
                       "q1_no_rgo")))
        for (name, amplitude, rfmode), curve in table.large.items():
            print(name, f"swing {amplitude:g} rf{rfmode}", " ".join(f"{c:.3f}" for c in curve.capacitances()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Settled large-signal transient of the differential core: frequency, swing, current and stress per corner."""

import argparse
import functools
import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from livtank import checks, coil, core, kit
from livtank.cells import coil_candidates
from livtank.study import core_study, design, drain, feed
from livtank.study import device as device_bench

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "study" / "core_transient.sp"
RUNS = ROOT / "build" / "study" / "transient"

# counts at the nominal frequency
F0 = 24e9
CYCLES = 400
STEPS = 80
WINDOW = 40
KICK_A = 0.2e-3

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold_108")
EXTRA = (("ff_cold", "le_ground"),)
FEEDS = ("le_tail", "le_ground")
MODEL = "rfmode1_own_gate"

# a differential peak below this is a dead core, not a small oscillation
AMPLITUDE_FLOOR = 0.1
# the last window against the one before it
SETTLE_TOLERANCE = 0.02
# Vgs, Vgd and Vds limit of the lv devices (SG13G2 Process Specification, operating conditions)
STRESS_LIMIT = 1.6
# a source junction further than this below the body counts as forward-biased
FORWARD_LIMIT = -0.3

DRAIN_SPIRAL = "ld2t70"
DRAIN_L = 280e-12
DRAIN_Q = 22.0
C1 = 40e-15
C2 = 120e-15
# beside the core's own 55 fF, this puts the small-signal zero phase at 24.0 GHz at tt
C_TANK = 61e-15
# The primary's halves are almost uncoupled, so with the tap held at AC ground the
# common mode resonates with the core alone near 31 GHz and wins over the
# differential mode. 10 ohm in the tap feed damps it and carries no
# differential current.
R_TAP = 10.0
# the cmims are 1.5 fF/um2 and 40 aF/um of edge (kit's cap_cmim) in the small-signal model
CMIM_AREA_F = 1.5e-15
CMIM_EDGE_F = 40e-18
CMIM_OHM = 55e-3


class TransientError(RuntimeError):
    """A transient that did not oscillate, did not settle, or cannot be set up."""


@dataclass(frozen=True)
class Bench:
    """Element values per side, in F, H and ohm.

    Every passive is ideal except the cmims on the current sources, which
    are the kit's cap_cmim. l_coil and l_drain are per side in differential
    mode; k_coil and k_drain couple the two halves of each coil, so a half's
    own inductance is L / (1 + k). r_tap sits between the tap supply and the
    primary's tap, where only common-mode current flows.
    """

    l_coil: float
    q_coil: float
    k_coil: float = 0.0
    k_drain: float = 0.0
    r_tap: float = R_TAP
    c_tank: float = C_TANK
    c1: float = C1
    c2: float = C2
    r_mim: float = core_study.MIM_OHM
    l_drain: float = DRAIN_L
    q_drain: float = DRAIN_Q
    c_drain: float = drain.DRIVER_C
    le: feed.Inductor = feed.LE
    cmim: feed.Capacitor = feed.CMIM
    source: feed.Device = feed.SOURCE
    f: float = F0

    def __post_init__(self):
        for name in ("l_coil", "q_coil", "c_tank", "c1", "c2", "l_drain", "q_drain", "f"):
            checks.number(name, getattr(self, name), TransientError, positive=True)
        for name in ("r_mim", "r_tap", "c_drain"):
            checks.number(name, getattr(self, name), TransientError, low=0)
        for name in ("k_coil", "k_drain"):
            checks.number(name, getattr(self, name), TransientError, low=-0.95, high=0.95)

    @property
    def omega(self):
        return 2 * math.pi * self.f

    @property
    def r_coil(self):
        return self.omega * self.l_coil / self.q_coil

    @property
    def r_drain(self):
        return self.omega * self.l_drain / self.q_drain

    def le_network(self):
        """Le as r_dc in series with L' parallel to Rp, which meets L and its Q at f; (Rp, L').

        The DC stack needs Le's 4 ohm and the loop its 60 ohm at 24 GHz, so
        the loss above DC goes into the parallel resistor.
        """
        target = complex(self.le.r - self.le.r_dc, self.omega * self.le.l)
        if target.real <= 0:
            raise TransientError(f"Le's loss at {self.f:g} Hz is not above its DC resistance")
        admittance = 1 / target
        return 1 / admittance.real, -1 / (self.omega * admittance.imag)

    def cmim_capacitance(self, corner):
        spread = feed.CAP_SPREAD[corner.cap]
        edge = 2 * (self.cmim.w + self.cmim.l) * 1e6
        return spread * CMIM_AREA_F * self.cmim.area * 1e12 + CMIM_EDGE_F * edge


def half_coupling(layout, cell):
    """k between the two halves of a drawn winding, signed along the winding, from the lumped model."""
    _, matrix = coil.inductance_matrix(coil.read_drawing(layout, cell))
    return float(matrix[0, 1] / math.sqrt(matrix[0, 0] * matrix[1, 1]))


@functools.cache
def couplings():
    """k of the candidate primary's halves and of the drain spiral's halves."""
    layout, cell = coil_candidates.build(core_study.COIL_CANDIDATE)
    primary = half_coupling(layout, cell)
    layout, cell = drain.draw(DRAIN_SPIRAL)
    return primary, half_coupling(layout, cell)


def bench_for(corner, candidate=None, **changes):
    """The study's bench at a corner: half the candidate primary per side at the corner's Q."""
    candidate = core_study.candidate_coil() if candidate is None else candidate
    k_coil, k_drain = couplings()
    values = dict(l_coil=candidate.l / 2, q_coil=candidate.q_at(corner), k_coil=k_coil, k_drain=k_drain)
    values.update(changes)
    return Bench(**values)


@dataclass(frozen=True)
class Bias:
    """Centre tap, current-source gate and its 5 % point from feed.py's DC stack, in V.

    ``tap`` says where the centre tap comes from: the replica (current source
    at feed.VTAIL), the tap supply's limit where the replica's tap does not
    fit under it, or the fixed tap of Le to ground.
    """

    corner: str
    feed: str
    vct: float
    tap: str
    vg_tail: float | None = None
    vds5: float | None = None


def bias(corner, feed_name, workdir):
    """The feed's bias at a corner, chosen as feed.table chooses it for the noise runs."""
    if feed_name not in FEEDS:
        raise TransientError(f"unknown feed {feed_name!r}; known: {', '.join(FEEDS)}")
    stacks = feed.stacks(corner, workdir=Path(workdir) / "dc")
    if feed_name == "le_ground":
        return Bias(corner.name, feed_name, stacks["le_ground"].vct, "fixed")
    stack = stacks["le_tail"]
    tap = "replica"
    if stack.tap_margin < 0:
        stack = feed.tap_limited(corner, workdir=Path(workdir) / "tap")["le_tail"]
        tap = "limited"
    return Bias(corner.name, feed_name, stack.vct, tap, stack.source_vg, stack.source_vds5)


# figures

SIDES = ("p", "n")
QUANTITIES = ("vgs", "vgd", "vds", "vsb", "vdb", "vgb")


def names():
    found = ["idd_op", "itail_p_op", "itail_n_op", "vs_op", "frequency", "gate_amplitude",
             "gate_early_amplitude", "drain_amplitude", "common_amplitude", "idd_avg", "idd_early",
             "ict_avg"]
    for side in SIDES:
        found += [f"itail_{side}", f"vtail_min_{side}", f"vtail_avg_{side}", f"below_share_{side}"]
        found += [f"{quantity}_{end}_{side}" for quantity in QUANTITIES for end in ("max", "min")]
    return found


@dataclass(frozen=True)
class Span:
    """Least and greatest of a voltage over the window, V."""

    low: float
    high: float

    def __post_init__(self):
        if not self.low <= self.high:
            raise TransientError(f"a span from {self.low!r} to {self.high!r} is upside down")

    @property
    def peak(self):
        return max(abs(self.low), abs(self.high))


def worst(spans):
    """The least low and the greatest high over the sides."""
    spans = list(spans)
    if not spans:
        raise TransientError("no spans to judge")
    return Span(min(span.low for span in spans), max(span.high for span in spans))


@dataclass(frozen=True)
class Settled:
    """The last WINDOW periods of one run, in Hz, V and A.

    The amplitudes are peaks of the differential gate and drain voltages and
    of the gates' common mode. Currents are averages over the window:
    ``idd`` from the supply through the drain spiral, ``itail`` through both
    feeds (current sources, or Le to ground) and ``ict`` out of the centre
    tap; the ``*_op`` values are the quiescent point before the kick.
    ``tail_min`` and ``tail_mean`` are the worse side's least and the mean
    drain voltage of the current sources, and ``below_share`` the larger
    share of a period that one spends below its 5 % point (all None for Le
    to ground). The spans hold the worse side of each voltage, taken at the
    coil's node in front of the drawn gate resistance, body at ground.
    """

    bias: Bias
    model: str
    frequency: float
    gate_amplitude: float
    drain_amplitude: float
    common_amplitude: float
    idd: float
    idd_op: float
    itail: float
    itail_op: float
    ict: float
    source_min: float
    tail_min: float | None
    tail_mean: float | None
    below_share: float | None
    vgs: Span
    vgd: Span
    vds: Span
    vsb: Span
    vdb: Span
    vgb: Span
    figures: dict = field(repr=False, compare=False, default_factory=dict)

    @property
    def current_ratio(self):
        """Settled supply current over the quiescent 2 x design.CURRENT."""
        return self.idd / (2 * design.CURRENT)

    @property
    def headroom(self):
        """Least current-source drain voltage above its 5 % point, V."""
        if self.tail_min is None:
            return None
        return self.tail_min - self.bias.vds5

    @property
    def source_forward(self):
        return self.source_min < FORWARD_LIMIT

    def overstress(self, limit=STRESS_LIMIT):
        """The terminal voltages whose peak passes the lv limit."""
        return [name for name in ("vgs", "vgd", "vds") if getattr(self, name).peak > limit]


def settled(figures, bias_point, model=MODEL, floor=AMPLITUDE_FLOOR, tolerance=SETTLE_TOLERANCE):
    """Settled figures from a run's printed figures; TransientError on a dead or drifting core."""
    missing = [name for name in names() if name not in figures]
    if missing:
        raise TransientError(f"missing figures: {', '.join(missing)}")
    where = f"{bias_point.corner} {bias_point.feed}"
    amplitude = figures["gate_amplitude"]
    if not amplitude >= floor:
        raise TransientError(f"{where}: gate amplitude {amplitude:.4g} V is below the {floor} V floor, "
                             f"the core does not oscillate")
    for name, early in (("gate_amplitude", "gate_early_amplitude"), ("idd_avg", "idd_early")):
        drift = abs(figures[name] - figures[early]) / abs(figures[name])
        if not drift <= tolerance:
            raise TransientError(f"{where}: {name} moved by {drift:.2%} between the last two windows, "
                                 f"not settled")
    if not figures["frequency"] > 0:
        raise TransientError(f"{where}: frequency {figures['frequency']!r} is not positive")

    def span(quantity):
        return worst(Span(figures[f"{quantity}_min_{side}"], figures[f"{quantity}_max_{side}"])
                     for side in SIDES)

    with_tail = bias_point.feed == "le_tail"
    return Settled(
        bias=bias_point, model=model, frequency=figures["frequency"], gate_amplitude=amplitude,
        drain_amplitude=figures["drain_amplitude"], common_amplitude=figures["common_amplitude"],
        idd=figures["idd_avg"], idd_op=figures["idd_op"],
        itail=figures["itail_p"] + figures["itail_n"],
        itail_op=figures["itail_p_op"] + figures["itail_n_op"], ict=figures["ict_avg"],
        source_min=min(figures["vsb_min_p"], figures["vsb_min_n"]),
        tail_min=min(figures["vtail_min_p"], figures["vtail_min_n"]) if with_tail else None,
        tail_mean=(figures["vtail_avg_p"] + figures["vtail_avg_n"]) / 2 if with_tail else None,
        below_share=max(figures["below_share_p"], figures["below_share_n"]) if with_tail else None,
        **{quantity: span(quantity) for quantity in QUANTITIES}, figures=dict(figures))


# runs

def params(bench, bias_point, model=MODEL, cycles=CYCLES, steps=STEPS, window=WINDOW):
    """The deck's parameters; cycles and steps per cycle are counts at the bench's frequency."""
    for name, value, least in (("cycles", cycles, 100), ("steps", steps, 20), ("window", window, 4)):
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise TransientError(f"{name} = {value!r} must be a whole number of at least {least}")
    if 2 * window + 10 > cycles:
        raise TransientError(f"{cycles} cycles leave no room for two windows of {window}")
    rfmode, offset = device_bench.model_setting(model)
    r_gate = device_bench.gate_resistance(design.CORE) + offset
    r_parallel, l_le = bench.le_network()
    with_tail = bias_point.feed == "le_tail"
    tiny = device_bench.TINY_OHM
    return {
        "f0": bench.f, "cycles": cycles, "steps": steps, "window": window, "kick": KICK_A,
        "vct": bias_point.vct, "tail": 1 if with_tail else 0,
        "vg_tail": bias_point.vg_tail if with_tail else 0.0,
        "vds5": bias_point.vds5 if with_tail else 0.0,
        "l_coil": bench.l_coil / (1 + bench.k_coil), "k_coil": bench.k_coil, "r_coil": bench.r_coil,
        "c_tank": bench.c_tank, "r_tap": bench.r_tap or tiny,
        "r_gate": r_gate or tiny, "rfmode": rfmode,
        "c1": bench.c1, "c2": bench.c2, "r_mim": bench.r_mim or tiny,
        "l_drain": bench.l_drain / (1 + bench.k_drain), "k_drain": bench.k_drain,
        "r_drain": bench.r_drain, "c_drain": bench.c_drain,
        "w_core": design.CORE.width * 1e-6, "l_core": design.CORE.length * 1e-6, "ng_core": design.CORE.fingers,
        "r_le_dc": bench.le.r_dc, "l_le": l_le, "r_le_parallel": r_parallel,
        "w_cmim": bench.cmim.w, "l_cmim": bench.cmim.l,
        "w_tail": bench.source.w, "l_tail": bench.source.l, "ng_tail": bench.source.ng,
    }


def corner_named(name):
    corners = kit.corners()
    name = name.name if isinstance(name, kit.Corner) else name
    if name not in corners:
        raise TransientError(f"unknown corner {name!r}; known: {', '.join(corners)}")
    return corners[name]


def simulate(corner, bias_point, bench=None, model=MODEL, cycles=CYCLES, steps=STEPS, window=WINDOW,
             workdir=None, deck=DECK):
    """The deck at a corner and a given bias; a Settled, or TransientError / kit.KitError."""
    corner = corner_named(corner)
    bench = bench_for(corner) if bench is None else bench
    folder = Path(workdir) if workdir is not None else RUNS / corner.name / f"{bias_point.feed}_{model}"
    values = params(bench, bias_point, model, cycles, steps, window)
    figures = kit.bench(deck, corner, values, folder / "tran", names())
    return settled(figures, bias_point, model)


def run(corner, feed_name="le_tail", model=MODEL, bench=None, cycles=CYCLES, steps=STEPS, window=WINDOW,
        workdir=None):
    """feed.py's bias at the corner, then one settled transient."""
    corner = corner_named(corner)
    folder = Path(workdir) if workdir is not None else RUNS / corner.name / f"{feed_name}_{model}"
    bias_point = bias(corner, feed_name, folder)
    return simulate(corner, bias_point, bench, model, cycles, steps, window, folder)


# small-signal view of the same circuit

def half_core(op, bench, corner, feed_name="le_tail"):
    """HalfCore of the bench's elements at a measured operating point (drawn gate in op.device)."""
    r_parallel, l_le = bench.le_network()
    le = (core.Conductance(1 / bench.le.r_dc), core.Parallel((core.Inductor(l_le), core.Conductance(1 / r_parallel))))
    if feed_name == "le_tail":
        le += (core.Capacitor(bench.cmim_capacitance(corner), CMIM_OHM),)
    drain_branch = core.Parallel((core.Inductor(bench.l_drain, bench.r_drain), core.Capacitor(bench.c_drain)))
    return core.HalfCore(op.device, core.Capacitor(bench.c1, bench.r_mim), core.Capacitor(bench.c2, bench.r_mim),
                         core.Series(le), drain_branch)


def tank(bench):
    return core.Tank(core.Inductor(bench.l_coil, bench.r_coil), core.Capacitor(bench.c_tank))


@dataclass(frozen=True)
class SmallSignal:
    """The bench's zero-phase frequency (Hz), start-up margin and the core's own C per side (F)."""

    corner: str
    f_zero: float
    margin: float
    conductance_ratio: float
    c_core: float


def small_signal(corner, vs, bench=None, feed_name="le_tail", model=MODEL, workdir=None):
    """The half core in livtank.core at the transient's quiescent source voltage vs."""
    corner = corner_named(corner)
    bench = bench_for(corner) if bench is None else bench
    folder = Path(workdir) if workdir is not None else RUNS / corner.name / "small_signal"
    op = device_bench.measure(corner, design.CORE, design.CURRENT, vs, model, workdir=folder,
                              rg=device_bench.gate_resistance(design.CORE))
    model_core = half_core(op, bench, corner, feed_name)
    margin = core.start_up(model_core, tank(bench), bench.f, 18e9, 32e9)
    return SmallSignal(corner.name, float(margin.nominal.f), margin.margin, margin.conductance_ratio,
                       core_study.own_capacitance(model_core, bench.f))


def tank_capacitance(c_core, bench):
    """Capacitance per side beside the core that resonates the primary at the bench's frequency."""
    return 1 / (bench.omega**2 * bench.l_coil) - c_core


# tabulation

def _job(task):
    name, feed_name, model, workdir = task
    try:
        return run(name, feed_name, model, workdir=workdir)
    except (TransientError, kit.KitError, feed.FeedError, core.CoreError) as error:
        return TransientError(str(error))


def table_tasks(corners=CORNERS, extra=EXTRA, models=(MODEL,), workdir=None):
    """The table's runs as (corner, feed, model, run folder): the corners with the current
    source, then the extra (corner, feed) pairs, for each model."""
    base = Path(workdir) if workdir is not None else RUNS / "table"
    pairs = [(name, "le_tail") for name in corners] + list(extra)
    return [(name, feed_name, model, base / model / f"{name}_{feed_name}")
            for model in models for name, feed_name in pairs]


def table(corners=CORNERS, extra=EXTRA, models=(MODEL,), jobs=4, workdir=None, strict=True):
    """Settled runs of table_tasks as (corner, feed, model, Settled or TransientError).

    Each run has its own process and a one-thread ngspice. With strict, any
    failed run raises; otherwise its error stands in its row.
    """
    tasks = table_tasks(corners, extra, models, workdir)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(_job, tasks))
    rows = [(name, feed_name, model, result) for (name, feed_name, model, _), result in zip(tasks, results)]
    failures = [f"{name} {feed_name} {model}: {result}" for name, feed_name, model, result in rows
                if isinstance(result, Exception)]
    if strict and failures:
        raise TransientError("; ".join(failures))
    return rows


COLUMNS = ("model", "corner", "feed", "tap", "f_ghz", "gate_v", "drain_v", "common_v", "idd_ma", "idd_op_ma",
           "ratio", "itail_ma", "ict_ua", "tail_mean_v", "headroom_mv", "below", "vgs_max", "vgd_max", "vgd_min",
           "vds_max", "vsb_min", "vdb_min", "vgb_min", "vgb_max", "overstress")


def row(result):
    def maybe(value, scale=1.0, digits=4):
        return "--" if value is None else f"{value * scale:.{digits}g}"

    return {
        "model": result.model, "corner": result.bias.corner, "feed": result.bias.feed, "tap": result.bias.tap,
        "f_ghz": f"{result.frequency / 1e9:.3f}", "gate_v": f"{result.gate_amplitude:.3f}",
        "drain_v": f"{result.drain_amplitude:.3f}", "common_v": f"{result.common_amplitude:.3f}",
        "idd_ma": f"{result.idd * 1e3:.3f}", "idd_op_ma": f"{result.idd_op * 1e3:.3f}",
        "ratio": f"{result.current_ratio:.3f}", "itail_ma": f"{result.itail * 1e3:.3f}",
        "ict_ua": f"{result.ict * 1e6:.2f}", "tail_mean_v": maybe(result.tail_mean),
        "headroom_mv": maybe(result.headroom, 1e3), "below": maybe(result.below_share),
        "vgs_max": f"{result.vgs.high:.3f}", "vgd_max": f"{result.vgd.high:.3f}",
        "vgd_min": f"{result.vgd.low:.3f}", "vds_max": f"{result.vds.high:.3f}",
        "vsb_min": f"{result.vsb.low:.3f}", "vdb_min": f"{result.vdb.low:.3f}",
        "vgb_min": f"{result.vgb.low:.3f}", "vgb_max": f"{result.vgb.high:.3f}",
        "overstress": " ".join(result.overstress()) or "none",
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settled transients of the core per corner.")
    parser.add_argument("--models", default=MODEL, help="comma-separated, from " + ", ".join(device_bench.MODELS))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args(argv)
    start = time.perf_counter()
    try:
        rows = table(models=tuple(args.models.split(",")), jobs=args.jobs, workdir=args.workdir, strict=False)
    except (TransientError, core.CoreError, OSError) as error:
        print(f"FAIL core transient: {error}", file=sys.stderr)
        return 1
    print(",".join(COLUMNS))
    failed = []
    for name, feed_name, model, result in rows:
        if isinstance(result, Exception):
            failed.append(f"{name} {feed_name} {model}: {result}")
            continue
        cells = row(result)
        print(",".join(cells[column] for column in COLUMNS))
    print(f"{len(rows)} runs on {args.jobs} workers in {time.perf_counter() - start:.0f} s")
    if failed:
        print("FAIL core transient: " + "; ".join(failed), file=sys.stderr)
        return 1
    print("PASS core transient: every run oscillates and settles")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Source feed of the Colpitts core: DC stack and feed noise per corner."""

import math
from dataclasses import dataclass
from pathlib import Path

from livtank import checks, kit
from livtank.study import design

ROOT = Path(__file__).resolve().parents[2]
DC_BENCH = ROOT / "benches" / "study" / "feed_dc.sp"
NOISE_BENCH = ROOT / "benches" / "study" / "feed_noise.sp"
RUNS = ROOT / "build" / "study" / "feed"

BOLTZMANN = 1.380649e-23

# le_tail: Le from the source to a current source with a cmim on its drain, centre tap from a
# replica that holds that drain at vtail. tail: the current source at the source. le_ground:
# Le to ground under a fixed centre tap, kept for comparison only.
FEEDS = ("le_tail", "tail", "le_ground")
SUFFIX = {"le_tail": "a", "tail": "b", "le_ground": "c"}

IDS = design.CURRENT
VTAIL = 0.2
F_RF = 24e9
F_LOW = 1e6
C2 = 100e-15
G_CORE = 14e-3
TAP_DROPOUT = 0.15

# the source carries C1 / (C1 + C2) of the gate swing; C1 = C2
SOURCE_SHARE = 0.5

# secant on the held drain voltage until the centre tap meets the tap supply
TAP_TOLERANCE = 1e-3
TAP_STEPS = 8


class FeedError(ValueError):
    """An input the feed study cannot take, or a search that did not settle."""


def positive(name, value):
    return checks.number(name, value, FeedError, positive=True)


@dataclass(frozen=True)
class Device:
    """An sg13_lv_nmos size: total width and length in metres, finger count."""

    w: float
    l: float
    ng: int

    def __post_init__(self):
        positive("w", self.w)
        positive("l", self.l)
        if isinstance(self.ng, bool) or not isinstance(self.ng, int) or self.ng < 1:
            raise FeedError(f"ng = {self.ng!r} must be a whole number of fingers")
        if self.w / self.ng < 0.15e-6:
            raise FeedError(f"finger width {self.w / self.ng:.3g} m is below the model's wmin of 0.15 um")

    @property
    def gate_area(self):
        """W x L in square metres."""
        return self.w * self.l


@dataclass(frozen=True)
class Inductor:
    """Le as an ideal inductor (henry) with a series resistance for its Q at f, and r_dc at DC.

    A 2 nH spiral on TopMetal2 is about 2 mm of 6 um strip, near 2 ohm at
    11 mohm per square (SG13G2 Process Specification, 2.13); the 30 ohm that
    sets its Q at 24 GHz is skin and substrate loss and stays out of the DC
    stack.
    """

    l: float = 2e-9
    q: float = 10.0
    f: float = F_RF
    r_dc: float = 2.0

    def __post_init__(self):
        positive("Le", self.l)
        positive("Le's Q", self.q)
        positive("Le's frequency", self.f)
        positive("Le's DC resistance", self.r_dc)

    @property
    def r(self):
        return 2 * math.pi * self.f * self.l / self.q


@dataclass(frozen=True)
class Capacitor:
    """The cmim on the current source's drain, width and length in metres."""

    w: float = 45e-6
    l: float = 45e-6

    def __post_init__(self):
        positive("cmim w", self.w)
        positive("cmim l", self.l)

    @property
    def area(self):
        return self.w * self.l


CORE = Device(design.CORE.width * 1e-6, design.CORE.length * 1e-6, design.CORE.fingers)
SOURCE = Device(400e-6, 0.5e-6, 80)
SOURCE_ALTERNATIVE = Device(200e-6, 0.5e-6, 40)
LE = Inductor(l=design.LE, r_dc=design.LE_DC_OHM)
CMIM = Capacitor()


@dataclass(frozen=True)
class Stack:
    """DC stack of one feed at one corner. Volts, amperes, siemens.

    ``vth`` is the model's threshold of the core device at its DC bias, and
    ``source_vdsat`` the model's saturation voltage of the current source.
    ``source_vds5`` is measured: the drain voltage where the current, gate
    fixed, falls 5 % below the saturation line through 0.4 vdd and 0.5 vdd.

    The swing limits are gate peak amplitudes. ``swing_saturation`` is where
    the core's gate-drain voltage reaches its threshold with the drain at vdd.
    ``swing_trough`` (``tail`` only) is where the source, carrying
    ``SOURCE_SHARE`` of the gate swing, takes the current source down to its
    5 % point. ``tap_margin`` is what the centre tap leaves under the tap
    supply's dropout and must not be negative. The current-source fields,
    ``source`` (its size) among them, are None for ``le_ground``.
    """

    corner: str
    feed: str
    rfmode: int
    vdd: float
    ids: float
    vct: float
    vs: float
    vgs: float
    vth: float
    gm: float
    gmb: float
    gds: float
    core_current: float
    le_drop: float
    tap_margin: float
    swing_saturation: float
    source_vg: float | None = None
    source_vds: float | None = None
    source_vdsat: float | None = None
    source_vds5: float | None = None
    swing_trough: float | None = None
    source: Device | None = None

    @property
    def headroom(self):
        """Current source's drain voltage above its 5 % point, or None."""
        if self.source_vds is None:
            return None
        return self.source_vds - self.source_vds5

    @property
    def swing(self):
        """The least of the swing limits."""
        limits = [self.swing_saturation]
        if self.swing_trough is not None:
            limits.append(self.swing_trough)
        return min(limits)

    @property
    def saturated(self):
        return self.headroom is None or self.headroom >= 0

    @property
    def fits(self):
        """Centre tap under the tap supply and the current source saturated."""
        return self.tap_margin >= 0 and self.saturated


@dataclass(frozen=True)
class Noise:
    """Current-source noise of one feed at one corner.

    Densities in A/sqrt(Hz) with the drain held, ``*_rf`` at f (24 GHz unless
    asked otherwise) and ``*_low`` at f_low (1 MHz). ``transfer_*`` is the share
    of that current delivered into the core's source (1 for ``tail``), and
    ``conductance_*`` the equivalent 4kT G at the source, in siemens, at the
    corner's temperature. ``thermal`` and ``flicker_1hz`` are the model's own
    operating-point densities (A^2/Hz, flicker at 1 Hz).
    """

    corner: str
    feed: str
    rfmode: int
    temp: float
    f: float
    f_low: float
    density_rf: float
    density_low: float
    transfer_rf: float
    transfer_low: float
    gm: float
    gds: float
    rg: float
    cgg: float
    output_capacitance: float
    output_conductance: float
    thermal: float
    flicker_1hz: float

    @property
    def conductance_rf(self):
        return (self.density_rf * self.transfer_rf) ** 2 / four_kt(self.temp)

    @property
    def source_density_low(self):
        """The f_low density that reaches the core's source, A/sqrt(Hz)."""
        return self.density_low * self.transfer_low

    @property
    def gamma_rf(self):
        """Drain noise at f over 4kT gm."""
        return self.density_rf ** 2 / (four_kt(self.temp) * self.gm)


def four_kt(temp):
    return 4 * BOLTZMANN * (temp + 273.15)


def corner_named(corner):
    corners = kit.corners()
    name = corner.name if isinstance(corner, kit.Corner) else corner
    if name not in corners:
        raise FeedError(f"unknown corner {name!r}; known: {', '.join(corners)}")
    return corners[name]


def check_rfmode(rfmode):
    if rfmode not in (0, 1) or isinstance(rfmode, bool):
        raise FeedError(f"rfmode = {rfmode!r} must be 0 or 1")
    return rfmode


def check_feed(feed):
    if feed not in FEEDS:
        raise FeedError(f"unknown feed {feed!r}; known: {', '.join(FEEDS)}")
    return feed


def run_folder(workdir, *parts):
    return Path(workdir) if workdir is not None else RUNS.joinpath(*parts)


# DC stack

def checked(corner, ids, vtail, rfmode, dropout, source_share):
    """The corner and the held drain voltage by feed, or FeedError."""
    corner = corner_named(corner)
    positive("ids", ids)
    positive("dropout", dropout)
    positive("source share", source_share)
    if not source_share < 1:
        raise FeedError(f"source share {source_share} must be below 1")
    check_rfmode(rfmode)
    held = dict(vtail) if isinstance(vtail, dict) else {"le_tail": vtail, "tail": vtail}
    if set(held) != {"le_tail", "tail"}:
        raise FeedError(f"vtail needs le_tail and tail, got {sorted(held)}")
    for feed, value in held.items():
        positive(f"vtail of {feed}", value)
        if value >= corner.vdd:
            raise FeedError(f"vtail of {feed} = {value} V is not below vdd = {corner.vdd} V")
    return corner, held


def dc_names():
    names = []
    for suffix in "ab":
        names += [f"vg_tail_{suffix}", f"vds5_{suffix}", f"vdsat_{suffix}"]
    names.append("vds_tail_a")
    for suffix in "abc":
        names += [f"vct_{suffix}", f"vs_{suffix}", f"id_{suffix}", f"vth_{suffix}",
                  f"gm_{suffix}", f"gmb_{suffix}", f"gds_{suffix}"]
    return names


def stacks(corner, ids=IDS, vtail=VTAIL, core=CORE, source=SOURCE, inductor=LE, rfmode=0,
           dropout=TAP_DROPOUT, source_share=SOURCE_SHARE, workdir=None):
    """The three feeds' DC stacks at one corner from one run of feed_dc.sp.

    ``vtail`` is the current source's drain voltage that the replica holds: a
    number for both current-source feeds, or a dict by feed.
    """
    corner, held = checked(corner, ids, vtail, rfmode, dropout, source_share)
    for name, part, kind in (("core", core, Device), ("source", source, Device), ("inductor", inductor, Inductor)):
        if not isinstance(part, kind):
            raise FeedError(f"{name} must be a {kind.__name__}, got {type(part).__name__}")
    params = dict(ids=ids, vtail_a=held["le_tail"], vtail_b=held["tail"], r_le=inductor.r_dc,
                  w_core=core.w, l_core=core.l, ng_core=core.ng,
                  w_tail=source.w, l_tail=source.l, ng_tail=source.ng, rfmode=rfmode)
    folder = run_folder(workdir, corner.name, f"dc_rf{rfmode}")
    figures = kit.bench(DC_BENCH, corner, params, folder, dc_names())

    result = {}
    for feed in FEEDS:
        suffix = SUFFIX[feed]
        vct = figures[f"vct_{suffix}"]
        vs = figures[f"vs_{suffix}"]
        vth = figures[f"vth_{suffix}"]
        fields = dict(corner=corner.name, feed=feed, rfmode=rfmode, vdd=corner.vdd, ids=ids, vct=vct,
                      vs=vs, vgs=vct - vs, vth=vth, gm=figures[f"gm_{suffix}"],
                      gmb=figures[f"gmb_{suffix}"], gds=figures[f"gds_{suffix}"],
                      core_current=figures[f"id_{suffix}"], le_drop=0.0 if feed == "tail" else ids * inductor.r_dc,
                      tap_margin=corner.vdd - dropout - vct, swing_saturation=corner.vdd + vth - vct)
        if feed != "le_ground":
            vds = figures["vds_tail_a"] if feed == "le_tail" else vs
            vds5 = figures[f"vds5_{suffix}"]
            fields.update(source_vg=figures[f"vg_tail_{suffix}"], source_vds=vds,
                          source_vdsat=figures[f"vdsat_{suffix}"], source_vds5=vds5, source=source)
            if feed == "tail":
                fields["swing_trough"] = (vds - vds5) / source_share
        result[feed] = Stack(**fields)

    # the bench must have met its own targets
    for feed in ("le_tail", "tail"):
        if abs(result[feed].source_vds - held[feed]) > 2e-3:
            raise FeedError(f"{corner.name} {feed}: drain at {result[feed].source_vds:.4f} V, "
                            f"not at the held {held[feed]} V")
    for stack in result.values():
        if abs(stack.core_current - ids) > 0.01 * ids:
            raise FeedError(f"{corner.name} {stack.feed}: core current {stack.core_current:.4g} A, not {ids} A")
    return result


def stack(corner, feed, **options):
    """One feed's DC stack; options as for ``stacks``."""
    check_feed(feed)
    return stacks(corner, **options)[feed]


def tap_limited(corner, ids=IDS, core=CORE, source=SOURCE, inductor=LE, rfmode=0, dropout=TAP_DROPOUT,
                source_share=SOURCE_SHARE, workdir=None):
    """Both current-source feeds with the centre tap at vdd minus the dropout.

    The held drain voltage is moved by a secant step per run until the centre
    tap is within TAP_TOLERANCE of the tap supply's limit. This is the most
    the current source can get at the corner.
    """
    corner = corner_named(corner)
    limit = corner.vdd - dropout
    options = dict(ids=ids, core=core, source=source, inductor=inductor, rfmode=rfmode, dropout=dropout,
                   source_share=source_share)
    folder = run_folder(workdir, corner.name, f"tap_rf{rfmode}")
    held = {"le_tail": VTAIL, "tail": VTAIL}
    previous = None
    for step in range(TAP_STEPS):
        result = stacks(corner, vtail=held, workdir=folder / f"step{step}", **options)
        errors = {feed: result[feed].vct - limit for feed in held}
        if all(abs(error) < TAP_TOLERANCE for error in errors.values()):
            return {feed: result[feed] for feed in held}
        moved = {}
        for feed, value in held.items():
            slope = 1.0
            if previous is not None and previous[0][feed] != value:
                slope = (errors[feed] - previous[1][feed]) / (value - previous[0][feed])
            if not slope > 0.5:
                slope = 1.0
            moved[feed] = value - errors[feed] / slope
            if not 1e-3 <= moved[feed] < corner.vdd:
                raise FeedError(f"{corner.name} {feed}: the tap limit {limit:.3f} V leaves the current "
                                f"source {moved[feed]:.3f} V, outside the bench's range")
        previous = (held, errors)
        held = moved
    raise FeedError(f"{corner.name}: the centre tap did not settle at {limit:.3f} V in {TAP_STEPS} runs")


# noise

def noise_names():
    return ["id_tail", "gm_tail", "gds_tail", "rg_tail", "cgg_tail", "sid_tail", "sfl_tail", "vds_path",
            "in_rf", "in_low", "h_rf", "h_rf_phase", "c_out", "g_out", "h_low"]


def noise(stack, inductor=LE, capacitor=CMIM, c2=C2, g_core=G_CORE, rfmode=None,
          f=F_RF, f_low=F_LOW, workdir=None):
    """The current source's drain noise at the stack's bias, and the share at the core's source.

    The current source is the stack's own size, and ``rfmode`` defaults to
    the stack's. The Le path is a small-signal model:
    the current source's drain with the cmim to ground, Le with its series
    resistance, then C2 in parallel with g_core at the source.
    """
    if not isinstance(stack, Stack):
        raise FeedError(f"a Stack is needed, got {type(stack).__name__}")
    if stack.feed == "le_ground":
        raise FeedError("le_ground has no current source, so no feed noise")
    corner = corner_named(stack.corner)
    rfmode = check_rfmode(stack.rfmode if rfmode is None else rfmode)
    positive("C2", c2)
    positive("g_core", g_core)
    positive("f", f)
    positive("f_low", f_low)
    params = dict(ids=stack.ids, vtail=stack.source_vds, vg_tail=stack.source_vg, r_le=inductor.r,
                  le=inductor.l, w_cap=capacitor.w, l_cap=capacitor.l, c2=c2, g_core=g_core,
                  f=f, f_low=f_low, w_tail=stack.source.w, l_tail=stack.source.l, ng_tail=stack.source.ng,
                  rfmode=rfmode)
    folder = run_folder(workdir, corner.name, f"noise_{stack.feed}_rf{rfmode}")
    figures = kit.bench(NOISE_BENCH, corner, params, folder, noise_names())
    if abs(figures["id_tail"] - stack.ids) > 0.01 * stack.ids:
        raise FeedError(f"{corner.name}: the current source carries {figures['id_tail']:.4g} A "
                        f"at its stack bias, not {stack.ids} A")
    if abs(figures["vds_path"] - stack.source_vds) > 2e-3:
        raise FeedError(f"{corner.name}: the Le path holds the drain at {figures['vds_path']:.4f} V, "
                        f"not at {stack.source_vds:.4f} V")
    through_le = stack.feed == "le_tail"
    return Noise(corner=corner.name, feed=stack.feed, rfmode=rfmode, temp=corner.temp, f=f, f_low=f_low,
                 density_rf=figures["in_rf"], density_low=figures["in_low"],
                 transfer_rf=figures["h_rf"] if through_le else 1.0,
                 transfer_low=figures["h_low"] if through_le else 1.0,
                 gm=figures["gm_tail"], gds=figures["gds_tail"], rg=figures["rg_tail"],
                 cgg=figures["cgg_tail"], output_capacitance=figures["c_out"],
                 output_conductance=figures["g_out"], thermal=figures["sid_tail"],
                 flicker_1hz=figures["sfl_tail"])


CAP_SPREAD = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}


def transfer_by_hand(figures, inductor=LE, capacitor=CMIM, c2=C2, g_core=G_CORE, carea=1.5e-15,
                     cperimeter=40e-18):
    """|current into the source / current injected| from the lumped network, at the run's f.

    The cmim takes the kit's area density (per square micrometre, scaled for
    the corner's cap spread) and edge density, and the current source's own
    admittance comes from the noise run's Y at its drain.
    """
    if not isinstance(figures, Noise):
        raise FeedError(f"a Noise is needed, got {type(figures).__name__}")
    omega = 2 * math.pi * figures.f
    spread = CAP_SPREAD[corner_named(figures.corner).cap]
    cmim = spread * carea * capacitor.area * 1e12 + cperimeter * 2 * (capacitor.w + capacitor.l) * 1e6
    z_cap = 55e-3 + 1 / (1j * omega * cmim)
    y_source = figures.output_conductance + 1j * omega * figures.output_capacitance
    z_shunt = 1 / (1 / z_cap + y_source)
    z_path = inductor.r + 1j * omega * inductor.l + 1 / (g_core + 1j * omega * c2)
    return abs(z_shunt / (z_shunt + z_path))


def gate_resistance_noise(figures):
    """4kT Rg gm^2 in A^2/Hz, the low-frequency drain noise of the gate resistance."""
    return four_kt(figures.temp) * figures.rg * figures.gm ** 2


# tabulation

@dataclass(frozen=True)
class Row:
    """One corner and one feed for the study's tables.

    ``stack`` holds the current source's drain at VTAIL and ``tap`` puts the
    centre tap at the tap supply's limit (None for le_ground). The noise runs
    use ``stack`` where its centre tap fits under the tap supply and ``tap``
    where it does not, in both model modes.
    """

    stack: Stack
    tap: Stack | None
    noise: Noise | None
    noise_rf: Noise | None

    @property
    def noise_bias(self):
        if self.noise is None:
            return None
        return "vtail" if self.stack.tap_margin >= 0 else "tap"


def table(corners=None, source=SOURCE, workdir=None):
    """Rows over every corner of ``kit.corners()`` (or the named ones) and every feed."""
    names = list(kit.corners()) if corners is None else [corner_named(name).name for name in corners]
    rows = []
    for name in names:
        folder = run_folder(workdir, name, "table") if workdir is None else Path(workdir) / name
        fixed = stacks(name, source=source, workdir=folder / "dc")
        limited = tap_limited(name, source=source, workdir=folder / "tap")
        for feed in FEEDS:
            result = fixed[feed]
            figures = {0: None, 1: None}
            if feed != "le_ground":
                biased = result if result.tap_margin >= 0 else limited[feed]
                for rfmode in figures:
                    figures[rfmode] = noise(biased, rfmode=rfmode,
                                            workdir=folder / f"noise_{feed}_rf{rfmode}")
            rows.append(Row(result, limited.get(feed), figures[0], figures[1]))
    return rows

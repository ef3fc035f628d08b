"""Corners of the specification and its crossings, and ngspice runs on the kit's models."""

import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from livtank.measure import MeasureError, parse_figures

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "vco.limits.toml"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
HANG_GUARD_S = 600

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SPREADS = ("typ", "wcs", "bcs")

# ngspice prints these and still exits 0
FAILURES = re.compile(r"error|singular matrix|timestep too small|aborted|no convergence|"
                      r"can't find|cannot find|unknown (subckt|model|parameter)|line, ignored",
                      re.IGNORECASE)


class KitError(RuntimeError):
    """A corner, a kit file or an ngspice run that cannot serve a bench."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    metal_res: float = 1.0

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise KitError(f"corner {self.name}: process {self.process!r} is not one of {PROCESSES}")
        for field in ("res", "cap"):
            if getattr(self, field) not in SPREADS:
                raise KitError(f"corner {self.name}: {field} {getattr(self, field)!r} is not one of {SPREADS}")
        for field in ("vdd", "temp", "metal_res"):
            value = getattr(self, field)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
                raise KitError(f"corner {self.name}: {field} {value!r} is not a number")
        if not 0.5 <= self.vdd <= 1.6:
            raise KitError(f"corner {self.name}: vdd {self.vdd} V is outside the lv devices' range")
        if not -55 <= self.temp <= 150:
            raise KitError(f"corner {self.name}: temperature {self.temp} C is outside -55 to 150")
        if not 0.5 <= self.metal_res <= 1.5:
            raise KitError(f"corner {self.name}: metal_res {self.metal_res} is outside 0.5 to 1.5")


def spec_corners(path=LIMITS):
    """The three corners of the locked specification, by name."""
    path = Path(path)
    try:
        document = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise KitError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: {error}") from None
    entries = document.get("corner")
    if not entries:
        raise KitError(f"{path}: no [[corner]] entries")
    corners = {}
    for entry in entries:
        try:
            params = entry.get("params", {})
            corner = Corner(entry["name"], entry["process"], entry["vdd"], entry["temp"],
                            entry.get("res", "typ"), entry.get("cap", "typ"),
                            params.get("metal_res", 1.0))
        except KeyError as error:
            raise KitError(f"{path}: a corner lacks {error}") from None
        corners[corner.name] = corner
    return corners


def crossings(spec):
    """Where a part binds between the specification's corners.

    The slow, cold and the fast, hot points sit at the low supply. The two
    capacitor crossings keep their MOS corner's supply and temperature and
    swap only the capacitor spread.
    """
    slow, fast = spec["ss_hot"], spec["ff_cold"]
    return {
        "ss_cold_108": Corner("ss_cold_108", "ss", slow.vdd, fast.temp, slow.res, slow.cap, slow.metal_res),
        "ff_hot_108": Corner("ff_hot_108", "ff", slow.vdd, slow.temp, fast.res, fast.cap, fast.metal_res),
        "ff_capwcs": Corner("ff_capwcs", "ff", fast.vdd, fast.temp, fast.res, slow.cap, fast.metal_res),
        "ss_capbcs": Corner("ss_capbcs", "ss", slow.vdd, slow.temp, slow.res, fast.cap, slow.metal_res),
    }


def corners(path=LIMITS):
    """The specification's corners followed by the crossings."""
    spec = spec_corners(path)
    missing = {"tt", "ss_hot", "ff_cold"} - set(spec)
    if missing:
        raise KitError(f"{path}: corners {sorted(missing)} are missing")
    return {**spec, **crossings(spec)}


def model_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (path / "models" / "cornerMOSlv.lib").is_file():
        raise KitError(f"{path}: the kit's ngspice models are not there")
    return path


def header(corner):
    """Model libraries, temperature and the corner's parameters for a deck."""
    models = model_dir() / "models"
    return "\n".join([
        f"* corner {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C, "
        f"res {corner.res}, cap {corner.cap}",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd} metal_res={corner.metal_res}",
        "",
    ])


def spiceinit():
    lines = [f"osdi '{model_dir() / 'osdi' / name}'" for name in OSDI]
    return "\n".join(["set num_threads=1", *lines, ""])


def run(deck, workdir, name, ngspice="ngspice"):
    """ngspice in batch mode on one deck; its output, or KitError on any failure."""
    program = shutil.which(ngspice)
    if program is None:
        raise KitError(f"{ngspice} is not installed")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit())
    (workdir / f"{name}.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([program, "-b", f"{name}.sp"], cwd=workdir, capture_output=True,
                                text=True, timeout=HANG_GUARD_S, check=False, env=env)
    except subprocess.TimeoutExpired:
        raise KitError(f"{name}: ngspice did not finish within {HANG_GUARD_S} s") from None
    output = result.stdout + result.stderr
    (workdir / f"{name}.out").write_text(output)
    failures = [line.strip() for line in output.splitlines() if FAILURES.search(line)]
    if result.returncode != 0 or failures:
        detail = "; ".join(failures[:3]) or f"exit {result.returncode}"
        raise KitError(f"{name}: ngspice failed: {detail}")
    return result.stdout


def figures(deck, workdir, name, names):
    """Run a deck and read the named 'name = value' figures from it."""
    output = run(deck, workdir, name)
    try:
        return parse_figures(output, names)
    except MeasureError as error:
        raise KitError(f"{name}: {error}") from None


def bench(deck, corner, params, workdir, names):
    """A committed bench deck at one corner: its figures, by name.

    The deck includes corner.inc (models, temperature, vdd and metal_res) and
    params.inc (one .param line per entry of params), which are written into
    workdir beside a copy of the deck.
    """
    deck = Path(deck)
    if not deck.is_file():
        raise KitError(f"{deck}: no such bench")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "corner.inc").write_text(header(corner))
    lines = []
    for key, value in params.items():
        if not re.fullmatch(r"[a-z_][a-z0-9_]*", key):
            raise KitError(f"{deck.name}: parameter name {key!r} is not a plain lower-case name")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
            raise KitError(f"{deck.name}: parameter {key} = {value!r} is not a number")
        lines.append(f".param {key}={value!r}")
    (workdir / "params.inc").write_text("\n".join(lines) + "\n")
    return figures(deck.read_text(), workdir, deck.stem, names)

"""The drain network (Ld with the cross capacitor CM) and what it does to the core's negative conductance."""

import math
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import numpy as np

from livtank import coil, coil_em, core, kit
from livtank.layout import tech
from livtank.layout.coils import spiral

# centre-tapped spirals between the two drains, tap at vdd: (turns, width, spacing, inner) in um
SPIRALS = {
    "ld1t60": (1, 6, 2.1, 60),
    "ld1t100": (1, 6, 2.1, 100),
    "ld2t70": (2, 5, 2.1, 70),
    "ld2t80": (2, 5, 2.1, 80),
    "ld2t100": (2, 6, 2.1, 100),
}
CM_VALUES = (0.0, 5e-15, 10e-15, 20e-15)

# the driver's input per side, a cascode input device of about 10 um
DRIVER_C = 10e-15

GRID = tuple(np.arange(16e9, 44.5e9, 1e9))

# spirals with a field-solver report (make drain-em), and the report
SOLVER_SPIRALS = ("ld2t70", "ld2t100", "ld1t100")
SOLVER_REPORT = Path(__file__).resolve().parents[2] / "doc" / "coil_em" / "drain_spirals.toml"


class DrainError(ValueError):
    """A spiral or drain network that the study cannot use."""


@dataclass(frozen=True)
class SpiralTable:
    """A drawn spiral's differential impedance over the grid at one corner, from its lumped model."""

    name: str
    corner: str
    f: tuple
    z: tuple

    def z_at(self, f):
        f = np.asarray(f, dtype=float)
        z = np.asarray(self.z)
        return np.interp(f, self.f, z.real) + 1j * np.interp(f, self.f, z.imag)

    def inductance(self, f):
        return float(self.z_at(f).imag / (2 * math.pi * f))

    def quality(self, f):
        z = self.z_at(f)
        return float(z.imag / z.real)

    def per_side(self):
        """Half the spiral from a drain to the tap, as a branch to AC ground."""
        return core.Tabulated(self.f, tuple(2 / np.asarray(self.z)))


def draw(name):
    if name not in SPIRALS:
        raise DrainError(f"unknown spiral {name!r}")
    turns, width, spacing, inner = SPIRALS[name]
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell, _ = spiral(layout, name, turns, width, spacing, inner)
    return layout, cell


def spiral_table(name, corner, workdir, grid=GRID):
    """Z between the spiral's ends at each grid frequency, R taken with the skin depth there.

    One copy of the model per frequency, each written for its own frequency,
    all in one AC run; copy i is read at frequency i only.
    """
    grid = tuple(float(f) for f in grid)
    if len(grid) < 2 or any(b <= a for a, b in zip(grid, grid[1:])):
        raise DrainError("the grid must hold two or more rising frequencies")
    steps = np.diff(grid)
    if not np.allclose(steps, steps[0], rtol=1e-9):
        raise DrainError("the grid must be evenly spaced")
    layout, cell = draw(name)
    model = coil.build_model(coil.read_drawing(layout, cell))
    subckt = coil.MODEL_PREFIX + cell.name
    lines = [f"* {name}: impedance between its ends", kit.header(corner)]
    for index, f in enumerate(grid):
        text = coil.spice_model(model, frequency=f).replace(subckt, f"{subckt}_{index}")
        lines.append(text)
        lines.append(f"x{index} a{index} b{index} 0 {subckt}_{index}")
        lines.append(f"i{index} b{index} a{index} dc 0 ac 1")
        lines.append(f"rb{index} b{index} 0 1e9")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
              f"ac lin {len(grid)} {grid[0]!r} {grid[-1]!r}"]
    names = []
    for index in range(len(grid)):
        lines.append(f"let z{index} = v(a{index}) - v(b{index})")
        names.append(f"z{index}")
    lines += [f"wrdata z.txt {' '.join(names)}", ".endc", ".end", ""]
    workdir = Path(workdir) / f"{name}_{corner.name}"
    output = workdir / "z.txt"
    if output.exists():
        output.unlink()
    kit.run("\n".join(lines), workdir, "spiral")
    if not output.exists():
        raise DrainError(f"{name}: ngspice wrote no impedance table")
    rows = [line.split() for line in output.read_text().splitlines()[1:] if line.strip()]
    if len(rows) != len(grid):
        raise DrainError(f"{name}: {len(rows)} rows for {len(grid)} frequencies")
    z = []
    for index, (f, row) in enumerate(zip(grid, rows)):
        values = [float(value) for value in row]
        if len(values) != 1 + 2 * len(grid) or not math.isclose(values[0], f, rel_tol=1e-6):
            raise DrainError(f"{name}: unexpected line {' '.join(row)}")
        z.append(complex(values[1 + 2 * index], values[2 + 2 * index]))
    return SpiralTable(name, corner.name, grid, tuple(z))


def solver_table(name, report=SOLVER_REPORT):
    """The spiral's Z between its ends from the field-solver report, refused if the drawing moved."""
    found = [c for c in coil_em.read_report(report).candidates if c.name == name]
    if not found:
        raise DrainError(f"{report}: no run of {name}")
    candidate = found[0]
    layout, _ = draw(name)
    with tempfile.TemporaryDirectory() as folder:
        gds = Path(folder) / f"{name}.gds"
        layout.write(str(gds))
        digest = coil_em.geometry_digest(gds, name)
    if digest != candidate.digest:
        raise DrainError(f"{report}: {name} was run on another drawing; run make drain-em again")
    f = tuple(point.frequency_hz for point in candidate.points)
    z = tuple(complex(point.r_ohm["l"], 2 * math.pi * point.frequency_hz * point.l_h["l"])
              for point in candidate.points)
    return SpiralTable(name, "solver", f, z)


def network(table, cm, driver_c=DRIVER_C):
    """One drain's branch to AC ground: half the spiral, twice CM, and the driver's input."""
    cm = core._number("cm", cm, low=0)
    capacitance = 2 * cm + core._number("driver_c", driver_c, low=0)
    branches = [table.per_side()]
    if capacitance > 0:
        branches.append(core.Capacitor(capacitance))
    return core.Parallel(tuple(branches))


@dataclass(frozen=True)
class Boost:
    """Negative conductance of one half core over the band and the upper mode's region, in S,
    and the largest drain swing per volt on the gate over the band."""

    band_min: float
    band_at: tuple
    upper_max: float
    upper_f: float
    drain_gain: float

    @property
    def selective(self):
        """Less negative conductance anywhere in 30 to 40 GHz than the least in the band."""
        return self.upper_max < self.band_min


def boost(half_core, band, upper, points=41):
    """-G over the band and over the upper region, and the largest |vd/vg| in the band."""
    band_f = np.linspace(*band, points)
    upper_f = np.linspace(*upper, points)
    band_g = -np.asarray(half_core.admittance(band_f)).real
    upper_g = -np.asarray(half_core.admittance(upper_f)).real
    centre = (band[0] + band[1]) / 2
    at = tuple(float(-half_core.admittance(f).real) for f in (band[0], centre, band[1]))
    peak = int(np.argmax(upper_g))
    gain = np.abs(np.asarray(half_core.drain_gain(band_f)))
    return Boost(float(band_g.min()), at, float(upper_g[peak]), float(upper_f[peak]),
                 float(gain.max()))


def worst(records, key):
    """The record with the least key; the first of equal ones."""
    records = list(records)
    if not records:
        raise DrainError("no records to judge")
    return min(records, key=key)

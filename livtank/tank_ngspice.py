"""The tank's input impedance from an ngspice AC run of three K-coupled coils."""

import argparse
import csv
import math
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from livtank import tank
from livtank.measure import MeasureError, parse_figures

TOLERANCE = 0.02
TIE_OHM = 1e9
HANG_GUARD_S = 300

COLUMNS = ["name", "f_ghz", "lp_ph", "ls1_ph", "ls2_ph", "rp_ohm", "rs1_ohm", "rs2_ohm",
           "cs1_ff", "cs2_ff", "k12", "k13", "k23"]


class CheckError(RuntimeError):
    """The ngspice check could not run or did not agree."""


@dataclass(frozen=True)
class Point:
    name: str
    tank: tank.Tank
    coupling: tank.Coupling
    f: float

    def __post_init__(self):
        if not isinstance(self.tank, tank.Tank) or not isinstance(self.coupling, tank.Coupling):
            raise tank.TankError(f"point {self.name}: a Tank and a Coupling are needed")
        if not (isinstance(self.f, (int, float)) and 0 < self.f < float("inf")):
            raise tank.TankError(f"point {self.name}: frequency {self.f!r} must be positive and finite")


@dataclass(frozen=True)
class Row:
    point: Point
    exact: complex
    simplified: complex
    ngspice: complex

    def q(self, which):
        return tank.quality(getattr(self, which))

    def l(self, which):
        return tank.inductance(getattr(self, which), self.point.f)

    def error(self, which, figure):
        """Relative error of Q or L against ngspice."""
        value = getattr(self, figure)(which)
        reference = getattr(self, figure)("ngspice")
        if reference == 0:
            return math.inf
        return abs(value - reference) / abs(reference)


def read_points(path):
    """Points from a CSV file with the COLUMNS header; '#' starts a comment line.

    Every message names the line of the file. A byte-order mark before the header is dropped.
    """
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: {'not a file' if path.exists() else 'no such file'}")
    try:
        text = path.read_text(encoding="utf-8-sig")
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: {error}") from None
    # read_text gives LF newlines, and splitlines would also break at form feeds
    lines = [(number, line) for number, line in enumerate(text.split("\n"), start=1)
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise CheckError(f"{path}: no header")
    try:
        records = [(number, next(csv.reader([line]))) for number, line in lines]
    except csv.Error as error:
        raise CheckError(f"{path}: {error}") from None
    (number, header), records = records[0], records[1:]
    if header != COLUMNS:
        raise CheckError(f"{path}: line {number}: header {lines[0][1]!r} read, "
                         f"{','.join(COLUMNS)!r} expected")
    points = []
    first_line = {}
    for number, fields in records:
        if len(fields) != len(COLUMNS):
            raise CheckError(f"{path}: line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        record = dict(zip(COLUMNS, fields))
        empty = [key for key, value in record.items() if not value.strip()]
        if empty:
            raise CheckError(f"{path}: line {number}: no value for {', '.join(empty)}")
        if record["name"] in first_line:
            raise CheckError(f"{path}: line {number}: point {record['name']} repeats "
                             f"line {first_line[record['name']]}")
        first_line[record["name"]] = number
        values = {}
        for key in COLUMNS[1:]:
            try:
                values[key] = float(record[key])
            except ValueError:
                raise CheckError(f"{path}: line {number}: {key} {record[key]!r} is not a number") from None
        try:
            points.append(Point(
                name=record["name"],
                tank=tank.Tank(values["lp_ph"] * 1e-12, values["ls1_ph"] * 1e-12,
                               values["ls2_ph"] * 1e-12, values["rp_ohm"], values["rs1_ohm"],
                               values["rs2_ohm"], values["cs1_ff"] * 1e-15, values["cs2_ff"] * 1e-15),
                coupling=tank.Coupling(values["k12"], values["k13"], values["k23"]),
                f=values["f_ghz"] * 1e9,
            ))
        except tank.TankError as error:
            raise CheckError(f"{path}: line {number}: {error}") from None
    if not points:
        raise CheckError(f"{path}: no points")
    return points


def deck(points):
    """One copy of the tank per point, an AC run per frequency, Zin printed as z<i>_re and z<i>_im."""
    lines = ["* triple-coupled tank, input impedance at the primary"]
    for index, point in enumerate(points):
        t, c = point.tank, point.coupling
        lines.append(f"* {index}: {point.name}")
        lines.append(f"i{index} 0 p{index} dc 0 ac 1")
        if t.rp == 0:
            lines.append(f"lp{index} p{index} 0 {t.lp!r}")
        else:
            lines.append(f"lp{index} p{index} mp{index} {t.lp!r}")
            lines.append(f"rp{index} mp{index} 0 {t.rp!r}")
        for side, inductance, resistance, capacitance in (("a", t.ls1, t.rs1, t.cs1),
                                                           ("b", t.ls2, t.rs2, t.cs2)):
            top, coil_end = f"{side}{index}", f"m{side}{index}"
            lines.append(f"l{side}{index} {top} {coil_end} {inductance!r}")
            if resistance == 0:
                cap_end = coil_end
            else:
                cap_end = f"c{side}{index}"
                lines.append(f"r{side}{index} {coil_end} {cap_end} {resistance!r}")
            lines.append(f"c{side}{index} {cap_end} {top} {capacitance!r}")
            # the loop is closed by a capacitor, so one node is tied down for the operating point
            lines.append(f"rt{side}{index} {top} 0 {TIE_OHM!r}")
        for name, first, second, k in (("k12", "lp", "la", c.k12), ("k13", "lp", "lb", c.k13),
                                       ("k23", "la", "lb", c.k23)):
            if k != 0:
                lines.append(f"{name}_{index} {first}{index} {second}{index} {k!r}")

    lines += [".control", "set noaskquit", "set numdgt=12"]
    for f in sorted({point.f for point in points}):
        lines.append(f"ac lin 1 {f!r} {f!r}")
        for index, point in enumerate(points):
            if point.f == f:
                lines.append(f"let z{index}_re = real(v(p{index}))")
                lines.append(f"let z{index}_im = imag(v(p{index}))")
                lines.append(f"print z{index}_re")
                lines.append(f"print z{index}_im")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(points, workdir, ngspice="ngspice"):
    """Zin of every point from ngspice; any failure raises."""
    program = shutil.which(ngspice)
    if program is None:
        raise CheckError(f"{ngspice} is not installed")
    workdir = Path(workdir)
    try:
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / "tank.sp").write_text(deck(points))
    except OSError as error:
        raise CheckError(f"cannot write in {workdir}: {error.strerror or error}") from None
    try:
        result = subprocess.run([program, "-b", "tank.sp"], cwd=workdir, capture_output=True,
                                text=True, timeout=HANG_GUARD_S, check=False)
    except subprocess.TimeoutExpired:
        raise CheckError(f"ngspice did not finish within {HANG_GUARD_S} s") from None
    output = result.stdout + result.stderr
    (workdir / "tank.out").write_text(output)
    errors = [line for line in output.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit {result.returncode}"
        raise CheckError(f"ngspice failed: {detail}")
    names = [f"z{index}_{part}" for index in range(len(points)) for part in ("re", "im")]
    try:
        figures = parse_figures(result.stdout, names)
    except MeasureError as error:
        raise CheckError(f"ngspice output: {error}") from None
    return [complex(figures[f"z{index}_re"], figures[f"z{index}_im"]) for index in range(len(points))]


def rows(points, impedances):
    """Exact and simplified forms beside ngspice, every point evaluated passive or not."""
    if len(impedances) != len(points):
        raise CheckError(f"{len(impedances)} ngspice results for {len(points)} points")
    return [Row(point,
                complex(tank.exact(point.tank, point.coupling, point.f, passive_only=False)),
                complex(tank.simplified(point.tank, point.coupling, point.f, passive_only=False)),
                impedance)
            for point, impedance in zip(points, impedances)]


def worst(table, which, figure):
    """The row with the largest error; the first of equal ones."""
    if not table:
        raise CheckError("no rows to judge")
    return max(table, key=lambda row: row.error(which, figure))


def disagreements(table, tolerance=TOLERANCE):
    """Every point where the exact form is off ngspice by more than the tolerance in Q or L."""
    if not table:
        raise CheckError("no rows to judge")
    found = []
    for row in table:
        for figure in ("q", "l"):
            error = row.error("exact", figure)
            if not error <= tolerance:
                found.append(f"{row.point.name}: {figure.upper()} off by {100 * error:.3g} %")
    return found


def report(table):
    lines = [f"{'point':24} {'passive':7} {'Q exact':>9} {'Q simpl':>9} {'Q ngspice':>9} "
             f"{'L exact':>9} {'L simpl':>9} {'L ngspice':>9}  (L in pH)"]
    for row in table:
        lines.append(f"{row.point.name:24} {'yes' if row.point.coupling.passive else 'no':7} "
                     f"{row.q('exact'):9.4f} {row.q('simplified'):9.4f} {row.q('ngspice'):9.4f} "
                     f"{row.l('exact') * 1e12:9.3f} {row.l('simplified') * 1e12:9.3f} "
                     f"{row.l('ngspice') * 1e12:9.3f}")
    for which in ("exact", "simplified"):
        for figure in ("q", "l"):
            row = worst(table, which, figure)
            lines.append(f"worst_{which}_{figure}_error_pct = {100 * row.error(which, figure):.4g}"
                         f"  ({row.point.name})")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare livtank.tank with ngspice at fixed points.")
    parser.add_argument("points", help="CSV of points")
    parser.add_argument("--workdir", help="run folder (default: a temporary one)")
    args = parser.parse_args(argv)
    try:
        points = read_points(args.points)
        if args.workdir:
            impedances = simulate(points, args.workdir)
        else:
            with tempfile.TemporaryDirectory() as workdir:
                impedances = simulate(points, workdir)
        table = rows(points, impedances)
    except (CheckError, tank.TankError, OSError) as error:
        print(f"FAIL tank agreement: {error}", file=sys.stderr)
        return 1
    print(report(table))
    failed = disagreements(table)
    if failed:
        print("FAIL tank agreement: " + "; ".join(failed), file=sys.stderr)
        return 1
    print(f"PASS tank agreement: {len(table)} points within {100 * TOLERANCE:g} % in Q and L")
    return 0


if __name__ == "__main__":
    sys.exit(main())

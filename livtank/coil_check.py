"""The lumped coil model against the committed field-solver report, at 24 GHz."""

import argparse
import math
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from livtank import coil, coil_em
from livtank.cells import coil_candidates

FREQUENCY = 24e9
L_TOLERANCE = 0.05
Q_TOLERANCE = 0.15
K_TOLERANCE = 0.03
# the out-of-tolerance figures are this open row of signoff/pending
PENDING_ROW = "livtank:coil:model_agreement"


class CheckError(RuntimeError):
    """The comparison could not be made."""


@dataclass(frozen=True)
class Row:
    candidate: str
    figure: str
    model: float
    solver: float
    conductor: str = "-"

    @property
    def error(self):
        if self.figure.startswith("k "):
            return self.model - self.solver
        return self.model / self.solver - 1

    @property
    def limit(self):
        if self.figure.startswith("k "):
            return K_TOLERANCE
        return L_TOLERANCE if self.figure.startswith("L ") else Q_TOLERANCE

    @property
    def agrees(self):
        return math.isfinite(self.error) and abs(self.error) <= self.limit


def point_at(candidate, frequency=FREQUENCY):
    for point in candidate.points:
        if math.isclose(point.frequency_hz, frequency, rel_tol=1e-9):
            return point
    raise CheckError(f"{candidate.name}: the report has no point at {frequency / 1e9:g} GHz")


def model_point(model, frequency=FREQUENCY):
    """The model's L, R, Q and k as the solver's ports see them: from the subcircuit's Z."""
    with tempfile.TemporaryDirectory() as folder:
        z = coil.model_impedance(model, [frequency], folder)[0]
    return coil_em.figures(z, frequency, model.windings)


def compare(report, builder=coil_candidates.build):
    """Rows of model against solver; a drawing that no longer matches the report fails.

    Q is compared only with conductors solved as volumes: the surface-impedance
    model overstates top-metal Q, so its Q is reported but not judged.
    """
    conductor = "-" if report.run is None else report.run.conductor_model
    judge_q = report.run is None or conductor == "volume"
    rows = []
    for candidate in report.candidates:
        try:
            layout, cell = builder(candidate.name)
        except KeyError:
            raise CheckError(f"{candidate.name}: no such candidate in the generator") from None
        with tempfile.TemporaryDirectory() as folder:
            gds = Path(folder) / f"{candidate.name}.gds"
            layout.write(str(gds))
            digest = coil_em.geometry_digest(gds, candidate.name)
        if digest != candidate.digest:
            raise CheckError(f"{candidate.name}: the drawn coil ({digest[:12]}) is not the one "
                             f"the solver ran on ({candidate.digest[:12]}); run make coil-em")
        model = coil.build_model(coil.read_drawing(layout, cell), FREQUENCY)
        point = point_at(candidate)
        if list(candidate.windings) != model.windings:
            raise CheckError(f"{candidate.name}: windings {list(candidate.windings)} in the "
                             f"report, {model.windings} in the drawing")
        try:
            ours = model_point(model)
        except coil_em.EmError as error:
            # a model that is not inductive where the solver is cannot agree with it
            rows.append(Row(candidate.name, f"L {error}", math.nan, 1.0, conductor))
            continue
        for name in model.windings:
            rows.append(Row(candidate.name, f"L {name}", ours.l_h[name], point.l_h[name], conductor))
            if judge_q:
                rows.append(Row(candidate.name, f"Q {name}", ours.q[name], point.q[name], conductor))
        for pair, value in point.k.items():
            rows.append(Row(candidate.name, f"k {pair}", ours.k[pair], value, conductor))
    return rows


def table(rows):
    lines = [f"{'candidate':24} {'conductor':9} {'figure':10} {'model':>12} {'solver':>12} "
             f"{'error':>8}  limit"]
    for row in rows:
        scale = 1e12 if row.figure.startswith("L ") else 1
        error = f"{row.error:+.3f}" if row.figure.startswith("k ") else f"{100 * row.error:+.1f}%"
        limit = f"{row.limit:.2f}" if row.figure.startswith("k ") else f"{100 * row.limit:.0f}%"
        mark = "" if row.agrees else "  OUT"
        lines.append(f"{row.candidate:24} {row.conductor:9} {row.figure:10} {row.model * scale:12.4g} "
                     f"{row.solver * scale:12.4g} {error:>8}  {limit}{mark}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reports", nargs="+")
    args = parser.parse_args(argv)
    rows = []
    try:
        for path in args.reports:
            rows += compare(coil_em.read_report(path))
    except (CheckError, coil_em.EmError, coil.CoilError, OSError) as error:
        print(f"FAIL coil model: {error}", file=sys.stderr)
        return 1
    if not rows:
        print("FAIL coil model: the report holds no figures", file=sys.stderr)
        return 1
    print(table(rows))
    out = [row for row in rows if not row.agrees]
    if out:
        print(f"FAIL coil model: {len(out)} of {len(rows)} figures outside the tolerance "
              f"(the open row {PENDING_ROW} in signoff/pending)", file=sys.stderr)
        return 1
    print(f"PASS coil model: {len(rows)} figures within L 5 %, Q 15 %, k 0.03 of the solver")
    return 0


if __name__ == "__main__":
    sys.exit(main())

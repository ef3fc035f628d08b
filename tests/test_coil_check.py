"""The model-against-solver check: limits, staleness and a missing frequency."""

import subprocess
import sys

import pytest

from livtank import coil, coil_check, coil_em
from livtank.cells import coil_candidates

from conftest import ROOT

NAME = "coil_concentric"


@pytest.fixture(scope="module")
def figures():
    layout, cell = coil_candidates.build(NAME)
    model = coil.build_model(coil.read_drawing(layout, cell))
    point = coil_check.model_point(model)
    gds_dir = ROOT / "build" / "test_coil_check"
    gds_dir.mkdir(parents=True, exist_ok=True)
    gds = gds_dir / f"{NAME}.gds"
    layout.write(str(gds))
    return model, point, coil_em.geometry_digest(gds, NAME)


def report(model, point, digest, scale_l=1.0, scale_q=1.0, shift_k=0.0, frequency=24e9):
    names = model.windings
    l_h = {n: point.l_h[n] * scale_l for n in names}
    q = {n: point.q[n] * scale_q for n in names}
    r_ohm = {n: 2 * 3.141592653589793 * frequency * l_h[n] / q[n] for n in names}
    k = {pair: value + shift_k for pair, value in point.k.items()}
    solver = coil_em.Point(frequency, l_h, r_ohm, q, k)
    return coil_em.Report(None, (coil_em.CandidateReport(NAME, digest, tuple(names), (solver,)),))


def test_model_agrees_with_itself(figures):
    rows = coil_check.compare(report(*figures))
    assert len(rows) == 9 and all(row.agrees for row in rows)


# the report holds model / (1 + error), so each scale sets the model's error
@pytest.mark.parametrize("scale_l, scale_q, shift_k, out", [
    (1 / 1.049, 1.0, 0.0, None), (1 / 1.051, 1.0, 0.0, "L"),
    (1 / 0.951, 1.0, 0.0, None), (1 / 0.949, 1.0, 0.0, "L"),
    (1.0, 1 / 1.149, 0.0, None), (1.0, 1 / 1.151, 0.0, "Q"),
    (1.0, 1 / 0.851, 0.0, None), (1.0, 1 / 0.849, 0.0, "Q"),
    (1.0, 1.0, 0.029, None), (1.0, 1.0, 0.031, "k"), (1.0, 1.0, -0.031, "k"),
])
def test_just_inside_and_just_past_each_limit(figures, scale_l, scale_q, shift_k, out):
    rows = coil_check.compare(report(*figures, scale_l, scale_q, shift_k))
    failing = {row.figure[0] for row in rows if not row.agrees}
    assert failing == ({out} if out else set())


def test_drawing_that_moved_is_stale(figures):
    model, point, _ = figures
    with pytest.raises(coil_check.CheckError, match="not the one"):
        coil_check.compare(report(model, point, "0" * 64))


def test_report_without_24_ghz_fails(figures):
    with pytest.raises(coil_check.CheckError, match="no point at 24"):
        coil_check.compare(report(*figures, frequency=20e9))


def test_unknown_candidate_fails(figures):
    model, point, digest = figures
    bad = report(model, point, digest)
    renamed = coil_em.Report(None, (coil_em.CandidateReport("coil_nokit", digest, tuple(model.windings),
                                                           bad.candidates[0].points),))
    with pytest.raises(coil_check.CheckError, match="no such candidate"):
        coil_check.compare(renamed)


@pytest.mark.parametrize("case", ["missing.toml", "nan.toml", "k_one.toml"])
def test_cli_fails_on_a_missing_or_garbled_report(case):
    path = ROOT / "tests" / "cases" / "coil_em" / case
    completed = subprocess.run([sys.executable, "-m", "livtank.coil_check", str(path)],
                               cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert completed.returncode == 1
    assert completed.stderr.startswith("FAIL coil model")
    assert len(completed.stderr.splitlines()) == 1


def test_table_names_each_row_conductor_model(figures):
    run = coil_em.read_report(ROOT / "doc" / "coil_em" / "volume.toml").run
    rows = coil_check.compare(coil_em.Report(run, report(*figures).candidates))
    lines = coil_check.table(rows).splitlines()
    assert lines[0].split()[:3] == ["candidate", "conductor", "figure"]
    assert all(line.split()[:2] == [NAME, "volume"] for line in lines[1:])


def test_figures_outside_the_tolerance_name_the_pending_row(figures, monkeypatch, capsys):
    monkeypatch.setattr(coil_em, "read_report", lambda path: report(*figures, scale_l=1 / 1.06))
    assert coil_check.main(["planted.toml"]) == 1
    captured = capsys.readouterr()
    assert "FAIL" not in captured.out
    assert captured.err == ("FAIL coil model: 3 of 9 figures outside the tolerance (the open row "
                            "livtank:coil:model_agreement in signoff/pending)\n")
    assert coil_check.PENDING_ROW in (ROOT / "signoff" / "pending").read_text().split()

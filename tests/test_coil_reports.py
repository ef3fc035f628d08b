"""The committed field-solver reports against today's drawing and model."""

import pytest

from livtank import coil_check, coil_em

from conftest import ROOT, python, run

REPORTS = [ROOT / "doc" / "coil_em" / name for name in ("surface.toml", "volume.toml")]


@pytest.fixture(scope="module", params=REPORTS, ids=lambda path: path.stem)
def rows(request):
    """Fails when a candidate is no longer drawn as the solver saw it."""
    return coil_check.compare(coil_em.read_report(request.param))


def test_reports_name_todays_drawing(rows):
    assert rows


# The lumped model and the solver still differ beyond the stated tolerance on
# the figures listed in doc/coils.rst (Findings); the row
# livtank:coil:model_agreement in signoff/pending holds them.
@pytest.mark.xfail(strict=True, reason="model and solver differ beyond L 5 %, Q 15 %, k 0.03 "
                   "on the figures listed in doc/coils.rst")
def test_model_agrees_with_solver(rows):
    out = [row for row in rows if not row.agrees]
    assert not out, "\n" + coil_check.table(out)


def test_candidates_table_is_current(tmp_path):
    committed = (ROOT / "doc" / "coils" / "candidates.rst").read_text()
    completed = run([python(), "-c", "import sys; sys.path.insert(0, 'doc'); "
                     "import coil_figures; print(coil_figures.render(), end='')"], cwd=ROOT)
    assert completed.stdout == committed, "doc/coils/candidates.rst is stale: make coil-figures"

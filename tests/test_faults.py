import shutil

from conftest import ROOT, need, python, run

COPIED = ["livtank", "drc"]


def _copy_with(patch, tmp_path):
    for name in COPIED:
        shutil.copytree(ROOT / name, tmp_path / name,
                        ignore=shutil.ignore_patterns("__pycache__"))
    applied = run([need("patch"), "-p1", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=tmp_path)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return tmp_path


def test_fault_patches_say_they_are_deliberate():
    for patch in (ROOT / "tests" / "faults").glob("*.patch"):
        assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()


def test_removed_guard_ring_is_caught(tmp_path):
    copy = _copy_with("remove_core_guard_ring.patch", tmp_path)
    gds = copy / "core_pair.gds"
    built = run([python(), "-m", "livtank.cells.core_pair", str(gds)], cwd=copy)
    assert built.returncode == 0, built.stderr
    checked = run([python(), "drc/guard_ring.py", str(gds), "--top", "core_pair",
                   "--group", "core_pair"], cwd=copy)
    assert checked.returncode == 1
    assert checked.stderr.startswith("FAIL guard ring")
    assert len(checked.stderr.splitlines()) == 1

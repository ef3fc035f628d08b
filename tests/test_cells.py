import os
import subprocess
import sys

import pytest

from conftest import ROOT


def generate(module, *args):
    return subprocess.run([sys.executable, "-m", f"livtank.cells.{module}", *map(str, args)],
                          cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)),
                          capture_output=True, text=True, timeout=300, check=False)


def assert_one_line(completed, path, reason):
    assert completed.returncode != 0
    lines = completed.stderr.splitlines()
    assert len(lines) == 1, completed.stderr
    assert str(path) in lines[0] and reason in lines[0]
    assert "Traceback" not in completed.stderr


# a folder below a regular file cannot be made, even by root
def test_core_pair_under_a_file_fails_in_one_line(tmp_path):
    (tmp_path / "file.txt").write_text("")
    path = tmp_path / "file.txt" / "core_pair.gds"
    completed = generate("core_pair", path)
    assert_one_line(completed, path, "Not a directory")
    assert completed.stderr.startswith(f"core_pair: cannot write {path}: ")


def test_core_pair_onto_a_folder_fails_in_one_line(tmp_path):
    path = tmp_path / "core_pair.gds"
    path.mkdir()
    assert_one_line(generate("core_pair", path), path, "Is a directory")


def test_coil_candidates_under_a_file_fails_in_one_line(tmp_path):
    (tmp_path / "file.txt").write_text("")
    path = tmp_path / "file.txt" / "coils"
    completed = generate("coil_candidates", path, "--only", "coil_concentric")
    assert_one_line(completed, path, "Not a directory")
    assert completed.stderr.startswith(f"coil_candidates: cannot write {path}: ")


@pytest.mark.parametrize("output", ["coil_concentric.gds", "coil_concentric.model.sp"])
def test_coil_candidates_onto_a_folder_fails_in_one_line(tmp_path, output):
    (tmp_path / output).mkdir()
    completed = generate("coil_candidates", tmp_path, "--only", "coil_concentric")
    assert_one_line(completed, tmp_path / output, "Is a directory")


def test_core_pair_writes_a_good_path(tmp_path):
    path = tmp_path / "core_pair.gds"
    completed = generate("core_pair", path)
    assert completed.returncode == 0, completed.stderr
    assert path.stat().st_size > 0 and completed.stderr == ""

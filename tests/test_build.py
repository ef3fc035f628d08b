import os
import shutil
import subprocess

import pytest

from conftest import ROOT, need, python

STUB = 'raise ImportError("the build imported a livtank from outside its own tree")\n'


@pytest.fixture(scope="module")
def clean_tree(tmp_path_factory):
    """The tracked and unignored files of the work tree, with no build/ and no installed livtank."""
    listed = subprocess.run([need("git"), "ls-files", "-co", "--exclude-standard", "-z"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split("\0")
    tree = tmp_path_factory.mktemp("clone") / "livtank"
    for name in filter(None, listed):
        source = ROOT / name
        if source.is_file():
            (tree / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, tree / name)
    stub = tmp_path_factory.mktemp("stub")
    (stub / "livtank").mkdir()
    (stub / "livtank" / "__init__.py").write_text(STUB)
    environment = dict(os.environ, PYTHONPATH=str(stub))
    return tree, environment


def test_stub_stands_for_an_installed_copy(clean_tree):
    tree, environment = clean_tree
    result = subprocess.run([python(), "drc/guard_ring.py", "--help"], cwd=tree, env=environment,
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "outside its own tree" in result.stderr


def test_make_builds_a_clean_tree_without_an_installed_livtank(clean_tree):
    tree, environment = clean_tree
    result = subprocess.run([need("make"), "all", f"PYTHON={python()}"], cwd=tree, env=environment,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert (tree / "build" / "gds" / "core_pair.gds").is_file()
    assert (tree / "build" / "xschem" / "core_pair.spice").is_file()

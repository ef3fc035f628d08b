import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from livtank.cells import core_pair
from livtank.layout import tech

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def core_pair_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("core_pair") / "core_pair.gds"
    layout, _ = core_pair.build()
    layout.write(str(path))
    return path


def new_layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout


def run(args, cwd=ROOT):
    return subprocess.run(args, cwd=cwd, capture_output=True, text=True, check=False)


def python():
    return sys.executable


def need(tool):
    """A missing tool fails the test; it is never a skip."""
    path = shutil.which(tool)
    assert path, f"{tool} is not installed"
    return path

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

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


def project_environment():
    """The environment that make set up and that runs these tests."""
    prefix = Path(sys.prefix)
    assert (prefix / "livtank-setup.stamp").is_file(), \
        f"{prefix} is not an environment set up by make; run the tests with make test or make pytest"
    return prefix


def test_make_builds_a_clean_tree_without_an_installed_livtank(clean_tree):
    tree, environment = clean_tree
    result = subprocess.run([need("make"), "all", f"VENV={project_environment()}"], cwd=tree, env=environment,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert (tree / "build" / "gds" / "core_pair.gds").is_file()
    assert (tree / "build" / "xschem" / "core_pair.spice").is_file()


def run_make(*args, environment=None):
    """make in ROOT as a user runs it: not as a sub-make of the make that runs these tests."""
    environment = {key: value for key, value in (environment or os.environ).items()
                   if key not in ("MAKELEVEL", "MAKEFLAGS", "MFLAGS")}
    return subprocess.run([need("make"), *args], cwd=ROOT, env=environment, capture_output=True, text=True,
                          check=False)


# set-up stamp

def test_a_fresh_environment_is_made_and_installed(tmp_path):
    planned = run_make("-n", "setup", f"VENV={tmp_path / 'fresh'}")
    assert planned.returncode == 0, planned.stderr
    assert f"-m venv {tmp_path / 'fresh'}" in planned.stdout
    assert f"{tmp_path / 'fresh'}/bin/python -m pip install" in planned.stdout


def test_the_stamp_follows_the_interpreter(tmp_path):
    environment = tmp_path / "env"
    (environment / "bin").mkdir(parents=True)
    interpreter = environment / "bin" / "python"
    interpreter.write_text("#!/bin/sh\n")
    stamp = environment / "livtank-setup.stamp"
    stamp.write_text("")
    now = time.time()
    os.utime(interpreter, (now - 10, now - 10))
    os.utime(stamp, (now, now))
    assert run_make("-q", "setup", f"VENV={environment}").returncode == 0

    # a newer interpreter in the same place
    os.utime(interpreter, (now + 10, now + 10))
    assert run_make("-q", "setup", f"VENV={environment}").returncode == 1

    # the stamp deleted with its environment
    shutil.rmtree(environment)
    assert run_make("-q", "setup", f"VENV={environment}").returncode == 1


def test_the_project_environment_is_up_to_date():
    result = run_make("-q", "setup", f"VENV={project_environment()}")
    assert result.returncode == 0, result.stdout + result.stderr


# kit and tool check

def check_kit(environment):
    return subprocess.run([need("bash"), "scripts/check-kit.sh"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=False)


def test_kit_check_passes_on_this_machine():
    result = check_kit(dict(os.environ))
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""


@pytest.mark.parametrize("value", ["empty", "unset", "no_models"])
def test_kit_check_names_a_wrong_pdk_root(tmp_path, value):
    environment = dict(os.environ)
    if value == "unset":
        del environment["PDK_ROOT"]
    elif value == "no_models":
        (tmp_path / "ihp-sg13g2" / "libs.tech").mkdir(parents=True)
        environment["PDK_ROOT"] = str(tmp_path)
    else:
        environment["PDK_ROOT"] = str(tmp_path)
    result = check_kit(environment)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr
    if value == "no_models":
        assert "cornerMOSlv.lib" in result.stderr


def test_kit_check_names_a_missing_tool(tmp_path):
    tools = ("signoff", "xschem", "magic", "netgen", "klayout")
    for tool in tools:
        (tmp_path / tool).symlink_to(need(tool))
    result = check_kit(dict(os.environ, PATH=str(tmp_path)))
    assert result.returncode != 0
    assert result.stderr.splitlines() == ["kit check: ngspice is not on PATH"]


def test_make_signoff_runs_the_kit_check_first(tmp_path):
    result = run_make("-n", "signoff")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "bash scripts/check-kit.sh"
    failed = run_make("kit-check", environment=dict(os.environ, PDK_ROOT=str(tmp_path)))
    assert failed.returncode != 0 and "PDK_ROOT" in failed.stderr

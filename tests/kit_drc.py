"""Runs the kit's KLayout DRC deck on one GDS and counts its markers."""

import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

import pytest

from conftest import need

DECK = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
RUN_TIMEOUT = 300

# Main and extra rules, as signoff runs them. Density is left out because it only
# applies to finished tiles.
DECK_OPTIONS = ["--mp=1", "--density_thr=1", "--no_density"]


def violations(report, must_be_listed):
    """Marker count by (cell, rule) in a KLayout report database."""
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        pytest.fail(f"{report.name} is not a report database: {error}")
    categories = root.find("categories")
    items = root.find("items")
    assert root.tag == "report-database" and categories is not None and items is not None, \
        f"{report.name} lacks categories or items"
    listed = {category.findtext("name", "").strip("'") for category in categories.iter("category")}
    missing = [rule for rule in must_be_listed if rule not in listed]
    assert not missing, f"{report.name} lists no {', '.join(missing)}: a deck did not run"
    found = Counter()
    for item in items.findall("item"):
        cell = item.findtext("cell", "").strip()
        rule = item.findtext("category", "").strip("'")
        assert cell and rule, f"{report.name} has a marker without cell or rule"
        found[(cell, rule)] += 1
    return found


def run_deck(folder, name, must_be_listed):
    """Run the deck on folder/NAME.gds and return its markers by (cell, rule)."""
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    deck = Path(pdk_root) / DECK
    assert deck.is_file(), f"no DRC runner at $PDK_ROOT/{DECK}"
    need("klayout")
    python = os.environ.get("PYTHON_EXE") or sys.executable

    # klayout keeps its settings under HOME, so each run gets its own folder as HOME
    env = dict(os.environ, HOME=str(folder), PYTHONDONTWRITEBYTECODE="1")
    gds = folder / f"{name}.gds"
    run_dir = folder / "drc"
    log = folder / "run_drc.log"
    with log.open("w") as output:
        completed = subprocess.run(
            [python, str(deck), f"--path={gds}", f"--run_dir={run_dir}",
             f"--topcell={name}", *DECK_OPTIONS],
            cwd=folder, env=env, stdout=output, stderr=subprocess.STDOUT,
            timeout=RUN_TIMEOUT, check=False)

    tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
    assert completed.returncode in (0, 1), \
        f"run_drc.py exited {completed.returncode}:\n{tail}"
    report = run_dir / f"{name}_{name}_full.lyrdb"
    assert report.is_file(), f"run_drc.py wrote no {report.name}:\n{tail}"
    found = violations(report, must_be_listed)
    assert bool(found) == (completed.returncode == 1), \
        f"run_drc.py exited {completed.returncode} but {report.name} holds " \
        f"{sum(found.values())} markers:\n{tail}"
    return found

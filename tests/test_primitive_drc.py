"""The kit's KLayout DRC deck on small cells drawn with each primitive."""

import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
import pytest

from livtank.layout.mos import Mos
from livtank.layout.rings import guard_ring, substrate_tap_ring
from livtank.layout.tech import box

from conftest import need, new_layout

DECK = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
RUN_TIMEOUT = 300

# Main and extra rules, as signoff runs them. Density is left out because it only
# applies to finished tiles.
DECK_OPTIONS = ["--mp=1", "--density_thr=1", "--no_density"]

# one rule from each deck, to prove both ran
RULES_THAT_MUST_BE_LISTED = ("Act.b", "Cnt.g")


def _ringed(layout, name, kind, finger_width, fingers, length=0.13):
    top = layout.create_cell(name)
    device = Mos.from_um(kind, finger_width, length, fingers)
    cell = device.draw(layout, f"{name}_device")
    top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans()))
    guard_ring(top, layout, cell.bbox(), kind)
    return top, device


def nmos_four(layout):
    _ringed(layout, "nmos_four", "n", 2.5, 4)


def pmos_four(layout):
    _ringed(layout, "pmos_four", "p", 2.5, 4)


def substrate_tap(layout):
    top = layout.create_cell("substrate_tap")
    substrate_tap_ring(top, layout, kdb.Box(0, 0, 20000, 20000))


def nmos_narrow(layout):
    _ringed(layout, "nmos_narrow", "n", 0.15, 1)


def pmos_narrow(layout):
    _ringed(layout, "pmos_narrow", "p", 0.15, 1)


def nmos_activ_fault(layout):
    top, device = _ringed(layout, "nmos_activ_fault", "n", 2.5, 4)
    # stray Activ 0.1 um right of the device's island, under Act.b (0.21 um)
    left = device.active_length + 100
    box(top, layout, "Activ", left, 0, left + 160, device.finger_width)


CELLS = {draw.__name__: draw for draw in
         (nmos_four, pmos_four, substrate_tap, nmos_narrow, pmos_narrow, nmos_activ_fault)}


def _violations(report):
    """Marker count by rule name in a KLayout report database."""
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        pytest.fail(f"{report.name} is not a report database: {error}")
    categories = root.find("categories")
    items = root.find("items")
    assert root.tag == "report-database" and categories is not None and items is not None, \
        f"{report.name} lacks categories or items"
    listed = {category.findtext("name", "").strip("'") for category in categories.iter("category")}
    missing = [rule for rule in RULES_THAT_MUST_BE_LISTED if rule not in listed]
    assert not missing, f"{report.name} lists no {', '.join(missing)}: a deck did not run"
    return Counter(item.findtext("category", "").strip("'") for item in items.findall("item"))


def _check(folder, name):
    """Run the deck on folder/NAME.gds and return its violations."""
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
    violations = _violations(report)
    assert bool(violations) == (completed.returncode == 1), \
        f"run_drc.py exited {completed.returncode} but {report.name} holds " \
        f"{sum(violations.values())} markers:\n{tail}"
    return violations


def _summary(violations):
    return ", ".join(f"{rule} x{count}" for rule, count in sorted(violations.items()))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """All deck runs start at once, one thread each; every test waits for its own."""
    folders = {}
    for name, draw in CELLS.items():
        folders[name] = tmp_path_factory.mktemp(name)
        layout = new_layout()
        draw(layout)
        layout.write(str(folders[name] / f"{name}.gds"))

    with ThreadPoolExecutor(max_workers=min(len(CELLS), os.cpu_count() or 1)) as pool:
        yield {name: pool.submit(_check, folder, name) for name, folder in folders.items()}


@pytest.mark.parametrize("name", ["nmos_four", "pmos_four", "substrate_tap",
                                  "nmos_narrow", "pmos_narrow"])
def test_cell_passes_the_kit_deck(runs, name):
    violations = runs[name].result()
    assert not violations, f"{name} breaks {_summary(violations)}"


def test_activ_spacing_fault_is_flagged(runs):
    violations = runs["nmos_activ_fault"].result()
    assert "Act.b" in violations, \
        f"stray Activ not flagged as Act.b (found: {_summary(violations) or 'nothing'})"

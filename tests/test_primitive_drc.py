"""The kit's KLayout DRC deck on small cells drawn with each primitive."""

import os
from collections import Counter
from concurrent.futures import ThreadPoolExecutor

import klayout.db as kdb
import pytest

from livtank.layout.mos import Mos
from livtank.layout.rings import guard_ring, substrate_tap_ring
from livtank.layout.tech import box

from conftest import new_layout
from kit_drc import run_deck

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


def _check(folder, name):
    """Markers by rule of the deck's run on folder/NAME.gds."""
    found = Counter()
    for (_, rule), count in run_deck(folder, name, RULES_THAT_MUST_BE_LISTED).items():
        found[rule] += count
    return found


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

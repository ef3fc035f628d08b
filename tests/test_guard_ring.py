import importlib.util

import klayout.db as kdb
import pytest

from livtank.layout import tech
from livtank.layout.inspect import InspectError
from livtank.layout.mos import Mos
from livtank.layout.rings import guard_ring
from livtank.cells import core_pair

from conftest import ROOT, new_layout, python, run

spec = importlib.util.spec_from_file_location("guard_ring", ROOT / "drc" / "guard_ring.py")
guard = importlib.util.module_from_spec(spec)
spec.loader.exec_module(guard)


def _ring_sides(layout, cell):
    """Polygons of the ring's diffusion (the p+ tap) in the pair cell."""
    activ = kdb.Region(cell.begin_shapes_rec(tech.layer(layout, "Activ")))
    psd = kdb.Region(cell.begin_shapes_rec(tech.layer(layout, "pSD")))
    return (activ & psd).merged()


def _cut(layout, cell, names, x, width=tech.GRID):
    """Cut a slot of `width` nm across the ring's bottom side on the named layers."""
    ring = _ring_sides(layout, cell).bbox()
    slot = kdb.Region(kdb.Box(x, ring.bottom - 1000, x + width, ring.bottom + 700))
    for name in names:
        index = tech.layer(layout, name)
        region = kdb.Region(cell.shapes(index)) - slot
        cell.shapes(index).clear()
        cell.shapes(index).insert(region)


def _write(layout, tmp_path, name="case.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return path


def test_core_pair_passes(core_pair_gds):
    assert guard.check(core_pair_gds, "core_pair", "core_pair") == []


def test_one_grid_gap_in_the_diffusion_fails(tmp_path):
    layout, cell = core_pair.build()
    x = _ring_sides(layout, cell).bbox().center().x
    _cut(layout, cell, ["Activ"], x)
    problems = guard.check(_write(layout, tmp_path), "core_pair", "core_pair")
    assert problems and "not inside a closed" in problems[0]


def test_one_grid_gap_in_the_metal_fails(tmp_path):
    layout, cell = core_pair.build()
    x = _ring_sides(layout, cell).bbox().center().x
    _cut(layout, cell, ["Metal1"], x)
    problems = guard.check(_write(layout, tmp_path), "core_pair", "core_pair")
    assert problems and "Metal1" in problems[0]


def test_ring_around_one_half_fails(tmp_path):
    layout = new_layout()
    device = Mos.from_um("n", 2.5, 0.13, 2)
    unit = device.draw(layout, "unit")
    pair = layout.create_cell("halves")
    pair.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(0, 0)))
    pair.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(30000, 0)))
    top = layout.create_cell("top")
    top.insert(kdb.CellInstArray(pair.cell_index(), kdb.Trans()))
    guard_ring(top, layout, kdb.Box(0, -500, device.active_length, 3500), "n")
    problems = guard.check(_write(layout, tmp_path), "top", "halves")
    assert problems and problems[0].startswith("2 of 4 gates")


def test_pmos_needs_an_nwell_ring(tmp_path):
    layout = new_layout()
    device = Mos.from_um("p", 2.5, 0.13, 2)
    unit = device.draw(layout, "punit")
    top = layout.create_cell("top")
    top.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans()))
    guard_ring(top, layout, kdb.Box(-400, -800, device.active_length + 400, 3400), "p")
    assert guard.check(_write(layout, tmp_path), "top", "punit") == []


def test_pmos_inside_a_p_ring_fails(tmp_path):
    layout = new_layout()
    device = Mos.from_um("p", 2.5, 0.13, 2)
    unit = device.draw(layout, "punit")
    top = layout.create_cell("top")
    top.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans()))
    guard_ring(top, layout, kdb.Box(-400, -800, device.active_length + 400, 3400), "n")
    problems = guard.check(_write(layout, tmp_path), "top", "punit")
    assert problems and "n-well ring" in problems[0]


def test_uncontacted_ring_fails(tmp_path):
    layout, cell = core_pair.build()
    cell.shapes(tech.layer(layout, "Cont")).clear()
    problems = guard.check(_write(layout, tmp_path), "core_pair", "core_pair")
    assert problems and "contacted" in problems[0]


def test_missing_layout_fails(tmp_path):
    with pytest.raises(InspectError, match="cannot read"):
        guard.check(tmp_path / "absent.gds", "core_pair", "core_pair")


def test_missing_group_fails(core_pair_gds):
    with pytest.raises(InspectError, match="no cell"):
        guard.check(core_pair_gds, "core_pair", "nokit_pair")


def test_group_outside_top_fails(tmp_path):
    layout, _ = core_pair.build()
    layout.create_cell("elsewhere")
    with pytest.raises(InspectError, match="not placed"):
        guard.check(_write(layout, tmp_path), "elsewhere", "core_pair")


def test_command_line_exit_codes(core_pair_gds, tmp_path):
    script = str(ROOT / "drc" / "guard_ring.py")
    good = run([python(), script, str(core_pair_gds), "--top", "core_pair", "--group", "core_pair"])
    assert good.returncode == 0 and good.stdout.startswith("PASS")
    missing = run([python(), script, str(tmp_path / "absent.gds"), "--top", "core_pair",
                   "--group", "core_pair"])
    assert missing.returncode != 0 and missing.stderr.startswith("FAIL guard ring")
    assert len(missing.stderr.splitlines()) == 1 and missing.stdout == ""
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout at all")
    bad = run([python(), script, str(garbled), "--top", "core_pair", "--group", "core_pair"])
    assert bad.returncode != 0 and bad.stderr.startswith("FAIL guard ring")
    assert len(bad.stderr.splitlines()) == 1 and bad.stdout == ""


def test_metal_over_gates_joined_to_the_ring_still_passes(tmp_path):
    layout, cell = core_pair.build()
    # a vss plate over the whole row, merged with the ring's Metal1
    ring = _ring_sides(layout, cell).bbox()
    cell.shapes(tech.layer(layout, "Metal1")).insert(
        kdb.Box(ring.left, -200, ring.right, 2700))
    assert guard.check(_write(layout, tmp_path), "core_pair", "core_pair") == []


def test_metal_detour_outside_the_ring_closes_it(tmp_path):
    layout, cell = core_pair.build()
    ring = _ring_sides(layout, cell).bbox()
    x = ring.center().x
    _cut(layout, cell, ["Metal1"], x)
    # a bridge round the slot, drawn off the diffusion below the ring
    cell.shapes(tech.layer(layout, "Metal1")).insert(
        kdb.Box(x - 1000, ring.bottom - 800, x + 1000, ring.bottom))
    assert guard.check(_write(layout, tmp_path), "core_pair", "core_pair") == []


def test_metal_plate_inside_does_not_close_a_cut_ring(tmp_path):
    layout, cell = core_pair.build()
    ring = _ring_sides(layout, cell).bbox()
    _cut(layout, cell, ["Metal1"], ring.center().x)
    cell.shapes(tech.layer(layout, "Metal1")).insert(
        kdb.Box(ring.left, -200, ring.right, 2700))
    problems = guard.check(_write(layout, tmp_path), "core_pair", "core_pair")
    assert problems and "Metal1" in problems[0]

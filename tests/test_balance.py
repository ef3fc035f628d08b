import klayout.db as kdb
import pytest

from livtank.layout import tech
from livtank.layout.inspect import InspectError, check_balance, pair_balance
from livtank.layout.pair import PairSpec, draw_pair

from conftest import new_layout

OFFSET_LIMIT_NM = 5
AREA_LIMIT_PCT = 0.1


def _write(tmp_path, order=None, spec=PairSpec(2.5, 8, 0.13)):
    layout = new_layout()
    draw_pair(layout, "pair", spec, order=order)
    path = tmp_path / "pair.gds"
    layout.write(str(path))
    return path


def test_core_pair_halves_share_a_centroid(core_pair_gds):
    balance = pair_balance(core_pair_gds, "core_pair")
    assert balance["area_a_um2"] == pytest.approx(40 * 0.13)
    assert check_balance(balance, OFFSET_LIMIT_NM, AREA_LIMIT_PCT) == []


def test_side_by_side_order_is_caught(tmp_path):
    balance = pair_balance(_write(tmp_path, order="AAAABBBB"), "pair")
    problems = check_balance(balance, OFFSET_LIMIT_NM, AREA_LIMIT_PCT)
    assert any("centroids differ" in p and " x " in p for p in problems)


def _balance(offset_x=0.0, offset_y=0.0, area_a=5.2, area_b=5.2):
    return {"offset_x_nm": offset_x, "offset_y_nm": offset_y,
            "area_a_um2": area_a, "area_b_um2": area_b}


@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("sign", [1, -1])
def test_offset_just_past_the_limit(axis, sign):
    at_limit = _balance(**{f"offset_{axis}": sign * OFFSET_LIMIT_NM})
    past = _balance(**{f"offset_{axis}": sign * (OFFSET_LIMIT_NM + 0.1)})
    assert check_balance(at_limit, OFFSET_LIMIT_NM, AREA_LIMIT_PCT) == []
    assert check_balance(past, OFFSET_LIMIT_NM, AREA_LIMIT_PCT)


@pytest.mark.parametrize("area_a, area_b", [(5.2, 5.1947), (5.1947, 5.2)])
def test_area_mismatch_in_both_orders(area_a, area_b):
    problems = check_balance(_balance(area_a=area_a, area_b=area_b), OFFSET_LIMIT_NM, AREA_LIMIT_PCT)
    assert problems and "gate areas" in problems[0]


@pytest.mark.parametrize("area_a, area_b", [(5.2, 5.1953), (5.1953, 5.2)])
def test_area_mismatch_just_inside(area_a, area_b):
    assert check_balance(_balance(area_a=area_a, area_b=area_b), OFFSET_LIMIT_NM, AREA_LIMIT_PCT) == []


def test_unequal_halves_are_caught(tmp_path):
    layout = new_layout()
    cell = draw_pair(layout, "pair", PairSpec(2.5, 8, 0.13))
    unit = layout.cell("pair_unit").cell_index()
    side_a = [inst for inst in cell.each_inst()
              if inst.cell_index == unit and not inst.trans.is_mirror()]
    # drop the outermost A unit, as if a placement were lost
    side_a.sort(key=lambda inst: inst.trans.disp.x)
    side_a[0].delete()
    path = tmp_path / "uneven.gds"
    layout.write(str(path))
    problems = check_balance(pair_balance(path, "pair"), OFFSET_LIMIT_NM, AREA_LIMIT_PCT)
    assert any("gate areas" in p for p in problems)
    assert any("centroids differ" in p for p in problems)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(InspectError, match="cannot read"):
        pair_balance(tmp_path / "absent.gds", "pair")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage that is not a stream")
    with pytest.raises(InspectError):
        pair_balance(path, "pair")


def test_missing_cell_fails(core_pair_gds):
    with pytest.raises(InspectError, match="no cell"):
        pair_balance(core_pair_gds, "nokit_pair")


def test_missing_net_fails(core_pair_gds):
    with pytest.raises(InspectError, match="no gates on net"):
        pair_balance(core_pair_gds, "core_pair", side_b="gz")


def _pin(layout, cell, name):
    """The Metal2 pin box that carries label `name`."""
    pins = list(cell.shapes(tech.layer(layout, "Metal2.pin")).each())
    boxes = [shape.box for shape in pins if shape.is_box()]
    names = [shape.text.string for shape in pins if shape.is_text()]
    return boxes[names.index(name)]


def test_labels_on_upper_metal_are_traced(tmp_path):
    layout = new_layout()
    cell = draw_pair(layout, "pair", PairSpec(2.5, 8, 0.13), nets=("p", "q"))
    # gate A's bus reached from Metal3 through one Via2, labelled there as ga
    gate_bus = _pin(layout, cell, "gp")
    x, y = gate_bus.center().x, gate_bus.center().y
    for name, half in (("Via2", 95), ("Metal3", 400)):
        cell.shapes(tech.layer(layout, name)).insert(kdb.Box(x - half, y - half, x + half, y + half))
    cell.shapes(tech.layer(layout, "Metal3.pin")).insert(kdb.Text("ga", x, y))
    cell.shapes(tech.layer(layout, "Metal3.pin")).insert(kdb.Box(x - 400, y - 400, x + 400, y + 400))
    path = tmp_path / "upper.gds"
    layout.write(str(path))
    balance = pair_balance(path, "pair", side_a="ga", side_b="gq")
    assert check_balance(balance, OFFSET_LIMIT_NM, AREA_LIMIT_PCT) == []


def test_shorted_gates_fail(tmp_path):
    layout = new_layout()
    cell = draw_pair(layout, "pair", PairSpec(2.5, 8, 0.13))
    buses = {name: _pin(layout, cell, name) for name in ("ga", "gb")}
    # a Metal3 strap across both gate buses, with a Via2 onto each
    x = buses["ga"].center().x
    low = min(bus.bottom for bus in buses.values())
    high = max(bus.top for bus in buses.values())
    cell.shapes(tech.layer(layout, "Metal3")).insert(kdb.Box(x - 200, low, x + 200, high))
    for bus in buses.values():
        y = bus.center().y
        cell.shapes(tech.layer(layout, "Via2")).insert(kdb.Box(x - 95, y - 95, x + 95, y + 95))
    path = tmp_path / "shorted.gds"
    layout.write(str(path))
    with pytest.raises(InspectError, match="ga and gb are one net"):
        pair_balance(path, "pair")

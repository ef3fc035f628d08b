import pytest

from livtank.layout.mos import Mos
from livtank.layout.pair import PairSpec, abba, draw_pair
from livtank.layout.tech import LayoutError, to_nm

from conftest import new_layout


def test_core_pair_spec_is_accepted():
    unit, dummy = PairSpec(2.5, 16, 0.13, 2).validate()
    assert unit.finger_width == 2500 and unit.length == 130
    assert PairSpec(2.5, 16, 0.13).width == pytest.approx(40.0)


@pytest.mark.parametrize("width", [2.502, 2.4999, 0.1525])
def test_off_grid_width_is_refused(width):
    with pytest.raises(LayoutError, match="grid"):
        PairSpec(width, 16, 0.13).validate()


@pytest.mark.parametrize("width, good", [(0.15, True), (0.145, False), (10.0, True), (10.005, False)])
def test_finger_width_limits(width, good):
    if good:
        Mos.from_um("n", width, 0.13, 2)
    else:
        with pytest.raises(LayoutError, match="outside"):
            Mos.from_um("n", width, 0.13, 2)


@pytest.mark.parametrize("length, good", [(0.13, True), (0.125, False), (0.12, False)])
def test_length_minimum(length, good):
    if good:
        Mos.from_um("n", 2.5, length, 2)
    else:
        with pytest.raises(LayoutError, match="minimum"):
            Mos.from_um("n", 2.5, length, 2)


@pytest.mark.parametrize("fingers", [2, 6, 10, 18])
def test_fingers_that_cannot_be_common_centroid(fingers):
    with pytest.raises(LayoutError, match="common-centroid"):
        PairSpec(2.5, fingers, 0.13).validate()


@pytest.mark.parametrize("fingers", [0, -4, 4.0, "16"])
def test_fingers_not_a_count(fingers):
    with pytest.raises(LayoutError):
        PairSpec(2.5, fingers, 0.13).validate()


@pytest.mark.parametrize("dummies", [0, -1, 1.5])
def test_dummies_are_needed(dummies):
    with pytest.raises(LayoutError, match="dumm"):
        PairSpec(2.5, 16, 0.13, dummies).validate()


@pytest.mark.parametrize("text", ["abc", None, ""])
def test_garbled_numbers(text):
    with pytest.raises(LayoutError, match="not a number"):
        to_nm(text, "width")


def test_device_kind_is_checked():
    with pytest.raises(LayoutError, match="kind"):
        Mos.from_um("x", 2.5, 0.13, 2)


def test_abba_sequence():
    assert abba(2) == "ABBA"
    assert abba(4) == "ABBAABBA"
    with pytest.raises(LayoutError):
        abba(3)


def test_order_override_must_hold_the_same_units():
    with pytest.raises(LayoutError, match="order"):
        draw_pair(new_layout(), "p", PairSpec(2.5, 8, 0.13), order="AAAB")

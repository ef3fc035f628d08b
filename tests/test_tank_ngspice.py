import dataclasses
import stat

import pytest

from livtank import tank
from livtank.tank_ngspice import (TOLERANCE, CheckError, Point, Row, deck, disagreements, main,
                                  read_points, rows, simulate, worst)

from conftest import ROOT, need

POINTS_CSV = ROOT / "tests" / "cases" / "tank_points.csv"
F = 24e9


@pytest.fixture(scope="module")
def fixed_rows(tmp_path_factory):
    need("ngspice")
    points = read_points(POINTS_CSV)
    return rows(points, simulate(points, tmp_path_factory.mktemp("tank")))


def test_exact_form_agrees_with_ngspice_at_the_fixed_points(fixed_rows):
    assert disagreements(fixed_rows) == []


def test_fixed_points_cover_both_signs_both_cs_and_unequal_parts(fixed_rows):
    points = [row.point for row in fixed_rows]
    product = [p.coupling.k12 * p.coupling.k13 * p.coupling.k23 for p in points]
    assert any(value > 0 for value in product) and any(value < 0 for value in product)
    capacitances = {round(p.tank.cs1 * 1e15) for p in points}
    assert {100, 200} <= capacitances
    assert any(p.coupling.k12 != p.coupling.k13 for p in points)
    assert any(p.tank.ls1 != p.tank.ls2 and p.tank.cs1 != p.tank.cs2 for p in points)
    assert any(not p.coupling.passive for p in points)


def test_main_passes_on_the_fixed_points(capsys):
    assert main([str(POINTS_CSV)]) == 0
    assert "PASS tank agreement" in capsys.readouterr().out


# the judgement, on rows with a planted ngspice result

def planted(row, q_factor=1.0, l_factor=1.0):
    """The row with ngspice's Q and L scaled by the given factors."""
    z = row.exact
    reactance = z.imag * l_factor
    return dataclasses.replace(row, ngspice=complex(reactance / (row.q("exact") * q_factor), reactance))


@pytest.fixture
def one_row():
    point = Point("one", tank.Tank(100e-12, 100e-12, 100e-12, 0.65, 1, 1, 100e-15, 100e-15),
                  tank.Coupling(0.4, 0.4, 0.1), F)
    z = complex(tank.exact(point.tank, point.coupling, F))
    return Row(point, z, complex(tank.simplified(point.tank, point.coupling, F)), z)


@pytest.mark.parametrize("figure", ["q", "l"])
def test_a_point_just_past_two_percent_fails(one_row, figure):
    scale = {"q_factor": 1.0205} if figure == "q" else {"l_factor": 1.0205}
    row = planted(one_row, **scale)
    assert row.error("exact", figure) > TOLERANCE
    found = disagreements([row])
    assert len(found) == 1 and f"{figure.upper()} off" in found[0]


@pytest.mark.parametrize("figure", ["q", "l"])
def test_a_point_just_inside_two_percent_passes(one_row, figure):
    scale = {"q_factor": 1.0195} if figure == "q" else {"l_factor": 1.0195}
    row = planted(one_row, **scale)
    assert row.error("exact", figure) < TOLERANCE
    assert disagreements([row]) == []


@pytest.mark.parametrize("figure", ["q", "l"])
def test_worst_point_is_found_in_either_order(one_row, figure):
    key = "q_factor" if figure == "q" else "l_factor"
    small = planted(dataclasses.replace(one_row, point=dataclasses.replace(one_row.point, name="small")),
                    **{key: 1.01})
    large = planted(dataclasses.replace(one_row, point=dataclasses.replace(one_row.point, name="large")),
                    **{key: 1.015})
    assert worst([small, large], "exact", figure).point.name == "large"
    assert worst([large, small], "exact", figure).point.name == "large"


def test_zero_reference_is_never_a_pass(one_row):
    row = dataclasses.replace(one_row, ngspice=complex(1.0, 0.0))
    assert disagreements([row])


def test_no_rows_is_never_a_pass():
    with pytest.raises(CheckError):
        disagreements([])
    with pytest.raises(CheckError):
        worst([], "exact", "q")


# ngspice that is missing, fails or prints something else

def fake_ngspice(folder, script):
    path = folder / "fake-ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


@pytest.fixture
def two_points():
    return read_points(POINTS_CSV)[:2]


def test_missing_ngspice_fails(tmp_path, two_points):
    with pytest.raises(CheckError, match="not installed"):
        simulate(two_points, tmp_path, ngspice="no-such-ngspice")


@pytest.mark.parametrize("script, message", [
    ("echo 'Error: unknown subckt' ; exit 1\n", "ngspice failed"),
    ("echo 'Error on line 3' ; echo 'z0_re = 1' ; exit 0\n", "ngspice failed"),
    ("exit 2\n", "ngspice failed"),
    ("echo 'z0_re = 1'\n", "ngspice output"),
    ("printf 'z0_re = 1\\nz0_im = 2\\nz1_re = 3\\nz1_im = fast\\n'\n", "ngspice output"),
    ("printf 'z0_re = 1\\nz0_im = 2\\nz1_re = 3\\nz1_im = 4\\nz1_im = 4\\n'\n", "ngspice output"),
    ("", "ngspice output"),
])
def test_ngspice_error_or_unparsable_output_fails(tmp_path, two_points, script, message):
    with pytest.raises(CheckError, match=message):
        simulate(two_points, tmp_path, ngspice=fake_ngspice(tmp_path, script))


def test_main_fails_when_ngspice_is_missing(capsys, monkeypatch):
    monkeypatch.setenv("PATH", "")
    assert main([str(POINTS_CSV)]) == 1
    assert capsys.readouterr().err.startswith("FAIL tank agreement")


# the points file

HEADER = "name,f_ghz,lp_ph,ls1_ph,ls2_ph,rp_ohm,rs1_ohm,rs2_ohm,cs1_ff,cs2_ff,k12,k13,k23\n"
GOOD = "a,24,100,100,100,0.65,1,1,100,100,0.3,0.3,0.3\n"


@pytest.mark.parametrize("text, message", [
    (HEADER, "no points"),
    (HEADER.replace("k23", "kc"), "header"),
    (HEADER + "a,24,100,100,100,0.65,1,1,100,100,0.3,0.3\n", "fields"),
    (HEADER + "a,24,100,100,100,0.65,1,1,100,100,0.3,0.3,0.3,9\n", "fields"),
    (HEADER + "a,24,100,100,100,0.65,1,1,100,100,0.3,0.3,x\n", "line 2"),
    (HEADER + "a,24,100,100,100,0.65,1,1,100,100,0.3,0.3,1.0\n", "k23"),
    (HEADER + "a,0,100,100,100,0.65,1,1,100,100,0.3,0.3,0.3\n", "line 2"),
    (HEADER + "a,24,100,100,100,0.65,1,1,100,100,0.3,,0.3\n", "no value for k13"),
    ("", "no header"),
    (HEADER + GOOD + GOOD, "repeat"),
])
def test_garbled_points_file_fails(tmp_path, text, message):
    path = tmp_path / "points.csv"
    path.write_text(text)
    with pytest.raises(CheckError, match=message):
        read_points(path)


# comment, header, good row, blank line, comment, then the row under test on line 6
def _with_comments(row, newline="\n"):
    return newline.join(["# points", HEADER.strip(), GOOD.strip(), "", "# next", row, ""])


@pytest.mark.parametrize("newline", ["\n", "\r\n"])
def test_garbled_value_names_its_file_line(tmp_path, newline):
    path = tmp_path / "points.csv"
    path.write_bytes(_with_comments("b,24,100,100,100,0.65,1,1,100,100,0.3,0.3,x",
                                    newline).encode())
    with pytest.raises(CheckError, match=r": line 6: k23 'x' is not a number$"):
        read_points(path)


def test_short_row_names_its_file_line(tmp_path):
    path = tmp_path / "points.csv"
    path.write_text(_with_comments("b,24,100,100,100,0.65,1,1,100,100,0.3,0.3"))
    with pytest.raises(CheckError, match=r": line 6 has 12 fields, not 13$"):
        read_points(path)


def test_repeated_name_names_both_lines(tmp_path):
    path = tmp_path / "points.csv"
    path.write_text(_with_comments(GOOD.strip()))
    with pytest.raises(CheckError, match=r": line 6: point a repeats line 3$"):
        read_points(path)


def test_refused_header_shows_the_text_read(tmp_path):
    path = tmp_path / "points.csv"
    path.write_text("# points\n" + HEADER.replace("k23", "kc") + GOOD)
    expected = HEADER.strip()
    with pytest.raises(CheckError) as refused:
        read_points(path)
    assert str(refused.value) == (f"{path}: line 2: header {HEADER.strip().replace('k23', 'kc')!r} "
                                  f"read, {expected!r} expected")


def test_byte_order_mark_before_the_header_is_dropped(tmp_path):
    path = tmp_path / "points.csv"
    path.write_bytes(b"\xef\xbb\xbf" + (HEADER + GOOD).encode())
    assert [point.name for point in read_points(path)] == ["a"]


def test_byte_order_mark_past_the_start_is_shown(tmp_path):
    path = tmp_path / "points.csv"
    path.write_bytes(b"# points\n\xef\xbb\xbf" + (HEADER + GOOD).encode())
    with pytest.raises(CheckError, match=r"line 2: header '\\ufeffname,"):
        read_points(path)


def test_points_file_not_in_utf8_fails(tmp_path):
    path = tmp_path / "points.csv"
    path.write_bytes(b"\xff\xfe" + HEADER.encode("utf-16-le"))
    with pytest.raises(CheckError, match="codec"):
        read_points(path)


def test_missing_points_file_fails(tmp_path, capsys):
    with pytest.raises(CheckError, match="no such file"):
        read_points(tmp_path / "none.csv")
    assert main([str(tmp_path / "none.csv")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == f"FAIL tank agreement: {tmp_path / 'none.csv'}: no such file\n"


def test_unwritable_workdir_fails_in_one_line(tmp_path, capsys):
    (tmp_path / "file.txt").write_text("")
    assert main([str(POINTS_CSV), "--workdir", str(tmp_path / "file.txt" / "run")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("FAIL tank agreement: cannot write in ")
    assert len(captured.err.splitlines()) == 1


def test_deck_ties_every_secondary_and_skips_zero_elements():
    point = Point("z", tank.Tank(100e-12, 100e-12, 100e-12, 0.65, 0, 1, 100e-15, 100e-15),
                  tank.Coupling(0.4, 0, 0.1), F)
    text = deck([point])
    assert "rta0 a0 0" in text and "rtb0 b0 0" in text
    assert "\nra0 " not in text and "\nrb0 " in text
    assert "k13_0" not in text and "k12_0 lp0 la0 0.4" in text


def test_planted_rows_need_one_result_per_point(two_points):
    with pytest.raises(CheckError):
        rows(two_points, [complex(1, 1)])

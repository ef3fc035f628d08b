import math

import klayout.db as kdb
import numpy as np
import pytest

from livtank import coil_em
from livtank.coil_em import EmError, EmReportError, Port

from conftest import ROOT, new_layout, python, run

CASES = ROOT / "tests" / "cases" / "coil_em"


# reader: good reports

@pytest.mark.parametrize("name", ["loop_surface.toml", "loop_volume.toml", "pair_surface5.toml"])
def test_reader_takes_the_solver_reports(name):
    report = coil_em.read_report(CASES / name)
    assert report.run.frequencies_hz == (20e9, 24e9, 28e9)
    for candidate in report.candidates:
        assert [point.frequency_hz for point in candidate.points] == list(report.run.frequencies_hz)
        for point in candidate.points:
            assert set(point.l_h) == set(candidate.windings)


def test_reader_gives_the_loop_figures():
    report = coil_em.read_report(CASES / "loop_surface.toml")
    assert report.run.conductor_model == "surface"
    assert report.run.ground == coil_em.GROUND
    (loop,) = report.candidates
    assert loop.windings == ("p",)
    point = loop.points[1]
    assert point.frequency_hz == 24e9
    assert 100e-12 < point.l_h["p"] < 250e-12
    assert point.q["p"] == pytest.approx(2 * math.pi * 24e9 * point.l_h["p"] / point.r_ohm["p"], rel=1e-6)
    assert point.k == {}


def test_reader_gives_the_pair_coupling():
    (pair,) = coil_em.read_report(CASES / "pair_surface5.toml").candidates
    assert all(0 < point.k["p-s"] < 1 for point in pair.points)


# reader: garbled or missing input

def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(EmReportError, match="no such file"):
        coil_em.read_report(tmp_path / "absent.toml")


@pytest.mark.parametrize("name, reason", [
    ("missing_run.toml", "missing run"),
    ("l_not_number.toml", "is not a number"),
    ("nan.toml", "is not finite"),
    ("repeated_frequency.toml", "listed twice"),
    ("repeated_run_frequency.toml", "listed twice"),
    ("k_one.toml", r"outside \(-1, 1\)"),
    ("unknown_key.toml", "unknown key c_f"),
    ("q_edited.toml", "does not follow"),
    ("not_toml.toml", "line"),
])
def test_reader_refuses_a_garbled_report(name, reason):
    with pytest.raises(EmReportError, match=reason):
        coil_em.read_report(CASES / name)


# report writer

def one_run(z, ports, frequencies=(20e9, 24e9)):
    return coil_em.EmRun(ports=tuple(ports), frequencies_hz=tuple(frequencies), z=tuple(z),
                         conductor_model="surface", mesh_edge_um=2.0, margin_um=100.0,
                         ground=coil_em.GROUND, processes=6, run_time_s=12.34,
                         versions={key: "1.0" for key in coil_em.PACKAGES}, model_dir=None)


def test_written_report_reads_back(tmp_path):
    ports = [Port("p", "pa", "pb"), Port("s1", "s1a", "s1b")]
    z = [np.array([[1 + 25j, 0.1 - 8j], [0.1 - 8j, 0.5 + 12j]]),
         np.array([[1.2 + 30j, 0.1 - 9.6j], [0.1 - 9.6j, 0.6 + 14.4j]])]
    path = coil_em.write_report(tmp_path / "em.toml",
                                [coil_em.Candidate("twin", "0" * 64, one_run(z, ports))])
    report = coil_em.read_report(path)
    assert report.run.run_time_s == {"twin": 12.3}
    point = report.candidates[0].points[0]
    assert point.r_ohm == {"p": 1.0, "s1": 0.5}
    assert point.k["p-s1"] == pytest.approx(-8 / math.sqrt(25 * 12), rel=1e-6)


def test_writer_refuses_mixed_settings(tmp_path):
    z = [np.array([[1 + 25j]])] * 2
    first = one_run(z, [Port("p", "pa", "pb")])
    second = one_run(z[:1], [Port("p", "pa", "pb")], frequencies=(20e9,))
    with pytest.raises(EmReportError, match="share the run settings"):
        coil_em.write_report(tmp_path / "em.toml", [coil_em.Candidate("a", "0" * 64, first),
                                                     coil_em.Candidate("b", "0" * 64, second)])


# figures from Z

def test_figures_follow_the_definitions():
    f = 24e9
    omega = 2 * math.pi * f
    lp, ls, m = 150e-12, 60e-12, -30e-12
    z = np.array([[0.8 + 1j * omega * lp, 1j * omega * m], [1j * omega * m, 0.4 + 1j * omega * ls]])
    point = coil_em.figures(z, f, ["p", "s"])
    assert point.l_h["p"] == pytest.approx(lp)
    assert point.r_ohm["s"] == pytest.approx(0.4)
    assert point.q["p"] == pytest.approx(omega * lp / 0.8)
    assert point.k["p-s"] == pytest.approx(m / math.sqrt(lp * ls))


def test_figures_refuse_a_capacitive_winding():
    with pytest.raises(EmError, match="not both inductive"):
        coil_em.figures(np.array([[1 + 20j, 1j], [1j, 1 - 5j]]), 24e9, ["p", "s"])


# S-parameter file

HEADER = ("        f (GHz),             |S[1][1]| (dB),        arg(S[1][1]) (deg.),"
          "             |S[2][1]| (dB),        arg(S[2][1]) (deg.),"
          "             |S[1][2]| (dB),        arg(S[1][2]) (deg.),"
          "             |S[2][2]| (dB),        arg(S[2][2]) (deg.)")


def test_s_file_gives_complex_matrices(tmp_path):
    path = tmp_path / "port-S.csv"
    path.write_text(HEADER + "\n 2.40000000e+01, -6.0206e+00, +9.0e+01, -2.0e+01, +0.0e+00,"
                    " -2.0e+01, +0.0e+00, -1.0e+00, -9.0e+01\n")
    (s,) = coil_em.read_s(path, 2, [24e9])
    assert s[0, 0] == pytest.approx(0.5j, abs=1e-5)
    assert s[1, 0] == pytest.approx(0.1)
    assert s[1, 1] == pytest.approx(-1j * 10 ** (-1 / 20))


@pytest.mark.parametrize("body, reason", [
    (" 2.40000000e+01, NULL, +9.0e+01, -2.0e+01, +0.0e+00, -2.0e+01, +0.0e+00, -1.0e+00, -9.0e+01",
     "unparsed line"),
    (" 2.40000000e+01, -6.0e+00, +9.0e+01, -2.0e+01, +0.0e+00", "incomplete line"),
    (" 2.00000000e+01, -6.0e+00, +9.0e+01, -2.0e+01, +0.0e+00, -2.0e+01, +0.0e+00, -1.0e+00, -9.0e+01",
     "no result at 24 GHz"),
])
def test_s_file_refuses_incomplete_results(tmp_path, body, reason):
    path = tmp_path / "port-S.csv"
    path.write_text(HEADER + "\n" + body + "\n")
    with pytest.raises(EmError, match=reason):
        coil_em.read_s(path, 2, [24e9])


def test_s_file_must_exist(tmp_path):
    with pytest.raises(EmError, match="no such file"):
        coil_em.read_s(tmp_path / "port-S.csv", 1, [24e9])


# geometry digest

def write_shapes(path, order, moved=0):
    layout = new_layout()
    cell = layout.create_cell("coil")
    shapes = [((134, 0), kdb.Box(0, 0, 10000, 2000)),
              ((134, 0), kdb.Polygon([kdb.Point(0, 5000), kdb.Point(4000 + moved, 9000), kdb.Point(0, 9000)])),
              ((126, 0), kdb.Box(-500, -500, 500, 500)),
              ((134, 2), kdb.Box(0, 0, 2000, 2000))]
    for index in order:
        layer, shape = shapes[index]
        cell.shapes(layout.layer(*layer)).insert(shape)
    layout.write(str(path))
    return path


def test_digest_ignores_insertion_order(tmp_path):
    first = write_shapes(tmp_path / "a.gds", [0, 1, 2, 3])
    second = write_shapes(tmp_path / "b.gds", [3, 2, 1, 0])
    assert coil_em.geometry_digest(first, "coil") == coil_em.geometry_digest(second, "coil")


def test_digest_sees_one_database_unit(tmp_path):
    first = write_shapes(tmp_path / "a.gds", [0, 1, 2, 3])
    moved = write_shapes(tmp_path / "b.gds", [0, 1, 2, 3], moved=1)
    assert coil_em.geometry_digest(first, "coil") != coil_em.geometry_digest(moved, "coil")


def test_digest_reads_through_the_hierarchy(tmp_path):
    flat = write_shapes(tmp_path / "flat.gds", [0, 1, 2, 3])
    layout = kdb.Layout()
    layout.read(str(flat))
    top = layout.create_cell("top")
    top.insert(kdb.CellInstArray(layout.cell("coil").cell_index(), kdb.Trans()))
    layout.write(str(tmp_path / "deep.gds"))
    assert coil_em.geometry_digest(tmp_path / "deep.gds", "top") == coil_em.geometry_digest(flat, "coil")


def test_digest_needs_the_cell(tmp_path):
    path = write_shapes(tmp_path / "a.gds", [0])
    with pytest.raises(EmError, match="no cell nokit"):
        coil_em.geometry_digest(path, "nokit")


# ports across the lead gap

def leads(gap=5000, pins=(("pa", -1), ("pb", 1)), pin_width=10000):
    """Two TopMetal2 leads, 10 um wide, running down to y = 0 with the gap between them."""
    layout = new_layout()
    cell = layout.create_cell("coil")
    metal = layout.layer(134, 0)
    pin = layout.layer(134, 2)
    for label, side in pins:
        inner = side * gap // 2
        outer = inner + side * 10000
        cell.shapes(metal).insert(kdb.Box(min(inner, outer), 0, max(inner, outer), 40000))
        pin_outer = inner + side * pin_width
        box = kdb.Box(min(inner, pin_outer), 0, max(inner, pin_outer), 10000)
        cell.shapes(pin).insert(box)
        cell.shapes(pin).insert(kdb.Text(label, kdb.Trans(box.center().x, box.center().y)))
    return layout, cell


def test_port_spans_the_gap_from_a_to_b():
    layout, cell = leads()
    gap, direction = coil_em.port_gap(layout, cell, Port("p", "pa", "pb"))
    assert gap == kdb.Box(-2500, 0, 2500, 10000)
    assert direction == "x"
    assert coil_em.port_gap(layout, cell, Port("p", "pb", "pa"))[1] == "-x"


@pytest.mark.parametrize("gap, pins, port, reason", [
    (5000, (("pa", -1), ("pb", 1)), Port("p", "pa", "pc"), "no pin labelled pc"),
    (25000, (("pa", -1), ("pb", 1)), Port("p", "pa", "pb"), "outside 2 to 20 um"),
    (1000, (("pa", -1), ("pb", 1)), Port("p", "pa", "pb"), "outside 2 to 20 um"),
    (5000, (("pa", -1), ("pa", 1)), Port("p", "pa", "pb"), "appears 2 times"),
])
def test_port_refuses_a_bad_gap(gap, pins, port, reason):
    layout, cell = leads(gap=gap, pins=pins)
    with pytest.raises(EmError, match=reason):
        coil_em.port_gap(layout, cell, port)


def test_port_refuses_pins_wider_than_the_leads():
    layout, cell = leads(pin_width=12000)
    with pytest.raises(EmError, match="not one box|TopMetal2 does not meet"):
        coil_em.port_gap(layout, cell, Port("p", "pa", "pb"))


def test_port_layout_draws_one_port_layer_per_port(tmp_path):
    layout, _ = leads()
    layout.write(str(tmp_path / "leads.gds"))
    directions = coil_em.port_layout(tmp_path / "leads.gds", "coil", [Port("p", "pa", "pb")],
                                     tmp_path / "ports.gds")
    assert directions == [(coil_em.FIRST_PORT_LAYER, "x")]
    copy = kdb.Layout()
    copy.read(str(tmp_path / "ports.gds"))
    boxes = [shape.box for shape in copy.cell("coil").shapes(copy.find_layer(coil_em.FIRST_PORT_LAYER, 0)).each()]
    assert boxes == [kdb.Box(-2500, 0, 2500, 10000)]


# runner arguments and imports

@pytest.mark.parametrize("arguments, reason", [
    (dict(conductor_model="nokit"), "conductor model"),
    (dict(frequencies_hz=[24e9, 24e9]), "listed twice"),
    (dict(frequencies_hz=[math.nan]), "positive and finite"),
    (dict(processes=0), "process count"),
    (dict(ports=[Port("p", "pa", "pb"), Port("p", "s1a", "s1b")]), "unique"),
])
def test_runner_refuses_bad_arguments(tmp_path, arguments, reason):
    call = dict(gds_path=tmp_path / "none.gds", cell="coil", ports=[Port("p", "pa", "pb")],
                frequencies_hz=[24e9], mesh_edge_um=2.0, conductor_model="surface",
                work_dir=tmp_path, processes=1)
    call.update(arguments)
    with pytest.raises(EmError, match=reason):
        coil_em.run_em(**call)


def test_module_imports_no_solver_package():
    result = run([python(), "-c", "import sys, livtank.coil_em; "
                  "print(sorted({'gds2palace', 'gmsh', 'skrf'} & set(sys.modules)))"])
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "[]"

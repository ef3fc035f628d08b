"""Coil impedances from the Palace field solver through gds2palace, and their report."""

import hashlib
import importlib.metadata
import itertools
import json
import math
import os
import pickle
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import numpy as np

ROOT = Path(__file__).resolve().parents[1]

STACKUP = "SG13G2_FEM_200um.xml"
TOPMETAL2 = (134, 0)
PIN = (134, 2)
FIRST_PORT_LAYER = 201
GAP_MIN_UM = 2.0
GAP_MAX_UM = 20.0
PORT_Z0 = 50.0
MARGIN_UM = 100.0
ORDER = 2
SOLVER = "palace"
CONDUCTOR_MODELS = {"surface": "surface", "volume": "solve_inside_skin"}
# the bottom of the box is a perfect conductor laid flush on the substrate backside
GROUND = "pec_boundary_at_backside"
PACKAGES = {"palace_solver": "palace-solver", "gds2palace": "gds2palace", "gmsh": "gmsh",
            "scikit_rf": "scikit-rf"}
BUILD_HANG_GUARD_S = 3600
SOLVE_HANG_GUARD_S = 6 * 3600
SIGNIFICANT = 7
Q_TOLERANCE = 1e-6

NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")
DIGEST = re.compile(r"[0-9a-f]{64}\Z")
S_COLUMN = re.compile(r"\|S\[(\d+)\]\[(\d+)\]\| \(dB\)\Z")


class EmError(RuntimeError):
    """The field-solver run could not be set up, run or read."""


class EmReportError(EmError):
    """The report is missing, incomplete or not of the expected form."""


@dataclass(frozen=True)
class Port:
    """A lumped port across the gap between the pins of one winding.

    The port points from pin_a to pin_b. With every port drawn that way, k > 0 means that
    currents entering the a pins of two windings aid each other: the dots are on the a pins.
    """
    name: str
    pin_a: str
    pin_b: str


@dataclass(frozen=True)
class EmRun:
    ports: tuple
    frequencies_hz: tuple
    z: tuple
    conductor_model: str
    mesh_edge_um: float
    margin_um: float
    ground: str
    processes: int
    run_time_s: float
    versions: dict
    model_dir: Path


@dataclass(frozen=True)
class Candidate:
    name: str
    digest: str
    run: EmRun


@dataclass(frozen=True)
class Point:
    frequency_hz: float
    l_h: dict
    r_ohm: dict
    q: dict
    k: dict


@dataclass(frozen=True)
class CandidateReport:
    name: str
    digest: str
    windings: tuple
    points: tuple


@dataclass(frozen=True)
class RunReport:
    solver: str
    stackup: str
    conductor_model: str
    mesh_edge_um: float
    order: int
    ground: str
    margin_um: float
    port_z0_ohm: float
    frequencies_hz: tuple
    processes: int
    versions: dict
    run_time_s: dict


@dataclass(frozen=True)
class Report:
    run: RunReport
    candidates: tuple


# geometry

def _read(gds_path, cell):
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise EmError(f"{gds_path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise EmError(f"cannot read {gds_path}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise EmError(f"{gds_path} has no cell {cell}")
    return layout, top


def geometry_digest(gds_path, cell):
    """sha256 over the flattened cell's polygons per layer, sorted, in database units."""
    layout, top = _read(gds_path, cell)
    by_layer = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        polygons = [polygon.to_s() for polygon in kdb.Region(top.begin_shapes_rec(index)).each()]
        if polygons:
            by_layer.setdefault((info.layer, info.datatype), []).extend(polygons)
    digest = hashlib.sha256(f"dbu {layout.dbu!r}\n".encode())
    for (layer, datatype), polygons in sorted(by_layer.items()):
        digest.update(f"layer {layer}/{datatype}\n".encode())
        for polygon in sorted(polygons):
            digest.update(f"{polygon}\n".encode())
    return digest.hexdigest()


def _pin_boxes(layout, top):
    index = layout.find_layer(*PIN)
    if index is None:
        raise EmError(f"{top.name} has no pin layer {PIN[0]}/{PIN[1]}")
    shapes = kdb.Region(top.begin_shapes_rec(index))
    labels = {}
    iterator = top.begin_shapes_rec(index)
    iterator.shape_flags = kdb.Shapes.STexts
    while not iterator.at_end():
        text = iterator.shape().text.transformed(iterator.trans())
        labels.setdefault(text.string, []).append(text.position())
        iterator.next()

    boxes = {}
    for label, positions in labels.items():
        if len(positions) != 1:
            raise EmError(f"{top.name}: pin label {label} appears {len(positions)} times")
        holders = [polygon for polygon in shapes.each() if polygon.bbox().contains(positions[0])]
        if len(holders) != 1 or not holders[0].is_box():
            raise EmError(f"{top.name}: pin label {label} is not on exactly one pin box")
        boxes[label] = holders[0].bbox()
    return boxes


def port_gap(layout, top, port):
    """The box between the pins of a port that TopMetal2 leaves open, and the port direction."""
    boxes = _pin_boxes(layout, top)
    for pin in (port.pin_a, port.pin_b):
        if pin not in boxes:
            raise EmError(f"{top.name}: port {port.name}: no pin labelled {pin}")
    a, b = boxes[port.pin_a], boxes[port.pin_b]
    bottom, top_y = max(a.bottom, b.bottom), min(a.top, b.top)
    if top_y <= bottom:
        raise EmError(f"port {port.name}: pins {port.pin_a} and {port.pin_b} do not share a y range")
    if a.right < b.left:
        span, direction = kdb.Box(a.left, bottom, b.right, top_y), "x"
    elif b.right < a.left:
        span, direction = kdb.Box(b.left, bottom, a.right, top_y), "-x"
    else:
        raise EmError(f"port {port.name}: pins {port.pin_a} and {port.pin_b} are not side by side in x")

    metal_index = layout.find_layer(*TOPMETAL2)
    if metal_index is None:
        raise EmError(f"{top.name} has no TopMetal2")
    metal = kdb.Region(top.begin_shapes_rec(metal_index)).merged()
    pieces = list((kdb.Region(span) - metal).merged().each())
    if len(pieces) != 1 or not pieces[0].is_box():
        raise EmError(f"port {port.name}: the opening between the pins is not one box")
    gap = pieces[0].bbox()
    if gap.bottom != span.bottom or gap.top != span.top:
        raise EmError(f"port {port.name}: the opening does not span the pins in y")
    width_um = gap.width() * layout.dbu
    if not GAP_MIN_UM <= width_um <= GAP_MAX_UM:
        raise EmError(f"port {port.name}: gap {width_um:g} um is outside {GAP_MIN_UM:g} to {GAP_MAX_UM:g} um")
    for edge in (kdb.Box(gap.left - 1, gap.bottom, gap.left, gap.top),
                 kdb.Box(gap.right, gap.bottom, gap.right + 1, gap.top)):
        if not (kdb.Region(edge) - metal).is_empty():
            raise EmError(f"port {port.name}: TopMetal2 does not meet both sides of the gap")
    return gap, direction


def port_layout(gds_path, cell, ports, target):
    """A flat copy of the cell with each port's gap box on its own port layer."""
    layout, top = _read(gds_path, cell)
    gaps = [port_gap(layout, top, port) for port in ports]
    top.flatten(-1, True)
    for other in [c for c in layout.top_cells() if c.cell_index() != top.cell_index()]:
        layout.delete_cell_rec(other.cell_index())
    directions = []
    for number, (gap, direction) in enumerate(gaps):
        layer = FIRST_PORT_LAYER + number
        if layout.find_layer(layer, 0) is not None and not top.shapes(layout.find_layer(layer, 0)).is_empty():
            raise EmError(f"{cell} already has shapes on port layer {layer}/0")
        top.shapes(layout.layer(layer, 0)).insert(gap)
        directions.append((layer, direction))
    layout.write(str(target))
    return directions


# model, solve and read back

def _versions():
    versions = {}
    for key, package in PACKAGES.items():
        try:
            versions[key] = importlib.metadata.version(package)
        except importlib.metadata.PackageNotFoundError:
            raise EmError(f"{package} is not installed (pip install livtank[em])") from None
    return versions


def _build_model(spec_path):
    """Runs in its own process: gds2palace ends the process on an error and keeps gmsh state."""
    spec = json.loads(Path(spec_path).read_text())
    import gmsh
    from gds2palace import gds_reader, simulation_setup, stackup_reader, utilities

    # one meshing thread, set before gds2palace initializes gmsh again (a no-op then),
    # because the multithreaded mesher does not give the same mesh twice
    gmsh.initialize(readConfigFiles=False)
    for option in ("General.NumThreads", "Mesh.MaxNumThreads1D", "Mesh.MaxNumThreads2D",
                   "Mesh.MaxNumThreads3D"):
        gmsh.option.setNumber(option, 1)

    ports = simulation_setup.all_simulation_ports()
    for number, (layer, direction) in enumerate(spec["ports"], start=1):
        ports.add_port(simulation_setup.simulation_port(
            portnumber=number, voltage=1, port_Z0=PORT_Z0, source_layernum=layer,
            target_layername="TopMetal2", direction=direction))

    materials, dielectrics, metals = stackup_reader.read_substrate(utilities.get_stackup_path(STACKUP))
    layers = list(metals.getlayernumbers()) + list(ports.portlayers)
    polygons = gds_reader.read_gds(spec["gds"], layers, purposelist=[0], metals_list=metals,
                                   merge_polygon_size=spec["via_merge_um"], cellname=spec["cell"])

    margin = spec["margin_um"]
    settings = {
        "unit": 1e-6,
        "margin": margin,
        "air_around": [margin, margin, margin, margin, 0, margin],
        "boundary": ["ABC", "ABC", "ABC", "ABC", "PEC", "ABC"],
        "fpoint": spec["frequencies_hz"],
        "adaptive_sweep": False,
        "refined_cellsize": spec["mesh_edge_um"],
        "conductor_model": CONDUCTOR_MODELS[spec["conductor_model"]],
        "order": ORDER,
        "no_gui": True,
        "simulation_ports": ports,
        "materials_list": materials,
        "dielectrics_list": dielectrics,
        "metals_list": metals,
        "layernumbers": layers,
        "allpolygons": polygons,
        "sim_path": spec["model_dir"],
        "model_basename": spec["cell"],
    }
    simulation_setup.create_palace(ports.all_active_excitations(), settings)


def _run_logged(command, cwd, log, hang_guard_s, env, what):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT,
                                    env=env, timeout=hang_guard_s, check=False)
        except subprocess.TimeoutExpired:
            raise EmError(f"{what} did not finish within {hang_guard_s} s; see {log}") from None
    if result.returncode != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-5:])
        raise EmError(f"{what} failed with exit {result.returncode}; see {log}\n{tail}")


def _check_model(model_dir, log, port_count):
    for line in Path(log).read_text(errors="replace").splitlines():
        if "no exterior face found" in line or "could not be matched" in line:
            raise EmError(f"model boundary incomplete: {line.strip()}")
    config_path = Path(model_dir) / "config.json"
    if not config_path.is_file():
        raise EmError(f"gds2palace wrote no {config_path}")
    config = json.loads(config_path.read_text())
    boundaries = config.get("Boundaries", {})
    if not boundaries.get("PEC", {}).get("Attributes"):
        raise EmError("the model has no PEC bottom boundary")
    lumped = boundaries.get("LumpedPort", [])
    if sorted(port["Index"] for port in lumped) != list(range(1, port_count + 1)):
        raise EmError(f"the model has {len(lumped)} lumped ports, {port_count} were drawn")


def read_s(path, port_count, frequencies_hz):
    """S matrices from Palace's port-S.csv, one per requested frequency."""
    path = Path(path)
    if not path.is_file():
        raise EmError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise EmError(f"{path}: empty")
    header = [item.strip() for item in lines[0].split(",")]
    if header[0] != "f (GHz)":
        raise EmError(f"{path}: first column is {header[0]!r}, not f (GHz)")
    columns = {}
    for number in range(1, len(header), 2):
        match = S_COLUMN.match(header[number])
        if not match or number + 1 >= len(header) or not header[number + 1].startswith("arg(S["):
            raise EmError(f"{path}: unexpected column {header[number]!r}")
        columns[(int(match[1]), int(match[2]))] = number
    wanted = {(i, j) for i in range(1, port_count + 1) for j in range(1, port_count + 1)}
    if set(columns) != wanted:
        raise EmError(f"{path}: S columns do not cover {port_count} ports")

    rows = {}
    for line in lines[1:]:
        items = [item.strip() for item in line.split(",")]
        try:
            values = [float(item) for item in items]
        except ValueError:
            raise EmError(f"{path}: unparsed line {line!r}") from None
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise EmError(f"{path}: incomplete line {line!r}")
        frequency = values[0] * 1e9
        if any(math.isclose(frequency, seen, rel_tol=1e-9) for seen in rows):
            raise EmError(f"{path}: frequency {values[0]} GHz listed twice")
        matrix = np.zeros((port_count, port_count), dtype=complex)
        for (i, j), number in columns.items():
            magnitude = 10 ** (values[number] / 20)
            matrix[i - 1, j - 1] = magnitude * np.exp(1j * math.radians(values[number + 1]))
        rows[frequency] = matrix

    matrices = []
    for frequency in frequencies_hz:
        found = [key for key in rows if math.isclose(key, frequency, rel_tol=1e-6)]
        if len(found) != 1:
            raise EmError(f"{path}: no result at {frequency / 1e9:g} GHz")
        matrices.append(rows.pop(found[0]))
    if rows:
        raise EmError(f"{path}: results at frequencies not asked for")
    return matrices


def z_from_s(s_matrices, frequencies_hz, z0=PORT_Z0):
    import skrf

    frequency = skrf.Frequency.from_f(list(frequencies_hz), unit="hz")
    network = skrf.Network(frequency=frequency, s=np.array(s_matrices), z0=z0)
    return tuple(np.array(matrix) for matrix in network.z)


def _check_arguments(ports, frequencies_hz, mesh_edge_um, conductor_model, processes):
    if not ports:
        raise EmError("no ports")
    names = [port.name for port in ports]
    pins = [pin for port in ports for pin in (port.pin_a, port.pin_b)]
    if len(set(names)) != len(names) or len(set(pins)) != len(pins):
        raise EmError("port names and pins must each be unique")
    for name in names:
        if not NAME.match(name):
            raise EmError(f"port name {name!r} must be a letter then letters, digits or _")
    frequencies = list(frequencies_hz)
    if not frequencies or not all(_number(f) and math.isfinite(f) and f > 0 for f in frequencies):
        raise EmError("frequencies must be positive and finite")
    if len(set(frequencies)) != len(frequencies):
        raise EmError("a frequency is listed twice")
    if not (_number(mesh_edge_um) and math.isfinite(mesh_edge_um) and mesh_edge_um > 0):
        raise EmError("the mesh edge must be positive")
    if conductor_model not in CONDUCTOR_MODELS:
        raise EmError(f"conductor model must be one of {', '.join(CONDUCTOR_MODELS)}")
    if not (isinstance(processes, int) and not isinstance(processes, bool) and processes >= 1):
        raise EmError("the process count must be a positive integer")


def run_em(gds_path, cell, ports, frequencies_hz, mesh_edge_um, conductor_model, work_dir,
           processes, margin_um=MARGIN_UM, via_merge_um=0.0):
    """Z matrices of the cell's ports from a Palace run, one per frequency."""
    ports = tuple(ports)
    _check_arguments(ports, frequencies_hz, mesh_edge_um, conductor_model, processes)
    versions = _versions()
    palace = shutil.which("palace")
    if palace is None:
        raise EmError("the palace command is not installed (pip install livtank[em])")

    work_dir = Path(work_dir).resolve()
    model_dir = work_dir / "model"
    if model_dir.exists():
        shutil.rmtree(model_dir)
    model_dir.mkdir(parents=True)
    gds = work_dir / f"{cell}_ports.gds"
    directions = port_layout(gds_path, cell, ports, gds)

    spec = {"gds": str(gds), "cell": cell, "ports": directions,
            "frequencies_hz": [float(f) for f in frequencies_hz],
            "mesh_edge_um": float(mesh_edge_um), "conductor_model": conductor_model,
            "margin_um": float(margin_um), "via_merge_um": float(via_merge_um),
            "model_dir": str(model_dir)}
    spec_path = work_dir / "model_spec.json"
    spec_path.write_text(json.dumps(spec, indent=1))
    env = dict(os.environ, OMP_NUM_THREADS="1",
               PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])))

    start = time.monotonic()

    # model
    _run_logged([sys.executable, "-c",
                 "import sys; from livtank.coil_em import _build_model; _build_model(sys.argv[1])",
                 str(spec_path)], work_dir, work_dir / "build.log", BUILD_HANG_GUARD_S, env,
                "gds2palace")
    _check_model(model_dir, work_dir / "build.log", len(ports))

    # solve
    _run_logged([palace, "--np", str(processes), "config.json"], model_dir,
                work_dir / "palace.log", SOLVE_HANG_GUARD_S, env, "palace")

    run_time = time.monotonic() - start
    s = read_s(model_dir / "output" / cell / "port-S.csv", len(ports), frequencies_hz)
    return EmRun(ports=ports, frequencies_hz=tuple(float(f) for f in frequencies_hz),
                 z=z_from_s(s, frequencies_hz), conductor_model=conductor_model,
                 mesh_edge_um=float(mesh_edge_um), margin_um=float(margin_um), ground=GROUND,
                 processes=processes, run_time_s=run_time, versions=versions, model_dir=model_dir)


def kept_run(layout, cell, ports, frequencies_hz, mesh_edge_um, conductor_model, folder, processes):
    """A candidate's run, solved once and kept in folder until its geometry or frequencies change.

    Runs made one at a time can then go into one report.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{cell}.gds"
    layout.write(str(gds))
    digest = geometry_digest(gds, cell)
    frequencies_hz = tuple(float(f) for f in frequencies_hz)
    kept = folder / f"run_{conductor_model}_{mesh_edge_um:g}um.pickle"
    if kept.exists():
        candidate = pickle.loads(kept.read_bytes())
        if candidate.digest == digest and candidate.run.frequencies_hz == frequencies_hz:
            return candidate
        kept.unlink()
    run = run_em(gds, cell, ports, frequencies_hz, mesh_edge_um, conductor_model,
                 folder / f"{conductor_model}_{mesh_edge_um:g}um", processes)
    candidate = Candidate(cell, digest, run)
    kept.write_bytes(pickle.dumps(candidate))
    return candidate


# figures from Z

def _pairs(names):
    return [f"{first}-{second}" for first, second in itertools.combinations(names, 2)]


def figures(z, frequency_hz, names):
    """L, R and Q per winding and the signed k per pair, from one Z matrix."""
    z = np.asarray(z, dtype=complex)
    if z.shape != (len(names), len(names)):
        raise EmError(f"Z is {z.shape}, not {len(names)} x {len(names)}")
    omega = 2 * math.pi * frequency_hz
    l_h, r_ohm, q, k = {}, {}, {}, {}
    for i, name in enumerate(names):
        zii = z[i, i]
        if not zii.real > 0:
            raise EmError(f"{name} at {frequency_hz / 1e9:g} GHz: Re Z = {zii.real:g} ohm is not positive")
        l_h[name] = float(zii.imag / omega)
        r_ohm[name] = float(zii.real)
        q[name] = float(zii.imag / zii.real)
    for (i, first), (j, second) in itertools.combinations(enumerate(names), 2):
        product = z[i, i].imag * z[j, j].imag
        if not product > 0:
            raise EmError(f"{first} and {second} at {frequency_hz / 1e9:g} GHz are not both inductive")
        # the solver's Z is reciprocal to its accuracy; we take the mean of both mutual terms
        mutual = (z[i, j] + z[j, i]).imag / 2
        k[f"{first}-{second}"] = float(mutual / math.sqrt(product))
    return Point(frequency_hz=float(frequency_hz), l_h=l_h, r_ohm=r_ohm, q=q, k=k)


# report

def _toml_float(value):
    if not (_number(value) and math.isfinite(value)):
        raise EmReportError(f"cannot write {value!r} as a finite number")
    return repr(float(value))


def _significant(value):
    return float(f"{value:.{SIGNIFICANT}g}")


def _toml_table(values):
    if not values:
        return "{}"
    return "{ " + ", ".join(f"{key} = {_toml_float(value)}" for key, value in values.items()) + " }"


def _rounded(point):
    """The point to SIGNIFICANT digits, with Q taken from the rounded L and R."""
    omega = 2 * math.pi * point.frequency_hz
    l_h = {name: _significant(value) for name, value in point.l_h.items()}
    r_ohm = {name: _significant(value) for name, value in point.r_ohm.items()}
    q = {name: _significant(omega * l_h[name] / r_ohm[name]) for name in l_h}
    k = {pair: _significant(value) for pair, value in point.k.items()}
    return Point(frequency_hz=point.frequency_hz, l_h=l_h, r_ohm=r_ohm, q=q, k=k)


def write_report(path, candidates):
    """One report for candidates run with the same settings; read back before it is kept."""
    candidates = list(candidates)
    if not candidates:
        raise EmReportError("no candidates to report")
    first = candidates[0].run

    def settings(run):
        return (run.conductor_model, run.mesh_edge_um, run.margin_um, run.ground,
                run.frequencies_hz, run.processes, run.versions)

    if any(settings(candidate.run) != settings(first) for candidate in candidates):
        raise EmReportError("candidates in one report must share the run settings")
    names = [candidate.name for candidate in candidates]
    if len(set(names)) != len(names) or not all(NAME.match(name) for name in names):
        raise EmReportError("candidate names must be unique letters, digits or _")

    lines = ["[run]",
             f"solver = {json.dumps(SOLVER)}",
             f"stackup = {json.dumps(STACKUP)}",
             f"conductor_model = {json.dumps(first.conductor_model)}",
             f"mesh_edge_um = {_toml_float(first.mesh_edge_um)}",
             f"order = {ORDER}",
             f"ground = {json.dumps(first.ground)}",
             f"margin_um = {_toml_float(first.margin_um)}",
             f"port_z0_ohm = {_toml_float(PORT_Z0)}",
             "frequencies_hz = [" + ", ".join(_toml_float(f) for f in first.frequencies_hz) + "]",
             f"processes = {first.processes}",
             "",
             "[run.versions]"]
    lines += [f"{key} = {json.dumps(first.versions[key])}" for key in PACKAGES]
    lines += ["", "[run.run_time_s]"]
    lines += [f"{candidate.name} = {_toml_float(round(candidate.run.run_time_s, 1))}"
              for candidate in candidates]
    for candidate in candidates:
        windings = [port.name for port in candidate.run.ports]
        lines += ["", "[[candidate]]",
                  f"name = {json.dumps(candidate.name)}",
                  f"digest = {json.dumps(candidate.digest)}",
                  "windings = [" + ", ".join(json.dumps(name) for name in windings) + "]"]
        for frequency, z in zip(candidate.run.frequencies_hz, candidate.run.z):
            point = _rounded(figures(z, frequency, windings))
            lines += ["", "[[candidate.point]]",
                      f"frequency_hz = {_toml_float(frequency)}",
                      f"l_h = {_toml_table(point.l_h)}",
                      f"r_ohm = {_toml_table(point.r_ohm)}",
                      f"q = {_toml_table(point.q)}",
                      f"k = {_toml_table(point.k)}"]
    text = "\n".join(lines) + "\n"

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    staging = path.with_name(path.name + ".new")
    staging.write_text(text)
    read_report(staging)
    staging.replace(path)
    return path


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


class _Reader:
    def __init__(self, path):
        self.path = path

    def fail(self, where, message):
        raise EmReportError(f"{self.path}: {where}: {message}")

    def table(self, parent, key, where):
        if key not in parent:
            self.fail(where, f"missing {key}")
        value = parent[key]
        if not isinstance(value, dict):
            self.fail(where, f"{key} is not a table")
        return value

    def keys(self, table, expected, where):
        missing = [key for key in expected if key not in table]
        if missing:
            self.fail(where, f"missing {', '.join(missing)}")
        unknown = [key for key in table if key not in expected]
        if unknown:
            self.fail(where, f"unknown key {', '.join(unknown)}")

    def finite(self, value, where):
        if not _number(value):
            self.fail(where, f"{value!r} is not a number")
        if not math.isfinite(value):
            self.fail(where, f"{value!r} is not finite")
        return float(value)

    def text(self, value, where):
        if not isinstance(value, str):
            self.fail(where, f"{value!r} is not a string")
        return value

    def frequencies(self, values, where):
        if not isinstance(values, list) or not values:
            self.fail(where, "frequencies_hz must be a list of frequencies")
        found = []
        for value in values:
            frequency = self.finite(value, where)
            if frequency <= 0:
                self.fail(where, f"frequency {frequency!r} is not positive")
            if frequency in found:
                self.fail(where, f"frequency {frequency!r} listed twice")
            found.append(frequency)
        return tuple(found)

    def figures(self, table, names, where):
        if not isinstance(table, dict):
            self.fail(where, "not a table")
        self.keys(table, names, where)
        return {name: self.finite(table[name], f"{where}.{name}") for name in names}

    def run(self, document):
        run = self.table(document, "run", "top")
        self.keys(run, ["solver", "stackup", "conductor_model", "mesh_edge_um", "order", "ground",
                        "margin_um", "port_z0_ohm", "frequencies_hz", "processes", "versions",
                        "run_time_s"], "run")
        if self.text(run["solver"], "run.solver") != SOLVER:
            self.fail("run.solver", f"{run['solver']!r} is not {SOLVER}")
        if self.text(run["conductor_model"], "run.conductor_model") not in CONDUCTOR_MODELS:
            self.fail("run.conductor_model", f"{run['conductor_model']!r} is not one of {', '.join(CONDUCTOR_MODELS)}")
        if self.text(run["ground"], "run.ground") != GROUND:
            self.fail("run.ground", f"{run['ground']!r} is not {GROUND}")
        for key in ("order", "processes"):
            value = run[key]
            if not (isinstance(value, int) and not isinstance(value, bool) and value >= 1):
                self.fail(f"run.{key}", f"{value!r} is not a positive integer")
        for key in ("mesh_edge_um", "margin_um", "port_z0_ohm"):
            if self.finite(run[key], f"run.{key}") <= 0:
                self.fail(f"run.{key}", "not positive")
        versions = self.table(run, "versions", "run")
        self.keys(versions, list(PACKAGES), "run.versions")
        for key in PACKAGES:
            self.text(versions[key], f"run.versions.{key}")
        times = self.table(run, "run_time_s", "run")
        for key, value in times.items():
            if self.finite(value, f"run.run_time_s.{key}") < 0:
                self.fail(f"run.run_time_s.{key}", "negative")
        return RunReport(solver=run["solver"], stackup=self.text(run["stackup"], "run.stackup"),
                         conductor_model=run["conductor_model"],
                         mesh_edge_um=float(run["mesh_edge_um"]), order=run["order"],
                         ground=run["ground"], margin_um=float(run["margin_um"]),
                         port_z0_ohm=float(run["port_z0_ohm"]),
                         frequencies_hz=self.frequencies(run["frequencies_hz"], "run.frequencies_hz"),
                         processes=run["processes"], versions=dict(versions),
                         run_time_s={key: float(value) for key, value in times.items()})

    def point(self, table, windings, where):
        if not isinstance(table, dict):
            self.fail(where, "not a table")
        self.keys(table, ["frequency_hz", "l_h", "r_ohm", "q", "k"], where)
        frequency = self.finite(table["frequency_hz"], f"{where}.frequency_hz")
        where = f"{where} at {frequency / 1e9:g} GHz"
        l_h = self.figures(table["l_h"], windings, f"{where} l_h")
        r_ohm = self.figures(table["r_ohm"], windings, f"{where} r_ohm")
        q = self.figures(table["q"], windings, f"{where} q")
        k = self.figures(table["k"], _pairs(windings), f"{where} k")
        for name in windings:
            if r_ohm[name] <= 0:
                self.fail(f"{where} r_ohm.{name}", f"{r_ohm[name]!r} is not positive")
            expected = 2 * math.pi * frequency * l_h[name] / r_ohm[name]
            if not math.isclose(q[name], expected, rel_tol=Q_TOLERANCE, abs_tol=Q_TOLERANCE):
                self.fail(f"{where} q.{name}", f"{q[name]!r} does not follow from l_h and r_ohm")
        for pair, value in k.items():
            if not -1 < value < 1:
                self.fail(f"{where} k.{pair}", f"{value!r} is outside (-1, 1)")
        return Point(frequency_hz=frequency, l_h=l_h, r_ohm=r_ohm, q=q, k=k)

    def candidate(self, table, frequencies, number):
        where = f"candidate {number}"
        if not isinstance(table, dict):
            self.fail(where, "not a table")
        self.keys(table, ["name", "digest", "windings", "point"], where)
        name = self.text(table["name"], f"{where}.name")
        if not NAME.match(name):
            self.fail(f"{where}.name", f"{name!r} is not a name")
        where = f"candidate {name}"
        digest = self.text(table["digest"], f"{where}.digest")
        if not DIGEST.match(digest):
            self.fail(f"{where}.digest", "not a sha256 hex digest")
        windings = table["windings"]
        if (not isinstance(windings, list) or not windings
                or not all(isinstance(w, str) and NAME.match(w) for w in windings)
                or len(set(windings)) != len(windings)):
            self.fail(f"{where}.windings", "must be a list of distinct names")
        points = table["point"]
        if not isinstance(points, list):
            self.fail(f"{where}.point", "not an array of tables")
        listed = []
        for point in points:
            if not isinstance(point, dict) or "frequency_hz" not in point:
                self.fail(f"{where}.point", "a point without frequency_hz")
            frequency = self.finite(point["frequency_hz"], f"{where}.point.frequency_hz")
            if frequency in listed:
                self.fail(where, f"frequency {frequency!r} listed twice")
            listed.append(frequency)
        read = [self.point(point, windings, where) for point in points]
        if sorted(listed) != sorted(frequencies):
            self.fail(where, "points do not match run.frequencies_hz")
        return CandidateReport(name=name, digest=digest, windings=tuple(windings),
                               points=tuple(sorted(read, key=lambda point: point.frequency_hz)))

    def report(self):
        path = Path(self.path)
        if not path.is_file():
            raise EmReportError(f"{path}: no such file")
        try:
            document = tomllib.loads(path.read_text())
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise EmReportError(f"{path}: {error}") from None
        self.keys(document, ["run", "candidate"], "top")
        run = self.run(document)
        tables = document["candidate"]
        if not isinstance(tables, list) or not tables:
            self.fail("top", "candidate must be a non-empty array of tables")
        candidates = [self.candidate(table, run.frequencies_hz, number)
                      for number, table in enumerate(tables, start=1)]
        names = [candidate.name for candidate in candidates]
        if len(set(names)) != len(names):
            self.fail("top", "candidate names repeat")
        if sorted(run.run_time_s) != sorted(names):
            self.fail("run.run_time_s", "must list each candidate once")
        return Report(run=run, candidates=tuple(candidates))


def read_report(path):
    """The report, or EmReportError on any missing, unknown or ill-formed entry."""
    return _Reader(path).report()

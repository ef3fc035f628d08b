"""Kit LVS of our spiral drawn as inductor2 and as inductor3."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from livtank.layout.coils import spiral  # noqa: E402
from livtank.layout.tech import DBU  # noqa: E402

DECK = Path("ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py")
RUN_TIMEOUT = 600
MATCH = "Congratulations! Netlists match."
NO_MATCH = "Netlists don't match"
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)")
# the extractor's own words when it drops a device
EXTRACTOR_COMPLAINTS = ("don't touch", "should be", "doesn't exist")


class LvsError(RuntimeError):
    """The deck did not run, wrote nothing, or gave no answer we can read."""


@dataclass(frozen=True)
class Case:
    """One spiral, and the kit device with its pins in the order of the kit symbol."""

    name: str
    device: str
    pins: tuple
    turns: int = 2
    width: float = 6
    spacing: float = 2.1
    inner: float = 90

    @property
    def centre_tap(self):
        return self.device == "inductor3"


CASES = (Case("spiral_inductor2", "inductor", ("LA", "LB")),
         Case("spiral_inductor3", "inductor3", ("LA", "LC", "LB")))


@dataclass(frozen=True)
class Device:
    line: str
    name: str
    nets: tuple
    model: str
    parameters: dict


@dataclass(frozen=True)
class Result:
    case: Case
    device: Device
    matched: bool
    reasons: tuple


def schematic(case):
    """The subcircuit with the kit's device line, as the kit symbol netlists it for LVS."""
    return (f".subckt {case.name} {' '.join(sorted(case.pins))}\n"
            f"L1 {' '.join(case.pins)} sub {case.device} w={case.width}u s={case.spacing}u "
            f"d={case.inner}u nr_r={case.turns} m=1\n"
            f".ends {case.name}\n")


def _value(text, line):
    found = NUMBER.fullmatch(text)
    if not found or found.group(2).lower() not in SCALE:
        raise LvsError(f"cannot read the value {text!r} in: {line}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def devices(netlist):
    """Device lines of an extracted netlist; a line we do not understand is an error."""
    lines = []
    for raw in netlist.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LvsError(f"continuation with no line before it: {raw}")
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    found = []
    for line in lines:
        words = line.split()
        if line.startswith("."):
            if words[0].lower() not in (".subckt", ".ends", ".end", ".global"):
                raise LvsError(f"unexpected statement: {line}")
            continue
        positional = [word for word in words if "=" not in word]
        if len(positional) < 3 or words[:len(positional)] != positional:
            raise LvsError(f"unparsed device line: {line}")
        parameters = {}
        for word in words[len(positional):]:
            key, _, text = word.partition("=")
            if not key or not text:
                raise LvsError(f"unparsed parameter {word!r} in: {line}")
            parameters[key] = _value(text, line)
        found.append(Device(line, positional[0], tuple(positional[1:-1]), positional[-1],
                            parameters))
    return found


def the_inductor(found, case, complaints=()):
    """The one device the spiral must extract to, with all four kit parameters."""
    inductors = [device for device in found if device.model.lower() == case.device]
    if not inductors:
        listed = ", ".join(device.model for device in found) or "nothing"
        why = "".join(f"\n  deck: {line}" for line in complaints)
        raise LvsError(f"{case.name}: no {case.device} device extracted (found {listed}){why}")
    if len(found) != 1:
        raise LvsError(f"{case.name}: expected one device, extracted {len(found)}:\n"
                       + "\n".join(device.line for device in found))
    inductor = inductors[0]
    missing = [key for key in ("w", "s", "d", "nr_r") if key not in inductor.parameters]
    if missing:
        raise LvsError(f"{case.name}: extracted {case.device} lacks {', '.join(missing)}: "
                       f"{inductor.line}")
    if len(inductor.nets) != len(case.pins) + 1:
        raise LvsError(f"{case.name}: {case.device} has {len(inductor.nets)} terminals, "
                       f"not {len(case.pins) + 1}: {inductor.line}")
    return inductor


def verdict(log):
    """True for a match, False for a mismatch; a log with neither or both is an error."""
    matched, failed = MATCH in log, NO_MATCH in log
    if matched == failed:
        raise LvsError("the deck's log holds no single match verdict")
    return matched


def _describe_device(device):
    if device is None:
        return "none"
    values = ", ".join(f"{p.name}={device.parameter(p.name):g}"
                       for p in device.device_class().parameter_definitions())
    return f"{device.expanded_name()} {device.device_class().name} ({values})"


def _describe(thing):
    return "none" if thing is None else thing.expanded_name()


def mismatches(lvsdb):
    """What the cross-reference of the deck's database does not pair up."""
    if not lvsdb.is_file():
        raise LvsError(f"no {lvsdb.name} to explain the mismatch")
    database = kdb.LayoutVsSchematic()
    database.read(str(lvsdb))
    xref = database.xref()
    good = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)
    reasons = []
    circuits = list(xref.each_circuit_pair())
    for circuit in circuits:
        for pair in xref.each_device_pair(circuit):
            if pair.status() not in good:
                reasons.append(f"device: layout {_describe_device(pair.first())}, "
                               f"schematic {_describe_device(pair.second())}")
        for kind, pairs in (("net", xref.each_net_pair(circuit)),
                            ("pin", xref.each_pin_pair(circuit))):
            for pair in pairs:
                if pair.status() not in good:
                    reasons.append(f"{kind}: layout {_describe(pair.first())}, "
                                   f"schematic {_describe(pair.second())}")
    if not circuits:
        reasons.append("no circuit was compared")
    return tuple(reasons)


def _tail(path, count=15):
    if not path.is_file():
        return f"(no {path.name})"
    return "\n".join(path.read_text(errors="replace").splitlines()[-count:])


def find_deck(pdk_root):
    if not pdk_root:
        raise LvsError("PDK_ROOT is not set")
    deck = Path(pdk_root) / DECK
    if not deck.is_file():
        raise LvsError(f"no LVS runner at $PDK_ROOT/{DECK}")
    if not shutil.which("klayout"):
        raise LvsError("klayout is not installed; the LVS runner calls it")
    return deck


def run_case(case, folder, deck, python):
    """Draw, netlist and run the kit deck on one spiral in a fresh folder."""
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    home = folder / "home"
    home.mkdir(parents=True)

    layout = kdb.Layout()
    layout.dbu = DBU
    spiral(layout, case.name, case.turns, case.width, case.spacing, case.inner,
           centre_tap=case.centre_tap)
    gds = folder / f"{case.name}.gds"
    layout.write(str(gds))
    netlist = folder / f"{case.name}.cir"
    netlist.write_text(schematic(case))

    # klayout keeps its settings under HOME, so each run gets its own
    environment = dict(os.environ, HOME=str(home), PYTHONDONTWRITEBYTECODE="1")
    run_dir = folder / "lvs"
    log = folder / "run_lvs.log"
    with log.open("w") as output:
        try:
            completed = subprocess.run(
                [python, str(deck), f"--layout={gds}", f"--netlist={netlist}",
                 f"--run_dir={run_dir}", f"--topcell={case.name}", "--run_mode=deep"],
                cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT,
                timeout=RUN_TIMEOUT, check=False)
        except subprocess.TimeoutExpired:
            raise LvsError(f"{case.name}: run_lvs.py hung for {RUN_TIMEOUT} s") from None
    if completed.returncode != 0:
        raise LvsError(f"{case.name}: run_lvs.py exited {completed.returncode}:\n{_tail(log)}")

    extracted = run_dir / f"{case.name}_extracted.cir"
    if not extracted.is_file():
        raise LvsError(f"{case.name}: the deck wrote no extracted netlist:\n{_tail(log)}")
    deck_log = run_dir / f"{case.name}.log"
    if not deck_log.is_file():
        raise LvsError(f"{case.name}: the deck wrote no log")
    deck_text = deck_log.read_text(errors="replace")
    complaints = [line.split(" : ", 1)[-1] for line in deck_text.splitlines()
                  if any(words in line for words in EXTRACTOR_COMPLAINTS)]
    inductor = the_inductor(devices(extracted.read_text()), case, complaints)
    matched = verdict(deck_text)
    reasons = () if matched else mismatches(run_dir / f"{case.name}.lvsdb")
    return Result(case, inductor, matched, reasons)


def report(result):
    case, device = result.case, result.device
    values = device.parameters
    lines = [f"{case.name}: drawn {case.device} w={case.width} s={case.spacing} "
             f"d={case.inner} um, {case.turns} turns",
             f"  extracted: {device.line}",
             f"  {device.model}: w={values['w'] * 1e6:.4g} um s={values['s'] * 1e6:.4g} um "
             f"d={values['d'] * 1e6:.6g} um nr_r={values['nr_r']:g}",
             f"  LVS: {'match' if result.matched else 'no match'}"]
    lines.extend(f"    {reason}" for reason in result.reasons)
    return "\n".join(lines)


def final_line(count, failed):
    """The last line of a run, and whether it passes; `failed` names the cases that did not match."""
    if failed:
        return False, f"FAIL spiral LVS: {len(failed)} of {count} cases fail ({', '.join(failed)})"
    if count == 0:
        return False, "FAIL spiral LVS: no cases ran"
    return True, f"PASS spiral LVS: {count} cases match"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "spiral_lvs",
                        help="work folder, one subfolder a case")
    args = parser.parse_args(argv)

    try:
        deck = find_deck(os.environ.get("PDK_ROOT"))
    except LvsError as error:
        print(f"FAIL spiral LVS: {error}", file=sys.stderr)
        return 1
    python = os.environ.get("PYTHON_EXE") or sys.executable

    failed = []
    for case in CASES:
        try:
            result = run_case(case, args.out / case.name, deck, python)
        except (LvsError, OSError, RuntimeError) as error:
            detail = str(error)
            print(detail if detail.startswith(case.name) else f"{case.name}: {detail}", file=sys.stderr)
            failed.append(case.name)
            continue
        print(report(result))
        if not result.matched:
            print(f"{case.name}: layout and schematic do not match", file=sys.stderr)
            failed.append(case.name)
    passed, line = final_line(len(CASES), failed)
    print(line, file=sys.stdout if passed else sys.stderr)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

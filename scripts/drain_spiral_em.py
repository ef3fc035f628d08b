#!/usr/bin/env python3
"""Field-solver run of the drain spirals of the core study, and its committed report."""

import argparse
import sys
from pathlib import Path

import numpy as np

from livtank import coil_em
from livtank.study import drain

PORTS = (coil_em.Port("l", "LA", "LB"),)
FREQUENCIES = tuple(float(f) for f in np.arange(20e9, 42.5e9, 2e9))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report")
    parser.add_argument("--work", default="build/coil_em/drain")
    parser.add_argument("--only", nargs="*", default=None)
    parser.add_argument("--mesh", type=float, default=2.0, help="edge length in um")
    parser.add_argument("--conductor", default="surface", choices=sorted(coil_em.CONDUCTOR_MODELS))
    parser.add_argument("--processes", type=int, default=4)
    args = parser.parse_args(argv)
    work = Path(args.work)

    # each finished run is kept, so the report can be written from runs made one at a time
    done = []
    for name in args.only or drain.SOLVER_SPIRALS:
        layout, _ = drain.draw(name)
        candidate = coil_em.kept_run(layout, name, PORTS, FREQUENCIES, args.mesh, args.conductor,
                                     work / name, args.processes)
        print(f"{name}: {candidate.run.run_time_s:.0f} s", flush=True)
        done.append(candidate)
    coil_em.write_report(args.report, done)
    print(f"wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Field-solver run of the drain spirals of the core study, and its committed report."""

import argparse
import pickle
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
        folder = work / name
        folder.mkdir(parents=True, exist_ok=True)
        layout, _ = drain.draw(name)
        gds = folder / f"{name}.gds"
        layout.write(str(gds))
        digest = coil_em.geometry_digest(gds, name)
        kept = folder / f"run_{args.conductor}_{args.mesh:g}um.pickle"
        if kept.exists():
            candidate = pickle.loads(kept.read_bytes())
            if candidate.digest != digest or candidate.run.frequencies_hz != FREQUENCIES:
                kept.unlink()
        if not kept.exists():
            run = coil_em.run_em(gds, name, PORTS, FREQUENCIES, args.mesh, args.conductor,
                                 folder / f"{args.conductor}_{args.mesh:g}um", args.processes)
            candidate = coil_em.Candidate(name, digest, run)
            kept.write_bytes(pickle.dumps(candidate))
        print(f"{name}: {candidate.run.run_time_s:.0f} s", flush=True)
        done.append(candidate)
    coil_em.write_report(args.report, done)
    print(f"wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

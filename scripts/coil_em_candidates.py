#!/usr/bin/env python3
"""Field-solver run of every triple-coil candidate, and its committed report."""

import argparse
import sys
from pathlib import Path

from livtank import coil_em
from livtank.cells import coil_candidates

PORTS = (coil_em.Port("p", "pa", "pb"), coil_em.Port("s1", "s1a", "s1b"),
         coil_em.Port("s2", "s2a", "s2b"))
FREQUENCIES = (20e9, 24e9, 28e9)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report")
    parser.add_argument("--work", default="build/coil_em")
    parser.add_argument("--only", nargs="*", default=None)
    parser.add_argument("--mesh", type=float, default=2.0, help="edge length in um")
    parser.add_argument("--conductor", default="volume", choices=sorted(coil_em.CONDUCTOR_MODELS))
    parser.add_argument("--processes", type=int, default=6)
    args = parser.parse_args(argv)
    work = Path(args.work)

    # each finished run is kept, so the report can be written from runs made one at a time
    done = []
    for name in args.only or coil_candidates.CANDIDATES:
        layout, _ = coil_candidates.build(name)
        candidate = coil_em.kept_run(layout, name, PORTS, FREQUENCIES, args.mesh, args.conductor,
                                     work / name, args.processes)
        print(f"{name}: {candidate.run.run_time_s:.0f} s", flush=True)
        done.append(candidate)
    coil_em.write_report(args.report, done)
    print(f"wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

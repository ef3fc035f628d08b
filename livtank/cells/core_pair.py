"""Generator of `core_pair`, the Colpitts core's NMOS pair."""

import argparse
import sys

import klayout.db as kdb

from livtank.cells import WriteError, write_layout
from livtank.layout import tech
from livtank.layout.pair import PairSpec, draw_pair

# first cut: 2 x 40 um at 0.13 um, in fingers of 2.5 um
SPEC = PairSpec(finger_width=2.5, fingers=16, length=0.13, dummies=2)


def build(spec=SPEC, name="core_pair"):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell = draw_pair(layout, name, spec)
    return layout, cell


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    layout, cell = build()
    try:
        write_layout(layout, args.gds)
    except WriteError as error:
        print(f"core_pair: {error}", file=sys.stderr)
        return 1
    print(f"{cell.name}: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Generator of the triple-coil candidates that the tank design study chooses from."""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from livtank import coil
from livtank.cells import WriteError, make_folder, write_layout, write_text
from livtank.layout import tech
from livtank.layout.coils import triple_coil

# primary about 0.65 nH differential, secondaries about 0.3 to 0.6 nH, all in um
# stacked secondary 1 repeats the primary's ring on TopMetal1 and reads 689 pH
CANDIDATES = {
    "coil_concentric": ("concentric",
                        dict(turns=1, width=10, spacing=2.1, inner=250),
                        dict(turns=1, width=8, spacing=2.1, inner=210, port_gap=40),
                        dict(turns=1, width=8, spacing=2.1, inner=170, port_gap=16), ()),
    "coil_concentric_shunt": ("concentric",
                              dict(turns=1, width=10, spacing=2.1, inner=250),
                              dict(turns=1, width=8, spacing=2.1, inner=210, port_gap=40),
                              dict(turns=1, width=8, spacing=2.1, inner=170, port_gap=16),
                              ("p", "s1", "s2")),
    "coil_stacked": ("stacked",
                     dict(turns=1, width=10, spacing=2.1, inner=250, port_gap=30),
                     dict(turns=1, width=10, spacing=2.1, inner=250, metal="TopMetal1",
                          port_gap=30),
                     dict(turns=1, width=8, spacing=2.1, inner=200, port_gap=4), ()),
    "coil_stacked_shunt": ("stacked",
                           dict(turns=1, width=10, spacing=2.1, inner=250, port_gap=30),
                           dict(turns=1, width=10, spacing=2.1, inner=250, metal="TopMetal1",
                                port_gap=30),
                           dict(turns=1, width=8, spacing=2.1, inner=200, port_gap=4), ("s2",)),
    # the primary's crossing passes through secondary 1's gap, which sets the smallest size
    "coil_interleaved": ("interleaved",
                         dict(turns=2, width=6, spacing=2.1, inner=119.6, pitch=16.2, port_gap=34),
                         dict(turns=1, width=6, spacing=2.1, inner=135.8, port_gap=41),
                         dict(turns=1, width=6, spacing=2.1, inner=100, port_gap=16), ()),
}


def build(name):
    arrangement, primary, secondary1, secondary2, shunt = CANDIDATES[name]
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell, _ = triple_coil(layout, name, arrangement, primary, secondary1, secondary2, shunt)
    return layout, cell


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="writes NAME.gds and NAME.model.sp for each candidate")
    parser.add_argument("--only", nargs="*", default=None, choices=list(CANDIDATES))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        make_folder(folder)
        for name in args.only or CANDIDATES:
            layout, cell = build(name)
            gds = folder / f"{name}.gds"
            write_layout(layout, gds)
            model = coil.build_model(coil.read_drawing(layout, cell))
            write_text(folder / f"{name}.model.sp", coil.spice_model(model, source=str(gds)))
            summary = ", ".join(f"{w} {model.inductance[i, i] * 1e12:.0f} pH Q {model.quality(w):.1f}"
                                for i, w in enumerate(model.windings))
            print(f"{name}: {summary}")
    except WriteError as error:
        print(f"coil_candidates: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

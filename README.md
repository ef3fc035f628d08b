# livtank

livtank is a Python library of RF layout primitives for the IHP SG13G2 open
PDK, drawn with klayout.db. It is proved by a 24 GHz CMOS Colpitts VCO with a
triple-coupled LC tank and a cascode driver into 50 ohm, meant as the K-band
LO of a radar front end on a 1.2 V supply.

The primitives are a multi-finger `sg13_lv_nmos` and `sg13_lv_pmos`, a
common-centroid differential pair with dummies, guard rings and substrate-tap
rings. No kit PCell layout is copied. The first cell built from them is
`core_pair`, the NMOS pair of the VCO core (2 x 40 um, L = 0.13 um, in
2.5 um fingers); its design note, "Core pair", is in `doc/`.

## Required tools

- `signoff`, the project's sign-off command. Only a run whose last line is
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on
  the list in `signoff/pending`.
- KLayout with its Python module, xschem, Magic, Netgen and ngspice.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- Python 3.10 or newer.

## Set-up

On a fresh Debian machine, from the repository root:

```
bash scripts/setup-system.sh
python3 -m pip install -e ".[test]"
```

## Build and sign off

```
make signoff
```

This builds every layout into `build/gds/` and every netlist into
`build/xschem/` from source, runs the guard-ring rule, and then
`signoff run signoff/vco.toml`. Figures and logs land in
`build/signoff/vco/`.

## Tests

```
make test
```

It runs the build, pytest and the whole sign-off. CI calls it through
`.ci/run`, which also prints `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `livtank/layout/` | primitives: devices, pair, rings, vias, layout read-back |
| `livtank/cells/` | one generator per cell |
| `xschem/` | schematics and symbols, netlisted by `make` |
| `drc/` | the project's guard-ring rule |
| `signoff/` | `vco.toml`, the locked `vco.limits.toml`, `pending` |
| `tests/` | pytest; `cases/` own inputs, `fixtures/` from elsewhere, `faults/` planted faults |
| `doc/` | design notes and the design review table |

Coils
=====

The tank needs a centre-tapped primary of about 0.6 to 0.8 nH and two
secondaries that couple to it and to each other with a known sign. We draw
every winding ourselves as an octagon on TopMetal2, cross on TopMetal1 where
two conductors meet, and read each drawing back into a lumped model. A field
solver checks the model on the candidates that the design study chooses from.

Windings
--------

A winding is a symmetric octagonal spiral, ``livtank.layout.winding``. Its
rings are split into a left and a right half at the top and bottom. Ring k
crosses to ring k + 1 at the top when k is even and at the bottom when k is
odd, so the ports sit on the outer ring at one side and the electrical centre
lies on the inner ring. One arm of a crossing stays on the winding's metal
and the other passes under it on the other top metal, with a TopVia2 array at
each end (0.9 um vias at 1.96 um pitch, 0.5 um enclosure). A centre tap leaves
the midpoint outward, so it is offered for one and two turns only.

Each straight piece is drawn as one quadrilateral whose ends are mitred to
its neighbours. Axis-parallel edges sit at the centre line plus or minus w/2,
and diagonal edges at a constant x + y or x - y rounded to the 5 nm grid, so
every corner of the merged metal is exactly on grid at 0, 45 or 90 degrees.
Rounding puts the space between the diagonal sides of neighbouring rings up
to about 3 nm below the spacing asked for. The primitive checks its own
result (width and space of each winding on each metal, and separation and
overlap between windings) and refuses a drawing that breaks a rule, so a
spacing of 2.0 um, the TopMetal2 minimum, is refused on a multi-turn winding
and 2.1 um is the smallest that builds.

Spiral
------

``spiral(layout, name, turns, width, spacing, inner, centre_tap)`` (um) draws
the kit's inductor form: the IND marker, PWell block and no-fill layers under
the coil, the text ``inductor2`` or ``inductor3``, and LA, LB (and LC) on the
IND pin layer where the leads cross the marker's edge. The kit's LVS deck
takes LA and LB of an ``inductor3`` on TopMetal1, so with a centre tap the
leads drop to TopMetal1 before their ends. ``make spiral-lvs`` draws a 2-turn
spiral (width 6, spacing 2.1, inner 90 um) both ways, writes a netlist with
the kit's device and runs the kit's KLayout LVS deck in deep mode.

.. list-table:: What the kit's LVS deck extracted (``make spiral-lvs``)
   :header-rows: 1

   * - case
     - device
     - w
     - s
     - d
     - nr_r
     - result
   * - inductor2
     - inductor
     - 6u
     - 2.097u
     - 90.006u
     - 2
     - match
   * - inductor3
     - inductor3
     - 6u
     - 2.097u
     - 90.006u
     - 2
     - match

The deck reads the smallest space, which is the diagonal one, so s shows the
3 nm of rounding. It compares w, s and d within 5 % and does not compare
nr_r. Its netlist writer names the ``inductor2`` device ``1$1``, because its
name table lists ``inductor2`` while the class is called ``inductor``; the
comparison is not affected.

Triple coil
-----------

``triple_coil(layout, name, arrangement, primary, secondary1, secondary2,
shunt)`` places a centre-tapped primary ``p`` and two secondaries ``s1`` and
``s2`` about one centre, symmetric about the y axis, which is the tank's axis.
The primary's leads go down, secondary 1's go up, and secondary 2's go up in
the concentric arrangement and down in the others. A lead that has to pass
another winding's ring on the same metal dives under it on the other metal.
Leads nearer the axis end first, and the pairs outside them turn in with a
short stub to a 6 um gap, so every winding ends in two facing pins
(``pa``/``pb``/``pc``, ``s1a``/``s1b``, ``s2a``/``s2b``) that a port can span
and a capacitor bank can reach. The coil carries the IND marker and the text
``coil3``, which the kit's deck does not extract; the project's own coil
device comes with the coil LVS.

.. list-table:: Arrangements
   :header-rows: 1

   * - arrangement
     - windings
   * - concentric
     - all on TopMetal2, nested: primary outside, secondary 1, secondary 2
   * - stacked
     - secondary 1 on TopMetal1 under the primary, with the same rings;
       secondary 2 inside on TopMetal2
   * - interleaved
     - a 2-turn primary whose turns lie one pitch apart, with the ring of
       secondary 1 between them; the primary's crossing passes through
       secondary 1's gap, and secondary 2 lies inside

A winding that shares its footprint with no other can take a TopMetal1 copy
under each half-ring from corner to corner, tied at both ends by TopVia2
arrays (``shunt=("p", ...)``). Stacked windings cannot take one. The
primitive refuses an unknown arrangement or winding name, windings that do
not nest as the arrangement says, and any overlap or short space.

Lumped model
------------

``livtank.coil`` reads the coil back from the GDS: each quadrilateral on
TopMetal1 or TopMetal2 becomes a centre-line piece with its width, pieces
join where their ends meet or inside a TopVia2 landing, and the pins name the
terminals. Each winding is then walked from pin a to pin b, which fixes the
direction of its current. A TopMetal1 run tied by vias at both ends under a
TopMetal2 run of the same centre line is a shunt of it. A polygon that is not
a quadrilateral, a square piece, an open winding, a stray piece or a missing
pin is refused. The model never sees the generator's parameters.

Inductance follows Greenhouse's method: the sum of the partial
self-inductances of the pieces (Grover's bar formula with length, width and
thickness) and the partial mutual inductances of every pair of pieces. We
take the mutual term of any two pieces from Neumann's formula between four
filaments spread across each width, with the inner integral done exactly and
the outer one by graded Gauss-Legendre quadrature. Pieces on TopMetal1 and
TopMetal2 sit at their own heights. Current from pin a to pin b is positive,
so every k carries the sign of the drawn directions. A centre-tapped winding
is two sections, a to the tap and the tap to b, with their coupling.

Series resistance uses the sheet resistance and its temperature coefficient
(SG13G2 Process Specification, 2.13), with the current in a skin of depth
delta around the perimeter of the strip at 24 GHz: R = rho l / (2 delta
(w + t - 2 delta)). TopVia2 arrays add 1.1 ohm per via (2.14), shared over
the array. A shunted piece is its TopMetal2 and TopMetal1 strips in parallel,
with the TopMetal2 centre line for inductance.

Each winding's metal area sees the silicon through the oxide (relative
permittivity 4.1, bottoms 6.43 um and 11.23 um above the silicon for
TopMetal1 and TopMetal2, from the layer thicknesses of 2.16 and 400 nm of
STI). Under the oxide, the silicon (50 ohm cm, 2.13) is a lossy dielectric
down to a grounded backside 183.87 um below, the depth of the field solver's
stackup. A 10 um strip that high above its ground spreads its field far
beyond its width, so the silicon's C per length follows Hammerstad's
microstrip formula for a narrow strip with an effective permittivity of
(11.9 + 1)/2, and its R follows from the silicon's dielectric relaxation time
eps/sigma. Each winding is taken alone for this. The backside ground also
mirrors every current, so each partial inductance is less that of the
piece's image. Windings on different metals that overlap couple through the
2.8 um isolator between TopMetal1 and TopMetal2 (2.16), and parallel
neighbours on one metal couple through their side walls; each such
capacitance is placed between the nearest of the a, middle and b nodes of
the two windings. A neighbouring winding's metal also carries eddy
currents. We take each neighbour piece as a strip that expels the normal
field, with the current crowded into a skin at its edges, which gives a loss
per length of Rs a (ln(2a/delta) - 2) <H^2> for a half-width a and the mean
square normal field across the strip from Biot-Savart. This adds a few
milliohms to tens of milliohms on the candidates.

Every winding is two sections, a to its middle and the middle to b (the
middle is the centre tap where there is one), each an R and an L, with a K
element between every pair of sections.

``spice_model`` writes the model as one subcircuit named ``coilmodel_`` and
the cell name, which no cell uses. Resistors are expressions of
``metal_res`` and ``temper``, with the skin depth recomputed from the
resistivity at temperature, so the corners move them. The first lines name
the geometry's sha256, and ``check_model`` refuses a model whose geometry is
not the drawing's. ``make coils`` writes every candidate's GDS and model into
``build/coils``.

The model's hand checks, run by pytest: a closed one-turn octagon of 100 um
(10 um wide) against the circular loop of equal area, mu0 R (ln(8R/a) - 2)
with a = 0.2235 (w + t), gives 195 pH against 190 pH; the k of two loops
against Maxwell's coaxial filaments gives 0.595 against 0.621 for two equal
loops on TopMetal2 and TopMetal1, 0.298 against 0.301 and 0.196 against
0.198 for concentric loops on TopMetal2. ngspice of the written subcircuit at
2 GHz gives the primary's L within 1 % and its R within 2 % of the Python
model.

Field solver
------------

The second method is the kit's EM route (EM Simulation Overview, the
gds2palace workflow): ``livtank.coil_em`` adds a lumped port between the two
pins of each winding, builds the model with gds2palace and its SG13G2
stackup, and runs Palace directly (``palace --np 6 config.json``). The bottom
of the box is a perfect conductor on the substrate's backside. gmsh meshes
with one thread, so the mesh repeats. Z comes from the S-parameters, and L, R,
Q and the signed k from Z, with each port from pin a to pin b and the other
ports open. ``make coil-em`` runs every candidate with surface-impedance
conductors at a 2 um edge (``doc/coil_em/surface.toml``) and the concentric
candidate with conductors solved as volumes at a 3 um edge
(``doc/coil_em/volume.toml``), at 20, 24 and 28 GHz on 6 processes. The
reports hold the settings, versions and run times. It needs
``pip install -e ".[em]"`` and runs outside CI. The mesh was not refined
further, so the solver's own mesh error on the 2.1 um gaps between windings
is not known.

``make coil-check``, run by pytest in CI, rebuilds each candidate, refuses a
report whose geometry digest is not the drawing's, and compares the model
with the solver at 24 GHz: L within 5 %, Q within 15 % (volume conductors
only, because surface impedance overstates top-metal Q) and k within 0.03.
The model's figures for this come from its own subcircuit, run in ngspice
with the same open ports, so its capacitances count as the solver's do.

Candidates
----------

Each candidate is sized for a primary of about 0.65 nH and secondaries of 0.3
to 0.6 nH at low frequency (``livtank/cells/coil_candidates.py``). Secondary 1
of the stacked candidates is the exception. It repeats the primary's ring on
TopMetal1 and reads 689 pH (column "L0 model" below). The interleaved
arrangement cannot be drawn smaller: the primary's crossing must pass through
secondary 1's gap and that gap's leads must clear the primary's corners, so its
primary is 1.0 nH. The tables below are generated from the reports and the
model by ``make coil-figures``.

.. include:: coils/candidates.rst

Findings
--------

The model does not yet agree with the solver, and no correction is fitted
to it yet, so ``make coil-check`` fails and the row
``livtank:coil:model_agreement`` stays in ``signoff/pending``. From the runs
above, at 24 GHz:

- L and k of the two solver runs of the concentric candidate agree within
  0.3 % and 0.002, so the surface runs can be taken for L and k on every
  candidate. Q differs: 20.2, 17.5 and 18.3 with volume conductors against
  25.0, 21.7 and 22.8 with surface impedance, about 24 % higher, within the
  18 to 30 % that the gds2palace notes give for top metals.
- The solver's L rises much faster with frequency than the model's (the
  concentric primary reads 702, 754 and 829 pH at 20, 24 and 28 GHz), and
  its k grows in magnitude with it. Extrapolated to low frequency with a
  term in f squared through the 20 and 28 GHz points, the concentric
  candidate's k meets the model's partial-inductance k within 0.02, while
  its L lies 9 to 13 % below the model's (570, 559 and 446 pH against 654,
  631 and 488 pH). The coils therefore carry more capacitance, mainly between
  windings and to the silicon, than the model gives them, and with the other
  ports open that capacitance moves L and k. The stacked candidate, whose
  primary and secondary 1 overlap across the 2.8 um isolator, shows it most:
  its primary reads 1552 pH at 24 GHz and 4142 pH at 28 GHz, close to a
  self-resonance, against 973 pH in the model.
- The solver's Q falls from 20 to 28 GHz on most windings and barely moves
  when the TopMetal1 shunt is added (concentric primary 25.0 without and
  24.3 with it, surface impedance), while the model's Q doubles from 40.8 to
  60.5. Loss in the silicon and the epitaxial layer, which the model takes
  only through its shunt network, dominates the solver's R at these
  frequencies. The shunt therefore shows no Q gain in the solver.

The next step for the model is a fitted description of the coupling
capacitance and the silicon loss, checked on the same reports; the study
should take L, Q and k from the solver's figures in the table until then.

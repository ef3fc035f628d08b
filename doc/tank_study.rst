Tank analysis
=============

The VCO's tank is a primary coil Lp coupled to two secondaries Ls1 and Ls2,
each closed by its capacitance Cs (Triple-Coupled LC Tanks, Section II.A,
Fig. 2). Switching Cs moves the inductance that the secondaries reflect into
the primary, and with it the frequency. ``livtank.tank`` gives the primary's
input impedance in two forms:

- ``exact``: Eq. (2), evaluated from complex impedances with no
  simplification. We take its first and last coupling terms over one
  denominator, which is the same expression and stays finite where S2 is
  zero.
- ``simplified``: Eq. (8) and (9) as printed, with Q from Eq. (10). The
  printed form has one secondary, so unequal secondaries are taken at the
  mean of their Rs and of their reactance wLs - 1/(wCs).

Both take Lp, Ls1, Ls2, Rp, Rs1, Rs2, Cs1, Cs2, the frequency and a signed
coupling (k12, k13, k23). They refuse a coupling of magnitude 1 or more, an
L or C that is not positive, a negative R and a frequency that is not
positive.

Sign of the coupling
--------------------

We write k as ngspice's K element does: a positive k puts +jwM into the
impedance matrix. The paper's Eq. (1) writes -jwM, which is every k negated
(``Coupling.paper``). Only the sign of the product k12 k13 k23 changes the
result, because it sets the sign of the one term of Eq. (2) that is odd in M.
In the tables, ``pos`` and ``neg`` name that product's sign, and ``neg`` is
the paper's sign.

The sign matters. At Cs = 200 fF, Rs = 1 ohm and k = 0.4 on all three
couplings, the tank reads Q = 18.4 and L = 139.8 pH with a positive product
and Q = 23.3 and L = 120.0 pH with a negative one. The coil work must
therefore report each k with its sign, and the design study takes the sign
from the drawn winding.

Passivity
---------

The coils are passive only while the coupling matrix (ones on the diagonal,
the k off it) is positive definite. With one k on all three couplings and the
paper's sign its eigenvalues are 1 - 2k, 1 + k and 1 + k, so the paper's
Fig. 5 leaves the passive set at k = 0.5. With k12 = k13 = k and k23 held,
the bound is 2k\ :sup:`2` < 1 + k23. A matrix that is not positive definite
is refused on the design path (``passive_only=True``, the default). The
reproduction of the paper below evaluates such points too, marks them
``passive = no`` in the tables with the matrix's least eigenvalue, and draws
them dashed. A coupling on the bound itself is singular and counts as not
passive.

The reference design reports k of about 0.65 (Triple-Coupled LC Tanks,
Section III). With the paper's sign that cannot hold on all three couplings
at once. It can hold on k12 and k13 with k23 = 0.1 (bound 0.742) or
k23 = -0.1 (bound 0.671).

Results
-------

Every table and plot below was made by ``make tank-figures``
(``doc/tank_figures.py``), which runs ngspice on every point, writes
``doc/tank/``, and fails if the exact form is off ngspice by more than 2 % in
Q or L at any point. CI runs the same generator and compares its tables with
the committed ones. The ngspice deck holds three inductors with K elements,
each secondary closed through its Rs and Cs and tied to ground at one node
through 1 Gohm, so the operating point has a DC path while no AC current
flows in the tie. It prints the primary's impedance for a 1 A AC source.

.. include:: tank/summary.rst

The exact form agrees with ngspice to rounding at every point, passive or
not, because both solve the same linear network.

.. figure:: tank/q_vs_k.png

   Q_triple against k at 24 GHz (Fig. 5 of the paper): Rp = 0.65 ohm,
   Rs = 1 ohm, Lp = Ls = 100 pH, Cs = 100 fF. Lines are Eq. (2), crosses
   Eq. (8) to (10). Table ``doc/tank/q_vs_k.csv``.

At Cs = 100 fF the secondaries are far below resonance (w\ :sup:`2` Ls Cs =
0.23), so coupling raises Q only slowly, from 23.2 with no coupling to 24.6
at k = 0.45 and 27.3 at k = 0.9 with the positive product. The sign changes
Q by less than 0.1 over the passive range but L by 3 pH at k = 0.45.

.. figure:: tank/rs_sweep.png

   Q_triple and L_triple against Rs at Cs = 200 fF (Fig. 6 of the paper),
   for k = 0.4 on all couplings and for k12 = k13 = 0.65 with
   k23 = +-0.1. Table ``doc/tank/rs_sweep.csv``.

Secondary loss costs Q quickly. With k12 = k13 = 0.65 and k23 = 0.1, Q falls
from 32.3 at Rs = 0.25 ohm to 19.8 at 1 ohm and 7.9 at 4 ohm, while L moves
by only 2 %. The switches of the secondary banks add to Rs, which is why the
plan holds their Cs ratio near 2.5.

.. figure:: tank/cs_sweep.png

   L_triple against Cs at Rs = 1 ohm for k12 = k13 = 0.2, 0.4 and 0.6, with
   k23 = +-0.1 (Fig. 7 of the paper). Table ``doc/tank/cs_sweep.csv``.

L rises steeply as Cs approaches the secondaries' resonance. At k = 0.6 and
k23 = 0.1 it goes from 107 pH at 40 fF to 165 pH at 200 fF and 348 pH at
320 fF, but Q falls from 25.7 at 100 fF to 20.0 at 200 fF and 5.4 at
320 fF. Tuning range bought near resonance is paid for in Q, which supports
keeping w\ :sup:`2` Ls Cs at about 0.5 or less (Cs of 220 fF here).

The simplified form
-------------------

Eq. (8) to (10) keep only the first order of Rs, and we report their error
rather than force it to agree. They are within 0.03 % of the exact form at
Cs = 100 fF. Toward large Rs and toward the secondaries' resonance they
drift, to 4 % in Q at Rs = 4 ohm and 5 % in L at Cs = 320 fF. With unequal
secondaries the printed form does not apply, and the mean secondary misses
by 37 % in Q at the point ``unequal_secondaries_pos``. The design study
therefore uses the exact form, and the simplified one only for insight.

Checks
------

``make tank-check`` runs the fixed points of ``tests/cases/tank_points.csv``
(both signs, Cs of 100 and 200 fF, unequal couplings and unequal
secondaries, one point that is not passive) through ngspice and fails on a
point more than 2 % off in Q or L. pytest runs the same comparison in CI.
The hand checks in ``tests/test_tank.py`` hold the exact form to Rp + jwLp
with no coupling, to the classical reflected impedance w\ :sup:`2`
M\ :sup:`2` / S1 with k12 alone, to a direct solve of Eq. (1), and to the
same result with the secondaries swapped. Flipping one k's sign flips only
the cross term, and the passive bound is met just inside and refused just
outside.

Core pair
=========

``core_pair`` is the NMOS pair of the differential Colpitts core. Each side is
an ``sg13_lv_nmos`` of 40 um at L = 0.13 um, drawn as 16 fingers of 2.5 um.
This is the plan's first-cut size. The tank study will change it, so the
generator takes the width per finger, the fingers per side, the length and
the dummy fingers as parameters (``livtank.cells.core_pair.SPEC``).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - ``ga``, ``gb``
     - Metal2
     - gates of side A and side B
   * - ``da``, ``db``
     - Metal2
     - drains
   * - ``sa``, ``sb``
     - Metal2
     - sources, kept apart because each side has its own C2 and feed
   * - ``vss``
     - Metal1
     - guard ring and body of every device

Floor plan
----------

The fingers are grouped into two-finger units (source, gate, drain, gate,
source), each on its own Activ island. Separate islands are needed because
the two sources are different nets, so A and B units cannot share a
diffusion. Eight units per side sit in one row in the order ABBA ABBA ABBA
ABBA, which puts both centroids on the same point. A unit of side B is the
same cell as a unit of side A, mirrored about the row's centre line. Side A
has its gate bar and gate bus above the row and its drain and source buses
below, and side B is the mirror image. Each gate therefore reaches its bus
through the same length of metal, and so does each drain.

A two-finger dummy unit closes each end of the row. Its gate, source and
drain are all tied to the guard ring, so LVS drops it as a shorted device.
The p+ guard ring lies 0.6 um outside the buses and is 0.6 um wide, fully
contacted and covered by Metal1. The buses continue over the ring to the cell
edge on both sides, so the level above can connect from either side.

Checks
------

The figures below come from ``signoff run signoff/vco.toml`` on this
layout, which passed drc, lvs and pex for ``core_pair``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cell size (generator)
     - 33.02 um x 12.36 um
   * - ``core_pair.area_um2``
     - 408.13
   * - extracted devices
     - 32 fingers and 4 dummy fingers, matched as 2 devices
   * - wiring capacitance (pex, ``rc``)
     - 57.77 fF in 283 resistor segments

The project's own checks read the drawn shapes back. ``drc/guard_ring.py``
(``make check-guard-ring``) fails unless every gate of the named cell lies
inside a closed, contacted tap ring of the right type with closed Metal1.
``livtank.layout.inspect.pair_balance`` traces each gate net from its label
down the metal stack, through the contacts and the poly, and compares the gate
area and centroid of the two sides. It fails if the two gates turn out to be
one net. On ``core_pair`` both sides have
5.2 um\ :sup:`2` of gate and the centroids coincide (pytest
``tests/test_balance.py``).

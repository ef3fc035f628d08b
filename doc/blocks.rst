Blocks still to be built
========================

These notes describe the parts of the VCO that are not drawn yet, with the
rules that the plan review and the second review added to them. Each part
has a row in ``signoff/pending`` until it exists and its test runs.

vco_core
--------

The core holds ``core_pair``, C1 and C2 in cmim, the source feed chosen by
the tank study, the fine varactor segments, the switched banks of the
secondaries and of the primary with their bias resistors, the secondaries'
DC ties and the enable.

Every switch of a bank is biased through resistors on its drain and source.
The off-state level is not vdd by default. The drain of an off switch must
never rise more than 1.6 V above its gate (VGD_MAX and VDS_MAX of the lv MOS
model parameters), and its node must not fall below the gate. At a 1.2 V
swing with an on/off ratio of 2.5 that leaves an off bias between 0.72 V and
0.88 V, so the tank study chooses the off bias and the swing together.

vco_bias
--------

The bias cell mirrors ``iref`` into the centre-tap bias of the core and into
a gate bias for the driver. Both outputs are gated by ``en``, so that with
``en`` low the core and the driver draw only leakage from ``vdd`` and
``vdd_drv``.

lo_driver
---------

The driver is a differential-in cascode with a spiral load and a series and
shunt match to one 50 ohm output. Its gates are coupled to the core's drains
through cmim and biased from ``vco_bias``, never directly from the drains.

Benches
-------

The startup bench finds every zero-phase crossing of the loop gain at every
code and corner. The wanted mode needs gm/gm_crit of 2 or more, and every
other mode a loop gain below one. The figure is gm at nominal bias over gm
at the bias where the core and coil together have zero net small-signal
conductance at resonance, with gm read from the extracted devices, so bank
and varactor loss count as tank loss.

The tuning bench adds transients with live code changes in both directions
and fails if the LO leaves the wanted mode. At ff_cold it records the peak
Vgs, Vgd and Vds of every lv device and fails above 1.6 V.

The pnoise bench reads each noise source's density at the tank frequency for
the ISF and also at 1 MHz, times the ISF mean, with ``vco_bias`` included. The
slow part is checked on its own by stepping the DC value of each bias node
and reading the frequency change. At 600 MHz/V, 24 nV/rtHz on a bias node is
-99.8 dBc/Hz at 1 MHz by itself (``doc/review_checks.py``).

An en-low run limits the ``vdd`` and ``vdd_drv`` currents.

A make target outside CI runs every bench on the whole extracted ``vco`` at
the three corners and at every crossing, holds the results to the rows, and
lists each miss in ``signoff/pending``.

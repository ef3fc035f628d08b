Design review
=============

This table tracks the findings of the plan review (R1 to R10) and the cases
of a second review of the plan (S1 to S6). Each entry gives the case that
fails, how much it matters, the fix now in the plan, and the test or run that
will show it gone. So far only the core NMOS pair ``core_pair`` is built
(layout, schematic, and signoff DRC, LVS and extraction) together with the
guard-ring rule check, so every test below waits for a part that does not
exist yet and is marked pending. Each pending part also has its row in
``signoff/pending``.

The second review's cases were found by reading the plan, and none of the
blocks they concern can be simulated yet. We therefore checked each one with
the shortest hand calculation that decides it, in ``doc/review_checks.py``,
and quote its results in the table. A case that holds is written into the
description of the part it concerns and kept on the signoff pending list
under the key ``livtank:review:S1`` to ``livtank:review:S6`` until that part
and its test exist.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Reaching 21.9 to 26.7 GHz through the reflected inductance alone needs
       a Cs ratio of 4.5 to 7.8 on the secondaries. An lv NMOS switch has
       Ron Coff near 0.36 ps at tt and 0.55 ps at ss_hot, so an on unit has a
       Q of 9 and 6. With that bank, Triple-Coupled LC Tanks, Section II.A,
       Eq. (2) gives a code-0 tank Q of 7 at tt and about 5 at ss_hot, where
       start-up needs 12.
     - Blocks the specification.
     - The secondary banks keep a Cs on/off ratio near 2.5, and a switched
       cmim bank across the primary provides the rest of the coarse range.
       The tank study models each unit with Ron and Coff per corner and sets
       the split between the banks by the worst-code Q at ss_hot.
     - The tank study's table of Q_triple and frequency at every code and
       corner, and ``startup.gm_ratio_min`` with the code and corner where
       it occurs. Pending (tank study, ``vco_core``, ``tank_coil``).
   * - R2
     - The start-up margin was set at tt and counted gm alone. The body sits
       at ground while the source follows the gate, so gmb and gds remove
       about 2 mS from a 40 um pair (14.7 mS at tt, 12.6 mS at ss_hot, 2 mA).
       At 800 ohm per side the margin is 2.5 at tt and only 1.3 at ss_hot.
     - Blocks the specification.
     - The budget is gm - gmb - gds over gm_crit of at least 2.3 at ss_hot
       and the worst code, which needs Rp near 1.1 kohm per side at tt. The
       study reaches it through tank Q, L, the drain network's boost
       (Triple-Coupled LC Tanks, Section II.C, Eq. (12)) or the source feed.
     - ``startup.gm_ratio_min`` at ss_hot in CI, and the second method
       (bias lowered until oscillation fails) at tt and ss_hot. Pending
       (startup bench, ``vco_core``).
   * - R3
     - With C1 = C2 the source carries half the gate swing. A 0.3 V peak
       gate swing over a tail with 0.2 V needs the gate at 1.13 V at ss_hot
       and 1.18 V at the slow, cold, 1.08 V crossing, which is above the
       supply. With the centre tap at the rail the swing drops to 0.22 V and
       0.13 V peak.
     - Degrades a margin, and causes R4.
     - The study picks the source feed at those two points from a
       degeneration inductor with a replica-biased centre tap (the reference
       design's Le, Triple-Coupled LC Tanks, Section II), a wider pair at
       lower current density, or a tail budgeted into triode at the trough.
     - An operating point and a settled transient of ``vco_core`` at ss_hot
       and at the slow, cold, 1.08 V crossing, printing the centre-tap
       voltage and the least feed voltage over a cycle. Pending
       (``vco_core``).
   * - R4
     - The large-signal slope of an inversion-mode varactor grows as the
       swing shrinks (9.3, 14.7 and 17.4 fF/V at 0.44, 0.24 and 0.15 V on
       ss, 125 C). A peak KVCO of 800 MHz/V at tt becomes about 1020 MHz/V
       at ss_hot. A fine range sized for 1.3 steps at tt leaves 9 to 12 %
       overlap at ss_hot, and the fine range differs 2x between the lowest
       and highest code.
     - Blocks the specification.
     - Peak KVCO is budgeted at the smallest-swing corner, about 600 MHz/V
       at tt. The varactor is split into segments at staggered bias, the
       segments drop out with the upper coarse bits, and the fine range is
       sized at the lowest code at ss_hot.
     - The tuning bench at the three corners and at the slow, cold, 1.08 V
       crossing, on a 0.05 V vtune grid around the transition. Pending
       (tuning bench, ``vco_core``).
   * - R5
     - A secondary closed only by cmim has no DC path. An ngspice deck of
       such a loop coupled to a biased primary stops with "singular matrix"
       and its AC analysis aborts, so the loop-gain and noise benches cannot
       run. In silicon an off switch node is held only by its junction,
       which the swing forward-biases every cycle.
     - Blocks the specification.
     - Each secondary's midpoint is tied to vss through a high-value rppd,
       and each switch has its drain and source biased through resistors.
       Both are in the schematic and in the coil model. The off-state bias
       level is reopened by S6.
     - An operating point of ``vco_core`` with the coil model at the three
       corners, failing on a singular matrix or an aborted analysis, and a
       code-15 transient at ff_cold printing the least voltage on every
       switch node. Pending (``vco_core``, coil model).
   * - R6
     - The orientation point of 2 x 2.2 mA is already 4.4 mA at tt. At
       ff_cold it rises by about 15 %, and the bias branches take the total
       over 5.0 mA. Buying the R2 margin with current would need 4.2 mA per
       side.
     - Blocks the specification.
     - The current is budgeted at ff_cold with the bias branches included
       (4.7 mA), about 1.8 mA per side at tt, with a mirror that copies the
       feed's drain voltage. The missing gm comes from Rp, not from current.
     - ``startup.core_ma`` at ff_cold while oscillating, compared once with
       a hand sum of the branch currents. Pending (startup bench,
       ``vco_core``, ``vco_bias``).
   * - R7
     - A PSP device costs about 18 us per 1 ps step. One ISF run of a
       40-device core takes about 5 minutes, and 40 phase-noise samples with
       the other benches and the faults add up to about 250 CPU-minutes. That
       fits the 60-minute CI only with five or more runs in parallel.
     - Process risk.
     - Each bench is timed at tt when it is written and given its
       ``minutes``. The sampled ISF covers the sources that carry 90 % of
       the tt noise with 16 phases over the conduction window and says so.
       Multi-finger devices stay single devices.
     - A whole ``signoff run`` on the CI machine with the per-bench times
       summed from ``report.json`` and kept in the docs with that run.
       Pending (benches).
   * - R8
     - The claim was that signoff reads a drawn spiral as a wire, so the
       driver's LVS could never pass and the output-short fault could never
       fail LVS. It does not hold as stated. Where a schematic holds a kit
       inductor, signoff runs the kit's KLayout deck, which extracts the
       spiral as a device, and prints a note. The part that stands is that a
       deck which instantiates a listed cell by name gets that cell's
       extraction.
     - Process risk.
     - Coil models take names that differ from every cell name and are
       loaded through ``[spice] include``. If the first run on ``lo_driver``
       does not show the note and a clean match, the spiral moves to a cell
       of its own with a ``tool:`` row.
     - ``signoff run signoff/vco.toml --only lvs`` on a clean ``lo_driver``,
       and the output-short patch failing both LVS and
       ``spec:driver_output``. Pending (``lo_driver``).
   * - R9
     - The channel noise of a 200/0.5 um tail at 2.2 mA reaches the gate at
       half its value and adds 4kT x 6.2 mS against the tank's
       4kT x 1.25 mS. The noise factor is then about 6.5, and the phase
       noise about -96 dBc/Hz at tt and mid code, against the -100 dBc/Hz
       row.
     - Blocks the specification.
     - The source feed carries only DC at the tank frequency. A degeneration
       inductor Le with a large capacitor on the tail's drain is used, with
       Le's reactance well above that of C2 from 22 to 27 GHz (2 nH gives
       300 ohm against 66 ohm for 100 fF). Triple-Coupled LC Tanks,
       Section II.B, Eq. (11) shows how the device noise enters.
     - The pnoise bench at tt and mid code, printing each device's share.
       The tail must carry less than 20 % and the trnoise check must agree
       within 2 dB. Pending (pnoise bench, ``vco_core``).
   * - R10
     - The coil spacing is widened in the generator to clear a DRC error.
       The GDS and the coil LVS follow, but the benches read a committed
       model, and signoff cannot judge the coil. The tuning, startup and
       pnoise rows then pass on a coil that is no longer drawn. A move of k
       from 0.60 to 0.65 (the reference design reports about 0.65,
       Triple-Coupled LC Tanks, Section III) shifts the frequency by about
       480 MHz.
     - Process risk.
     - The coil model is generated into ``build/`` from the built GDS with
       the winding parameters that the project's LVS reports, and
       ``[spice] include`` points at the built file. ``metal_res`` and the
       temperature coefficient stay expressions in the model.
     - A fault patch that changes only the coil spacing must move
       ``tuning.f_low_ghz`` or fail the run, and a pytest compares the
       model's geometry with the LVS device parameters. Pending (coil model,
       ``tank_coil``, project LVS deck).

Second review
-------------

Each check below quotes the output of ``doc/review_checks.py``, and S1 also
the output of ``benches/review/s1_modes.sp`` (both run by
``make review-checks``). Status is
"not built yet" where the case holds and its part does not exist, "still
open (listed)" where the case holds without a chosen fix, and "wrong" where
the calculation does not support it.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 22 20 15 8

   * - Case
     - Failing case
     - Severity
     - Check
     - Fix
     - Covered by
     - Status
   * - S1
     - The coupled tank has a second mode. If it also has a loop gain above
       one, the mode the LO settles in depends on the starting state. A bench
       that starts each code from rest may always find the lower mode and
       pass, while a live code change or another enable edge leaves the LO
       in the upper mode. The start-up figure also assumes a single
       zero-phase crossing.
     - Blocks the specification.
     - With the primary alone at 27.9 GHz, the two secondaries lumped into
       one at 29 GHz and k = 0.4, the modes fall at 24.0 and 36.8 GHz (the
       same coupled structure as Triple-Coupled LC Tanks, Section II.A,
       Eq. (1)). At equal Q the upper mode presents 0.54 of the lower mode's
       resistance at the primary, so a margin of 2.3 leaves a loop gain of
       1.24 at 36.8 GHz. An ngspice AC run of the same two resonators at
       a resonator Q of 15 (``benches/review/s1_modes.sp``) puts the modes at
       24.0 and 37.0 GHz. It shows that the ratio depends on where the loss
       sits. With the loss in series with the coils it is 0.37, because the
       upper mode's opposed coil currents carry more current for the same
       stored energy. With the loss in parallel it is 0.83. The loop gain at
       the upper mode is then 0.85 to 1.9 before the core's own roll-off, so
       the case can hold and only the bench can decide it.
     - The startup bench finds every zero-phase crossing at every code and
       corner and requires a loop gain below one at each unwanted mode. The
       tuning bench adds transients with live code changes in both
       directions and fails if the LO leaves the wanted mode.
     - Startup and tuning benches. Pending (``vco_core``, ``tank_coil``,
       benches).
     - Not built yet.
   * - S2
     - The loop through the pair, C1 and C2 closes inside ``vco_core``,
       which signoff replaces with its extraction, so a bench can break the
       loop only at the coil pins. The bank and varactor loss then counts
       against the core instead of adding to the tank loss. A break at the
       gate in the schematic gives a figure that cannot reach 2 at all. The
       second method has no stated tolerance.
     - Process risk.
     - With 0.6 of the loss in the coil, 0.4 in the banks and varactors,
       and a true ratio of 1.7, the coil-pin break reads
       (1.7 - 0.4) / 0.6 = 2.17 and passes. A break at the gate with
       C1 = C2 reads 2r / (1 + r), which is 1.26 for r = 1.7 and 1.33 for
       r = 2. The plan review already found 1.96 by loop gain where
       gm over 4/Rp gives 1.43. The case holds for the plan.
     - The figure is gm at nominal bias over gm at the bias where core and
       coil together have zero net small-signal conductance at resonance,
       at every code, with gm read from the extracted devices. The second
       method states its tolerance.
     - Startup bench. Pending (``vco_core``, ``tank_coil``, startup bench).
     - Not built yet.
   * - S3
     - The specification covers every MOS and passive corner and runs the
       crossings outside CI, but the plan names no such run, and the whole
       extracted ``vco`` runs only at tt. A core that starts at the three CI
       corners can fail to start, or exceed 900 MHz/V, at a crossing with
       every row passing.
     - Process risk.
     - A 2 % frequency drop from top-level wiring takes 26.7 GHz to
       26.17 GHz at tt, which still passes, and a cell-level 25.5 GHz at
       ss_hot to 24.99 GHz, which misses ``band_high`` and is never run.
       The case holds in part. The plan review's tests for R3 and R4 already
       run the core's operating point and the tuning bench at the slow,
       cold, 1.08 V crossing, so the claim that no crossing is run after the
       study is too strong. Start-up, power, the other crossings and the
       whole ``vco`` away from tt have no run.
     - A make target outside CI runs every bench on the whole extracted
       ``vco`` at the three corners and at every crossing, holds the results
       to the rows, and lists each miss on the pending list.
     - The make target's report. Pending (``vco``, benches).
     - Not built yet.
   * - S4
     - ``lo_driver`` has no enable and no bias source, since ``vco_bias``
       supplies only the centre-tap bias. With en low the core stops and its
       drains rise to vdd through Ld. A directly coupled driver then sits at
       its highest current, and a locally biased one at its full current,
       where a user expects leakage only. No row reads the ``vdd_drv``
       current and no bench holds en low.
     - Functional gap, no binding row.
     - No calculation is needed. The cell table and the bench table of the
       plan show both gaps as described. The case holds for the plan.
     - ``vco_bias`` gets a driver bias output gated by en, and the driver's
       gates are coupled through cmim. An en-low run limits the ``vdd`` and
       ``vdd_drv`` currents.
     - En-low run. Pending (``vco_bias``, ``lo_driver``).
     - Not built yet.
   * - S5
     - The plan does not say at which frequency the noise densities are
       read, or that the ISF mean is used. Densities read near 24 GHz hold
       only white noise, so flicker and bias noise at 1 MHz are missed. The
       trnoise check uses the same densities, holds only the core, and runs
       a few thousand cycles, which is shorter than one period at 1 MHz.
     - Blocks the specification.
     - Slow noise of 24 nV/rtHz on the varactors' common bias at
       600 MHz/V gives (Kv vn)\ :sup:`2` / (2 fm\ :sup:`2`) = -99.8 dBc/Hz at
       1 MHz. Added to a white-noise result of -103 dBc/Hz it gives
       -98.1 dBc/Hz, which misses the -100 dBc/Hz row. Note that the tone
       form (Kv vn / (2 fm))\ :sup:`2` takes vn as a peak amplitude and reads
       3 dB low (-102.9 and -99.9 dBc/Hz). A run of 2500 to 5000 cycles lasts
       0.10 to 0.21 us. The case holds for the plan.
     - The pnoise bench adds each source's density at 1 MHz times the ISF
       mean, with ``vco_bias`` included. This part is checked separately by
       stepping each bias node's DC value and reading the frequency change.
     - Pnoise bench and the bias-step run. Pending (``vco_core``,
       ``vco_bias``, pnoise bench).
     - Not built yet.
   * - S6
     - At ff_cold an off switch has its drain and source biased at 1.32 V
       and its gate at 0 V. The RF swing across the unit adds to that bias,
       so the drain peaks well above the gate every cycle on a thin-oxide
       device. No simulation models oxide wear, and no bench reads peak
       terminal voltages, so every row passes while the part degrades. The
       core pair and varactor gates are not checked either.
     - Reliability risk, no binding row.
     - With 2 mA per side, 1.1 kohm and C1 = C2 the current alone could
       drive 2.2 V peak per side. At a 1.2 V swing and an on/off ratio of
       2.5 the off switch takes 0.6 of the swing, or 0.72 V, so its drain
       peaks 2.04 V above its gate. The kit's lv MOS limit is 1.6 V for every
       terminal pair (VGS_MAX, VGD_MAX, VGB_MAX, VDS_MAX, VDB_MAX and VSB_MAX
       in the lv MOS model parameters), and the SG13G2 Process
       Specification, Rev. 1.2, Section 2.1, characterizes the NMOS at
       VGS of 1.65 V or less at 125 C. The excess is 0.44 V. The case holds
       for the plan.
     - At this swing the off bias must lie between 0.72 V, so the switch
       node never falls below the gate, and 0.88 V, so the peak stays
       within 1.6 V. Biasing off switches at vdd, as planned under R5, does
       not meet the limit, so the tank study chooses the off bias and the
       swing together. The tuning bench records peak Vgs, Vgd and Vds of
       every lv device at ff_cold and fails above 1.6 V.
     - Tuning bench at ff_cold. Pending (``vco_core``, tuning bench).
     - Not built yet.

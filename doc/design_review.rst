.. ==========================================================================
..  design_review.rst      plan review findings and their coverage
.. ==========================================================================

Design review
=============

1 Review of the plan
--------------------

The plan was reviewed before design work against the specification and the
locked limits, by working concrete cases through it by hand. A second reading
of the plan later added case S1, and the first simulations added case S2. The
changed DC path and CMFB were reviewed again in the same way, which added case
S3. Every finding below changed the plan or the benches, and none eased a
limit. The table gives each failing case, its severity, the fix and the run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff_hot a 100 MOhm DC path adds 60 nV/rtHz differential at 27 kHz,
       which with the OTA's share gives 81 nV/rtHz against the 70 limit.
     - high
     - The plan set the DC path at 20 GOhm or more. Case S2 showed that
       leakage then moves the inputs, so the DC path is bias-controlled at
       0.77 to 1.62 GOhm over the corners, and the output noise is
       57.5 nV/rtHz at ff_hot.
     - noise row at every corner with the DC path's and junctions' noise in
       .noise. The noise bench prints r_dc_gohm.
   * - R2
     - A reset released at a carrier peak leaves an output offset as large as
       the carrier, so each output spans 0.3 to 1.1 V, not 0.5 to 0.9 V.
     - high
     - Both output stacks swing 0.3 to 1.1 V at every corner in both ranges.
       The function bench releases each reset at a carrier peak.
     - function and function_tt rows, gain rows.
   * - R3
     - A constant-gm bias doubles the NMOS overdrives at ff_hot, so a low-side
       stack of 0.32 V at typical needs 0.54 to 0.64 V there.
     - high
     - The low-side stack (sink Vds and cascode Vdsat) needs 0.27 V or less at
       every corner.
     - gain and function rows at ff_hot and ss_hot. The gain bench prints
       sink_vds_min_mv over the carrier period.
   * - R4
     - The lvt pair's Vsg at ss_cold is 0.72 to 0.75 V, which leaves the tail
       0.18 V at 1.62 V, and nothing with the wells at vdd.
     - high
     - Both lvt pairs have their wells on their own common source. The tail
       keeps at least 50 mV above Vdsat at ss_cold.
     - noise and psrr rows at ss_cold. The noise bench prints tail_vsd_mv.
   * - R5
     - At cold corners ngspice's gmin of 1e-12 S, not the pseudo-resistor,
       sets the inputs' DC level near 0.25 V.
     - high
     - gmin is 1e-18 S in the configuration's spice options. Every bench that
       starts from an operating point prints in_dc_err_mv and gives no value
       past 20 mV.
     - the guard in the noise, gain, ac, psrr and loop benches at every corner.
   * - R6
     - A start-up threshold of half the typical current is never crossed at
       ss_cold, and a slow ramp makes the old figure negative.
     - high
     - t_start_us = max(0, t_settle - t90), with t_settle the time from which
       the current stays within 10% of its end value. No value below 20% of
       the typical current.
     - startup row at both ramps and every corner, and the start-up fault.
   * - R7
     - Cf2 shunt switches to vcm in the 2 pF range load the CMFB's own
       reference and cost 21 to 37 degrees of CMFB margin.
     - medium
     - Cf2 is shorted across its plates in the 2 pF range, so vcm stays a
       gate-only input.
     - pm_cm row in both ranges, loop bench with vcm through 100 kOhm.
   * - R8
     - A CMFB that drives the noise-sized sinks puts a pole near 3 MHz under a
       34 MHz crossover, about 5 degrees of margin.
     - medium
     - The CMFB steers its own 10 to 20% share of the sink current through
       separate short devices.
     - pm_cm and vocm rows at every corner.
   * - R9
     - The CI run of 70 CPU-minutes does not fit two cores, before faults.
     - medium
     - Faults aim at short benches, and the function bench reads two carrier
       periods in each range.
     - CI time printed by .ci/run and recorded in the README.
   * - S1
     - A pseudo-resistor with every well on the output side conducts
       differently in each direction, so the carrier's mean current moves both
       inputs together, by up to 0.14 V at 105 C. Operating-point benches and
       short transients never see it.
     - high
     - The pseudo-resistor is built from mirror-image halves.
     - rectify row at every corner: the input level at which the mean
       current over a 0.3 to 1.1 V carrier period is zero stays within 50 mV
       of vcm.
   * - S2
     - The feedback switches' junctions leak 2.2 pA from each input at 105 C
       (4.5 pA in the 4 pF range) and about 1 fA at 27 C. A 20 GOhm DC path
       then sits 50 to 100 mV from vcm at the hot corners, and a DC path set by
       leakage scales with it and sat 130 mV off at tt.
     - high
     - The DC path is a pair of NMOS halves whose current is set from the
       reference through replica diodes, about 1 GOhm at every corner.
     - the input guard of every operating-point bench at every corner (worst
       6.5 mV at ss_hot in the noise bench), and the rectify row.
   * - S3
     - The input half of the bias-controlled DC path takes its well and
       replica from a small unity follower of the input. Its offset, -5.8 mV
       systematic at ff_hot and up to 14 mV under mismatch, unbalances the two
       halves' current limits, so the rectify level reached 113 to 137 mV in
       mismatch samples at ff_hot, while the nominal row passed.
     - medium
     - A follower of 16 times the area with equal load drain voltages, and
       halves and replicas of 16 times the area at the same W/L. The rectify
       row runs ten fixed-seed mismatch samples at every corner.
     - rectify row, 10 samples at each corner (worst 28.9 mV at ff_cold).

2 Review of the first circuit
-----------------------------

The first circuit, with every block on transistors and every built row met on
the schematic, was reviewed by reading its netlists, benches and
post-processing and by short runs of its own benches, of the kit's
generators and of its diode models. The table gives each case with the fix
and the run that now covers it. Figures marked extracted come from the runs
of signoff/felpre.toml and signoff/felpre_core.toml on the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - ``make typical`` exited 1 on a fresh clone, because the output
       common-mode error at tt (0.0175 mV) read as a figure printed without
       its unit's prefix.
     - high
     - The function bench lists vocm_err_mv in as_printed.
     - ``make typical`` on a clean clone, which CI's set-up runs.
   * - C2
     - The 50 x 50 um compensation MIMs exceed the generator's 30 um limit,
       which drew 30 x 30 um with only a message.
     - high
     - Four 25 x 25 um units per output, in the schematic and the drawn
       OTA. The feedback MIMs (31.47 um) are not drawn yet, and must be split
       the same way when they are.
     - LVS of felpre_core.
   * - C3
     - The pair wells' stand-in diodes in the OTA and CMFB have no drawn
       device, so LVS could not match them.
     - high
     - Both taken out. The leakage (about 2 nA at ff_hot) now flows from the
       tail sources, and the extraction carries the wells' capacitance.
     - LVS of felpre_core.
   * - C4
     - The DC path's well diodes were written in m^2 and m, so with the kit's
       scale they leaked 1 pA and added no capacitance.
     - medium
     - Each isolated pwell is now the junction that is drawn, pwell to deep
       nwell (pw2dn), 36 x 18 um in um^2 and um, from a copy of the kit's
       model without its series resistance (failure note 17). Rectify under
       mismatch and noise were rerun at ff_hot with them in.
     - noise and rectify rows at every corner.
   * - C5
     - The start-up floor was 20% of 10 uA against 40 uA metered on ibp, and
       a dead reference gave no value.
     - medium
     - The floor is 20% of the metered 40 uA, and a current that ends under
       it gives the run's length after t90 as the start time.
     - startup row and fault, tests of felpre/measure.py and felpre/post.py.
   * - C6
     - The loop bench repeated the top level's wiring by hand.
     - low
     - felpre_open holds the whole circuit with the core's outputs apart from
       the nets they drive. felpre joins them and the loop bench breaks them.
     - pm_2p, pm_4p and pm_cm rows.
   * - C7
     - At ff_hot the low-side stack needed 0.304 V, so the NMOS cascode left
       saturation before the 0.26 V output that a reset released at a carrier
       peak reaches.
     - medium
     - The cascode bias diode xbnc is twice as wide. The stack needs 0.244 V
       at ff_hot. The gain bench prints stack_min_mv (fold voltage plus the
       cascode's Vdsat, worst over the period) and casc_margin_mv (the margin
       at the bench's lowest output) from a probe driven by copies of the
       cascode's voltages.
     - gain bench at every corner.
   * - C8
     - Size comments contradicted the simulations (switch resistance, the
       follower's tail current).
     - low
     - The feedback switches read 53 kOhm at ss_cold and the follower's tail
       210 nA at tt.
     - design-time runs named in the comments.
   * - C9
     - The DC path carried over half the output noise power at tt, led by
       the input-side follower.
     - high
     - Three recorded attempts, in doc/attempts. The model takes the DC
       path's noise current from a differential noise run of both
       pseudo-resistors on one bias block at each corner, and holds within
       0.1 dB of the transistors.
     - noise, rectify, flat and function rows; model_noise and model_gain.
   * - C10
     - Each output carried about 300 nV/rtHz of common-mode noise.
     - risk
     - The bias block's vbn units are 8 x 8 um and the CMFB's gate filter
       250 kOhm with 1.37 pF. The noise bench prints vno_cm_nv (220 nV/rtHz
       at tt, extracted) and the datasheet states it.
     - noise bench at every corner.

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
       1.29 to 2.20 GOhm over the corners, and the output noise is
       52.42 nV/rtHz at ff_hot (``signoff sim signoff/felpre.toml noise``,
       every corner).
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
       periods in each range. The clean-clone run of the README took 704 s
       and 70 CPU-minutes on 8 cores.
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
       7.69 mV at ss_hot in the noise bench), and the rectify row.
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
     - rectify row, 10 samples at each corner (worst 25.15 mV at ff_cold,
       sample 5, in the clean-clone sign-off run of the README).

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
       model without its series resistance (Design failures, note 22).
       Rectify under mismatch and noise were rerun at ff_hot with them in.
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
     - Three recorded attempts (DC path noise, attempts 1 to 3). The model
       takes the DC path's noise current from a differential noise run of
       both pseudo-resistors on one bias block at each corner, and holds
       within 0.08 dB of the transistors' 2 pF noise.
     - noise, rectify, flat and function rows; model_noise and model_gain.
   * - C10
     - Each output carried about 300 nV/rtHz of common-mode noise.
     - risk
     - The bias block's vbn units are 8 x 8 um and the CMFB's gate filter
       250 kOhm with 1.37 pF. The noise bench prints vno_cm_nv (220 nV/rtHz
       at tt, extracted) and the datasheet states it.
     - noise bench at every corner.

3 Review of the second generation
---------------------------------

The plan of the second generation (quiet DC path, chopped mode, every block
drawn, new budgets) was reviewed before design work by reading, hand
calculation and short .op and .noise runs on the kit's models. The chopped
mode is not built yet, so the rows of cases G1 and G2 give the planned fix
and the planned coverage only. The figures of the other rows come from the
clean-clone sign-off run of the README (run felpre) unless a row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - An input chopper on inp and inn would swap the pair's 1.13 pF gates
       between the inputs, a switched-capacitor resistor of 0.2 to
       0.35 MOhm whose noise gives about 1.3 uV/rtHz at the output (tt,
       2 pF range, chopping at 1.25 MHz), and whose charge injection leaves
       about 17 pA of input current.
     - high
     - Not built, since the chopped mode is not built yet. No switch is
       planned on inp, inn or the pair's gates. felpre_chop will chop in the
       current domain, at the folding sinks' drains and the CMFB's steering
       devices.
     - Planned: the chopped noise estimate and chopped gain rows at 5 kHz,
       and a chopped transient of at least 100 chopping periods under
       mismatch that prints the output drift.
   * - G2
     - A non-overlap gap of 10 ns at the chopper's gates opens the folded
       branches, so each output takes about 0.12 V of common mode per edge
       and the folding nodes drive the sinks into triode.
     - high
     - Not built, since the chopped mode is not built yet. Every switch of
       felpre_chop is planned make-before-break, with at least 5 ns of
       overlap at the switch gates at every corner.
     - Planned: a chopped transient at tt, ss_cold and ff_hot through the
       kit buffers that prints the lowest folding-node voltage and the
       largest common-mode step at an edge.
   * - G3
     - At ff_hot and ss_hot the input-side diffusions on the vboot wells
       have G0 = 0.166 nS per side, whose 4kT G0 noise is about 42 nV/rtHz
       at 5 kHz, and ngspice's .noise gives the kit's MOS junctions no noise.
     - high
     - Fewer and minimum diffusions on each input (xrst_in and xjoin share
       one, xquiet has its own), and a DC path of 27 to 99 GOhm. The noise
       bench reads every diffusion's G0 from the operating point and adds
       the junctions' noise (4kT G0 near zero bias, 2qI reverse-biased).
       The input node's conductance is 0.066 nS at worst (ff_hot).
     - input_conductance row (at most 0.1 nS), and noise_quiet and
       noise_quiet_tt with the junction noise, 34.75 nV/rtHz at worst
       (ff_hot) and 30.57 at tt.
   * - G4
     - At ff_hot with the reset released at a carrier peak, the output-side
       diffusion of xreset sits 0.44 V below its vboot well and conducts
       70.6 nA, part of which a lateral NPN would carry into the input.
     - medium
     - Only diffusions that never swing sit in vboot wells. The reset is a
       T-switch whose middle node is held at vboot while it is off, and
       Cf2's switched plate is held at vboot in the 2 pF range, so no
       range switch sits between an input and an output.
     - forward_bias and forward_bias_function rows (at most 0.1 V), 6.29 mV
       at worst in the gain bench (ff_hot) and 12.2 mV in the function
       bench (ff_cold).
   * - G5
     - The plan's CI budget started from 680 s on another machine, where the
       recorded run took 1652 s and 154 CPU-minutes.
     - medium
     - The target is the specification's 30 minutes as .ci/run prints it on
       the recording machine. Each new chopped bench is to be timed at
       ss_cold before it lands. The clean-clone run with the quiet input
       node took 704 s and 70 CPU-minutes.
     - the wall and CPU time that .ci/run prints, recorded in the README.
   * - G6
     - A DC path of 20 GOhm holds only about 1.3 pA, so 2 pA of external
       leakage into an input would let it drift to a rail.
     - medium
     - No limit, since the specification names no external leakage. The
       leakage bench finds the largest external leakage per input that
       keeps the input DC error within 20 mV, and the datasheet states it
       beside the first generation's 4.5 pA: 0.16 pA into each input at
       ss_cold, 1.0 pA at ff_hot.
     - ``signoff sim signoff/felpre.toml leakage -j 5``, in the datasheet's
       External leakage section.

4 Review of the landed design
-----------------------------

The landed design, with every row of the specification met, was read and
run as at a design review: its circuit and drawn core, its model, logic and
flow, its repository as a new user meets it, and its style. The table gives
each case, and the runs named in it are those of the repairs that followed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The DC path's halves sit at Vds = 0 on a step of the NMOS's Cdg, so
       5 fA into each input moved the output noise at tt from 39.66 to
       37.00 nV/rtHz, and the noise stretch row is met by 0.34 nV inside
       that spread.
     - high
     - The noise, gain and model benches run the DC path with a probe of
       +5 fA and of -5 fA into each input and keep the worse. With the quiet
       input node the spread is small: at tt the noise is 30.566 (+5 fA)
       and 30.490 nV/rtHz (-5 fA), at ff_cold 30.391 and 30.314.
     - noise, noise_quiet, gain_2p, gain_4p, model_noise and model_gain
       rows, each figure the worse sign. The model follows within 0.062 dB
       in noise and 0.012 dB in gain at every corner.
   * - L2
     - ff_hot process at 1.62 V with the reset released at a carrier peak
       takes the PMOS cascode 21 mV into triode and the NMOS cascode 17 mV
       past its limit, and no run covers that crossing.
     - medium
     - The sources' and sinks' triode references were resized (xbpc 3 to
       4.5 um, xbnc 4 to 3.4 um), and at that crossing the function bench's
       band (0.250 to 1.149 V) leaves the sinks 3.0 mV and the NMOS
       cascodes 3.6 mV, from one run of an unkept copy of the function
       bench with the gain bench's probes. The case is listed with these
       figures in the datasheet's open findings.
     - the gain bench's margin figures (sink, NMOS cascode, PMOS source and
       PMOS cascode) and the crossings record, which now runs the function
       bench (0.85% at ff_hot_lv).
   * - L3
     - At ss_hot in the 4 pF range the input half carries 4 pA of leakage
       against its replica's 26 pA, and one mismatch sample sat 19.8 mV
       from vcm against the 20 mV guard.
     - medium
     - The quiet input node puts no reverse-biased junction on an input in
       either range, so the inputs sit 8.29 mV from vcm at worst under
       mismatch (ff_cold, 2 pF range), and 3.53 mV at ss_hot.
     - input_dc row in both ranges (at most 10 mV) under ten mismatch
       samples at every corner, and the 20 mV guard of every
       operating-point bench.
   * - L4
     - The flow's check found "Corner: slow" and "Corner: fast" anywhere in
       the final report, so a report with every path relabelled slow
       passed.
     - medium
     - A hook of the flow appends each corner's setup and hold paths in
       sections of their own, and felpre/flow.py reads each corner's slack
       from them. A missing, relabelled or cut section fails, and the least
       slack over the corners must agree with the flow's metric.
     - tests of felpre/flow.py on the flow's own report and on four broken
       copies of it. ``signoff sim signoff/felpre.toml flow`` reads 77.22
       and 0.34 ns (setup and hold) at the slow corner and 79.07 and
       0.16 ns at the fast one.
   * - L5
     - The supply current, supply rejection and loop figures had no
       known-answer tests, the sign of the release phase was untested, and
       the model bench printed the input DC error without the 20 mV guard.
     - medium
     - Known-answer tests for each, with swapped inputs and missing tables,
       a test that fails under a swapped release-phase sign, and the guard
       in the model bench, which then prints no figure.
     - the project's tests (``make test``).
   * - L6
     - The README and the datasheet made claims that the runs contradict
       (model agreement, extraction of every row, gdc's frequency, the input
       guard's sample, LVS under a fault that was not run, stale figures).
     - medium
     - Each claim corrected against its run, and documents cited by title
       and section. The README's table and the datasheet's characteristics
       are written by scripts/results_table.py from the clean-clone run.
     - reading the documents against the clean-clone run of the README.
   * - L7
     - d_cosim turns an X held from time zero into logic 0, so a felpre_ctrl
       with the reset of sel_4p removed passes the function and logic
       benches.
     - low
     - The datasheet's verification section states it, and the Icarus
       reset test stays the check.
     - logic_reset row.
   * - L8
     - ``make typical`` printed nothing for about 5 minutes, there was no
       ``make help``, and without ngspice the error named ivlng.so.
     - low
     - ``make help``, start and end lines on the longer targets, and a tool
       check that names the missing tool.
     - ``make help``, and ``make cosim`` with ngspice off the PATH, which
       stops with "ngspice is not installed or not on PATH".
   * - L9
     - The model wrote one unit of each of the core's bias diodes where
       felpre_core has four, the function bench repeated the sensor network
       and hard-coded its clock, and in the drawn core foldp carries 13.5 fF
       (2.5%) more than foldn.
     - low
     - The model's DC-path deck loads its bias with a whole felpre_core, the
       closed-loop, function and model decks share one sensor network, and
       the function bench takes its clock from the parameter fclk. The fold
       tracks are equalised when the core is redrawn (not done yet).
     - function bench at tt before and after, with the same figures
       (amp_err_pct 0.3863, vocm_err_mv 0.33886, release_phase_deg 1.053).
   * - L10
     - At ss_cold and 1.62 V the CMFB holds the output common mode for about
       22 uA per output, against a steering current of 22.9 uA.
     - low
     - The datasheet states the load range at ss_cold and ff_hot.
     - the cmfb_range bench (``make cmfb-range``): 21.5 uA drawn from and
       30.4 uA pushed into each output at ss_cold, 53.1 and 60.8 uA at
       ff_hot, for 50 mV of common-mode error.
   * - L11
     - The curves' captions gave the first generation's 50 Hz high-pass
       corner; vcm named no source impedance.
     - low
     - Corner given as 1/(2 pi R Cf); vcm driven from 100 kOhm or less.
     - pm_cm row, vcm through 100 kOhm.

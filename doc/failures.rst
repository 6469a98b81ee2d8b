.. ==========================================================================
..  failures.rst      design failures met and how each was mended
.. ==========================================================================

Design failures
===============

Each note gives what failed, its cause and the fix. The runs are named as in
the README.

1. Inputs 130 mV from vcm at tt
   The first DC path was two back-to-back PMOS devices with gate, source and
   well on each outer terminal. Its resistance was set by junction and
   off-state leakage, 1e14 Ohm at tt and 2e10 Ohm at ff_hot, and it scaled
   with temperature as the feedback switches' junction leakage does (0.94 fA
   and 2.2 pA per side). The input therefore sat where the DC path carried the
   switches' leakage, 130 mV from vcm at tt and 50 to 100 mV at ff_hot, and
   the 20 mV guard of every operating-point bench gave no value. A version with
   lvt devices at Vgs = 0 spread 1e7 in resistance between ss_cold and ff_hot.
   Fix: a bias-controlled DC path, whose halves carry a current set from the
   reference rather than by leakage.

2. Input pseudo-resistor rectified the carrier
   With every well on the output side the DC path conducted differently in
   each direction, so the mean current over a carrier period moved both
   inputs. The rectify bench showed 121 mV at tt and no zero within 200 mV at
   ff_hot. Fix: mirror-image halves, each with its well on its own terminal.

3. PMOS bias pin below its compliance at ss_cold
   With standard-threshold PMOS current sources the core's PMOS diode put the
   ibp pin near 0.35 V at ss_cold, where the bias block's sink leaves
   saturation. A stand-in core of that kind made the reference miss the
   start-up time with the 1 ms ramp at both slow corners (30 us at ss_cold).
   Fix: lvt PMOS sources and diodes, which hold ibp at 0.77 V or more.

4. CMFB steering devices dominated the noise
   At L = 0.5 um each steering device added 9 nV/rtHz of flicker noise at the
   output. Fix: L = 1.5 um at the same share.

5. Reset-mode phase margin
   About 2 pF of compensation per output left the reset mode, the fastest
   loop, under 65 degrees at tt. Fix: 5 pF MIM per output.

6. False start-up swing with trapezoidal integration
   At ss_hot trapezoidal ringing on the stiff bias lines showed as a 20% swing
   of the meter current long after start-up. Fix: Gear integration in the
   start-up bench.

7. Logic clock counted twice at 1.62 V
   The function bench's clock bridge had separate low and high thresholds
   (0.6 V and 1.2 V). At 1.62 V the clock's edge spent long enough between
   them that Icarus saw 0 to X to 1 as two rising edges, so the reset window
   ran 128 cycles and the reset was released 124 degrees from the carrier
   peak. Fix: one threshold at vdd/2.

8. Output common mode 34 mV high at ff_cold
   The CMFB's diode-loaded error amplifier gave about 0.56 mS per side, so
   the source and sink current mismatch over corners (up to 19 uA per side at
   ff_cold) moved the output common mode from -2.6 mV at ss_cold to +33.8 mV at
   ff_cold against the 20 mV of the vocm row. Fix: cross-coupled devices at
   0.75 of the diode loads for DC gain, a larger steered share centred on the
   corner spread, and a 60 uA error amplifier, which hold it within 3.4 mV.

9. First bias-controlled DC path rectified
   Its output half had a unity buffer like the input half, which could not
   follow a 0.3 to 1.1 V output at 1.62 V, and the input buffer's standard
   PMOS pair had no headroom at ss_cold (152 mV). Each gate then followed its
   terminal only through the replica's own capacitance against about 2 fF to
   vss, which left a few millivolts of Vgs swing and 8% of current asymmetry
   (86 mV at ff_hot). Fix: the output half's replica and well on the output
   itself, an lvt buffer pair with five times the tail, and 0.8 pF of gate
   bootstrap on each side, for 13 to 39 mV.

10. Output common mode under mismatch
    The core's two bias diodes were single 10 uA units that the sinks and
    the tail mirror 26 and 38 times, so the output common mode moved 2.6 and
    1.2 mV per mV of their thresholds, and one psrr sample in a hundred
    tripped the 20 mV input guard. A first fix made the diodes longer at the
    same W/L, and the length difference to the mirrored devices moved the
    common mode by 40 to 60 mV. Fix: four repeated units of each diode fed
    40 uA from the bias block, and a CMFB error pair of four times the area,
    for a worst sample of 19 mV.

11. Start-up fault gave no value
    A start-up slip that leaves the reference dead gives the startup bench no
    value, which the sign-off counts as an error and not as a caught fault.
    Fix: the planted slip leaves the kick device on, so the reference starts
    but settles tens of microseconds late, and the row fails with a value.

12. Rectification under mismatch
    With ten mismatch samples at every corner the DC path's rectify level
    reached 79 mV (17 of 50 samples over 50 mV), from the small follower's
    offset and the small halves. Fix: follower, halves and replicas of 16
    times the area, for 29 mV at worst. The larger halves raised the output
    noise at tt from 33.8 to 43.8 nV/rtHz, and halves of a quarter of that
    area gave 39.7 nV/rtHz but 65 mV of rectify level, so the noise stretch
    row was then missed. The feed of note 23 later met it at 39.66 nV/rtHz
    (tt, extracted core), and the rectify level of the sign-off run in the
    README is 25.15 mV at worst (ff_cold, sample 5).


13. Bias reference units set the common-mode noise
    The output common mode carried about 300 nV/rtHz at tt, and the largest
    single share came from the 2 x 2 um NMOS diode of the bias block's
    reference, whose flicker noise every NMOS mirror copies. Fix: every unit
    on vbn at 8 x 8 um, and a CMFB gate filter of 250 kOhm with 1.37 pF in
    place of 1 MOhm, for 220 nV/rtHz at tt.

14. Larger CMFB bypass capacitors cost common-mode margin
    Bypass MIMs of 25 x 25 um across the sense strings lowered their noise at
    the sense node but moved the sense zero under the common-mode crossover,
    and pm_cm fell to 37 to 41 degrees. Sense strings of 2 MOhm gave 50.6
    degrees at ff_cold. Fix: neither was kept, and the 8 x 8 um bypass stays.

15. Sink cascodes out of saturation at the lowest output
    At ff_hot the fold node sat at 0.231 V with a cascode Vdsat of 74 mV, so
    the low-side stack needed 0.304 V while a reset released at a carrier
    peak takes an output to 0.26 V. Fix: the cascode bias diode xbnc twice as
    wide, which puts the sinks at their Vdsat at ff_hot and the stack at
    0.244 V (the gain bench's stack_min_mv).

16. Generated devices of equal parameters share one cell
    Magic's gencell gives no new cell for a second device with the same
    parameters, and a unit placed under an instance name already in use
    replaces the earlier one, so half of each interdigitated group vanished
    and LVS reported half the width. Fix: the drawing scripts keep one cell
    per parameter set and give every unit its own instance name.

17. Latch-up distance in long rows
    30 um fingers in rows with their guard ring only at the row's ends left
    diffusion more than 15 um from a tap (LU.2, LU.3). Fix: well tap columns
    between the units of the source, tail and pair rows, and a substrate tap
    strip between the two sink rows.

18. MIM spacing to other metal3
    A via3 and straps 1.0 um from a MIM plate failed capm.11, which asks
    1.34 um. Fix: the CMFB's top-plate via moved 1.7 um below the plate and
    its bypass capacitors placed 1.75 um from the output straps.

19. Short snake resistors extract short
    The gate filter resistors drawn as 9 to 12 serpentine segments of 270 um
    in all extracted 1.2% short, outside the 1% of LVS. Fix: 12 segments of
    22.76 um, which extract at 270.39 um.

20. Tail probe lost on the extracted core
    The noise bench read the tail's Vdsat from the OTA's own device and its
    drain as xcore.xota.tail. The extraction renumbers devices and names the
    net xota_tail, so the node became a new floating one and the operating
    point failed. Fix: a bench-level probe device driven by copies of the
    tail's gate and drain voltages, with the extracted net name.

21. Slow start-up runs on the extracted core
    With the extracted core the 1 ms ramp of the startup bench took 150 s a
    corner at a 100 ns step, and 700 s under the planted start-up fault.
    Fix: a step of up to 1 us during the slow ramp, which gives the same
    start times in 30 s.

22. Well junction with its series resistance
    The kit's pw2dn model, given its area in um^2, scales its series
    resistance down to about 1e-12 Ohm. ngspice's rounding of the voltage
    across it gave tens of microamps of false current and a wrong operating
    point in the DC path. Fix: a local copy of the model without the series
    resistance, in felpre_pseudores.

23. Longer replica feed past the input guard
    Nine devices in the DC path's replica feed lowered the noise, but one
    psrr mismatch sample at ss_hot in the 4 pF range put the input 21.7 mV
    from vcm, past the 20 mV guard of the operating-point benches, so the
    bench gave no figure. Fix: eight devices (19.82 mV worst, ss_hot, 4 pF
    range, sample 8), kept as an open finding until the second generation
    took the switches' leakage off the inputs.

24. Input sweep probed a moved device
    scripts/input_sweep.py read the pair at xdut.xcore.xota.xinp, which
    became xdut.xopen.xcore.xota.xinp when felpre was split around
    felpre_open, so every point of the sweep failed. Fix: the new path.

25. DC path read from one side
    Driving one DC path alone gave its in-to-out capacitance as -12.4 fF
    in place of a few femtofarads, since the shared bias node carried a
    common-mode share, and the model's gain read 0.55% high. Fix: both DC
    paths are driven and read differentially.

26. DC path noise at the wrong level
    With its terminals held at exactly 0.7 V the DC path's noise put the
    model 2.06 dB high at ss_hot. In the circuit the inputs sit 7.7 mV below
    vcm, and the path's noise at 27 kHz changes 2.5 times in power over
    that. Fix: the model bench sets the inputs' level with a copy that
    carries the feedback networks' leakage, and the outputs at the core's
    own level.

27. White and flicker fit of the DC path noise
    The follower's noise current rises with frequency, so a white and
    flicker fit read 0.5 dB high at 27 kHz. Fix: a lagged noise charge
    term, with the fit weighted around the carrier.

28. First model fault went uncaught
    A follower tail ten times narrower raised the model's noise only to
    50.5 nV/rtHz at tt and 63 at ff_hot, under the 70 nV/rtHz row. The
    planted slip became the input half drawn ten times wide.

29. Logic fault passed the plan's rule
    sel_4p loaded from the synchroniser's first stage still changed only
    while rst_fb was high, so the first logic bench passed it. Fix: the
    bench also holds sel_4p to the middle of its window, and a range
    request reaches the first stage one edge before that middle.

30. Reset test never closed a window
    Range was drawn anew every cycle, so the window restarted forever and
    ready was never exercised. Fix: range holds for 300-cycle spans.

31. Flow metrics under another name
    The flow reader looked for 5_route.json, which the flow writes as
    5_2_route.json. Fix: the right name, and a missing metrics file fails
    the bench.

32. CI over its 30 minutes
    A clean-clone CI run took 1913 s, since the function bench ran about
    16 minutes a corner and started only after the psrr bench's hundred
    runs. Its clock's 1 ns edges, which reach only the RTL, set most of the
    solver's time points. Fix: 10 ns edges, which gave the same figures at
    tt and ff_hot (0.3863% and 0.8240%) in about three quarters of the time.
    A clock made in the event domain was faster still, but Icarus stopped
    with a time reversal when the solver rejected a step.

33. vboot ahead of the supply at power-up
    While the quiet input node was built against an ideal stand-in for the
    vboot buffer, the stand-in held vboot at 0.7 V from time zero, before
    the supply rose. The junctions of the vboot wells to their deep nwell
    on vdd were then forward-biased, and the function bench stopped at
    0.11 ns. Fix: the wells' junctions were left out of felpre_feedback and
    felpre_pseudores until the transistor buffer, fed from the supply,
    took the stand-in's place, and then put back.

34. Cf2's current on the metered input
    The copies of one feedback network in the gain and function benches,
    and the feedback deck of the model bench, tied the network's vboot to
    the input that they meter. In the 2 pF range Cf2 hangs from the output
    to vboot, so its current landed on the meter as well. The 2 pF copy
    measured 4 pF, and the model read Cf2 as zero. Fix: each copy and the
    model's deck give the network a vboot source of its own.

35. Rectify bench read m1 settling
    With the element behind m1, m1 is held by its 0.5 pF capacitor and
    settles through the element in about a millisecond, so it was still
    settling over the bench's three carrier periods. Fix: each run starts
    m1 at the input level and reads its drift from there.

36. vboot buffer margin with a light load
    Without its compensation capacitor the buffer's loop had only 64.6 to
    65.6 degrees with a 30 fF load, since its crossover rose toward the
    mirror pole. Fix: a 20 x 20 um MIM (about 0.8 pF) on vboot, which holds
    the margin at 81.29 degrees or more with the wells' real load
    (vboot_loop bench, every corner, run felpre).

37. Wider sinks unbalanced the folded branches
    Low-side margin at the fast, hot, low-supply crossing was first sought
    with wider folding sinks alone. They unbalanced the branch currents,
    and the input DC error reached 387 mV. Fix: the triode references that
    bias the stacks were resized instead, xbpc widened from 3 to 4.5 um and
    xbnc narrowed from 4 to 3.4 um.

38. Input device length at the model limit
    A longer input device would give the DC path more resistance for the
    same replicas, but the kit's continuous models stop at L = 20.2 um.
    Fix: xquiet at L = 20 um and W = 0.55 um, with its resistance set by
    the ratio to its ten replicas.

39. Model fault that the input guard turned into an error
    The first planted slip on the new DC path wired the input device's gate
    to vbpr. At ss_cold vbpr sits too low to turn the device on, the input
    drifted 258.7 mV from vcm, and the model bench's 20 mV guard gave that
    corner no value. signoff counts a run with no value as an error rather
    than a caught fault, so the fault check failed in the clean-clone run.
    Fix: the slip now wires the gate to tail_in, which turns the device on
    hard at every corner, so every corner gives a value and four of the
    five exceed the row.

40. Rectify bench stopped at cold crossings
    With the solver's current tolerance at 1e-18 A, 3 of the 40 rectify
    samples at the cold crossings (ss_cold_hv, ss_cold_rc_low) stopped on a
    timestep too small at the held input. Fix: abstol of 1e-16 A, still far
    below the element's picoampere currents. The figures at the sign-off
    corners moved by up to 3 mV (worst at ss_cold 21.7 to 18.5 mV, limit 50).

.. ==========================================================================
..  crossings.rst      benches at the range crossings
.. ==========================================================================

felpre at the range crossings
=============================

1 Corners
---------

The five sign-off corners pair slow transistors with the low supply and fast
transistors with the high supply, and the passives follow the transistors.
The specification's ranges (1.62 to 1.98 V, -40 to 105 C, no trim) also
allow the crossings below, at which the shortest bench of each block and the
whole circuit's function bench are run outside CI. The configuration is
crossings/felpre.toml, and ``make crossings`` runs it.

The four corners are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 10 14

   * - Corner
     - Process
     - vdd (V)
     - temp (C)
     - res, cap
   * - ss_cold_hv
     - ss
     - 1.98
     - -40
     - high
   * - ff_hot_lv
     - ff
     - 1.62
     - 105
     - low
   * - ss_cold_rc_low
     - ss
     - 1.62
     - -40
     - low
   * - ff_hot_rc_high
     - ff
     - 1.98
     - 105
     - high

2 Benches
---------

Each block is judged by the bench that [[cell]] names for it in
signoff/felpre.toml, with the rows and limits of the specification. The
function bench joins them because only it releases the reset at the
carrier's peak, which takes the outputs to the edges of their band.

.. list-table::
   :header-rows: 1
   :widths: 22 12 30

   * - Block
     - Bench
     - Rows
   * - felpre_ota, felpre_cmfb
     - loop
     - pm_2p, pm_4p, pm_cm
   * - felpre_bias
     - startup
     - startup, 1 us and 1 ms ramps
   * - felpre_feedback
     - gain
     - gain_2p, gain_4p
   * - felpre_pseudores
     - rectify
     - rectify, ten fixed-seed mismatch samples
   * - felpre with felpre_ctrl
     - function
     - function, vocm

3 Results
---------

Every row holds at every crossing, and no block stopped working. The
figures come from the design with the quiet input node and the vboot
buffer, with the drawn core's extraction and the other blocks on their
schematics. Loop, startup, gain and function come from one run of
``make crossings`` (``signoff sim crossings/felpre.toml loop startup gain
rectify function -j 2``) at the four corners of section 1. In that run the
rectify bench stopped on a timestep too small in 3 of its 40 samples (two
at ss_cold_hv, one at ss_cold_rc_low), with the solver's current tolerance
at 1e-18 A. At 1e-16 A every sample ran, so the rectify figures come from
``signoff sim crossings/felpre.toml rectify --corner
ff_hot_lv,ff_hot_rc_high,ss_cold_hv,ss_cold_rc_low`` with that setting. The
table gives each figure against its limit (the worst of both ranges for
pm_cm, of both ramps for startup and of the ten samples for rectify).

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 16 16

   * - Row
     - Limit
     - ss_cold_hv
     - ff_hot_lv
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - pm_2p
     - at least 55 deg
     - 84.0
     - 83.2
     - 81.3
     - 84.6
   * - pm_4p
     - at least 55 deg
     - 69.1
     - 73.6
     - 73.4
     - 70.1
   * - pm_cm
     - at least 55 deg
     - 66.2
     - 63.7
     - 62.9
     - 66.3
   * - startup
     - at most 20 us
     - 0.63
     - 0.38
     - 0.67
     - 0.56
   * - gain_2p
     - at most 2 %
     - 0.36
     - 0.62
     - 0.44
     - 0.48
   * - gain_4p
     - at most 2 %
     - 0.24
     - 0.40
     - 0.28
     - 0.32
   * - rectify
     - at most 50 mV
     - 17.1
     - 9.9
     - 12.6
     - 10.6
   * - function
     - at most 2 %
     - 0.38
     - 0.85
     - 0.48
     - 0.51
   * - vocm
     - at most 20 mV
     - 4.13
     - 0.77
     - 0.06
     - 3.64

The nearest approach to a limit is the common-mode margin of 62.9 degrees
at ss_cold_rc_low. The inputs stay within 4.6 mV of vcm at every crossing,
the largest at ss_cold_hv (gain bench). The largest forward bias of a
diffusion in a vboot well is 12.4 mV (function bench, ss_cold_rc_low). vboot stays within 5 mV of vcm
from at most 0.13 us after the supply reaches 90% (t_vboot_us of the same
startup runs).

4 Output stacks
---------------

The gain bench prints the least margin (Vds - Vdsat) of each device of the
output stacks over two carrier periods. The table below gives the worse of
both ranges from the run of section 3.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 16 16

   * - Margin (mV)
     - ss_cold_hv
     - ff_hot_lv
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - sinks (sink_margin_mv)
     - 38.3
     - 11.0
     - 35.0
     - 21.4
   * - NMOS cascodes (casc_margin_mv)
     - 369.0
     - 221.8
     - 307.0
     - 294.5
   * - PMOS sources (src_margin_mv)
     - 37.5
     - 32.2
     - 33.0
     - 36.0
   * - PMOS cascodes (pcasc_margin_mv)
     - 861.8
     - 238.6
     - 432.6
     - 702.0

The gain bench's outputs swing from about 0.47 to 0.92 V. The band that
binds is the function bench's, where the reset released at the carrier's
peak takes the outputs to 0.250 and 1.149 V at ff_hot_lv. The triode
references of the PMOS sources (xbpr, xbpc) and of the sinks (xbnr, xbnc)
are sized for that band. A copy of bench/function.sp carrying the gain
bench's probes, which is not kept in the project, was run once at ff_hot_lv
through ``signoff sim``. Over the two measured carrier periods of each range
it gave least margins of 3.0 mV for the sinks, 3.6 mV for the NMOS
cascodes, 22.5 mV for the PMOS sources and 14.8 mV for the PMOS cascodes.
The low side has only a few millivolts, because the sinks' and cascodes'
Vdsat leave about 7 mV between them at a 0.25 V output. More needs wider
sinks or cascodes in the drawn OTA.

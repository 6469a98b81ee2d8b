.. ==========================================================================
..  crossings.rst      block benches at the range crossings
.. ==========================================================================

felpre at the range crossings
=============================

1 Corners
---------

The five sign-off corners pair slow transistors with the low supply and fast
transistors with the high supply, and the passives follow the transistors.
The specification's ranges (1.62 to 1.98 V, -40 to 105 C, no trim) also
allow the crossings below, at which the shortest bench of each block was run
once, outside CI. The configuration is crossings/felpre.toml, and
``make crossings`` runs it.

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
signoff/felpre.toml, with the rows and limits of the specification.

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

3 Results
---------

Every row holds at every crossing, and no block stopped working. The table
gives each figure against its limit (schematic, the worst of both ranges for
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
     - 78.4
     - 80.7
     - 79.1
     - 79.5
   * - pm_4p
     - at least 55 deg
     - 70.4
     - 75.9
     - 76.8
     - 71.3
   * - pm_cm
     - at least 55 deg
     - 64.9
     - 63.0
     - 61.7
     - 65.8
   * - startup
     - at most 20 us
     - 0.61
     - 0.28
     - 0.64
     - 0.51
   * - gain_2p
     - at most 2 %
     - 0.28
     - 0.60
     - 0.36
     - 0.45
   * - gain_4p
     - at most 2 %
     - 0.20
     - 0.40
     - 0.24
     - 0.31
   * - rectify
     - at most 50 mV
     - 19.0
     - 20.6
     - 23.8
     - 18.0

The nearest approach to a limit is the common-mode margin of 61.7 degrees
at ss_cold_rc_low, against 61.63 degrees at ff_cold in the sign-off run. The
least sink Vds of the gain bench is 109 mV at ss_cold_hv, close to the
107 mV of ss_cold. The inputs stay within 10.2 mV of vcm at every crossing,
the largest at ff_hot_lv in the 4 pF range.

4 Commands
----------

The figures come from one run of the configuration, with its rows on two
cores::

    signoff run crossings/felpre.toml --only spec -j 2

That run also judges the rows of signoff/pending, which are written for
signoff/felpre.toml and have no bench here, so its verdict is FAIL on those
alone. ``make crossings`` therefore runs the same benches through
``signoff sim``, which prints every figure and each row's verdict.

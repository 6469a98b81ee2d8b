.. ==========================================================================
..  psrr_stretch_2.rst      supply rejection, attempt 2: bias filters
.. ==========================================================================

Supply rejection, attempt 2: bias filters
=========================================

1 Change
--------

A 2 pF capacitor was placed in felpre_bias on each bias node in turn, from
vbp to vdd, from vbn to vss and from vbpr to vdd, so that each gate follows
its own supply rail at 27 kHz. Ideal capacitors were used to bound what kit
MIMs of that size could do. These are scratch changes, not kept.

2 Commands
----------

::

    signoff sim signoff/felpre.toml psrr --corner ss_cold --samples 10 --at range4p=1 -j 8

3 Results
---------

The table gives the worst rejection over the ten samples at ss_cold in the
4 pF range with the extracted core, against 56.40 dB without a filter.

.. list-table::
   :header-rows: 1
   :widths: 24 20

   * - Filter
     - Worst (dB)
   * - vbp to vdd
     - 56.40
   * - vbn to vss
     - 56.41
   * - vbpr to vdd
     - 56.40

The bias nodes already follow their rails at the carrier, so no filter helps.

4 Supply split
--------------

To find the path, each block of felpre_open was fed in turn from a quiet copy
of the supply while the rest saw the ripple (same bench, corner, range and
samples):

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Block on a quiet supply
     - Worst (dB)
   * - felpre_core
     - 61.54
   * - felpre_feedback, both
     - 56.45
   * - felpre_pseudores, both
     - 49.40
   * - felpre_bias
     - 45.25

Only a quiet core lifts the worst sample past 60 dB. A quiet bias block or DC
path makes it worse, because their own response to the ripple partly cancels
the core's. The core's own supply path is therefore the one to work on.

.. ==========================================================================
..  psrr_stretch_3.rst      supply rejection, attempt 3: larger CMFB mirrors
.. ==========================================================================

Supply rejection, attempt 3: larger CMFB mirrors
================================================

1 Change
--------

Supply ripple moves the CMFB tail current through the tail's output
conductance. The cross-coupled loads multiply the resulting swing on dref
about four times, and the two steering devices turn it into a differential
current in proportion to their mismatch. The steering devices and their
loads were therefore made four times larger in area at the same W/L, so the
mirror ratio holds. xsteerp and xsteern went from 120/1.5 to 240/3 um,
xcdsense and xcdref from 48/1.5 to 96/3, and xcxref and xcxsense from 36/1.5
to 72/3. felpre_core is drawn, so this was judged on its schematic first
(``--schematic``).

2 Commands
----------

::

    signoff sim signoff/felpre.toml psrr --corner ss_cold --samples 10 --schematic -j 8
    signoff sim signoff/felpre.toml psrr --corner ss_hot --samples 10 --schematic -j 8
    signoff sim signoff/felpre.toml loop --schematic -j 8

3 Results
---------

The table gives the worst figures with the larger mirrors on the schematic,
beside the design as drawn. The first line of the design as drawn is its
schematic, by the same command, and the others are from the extraction in
the clean-clone CI run.

.. list-table::
   :header-rows: 1
   :widths: 34 18 18

   * - Figure
     - As drawn
     - Larger mirrors
   * - psrr, ss_cold, 4 pF range (dB)
     - 56.57
     - 60.41
   * - psrr, ss_cold, 2 pF range (dB)
     - 57.99 (extracted)
     - 62.50
   * - psrr, ss_hot, worst (dB)
     - 59.75 (extracted)
     - 68.35
   * - input DC error, ss_hot (mV)
     - 19.82 (extracted)
     - 18.62
   * - pm_cm, worst (deg)
     - 61.63 (extracted)
     - 44.05 (ff_cold)

The larger mirrors meet the stretch row at ss_cold, but the fourfold gate
capacitance on dref moves the CMFB's second pole down, and the common-mode
phase margin falls to 44 degrees against the binding 55. A steering pair
alone at 240/3 gave 60.93 dB but also loads dref. The change was not kept.

4 Conclusion
------------

The stretch row needs the CMFB's supply path lowered without loading dref,
for example a cascoded CMFB tail, with the common-mode loop compensated
again and felpre_core drawn again. That is beyond this round, so the row
stays missed at 56.40 dB at worst at ss_cold, in 10 of the 100 mismatch runs
of the clean-clone sign-off run, with the binding 50 dB row met at every
corner and sample.

.. ==========================================================================
..  psrr_stretch_1.rst      supply rejection, attempt 1: quiet deep nwell
.. ==========================================================================

Supply rejection, attempt 1: quiet deep nwell
=============================================

1 Starting point
----------------

The supply rejection stretch row asks 60 dB at 27 kHz under mismatch. The
clean-clone CI run with the extracted core missed it in 10 of its 100 runs,
eight of them at ss_cold, and the worst is 56.40 dB (ss_cold, 4 pF range,
sample 10). The binding row of 50 dB holds everywhere. The rejection was
60.5 dB at worst before the round that added the DC path's well junctions,
so the junctions of the isolated pwells to the deep nwell on vdd were the
first suspect.

2 Change
--------

The cathodes of both well junctions of each felpre_pseudores (dwell_in and
dwell_out) were moved from vdd to a separate node held at vdd by an ideal
source with no ac part. This stands for a filtered deep nwell tie, with the
best filter that could be built. It is a scratch change, not kept.

3 Commands
----------

::

    signoff sim signoff/felpre.toml psrr --corner ss_cold --samples 10 -j 8

4 Results
---------

The table gives the worst rejection over the ten samples at ss_cold with the
extracted core.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Range
     - Wells on vdd (dB)
     - Wells on a quiet node (dB)
   * - 2 pF
     - 57.99
     - 58.06
   * - 4 pF
     - 56.40
     - 56.54

The junctions carry almost none of the supply's path, so a filtered tie would
gain 0.14 dB. The change was not kept.

.. ==========================================================================
..  noise_dc_path_1.rst      DC path noise, attempt 1: follower filter
.. ==========================================================================

DC path noise, attempt 1: follower filter
=========================================

1 Change
--------

Five 30 x 30 um MIM units (about 9 pF) were placed from copy_in to vss in
felpre_pseudores, on the input side only. The follower drives copy_in, which
holds the input half's pwell, its replicas' sources and the bottom plate of
the gate bootstrap, so the capacitance slows the follower's output and
filters its noise above a few tens of kilohertz. The DC action is unchanged,
since no current flows through the filter.

The starting point had the pwell junctions of 36 x 18 um on copy_in and out
and 42.08 nV/rtHz of output noise at tt. A per-device .noise breakdown of the
noise bench at 27 kHz (tt, the noise bench's own circuit with the
contributions listed) gave the DC path of each side 21.2 nV/rtHz. Of that the
input half's own channel noise is 16.6 nV/rtHz, the follower 12.1 nV/rtHz
(its input device 7.9, its tail 4.5, its four loads 3.9 each) and the output
half 5.1 nV/rtHz.

2 Commands
----------

The noise bench was run at every corner with the filter in place::

    signoff sim signoff/felpre.toml noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2

3 Results
---------

The table gives the differential output noise at 27 kHz against the same
bench without the filter (schematic).

.. list-table::
   :header-rows: 1
   :widths: 14 22 22

   * - Corner
     - Without filter (nV/rtHz)
     - With filter (nV/rtHz)
   * - tt
     - 42.08
     - 41.19
   * - ss_cold
     - 31.89
     - 30.79
   * - ss_hot
     - 40.80
     - 39.32
   * - ff_cold
     - 42.25
     - 41.80
   * - ff_hot
     - 55.76
     - 54.97

The breakdown with an ideal 10 pF in place of the MIM units shows why the
gain is small. The loads' share fell from 3.9 to 2.8 nV/rtHz each, but the
follower's input device and tail stayed at 6.0 and 4.7 nV/rtHz. Their noise
does not pass through copy_in. It reaches the input node through the input
device's own gate capacitance, whose other plate is its source-tied well on
tail_in. The input half's own 16.6 nV/rtHz is not touched by the filter.

4 Verdict
---------

Reverted. The filter lowers the noise at tt by 0.9 nV/rtHz, to 41.2 nV/rtHz,
which still misses the 40 nV/rtHz stretch row, for about 4500 um^2 of MIM
per side. The rectify, flat and function rows were not run, because the
change was not worth keeping on its noise alone.

.. ==========================================================================
..  noise_dc_path_2.rst      DC path noise, attempt 2: follower current
.. ==========================================================================

DC path noise, attempt 2: follower current
==========================================

1 Change
--------

The input-side follower of felpre_pseudores ran at four times its current.
Its tail device went from W = 50 um to W = 200 um (L = 2 um), for about
0.85 uA in place of 210 nA at tt, and its four NMOS loads from W = 2 um to
W = 8 um (L = 20 um), so their gate voltage, and with it the equal drain
voltages of the two load sides, stayed where they were. The pair was left at
W = L = 8 um, because its gate capacitance on the input node is the path by
which the follower's noise reaches the output (see attempt 1), and its area
sets the follower's offset and with it the rectify row.

In weak inversion the noise voltage of the follower's tail node falls as the
square root of its current, so four times the current was expected to halve
the follower's 12.1 nV/rtHz per side.

2 Commands
----------

The noise bench was run at every corner with the change in place::

    signoff sim signoff/felpre.toml noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2

3 Results
---------

The table gives the differential output noise at 27 kHz against the same
bench before the change (schematic).

.. list-table::
   :header-rows: 1
   :widths: 14 22 22

   * - Corner
     - Follower at 210 nA (nV/rtHz)
     - Follower at 0.85 uA (nV/rtHz)
   * - tt
     - 42.08
     - 41.22
   * - ss_cold
     - 31.89
     - 31.39
   * - ss_hot
     - 40.80
     - 39.42
   * - ff_cold
     - 42.25
     - 39.64
   * - ff_hot
     - 55.76
     - 54.97

The per-device breakdown at tt shows the follower's input device falling only
from 7.9 to 6.8 nV/rtHz, its tail from 4.5 to 4.2 nV/rtHz and each load from
3.9 to 3.5 nV/rtHz. At four times the current the pair's W/L of 1 is in
moderate inversion, so its gm grows much more slowly than the current.

4 Verdict
---------

Reverted. The change lowers the noise at tt by 0.9 nV/rtHz, to 41.2 nV/rtHz,
which still misses the 40 nV/rtHz stretch row, and the follower's
contribution is not the larger part of the DC path's noise. The rectify, flat
and function rows were not run, because the change was not worth keeping on
its noise alone.

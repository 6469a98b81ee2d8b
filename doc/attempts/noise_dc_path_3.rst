.. ==========================================================================
..  noise_dc_path_3.rst      DC path noise, attempt 3: longer feed chain
.. ==========================================================================

DC path noise, attempt 3: longer feed chain
===========================================

1 Change
--------

Each replica feed of felpre_pseudores, a chain of six PMOS devices
(W = 1.5 um, L = 20 um) from vbpr, was made nine devices long, for 0.25 nA in
place of 0.37 nA at tt. Both sides changed alike, so the two halves keep
equal currents.

The per-device breakdown of attempt 1 shows that the largest share of the DC
path's noise is the input half's own channel noise, 16.6 nV/rtHz of the
21.2 nV/rtHz of each side at tt, and not the follower's. At Vds = 0 that
noise current is 4kT times the half's conductance. The drain node mid is
held by the halves' gate capacitance at the carrier, so the input half's
noise current flows whole into the input and is integrated on Cf, while the
output half's flows mostly through mid to out. The half's conductance follows
the replica current, so a smaller feed lowers the noise as the square root of
the current. The limit is the input's DC level, which the DC path must hold
within the 20 mV input guard against the switches' leakage of 4.5 pA at
105 C in the 4 pF range.

A chain of twelve was run first. It gave 36.5 nV/rtHz at tt, but the input
sat 16.5 mV from vcm at ss_hot in the 4 pF range and the rectify level
reached 44.5 mV in one ss_hot sample, which left too little margin on both.
Nine was then run through the same benches.

2 Commands
----------

Every bench ran at every corner, rectify under its ten fixed-seed mismatch
samples::

    signoff sim signoff/felpre.toml noise rectify --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2
    signoff sim signoff/felpre.toml ac function --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2

3 Results
---------

The table gives the differential output noise at 27 kHz and the DC path's
small-signal resistance, both from the noise bench (schematic).

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 16 16 16 16

   * - Corner
     - Noise, six (nV/rtHz)
     - Noise, nine (nV/rtHz)
     - Noise, twelve (nV/rtHz)
     - DC path, six (GOhm)
     - DC path, nine (GOhm)
     - DC path, twelve (GOhm)
   * - tt
     - 42.08
     - 38.17
     - 36.46
     - 1.35
     - 1.95
     - 2.54
   * - ss_cold
     - 31.89
     - 30.53
     - 30.27
     - 1.71
     - 2.45
     - 3.18
   * - ss_hot
     - 40.80
     - 38.28
     - 37.28
     - 1.68
     - 2.33
     - 2.88
   * - ff_cold
     - 42.25
     - 37.43
     - 34.92
     - 1.00
     - 1.44
     - 1.87
   * - ff_hot
     - 55.76
     - 50.13
     - 46.94
     - 1.03
     - 1.46
     - 1.84

The rectify row is the worst of ten mismatch samples at each corner, and the
input DC error is the ac bench's in the 4 pF range, where the leakage is
largest.

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 16 16 16

   * - Corner
     - Rectify, six (mV)
     - Rectify, nine (mV)
     - Rectify, twelve (mV)
     - Input DC error, nine (mV)
     - Input DC error, twelve (mV)
   * - tt
     - 25.04
     - 17.26
     - 33.62
     - 0.39
     - 0.40
   * - ss_cold
     - 25.44
     - 18.07
     - 36.23
     - 0.96
     - 0.96
   * - ss_hot
     - 26.54
     - 23.98
     - 44.52
     - 13.74
     - 16.47
   * - ff_cold
     - 25.88
     - 22.50
     - 26.28
     - 2.26
     - 2.26
   * - ff_hot
     - 25.05
     - 21.52
     - 27.99
     - 7.58
     - 9.37

With nine devices the flat rows and the function rows hold with wide margin
at every corner. The table gives the chain of nine.

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 18 16

   * - Corner
     - flat_2p (dB)
     - flat_4p (dB)
     - function (%)
     - vocm (mV)
   * - tt
     - 0.0018
     - 0.0009
     - 0.362
     - 0.34
   * - ss_cold
     - 0.0004
     - 0.0005
     - 0.236
     - 0.94
   * - ss_hot
     - 0.0014
     - 0.0003
     - 0.416
     - 2.92
   * - ff_cold
     - 0.0008
     - 0.0013
     - 0.391
     - 2.33
   * - ff_hot
     - 0.0037
     - 0.0018
     - 0.784
     - 0.74

The chain of twelve gave the same function figures within 0.002% and flat
figures under 0.003 dB.

4 Verdict
---------

Kept, with nine devices in each chain. The output noise at tt falls from
42.1 to 38.2 nV/rtHz, under the 40 nV/rtHz stretch row, and by 1.4 to
5.6 nV/rtHz at the other corners. Every row judged here holds at every corner,
the rectify level is lower than before at every corner, and the input stays
within 14 mV of vcm at ss_hot in the 4 pF range, against the 20 mV guard.

5 Revision after the whole run
------------------------------

The whole sign-off run with the extracted core and nine devices
(``.ci/run`` on a clean clone) gave no value for one psrr sample: at ss_hot
in the 4 pF range, sample 8, the input sat 21.7 mV from vcm, past the 20 mV
guard of every operating-point bench. The follower's offset in that sample
adds to the larger drop of the leakage across the longer chain. The psrr bench
was then run at ss_hot under its ten samples with shorter chains::

    signoff sim signoff/felpre.toml psrr --corner ss_hot --samples 10 -j 6
    signoff sim signoff/felpre.toml noise --corner tt

The table gives the worst input error of those runs and the output noise at
tt, both with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 16 26 26

   * - Devices
     - Worst input error, ss_hot (mV)
     - Noise at tt (nV/rtHz)
   * - 9
     - 21.7 (whole run)
     - 38.2 (schematic)
   * - 8
     - 19.82
     - 39.66
   * - 7
     - 18.99
     - 40.89

Eight devices were kept. They meet the 40 nV/rtHz stretch row at tt, and
every psrr sample gives a value, with 0.2 mV to spare against the guard in
sample 10. Seven devices gain only 0.8 mV of that margin and miss the stretch
row.

.. ==========================================================================
..  datasheet.rst      felpre charge preamplifier datasheet
.. ==========================================================================

felpre charge preamplifier
==========================

1 Description
-------------

felpre is a fully differential charge preamplifier for the two sense
electrodes of a MEMS tuning-fork gyroscope, on SKY130 at 1.8 V. Each
electrode's charge arrives through the 1 pF sense capacitance Cs at a
virtual-ground input with 0.5 pF of parasitic capacitance, and the feedback
capacitance Cf turns it into a differential voltage at the 27 kHz carrier
across 2 pF loads. The gain Cs/Cf is 0.5 in the 2 pF range and 0.25 in the
4 pF range. There is no trim.

The amplifier is a folded-cascode OTA with an lvt PMOS input pair, wells on
their common source, and a continuous-time CMFB that holds the outputs at the
0.7 V reference. A constant-gm reference with its own start-up biases
everything, and a small buffer beside it copies vcm onto vboot. Every
isolated pwell that holds a junction on an input sits on vboot, so the
inputs' junctions carry almost no current. Each input's DC path starts with
a long NMOS device in such a well, which is the only device of the path on
the input, and the reset joins each input to its output through a T-switch.
The control logic felpre_ctrl synchronises the range request and opens a
feedback reset window after reset and after each range change.

The core (felpre_core: the OTA, the CMFB and their bias diodes) is drawn in
Magic, and every figure of this sheet comes from simulations of its
extraction, with the feedback networks, the DC paths and the bias block as
schematics with estimated wire loads, unless a line says otherwise. None
comes from the behavioural model, which section 9 describes.

2 Block diagram
---------------

The inp feedback network closes on outn and the inn network on outp, so
v(outp, outn) = (Cs/Cf) v(sp, sn) at the carrier.

::

                      sel_4p, rst_fb  (felpre_ctrl, through kit buffers)
                            |
        Cs 1 pF             v
 sp ----||----+------ felpre_feedback (Cf1, Cf2, range switches, T-switch reset) --+
              |------ felpre_pseudores (input device, m1 hold, symmetric element) -+
              |                 ^ vboot                                            |
              +-- inp -->+-------------------------------+                         |
                         |  felpre_core                  |-- outp -----------------|--> outp (2 pF)
              +-- inn -->|  felpre_ota  (folded cascode) |-- outn -----------------+--> outn (2 pF)
              |          |  felpre_cmfb (senses outputs) |
 sn ----||----+          +-------------------------------+
   (mirror image)               ^ vcm 0.7 V      ^ ibp ibpc ibn ibnc
                                |                |
                           felpre_bias (constant-gm, start-up, vboot buffer) --> vboot, vbpr

The circuit is divided into the blocks below, one SPICE file each. The
currents are the blocks' operating points at tt.

.. list-table::
   :header-rows: 1
   :widths: 18 70

   * - Block
     - Contents
   * - felpre
     - top level: core, bias, two feedback networks, two DC paths
   * - felpre_core
     - OTA and CMFB, with the core's bias diodes, drawn (section 8). Its
       CMFB sense inputs senp and senn are pins of their own, joined to outp
       and outn at the top level, so the loop bench can break both loops at
       the outputs.
   * - felpre_ota
     - lvt pair W = 950 um, L = 0.5 um, 396 uA tail; NMOS sinks 260 uA each,
       L = 4 um; NMOS and lvt PMOS cascodes; lvt PMOS sources 100 uA each;
       5 pF MIM compensation per output
   * - felpre_cmfb
     - 4 MOhm of high_po poly per side with bypass MIM, lvt PMOS error pair at
       60 uA, diode loads with cross-coupled devices at 0.75 of their size
       for DC gain, steering devices of 2.5 times the diode that take about
       42 uA per side of the sink current
   * - felpre_bias
     - beta multiplier (K = 4, 5 uA per branch, 19.1 kOhm high_po), start-up
       inverter and kick device, 40 uA outputs on ibp and ibn, 10 uA on ibpc
       and ibnc, a leg of about 230 nA that biases the DC paths' feeds and
       follower tails (vbpr), and the vboot buffer, a unity-gain copy of vcm
       with a 4.6 uA tail (section 7.2)
   * - felpre_feedback
     - Cf1 and Cf2, 2 pF MIM each; range switches xjoin and xhold and the
       reset T-switch (xrst_in, xrst_out, xrst_hold), all NMOS at
       L = 0.5 um and minimum width but xrst_out; xjoin, xhold, xrst_in
       and xrst_hold in a 10 x 6 um isolated pwell on vboot; inverters for
       the gate signals
   * - felpre_pseudores
     - input device xquiet (W = 0.55 um, L = 20 um) in a 24 x 26 um isolated
       pwell on vboot, gated from ten replica diodes on vboot with a feed of
       eight PMOS devices; node m1 held by a 0.5 pF MIM to vboot and
       precharged during reset; behind m1 the symmetric element of two NMOS
       halves (W = 1.68 um, L = 16 um) in isolated pwells, each biased by a
       replica of ten copies of itself, the m1 half's well on a unity
       follower of m1 (lvt pair W = 8 um, L = 8 um), with 0.8 pF gate
       bootstrap on each side (section 7)
   * - felpre_ctrl
     - synchronisers, 256-cycle window counter, ready delay (rtl/felpre_ctrl.sv)

3 Pins
------

The analog top level felpre has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 60

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, -40 to 105 C
   * - inp, inn
     - input
     - sense electrodes through Cs, virtual ground at the output common mode
   * - outp, outn
     - output
     - differential output, common mode at vcm, up to 2 pF load each
   * - vcm
     - input
     - 0.7 V common-mode reference, gate load only (the CMFB and the vboot
       buffer). Drive it from a source impedance of at most 100 kOhm up to a
       few megahertz, the condition under which the pm_cm figures hold
   * - sel_4p
     - input
     - 1 selects the 4 pF range, 1.8 V CMOS level
   * - rst_fb
     - input
     - 1 joins each input to its output and sets each DC path's m1 and gate
       node to vboot

The pins of felpre are those of the first generation. Three of its blocks
gained ports for vboot, as the table below gives. At the top level
felpre_bias's vboot and vbsense are joined, and the loop bench of the vboot
buffer breaks them apart.

.. list-table::
   :header-rows: 1
   :widths: 18 14 60

   * - Block
     - New port
     - Description
   * - felpre_bias
     - vcm
     - reference input of the vboot buffer, one gate
   * - felpre_bias
     - vboot
     - vboot buffer output
   * - felpre_bias
     - vbsense
     - vboot buffer feedback input, joined to vboot
   * - felpre_feedback
     - vboot
     - the network's isolated pwell, and the level at which xhold holds
       Cf2's switched plate and xrst_hold the T-switch's middle node
   * - felpre_pseudores
     - vboot
     - the input device's isolated pwell, the replicas' sources, m1's
       capacitor and the precharge level
   * - felpre_pseudores
     - rst_fb
     - precharge of m1 and of the input device's gate during reset

The control logic felpre_ctrl has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 60

   * - Pin
     - Direction
     - Description
   * - clk
     - input
     - rate-loop clock, 1 to 10 MHz
   * - rst_n
     - input
     - chip reset, active low, asserted asynchronously, released through a
       two-stage synchroniser
   * - range
     - input
     - requested range, asynchronous, 1 = 4 pF, two-stage synchroniser
   * - sel_4p
     - output
     - applied range, changed only at the middle of a reset window
   * - rst_fb
     - output
     - high during reset and for 256 cycles after it, and for 256 cycles
       after each change of the synchronised range
   * - ready
     - output
     - high from 32 cycles after rst_fb falls until the next window

4 Electrical characteristics
----------------------------

4.1 Conditions
~~~~~~~~~~~~~~

Every row is judged by ``signoff`` at the corners of the specification,
which are given in the table below. Typical values are at tt.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 10 18

   * - Corner
     - Process
     - vdd (V)
     - temp (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
   * - ss_hot
     - ss
     - 1.62
     - 105
     - high
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
   * - ff_hot
     - ff
     - 1.98
     - 105
     - low

4.2 Characteristics
~~~~~~~~~~~~~~~~~~~

The table is written by ``make datasheet-table`` (scripts/results_table.py)
from the reports of the whole sign-off run that ``.ci/run`` makes on a clean
clone, for felpre and for felpre_core, and from a run of the idd bench at
every corner, since the specification states the supply current at tt
alone. The Netlist column gives whether the row's bench simulated the
extracted core. The rectify row is judged on felpre_pseudores alone, so it
is a schematic figure. A row with mismatch samples gives the sample beside
its ends (s10 is sample 10).

.. characteristics begin (scripts/results_table.py)

The figures below are the least, typical and greatest of each row over the
corners and samples that it ran at, with the corner (and sample) of each
end. Typical is the value at tt, or the median of the tt samples. The runs
are:

- felpre: ``signoff run signoff/felpre.toml``, verdict FAIL
- felpre_core: ``signoff run signoff/felpre_core.toml``, verdict PASS
- felpre_plots.sim.idd: ``signoff sim plots/felpre.toml idd``

.. list-table::
   :header-rows: 1
   :widths: 10 30 12 8 12 12 7 9 9

   * - Row
     - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Netlist
     - Run
   * - noise
     - Differential output noise at 27 kHz, 2 pF range
     - 27.53 (ss_cold)
     - 30.57
     - 34.75 (ff_hot)
     - at most 70
     - nV/rtHz
     - extracted core
     - felpre
   * - noise_stretch
     - Differential output noise at 27 kHz, 2 pF range, typical, tt only
     - 30.57 (tt)
     - 30.57
     - 30.57 (tt)
     - at most 40, stretch
     - nV/rtHz
     - extracted core
     - felpre
   * - gain_2p
     - Gain error at 27 kHz against Cs/Cf, 0.4 V peak differential output, 2 pF range
     - 0.38 (ss_cold)
     - 0.4502
     - 0.6097 (ff_hot)
     - at most 2
     - %
     - extracted core
     - felpre
   * - gain_4p
     - Gain error at 27 kHz against Cs/Cf, 0.4 V peak differential output, 4 pF range
     - 0.2527 (ss_cold)
     - 0.2935
     - 0.3911 (ff_hot)
     - at most 2
     - %
     - extracted core
     - felpre
   * - flat_2p
     - Gain at 22 kHz against gain at 27 kHz, 2 pF range, with pseudo-resistor leakage
     - 1.29e-06 (ss_hot)
     - 1.82e-05
     - 6.317e-05 (ff_hot)
     - at most 1
     - dB
     - extracted core
     - felpre
   * - flat_4p
     - Gain at 22 kHz against gain at 27 kHz, 4 pF range, with pseudo-resistor leakage
     - 6.383e-06 (ff_cold)
     - 3.03e-05
     - 0.0001321 (ss_hot)
     - at most 1
     - dB
     - extracted core
     - felpre
   * - bandwidth
     - Closed-loop -3 dB bandwidth, 2 pF range
     - 19273 (ss_cold)
     - 21700
     - 24427 (ff_cold)
     - at least 300
     - kHz
     - extracted core
     - felpre
   * - psrr
     - Supply rejection at 27 kHz under fixed-seed mismatch, 2 pF range, 10 samples at each corner
     - 58.52 (ss_cold s10)
     - 62.62
     - 70.5 (ss_cold s1)
     - at least 50
     - dB
     - extracted core
     - felpre
   * - psrr
     - Supply rejection at 27 kHz under fixed-seed mismatch, 4 pF range, 10 samples at each corner
     - 57.5 (ss_cold s10)
     - 62.27
     - 74.88 (ss_cold s1)
     - at least 50
     - dB
     - extracted core
     - felpre
   * - psrr_stretch
     - Supply rejection at 27 kHz under fixed-seed mismatch, 2 pF range, 10 samples at each corner
     - 58.52 (ss_cold s10)
     - 62.62
     - 70.5 (ss_cold s1)
     - at least 60, stretch, missed
     - dB
     - extracted core
     - felpre
   * - psrr_stretch
     - Supply rejection at 27 kHz under fixed-seed mismatch, 4 pF range, 10 samples at each corner
     - 57.5 (ss_cold s10)
     - 62.27
     - 74.88 (ss_cold s1)
     - at least 60, stretch, missed
     - dB
     - extracted core
     - felpre
   * - pm_2p
     - Differential loop phase margin, 2 pF range
     - 80.94 (ss_hot)
     - 83.49
     - 85.21 (ff_cold)
     - at least 55
     - deg
     - extracted core
     - felpre
   * - pm_4p
     - Differential loop phase margin, 4 pF range
     - 68.51 (ff_cold)
     - 70.97
     - 74.22 (ss_hot)
     - at least 55
     - deg
     - extracted core
     - felpre
   * - pm_cm
     - Common-mode feedback loop phase margin, 2 pF range
     - 62.03 (ff_cold)
     - 65.99
     - 68.73 (ss_cold)
     - at least 55
     - deg
     - extracted core
     - felpre
   * - pm_cm
     - Common-mode feedback loop phase margin, 4 pF range
     - 61.88 (ff_cold)
     - 65.36
     - 67.63 (ss_cold)
     - at least 55
     - deg
     - extracted core
     - felpre
   * - idd
     - Supply current from a transient, typical, tt only
     - 0.7585 (tt)
     - 0.7585
     - 0.7585 (tt)
     - at most 1.2
     - mA
     - extracted core
     - felpre
   * - startup
     - Self-biased reference start-up after the supply ramp, 1 us ramp
     - 0.3277 (ff_hot)
     - 0.6214
     - 0.8143 (ss_cold)
     - at most 20
     - us
     - extracted core
     - felpre
   * - startup
     - Self-biased reference start-up after the supply ramp, 1 ms ramp
     - 0 (tt)
     - 0
     - 0 (tt)
     - at most 20
     - us
     - extracted core
     - felpre
   * - function_tt
     - Whole circuit with its logic from power-up: carrier amplitude error in both ranges, typical, tt only
     - 0.4816 (tt)
     - 0.4816
     - 0.4816 (tt)
     - at most 2
     - %
     - extracted core
     - felpre
   * - function
     - Whole circuit with its logic from power-up: carrier amplitude error in both ranges
     - 0.3926 (ss_cold)
     - 0.4816
     - 0.8105 (ff_hot)
     - at most 2
     - %
     - extracted core
     - felpre
   * - vocm
     - Output common mode held at the 0.7 V reference, whole circuit, both ranges
     - 0.2767 (ss_hot)
     - 1.805
     - 3.996 (ff_cold)
     - at most 20
     - mV
     - extracted core
     - felpre
   * - model_noise
     - Verilog-A model against transistors, output noise at 27 kHz
     - 0.04442 (ff_hot)
     - 0.05661
     - 0.06161 (ss_cold)
     - at most 1
     - dB
     - model against extracted core
     - felpre
   * - model_gain
     - Verilog-A model against transistors, gain at 27 kHz, both ranges
     - 0.009192 (ss_cold)
     - 0.01036
     - 0.01191 (ff_hot)
     - at most 1
     - dB
     - model against extracted core
     - felpre
   * - logic_bench
     - Self-checking bench of the control logic around the preamplifier model, tt only
     - 0 (tt)
     - 0
     - 0 (tt)
     - at most 0
     - errors
     - RTL and model
     - felpre
   * - logic_reset
     - Reset test in Icarus: outputs unknown after reset, tt only
     - 0 (tt)
     - 0
     - 0 (tt)
     - at most 0
     - outputs
     - RTL
     - felpre
   * - flow_violations
     - Routing and DRC violations of the control logic in the stock OpenROAD flow, tt only
     - 0 (tt)
     - 0
     - 0 (tt)
     - at most 0
     - violations
     - RTL through the flow
     - felpre
   * - flow_setup
     - Worst setup slack at the slow and fast corners with a 5% derate, tt only
     - 77.22 (tt)
     - 77.22
     - 77.22 (tt)
     - at least 0
     - ns
     - RTL through the flow
     - felpre
   * - flow_hold
     - Worst hold slack at the slow and fast corners with a 5% derate, tt only
     - 0.1575 (tt)
     - 0.1575
     - 0.1575 (tt)
     - at least 0
     - ns
     - RTL through the flow
     - felpre
   * - rectify
     - Input level at zero mean pseudo-resistor current, 0.3 to 1.1 V output swing, against vcm, under mismatch, 10 samples at each corner
     - 0.06223 (ff_cold s6)
     - 4.266
     - 18.45 (ss_cold s3)
     - at most 50
     - mV
     - schematic
     - felpre
   * - pm_vboot
     - Vboot buffer loop phase margin, 2 pF range
     - 96.79 (ff_cold)
     - 99.38
     - 105.8 (ss_hot)
     - at least 55
     - deg
     - extracted core
     - felpre
   * - pm_vboot
     - Vboot buffer loop phase margin, 4 pF range
     - 81.29 (ff_hot)
     - 83.05
     - 85.34 (ss_cold)
     - at least 55
     - deg
     - extracted core
     - felpre
   * - noise_quiet
     - Differential output noise at 27 kHz, 2 pF range, with the input junctions' noise, worse probe sign
     - 27.53 (ss_cold)
     - 30.57
     - 34.75 (ff_hot)
     - at most 42
     - nV/rtHz
     - extracted core
     - felpre
   * - noise_quiet_tt
     - Differential output noise at 27 kHz, 2 pF range, with the input junctions' noise, worse probe sign, typical, tt only
     - 30.57 (tt)
     - 30.57
     - 30.57 (tt)
     - at most 32
     - nV/rtHz
     - extracted core
     - felpre
   * - input_conductance
     - Input node conductance per side, DC path and every diffusion's G0 on the input, worse side
     - 0.01369 (ss_cold)
     - 0.01466
     - 0.06606 (ff_hot)
     - at most 0.1
     - nS
     - extracted core
     - felpre
   * - forward_bias
     - Largest forward bias of any diffusion in a vboot well over the carrier period, 2 pF range
     - 2.696 (ff_cold)
     - 3.649
     - 6.281 (ff_hot)
     - at most 100
     - mV
     - extracted core
     - felpre
   * - forward_bias
     - Largest forward bias of any diffusion in a vboot well over the carrier period, 4 pF range
     - 2.693 (ff_cold)
     - 3.651
     - 6.293 (ff_hot)
     - at most 100
     - mV
     - extracted core
     - felpre
   * - forward_bias_function
     - Largest forward bias of any diffusion in a vboot well over the read windows, from power-up
     - 4.198 (ss_hot)
     - 10.9
     - 12.2 (ff_cold)
     - at most 100
     - mV
     - extracted core
     - felpre
   * - input_dc
     - Input DC error against vcm at the operating point, under fixed-seed mismatch, 2 pF range, 10 samples at each corner
     - 0.253 (ff_hot s2)
     - 3.477
     - 8.292 (ff_cold s9)
     - at most 10
     - mV
     - extracted core
     - felpre
   * - input_dc
     - Input DC error against vcm at the operating point, under fixed-seed mismatch, 4 pF range, 10 samples at each corner
     - 0.2816 (tt s7)
     - 3.477
     - 8.292 (ff_cold s9)
     - at most 10
     - mV
     - extracted core
     - felpre
   * - model_noise_own
     - Differential output noise of the Verilog-A model at 27 kHz, 2 pF range, parameters from block runs
     - 27.73 (ss_cold)
     - 30.77
     - 34.68 (ff_hot)
     - at most 70
     - nV/rtHz
     - model
     - felpre
   * - pm_core
     - Differential loop phase margin of the extracted core alone in unity feedback (its reset mode), 2 pF on each output
     - 61.45 (ff_cold)
     - 63.31
     - 63.95 (ss_hot)
     - at least 55
     - deg
     - extracted core
     - felpre_core
   * - idd_corners
     - Supply current from a transient, every corner
     - 0.4881 (ss_cold)
     - 0.7585
     - 1.193 (ff_hot)
     - at most 1.2
     - mA
     - extracted core
     - felpre_plots.sim.idd
   * - vno_cm_nv
     - Output common-mode noise at 27 kHz, 2 pF range, printed by the noise bench
     - 180.7 (ff_cold)
     - 219
     - 260.8 (ss_hot)
     - -
     - nV/rtHz
     - extracted core
     - felpre

.. characteristics end

4.3 Supply and headroom
~~~~~~~~~~~~~~~~~~~~~~~

The supply current rises toward ff_hot, where the constant-gm bias raises
every current. In run felpre_plots.sim.idd it is 1.193 mA at ff_hot, just
under the 1.2 mA that the specification states at tt alone.

.. supply figures begin (scripts/results_table.py)

The idd bench prints the supply current over one carrier period at full
output, the noise bench the tail's margin over its Vdsat, and the gain bench
the least sink Vds over the carrier period in the 2 pF range. The 4 pF range
gives the same Vds, since the output swing is the same. The figures come
from run felpre_plots.sim.idd and run felpre.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10

   * - Corner
     - Supply current (mA)
     - Tail margin (mV)
     - Least sink Vds (mV)
   * - tt
     - 0.7585
     - 515.5
     - 143.2
   * - ss_cold
     - 0.4881
     - 205.2
     - 116.7
   * - ss_hot
     - 0.7266
     - 373.4
     - 168.4
   * - ff_cold
     - 0.8071
     - 664.3
     - 123.2
   * - ff_hot
     - 1.193
     - 802.2
     - 181.6

.. supply figures end

The supply current at tt is 0.7585 mA (run felpre), against 0.7424 mA in
the first generation's sign-off run. The difference is the vboot buffer and
the input device's feed.

The gain bench also prints the least margin (Vds - Vdsat) over two carrier
periods of each device of the output stacks, as sink_margin_mv,
casc_margin_mv, src_margin_mv and pcasc_margin_mv. Its outputs swing only
from about 0.47 to 0.92 V. The outputs swing furthest when the reset is
released at a carrier peak, and at the ff_hot process, 105 C and 1.62 V
they reach 0.250 and 1.149 V. The sources' and sinks' triode references
(xbpr with xbpc, xbnr with xbnc) are sized for that band, with xbpc at
4.5 um and xbnc at 3.4 um. The table below gives the least margins at that
crossing, from one run of a copy of the function bench that carries the
gain bench's probes, over the two measured carrier periods of each range.
That copy is not kept in the project, and it was run on the design with the
vboot buffer before the quiet input node was added, which leaves the output
stacks as they are. The gain bench's own margins of the final design at the
same crossing are in the crossings record (felpre at the range crossings,
section 4).

.. list-table::
   :header-rows: 1
   :widths: 30 16 22

   * - Devices
     - Least margin (mV)
     - Before the rework (mV)
   * - folding sinks
     - 3.0
     - -10.1
   * - NMOS cascodes
     - 3.6
     - -
   * - PMOS sources
     - 22.5
     - -
   * - PMOS cascodes
     - 14.8
     - -37.2
   * - PMOS bias cascode xbpk
     - 76
     - -

The last column is from the gain bench with its output swing doubled,
before xbpc was widened from 3 um and xbnc narrowed from 4 um. Every device keeps a positive margin, but the sinks and the NMOS
cascodes keep only a few millivolts, because their Vdsat leave about 7 mV
between them at a 0.25 V output (felpre at the range crossings, section
Output stacks).

4.4 Feedback and loop
~~~~~~~~~~~~~~~~~~~~~

.. loop figures begin (scripts/results_table.py)

The gain bench prints the feedback capacitance that it measures, against
which the gain error is judged, and the loop bench the crossovers and the
differential margin in reset, where the feedback factor is 1. The figures
come from run felpre.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 10 10 10

   * - Corner
     - Cf, 2 pF range (pF)
     - Cf, 4 pF range (pF)
     - Crossover, 2 pF (MHz)
     - Crossover, 4 pF (MHz)
     - CM crossover (MHz)
     - Reset margin, 2 pF (deg)
     - Reset margin, 4 pF (deg)
   * - tt
     - 2
     - 3.999
     - 17.64
     - 19.5
     - 2.572
     - 76.44
     - 66.37
   * - ss_cold
     - 2.243
     - 4.486
     - 14.6
     - 15.28
     - 2.224
     - 78.11
     - 70.12
   * - ss_hot
     - 2.243
     - 4.486
     - 14.95
     - 15.36
     - 2.192
     - 78.12
     - 71.68
   * - ff_cold
     - 1.769
     - 3.538
     - 21.01
     - 26.22
     - 3.154
     - 71.58
     - 62.22
   * - ff_hot
     - 1.769
     - 3.538
     - 20.76
     - 23.64
     - 2.842
     - 75.96
     - 65.52

.. loop figures end

4.5 Output load
~~~~~~~~~~~~~~~

The CMFB holds the output common mode against a DC load current on both
outputs only up to its steering current. The cmfb_range bench draws an equal
current from each output, and then pushes one into each, in 1 uA steps, and
finds where the output common mode leaves vcm by 50 mV. The table gives the
currents per output from run felpre_plots.sim.cmfb_range at the two
extremes (``make cmfb-range``, extracted core, 2 pF range). The known loads
on the outputs are nanoamperes, so no row judges it.

.. list-table::
   :header-rows: 1
   :widths: 12 20 20 20

   * - Corner
     - Drawn from each output (uA)
     - Pushed into each output (uA)
     - Common mode at no load (mV from vcm)
   * - ss_cold
     - 21.5
     - 30.4
     - -0.80
   * - ff_hot
     - 53.1
     - 60.8
     - -1.11

5 Typical curves
----------------

The curves below show the first generation's DC path, since they were drawn
before the quiet input node of section 7 replaced it. Where they differ from
section 4, as the noise at 27 kHz does, section 4 holds. Each curve is from the extracted core at tt, run by
``make datasheet-plots``, which is
``signoff sim plots/felpre.toml spectrum response loop startup --corner tt -j 2``
followed by scripts/datasheet_plots.py. The configuration plots/felpre.toml
sits outside signoff/, so CI never runs it. Its spectrum and response decks
sweep wider than the noise and ac benches and print the same figures at
27 kHz, and its loop and startup benches are those of the sign-off.

.. figure:: plots/noise_spectrum.png

   Differential and common-mode output noise, 2 pF range, tt, extracted
   core (``signoff sim plots/felpre.toml spectrum --corner tt``). Below a
   few kilohertz the differential density rises toward the DC path's corner.
   The common-mode density peaks near 700 kHz.

.. figure:: plots/closed_loop_gain.png

   Closed-loop gain v(outp, outn) / v(sp, sn) in both ranges, tt, extracted
   core (``signoff sim plots/felpre.toml response --corner tt``). The
   high-pass corner is 1/(2 pi R Cf), with R the DC path of section 7.1,
   about 1.2 Hz at tt in the 2 pF range and half that in the 4 pF range.
   The 4 pF range rises 4.2 dB above its carrier gain near 12.6 MHz before
   it falls.

.. figure:: plots/loop_gain.png

   Differential and common-mode loop gain T from the double injection at
   the core outputs, both ranges, tt, extracted core
   (``signoff sim plots/felpre.toml loop --corner tt``). The dots mark the
   crossovers.

.. figure:: plots/startup.png

   Current in the core's ibp pin after 1 us and 1 ms supply ramps, tt,
   extracted core (``signoff sim plots/felpre.toml startup --corner tt``).
   The row's start time is 0.61 us after the supply reaches 90% with the
   fast ramp, and 0 with the slow ramp, where the reference follows the
   supply.

5.1 Input pair sizing
~~~~~~~~~~~~~~~~~~~~~

The input pair was sized on the first generation's DC path, which the sweep,
its plot and its table below show. At the carrier the output noise is the
OTA's input noise times the noise gain (Cs + Cp + Cin + Cf)/Cf, so a wider
pair lowers its own noise but raises the gain applied to it. The trade-off is
judged by the signal-to-noise ratio, as in Low-Noise Preamplifier for
Capacitive Sensors (S. Iep, 1995), section 4.3, and not by the pair's noise
voltage. The pair's width was therefore chosen from a closed-loop .noise sweep
of the gate capacitance Cin of one input device at fixed drain current and
length (L = 0.5 um, about 190 uA per device), plotted as output noise per unit
of signal. Each point simulates the whole top level with the real bias,
feedback and DC path, with the core as a schematic, because each point redraws
the pair.

.. figure:: plots/input_sweep.png

   Differential output noise at 27 kHz per unit of signal against the gate
   capacitance of one input device, 2 pF range, tt, schematic
   (``make sweep``, scripts/input_sweep.py).

The table gives every second point of the same sweep, which also writes
doc/input_sweep.csv.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 20 24

   * - Cin (pF)
     - W (um)
     - gm (mS)
     - Output noise (nV/rtHz)
     - Per unit signal (nV/rtHz)
   * - 0.315
     - 200
     - 2.194
     - 44.54
     - 89.31
   * - 0.474
     - 340
     - 2.479
     - 41.16
     - 82.51
   * - 0.723
     - 570
     - 2.729
     - 39.48
     - 79.15
   * - 1.136
     - 960
     - 2.963
     - 39.10
     - 78.40 (least)
   * - 1.812
     - 1610
     - 3.189
     - 40.10
     - 80.43
   * - 2.938
     - 2700
     - 3.418
     - 42.95
     - 86.19
   * - 4.819
     - 4530
     - 3.652
     - 48.76
     - 97.97
   * - 7.981
     - 7610
     - 3.883
     - 59.59
     - 119.97

The minimum is broad, because the folding sinks and the DC path carry most of
the output noise. The pair is W = 950 um, beside the least point of the grid
at W = 960 um (Cin = 1.14 pF).

6 Operation
-----------

6.1 Power-up and reset
~~~~~~~~~~~~~~~~~~~~~~

After the supply ramps, the reference starts by itself within a microsecond
at every corner (startup row). The vboot buffer is fed from the supply,
so vboot rises with it and never ahead of it, which would forward-bias the
wells' junctions to their deep nwell on vdd (section 7.2). The chip then
releases rst_n, and felpre_ctrl holds rst_fb for 256 clock cycles. ready
rises 32 cycles after rst_fb falls.

During the window the reset T-switch joins each input to its output, and
the OTA runs in unity feedback. The T-switch has its input-side device
(xrst_in) in the network's vboot well and its output-side device
(xrst_out) in the substrate, because an output swings as far as 0.25 and
1.15 V and would forward-bias a diffusion in a vboot well. While the reset is off,
xrst_hold ties the middle node to vboot, so xrst_in has at most a few
millivolts across it. In the same window xpre_m1 and xpre_q set each
DC path's node m1 and its input device's gate (gate_q) to vboot. The feed
charges the replicas' gates at only about 0.2 V per millisecond, so
without the precharge both nodes would start below vboot after power-up
and forward-bias their diffusions until the feed caught up. The DC path
alone would take seconds to settle the inputs, so the reset window sets
them after power-up and after every range change.

A reset released while the carrier is present leaves an output offset equal
to the output at that moment, up to the carrier amplitude. Each output
therefore swings 0.3 to 1.1 V at 0.4 V peak differential output, and the
function bench releases both resets at a carrier peak.

6.2 Range change
~~~~~~~~~~~~~~~~

A change of range passes the two-stage synchroniser and opens a new window
of 256 cycles. sel_4p takes the new range 128 cycles into it. Cf2's
switched plate (node top) never swings. In the 2 pF range xhold holds it
at vboot, so Cf2 hangs from the output to vboot and holds no charge, and in
the 4 pF range xjoin joins it to the input. The change is made while the
reset holds the input and the output within millivolts of vboot, so Cf2
joins or leaves with no charge. Both range switches sit in the vboot well,
and neither range puts a reverse-biased junction on the input. ready falls
when the window opens and rises 32 cycles after rst_fb falls. A range
change during a window restarts it.

The diagram shows the sequence after reset and after a change to the 4 pF
range, with rst_n and range drawn as they leave their synchronisers (not to
scale). The table below it gives the marks.

::

   clk     _/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/
   rst_n   ______/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
   range   __________________________________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
   rst_fb  ~~~~~~~~~~~~~~~~~~~~~~~~~~\_________________/~~~~~~~~~~~~~~~~~~~\_____________
   sel_4p  ______________________________________________________/~~~~~~~~~~~~~~~~~~~~~~~
   ready   _______________________________/~~~~~~~~~~~~\________________________/~~~~~~~~
                 |                   |    |            |         |         |    |
                 A                   B    C            D         E         F    G

.. list-table::
   :header-rows: 1
   :widths: 8 50 20

   * - Mark
     - Event
     - Cycles after
   * - A
     - rst_n released, after its synchroniser
     - -
   * - B
     - rst_fb falls
     - 256 after A
   * - C
     - ready rises
     - 32 after B
   * - D
     - the synchronised range changes, rst_fb rises and ready falls
     - -
   * - E
     - sel_4p takes the new range
     - 128 after D
   * - F
     - rst_fb falls
     - 256 after D
   * - G
     - ready rises
     - 32 after F

7 DC path
---------

Each input needs a DC path that sets its level and carries its leakage
while adding little noise at the carrier. The first generation's path was
sized to carry 4.5 pA of its own feedback switches' junction leakage at
ff_hot in the 4 pF range, and at 1.3 to 2.2 GOhm its noise was the largest
single part of the output noise (Design failures, notes 1, 12 and 23). The
second generation takes that leakage off the inputs instead. Every
diffusion on an input sits in an isolated pwell on vboot, which stays
within a few millivolts of the input, so it carries almost no current, and
the DC path can be tens of gigaohms. The price is a small tolerance of
external leakage, which section 7.5 gives.

7.1 Structure
~~~~~~~~~~~~~

The DC path of each input is a series of two parts, the input device
xquiet from the input to node m1 and the first generation's symmetric
element from m1 to the output. The table below gives the parts of
felpre_pseudores and the reason for each.

.. list-table::
   :header-rows: 1
   :widths: 22 26 46

   * - Part
     - Devices
     - Purpose
   * - input device
     - xquiet, NMOS, W = 0.55 um, L = 20 um, source on the input, drain on
       m1, in a 24 x 26 um pwell on vboot
     - the only device of the path on the input, narrow so that its
       diffusion there is small
   * - replica diodes
     - xrepq01 to xrepq10, NMOS 8/2 um, sources on vboot
     - bias the input device's gate (gate_q), with 1450 times its W/L, so
       corner shifts of the threshold cancel and no follower gate sits on
       an input
   * - replica feed
     - xfeed1_q to xfeed8_q, eight PMOS 1.5/20 um in series on vbpr
     - about 0.28 nA at tt into the replicas
   * - m1 hold
     - xcm1, 16 x 16 um MIM to vboot, about 0.5 pF
     - holds m1 quiet at the carrier (11 MOhm at 27 kHz against the
       element's 1 GOhm or more), so the element's noise current stays off
       the input
   * - precharge
     - xpre_m1, xpre_q, minimum NMOS on rst_fb
     - set m1 and gate_q to vboot in every reset window (section 6.1)
   * - symmetric element
     - xhalf_in, xhalf_out and their replicas, feeds, follower and gate
       bootstrap, as in the first generation, with its in terminal on m1
     - sets the DC level of m1, and with it of the input, symmetrically
       over the output's swing, so the mean current over a carrier period
       stays small

The input device runs far below its replicas' current density, so its
small-signal resistance at Vds = 0 is 26 GOhm or more at every corner, the
least at ff_cold. Its length is held at 20 um by the kit's continuous
models, which stop at 20.2 um (Design failures, note 38). While m1 stays
within millivolts of the input, xquiet carries almost no current, and the
element behind m1 sets the level as it set the input's level in the first
generation. The element's follower gate now sits on m1, not on an input. At the
carrier xcm1 holds m1, so of the whole path only xquiet's own channel noise
reaches the input.

The whole path measures 27.3 GOhm at ff_cold and 98.7 GOhm at ss_hot, and
68.3 GOhm at tt (noise bench, r_dc_gohm, run felpre). The table below gives
each corner.

.. dc path figures begin (scripts/results_table.py)

The noise bench prints the small-signal resistance of a DC path biased like
those of the circuit, and the largest distance of either input from vcm at
the operating point, 2 pF range. The figures come from run felpre.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10

   * - Corner
     - DC path (GOhm)
     - Input DC error (mV)
   * - tt
     - 68.3
     - 2.131
   * - ss_cold
     - 73.03
     - 1.613
   * - ss_hot
     - 98.66
     - 0.6902
   * - ff_cold
     - 27.31
     - 4.117
   * - ff_hot
     - 35.73
     - 0.09741

.. dc path figures end

The element's halves are biased by replicas of ten copies of themselves,
fed from vbpr through chains of eight PMOS devices (W = 1.5 um,
L = 20 um). The m1 half's replica and well sit on a unity follower of m1,
the output half's on the output itself. The rectify bench finds the input
level at which the element's mean current over a 0.3 to 1.1 V carrier
period is zero. m1 settles through the element in about a millisecond, so
the bench starts m1 at each input level and reads its drift. The follower's
offset and the halves' threshold mismatch unbalance the two limits, so the
rectify row is judged on ten fixed-seed mismatch samples at every corner.

Every isolated pwell is modelled as a junction to the deep nwell on vdd by
a copy of the kit's pw2dn model without its series resistance, which at
areas in um^2 is about 1e-12 Ohm and gave ngspice a wrong operating point.
The element's 36 x 18 um wells, at 1.1 V reverse, leak 6.6 fA at tt and
77 pA at ff_hot and add 0.20 pF at tt. The wells on vboot leak into the
vboot buffer, not into the inputs.

7.2 vboot buffer
~~~~~~~~~~~~~~~~

vboot is a unity-gain copy of vcm made in felpre_bias, and vcm stays a
gate-only load. It drives every isolated pwell that holds a junction on an
input (the input device's well in each DC path and the switch well in each
feedback network), the replicas' sources, the m1 capacitors, the hold
switches and, in the 2 pF range, both Cf2, which hang from the outputs. vboot
is common to both sides, so its noise reaches the inputs as common mode,
and the differential output sees only the share that the two sides'
mismatch converts. The table below gives its devices.

.. list-table::
   :header-rows: 1
   :widths: 22 30 40

   * - Device
     - Size
     - Notes
   * - xboot_inp, xboot_inn
     - lvt PMOS, W = 20 um, L = 1 um
     - input pair, wells on its common source, gates on vcm and vbsense
   * - xboot_mdiode, xboot_mout
     - NMOS, W = 4 um, L = 4 um
     - mirror load, Vgs near 0.7 V so that both sides sit near vboot's
       level and the systematic offset stays within 1 mV
   * - xboot_tail
     - lvt PMOS, W = 12 um, L = 2 um
     - one unit of the reference's PMOS diode on vbp, 4.6 uA at tt and
       2.9 uA at ss_cold (operating point of the vboot_loop bench)
   * - xboot_comp
     - MIM, 20 x 20 um
     - about 0.8 pF to vss, holds the crossover below the mirror pole when
       the load is light (Design failures, note 36)

The vboot_loop bench breaks the loop at the buffer's output, between
bootdrv and bootload, with the whole circuit as its load, and the start-up
bench loads vboot with the wells' estimated 0.3 pF and 1 nA of leakage.
The table below gives the start-up time t_vboot_us, from the supply
reaching 90% until vboot stays within 5 mV of vcm.

The start-up times come from the startup bench in run felpre.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18

   * - Corner
     - 1 us ramp (us)
     - 1 ms ramp (us)
   * - tt
     - 0.105
     - 0
   * - ss_cold
     - 0.144
     - 0
   * - ss_hot
     - 0.008
     - 0
   * - ff_cold
     - 0.097
     - 0
   * - ff_hot
     - 0.112
     - 0

The loop's phase margin is 81.29 to 105.8 degrees over the five corners and
both ranges, the least at ff_hot in the 4 pF range, where Cf2 is not on
vboot, and its crossover lies between 0.73 and 5.2 MHz (vboot_loop bench,
run felpre). The wells' capacitance lowers the crossover. The pm_vboot row asks for 55 degrees. vboot sits within 1 mV
of vcm at the operating point (boot_dc_err_mv of the same bench, -0.05 to
-0.92 mV).

7.3 Input conductance and noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A junction at zero bias is not quiet. It has the conductance
G0 = Is/(n Vt) and the thermal noise current 4kT G0, and where it is
reverse-biased it gives the shot noise 2qI instead. The kit's MOS junctions
make no noise in ngspice's .noise, so the noise bench adds each input's
junction noise itself. It reads from the operating point the conductance of
every diffusion on the input (xrst_in and xjoin of the feedback network and
xquiet's source), adds q|I|/2kT for the current they carry, and copies the
noise of a resistor of 1/G into the input through a current-controlled
source. It also prints g_in_ns, the input node's whole conductance per
side, which is the DC path's conductance seen from the input plus every
diffusion's G0, and the input_conductance row allows 0.1 nS on the worse
side.

The sky130 NMOS has a step in Cdg at Vds = 0, and every device of the DC
path sits there, so the small-signal figures depend on the sign of a
femtoampere of input current. The noise bench therefore runs with 5 fA into
each input and again with 5 fA out of it, and vno_nv is the worse of the
two. The table below gives the input conductance and the output noise with
the junction noise, 2 pF range, from the noise bench at every corner.

The figures come from the noise bench in run felpre.

.. list-table::
   :header-rows: 1
   :widths: 12 22 26

   * - Corner
     - Input conductance (nS)
     - Output noise, worse sign (nV/rtHz)
   * - tt
     - 0.0147
     - 30.57
   * - ss_cold
     - 0.0137
     - 27.53
   * - ss_hot
     - 0.0477
     - 31.00
   * - ff_cold
     - 0.0366
     - 30.39
   * - ff_hot
     - 0.0661
     - 34.75

The noise_quiet row allows 42 nV/rtHz at every corner and noise_quiet_tt
32 nV/rtHz at tt. The first generation gave 39.66 nV/rtHz at tt and
52.42 nV/rtHz at ff_hot.

7.4 DC error, rectification and forward bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The psrr bench prints in_dc_mv, the inputs' distance from vcm at the
operating point, in both ranges under ten fixed-seed mismatch samples. The
worst sample is 8.29 mV (psrr bench, ff_cold, 2 pF range, run felpre),
against the input_dc row's 10 mV. The rectify level is 18.45 mV at worst
(rectify bench, ss_cold, worst of ten samples, run felpre), against the
row's 50 mV.

No diffusion in a vboot well may be forward-biased, because the kit's
models leave out the lateral bipolar that would carry part of its current
to a neighbouring input diffusion. The gain bench prints forward_bias_mv,
the largest forward bias of any diffusion in a vboot well over two carrier
periods in both ranges with both probe signs, and the function bench the
same over its read windows from power-up. Both rows allow 100 mV. The gain
bench gives 6.29 mV at worst (ff_hot), and the function bench 12.2 mV at
worst (ff_cold) and 10.9 mV at tt (both from run felpre).

7.5 External leakage
~~~~~~~~~~~~~~~~~~~~

A DC path biased for a small-signal resistance R carries at most about
Vt/R before it lets go of the input, since its devices carry no more than
their replicas set. The first generation's path held its switches' 4.5 pA
with room to spare. The second generation's path, at 27 to 99 GOhm, holds
only a fraction of a picoampere of leakage that comes from outside
felpre. The leakage bench forces an equal current into both inputs, or out
of them, in steps from 0.05 to 50 pA, and finds the largest that keeps the
input DC error within 20 mV, 2 pF range. The table below gives it for each
direction at every corner.

The figures come from ``signoff sim signoff/felpre.toml leakage -j 5``,
which no row reads, so the sign-off run leaves it out.

.. list-table::
   :header-rows: 1
   :widths: 12 20 20

   * - Corner
     - Into each input (pA)
     - Out of each input (pA)
   * - tt
     - 0.188
     - 0.455
   * - ss_cold
     - 0.163
     - 0.461
   * - ss_hot
     - 0.794
     - 1.203
   * - ff_cold
     - 0.350
     - 1.304
   * - ff_hot
     - 1.025
     - 1.752

The inputs therefore tolerate about 0.16 to 0.19 pA of external leakage at tt and
ss_cold, about 25 times less than the 4.5 pA that the first
generation absorbed. Well beyond it the DC path lets go and the input
drifts toward a rail. No row judges it, since the specification names no external leakage.
The integrator must keep off inp and inn every source of leakage that
exceeds the table at its temperature, in particular:

- the sensor's own leakage from its electrodes to its substrate, its drive
  electrode or each other
- bond pads and their ESD protection, where the sensor is on a die of its
  own
- test and probe pads
- the diffusions of any other circuit, such as an electrode bias switch or
  a multiplexer

Routing near the inputs must not run beside a supply without a guard at
vcm, since 1 TOhm from the input to vdd already carries about 1 pA.

8 Layout
--------

felpre_core (the OTA, the CMFB and the core's bias diodes) is drawn in Magic
from the kit's device generators by layout/felpre_core.tcl, which sources
one script for each of the three cells (layout/felpre_ota.tcl,
layout/felpre_cmfb.tcl, layout/felpre_core_bias.tcl) and the drawing
procedures of layout/draw.tcl. ``make layout`` writes
build/layout/felpre_core.gds, and ``make plots`` draws the picture below
from it (scripts/layout_plot.py).

.. figure:: plots/felpre_core_layout.png

   felpre_core, 351.4 x 245.0 um, from build/layout/felpre_core.gds.

The core is 351.4 x 245.0 um (86100 um2, ``signoff run
signoff/felpre_core.toml``). The bias diodes sit on the left, mirrored so
that their pins face the OTA, the OTA in the middle and the CMFB on the
right. Routes between the cells run vertically on metal3 in the two channels
and horizontally on metal4 below and above the cells. The matching is drawn
as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 24 60

   * - Devices
     - Arrangement
   * - input pair
     - dummy, A B B A A B B A, dummy in units of 9 and 10 fingers, the odd
       units mirrored, in its own tail well inside an n-tap ring and a
       p-tap guard ring
   * - folding sinks
     - two rows, the second turned through 180 degrees, dummies at the ends
   * - NMOS and PMOS cascodes, PMOS sources
     - A B B A groups with dummies at the ends
   * - compensation MIMs
     - 2 x 4 array of 25 x 25 um units, outp on the left and outn mirrored on
       the right
   * - CMFB sense strings
     - eight 1 MOhm serpentines in the order p n n p p n n p
   * - CMFB pair, loads and steering devices
     - A B B A rows of half-size units

The same run gives the checks of the drawn core in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - Check
     - Result
   * - DRC
     - no violation in the kit's KLayout deck and Magic's full rules
       (antenna and density rules not run)
   * - LVS
     - 61 devices and 13 ports match (netgen)
   * - Extraction
     - capacitance only, 5982 fF of wiring
   * - pm_core
     - 61.45 deg at worst (ff_cold) against at least 55 deg, the core alone in
       unity feedback with 2 pF per output and ideal bias currents
   * - Planted fault
     - comp_upper_row_open leaves the upper row of compensation units
       unconnected, and pm_core falls to 54.5 deg at ff_cold

Every bench of signoff/felpre.toml simulates this extraction, with the
feedback networks, the DC paths and the bias block from their schematics.
Those three blocks are not drawn yet.

9 Model
-------

model/felpre.va is a Verilog-A model of the whole preamplifier seen from its
pins, compiled by OpenVAF (``make build``). It is continuous in time. A
one-pole transconductance stage with its output resistance and capacitance
drives each output, and the common-mode loop holds their mean at vcm. The
feedback capacitors, the range switch and the reset switch are smooth
conductances set by sel_4p and rst_fb at half the supply. The DC path is a
conductance with its capacitance and a noise current, white and flicker,
plus the noise charge of the input follower, which rises with frequency. The
input noise is white and flicker, and the supply current and the supply
gain are constants of the corner.

felpre/model.py is the command bench ``model``. At each corner it runs the
blocks through signoff's netlists: the extracted core open loop, one
feedback network in both ranges, both DC paths on one bias block that also
carries a whole felpre_core, driven and read differentially at the inputs'
own DC level, and the supply current. The DC path is reached through the
ports of felpre_pseudores alone. It fits the parameters, simulates the model
and the transistors in the same closed-loop bench, and prints the
difference of the output noise at 27 kHz in the 2 pF range and the worse
gain difference of the two ranges. The feedback network's run gives the
network a vboot source of its own, because in the 2 pF range Cf2 hangs from
the output to vboot, and its current would otherwise land on the metered
input (Design failures, note 34).

The DC path's halves sit at Vds = 0, where the NMOS's Cdg steps, so the
small-signal figures depend on the sign of a femtoampere of input current.
The bench therefore runs the DC path and both closed loops twice, with a
probe of +5 fA and of -5 fA into each input, and prints the worse of each
figure. With the quiet input node the spread is small. At tt the
transistors' noise is 30.565 nV/rtHz with +5 fA and 30.489 with -5 fA, and
the model follows within 0.057 dB. The table below gives the parameters at
tt, of the worse sign, from the model bench in run felpre.

.. list-table::
   :header-rows: 1
   :widths: 16 18 50

   * - Parameter
     - Value at tt
     - Source
   * - gm
     - 2.65 mS
     - core open loop, output short-circuit current at 27 kHz
   * - ro, co
     - 276 kOhm, 6.08 pF
     - core open loop, gain at low frequency and at 27 kHz
   * - cin
     - 1.33 pF
     - core open loop, input current at 27 kHz
   * - en_white
     - 6.5 nV/rtHz
     - core input noise, fit from 2.7 Hz to 10 MHz
   * - en_flicker, en_exponent
     - 0.83 uV/rtHz at 1 Hz, 0.85
     - same fit
   * - gcm, vocm_offset
     - 1.60 mS, 1.77 mV
     - core common-mode run
   * - cf1, cf2
     - 2.000 pF, 2.000 pF
     - feedback network, both ranges
   * - g_sel, g_rst
     - 84.6 uS, 53.9 uS
     - feedback network, switch conductance when on
   * - gdc
     - 13.8 pS (72.4 GOhm)
     - DC paths, real part of the differential admittance from the outputs
       to the inputs at 2.7 Hz, the first point of the sweep
   * - idc_white
     - 0.047 fA/rtHz
     - DC paths, differential noise current, with its flicker and
       follower terms (the white floor of the fit)
   * - idd_core, ibias, idd_dc
     - 0.696 mA, 62.2 uA, 0.43 uA
     - supply current of each block

The table below gives the agreement at each corner, each figure the worse
of the two probe signs, from ``signoff sim signoff/felpre.toml model`` at
every corner with the extracted core (run felpre). Both rows allow 1 dB.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 18 18

   * - Corner
     - Noise, model (nV/rtHz)
     - Noise, transistors (nV/rtHz)
     - Noise difference (dB)
     - Gain difference (dB)
   * - tt
     - 30.77
     - 30.57
     - 0.057
     - 0.010
   * - ss_cold
     - 27.73
     - 27.53
     - 0.062
     - 0.009
   * - ss_hot
     - 31.04
     - 30.83
     - 0.058
     - 0.009
   * - ff_cold
     - 30.59
     - 30.39
     - 0.058
     - 0.012
   * - ff_hot
     - 34.68
     - 34.51
     - 0.044
     - 0.012

In the first generation the two probe signs moved the transistors' noise
at ff_cold from 37.06 to 41.59 nV/rtHz. With the quiet input node the
widest spread of the five corners is 0.08 nV/rtHz (ff_cold). The noise
bench runs both signs as well and reports the worse (section 7.3).

At 27 kHz the model holds within 0.1 dB in the 2 pF range's noise and in both
gains. Two departures were found in the first generation and have not been
rerun on the quiet input node. The DC
path's noise current has a peak near 400 kHz at tt that the model's single
lag misses by up to 3 dB of that path's share. The model bench sets the
inputs' DC level with the 2 pF range's switch leakage, so its noise in the
4 pF range reads up to 0.4 dB high (ss_hot). Neither is judged by a row,
and both are open findings (section 11.1).

.. figure:: plots/model_vs_transistors.png

   Output noise and gain of the model and the transistors at tt, both
   ranges (``make model-plot``).

Two records too long for CI use the model and are kept with their command
under doc/records (``make records``). The output noise from 10 Hz to 10 MHz
reads 39.96 nV/rtHz at 27 kHz in the 2 pF range and 27.69 in the 4 pF range.
A range toggled every 200 us for 2 ms with the carrier present gives every
one of its ten windows within 0.47% of Cs/Cf.

10 Control logic
----------------

felpre_ctrl runs in the rate loop's clock domain. rst_n and range each pass
a two-stage synchroniser, and a change of the synchronised range is seen one
edge later by the window counter. The table below gives the sequence that
the logic bench holds the outputs to, in clock cycles counted from the first
cycle in which the synchronised signal has its new value.

.. list-table::
   :header-rows: 1
   :widths: 24 22 22 22

   * - Event
     - rst_fb high
     - sel_4p takes the range
     - ready rises
   * - rst_n asserted
     - at once
     - cleared at once
     - falls at once
   * - reset released
     - cycles 0 to 255
     - cycle 128
     - cycle 288
   * - range changed
     - cycles 1 to 256
     - cycle 129
     - cycle 289

A new event restarts the window, and sel_4p holds its value until the
middle of the window that is running.

The logic bench, bench/logic/run.sh, compiles rtl/felpre_ctrl.sv and the
model with OpenVAF in its run folder and runs two tests. The reset test
drives every input to X, asserts rst_n while the clock is still X, then
runs the clock with fixed-seed random values on range through two resets,
and counts the outputs that are X or Z at any clock edge after the first
assertion. The cosimulation runs felpre_ctrl in Icarus
through d_cosim with the Verilog-A model in ngspice, driven by the sensor of
the function bench (1 pF from each of two antiphase 27 kHz carriers, 0.5 pF
on each input, 2 pF on each output). It runs once with a 1 MHz clock and
once with a 10 MHz clock, and each run contains the events below.

.. list-table::
   :header-rows: 1
   :widths: 30 60

   * - Event
     - Stimulus
   * - power-up
     - supply ramp, rst_n released 5 us later, 2 pF range
   * - range change
     - range rises, 4 pF range
   * - short request
     - range low for 1.25 cycles, sampled by one edge
   * - change inside a window
     - range falls, rises again so that the first synchroniser stage takes
       it one edge before the middle of the window that the fall opened,
       and falls after the middle of the next window
   * - reset inside a window
     - range rises, rst_n low for 4 cycles 60 cycles later

Inputs change a quarter cycle after a rising edge, and the checker
(felpre/logic.py) refuses a run in which an input moves within an eighth of
a period of one. It samples the outputs in the middle of each cycle and
counts as a failure each span of cycles that departs from the sequence
above, each output level between 20% and 80% of the supply, and each
change of sel_4p while rst_fb is low or before the middle of its window.
After each rise of ready it measures the differential output over two
carrier periods against Cs/Cf of the requested range, and a gain error
beyond the 2% of the gain rows is a failure too.

The results below are from the logic bench of the sign-off run named in
section 4.2, with the model at its default parameters (tt). The gain errors are from the model.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Figure
     - Value
     - Limit
   * - failures (both clocks)
     - 0
     - 0
   * - unknown_outputs (reset test)
     - 0
     - 0
   * - gain error, 2 pF range, worst
     - -0.46 %
     - 2 %
   * - gain error, 4 pF range, worst
     - -0.30 %
     - 2 %

The planted fault tests/faults/sel_first_stage.patch loads sel_4p from the
synchroniser's first stage, and the request one cycle before the middle of
a window catches it in both runs.

flow/run.sh takes felpre_ctrl through the stock OpenROAD flow on sky130hd
with Yosys's slang front end, an 80 x 80 um die, the slow corner
(ss, 100 C, 1.60 V) and the fast corner (ff, -40 C, 1.95 V) of the cell
library, a 10 MHz clock and a derate of 0.95 early and 1.05 late.
flow/felpre_ctrl.sdc leaves the paths from rst_n and range into their
synchronisers untimed and gives each output 20% of the period. The table
below gives the results of the flow bench of the same run. Each
slack is the worst over both corners, and violations adds the routing DRC,
antenna and slew, capacitance and fanout counts. flow/corner_slack.tcl adds
each corner's setup and hold paths to the final report in sections of their
own, and felpre/flow.py reads each corner's slack there. A corner whose
section is missing, cut short or labelled with another corner fails the
bench, and the least slack over the corners must agree with the flow's
metric. In ``signoff sim signoff/felpre.toml flow`` the slow corner reads
77.22 ns of setup and 0.34 ns of hold slack, the fast corner 79.07 and
0.16 ns.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Figure
     - Value
     - Limit
   * - violations
     - 0
     - 0
   * - setup slack
     - 77.22 ns
     - at least 0
   * - hold slack
     - 0.157 ns
     - at least 0
   * - flip-flops
     - 23
     -
   * - cell area without fill
     - 1159 um2
     -

11 Verification
---------------

Every analog row has one bench, a plain ngspice deck under bench/, run by
``signoff`` at the five corners of section 4.1. The logic and flow rows have
command benches with no corners. gmin is 1e-18 S, and every
bench that starts from an operating point gives no value when an input sits
more than 20 mV from vcm. The table gives the benches.

.. list-table::
   :header-rows: 1
   :widths: 12 30 40

   * - Bench
     - Analysis
     - Figures
   * - noise
     - .noise, 2 pF range, with each input's junction noise, 5 fA into and
       out of each input
     - vno_nv (worse sign), vno_cm_nv, g_in_ns, r_dc_gohm, tail_margin_mv
   * - gain
     - transient, 0.4 V peak out, two whole periods, 5 fA into and out of
       each input
     - err_pct, cf_pf, forward_bias_mv, sink_margin_mv, casc_margin_mv,
       src_margin_mv, pcasc_margin_mv
   * - ac
     - .ac from the sensor sources
     - flat_db, bw_khz
   * - psrr
     - .ac from the sensor and from the supply, 10 mismatch samples
     - psrr_db, in_dc_mv
   * - loop
     - double injection at the core outputs, vcm through 100 kOhm
     - pm_deg, pm_cm_deg, pm_reset_deg
   * - vboot_loop
     - double injection at the vboot buffer's output, vcm through 100 kOhm
     - pm_deg, fc_mhz, boot_dc_err_mv
   * - idd
     - transient over one carrier period at full output
     - idd_ma
   * - startup
     - transient from 0 V, 1 us and 1 ms ramps, vboot loaded with the wells
     - t_start_us, t_vboot_us
   * - function
     - transient from power-up, felpre_ctrl in Icarus through d_cosim, kit
       buffers on the switch gates, reset released at carrier peaks
     - amp_err_pct, vocm_err_mv, forward_bias_mv
   * - rectify
     - transient sweep of the input level under a 0.3 to 1.1 V carrier,
       felpre_pseudores alone, m1 started at each level, 10 mismatch samples
     - rect_mv
   * - leakage
     - operating points with an equal external current into or out of both
       inputs, 0.05 to 50 pA, 2 pF range
     - leak_in_pa, leak_out_pa, leak_pa
   * - core_loop
     - double injection at the outputs of felpre_core alone in unity
       feedback, ideal bias currents (signoff/felpre_core.toml)
     - pm_deg
   * - logic
     - Icarus reset test, and felpre_ctrl in Icarus through d_cosim around
       the Verilog-A model at 1 and 10 MHz (section 10), no corners
     - failures, unknown_outputs, gain_err_2p_pct, gain_err_4p_pct
   * - flow
     - felpre_ctrl through the stock OpenROAD flow on sky130hd (section 10),
       its own slow and fast Liberty corners
     - violations, setup_slack_ns, hold_slack_ns

The waveform figures are computed by felpre/post.py from the tables that
each deck writes, and felpre/measure.py holds the measurements, which have
their own tests (``make test``), as does the table writer of section 4.2.

Mismatch is simulated with fixed seeds on ten samples at every corner for
the psrr and input_dc rows in both ranges (the same 100 runs) and for the
rectify row (50 runs). felpre_core's own run simulates no mismatch.

Beside the rows of the specification, signoff/felpre.toml holds rows of the
design's own, which the table below gives. They are judged at every corner
unless the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 22 24 16 40

   * - Row
     - Figure
     - Limit
     - Condition
   * - rectify
     - rectify.rect_mv
     - at most 50 mV
     - 10 mismatch samples
   * - pm_vboot
     - vboot_loop.pm_deg
     - at least 55 deg
     - both ranges
   * - noise_quiet
     - noise.vno_nv
     - at most 42 nV/rtHz
     - 2 pF range, with junction noise, worse probe sign
   * - noise_quiet_tt
     - noise.vno_nv
     - at most 32 nV/rtHz
     - as noise_quiet, tt only
   * - input_conductance
     - noise.g_in_ns
     - at most 0.1 nS
     - worse input
   * - forward_bias
     - gain.forward_bias_mv
     - at most 100 mV
     - both ranges
   * - forward_bias_function
     - function.forward_bias_mv
     - at most 100 mV
     - read windows from power-up
   * - input_dc
     - psrr.in_dc_mv
     - at most 10 mV
     - both ranges, 10 mismatch samples
   * - model_noise_own
     - model.model_noise_nv
     - at most 70 nV/rtHz
     - the model with parameters from block runs, 2 pF range

Each planted fault must turn a passing row into a failing figure, and every
one was caught in the run of section 4.2:

.. list-table::
   :header-rows: 1
   :widths: 24 40 30

   * - Fault
     - Change
     - Caught by
   * - startup_sense_on_vres
     - the start-up sense device tied to the wrong node, so the reference
       settles tens of microseconds late
     - startup, 139.3 us at ss_hot with the 1 ms ramp
   * - comp_upper_row_open
     - the upper row of compensation MIMs left unconnected in the layout
     - pm_core, 54.5 deg at ff_cold (LVS was not run with the fault)
   * - sel_first_stage
     - sel_4p loaded from the range synchroniser's first stage
     - logic_bench, 2 failures
   * - quiet_gate_on_follower_tail
     - the input device's gate wired to tail_in, the m1 follower's tail
       node, in place of gate_q
     - model_noise_own, the model's noise 64.0 to 103.7 nV/rtHz over the
       five corners (over 70 at four), the model within 0.11 dB of the
       transistors

The benches that run felpre_ctrl through d_cosim (function and logic)
cannot see a missing reset. d_cosim turns an output that Icarus holds at X
from time zero into logic 0, so a felpre_ctrl with the reset of sel_4p
removed passes both with no failure. The Icarus reset test, which fails on
any unknown output (row logic_reset), is the check for it.

The shortest bench of each block and the function bench, which alone takes
the outputs to the edges of their band, were also run at four crossings of
the supply, temperature and process ranges that the five corners do not
cover (crossings/felpre.toml, ``make crossings``) with the drawn core's
extraction, on the design with the quiet input node. Every row held at each
in the recorded run (felpre at the range crossings, section 3), after the
rectify bench's current tolerance was raised to 1e-16 A (Design failures,
note 40).

felpre_feedback, felpre_pseudores and felpre_bias are not drawn, so their
figures are from the schematic with estimated wire loads, and the antenna
and density rules were not run on the core.

11.1 Open findings
~~~~~~~~~~~~~~~~~~

The rows above are met, but for the supply rejection stretch row. The table
below gives that row and what else the runs found that no row judges. The
input guard finding of the first generation is closed, since the inputs
now sit 8.29 mV from vcm at worst under mismatch (psrr bench, ff_cold, run
felpre), within the input_dc row's 10 mV. The figures below are from run
felpre unless a finding names another run.

.. list-table::
   :header-rows: 1
   :widths: 18 70

   * - Finding
     - Description
   * - psrr_stretch
     - The 60 dB stretch row is missed in 7 of its 100 mismatch runs, at
       worst 57.50 dB at ss_cold in the 4 pF range (sample 10). Three attempts
       (Supply rejection, attempts 1 to 3) place the path in the CMFB's
       tail and steering mirrors, and the larger mirrors that reach 60 dB
       cost the common-mode phase margin. It stands in signoff/pending.
   * - leakage_tolerance
     - The inputs keep within 20 mV of vcm under only 0.16 to 0.19 pA of
       external leakage into them at tt and ss_cold (leakage bench), where
       the first generation absorbed 4.5 pA. Section 7.5 gives every corner
       and what must be kept off the inputs.
   * - stack_margin
     - At the ff_hot process, 105 C and 1.62 V, with the reset released at
       a carrier peak, the folding sinks keep 3.0 mV and the NMOS cascodes
       3.6 mV over their Vdsat (section 4.3). The figure comes from a copy
       of the function bench that the project does not keep, run before
       the quiet input node was added, and more
       margin needs wider sinks or cascodes in the drawn OTA.
   * - ota_gain
     - The open-loop gain was 61 dB at mid swing and 46 dB at a 0.3 V
       output at ss_hot on the first cut of the OTA (design-time runs, not
       repeated), under the 70 dB of the gain-error budget. The gain rows
       hold at 0.610% worst (gain bench, ff_hot, 2 pF range).
   * - well_diodes
     - The isolated pwells (the element's 36 x 18 um, the input device's
       24 x 26 um and each feedback network's 10 x 6 um) are estimated
       until felpre_pseudores and felpre_feedback are drawn, and use a copy
       of the kit's pw2dn model without its series resistance. The
       start-up bench loads vboot with an estimate of their capacitance
       and leakage.
   * - feedback_mim
     - The feedback MIMs are 31.47 um squares, beyond the 30 um that the
       kit's generator draws, so they must become repeated units when
       felpre_feedback is drawn.
   * - cm_settling
     - The CMFB's lag-lead load adds a doublet near 200 kHz and a
       common-mode settling of about 1 us, seen in the power-up run only.
   * - model_dc_peak
     - In the first generation the DC path's noise current peaked near
       400 kHz at tt, which the model's single lag missed by up to 3 dB of
       that path's share. Not rerun on the quiet input node.
   * - model_4p_level
     - In the first generation the model's noise in the 4 pF range read up
       to 0.4 dB over the transistors (ss_hot), since the model bench set
       the inputs' level with the 2 pF range's switch leakage. In run
       felpre it reads 23.85 against 23.57 nV/rtHz at tt (0.10 dB).

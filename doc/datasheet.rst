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
virtual-ground input, and the feedback capacitance Cf turns it into a
differential voltage at the 27 kHz carrier. The gain Cs/Cf is 0.5 in the
2 pF range and 0.25 in the 4 pF range. There is no trim.

The amplifier is a folded-cascode OTA with an lvt PMOS input pair, wells on
their common source, and a continuous-time CMFB that holds the outputs at the
0.7 V reference. A bias-controlled MOS pseudo-resistor across each feedback
capacitor is the DC path, and a constant-gm reference with its own start-up
biases everything. The control logic felpre_ctrl synchronises the range
request and opens a feedback reset window after reset and after each range
change.

The figures of this sheet come from simulations with the drawn core
(felpre_core, section 8) extracted with its capacitance, and the feedback
networks, DC paths and bias block as schematics with estimated wire loads,
unless a line says otherwise. There is no behavioural model yet.

2 Ports
-------

The analog top level felpre has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 60

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, -40 to 105 C
   * - inp, inn
     - input
     - sense electrodes, virtual ground at the output common mode
   * - outp, outn
     - output
     - differential output, common mode at vcm, up to 2 pF load each
   * - vcm
     - input
     - 0.7 V common-mode reference, gate load only
   * - sel_4p
     - input
     - 1 selects the 4 pF range, 1.8 V CMOS level
   * - rst_fb
     - input
     - 1 shorts each input to its output

v(outp, outn) = (Cs/Cf) v(sp, sn) at the carrier, because the inp feedback
network closes on outn.

The control logic felpre_ctrl (rtl/felpre_ctrl.sv) has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 60

   * - Port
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

3 Operation
-----------

After the supply ramps, the reference starts by itself within a microsecond
at every corner. The chip then releases rst_n, and felpre_ctrl holds rst_fb
for 256 clock cycles, during which the reset switches set each input to its
output and the OTA runs in unity feedback. The pseudo-resistors alone would
take milliseconds hot and far longer cold to settle the inputs.

A range request passes the synchroniser and opens a new window. sel_4p
changes 128 cycles into it, while Cf2 is shorted through the reset switch,
so Cf2 joins or leaves with no charge. ready rises 32 cycles after rst_fb
falls.

A reset released while the carrier is present leaves an output offset equal
to the output at that moment, up to the carrier amplitude. Each output
therefore swings 0.3 to 1.1 V at 0.4 V peak differential output, and the
function bench releases both resets at a carrier peak.

4 Design figures
----------------

The rows of the specification are in the README's results table. The
figures below are printed by the same benches beside their rows, in the CI
run of ``signoff run signoff/felpre.toml`` (schematic, every corner).

The DC path's small-signal resistance and the tail's headroom come from the
noise bench. The tail margin is Vsd minus Vdsat of the tail device at the
operating point.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 20

   * - Corner
     - DC path (GOhm)
     - Tail margin (mV)
     - Input DC error (mV)
   * - tt
     - 1.949
     - 521.9
     - 0.393
   * - ss_cold
     - 2.446
     - 211.2
     - 0.959
   * - ss_hot
     - 2.332
     - 385.4
     - 8.330
   * - ff_cold
     - 1.439
     - 669.6
     - 2.264
   * - ff_hot
     - 1.460
     - 811.0
     - 4.260

The gain bench prints the feedback capacitance that its copy of a feedback
network shows at that corner, which is what the gain error is judged against,
and the least sink Vds over the carrier period at 0.4 V peak output.

.. list-table::
   :header-rows: 1
   :widths: 12 20 20 20

   * - Corner
     - Cf, 2 pF range (pF)
     - Cf, 4 pF range (pF)
     - Least sink Vds (mV)
   * - tt
     - 2
     - 3.999
     - 180.6
   * - ss_cold
     - 2.243
     - 4.485
     - 147.5
   * - ss_hot
     - 2.243
     - 4.485
     - 212.1
   * - ff_cold
     - 1.769
     - 3.538
     - 155.2
   * - ff_hot
     - 1.769
     - 3.538
     - 227.8

The loop bench prints the crossover frequencies and the differential margin
in reset, where the feedback factor is 1.

.. list-table::
   :header-rows: 1
   :widths: 12 24 18 26

   * - Corner
     - Crossover 2 pF / 4 pF (MHz)
     - CM crossover (MHz)
     - Reset margin 2 pF / 4 pF (deg)
   * - tt
     - 21.64 / 22.36
     - 3.47
     - 75.91 / 71.49
   * - ss_cold
     - 17.54 / 17.61
     - 2.937
     - 79.2 / 77.24
   * - ss_hot
     - 17.86 / 17.96
     - 2.976
     - 79.53 / 77.4
   * - ff_cold
     - 27.41 / 30.2
     - 4.196
     - 69.86 / 65.84
   * - ff_hot
     - 25.74 / 27.23
     - 3.855
     - 74.5 / 69.55

5 Input pair sizing
-------------------

At the carrier the output noise is the OTA's input noise times the noise gain
(Cs + Cp + Cin + Cf)/Cf, so a wider pair lowers its own noise but raises the
gain applied to it. The trade-off is judged by the signal-to-noise ratio, as
in Low-Noise Preamplifier for Capacitive Sensors (S. Iep, 1995), section 4.3,
and not by the pair's noise voltage. The pair's width was therefore chosen
from a closed-loop .noise sweep of the gate capacitance Cin of one input
device at fixed drain current and length (L = 0.5 um, 200 uA per device),
plotted as output noise per unit of signal. Each point simulates the whole
top level at tt with the real bias, feedback and DC path. The sweep is ``make sweep``
(scripts/input_sweep.py), which writes doc/input_sweep.csv and the plot below.

.. image:: plots/input_sweep.png

The table gives every second point of the sweep (schematic, ``make sweep``).

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 20 24

   * - Cin (pF)
     - W (um)
     - gm (mS)
     - Output noise (nV/rtHz)
     - Per unit signal (nV/rtHz)
   * - 0.321
     - 200
     - 2.271
     - 48.90
     - 97.81
   * - 0.470
     - 330
     - 2.556
     - 45.84
     - 91.69
   * - 0.721
     - 560
     - 2.828
     - 44.17
     - 88.36
   * - 1.135
     - 950
     - 3.076
     - 43.79
     - 87.60 (chosen)
   * - 1.803
     - 1590
     - 3.310
     - 44.68
     - 89.41
   * - 2.930
     - 2680
     - 3.549
     - 47.32
     - 94.74
   * - 4.813
     - 4510
     - 3.791
     - 52.80
     - 105.78
   * - 7.976
     - 7590
     - 4.033
     - 63.19
     - 126.77

The minimum is broad, because the folding sinks and the DC path carry most of
the output noise. The pair is W = 950 um at Cin = 1.14 pF.

6 Blocks
--------

The circuit is divided into the blocks below, one SPICE file each. The
currents are the blocks' operating points at tt from design-time runs of the
schematic, which CI does not repeat.

.. list-table::
   :header-rows: 1
   :widths: 18 70

   * - Block
     - Contents
   * - felpre
     - top level: core, bias, two feedback networks, two DC paths
   * - felpre_core
     - OTA and CMFB, with the core's bias diodes. Its CMFB sense inputs
       senp and senn are pins of their own, joined to outp and outn at the top
       level, so the loop bench can break both loops at the outputs.
   * - felpre_ota
     - lvt pair W = 950 um, L = 0.5 um, 396 uA tail; NMOS sinks 260 uA each,
       L = 4 um; NMOS and lvt PMOS cascodes; lvt PMOS sources 100 uA each;
       5 pF MIM compensation per output
   * - felpre_cmfb
     - 4 MOhm of high_po poly per side with bypass MIM, lvt PMOS error pair
       at 60 uA, diode loads with cross-coupled devices at 0.75 of their size
       for DC gain, steering devices of 2.5 times the diode that take about
       42 uA per side of the sink current
   * - felpre_bias
     - beta multiplier (K = 4, 5 uA per branch, 19.1 kOhm high_po), start-up
       inverter and kick device, four 10 uA outputs, and a 270 nA leg for the
       pseudo-resistors
   * - felpre_feedback
     - Cf1 and Cf2, 2 pF MIM each; series, shunt and reset switches, all
       minimum NMOS; inverters for the gate signals
   * - felpre_pseudores
     - two NMOS halves (W = 1.68 um, L = 16 um) in isolated p-wells, each
       biased by a replica of ten copies of itself fed about 0.28 nA at tt, so the
       DC path is 1.44 to 2.45 GOhm over the corners; the input half's replica and well
       sit on a unity follower of the input (lvt pair W = 8 um, L = 8 um), the
       output half's on the output itself; 0.8 pF gate bootstrap on each side
   * - felpre_ctrl
     - synchronisers, 256-cycle window counter, ready delay

7 DC path
---------

The DC path must carry the input node's leakage with a small drop and add
little noise. The feedback switches' junctions leak 0.94 fA at 27 C and
2.2 pA at 105 C from each input, 4.5 pA in the 4 pF range (operating point of
one feedback network with its input held at 0.7 V, schematic, design-time run
outside CI). A pseudo-resistor
set by junction or off-state leakage scales with temperature as that leakage
does, and its drop missed the 20 mV input guard at every corner (see
doc/failures.rst). The bias-controlled element instead holds its
small-signal resistance between 0.5 and 2 GOhm over the corners, which keeps
the leakage drop within a few millivolts, and its noise into Cf at 27 kHz
stays well inside the noise row.

Each half saturates at about 42 pA at tt when it is the source side (a DC
sweep of the element at design time), so the
element is symmetric, and the rectify bench finds the input level at which
the mean current over a 0.3 to 1.1 V carrier period is zero. The follower's
offset and the halves' threshold mismatch unbalance the two limits, so the
row is judged on ten fixed-seed mismatch samples at every corner, and the
level stays within 29 mV of vcm in all fifty.

The price is noise. The input half's channel noise current, 4kT times its
conductance at Vds = 0, flows into the input at the carrier, while the output
half's flows mostly through mid to out. The replica feed is therefore held to
about 0.28 nA at tt by a chain of eight devices, which leaves 0.2 mV of the
20 mV input guard in the worst psrr sample at ss_hot in the 4 pF range. The
output noise is 39.7 nV/rtHz at tt with the extracted core
(doc/attempts/noise_dc_path_3.rst).

Each isolated pwell is a 36 x 18 um junction to the deep nwell on vdd. It is
a copy of the kit's pw2dn model without its series resistance, which at
areas in um^2 is about 1e-12 Ohm and gave ngspice a wrong operating point.
At 1.1 V reverse it leaks 6.6 fA at tt and 77 pA at ff_hot, and adds 0.20 pF
at tt.

8 Drawn core
------------

felpre_core (the OTA, the CMFB and the core's bias diodes) is drawn in Magic
from the kit's device generators by layout/felpre_core.tcl, which sources
one script for each of the three cells (layout/felpre_ota.tcl,
layout/felpre_cmfb.tcl, layout/felpre_core_bias.tcl) and the drawing
procedures of layout/draw.tcl. ``make layout`` writes build/layout/felpre_core.gds,
and doc/plots/felpre_core_layout.png is drawn from it by
scripts/layout_plot.py (``make plots``).

.. image:: plots/felpre_core_layout.png

The core is 351.4 x 245.0 um (86100 um2). The bias diodes sit on the left,
mirrored so that their pins face the OTA, the OTA in the middle and the CMFB
on the right. Routes between the cells run vertically on metal3 in the two
channels and horizontally on metal4 below and above the cells. The matching
is drawn as follows.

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

signoff/felpre_core.toml checks the drawn core alone: DRC in the kit's
KLayout deck and in Magic's full rules, LVS by netgen, a capacitance-only
extraction, and the pm_core row, the core in unity feedback with 2 pF on each
output and ideal bias currents. Every bench of signoff/felpre.toml then
simulates the extracted core, with the feedback networks, the DC paths and
the bias block from their schematics. The planted fault
tests/faults/comp_upper_row_open.patch stops the metal4 leads of the upper
row of compensation units short of their plates, so each output keeps half
its compensation, and pm_core catches it (LVS also fails).

9 Verification
--------------

Every row has one bench, a plain ngspice deck under bench/, run by
``signoff`` at the corners of the specification: tt (1.8 V, 27 C), ss_cold and
ss_hot (1.62 V, -40 and 105 C, passives high), ff_cold and ff_hot (1.98 V,
-40 and 105 C, passives low). gmin is 1e-18 S, and every bench that starts
from an operating point gives no value when an input sits more than 20 mV
from vcm.

.. list-table::
   :header-rows: 1
   :widths: 12 30 40

   * - Bench
     - Analysis
     - Figures
   * - noise
     - .noise, 2 pF range
     - vno_nv, vno_cm_nv, r_dc_gohm, tail_margin_mv
   * - gain
     - transient, 0.4 V peak out, two whole periods
     - err_pct, cf_pf, sink_vds_min_mv, stack_min_mv, casc_margin_mv
   * - ac
     - .ac from the sensor sources
     - flat_db, bw_khz
   * - psrr
     - .ac from the sensor and from the supply, 10 mismatch samples
     - psrr_db
   * - loop
     - double injection at the core outputs, vcm through 100 kOhm
     - pm_deg, pm_cm_deg, pm_reset_deg
   * - idd
     - transient over one carrier period at full output
     - idd_ma
   * - startup
     - transient from 0 V, 1 us and 1 ms ramps
     - t_start_us
   * - function
     - transient from power-up, felpre_ctrl in Icarus through d_cosim, kit
       buffers on the switch gates, reset released at carrier peaks
     - amp_err_pct, vocm_err_mv
   * - rectify
     - transient sweep of the input level under a 0.3 to 1.1 V carrier
     - rect_mv
   * - core_loop
     - double injection at the outputs of felpre_core alone in unity
       feedback, ideal bias currents (signoff/felpre_core.toml)
     - pm_deg

The waveform figures are computed by felpre/post.py from the tables that
each deck writes, and felpre/measure.py holds the measurements, which have
their own tests (``make test``). The planted fault
tests/faults/startup_sense_on_vres.patch ties the start-up sense device to
the wrong node, and the startup row catches it.

Not run yet: the drawn and extracted core, the Verilog-A model, the logic
bench and reset test, and the OpenROAD flow of felpre_ctrl. Each stands in
signoff/pending. The runs at the crossings of the ranges are in
doc/crossings.rst.

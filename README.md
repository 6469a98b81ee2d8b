# felpre

felpre is a fully differential charge preamplifier for the two sense electrodes of a MEMS tuning-fork gyroscope, at transistor level on SKY130 at 1.8 V. Each electrode couples its charge through the 1 pF sense capacitance into a virtual-ground input, and a feedback capacitor of 2 pF, or 4 pF for half gain, turns it into a differential voltage at the 27 kHz carrier. The PMOS input pair is sized by its gate capacitance against the sensor and its parasitics, for the lowest output noise per unit of signal. Its control logic, felpre_ctrl, sits beside it in the rate loop's clock domain and sequences the feedback reset and the range. The input node is kept quiet: every isolated pwell that holds a junction on an input sits on vboot, a buffered copy of the 0.7 V reference, the reset is a T-switch whose input-side device alone sits in that well, Cf2's switched plate never swings, and the DC path starts with one long input device of several tens of GOhm ahead of a symmetric pseudo-resistor element, so the input node's conductance stays under 0.1 nS per side at every corner. The core (OTA, CMFB and their bias diodes) is drawn in Magic, and every transistor row but rectify, which simulates the DC path alone, is judged with its extraction. A Verilog-A model with its parameters from block runs at each corner follows the transistors on output noise and gain within the specification's 1 dB (figures below). felpre_ctrl has a self-checking bench around that model, a reset test and a run through the stock OpenROAD flow.

## Block diagram

```
                      sel_4p, rst_fb  (felpre_ctrl, through kit buffers)
                            |
        Cs 1 pF             v
 sp ----||----+------ felpre_feedback (Cf1, Cf2 switched, T-switch reset) -----+
              |------ felpre_pseudores (input device, m1, symmetric element) --+
              |                                                                |
              +-- inp -->+-------------------------------+                     |
                         |  felpre_core                  |-- outp -------------|--> outp (2 pF)
              +-- inn -->|  felpre_ota  (folded cascode) |-- outn -------------+--> outn (2 pF)
              |          |  felpre_cmfb (senses outputs) |
 sn ----||----+          +-------------------------------+
   (mirror image)               ^ vcm 0.7 V      ^ ibp ibpc ibn ibnc
                                                 |
                                            felpre_bias (constant-gm, start-up,
                                                         vboot buffer: wells of
                                                         the input devices)
```

The inp feedback network closes on outn and the inn network on outp, so v(outp, outn) = (Cs/Cf) v(sp, sn).

## Results

Every row below comes from `signoff run signoff/felpre.toml` in a run of `.ci/run` on a clean clone (704 s of wall time and 70 CPU-minutes on 8 cores, all four planted faults caught, 220 tests passed), at the corners of the specification: tt (1.8 V, 27 C), ss_cold and ss_hot (1.62 V, -40 and 105 C, passives high), ff_cold and ff_hot (1.98 V, -40 and 105 C, passives low). The Core column says what each figure was simulated on: the drawn core's extraction (felpre_core with its capacitance), schematics only, the Verilog-A model, or the RTL. The feedback networks, DC paths and bias block are schematics with estimated wire loads in every transistor bench, which is why signoff's status reads "on the schematic". The verdict of that run is SIGNOFF PASS on felpre and on felpre_core. The supply rejection stretch row (60 dB) is missed at 57.50 dB in 7 of its 100 mismatch runs after three recorded attempts (Supply rejection, attempts 1 to 3), and a stretch row gates nothing. `python3 scripts/results_table.py` prints this table from the run's folder. The Bench column names the bench that made each figure. The rows from rectify on (rectify, pm_vboot, noise_quiet, noise_quiet_tt, input_conductance, forward_bias, forward_bias_function, input_dc and model_noise_own) are the design's own, and each is met.

| Row | Limit | Typical (tt) | Worst | Where | Status | Bench | Core |
|---|---|---|---|---|---|---|---|
| noise | at most 70 nV/rtHz | 30.57 nV/rtHz | 34.75 nV/rtHz | ff_hot | met on the schematic | noise | extracted core |
| noise_stretch | at most 40 nV/rtHz | 30.57 nV/rtHz | 30.57 nV/rtHz | tt | met on the schematic (stretch) | noise | extracted core |
| gain_2p | at most 2 % | 0.4502 % | 0.6097 % | ff_hot range4p=0 | met on the schematic | gain | extracted core |
| gain_4p | at most 2 % | 0.2935 % | 0.3911 % | ff_hot range4p=1 | met on the schematic | gain | extracted core |
| flat_2p | at most 1 dB | 1.82e-05 dB | 6.317e-05 dB | ff_hot range4p=0 | met on the schematic | ac | extracted core |
| flat_4p | at most 1 dB | 3.03e-05 dB | 0.0001321 dB | ss_hot range4p=1 | met on the schematic | ac | extracted core |
| bandwidth | at least 300 kHz | 2.17e+04 kHz | 1.927e+04 kHz | ss_cold range4p=0 | met on the schematic | ac | extracted core |
| psrr | at least 50 dB | 60.81 to 66.22 dB | 57.5 dB | ss_cold range4p=1 sample 10 | met on the schematic | psrr | extracted core |
| psrr_stretch | at least 60 dB | 60.81 to 66.22 dB | 57.5 dB | ss_cold range4p=1 sample 10 | missed on the schematic (stretch) | psrr | extracted core |
| pm_2p | at least 55 deg | 83.49 deg | 80.94 deg | ss_hot range4p=0 | met on the schematic | loop | extracted core |
| pm_4p | at least 55 deg | 70.97 deg | 68.51 deg | ff_cold range4p=1 | met on the schematic | loop | extracted core |
| pm_cm | at least 55 deg | 65.36 / 65.99 deg | 61.88 deg | ff_cold range4p=1 | met on the schematic | loop | extracted core |
| idd | at most 1.2 mA | 0.7585 mA | 0.7585 mA | tt | met on the schematic | idd | extracted core |
| startup | at most 20 us | 0 / 0.6214 us | 0.8143 us | ss_cold ramp_us=1 | met on the schematic | startup | extracted core |
| function_tt | at most 2 % | 0.4816 % | 0.4816 % | tt | met on the schematic | function | extracted core |
| function | at most 2 % | 0.4816 % | 0.8105 % | ff_hot | met on the schematic | function | extracted core |
| vocm | at most 20 mV | 1.805 mV | 3.996 mV | ff_cold | met on the schematic | function | extracted core |
| model_noise | at most 1 dB | 0.05661 dB | 0.06161 dB | ss_cold | met on the schematic | model | model against extracted core |
| model_gain | at most 1 dB | 0.01036 dB | 0.01191 dB | ff_hot | met on the schematic | model | model against extracted core |
| logic_bench | at most 0 errors | 0 errors | 0 errors | tt | met | logic | RTL and model |
| logic_reset | at most 0 outputs | 0 outputs | 0 outputs | tt | met | logic | RTL |
| flow_violations | at most 0 violations | 0 violations | 0 violations | tt | met | flow | RTL through the flow |
| flow_setup | at least 0 ns | 77.22 ns | 77.22 ns | tt | met | flow | RTL through the flow |
| flow_hold | at least 0 ns | 0.1575 ns | 0.1575 ns | tt | met | flow | RTL through the flow |
| rectify | at most 50 mV | 2.399 to 12.22 mV | 18.45 mV | ss_cold sample 3 | met on the schematic | rectify | schematic |
| pm_vboot | at least 55 deg | 83.05 / 99.38 deg | 81.29 deg | ff_hot range4p=1 | met on the schematic | vboot_loop | extracted core |
| noise_quiet | at most 42 nV/rtHz | 30.57 nV/rtHz | 34.75 nV/rtHz | ff_hot | met on the schematic | noise | extracted core |
| noise_quiet_tt | at most 32 nV/rtHz | 30.57 nV/rtHz | 30.57 nV/rtHz | tt | met on the schematic | noise | extracted core |
| input_conductance | at most 0.1 nS | 0.01466 nS | 0.06606 nS | ff_hot | met on the schematic | noise | extracted core |
| forward_bias | at most 100 mV | 3.649 / 3.651 mV | 6.293 mV | ff_hot range4p=1 | met on the schematic | gain | extracted core |
| forward_bias_function | at most 100 mV | 10.9 mV | 12.2 mV | ff_cold | met on the schematic | function | extracted core |
| input_dc | at most 10 mV | 0.2816 to 6.482 mV | 8.292 mV | ff_cold range4p=0 sample 9 | met on the schematic | psrr | extracted core |
| model_noise_own | at most 70 nV/rtHz | 30.77 nV/rtHz | 34.68 nV/rtHz | ff_hot | met on the schematic | model | model |

## Use

The tools of the machine image are needed: ngspice 45 with its ivlng support, Icarus Verilog, OpenVAF, Magic with the SKY130 kit in $PDK_ROOT, Yosys, OpenROAD and KLayout with the OpenROAD flow scripts in $FLOW_HOME, and `signoff`, the project's sign-off command, which judges every row of the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. Python packages are in requirements.txt.

`make help` lists the targets. The whole circuit at typical, from power-up with its logic, prints its figures in about 6 minutes:

    make typical

The tests of the project's own measurements:

    make test

`make logic` runs the reset test and the self-checking bench of felpre_ctrl around the Verilog-A model, and `make flow` takes felpre_ctrl through the stock OpenROAD flow (felpre charge preamplifier datasheet, section Control logic). `make signoff` runs every row at every corner, as CI does with `.ci/run`, which also runs `signoff run signoff/felpre_core.toml` on the drawn core alone. `make layout` draws the core into build/layout/felpre_core.gds, `make plots` redraws its picture, `make crossings` runs the block benches and the function bench at the crossings of the ranges (felpre at the range crossings), `make cmfb-range` finds the load current on both outputs that the CMFB holds at ss_cold and ff_hot (datasheet, section Output load), and `make sweep` repeats the input-pair sweep of the datasheet. `make datasheet-plots` redraws the datasheet's curves from the extracted core at tt, `make datasheet-table` rewrites its characteristics table from the last sign-off run, `make model-plot` draws the model against the transistors, and `make records` repeats the model's long runs.

## Drawn core

felpre_core is 351.4 x 245.0 um (86100 um2, `signoff run signoff/felpre_core.toml`). Its DRC (KLayout deck and Magic's full rules) and LVS are clean, and its own row, pm_core, the core alone in unity feedback with 2 pF per output, reads 61.45 degrees at worst (ff_cold) against at least 55. The planted layout fault, half of the compensation MIMs left unconnected, drops it to 54.5 degrees at ff_cold in the same run. The datasheet's Layout section gives the matching.

![felpre_core layout](doc/plots/felpre_core_layout.png)

## Documents

The documents below are kept under doc.

| Document | File | Contents |
|---|---|---|
| felpre charge preamplifier | datasheet.rst | pins, characteristics over the corners, curves, operation, DC path, layout, model, control logic, verification |
| Design review | design_review.rst | faults found in the plan and the runs that cover them |
| Design failures | failures.rst | design failures met and their fixes |
| felpre at the range crossings | crossings.rst | block benches at the crossings of the supply, temperature and process ranges |
| DC path noise and Supply rejection, attempts 1 to 3 | attempts/ | recorded attempts at the DC path's noise and at the supply rejection stretch row |
| model records | records/ | model runs too long for CI (`make records`) |
| signoff/pending | rows not met, with their reasons |

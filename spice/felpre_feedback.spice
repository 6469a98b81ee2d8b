* ==========================================================================
*  felpre_feedback.spice      switched feedback capacitors and reset, one side
* ==========================================================================

.subckt felpre_feedback vdd vss in out vboot sel_4p rst_fb

* feedback capacitors
xcf1 in  out sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
* 2 pF at nominal density and edge
xcf2 top out sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
* matches xcf1

* range and reset switches
* All switches are NMOS. The in side stays at 0.7 V, so 0.92 V of gate drive at
* 1.62 V turns them on, and a PMOS would hang an nwell junction to vdd on in.
* Drain junctions leak about 1 pA per um of field edge at ff_hot, so every
* switch is minimum width and xreset and xseries share one diffusion on in,
* as xseries and xshunt share one on top.
xreset  in  rst    out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.0 ps=2.0
* junction leakage; 53 kOhm at ss_cold still settles in under 1 us
xseries in  sel    top vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.0 ps=1.0
* junction leakage; 53 kOhm at ss_cold with Cf2 leaves 0.02% at 27 kHz
xshunt  top sel_b  out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+ ad=0.12 as=0.12 pd=1.0 ps=2.0
* only bleeds Cf2, which holds no charge

* The shunt turns off above about 0.8 V at 1.62 V. Cf2 then holds its zero
* charge and top follows out through it, so no PMOS half is needed.

* range driver
xsel_bn  sel_b sel_4p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=2.0 ps=2.0
* minimum, drives under 10 fF
xsel_bp  sel_b sel_4p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.84 ps=2.84
* twice the NMOS width for equal edges
xsel_n   sel   sel_b  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=2.0 ps=2.0
* minimum, drives xseries only
xsel_p   sel   sel_b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.84 ps=2.84
* twice the NMOS width for equal edges

* reset driver
xrst_bn  rst_b rst_fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=2.0 ps=2.0
* minimum, drives under 10 fF
xrst_bp  rst_b rst_fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.84 ps=2.84
* twice the NMOS width for equal edges
xrst_n   rst   rst_b  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=2.0 ps=2.0
* minimum, drives xreset only
xrst_p   rst   rst_b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.84 ps=2.84
* twice the NMOS width for equal edges

* wire loads
cwire_top   top   vss 3f
* wire load, strap from xcf2 to two switches
cwire_sel   sel   vss 2f
cwire_sel_b sel_b vss 2f
cwire_rst   rst   vss 2f
cwire_rst_b rst_b vss 2f
* wire loads, local gate straps

.ends felpre_feedback

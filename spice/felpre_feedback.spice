* ==========================================================================
*  felpre_feedback.spice      switched feedback capacitors and reset, one side
* ==========================================================================

.subckt felpre_feedback vdd vss in out vboot sel_4p rst_fb

* --------------------------------------------------------------------------
*  Feedback capacitors
* --------------------------------------------------------------------------

xcf1 in  out sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
* 2 pF at nominal density and edge
xcf2 top out sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
* matches xcf1

* --------------------------------------------------------------------------
*  Range switches, in the vboot well
* --------------------------------------------------------------------------

* top never swings. In the 2 pF range it is held at vboot, so Cf2 hangs from
* out to vboot and holds no charge when the range changes under reset. In the
* 4 pF range it joins in. Both switches therefore keep both diffusions within
* millivolts of vboot, and neither puts a reverse-biased junction on in.
xjoin   top  sel    in     vboot  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5
+ ad=0.06  as=0.06  pd=0.29  ps=0.29
* minimum width, since its diffusion on in sets part of the input's G0; it
* shares that diffusion with xrst_in and the one on top with xhold
xhold   top  sel_b  vboot  vboot  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5
+ ad=0.06  as=0.12  pd=0.29  ps=1.0
* minimum, carries only Cf2's charging current

* --------------------------------------------------------------------------
*  Reset T-switch
* --------------------------------------------------------------------------

* The in-side device sits in the vboot well, the out-side device in the
* substrate, because out swings 0.26 to 1.14 V and would forward-bias a
* diffusion in the vboot well. xrst_hold ties the middle node to vboot while
* the reset is off, so xrst_in never sees more than millivolts across it.
xrst_in    t    rst    in     vboot  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5
+ ad=0.06  as=0.06  pd=0.29  ps=0.29
* minimum width for the input's G0; no body effect, so 0.92 V of drive at 1.62 V
xrst_out   t    rst    out    vss    sky130_fd_pr__nfet_01v8  w=1     l=0.5
+ ad=0.29  as=0.29  pd=1.58  ps=1.58
* off the input, so wider to offset the body effect and keep the reset pole up
xrst_hold  t    rst_b  vboot  vboot  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5
+ ad=0.06  as=0.12  pd=0.29  ps=1.0
* minimum, holds t against xrst_out's junction leakage only

* isolated pwell to deep nwell
* Four minimum devices with shared diffusions and taps, 10 x 6 um.
dwell_boot  vboot  vdd  felpre_pw2dn_fb  area=60  pj=32

* The kit's pw2dn diode without its series resistance, as in felpre_pseudores.
.model felpre_pw2dn_fb d  level=3  tlevc=1  area=1e12
+ cj={sw_pw_dnw_cj*1e-12}                   mj=0.33982     pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj}  mjsw=0.23357   php=0.5348
+ cta=0.0016157    ctp=0.0008    tpb=0.0025003   tphp=0.001675
+ js=1.4693e-017   jsw=7.41e-018   n=1.0791      ik={2.08e-009/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))}  ibv=0.00106     trs=0
+ eg=1.17          xti=3.0       tref=30         tcv=0
+ gap1=0.000473    gap2=1110     xoi=10000       xom=10000

* --------------------------------------------------------------------------
*  Switch drivers
* --------------------------------------------------------------------------

* range
xsel_bn  sel_b sel_4p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=2.0 ps=2.0
* minimum, drives under 10 fF
xsel_bp  sel_b sel_4p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.84 ps=2.84
* twice the NMOS width for equal edges
xsel_n   sel   sel_b  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=2.0 ps=2.0
* minimum, drives xjoin only
xsel_p   sel   sel_b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.84 ps=2.84
* twice the NMOS width for equal edges

* reset
xrst_bn  rst_b rst_fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=2.0 ps=2.0
* minimum, drives under 10 fF
xrst_bp  rst_b rst_fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.84 ps=2.84
* twice the NMOS width for equal edges
xrst_n   rst   rst_b  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.12 as=0.12 pd=2.0 ps=2.0
* minimum, drives the two reset devices
xrst_p   rst   rst_b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.24 as=0.24 pd=2.84 ps=2.84
* twice the NMOS width for equal edges

* --------------------------------------------------------------------------
*  Wire loads
* --------------------------------------------------------------------------

cwire_top   top   vss 3f
cwire_t     t     vss 2f
cwire_sel   sel   vss 2f
cwire_sel_b sel_b vss 2f
cwire_rst   rst   vss 3f
cwire_rst_b rst_b vss 2f

.ends felpre_feedback

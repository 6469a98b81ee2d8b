* ==========================================================================
*  felpre_pseudores.spice     bias-controlled symmetric NMOS pseudo-resistor
* ==========================================================================

.subckt felpre_pseudores vdd vss in out vboot vbpr rst_fb

* --------------------------------------------------------------------------
*  Well junction
* --------------------------------------------------------------------------

* The kit's pw2dn diode (sky130_fd_pr__model__parasitic__diode_pw2dn), copied
* without its series resistance. At areas in um^2 that resistance falls to
* about 1e-12 Ohm, and ngspice's rounding of the voltage across it gave tens
* of microamps of false current and a wrong operating point.
.model felpre_pw2dn d  level=3  tlevc=1  area=1e12
+ cj={sw_pw_dnw_cj*1e-12}                   mj=0.33982     pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj}  mjsw=0.23357   php=0.5348
+ cta=0.0016157    ctp=0.0008    tpb=0.0025003   tphp=0.001675
+ js=1.4693e-017   jsw=7.41e-018   n=1.0791      ik={2.08e-009/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))}  ibv=0.00106     trs=0
+ eg=1.17          xti=3.0       tref=30         tcv=0
+ gap1=0.000473    gap2=1110     xoi=10000       xom=10000

* --------------------------------------------------------------------------
*  Input device, in the vboot well
* --------------------------------------------------------------------------

* xquiet alone touches in. Its drain m1 is held quiet by xcm1, so at the
* carrier only its own channel noise reaches in, and the symmetric element
* behind m1 keeps the rectification of the first generation.
xquiet  m1  gate_q  in  vboot  sky130_fd_pr__nfet_01v8  w=0.55  l=20
+ ad=0.16  as=0.16  pd=1.13  ps=1.13
* a 1450th of its replicas' W/L for 26 GOhm or more at every corner (least at
* ff_cold); narrow for a small diffusion on in, l at the models' 20 um limit

* replica diode, referred to vboot
xrepq01  gate_q  gate_q  vboot  vboot  sky130_fd_pr__nfet_01v8  w=8  l=2
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
* ten short wide units, so the input device runs far below their density
xrepq02  gate_q  gate_q  vboot  vboot  sky130_fd_pr__nfet_01v8  w=8  l=2
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
xrepq03  gate_q  gate_q  vboot  vboot  sky130_fd_pr__nfet_01v8  w=8  l=2
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
xrepq04  gate_q  gate_q  vboot  vboot  sky130_fd_pr__nfet_01v8  w=8  l=2
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
xrepq05  gate_q  gate_q  vboot  vboot  sky130_fd_pr__nfet_01v8  w=8  l=2
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
xrepq06  gate_q  gate_q  vboot  vboot  sky130_fd_pr__nfet_01v8  w=8  l=2
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
xrepq07  gate_q  gate_q  vboot  vboot  sky130_fd_pr__nfet_01v8  w=8  l=2
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
xrepq08  gate_q  gate_q  vboot  vboot  sky130_fd_pr__nfet_01v8  w=8  l=2
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
xrepq09  gate_q  gate_q  vboot  vboot  sky130_fd_pr__nfet_01v8  w=8  l=2
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
xrepq10  gate_q  gate_q  vboot  vboot  sky130_fd_pr__nfet_01v8  w=8  l=2
+ ad=2.32  as=2.32  pd=16.58  ps=16.58

* feed
xfeed1_q   feed1_q   vbpr  vdd        vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=20
+ ad=0.435  as=0.435  pd=4.16  ps=4.16
* eight in series for about 0.28 nA at tt, as the element's feeds
xfeed2_q   feed2_q   vbpr  feed1_q    vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=20
+ ad=0.435  as=0.435  pd=4.16  ps=4.16
xfeed3_q   feed3_q   vbpr  feed2_q    vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=20
+ ad=0.435  as=0.435  pd=4.16  ps=4.16
xfeed4_q   feed4_q   vbpr  feed3_q    vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=20
+ ad=0.435  as=0.435  pd=4.16  ps=4.16
xfeed5_q   feed5_q   vbpr  feed4_q    vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=20
+ ad=0.435  as=0.435  pd=4.16  ps=4.16
xfeed6_q   feed6_q   vbpr  feed5_q    vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=20
+ ad=0.435  as=0.435  pd=4.16  ps=4.16
xfeed7_q   feed7_q   vbpr  feed6_q    vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=20
+ ad=0.435  as=0.435  pd=4.16  ps=4.16
xfeed8_q   gate_q    vbpr  feed7_q    vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=20
+ ad=0.435  as=0.435  pd=4.16  ps=4.16

* m1 hold
xcm1  m1  vboot  sky130_fd_pr__cap_mim_m3_1  w=16  l=16
* about 0.5 pF, 11 MOhm at the carrier against the element's 1 GOhm or more

* reset precharge
* The feed charges the replicas' gates at only about 0.2 V per millisecond,
* so gate_q and m1 are set to vboot in every reset window. Left alone after
* power-up they would start below vboot and forward-bias their diffusions
* until the feed caught up.
xpre_m1  m1      rst_fb  vboot  vboot  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5
+ ad=0.12  as=0.06  pd=1.0  ps=0.29
* minimum; shares its vboot diffusion with xpre_q
xpre_q   gate_q  rst_fb  vboot  vboot  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5
+ ad=0.12  as=0.06  pd=1.0  ps=0.29
* minimum, sinks the feed's 0.3 nA during reset

* isolated pwell to deep nwell
* The pwell holds xquiet, its ten replicas and both precharge switches,
* about 24 x 26 um with its tap margin.
dwell_q   vboot  vdd  felpre_pw2dn  area=624  pj=100

* --------------------------------------------------------------------------
*  Series halves of the symmetric element, m1 to out
* --------------------------------------------------------------------------

* Each half is an NMOS in its own isolated pwell with its source on the outer
* terminal and its drain on mid. The pwell sits on the buffered copy of the
* terminal, so its junction leaks into the buffer and not into in.
xhalf_in   mid  gate_in   m1   copy_in  sky130_fd_pr__nfet_01v8  w=1.68  l=16
+ ad=0.244  as=0.487  pd=2.26  ps=4.52  nf=2
* Vth sigma 0.75 mV against its replica, 42 pA at tt
* Two fingers share one drain, which halves the junction on mid. Its leakage
* at 105 C flows only on the half-cycle with out below m1.
xhalf_out  mid  gate_out  out  out      sky130_fd_pr__nfet_01v8  w=1.68  l=16
+ ad=0.244  as=0.487  pd=2.26  ps=4.52  nf=2
* mirror image of xhalf_in

* --------------------------------------------------------------------------
*  Gate drive, m1 side
* --------------------------------------------------------------------------

* replica diode
xrep01_in  gate_in  gate_in  copy_in  copy_in  sky130_fd_pr__nfet_01v8  w=1.68  l=16
+ ad=0.244  as=0.487  pd=2.26  ps=4.52  nf=2
* ten units of the half itself, so corner shifts of Vth cancel
xrep02_in  gate_in  gate_in  copy_in  copy_in  sky130_fd_pr__nfet_01v8  w=1.68  l=16
+ ad=0.244  as=0.487  pd=2.26  ps=4.52  nf=2
xrep03_in  gate_in  gate_in  copy_in  copy_in  sky130_fd_pr__nfet_01v8  w=1.68  l=16
+ ad=0.244  as=0.487  pd=2.26  ps=4.52  nf=2
xrep04_in  gate_in  gate_in  copy_in  copy_in  sky130_fd_pr__nfet_01v8  w=1.68  l=16
+ ad=0.244  as=0.487  pd=2.26  ps=4.52  nf=2
xrep05_in  gate_in  gate_in  copy_in  copy_in  sky130_fd_pr__nfet_01v8  w=1.68  l=16
+ ad=0.244  as=0.487  pd=2.26  ps=4.52  nf=2
xrep06_in  gate_in  gate_in  copy_in  copy_in  sky130_fd_pr__nfet_01v8  w=1.68  l=16
+ ad=0.244  as=0.487  pd=2.26  ps=4.52  nf=2
xrep07_in  gate_in  gate_in  copy_in  copy_in  sky130_fd_pr__nfet_01v8  w=1.68  l=16
+ ad=0.244  as=0.487  pd=2.26  ps=4.52  nf=2
xrep08_in  gate_in  gate_in  copy_in  copy_in  sky130_fd_pr__nfet_01v8  w=1.68  l=16
+ ad=0.244  as=0.487  pd=2.26  ps=4.52  nf=2
xrep09_in  gate_in  gate_in  copy_in  copy_in  sky130_fd_pr__nfet_01v8  w=1.68  l=16
+ ad=0.244  as=0.487  pd=2.26  ps=4.52  nf=2
xrep10_in  gate_in  gate_in  copy_in  copy_in  sky130_fd_pr__nfet_01v8  w=1.68  l=16
+ ad=0.244  as=0.487  pd=2.26  ps=4.52  nf=2

* feed
* Eight devices as in the first generation. The element's noise now stops
* at m1, so its current is no longer a noise lever.
xfeed1_in   feed1_in   vbpr  vdd        vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=20
+ ad=0.435  as=0.435  pd=4.16  ps=4.16
* eight in series for about 0.28 nA at tt, Vth sigma 0.3 mV per chain
xfeed2_in   feed2_in   vbpr  feed1_in   vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=20
+ ad=0.435  as=0.435  pd=4.16  ps=4.16
xfeed3_in   feed3_in   vbpr  feed2_in   vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=20
+ ad=0.435  as=0.435  pd=4.16  ps=4.16
xfeed4_in   feed4_in   vbpr  feed3_in   vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=20
+ ad=0.435  as=0.435  pd=4.16  ps=4.16
xfeed5_in   feed5_in   vbpr  feed4_in   vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=20
+ ad=0.435  as=0.435  pd=4.16  ps=4.16
xfeed6_in   feed6_in   vbpr  feed5_in   vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=20
+ ad=0.435  as=0.435  pd=4.16  ps=4.16
xfeed7_in   feed7_in   vbpr  feed6_in   vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=20
+ ad=0.435  as=0.435  pd=4.16  ps=4.16
xfeed8_in   gate_in    vbpr  feed7_in   vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=20
+ ad=0.435  as=0.435  pd=4.16  ps=4.16

* unity buffer copying m1
xtail_in    tail_in  vbpr     vdd      vdd      sky130_fd_pr__pfet_01v8      w=50  l=2
+ ad=14.5  as=14.5  pd=101  ps=101
* about 210 nA at tt
xpair_a_in  fold_in  m1       tail_in  tail_in  sky130_fd_pr__pfet_01v8_lvt  w=8  l=8
+ ad=2.32  as=2.32  pd=17.2  ps=17.2
* Vth sigma 1.4 mV per device, lvt for headroom at ss_cold
* The gate area is held down because the pair's own noise reaches m1 through
* its gate capacitance.
xpair_b_in  copy_in  copy_in  tail_in  tail_in  sky130_fd_pr__pfet_01v8_lvt  w=8  l=8
+ ad=2.32  as=2.32  pd=17.2  ps=17.2
* matches xpair_a_in

xload_a_in   fold_in  fold_in  fold_x   vss  sky130_fd_pr__nfet_01v8  w=2  l=20
+ ad=0.58  as=0.58  pd=5.16  ps=5.16
* two in series for L = 40, so Vgs sets fold_in near copy_in and gm stays low
xload_a2_in  fold_x   fold_in  vss      vss  sky130_fd_pr__nfet_01v8  w=2  l=20
+ ad=0.58  as=0.58  pd=5.16  ps=5.16
xload_b_in   copy_in  fold_in  copy_x   vss  sky130_fd_pr__nfet_01v8  w=2  l=20
+ ad=0.58  as=0.58  pd=5.16  ps=5.16
* matches xload_a_in
xload_b2_in  copy_x   fold_in  vss      vss  sky130_fd_pr__nfet_01v8  w=2  l=20
+ ad=0.58  as=0.58  pd=5.16  ps=5.16

* isolated pwell to deep nwell
* The pwell holds xhalf_in and its ten replicas, eleven 33 x 0.84 um devices
* at a 1.4 um pitch, with a 1.5 um tap margin, so it is 36 x 18 um.
dwell_in   copy_in  vdd  felpre_pw2dn  area=648  pj=108

* --------------------------------------------------------------------------
*  Gate drive, out side
* --------------------------------------------------------------------------

* The OTA drives out, so the out half's replica, feed and pwell hang on out
* itself and need no buffer.

* replica diode
xrep01_out  gate_out  gate_out  out  out  sky130_fd_pr__nfet_01v8  w=1.68  l=16
+ ad=0.244  as=0.487  pd=2.26  ps=4.52  nf=2
* ten units of the half itself, so corner shifts of Vth cancel
xrep02_out  gate_out  gate_out  out  out  sky130_fd_pr__nfet_01v8  w=1.68  l=16
+ ad=0.244  as=0.487  pd=2.26  ps=4.52  nf=2
xrep03_out  gate_out  gate_out  out  out  sky130_fd_pr__nfet_01v8  w=1.68  l=16
+ ad=0.244  as=0.487  pd=2.26  ps=4.52  nf=2
xrep04_out  gate_out  gate_out  out  out  sky130_fd_pr__nfet_01v8  w=1.68  l=16
+ ad=0.244  as=0.487  pd=2.26  ps=4.52  nf=2
xrep05_out  gate_out  gate_out  out  out  sky130_fd_pr__nfet_01v8  w=1.68  l=16
+ ad=0.244  as=0.487  pd=2.26  ps=4.52  nf=2
xrep06_out  gate_out  gate_out  out  out  sky130_fd_pr__nfet_01v8  w=1.68  l=16
+ ad=0.244  as=0.487  pd=2.26  ps=4.52  nf=2
xrep07_out  gate_out  gate_out  out  out  sky130_fd_pr__nfet_01v8  w=1.68  l=16
+ ad=0.244  as=0.487  pd=2.26  ps=4.52  nf=2
xrep08_out  gate_out  gate_out  out  out  sky130_fd_pr__nfet_01v8  w=1.68  l=16
+ ad=0.244  as=0.487  pd=2.26  ps=4.52  nf=2
xrep09_out  gate_out  gate_out  out  out  sky130_fd_pr__nfet_01v8  w=1.68  l=16
+ ad=0.244  as=0.487  pd=2.26  ps=4.52  nf=2
xrep10_out  gate_out  gate_out  out  out  sky130_fd_pr__nfet_01v8  w=1.68  l=16
+ ad=0.244  as=0.487  pd=2.26  ps=4.52  nf=2

* feed
xfeed1_out  feed1_out  vbpr  vdd        vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=20
+ ad=0.435  as=0.435  pd=4.16  ps=4.16
* eight in series for about 0.28 nA at tt, Vth sigma 0.3 mV per chain
xfeed2_out  feed2_out  vbpr  feed1_out  vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=20
+ ad=0.435  as=0.435  pd=4.16  ps=4.16
xfeed3_out  feed3_out  vbpr  feed2_out  vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=20
+ ad=0.435  as=0.435  pd=4.16  ps=4.16
xfeed4_out  feed4_out  vbpr  feed3_out  vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=20
+ ad=0.435  as=0.435  pd=4.16  ps=4.16
xfeed5_out  feed5_out  vbpr  feed4_out  vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=20
+ ad=0.435  as=0.435  pd=4.16  ps=4.16
xfeed6_out  feed6_out  vbpr  feed5_out  vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=20
+ ad=0.435  as=0.435  pd=4.16  ps=4.16
xfeed7_out  feed7_out  vbpr  feed6_out  vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=20
+ ad=0.435  as=0.435  pd=4.16  ps=4.16
xfeed8_out  gate_out   vbpr  feed7_out  vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=20
+ ad=0.435  as=0.435  pd=4.16  ps=4.16

dwell_out  out      vdd  felpre_pw2dn  area=648  pj=108
* mirror image of dwell_in

* gate bootstrap
* gate_out must follow the carrier on out to well under a millivolt, or the
* half conducts more on one half-cycle and the element rectifies. The replica's
* own gate capacitance is not enough against the gate's load to vss.
xboot_out  gate_out  out      sky130_fd_pr__cap_mim_m3_1  w=20  l=20
* 0.8 pF, keeps the gate's share of the swing within 0.3%
xboot_in   gate_in   copy_in  sky130_fd_pr__cap_mim_m3_1  w=20  l=20
* mirror image of xboot_out

* --------------------------------------------------------------------------
*  Wire loads
* --------------------------------------------------------------------------

* The mid strap load is split between the two terminals. A load to vss
* alone would break the mirror symmetry about mid.
cwire_mid_in    mid       m1        0.1f
cwire_mid_out   mid       out       0.1f
cwire_gate_in   gate_in   vss       5f
cwire_gate_q    gate_q    vss       5f
cwire_m1        m1        vss       3f
cwire_gate_out  gate_out  vss       5f
cwire_copy_in   copy_in   vss       10f
cwire_tail_in   tail_in   vss       5f
cwire_fold_in   fold_in   vss       5f
cwire_fold_x    fold_x    vss       1f
cwire_copy_x    copy_x    vss       1f
cwire_feed1_in   feed1_in   vss       1f
cwire_feed1_q    feed1_q    vss       1f
cwire_feed2_in   feed2_in   vss       1f
cwire_feed2_q    feed2_q    vss       1f
cwire_feed3_in   feed3_in   vss       1f
cwire_feed3_q    feed3_q    vss       1f
cwire_feed4_in   feed4_in   vss       1f
cwire_feed4_q    feed4_q    vss       1f
cwire_feed5_in   feed5_in   vss       1f
cwire_feed5_q    feed5_q    vss       1f
cwire_feed6_in   feed6_in   vss       1f
cwire_feed6_q    feed6_q    vss       1f
cwire_feed7_in   feed7_in   vss       1f
cwire_feed7_q    feed7_q    vss       1f
cwire_feed1_out  feed1_out  vss       1f
cwire_feed2_out  feed2_out  vss       1f
cwire_feed3_out  feed3_out  vss       1f
cwire_feed4_out  feed4_out  vss       1f
cwire_feed5_out  feed5_out  vss       1f
cwire_feed6_out  feed6_out  vss       1f
cwire_feed7_out  feed7_out  vss       1f

.ends felpre_pseudores

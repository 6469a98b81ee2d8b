* ==========================================================================
*  felpre_bias.spice      constant-gm reference, mirrors and vboot buffer
* ==========================================================================

.subckt felpre_bias vdd vss vcm ibp ibpc ibn ibnc vbpr vboot vbsense

* --------------------------------------------------------------------------
*  Beta-multiplier core, 5 uA per branch
* --------------------------------------------------------------------------

* PMOS mirror
* The reference PMOS are lvt, because the standard device needs 1.28 V of Vsg
* at ss_cold and leaves the resistor branch under 0.35 V at 1.62 V.
xmp_ref   vbn  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=12  l=2
+ ad=3.48  as=3.48  pd=25.16  ps=25.16
* Vdsat 0.17 V at tt, 0.24 V at ff_hot
xmp_diode vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=12  l=2
+ ad=3.48  as=3.48  pd=25.16  ps=25.16
* matches xmp_ref

* NMOS pair, 1 : 4
xmn_diode vbn  vbn  vss   vss  sky130_fd_pr__nfet_01v8  w=8  l=8
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
* unit device, 64 um^2 of gate, because its flicker noise reaches every
* mirrored current and was the largest part of the output common-mode noise
xmn_wide1 vbp  vbn  vres  vss  sky130_fd_pr__nfet_01v8  w=8  l=8
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
* four units, K = 4
xmn_wide2 vbp  vbn  vres  vss  sky130_fd_pr__nfet_01v8  w=8  l=8
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
xmn_wide3 vbp  vbn  vres  vss  sky130_fd_pr__nfet_01v8  w=8  l=8
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
xmn_wide4 vbp  vbn  vres  vss  sky130_fd_pr__nfet_01v8  w=8  l=8
+ ad=2.32  as=2.32  pd=16.58  ps=16.58

* gm-setting resistor
xres      vres vss  vss   sky130_fd_pr__res_high_po_0p69  l=39.5
* 19 kOhm sets 5 uA at tt, since the diode's gm is about 1/R with K = 4

* --------------------------------------------------------------------------
*  Start-up
* --------------------------------------------------------------------------

* Inverter sensing vbn. While vbn is low the pull-up lifts node startup and
* xstart_kick pulls vbp down, which turns the PMOS mirror on. Once vbn sits at
* its level the pull-up is nearly off, so the leg draws 20 nA at tt.
xstart_pullup startup vbn     vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=20
+ ad=0.12  as=0.12  pd=2.0  ps=2.0
* long and standard Vt, about 0.1 uA at ff_hot
xstart_sense  startup vbn     vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=2
+ ad=0.29  as=0.29  pd=3.16  ps=3.16
* holds startup under 6 mV at ff_hot once started
xstart_kick   vbp     startup vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.5
+ ad=0.29  as=0.29  pd=3.16  ps=3.16
* short, to pull vbp down within the 1 us ramp

* --------------------------------------------------------------------------
*  Output mirrors, 40 uA on ibp and ibn, 10 uA on ibpc and ibnc at tt
* --------------------------------------------------------------------------

* sinks for the core's PMOS side
xsink_ibp_a   ibp   vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=8
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
* eight units of xmn_diode, saturated from 0.6 V at ff_hot
xsink_ibp_b   ibp   vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=8
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
xsink_ibp_c   ibp   vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=8
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
xsink_ibp_d   ibp   vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=8
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
xsink_ibp_e   ibp   vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=8
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
xsink_ibp_f   ibp   vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=8
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
xsink_ibp_g   ibp   vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=8
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
xsink_ibp_h   ibp   vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=8
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
xsink_ibpc_a  ibpc  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=8
+ ad=2.32  as=2.32  pd=16.58  ps=16.58
* two units of xmn_diode
xsink_ibpc_b  ibpc  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=8  l=8
+ ad=2.32  as=2.32  pd=16.58  ps=16.58

* sources for the core's NMOS side
xsource_ibn_a   ibn   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=12  l=2
+ ad=3.48  as=3.48  pd=25.16  ps=25.16
* eight units of xmp_diode, saturated up to vdd - 0.5 V at ff_hot
xsource_ibn_b   ibn   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=12  l=2
+ ad=3.48  as=3.48  pd=25.16  ps=25.16
xsource_ibn_c   ibn   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=12  l=2
+ ad=3.48  as=3.48  pd=25.16  ps=25.16
xsource_ibn_d   ibn   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=12  l=2
+ ad=3.48  as=3.48  pd=25.16  ps=25.16
xsource_ibn_e   ibn   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=12  l=2
+ ad=3.48  as=3.48  pd=25.16  ps=25.16
xsource_ibn_f   ibn   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=12  l=2
+ ad=3.48  as=3.48  pd=25.16  ps=25.16
xsource_ibn_g   ibn   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=12  l=2
+ ad=3.48  as=3.48  pd=25.16  ps=25.16
xsource_ibn_h   ibn   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=12  l=2
+ ad=3.48  as=3.48  pd=25.16  ps=25.16
xsource_ibnc_a  ibnc  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=12  l=2
+ ad=3.48  as=3.48  pd=25.16  ps=25.16
* two units of xmp_diode
xsource_ibnc_b  ibnc  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=12  l=2
+ ad=3.48  as=3.48  pd=25.16  ps=25.16

* --------------------------------------------------------------------------
*  Pseudo-resistor bias, 230 nA at tt
* --------------------------------------------------------------------------

* four units of 2/8 in series, about a twenty-first of xmn_diode
* Full-width units keep the ratio within 4% over the corners, where one
* narrow device drifted by a third against the larger diode.
xsink_pr1  vbpr  vbn   pr1  vss  sky130_fd_pr__nfet_01v8  w=2  l=8
+ ad=0.58  as=0.58  pd=5.16  ps=5.16
xsink_pr2  pr1   vbn   pr2  vss  sky130_fd_pr__nfet_01v8  w=2  l=8
+ ad=0.58  as=0.58  pd=5.16  ps=5.16
xsink_pr3  pr2   vbn   pr3  vss  sky130_fd_pr__nfet_01v8  w=2  l=8
+ ad=0.58  as=0.58  pd=5.16  ps=5.16
xsink_pr4  pr3   vbn   vss  vss  sky130_fd_pr__nfet_01v8  w=2  l=8
+ ad=0.58  as=0.58  pd=5.16  ps=5.16
xdiode_pr1 vbpr  vbpr  vdd  vdd  sky130_fd_pr__pfet_01v8  w=10  l=2
+ ad=2.9  as=2.9  pd=21.16  ps=21.16
* xtail_in of the DC path in five units, so each follower tail carries
* about 210 nA at tt
xdiode_pr2 vbpr  vbpr  vdd  vdd  sky130_fd_pr__pfet_01v8  w=10  l=2
+ ad=2.9  as=2.9  pd=21.16  ps=21.16
xdiode_pr3 vbpr  vbpr  vdd  vdd  sky130_fd_pr__pfet_01v8  w=10  l=2
+ ad=2.9  as=2.9  pd=21.16  ps=21.16
xdiode_pr4 vbpr  vbpr  vdd  vdd  sky130_fd_pr__pfet_01v8  w=10  l=2
+ ad=2.9  as=2.9  pd=21.16  ps=21.16
xdiode_pr5 vbpr  vbpr  vdd  vdd  sky130_fd_pr__pfet_01v8  w=10  l=2
+ ad=2.9  as=2.9  pd=21.16  ps=21.16

* --------------------------------------------------------------------------
*  vboot buffer
* --------------------------------------------------------------------------

* Unity-gain copy of vcm for the isolated pwells on the inputs. vcm sees only
* the pair's gate. The wells' junctions to the deep nwell leak into vboot.

* tail
xboot_tail   boot_tail  vbp       vdd        vdd        sky130_fd_pr__pfet_01v8_lvt  w=12  l=2
+ ad=3.48  as=3.48  pd=25.16  ps=25.16
* one unit of xmp_diode, 4.6 uA at tt and 2.9 uA at ss_cold, where it keeps
* 0.14 V above its Vdsat under the pair

* lvt pair, wells on their common source
xboot_inp    boot_mir   vcm       boot_tail  boot_tail  sky130_fd_pr__pfet_01v8_lvt  w=20  l=1
+ ad=5.8  as=5.8  pd=40.58  ps=40.58
* wide for weak inversion, Vsg 0.66 V at ss_cold against 0.77 V at w=8 l=2
xboot_inn    vboot      vbsense   boot_tail  boot_tail  sky130_fd_pr__pfet_01v8_lvt  w=20  l=1
+ ad=5.8  as=5.8  pd=40.58  ps=40.58
* matched to xboot_inp

* mirror load
xboot_mdiode boot_mir   boot_mir  vss        vss        sky130_fd_pr__nfet_01v8      w=4   l=4
+ ad=1.16  as=1.16  pd=8.58  ps=8.58
* Vgs near 0.7 V, so both sides sit at about vboot's Vds and the systematic
* offset stays within 1 mV (2.4 mV at l=2)
xboot_mout   vboot      boot_mir  vss        vss        sky130_fd_pr__nfet_01v8      w=4   l=4
+ ad=1.16  as=1.16  pd=8.58  ps=8.58
* matched to xboot_mdiode

* compensation
xboot_comp   vboot      vss       sky130_fd_pr__cap_mim_m3_1  w=20  l=20
* about 0.8 pF. It keeps the crossover under 10 MHz, below the mirror pole,
* when the wells are light: 79 deg against 65 deg with 30 fF of load.

* wire loads
cwire_boot_tail  boot_tail  vss  3f
cwire_boot_mir   boot_mir   vss  3f
cwire_vboot      vboot      vss  20f

* --------------------------------------------------------------------------
*  Wire loads
* --------------------------------------------------------------------------

cwire_vbn      vbn      vss  30f
cwire_vbp      vbp      vss  30f
cwire_vres     vres     vss  3f
cwire_startup  startup  vss  2f
cwire_vbpr     vbpr     vss  30f

.ends felpre_bias

* ==========================================================================
*  felpre_cmfb.spice    continuous-time common-mode feedback
* ==========================================================================

.subckt felpre_cmfb vdd vss outp outn vcm foldp foldn vbp

* --------------------------------------------------------------------------
*  Common-mode sense
* --------------------------------------------------------------------------

* 4 x 1 MOhm, 4 MOhm per side keeps the output load light
xrp1     outp   rsp1   vss  sky130_fd_pr__res_high_po_0p35 l=1080
xrp2     rsp1   rsp2   vss  sky130_fd_pr__res_high_po_0p35 l=1080
xrp3     rsp2   rsp3   vss  sky130_fd_pr__res_high_po_0p35 l=1080
xrp4     rsp3   sense  vss  sky130_fd_pr__res_high_po_0p35 l=1080
* matched to outp side
xrn1     outn   rsn1   vss  sky130_fd_pr__res_high_po_0p35 l=1080
xrn2     rsn1   rsn2   vss  sky130_fd_pr__res_high_po_0p35 l=1080
xrn3     rsn2   rsn3   vss  sky130_fd_pr__res_high_po_0p35 l=1080
xrn4     rsn3   sense  vss  sky130_fd_pr__res_high_po_0p35 l=1080
* bypass, zero below the crossover, small to trim the loop gain above it
xcbp     sense  outp   sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcbn     sense  outn   sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* --------------------------------------------------------------------------
*  Error amplifier
* --------------------------------------------------------------------------

* 60 uA, 6 units of xbp
xctail   ctail  vbp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=180   l=3    nf=6
+ ad=26.1    as=34.8    pd=183.48  ps=244.64
* moderate inversion, gm 0.42 mS at 30 uA
xcsense  dsense sense  ctail  ctail sky130_fd_pr__pfet_01v8_lvt w=120   l=1    nf=12
+ ad=8.7     as=11.6    pd=63.48   ps=84.64
* matched to xcsense
xcref    dref   vcm    ctail  ctail sky130_fd_pr__pfet_01v8_lvt w=120   l=1    nf=12
+ ad=8.7     as=11.6    pd=63.48   ps=84.64
* The pair's nwell sits on ctail. Its junction to substrate is left to the
* extraction, which carries its capacitance; its leakage of under 1 nA at
* ff_hot comes from the 60 uA tail source and moves nothing.

* diode loads
* 8 fingers, 18 uA, dref pole near 24 MHz
xcdsense dsense dsense vss    vss  sky130_fd_pr__nfet_01v8    w=48    l=1.5  nf=8
+ ad=6.96    as=8.7     pd=52.64   ps=65.8
* matched to xcdsense
xcdref   dref   dref   vss    vss  sky130_fd_pr__nfet_01v8    w=48    l=1.5  nf=8
+ ad=6.96    as=8.7     pd=52.64   ps=65.8

* cross-coupled loads
* Six fingers against the diode's eight cancel three quarters of the load
* conductance at DC, so the steered current moves four times as far per volt
* of output common mode. The gates are low-passed, so above 200 kHz the loads
* act as plain diodes and the common-mode loop keeps its phase. The ratio
* stays well under one, which keeps the pair from latching.
xcxref   dref   gxref  vss    vss  sky130_fd_pr__nfet_01v8    w=36    l=1.5  nf=6
+ ad=5.22    as=6.96    pd=39.48   ps=52.64
* matched to xcxref
xcxsense dsense gxsense vss   vss  sky130_fd_pr__nfet_01v8    w=36    l=1.5  nf=6
+ ad=5.22    as=6.96    pd=39.48   ps=52.64

* gate filter
* 250 kOhm into 0.27 pF of gate and 1.37 pF across, zero near 200 kHz. The
* resistors' thermal noise reaches the output common mode, so they are a
* quarter of the first 1 MOhm with four times the capacitance.
xrxref   dsense gxref  vss  sky130_fd_pr__res_high_po_0p35 l=270
xrxsense dref   gxsense vss sky130_fd_pr__res_high_po_0p35 l=270
xcx      gxref  gxsense sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* --------------------------------------------------------------------------
*  Steered share of the sinks
* --------------------------------------------------------------------------

* 20 fingers, 2.5 times xcdref, 42 uA share centred on the corner spread
xsteerp  foldp  dref   vss    vss  sky130_fd_pr__nfet_01v8    w=120   l=1.5  nf=20
+ ad=17.4    as=19.14   pd=131.6   ps=144.76
* matched to xsteerp
xsteern  foldn  dref   vss    vss  sky130_fd_pr__nfet_01v8    w=120   l=1.5  nf=20
+ ad=17.4    as=19.14   pd=131.6   ps=144.76

.ends felpre_cmfb

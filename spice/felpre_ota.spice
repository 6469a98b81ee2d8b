* ==========================================================================
*  felpre_ota.spice     folded-cascode OTA with lvt PMOS input pair
* ==========================================================================

.subckt felpre_ota vdd vss inp inn outp outn foldp foldn vbp vbpc vbn vbnc

* --------------------------------------------------------------------------
*  Input stage
* --------------------------------------------------------------------------

* 38 units of xbp at its length, 400 uA. The width holds Vdsat to 0.15 V,
* so the tail stays saturated above the pair's 0.75 V Vsg at ss_cold.
xtail    tail   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=1140  l=3    nf=38
+ ad=165.3   as=174     pd=1162.04 ps=1223.2

* W from the Cin sweep, the least output noise per unit of signal
* (Cin 1.13 pF); L = 0.5 um, the sweep's fixed length, keeps Cin per gm low
xinp     foldn  inp    tail   tail sky130_fd_pr__pfet_01v8_lvt w=950   l=0.5  nf=38
+ ad=137.75  as=145     pd=972.04  ps=1023.2
* matched to xinp
xinn     foldp  inn    tail   tail sky130_fd_pr__pfet_01v8_lvt w=950   l=0.5  nf=38
+ ad=137.75  as=145     pd=972.04  ps=1023.2
* The pair's nwell sits on tail. Its junction to substrate is not a device
* here, because the layout has no device that LVS could match to it; the
* extraction carries its capacitance. Its leakage, about 2 nA at ff_hot, flows
* into tail from the 400 uA tail source and moves nothing.

* --------------------------------------------------------------------------
*  Folding sinks and NMOS cascodes
* --------------------------------------------------------------------------

* L = 4 um for area against flicker, 65% of the sinks' noise at 27 kHz. W,
* 26 units of xbn, holds Vdsat to 0.12 V, so sink and cascode fit under the
* 0.3 V output at ff_hot.
xsinkp   foldp  vbn    vss    vss  sky130_fd_pr__nfet_01v8    w=624   l=4    nf=26
+ ad=90.48   as=97.44   pd=639.08  ps=688.24
* matched to xsinkp
xsinkn   foldn  vbn    vss    vss  sky130_fd_pr__nfet_01v8    w=624   l=4    nf=26
+ ad=90.48   as=97.44   pd=639.08  ps=688.24

* wide for a Vdsat of 55 mV near weak inversion, which sets the 0.3 V output
* floor; short for gm over capacitance at the folding pole
xncasp   outp   vbnc   foldp  vss  sky130_fd_pr__nfet_01v8    w=360   l=0.5  nf=18
+ ad=52.2    as=58      pd=370.44  ps=411.6
* matched to xncasp
xncasn   outn   vbnc   foldn  vss  sky130_fd_pr__nfet_01v8    w=360   l=0.5  nf=18
+ ad=52.2    as=58      pd=370.44  ps=411.6

* --------------------------------------------------------------------------
*  PMOS sources and cascodes
* --------------------------------------------------------------------------

* 10 units of xbp, 100 uA; L = 3 um for flicker and output resistance
xsrcp    topp   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=300   l=3    nf=10
+ ad=43.5    as=52.2    pd=305.8   ps=366.96
* matched to xsrcp
xsrcn    topn   vbp    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=300   l=3    nf=10
+ ad=43.5    as=52.2    pd=305.8   ps=366.96

* W holds Vdsat to 0.1 V, which keeps the 1.1 V output peak at 1.62 V
xpcasp   outp   vbpc   topp   vdd  sky130_fd_pr__pfet_01v8_lvt w=400   l=1    nf=20
+ ad=58      as=63.8    pd=411.6   ps=452.76
* matched to xpcasp
xpcasn   outn   vbpc   topn   vdd  sky130_fd_pr__pfet_01v8_lvt w=400   l=1    nf=20
+ ad=58      as=63.8    pd=411.6   ps=452.76

* --------------------------------------------------------------------------
*  Compensation
* --------------------------------------------------------------------------

* 5.1 pF a side in four 25 um units, the largest square that the kit's
* generator draws without clamping
xcompp1  outp   vss    sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcompp2  outp   vss    sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcompp3  outp   vss    sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcompp4  outp   vss    sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcompn1  outn   vss    sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcompn2  outn   vss    sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcompn3  outn   vss    sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcompn4  outn   vss    sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends felpre_ota

* felpre gain bench: 27 kHz gain against Cs/Cf at 0.4 V peak differential output
* ==========================================================================
*  gain.sp      gain error, feedback capacitance, stack headroom
* ==========================================================================
.param vdd=1.8 range4p=0
.include closed_loop.inc
.option reltol=1e-4

* feedback capacitance at this corner
* A copy of one feedback network, input held at 0.7 V, output swung as the real one.
vcfin   cfin  0  dc 0.7
vcfout  cfout 0  dc 0.7 sin(0.7 0.2 27k)
xcf     vdd 0 cfin cfout cfin sel_4p 0  felpre_feedback

* NMOS cascode probes
* One finger of xncasp or xncasn, driven by copies of the cascode's gate,
* source and drain voltages, has the cascode's Vdsat without loading it.
egate   casg   0  xdut.xopen.ibnc         0  1
esrcp   cassp  0  xdut.xopen.xcore.foldp  0  1
esrcn   cassn  0  xdut.xopen.xcore.foldn  0  1
edrnp   casdp  0  outp                    0  1
edrnn   casdn  0  outn                    0  1
xcasp   casdp  casg  cassp  0  sky130_fd_pr__nfet_01v8  w=20  l=0.5
+ ad=5.8  as=5.8  pd=40.58  ps=40.58
xcasn   casdn  casg  cassn  0  sky130_fd_pr__nfet_01v8  w=20  l=0.5
+ ad=5.8  as=5.8  pd=40.58  ps=40.58

* Output stack margin probes
* One finger of the sinks, driven by copies of its gate and drain voltages,
* gives their Vdsat without loading them. The PMOS stack's middle node lies
* inside the drawn OTA, so a one-tenth copy of the whole stack, with its gates
* and output copied, stands in for it.
esinkg   sinkg  0  xdut.xopen.ibn   0  1
esrcg    srcg   0  xdut.xopen.ibp   0  1
epcasg   pcasg  0  xdut.xopen.ibpc  0  1
xsinkpp  cassp  sinkg  0     0    sky130_fd_pr__nfet_01v8      w=24  l=4
+ ad=6.96  as=6.96   pd=48.58  ps=48.58
xsinkpn  cassn  sinkg  0     0    sky130_fd_pr__nfet_01v8      w=24  l=4
+ ad=6.96  as=6.96   pd=48.58  ps=48.58
xsrcpp   topp   srcg   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=30  l=3
+ ad=8.7   as=8.7    pd=60.58  ps=60.58
xsrcpn   topn   srcg   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=30  l=3
+ ad=8.7   as=8.7    pd=60.58  ps=60.58
xpcaspp  casdp  pcasg  topp  vdd  sky130_fd_pr__pfet_01v8_lvt  w=40  l=1  nf=2
+ ad=5.8   as=11.6   pd=41.16  ps=82.32
xpcaspn  casdn  pcasg  topn  vdd  sky130_fd_pr__pfet_01v8_lvt  w=40  l=1  nf=2
+ ad=5.8   as=11.6   pd=41.16  ps=82.32

.control
op
let in_dc_err_mv = 1000*max(abs(v(inp)-v(vcm)), abs(v(inn)-v(vcm)))
print in_dc_err_mv

save outp outn sp_src sn_src cfout cfin vcfin#branch cassp cassn casdp casdn
save @m.xcasp.msky130_fd_pr__nfet_01v8[vdsat] @m.xcasn.msky130_fd_pr__nfet_01v8[vdsat]

* stack margin probes
save vdd topp topn
save @m.xsinkpp.msky130_fd_pr__nfet_01v8[vdsat] @m.xsinkpn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsrcpp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xsrcpn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xpcaspp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xpcaspn.msky130_fd_pr__pfet_01v8_lvt[vdsat]

tran 0.1u 148.148u 0 0.1u
set wr_singlescale
set wr_vecnames
let vout = v(outp)-v(outn)
let vsrc = v(sp_src)-v(sn_src)
let vcf = v(cfout)-v(cfin)
let icf = i(vcfin)
let vsinkp = v(cassp)
let vsinkn = v(cassn)
let stackp = v(cassp)+@m.xcasp.msky130_fd_pr__nfet_01v8[vdsat]
let stackn = v(cassn)+@m.xcasn.msky130_fd_pr__nfet_01v8[vdsat]
let casp = v(casdp)-stackp
let casn = v(casdn)-stackn
wrdata gain.txt vout vsrc vcf icf vsinkp vsinkn stackp stackn casp casn

* least Vds - Vdsat over the last two carrier periods, NMOS cascodes above
let sinkm = min(v(cassp)-@m.xsinkpp.msky130_fd_pr__nfet_01v8[vdsat], v(cassn)-@m.xsinkpn.msky130_fd_pr__nfet_01v8[vdsat])
let srcm = min(v(vdd)-v(topp)-abs(@m.xsrcpp.msky130_fd_pr__pfet_01v8_lvt[vdsat]), v(vdd)-v(topn)-abs(@m.xsrcpn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let pcasm = min(v(topp)-v(casdp)-abs(@m.xpcaspp.msky130_fd_pr__pfet_01v8_lvt[vdsat]), v(topn)-v(casdn)-abs(@m.xpcaspn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
meas tran sink_least min sinkm from=74.074u to=148.148u
meas tran src_least min srcm from=74.074u to=148.148u
meas tran pcas_least min pcasm from=74.074u to=148.148u
let sink_margin_mv = 1000*sink_least
let src_margin_mv = 1000*src_least
let pcasc_margin_mv = 1000*pcas_least
print sink_margin_mv src_margin_mv pcasc_margin_mv
.endc

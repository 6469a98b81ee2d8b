* felpre gain bench: 27 kHz gain against Cs/Cf at 0.4 V peak differential output
* ==========================================================================
*  gain.sp      gain error, feedback capacitance, stack headroom
* ==========================================================================
.param vdd=1.8 range4p=0
.include closed_loop.inc
.option reltol=1e-4 num_threads=1

* DC path sign probes, 5 fA into each input and then out of it
iprobep  0  inp  dc 5f
iproben  0  inn  dc 5f

* feedback capacitance at this corner
* A copy of one feedback network, input held at 0.7 V, output swung as the real one.
vcfin   cfin  0  dc 0.7
vcfout  cfout 0  dc 0.7 sin(0.7 0.2 27k)
vcfboot cfboot 0 dc 0.7
xcf     vdd 0 cfin cfout cfboot sel_4p 0  felpre_feedback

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
save outp outn inp inn vcm sp_src sn_src cfout cfin vcfin#branch cassp cassn casdp casdn
save @m.xcasp.msky130_fd_pr__nfet_01v8[vdsat] @m.xcasn.msky130_fd_pr__nfet_01v8[vdsat]
* nodes holding a diffusion in a vboot well
save xdut.vboot xdut.xopen.xfbp.t xdut.xopen.xfbn.t xdut.xopen.xfbp.top xdut.xopen.xfbn.top
save xdut.xopen.xprp.m1 xdut.xopen.xprn.m1 xdut.xopen.xprp.gate_q xdut.xopen.xprn.gate_q
* stack margin probes
save vdd topp topn
save @m.xsinkpp.msky130_fd_pr__nfet_01v8[vdsat] @m.xsinkpn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsrcpp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xsrcpn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xpcaspp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xpcaspn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
set wr_singlescale
set wr_vecnames

* 5 fA into each input, then 5 fA out of it; margins printed after each
foreach probe 5e-15 -5e-15
  alter iprobep dc = $probe
  alter iproben dc = $probe
  if $probe > 0
    set table = gain_pos.txt
  else
    set table = gain_neg.txt
  end
  op
  let in_dc_err_mv = 1000*max(abs(v(inp)-v(vcm)), abs(v(inn)-v(vcm)))
  print in_dc_err_mv
  tran 0.1u 148.148u 0 0.1u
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
  let fwd_inp = v(xdut.vboot)-v(inp)
  let fwd_inn = v(xdut.vboot)-v(inn)
  let fwd_tp = v(xdut.vboot)-v(xdut.xopen.xfbp.t)
  let fwd_tn = v(xdut.vboot)-v(xdut.xopen.xfbn.t)
  let fwd_topp = v(xdut.vboot)-v(xdut.xopen.xfbp.top)
  let fwd_topn = v(xdut.vboot)-v(xdut.xopen.xfbn.top)
  let fwd_m1p = v(xdut.vboot)-v(xdut.xopen.xprp.m1)
  let fwd_m1n = v(xdut.vboot)-v(xdut.xopen.xprn.m1)
  let fwd_gatep = v(xdut.vboot)-v(xdut.xopen.xprp.gate_q)
  let fwd_gaten = v(xdut.vboot)-v(xdut.xopen.xprn.gate_q)
  wrdata $table vout vsrc vcf icf vsinkp vsinkn stackp stackn casp casn fwd_inp fwd_inn fwd_tp fwd_tn fwd_topp fwd_topn fwd_m1p fwd_m1n fwd_gatep fwd_gaten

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
end
.endc

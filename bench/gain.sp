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

.control
op
let in_dc_err_mv = 1000*max(abs(v(inp)-v(vcm)), abs(v(inn)-v(vcm)))
print in_dc_err_mv

save outp outn sp_src sn_src cfout cfin vcfin#branch cassp cassn casdp casdn
save @m.xcasp.msky130_fd_pr__nfet_01v8[vdsat] @m.xcasn.msky130_fd_pr__nfet_01v8[vdsat]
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
.endc

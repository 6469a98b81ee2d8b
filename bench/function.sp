* felpre function bench: whole circuit with its control logic from power-up
* ==========================================================================
*  function.sp      power-up, reset at carrier peaks, both ranges
* ==========================================================================
.param vdd=1.8
.param fclk=10meg
.param period={1/27k}
.param rstn_rise=12.013u
* first reset release: rst_fb falls 256 cycles after the first clock edge past rst_n
.param release={(floor(rstn_rise*fclk)+1+256)/fclk}
* second release three carrier periods later, range requested 257 cycles before
.param release4={release+3*period}
.param request={release4-257/fclk-13n}
.param phase={90-360*(release/period-floor(release/period))}
.include ../spice/felpre.spice
.include ../spice/felpre_core.spice
.option reltol=2e-4

* supply ramp
vsupply  vdd_src 0  pwl(0 0 0.1u 0 1.1u {vdd})
rsupply  vdd_src vdd 1

* reference
vref     vcm_src 0  0.7
rvcm     vcm_src vcm 1k

* sensor drive
* 0.4 V peak differential out in the 2 pF range. A second carrier joins from a
* zero crossing inside the second reset window, so the 4 pF range also sees
* 0.4 V peak out.
vsp   sp_src sp_add  dc 0.7 sin(0.7 0.4 27k 0 0 {phase})
vsp4  sp_add 0       dc 0   sin(0 0.4 27k {release4-period/4} 0 0)
vsn   sn_src sn_add  dc 0.7 sin(0.7 -0.4 27k 0 0 {phase})
vsn4  sn_add 0       dc 0   sin(0 -0.4 27k {release4-period/4} 0 0)
.include sensor.inc

* chip clock, reset and range request
* The clock reaches only the RTL, through the bridge. Its 10 ns edges keep the
* solver from resolving 4600 fast ramps that no analog block sees, which cut
* the run by about a quarter with the same figures.
vclk  clk_a   0  pulse(0 {vdd} 0 10n 10n {0.5/fclk-10n} {1/fclk})
vrstn rst_n_a 0  pwl(0 0 {rstn_rise} 0 {rstn_rise+2n} {vdd})
vrng  range_a 0  pwl(0 0 {request} 0 {request+2n} {vdd})

* control logic in Icarus
* Bridge delays are set, because XSPICE defaults to 1 ns. One threshold at
* vdd/2, because a clock passing through an unknown band counts two edges.
ain   [clk_a rst_n_a range_a] [clk rst_n range] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
actrl [clk rst_n range] [sel_d rst_fb_d ready_d] felpre_ctrl
.model felpre_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/felpre_ctrl.vvp"]
aout  [sel_d rst_fb_d ready_d] [sel_a rst_a ready] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0.9 t_rise=0.2n t_fall=0.2n
cready ready 0 10f

* kit buffers drive the switch gates
xbsel  sel_a 0 0 vdd vdd sel_4p  sky130_fd_sc_hd__buf_2
xbrst  rst_a 0 0 vdd vdd rst_fb  sky130_fd_sc_hd__buf_2

* device under test and loads
xdut  vdd 0 inp inn outp outn vcm sel_4p rst_fb  felpre
clp   outp 0 2p
cln   outn 0 2p

* feedback capacitance of each range at this corner
vcf2in   cf2in  0  dc 0.7
vcf4in   cf4in  0  dc 0.7
vcfout   cfout  0  dc 0.7 sin(0.7 0.2 27k)
vcfboot  cfboot 0  dc 0.7
xcf2     vdd 0 cf2in cfout cfboot 0   0  felpre_feedback
xcf4     vdd 0 cf4in cfout cfboot vdd 0  felpre_feedback

.control
save outp outn sp_src sn_src rst_fb sel_4p ready cfout cf2in cf4in vcf2in#branch vcf4in#branch
* nodes holding a diffusion in a vboot well
save inp inn xdut.vboot xdut.xopen.xfbp.t xdut.xopen.xfbn.t xdut.xopen.xfbp.top xdut.xopen.xfbn.top
save xdut.xopen.xprp.m1 xdut.xopen.xprn.m1 xdut.xopen.xprp.gate_q xdut.xopen.xprn.gate_q
tran 20n 230u 0 20n uic
set wr_singlescale
set wr_vecnames
let vout = v(outp)-v(outn)
let vocm = (v(outp)+v(outn))/2
let vsrc = v(sp_src)-v(sn_src)
let rst = v(rst_fb)
let sel = v(sel_4p)
let icf2 = i(vcf2in)
let vcf2 = v(cfout)-v(cf2in)
let icf4 = i(vcf4in)
let vcf4 = v(cfout)-v(cf4in)
wrdata function.txt vout vocm vsrc rst sel ready icf2 vcf2 icf4 vcf4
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
wrdata function_fwd.txt fwd_inp fwd_inn fwd_tp fwd_tn fwd_topp fwd_topn fwd_m1p fwd_m1n fwd_gatep fwd_gaten
.endc

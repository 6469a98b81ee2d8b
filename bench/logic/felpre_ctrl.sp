* felpre_ctrl bench: control logic in Icarus around the preamplifier model
* ==========================================================================
*  felpre_ctrl.sp      sequences of felpre_ctrl and the gain of each range
* ==========================================================================
* The run folder holds felpre_ctrl.vvp and felpre.osdi, and bench/logic/run.sh
* sets the clock period on the line below.
.param period=1u
.param vdd=1.8

* schedule in clock cycles
* Inputs change a quarter cycle after a rising edge, far from any edge. Each
* step leaves room for a window, the ready delay and two carrier periods. The
* request at early reaches the synchroniser's first stage one edge before
* sel_4p is switched in the middle of the window that inside opened.
.param start={ceil(5u/period)}
.param hold={ceil(81u/period)}
.param step={300+hold+10}
.param change={start+step}
.param pulse={change+step}
.param inside={pulse+step}
.param early={inside+129}
.param late={early+200}
.param reset={late+step}
.param stop={reset+64+step}
.csparam stop_time={stop*period}
.csparam max_step={min(50n, period/4)}

* supply ramp and reference
vsupply  vdd  0  pwl(0 0 0.1u 0 1.1u {vdd})
vref     vcm_src 0  0.7
rvcm     vcm_src vcm 1k

* sensor drive
* 0.8 V peak between the carriers, so 0.4 V peak out in the 2 pF range
vsp   sp_src 0  dc 0.7 sin(0.7  0.4 27k)
vsn   sn_src 0  dc 0.7 sin(0.7 -0.4 27k)
rsp   sp_src sp 1k
rsn   sn_src sn 1k
csp   sp  inp 1p
csn   sn  inn 1p
cpp   inp 0   0.5p
cpn   inn 0   0.5p

* clock, chip reset and range request
vclk   clk_a   0  pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
vrstn  rst_n_a 0  pwl(0 0
+  {(start+0.25)*period}      0  {(start+0.25)*period+2n}      {vdd}
+  {(reset+60.25)*period}     {vdd}  {(reset+60.25)*period+2n} 0
+  {(reset+64.25)*period}     0  {(reset+64.25)*period+2n}     {vdd})
vrange range_a 0  pwl(0 0
+  {(change+0.25)*period}     0      {(change+0.25)*period+2n} {vdd}
+  {(pulse+0.25)*period}      {vdd}  {(pulse+0.25)*period+2n}  0
+  {(pulse+1.5)*period}       0      {(pulse+1.5)*period+2n}   {vdd}
+  {(inside+0.25)*period}     {vdd}  {(inside+0.25)*period+2n} 0
+  {(early+0.25)*period}      0      {(early+0.25)*period+2n}  {vdd}
+  {(late+0.25)*period}       {vdd}  {(late+0.25)*period+2n}   0
+  {(reset+0.25)*period}      0      {(reset+0.25)*period+2n}  {vdd})

* control logic in Icarus
* Bridge delays are set, because XSPICE defaults to 1 ns, which is a tenth of
* the 10 MHz period. One threshold at vdd/2, so that a clock edge is never
* counted twice.
ain   [clk_a rst_n_a range_a] [clk rst_n range] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
actrl [clk rst_n range] [sel_d rst_fb_d ready_d] felpre_ctrl
.model felpre_ctrl d_cosim simulation="ivlng" sim_args=["felpre_ctrl.vvp"]
aout  [sel_d rst_fb_d ready_d] [sel_4p rst_fb ready] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n
cready ready 0 10f

* preamplifier model and loads
ndut  vdd 0 inp inn outp outn vcm sel_4p rst_fb  felpre_model
.model felpre_model felpre
clp   outp 0 2p
cln   outn 0 2p

.control
pre_osdi felpre.osdi
set num_threads=1
save clk_a rst_n_a range_a sel_4p rst_fb ready outp outn sp_src sn_src
tran 10n $&stop_time 0 $&max_step
set wr_singlescale
set wr_vecnames
* The digital nodes clk, rst_n and range are vectors of their own.
let clock = v(clk_a)
let resetn = v(rst_n_a)
let request = v(range_a)
let sel = v(sel_4p)
let rst = v(rst_fb)
let vout = v(outp)-v(outn)
let vsrc = v(sp_src)-v(sn_src)
wrdata logic.txt clock resetn request sel rst ready vout vsrc
.endc
.end

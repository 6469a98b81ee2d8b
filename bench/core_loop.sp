* felpre_core loop bench: core alone in unity feedback, loop gain by double injection
* ==========================================================================
*  core_loop.sp      loop gain of the core alone in reset
* ==========================================================================
.param vdd=1.8
.include ../spice/felpre_core.spice

* supply, reference and bias
* Ideal currents stand in for felpre_bias at its typical values.
vsupply  vdd  0  {vdd}
vref     vcm  0  0.7
iibp     ibp   0     40u
iibpc    ibpc  0     10u
iibn     vdd   ibn   40u
iibnc    vdd   ibnc  10u

* core in unity feedback, broken at its outputs
* inp's feedback closes on outn, as in reset.
xcore  vdd 0 loadn loadp drvp drvn loadp loadn vcm ibp ibpc ibn ibnc  felpre_core
clp    loadp  0    2p
cln    loadn  0    2p

* injection
* vx: v(load) - v(driver); ix: current into the driver side
vxp   loadp drvp  dc 0 ac 0
vxn   loadn drvn  dc 0 ac 0
ixp   0     drvp  dc 0 ac 0
ixn   0     drvn  dc 0 ac 0

.control
op
let out_dc_err_mv = 1000*max(abs(v(loadp)-v(vcm)), abs(v(loadn)-v(vcm)))
print out_dc_err_mv
set wr_singlescale
set wr_vecnames

* differential: voltage run, then current run
alter vxp acmag=0.5
alter vxn acmag=0.5
alter @vxn[acphase]=180
ac dec 20 1k 1g
let va = v(drvp)-v(drvn)
let vb = v(loadp)-v(loadn)
alter vxp acmag=0
alter vxn acmag=0
alter ixp acmag=0.5
alter ixn acmag=0.5
alter @ixn[acphase]=180
ac dec 20 1k 1g
let ifw = i(vxn)-i(vxp)
let idr = ifw-1
let va = ac1.va
let vb = ac1.vb
wrdata loop_dm.txt va vb ifw idr
.endc

* felpre loop bench: differential and common-mode loop gain by double injection
* ==========================================================================
*  loop.sp      loop gains broken at the core outputs
* ==========================================================================
.param vdd=1.8 range4p=0
.include ../spice/felpre.spice
.include ../spice/felpre_core.spice

* supply, reference and range
* vcm comes through 100 kOhm, as from a high-impedance chip reference.
vsupply  vdd     0  {vdd}
vref     vcm_src 0  0.7
rvcm     vcm_src vcm 100k
vsel     sel_4p  0  {range4p*vdd}
vrst     rst_fb  0  0

* sensor sources, quiet
vsp   sp_src 0  0.7
vsn   sn_src 0  0.7
rsp   sp_src sp 1k
rsn   sn_src sn 1k
csp   sp  inp 1p
csn   sn  inn 1p
cpp   inp 0   0.5p
cpn   inn 0   0.5p

* whole circuit, its core outputs apart from the nets they drive
xdut  vdd 0 inp inn drvp drvn loadp loadn vboot vboot vcm sel_4p rst_fb  felpre_open
clp   loadp 0 2p
cln   loadn 0 2p

* injection
* vx: v(load) - v(driver); ix: current into the driver side
vxp   loadp drvp  dc 0 ac 0
vxn   loadn drvn  dc 0 ac 0
ixp   0     drvp  dc 0 ac 0
ixn   0     drvn  dc 0 ac 0

.control
op
let in_dc_err_mv = 1000*max(abs(v(inp)-v(vcm)), abs(v(inn)-v(vcm)))
print in_dc_err_mv
let vdd_level = v(vdd)
set vdd_text = $&vdd_level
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

* common mode
alter ixp acmag=0
alter ixn acmag=0
alter @ixn[acphase]=0
alter vxp acmag=0.5
alter vxn acmag=0.5
alter @vxn[acphase]=0
ac dec 20 1k 1g
let va = v(drvp)+v(drvn)
let vb = v(loadp)+v(loadn)
alter vxp acmag=0
alter vxn acmag=0
alter ixp acmag=0.5
alter ixn acmag=0.5
ac dec 20 1k 1g
let ifw = -i(vxp)-i(vxn)
let idr = ifw-1
let va = ac3.va
let vb = ac3.vb
wrdata loop_cm.txt va vb ifw idr

* differential in reset, input shorted to output
alter vrst dc = $vdd_text
alter ixp acmag=0
alter ixn acmag=0
alter @ixn[acphase]=180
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
ac dec 20 1k 1g
let ifw = i(vxn)-i(vxp)
let idr = ifw-1
let va = ac5.va
let vb = ac5.vb
wrdata loop_rst.txt va vb ifw idr
.endc

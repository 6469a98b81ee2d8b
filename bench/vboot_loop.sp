* felpre vboot loop bench: loop gain of the vboot buffer by double injection
* ==========================================================================
*  vboot_loop.sp      vboot buffer loop broken at its output
* ==========================================================================
.param vdd=1.8 range4p=0
.include ../spice/felpre.spice
.include ../spice/felpre_core.spice
.option num_threads=1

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

* whole circuit, the vboot buffer's output apart from the net it drives
xdut  vdd 0 inp inn outp outn outp outn bootdrv bootload vcm sel_4p rst_fb  felpre_open
clp   outp 0 2p
cln   outn 0 2p

* injection
* vx: v(bootload) - v(bootdrv); ix: current into the driver side
vxb   bootload bootdrv  dc 0 ac 0
ixb   0        bootdrv  dc 0 ac 0

.control
op
let in_dc_err_mv = 1000*max(abs(v(inp)-v(vcm)), abs(v(inn)-v(vcm)))
print in_dc_err_mv
let boot_dc_err_mv = 1000*(v(bootload)-v(vcm))
print boot_dc_err_mv
set wr_singlescale
set wr_vecnames

* voltage run, then current run
alter vxb acmag=1
ac dec 20 1k 1g
let va = v(bootdrv)
let vb = v(bootload)
alter vxb acmag=0
alter ixb acmag=1
ac dec 20 1k 1g
let ifw = -i(vxb)
let idr = ifw-1
let va = ac1.va
let vb = ac1.vb
wrdata vboot_loop.txt va vb ifw idr
.endc

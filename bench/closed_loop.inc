* ==========================================================================
*  closed_loop.inc      sensor drive, supply and loads of felpre
* ==========================================================================
* Included by the closed-loop benches, which set vdd and range4p. The sensor
* sources carry both an ac magnitude and a 27 kHz carrier: the carrier is 0
* at t = 0, so .op, .ac and .noise see only the 0.7 V level.
.include ../spice/felpre.spice
.include ../spice/felpre_core.spice

* each side swings Cf/Cs times 0.2 V, so the output is 0.4 V peak differential
.param side={0.4*(1+range4p)}

* supply, reference and range
vsupply  vdd     0  dc {vdd} ac 0
vref     vcm_src 0  0.7
rvcm     vcm_src vcm 1k
vsel     sel_4p  0  {range4p*vdd}
vrst     rst_fb  0  0

* sensor drive
vsp   sp_src 0  dc 0.7 ac 0.5     sin(0.7 {side} 27k 0 0 0)
vsn   sn_src 0  dc 0.7 ac 0.5 180 sin(0.7 {side} 27k 0 0 180)
.include sensor.inc

* device under test and loads
xdut  vdd 0 inp inn outp outn vcm sel_4p rst_fb  felpre
clp   outp 0 2p
cln   outn 0 2p

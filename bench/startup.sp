* felpre startup bench: reference start-up from a supply ramp
* ==========================================================================
*  startup.sp      bias start-up into the core from 0 V
* ==========================================================================
.param vdd=1.8
.param ramp_us=1
.param tstop={41u + ramp_us*1u}
.include ../spice/felpre_bias.spice
.include ../spice/felpre_core.spice

* supply ramp after 1 us at 0 V
vsupply  supply  0  pwl(0 0 1u 0 {1u + ramp_us*1u} {vdd})
rsupply  supply  vdd  1

* reference
vref     vcm_src  0    0.7
rvcm     vcm_src  vcm  1k
rinp     inp      vcm  1meg
rinn     inn      vcm  1meg

* bias and core
xbias  vdd 0 vcm ibp_bias ibpc ibn ibnc vbpr vboot vboot  felpre_bias
vibp   ibp_core ibp_bias  0
xcore  vdd 0 inp inn outp outn outp outn vcm ibp_core ibpc ibn ibnc  felpre_core
clp    outp  0  2p
cln    outn  0  2p

* vboot load
* The isolated pwells' junctions to their deep nwell on vdd, about 0.3 pF in
* all, with their leakage at 105 C.
cwells  vboot  vdd    0.3p
iwells  vdd    vboot  1n

* Gear integration, because trapezoidal ringing on the stiff bias lines shows up
* as a false 20% swing of the meter current.
.option gmin=1e-15 method=gear
.tran 1n {tstop} 0 {min(1u, 20n*ramp_us)} uic
.meas tran ibp_end_ua find par('i(vibp)*1e6') at={tstop - 1n}

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.txt v(vdd) i(vibp) v(vboot) v(vcm)
.endc

* felpre CMFB range: output common mode against a DC load on both outputs
* ==========================================================================
*  cmfb_range.sp      load current that the CMFB holds
* ==========================================================================
.param vdd=1.8 range4p=0
.include closed_loop.inc

* common-mode load
* One control voltage sets the current drawn from each output, 1 A per V.
vload   load  0  dc 0
gloadp  outp  0  load 0  1
gloadn  outn  0  load 0  1

.control
set num_threads=1
save outp outn vcm

* drawn from each output
dc vload 0 100u 1u
let deviation = abs((v(outp)+v(outn))/2-v(vcm))
let offset_mv = 1000*((v(outp)[0]+v(outn)[0])/2-v(vcm)[0])
print offset_mv
meas dc drawn when deviation=0.05 cross=1
let cmfb_sink_ua = 1e6*drawn
print cmfb_sink_ua

* pushed into each output
dc vload 0 -150u -1u
let deviation = abs((v(outp)+v(outn))/2-v(vcm))
meas dc pushed when deviation=0.05 cross=1
let cmfb_source_ua = -1e6*pushed
print cmfb_source_ua
.endc

* felpre response deck: closed-loop gain from 1 Hz to 1 GHz
* ==========================================================================
*  response.sp      closed-loop response from the sensor sources
* ==========================================================================
.param vdd=1.8 range4p=0
.include ../bench/closed_loop.inc

.control
op
let in_dc_err_mv = 1000*max(abs(v(inp)-v(vcm)), abs(v(inn)-v(vcm)))
print in_dc_err_mv

ac dec 20 1 1g
set wr_singlescale
set wr_vecnames
let vout = v(outp)-v(outn)
wrdata ac.txt vout
.endc

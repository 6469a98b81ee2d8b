* felpre spectrum deck: output noise density from 10 Hz to 100 MHz
* ==========================================================================
*  spectrum.sp      differential and common-mode output noise curves
* ==========================================================================
.param vdd=1.8 range4p=0
.include ../bench/closed_loop.inc

* common-mode probe, (outp + outn) / 2
ecmp    cm    cmhalf  outp  0  0.5
ecmn    cmhalf  0     outn  0  0.5

.control
op
let in_dc_err_mv = 1000*max(abs(v(inp)-v(vcm)), abs(v(inn)-v(vcm)))
print in_dc_err_mv

noise v(outp,outn) vsp dec 20 10 100meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum

noise v(cm) vsp dec 20 10 100meg
setplot noise3
wrdata noise_cm.txt onoise_spectrum
.endc

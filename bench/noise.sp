* felpre noise bench: differential output noise at 27 kHz
* ==========================================================================
*  noise.sp      output noise, DC path resistance, tail margin
* ==========================================================================
.param vdd=1.8 range4p=0
.include closed_loop.inc

* DC path probe
* A separate pseudo-resistor at the input level, with a bias block of its own,
* reads its small-signal resistance.
vprin   prin  0  dc 0.7 ac 1
vprout  prout 0  dc 0.7
xprbias vdd 0 vcm prbp prbpc prbn prbnc prvbpr prboot prboot  felpre_bias
xprobe  vdd 0 prin prout prboot prvbpr 0  felpre_pseudores
* the core's bias diodes on the probe's bias block
xprdp   prbp  prbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=3 ad=8.7 as=8.7 pd=61.16 ps=61.16
xprdpc  prbpc prbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=3 ad=8.7 as=8.7 pd=61.16 ps=61.16
xprdn   prbn  prbn  0   0   sky130_fd_pr__nfet_01v8     w=24 l=4 ad=6.96 as=6.96 pd=49.16 ps=49.16
xprdnc  prbnc prbnc 0   0   sky130_fd_pr__nfet_01v8     w=24 l=4 ad=6.96 as=6.96 pd=49.16 ps=49.16

* tail probe
* One finger of xtail, driven by copies of its gate and drain voltages, has
* the tail's Vdsat without loading it. The extracted core names the OTA's
* tail xota_tail, so this bench needs the layout (not --schematic).
etailg  tailg  0  xdut.xopen.ibp               0  1
etaild  taild  0  xdut.xopen.xcore.xota_tail   0  1
xtailp  taild  tailg  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=30  l=3
+ ad=8.7  as=8.7  pd=61.16  ps=61.16

* common-mode probe, (outp + outn) / 2
ecmp    cm    cmhalf  outp  0  0.5
ecmn    cmhalf  0     outn  0  0.5

.control
op
let in_dc_err_mv = 1000*max(abs(v(inp)-v(vcm)), abs(v(inn)-v(vcm)))
print in_dc_err_mv
let tail_vsd_mv = 1000*(v(vdd)-v(xdut.xopen.xcore.xota_tail))
let tail_margin_mv = tail_vsd_mv-1000*abs(@m.xtailp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print tail_vsd_mv tail_margin_mv

noise v(outp,outn) vsp dec 40 10k 100k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum

* output common mode, as a single-ended reader sees it
noise v(cm) vsp dec 40 10k 100k
setplot noise3
wrdata noise_cm.txt onoise_spectrum

ac lin 1 0.1 0.1
let r_dc_gohm = 1e-9/abs(real(i(vprout)))
print r_dc_gohm
.endc

* felpre noise bench: differential output noise at 27 kHz
* ==========================================================================
*  noise.sp      output noise, input conductance, tail margin
* ==========================================================================
.param vdd=1.8 range4p=0
.include closed_loop.inc
.option num_threads=1

* DC path sign probes
* The DC path sits at Vds = 0, where the kit's Cdg steps, so the deck runs
* with 5 fA into each input and then with 5 fA out of it.
iprobep  0  inp  dc 5f
iproben  0  inn  dc 5f

* junction noise
* The kit's MOS junctions are silent in .noise. Each input gets the thermal
* noise of a resistor of 1/G, copied into it by a current-controlled source,
* where G is its diffusions' conductance from the operating point with
* q|I|/2kT added, so a reverse-biased junction gives its shot noise 2qI.
rjunp  junp  0  1e15
vjunp  junp  0  0
fjunp  inp   0  vjunp  1
rjunn  junn  0  1e15
vjunn  junn  0  0
fjunn  inn   0  vjunn  1
btemp  temp  0  v=temper

* DC path probe
* A separate pseudo-resistor at the input level, with a bias block of its own,
* reads its small-signal resistance, and its conductance seen from the input,
* which holds xquiet's own diffusion as well.
vprin   prin  0  dc 0.7 ac 1
vprout  prout 0  dc 0.7 ac 0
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

* diffusions on each input
* xrst_in and xjoin of the feedback network and xquiet of the DC path have
* their source on in.
let g_fbp_ns = 1e9*(@m.xdut.xopen.xfbp.xrst_in.msky130_fd_pr__nfet_01v8[gbs] + @m.xdut.xopen.xfbp.xjoin.msky130_fd_pr__nfet_01v8[gbs])
let g_fbn_ns = 1e9*(@m.xdut.xopen.xfbn.xrst_in.msky130_fd_pr__nfet_01v8[gbs] + @m.xdut.xopen.xfbn.xjoin.msky130_fd_pr__nfet_01v8[gbs])
let g_qp_ns = 1e9*@m.xdut.xopen.xprp.xquiet.msky130_fd_pr__nfet_01v8[gbs]
let g_qn_ns = 1e9*@m.xdut.xopen.xprn.xquiet.msky130_fd_pr__nfet_01v8[gbs]
print g_fbp_ns g_fbn_ns g_qp_ns g_qn_ns

set wr_singlescale
set wr_vecnames

* noise with 5 fA into each input, then 5 fA out of it
foreach probe 5e-15 -5e-15
  alter iprobep dc = $probe
  alter iproben dc = $probe
  op
  if $probe > 0
    set spectrum = noise_pos.txt
  else
    set spectrum = noise_neg.txt
  end
  let in_dc_err_mv = 1000*max(abs(v(inp)-v(vcm)), abs(v(inn)-v(vcm)))
  print in_dc_err_mv
  let vt = 8.617333e-5*(v(temp)+273.15)
  let ip = abs(@m.xdut.xopen.xfbp.xrst_in.msky130_fd_pr__nfet_01v8[ibs]) + abs(@m.xdut.xopen.xfbp.xjoin.msky130_fd_pr__nfet_01v8[ibs]) + abs(@m.xdut.xopen.xprp.xquiet.msky130_fd_pr__nfet_01v8[ibs])
  let in = abs(@m.xdut.xopen.xfbn.xrst_in.msky130_fd_pr__nfet_01v8[ibs]) + abs(@m.xdut.xopen.xfbn.xjoin.msky130_fd_pr__nfet_01v8[ibs]) + abs(@m.xdut.xopen.xprn.xquiet.msky130_fd_pr__nfet_01v8[ibs])
  let gp = @m.xdut.xopen.xfbp.xrst_in.msky130_fd_pr__nfet_01v8[gbs] + @m.xdut.xopen.xfbp.xjoin.msky130_fd_pr__nfet_01v8[gbs] + @m.xdut.xopen.xprp.xquiet.msky130_fd_pr__nfet_01v8[gbs]
  let gn = @m.xdut.xopen.xfbn.xrst_in.msky130_fd_pr__nfet_01v8[gbs] + @m.xdut.xopen.xfbn.xjoin.msky130_fd_pr__nfet_01v8[gbs] + @m.xdut.xopen.xprn.xquiet.msky130_fd_pr__nfet_01v8[gbs]
  let g_junp_ns = 1e9*(gp + ip/(2*vt))
  let g_junn_ns = 1e9*(gn + in/(2*vt))
  print g_junp_ns g_junn_ns
  let rp = 1e9/g_junp_ns
  let rn = 1e9/g_junn_ns
  alter rjunp = rp
  alter rjunn = rn
  noise v(outp,outn) vsp dec 40 10k 100k
  setplot previous
  wrdata $spectrum onoise_spectrum
end

* output common mode, as a single-ended reader sees it
noise v(cm) vsp dec 40 10k 100k
setplot previous
wrdata noise_cm.txt onoise_spectrum

* DC path probe, from its input
ac lin 1 0.1 0.1
let r_dc_gohm = 1e-9/abs(real(i(vprout)))
let g_dc_ns = 1e9*abs(real(i(vprin)))
print r_dc_gohm g_dc_ns
.endc

* ==========================================================================
*  rectify.sp      pseudo-resistor rectification under full carrier swing
* ==========================================================================

.param vcm=0.7 amp=0.4 fcar=27k
.option gmin=1e-18 abstol=1e-18
.include ../spice/felpre_pseudores.spice
.include ../spice/felpre_bias.spice

* supply and bias
vsupply vdd 0 {vdd}
vss vss 0 0
vcmref vcm 0 {vcm}
xbias vdd vss vcm ibp ibpc ibn ibnc vbpr vboot vboot felpre_bias

* core-side diodes on the bias pins
xload_ibp  ibp  ibp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=3
+ ad=8.7  as=8.7  pd=61.16  ps=61.16
xload_ibpc ibpc ibpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=3
+ ad=8.7  as=8.7  pd=61.16  ps=61.16
xload_ibn  ibn  ibn  vss vss sky130_fd_pr__nfet_01v8     w=24 l=4
+ ad=6.96 as=6.96 pd=49.16  ps=49.16
xload_ibnc ibnc ibnc vss vss sky130_fd_pr__nfet_01v8     w=24 l=4
+ ad=6.96 as=6.96 pd=49.16  ps=49.16

* element under test
xdut vdd vss in out vboot vbpr vss felpre_pseudores

* input held at vin
vin hold 0 dc 0.7
vmeter hold in 0

* output carrier
vcar drive 0 dc {vcm} sin({vcm} {amp} {fcar})
rsource drive out 1k

.control
let period = 1/27e3
* Five levels 50 mV apart cover the 50 mV limit twice over; the mean current
* is close to linear there, so interpolation between them loses well under 1 mV.
let vstart = 0.6
let vstep  = 0.05
let count  = 5
echo "vin imean" > rectify.txt

let k = 0
while k < count
  let vpoint = vstart + k*vstep
  alter vin dc = $&vpoint
  tran 0.05u 111.111u 0 0.05u
  meas tran imean avg i(vmeter) from=37.037u to=111.111u
  echo "$&vpoint $&imean" >> rectify.txt
  let k = k + 1
end

echo "rect_points = $&count"
.endc

.end

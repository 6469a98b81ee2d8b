* ==========================================================================
*  rectify.sp      pseudo-resistor rectification under full carrier swing
* ==========================================================================

.param vcm=0.7 amp=0.4 fcar=27k vpoint=0.6
* abstol at 1e-16 A: at 1e-18 two cold crossings stopped on a timestep too small
.option gmin=1e-18 abstol=1e-16 num_threads=1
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
vin in 0 dc {vpoint}

* m1 starts at the input level
* m1 is held by its capacitor and settles through the element in about a
* millisecond, so each run starts it at the input level and reads its drift.
* The drift follows the element's mean current at that level, since xquiet
* carries almost none while m1 stays within millivolts of in.
.ic v(xdut.m1)={vpoint}

* output carrier
vcar drive 0 dc {vcm} sin({vcm} {amp} {fcar})
rsource drive out 1k

.control
* Five levels 50 mV apart cover the 50 mV limit twice over; the drift is
* close to linear there, so interpolation between them loses well under 1 mV.
let vstart = 0.6
let vstep  = 0.05
let count  = 5
echo "vin drift" > rectify.txt

let k = 0
while k < count
  let vlevel = vstart + k*vstep
  alterparam vpoint = $&vlevel
  reset
  tran 0.05u 111.111u 0 0.05u
  meas tran early avg v(xdut.m1) from=37.037u to=74.074u
  meas tran late  avg v(xdut.m1) from=74.074u to=111.111u
  let drift = late - early
  echo "$&vlevel $&drift" >> rectify.txt
  let k = k + 1
end

echo "rect_points = $&count"
.endc

.end

* pnoise: phase-noise estimate at 1 MHz from 300 MHz, from .noise of one ring stage
* ngspice has no periodic noise analysis, so the figure is an estimate (benches/post_pnoise.py).
* Each edge of a stage integrates the stage's output noise current S (A^2/Hz) on its node for one
* stage delay, against the current I that charges the node through the switching point, so
* kappa^2 = (S_r / I_r^2 + S_f / I_f^2) / 4 for a rise and a fall, and L(df) = kappa^2 f0^2 / df^2.
* Flicker enters S at the offset, weighted by 1 / 2N for N = 5 stages.
.include $ROOT/build/ilixor_xor.spice
.include $ROOT/spice/ilixor_ring.spice

* RING ON A RAIL SOURCE
* finds the rail for 300 MHz and the input level at each output crossing there; the tap drives
* the buffer itself, on the corner's vdd and enabled, as in the macro
VRING ring_rail 0 0.8
XR ring_rail 0 tap ilixor_ring
VSUP vdd 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0
XRB vdd 0 en enb tap bufo ilixor_buf
CBUFO bufo 0 3f
* the schematic has no wiring: 9 fF on each stage output, the middle of the 8.1-9.6 fF that the
* core's extraction gives
CWR1 xr.n1 0 9f
CWR2 xr.n2 0 9f
CWR3 xr.n3 0 9f
CWR4 xr.n4 0 9f
CWR5 tap 0 9f
.ic v(xr.n1)=0

* ONE STAGE WITH ITS LOAD
VRAIL rail 0 0.8
VIN a 0 dc 0.4 ac 1
XS a rail 0 y ilixor_xor
XN y rail 0 z ilixor_xor
XD y rail 0 ilixor_ring_dummy
CWY y 0 9f
CWZ z 0 9f
* the output is held at the input's level plus VOFS, and its current is read through a 1 ohm
* transresistance, so that .noise gives the short-circuit noise current (A/rtHz as V/rtHz on isense)
EHOLD held_in 0 a 0 1
VOFS held held_in 0
VSENSE held y 0
HSENSE isense 0 VSENSE 1

* KLU breaks .noise
.options sparse num_threads=1

.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames

* RAIL FOR 300 MHZ
* secant steps from 0.8 and 1.0 V, f being close to linear in the rail between them; the steps
* keep their state in variables, because vectors stay behind in each run's plot
set rail = 0.8
set rail_last = 1.0
set f_last = 0
set step = 0
echo "rail_v f_hz" > pnoise_rail.txt
save v(tap)
repeat 4
  alter VRING dc=$rail
  tran 10p 100n 0 10p
  let half = $rail / 2
  meas tran edge_first when v(tap)=$&half rise=4
  meas tran edge_last when v(tap)=$&half rise=12
  let f_ring = 8 / (edge_last - edge_first)
  echo "$rail $&f_ring" >> pnoise_rail.txt
  let rail_next = $rail_last
  if $step gt 0
    let rail_next = $rail + (300e6 - f_ring) * ($rail - $rail_last) / (f_ring - $f_last)
  end
  set rail_last = $rail
  set f_last = "$&f_ring"
  set rail = "$&rail_next"
  set step = 1
end

* SWITCHING POINT
* input and output at one level, where the held output carries no current
alter VRAIL dc=$rail
save i(VSENSE)
dc VIN 0 $rail 0.5m
meas dc vm when i(VSENSE)=0
set vm = "$&vm"

* EDGES AT THAT RAIL
* the input level as stage 2's output (n2) crosses the switching point, falling and rising
alter VRING dc=$rail
save v(xr.n1) v(xr.n2) v(tap) i(VRING)
tran 2p 60n 20n 2p
wrdata pnoise_edge.dat v(xr.n1) v(xr.n2) v(tap) i(VRING)
meas tran vin_fall find v(xr.n1) when v(xr.n2)=$vm fall=5
meas tran vin_rise find v(xr.n1) when v(xr.n2)=$vm rise=5
set vin_fall = "$&vin_fall"
set vin_rise = "$&vin_rise"
echo "rail_300 $rail" > pnoise_point.txt
echo "vm $vm" >> pnoise_point.txt
echo "vin_fall $vin_fall" >> pnoise_point.txt
echo "vin_rise $vin_rise" >> pnoise_point.txt

* NOISE
* state 0: input = output (the switching point); 1 and 2: output at the switching point with the
* input as the falling and the rising edge find it. The save list above would leave the noise plot
* empty, so it goes; one summary a point keeps each device's contribution, and the densities
* are the plot before the integrated noise.
delete all
foreach state 0 1 2
  set vin = $vm
  if $state eq 1
    set vin = $vin_fall
  end
  if $state eq 2
    set vin = $vin_rise
  end
  alter VIN dc=$vin
  let offset = $vm - $vin
  alter VOFS dc=$&offset
  op
  let i_held = i(VSENSE)
  echo "i_held_$state $&i_held" >> pnoise_point.txt
  noise v(isense) VIN dec 20 1k 10g 1
  setplot previous
  wrdata pnoise_noise_{$state}.dat onoise_spectrum
+ onoise.m.xs.xmn1.msky130_fd_pr__nfet_01v8_lvt
+ onoise.m.xs.xmn1.msky130_fd_pr__nfet_01v8_lvt.id
+ onoise.m.xs.xmn1.msky130_fd_pr__nfet_01v8_lvt.1overf
+ onoise.m.xs.xmp2.msky130_fd_pr__pfet_01v8_lvt
+ onoise.m.xs.xmp2.msky130_fd_pr__pfet_01v8_lvt.id
+ onoise.m.xs.xmp2.msky130_fd_pr__pfet_01v8_lvt.1overf
+ onoise.m.xs.xmp1.msky130_fd_pr__pfet_01v8_lvt
+ onoise.m.xs.xmp1.msky130_fd_pr__pfet_01v8_lvt.1overf
+ onoise.m.xn.xmn1.msky130_fd_pr__nfet_01v8_lvt
+ onoise.m.xn.xmn1.msky130_fd_pr__nfet_01v8_lvt.1overf
+ onoise.m.xn.xmp2.msky130_fd_pr__pfet_01v8_lvt
+ onoise.m.xn.xmp2.msky130_fd_pr__pfet_01v8_lvt.1overf
+ onoise.m.xn.xmp1.msky130_fd_pr__pfet_01v8_lvt
+ onoise.m.xn.xmp1.msky130_fd_pr__pfet_01v8_lvt.1overf
+ onoise.m.xd.xmn.msky130_fd_pr__nfet_01v8_lvt
+ onoise.m.xd.xmn.msky130_fd_pr__nfet_01v8_lvt.1overf
+ onoise.m.xd.xmp.msky130_fd_pr__pfet_01v8_lvt
+ onoise.m.xd.xmp.msky130_fd_pr__pfet_01v8_lvt.1overf
+ onoise_r.xd.xr.rbody onoise_r.xd.xr.rbody_thermal onoise_r.xd.xr.rbody_1overf
+ onoise_r.xd.xr.rhead onoise_r.xd.xr.rhead_thermal onoise_r.xd.xr.rhead_1overf
end
.endc
.end

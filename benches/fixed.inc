* fixed.inc: the macro at a fixed control voltage {vctrl} (set by the deck), vdd settled.
* en rises at 20 ns; the ring tap is read from 0.9 us to 1.2 us (about 75 periods at 250 MHz).
* Leaves the ring frequency in MHz in the vector f_ring for the deck to print.
.include $ROOT/benches/macro.inc
VSUP vdd_src 0 {vdd}
RSUP vdd_src vdd_m 1
VEN en_n 0 PWL(0 {vdd} 20n {vdd} 21n 0)
RF vc_src vctrl_m 4k
CF vctrl_m 0 10p
VC vc_src 0 {vctrl}
.options num_threads=1
.control
save v(xdut.xm.tap) v(xdut.rail)
tran 20p 1.2u 0 50p
meas tran vrail avg v(xdut.rail) from=0.9u to=1.2u
let vhalf = vrail / 2
meas tran t1 when v(xdut.xm.tap)=vhalf rise=1 from=0.9u
meas tran t2 when v(xdut.xm.tap)=vhalf rise=21 from=0.9u
let f_ring = 20 / (t2 - t1) / 1e6
.endc

* fixed.inc: the macro at a fixed control voltage {vctrl} (set by the deck), vdd settled.
* en rises at 20 ns; the run writes the ring tap and the rail to fixed.dat.
* benches/post_fixed.py reads the ring frequency over the run's last 0.25 us (about 60 periods at
* 250 MHz) and prints it under the figure name that the deck's bench passes to it.
.include $ROOT/benches/macro.inc
VSUP vdd_src 0 {vdd}
RSUP vdd_src vdd_m 1
VEN en_n 0 PWL(0 {vdd} 20n {vdd} 21n 0)
RF vc_src vctrl_m 4k
CF vctrl_m 0 10p
VC vc_src 0 {vctrl}
.options num_threads=1 klu

* RUN LENGTH
* The end of the OTA's start-up boost still moves the rail near 1 us at 1.1 V control, which
* would read the band top high: at ff_hot a window of 0.75-1.0 us reads 661.87 MHz against 661.25
* over 0.9-1.2 us. At 0.8 V the ring has settled by 0.75 us (tt: 246.906 against 246.907 MHz).
.csparam tstop = {vctrl < 0.95 ? 1.0u : 1.2u}
.control
set wr_singlescale
set wr_vecnames
save v(xdut.xm.tap) v(xdut.rail)
tran 20p $&tstop 0 50p
wrdata fixed.dat v(xdut.xm.tap) v(xdut.rail)
.endc

* fixed.inc: the macro at a fixed control voltage {vctrl} (set by the deck), vdd settled.
* en rises at 20 ns; the run goes to 1.0 us and writes the ring tap and the rail to fixed.dat.
* benches/post_fixed.py reads the ring frequency over the last 0.25 us (about 60 periods at
* 250 MHz) and prints it under the figure name that the deck's bench passes to it. The OTA's
* start-up boost decays over 0.3-0.8 us: at tt, 0.8 V the window reads 246.906 MHz against
* 246.907 over 0.9-1.2 us, at ff_hot, 1.1 V 661.87 against 661.25 (+0.09%).
.include $ROOT/benches/macro.inc
VSUP vdd_src 0 {vdd}
RSUP vdd_src vdd_m 1
VEN en_n 0 PWL(0 {vdd} 20n {vdd} 21n 0)
RF vc_src vctrl_m 4k
CF vctrl_m 0 10p
VC vc_src 0 {vctrl}
.options num_threads=1 klu
.control
set wr_singlescale
set wr_vecnames
save v(xdut.xm.tap) v(xdut.rail)
tran 20p 1.0u 0 50p
wrdata fixed.dat v(xdut.xm.tap) v(xdut.rail)
.endc

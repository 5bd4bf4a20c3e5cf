* divided: ring, buffer and divider at a fixed control {vctrl}, for the crossings record
.param vctrl = 1.1
.include $ROOT/benches/macro.inc
VSUP vdd_src 0 {vdd}
RSUP vdd_src vdd_m 1
VEN en_n 0 PWL(0 {vdd} 20n {vdd} 21n 0)
RF vc_src vctrl_m 4k
CF vctrl_m 0 10p
VC vc_src 0 {vctrl}
.options num_threads=1 klu
* the window (1 us to the end) holds eight divided periods of a 5 MHz ring at 0.5 V
.csparam tstop = {vctrl < 0.8 ? 4.5u : 1.6u}
.control
set wr_singlescale
set wr_vecnames
save v(xdut.xm.tap) v(xdut.rail) v(clk_out) v(vdd_m)
tran 20p $&tstop 0 50p
wrdata divided.dat v(xdut.xm.tap) v(xdut.rail) v(clk_out) v(vdd_m)
.endc
.end

* regstep: the regulator's answer to a small control step, to set beside regpm's margin.
* The whole macro at vctrl = {vctrl}; vdd settled; en rises at 20 ns. vctrl comes from a source
* with 1 ns edges through a 100 ohm / 10 pF filter (tau 1 ns, far faster than the loop, whose
* crossover is 3-5 MHz), so that the rail shows the loop's own step response: +20 mV at 2.0 us,
* back at 3.0 us. The post script reads the rail's overshoot on each step, in % of the step, from
* the rail averaged over each ring period (the ring's own ripple removed).
.param vctrl = 0.8
.include $ROOT/benches/macro.inc
VSUP vdd_src 0 {vdd}
RSUP vdd_src vdd_m 1
VEN en_n 0 PWL(0 {vdd} 20n {vdd} 21n 0)
RF vc_src vctrl_m 100
CF vctrl_m 0 10p
VC vc_src 0 PWL(0 {vctrl} 2.0u {vctrl} 2.001u {vctrl + 0.02} 3.0u {vctrl + 0.02} 3.001u {vctrl} 4.0u {vctrl})
.options num_threads=1
.control
set wr_singlescale
set wr_vecnames
save v(vc_src) v(xdut.rail) v(xdut.xm.tap)
tran 20p 4.0u 0 50p
wrdata regstep.dat v(vc_src) v(xdut.rail) v(xdut.xm.tap)
.endc
.end

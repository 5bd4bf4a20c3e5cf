* tune: the whole macro, vctrl stepped 0.5 to 1.1 V in 13 steps of 50 mV (D12)
* vdd from {vdd} through 1 ohm; vctrl from a source with 1 ns edges through the bench's loop
* filter (4 kohm, 10 pF: tau 40 ns, a 50 mV step settles to 0.1% in under 300 ns).
* Each step: 300 ns to settle, then a measuring window long enough for >= 8 ring periods at the
* slowest corner (the low steps are longer). The post script finds the steps from v(vc_src).
.include $ROOT/benches/macro.inc
VSUP vdd_src 0 {vdd}
RSUP vdd_src vdd_m 1
* en rises at 20 ns, as the macro starts in use: from the DC point the noise-free simulator
* would keep the ring at its (unstable) equilibrium
VEN en_n 0 PWL(0 {vdd} 20n {vdd} 21n 0)
RF vc_src vctrl_m 4k
CF vctrl_m 0 10p
* Steps: 0.5 V for 5.0 us (start-up from t = 0, then a 3 us window: >= 18 periods of a 6 MHz
* ring), 0.55 V: 2.0 us, 0.60: 1.2 us, 0.65: 0.8 us, 0.70 V and up: 0.6 us each.
VC vc_src 0 PWL(0 0.5 5.000u 0.5 5.001u 0.55 7.000u 0.55 7.001u 0.60 8.200u 0.60 8.201u 0.65
+ 9.000u 0.65 9.001u 0.70 9.600u 0.70 9.601u 0.75 10.200u 0.75 10.201u 0.80 10.800u 0.80
+ 10.801u 0.85 11.400u 0.85 11.401u 0.90 12.000u 0.90 12.001u 0.95 12.600u 0.95 12.601u 1.00
+ 13.200u 1.00 13.201u 1.05 13.800u 1.05 13.801u 1.10 14.400u 1.10)
.options num_threads=1
.control
set wr_singlescale
set wr_vecnames
save v(vc_src) v(vctrl_m) v(clk_out) v(xdut.xm.tap) v(xdut.rail) i(vim) v(vdd_m) v(xdut.xm.xcore.gate) v(xdut.xm.xcore.xota.d1) v(xdut.xm.itail)
tran 20p 14.4u 0 50p
wrdata tune.dat v(vc_src) v(vctrl_m) v(clk_out) v(xdut.xm.tap) v(xdut.rail) i(vim) v(vdd_m) v(xdut.xm.xcore.gate) v(xdut.xm.xcore.xota.d1) v(xdut.xm.itail)
.endc
.end

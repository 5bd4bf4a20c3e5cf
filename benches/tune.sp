* tune: the whole macro, vctrl stepped 0.5 to 1.1 V in 13 steps of 50 mV
* vdd from {vdd} through 1 ohm; vctrl from a source with 1 ns edges through the bench's loop
* filter (4 kohm, 10 pF: tau 40 ns, a 50 mV step settles to 0.1% in under 300 ns).
* Each step: 300 ns to settle, then a measuring window of at least 8 ring periods. The post
* script finds the steps from v(vc_src).
.include $ROOT/benches/macro.inc
VSUP vdd_src 0 {vdd}
RSUP vdd_src vdd_m 1
* en rises at 20 ns, as the macro starts in use: from the DC point the noise-free simulator
* would keep the ring at its (unstable) equilibrium
VEN en_n 0 PWL(0 {vdd} 20n {vdd} 21n 0)
RF vc_src vctrl_m 4k
CF vctrl_m 0 10p
* STEP LENGTHS
* The low steps are long wherever the ring can be slow at 0.5 V: 0.5 V holds 5.0 us (start-up,
* then a 3 us window), 0.55 V 2.0 us, 0.60 V 1.2 us, 0.65 V 0.8 us. That covers 1.62 V (3.6 MHz
* at ss_cold) and cold at a high supply (9.7 MHz at fs, 1.98 V, 0 C, low passives, first
* regulator). Only at 1.8 V and above and 27 C and above (tt, ff_hot, fs_hot: 15 MHz or more)
* are those steps cut to 1.6, 0.8, 0.6 and 0.6 us. From 0.70 V every step holds 0.6 us. A window with too few
* ring or divided periods voids the run.
* The corner's temperature is not a parameter: the control block reads it and sets warm.
.param warm = 0
.param short = {vdd >= 1.7 && warm ? 1 : 0}
.param e1 = {short ? 1.6u : 5.0u}
.param e2 = {e1 + (short ? 0.8u : 2.0u)}
.param e3 = {e2 + (short ? 0.6u : 1.2u)}
.param e4 = {e3 + (short ? 0.6u : 0.8u)}
.param e5 = {e4 + 0.6u}
.param e6 = {e5 + 0.6u}
.param e7 = {e6 + 0.6u}
.param e8 = {e7 + 0.6u}
.param e9 = {e8 + 0.6u}
.param e10 = {e9 + 0.6u}
.param e11 = {e10 + 0.6u}
.param e12 = {e11 + 0.6u}
.param e13 = {e12 + 0.6u}
VC vc_src 0 PWL(0 0.5 {e1} 0.5 {e1 + 1n} 0.55 {e2} 0.55 {e2 + 1n} 0.60 {e3} 0.60 {e3 + 1n} 0.65
+ {e4} 0.65 {e4 + 1n} 0.70 {e5} 0.70 {e5 + 1n} 0.75 {e6} 0.75 {e6 + 1n} 0.80 {e7} 0.80
+ {e7 + 1n} 0.85 {e8} 0.85 {e8 + 1n} 0.90 {e9} 0.90 {e9 + 1n} 0.95 {e10} 0.95 {e10 + 1n} 1.00
+ {e11} 1.00 {e11 + 1n} 1.05 {e12} 1.05 {e12 + 1n} 1.10 {e13} 1.10)
* the run's length, for the control block
.csparam tstop = {e13}
.options num_threads=1
.control
if $temp >= 27
  alterparam warm = 1
  reset
end
set wr_singlescale
set wr_vecnames
save v(vc_src) v(vctrl_m) v(clk_out) v(xdut.xm.tap) v(xdut.rail) i(vim) v(vdd_m) v(xdut.xm.xcore.gate) v(xdut.xm.xcore.xota_d1) v(xdut.xm.itail)
tran 20p $&tstop 0 50p
wrdata tune.dat v(vc_src) v(vctrl_m) v(clk_out) v(xdut.xm.tap) v(xdut.rail) i(vim) v(vdd_m) v(xdut.xm.xcore.gate) v(xdut.xm.xcore.xota_d1) v(xdut.xm.itail)
.endc
.end

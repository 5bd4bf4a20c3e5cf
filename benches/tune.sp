* tune: the whole macro, vctrl stepped 0.5 to 1.1 V in 13 steps of 50 mV
* vdd from {vdd} through 1 ohm; vctrl from a source with 1 ns edges through the bench's loop
* filter (4 kohm, 10 pF: tau 40 ns, a 50 mV step settles to 0.1% in under 300 ns).
* Each step: 300 ns to settle, then a measuring window (post_tune.py reads each step's window
* from 300 ns after its start to its end, and the first step over its last 60%). The post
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
* Two classes. Cold or low supply (every corner but those at 1.8 V and above and 27 C and
* above): the ring runs at 5.7 MHz (ss_cold) to 9.7 MHz (fs, 1.98 V, 0 C, low passives) at 0.5 V,
* so the four low steps hold 5.0 us (start-up, then a 3 us window), 2.0, 1.2 and 0.8 us.
* Warm and 1.8 V or more (tt, ff_hot, fs_hot; 22 MHz or more at 0.5 V): 1.6, 0.8, 0.6 and 0.5 us.
* From 0.70 V the window holds at least 20 ring periods of the class's slowest locked corner
* (post_tune.py voids the run under 8, or under 5 periods of half the ring's frequency) and at
* least 120 ns: cold 0.55 us at 0.70 V, 0.5 us at 0.75 V, then 0.45 us; warm 0.45 us at 0.70 V,
* then 0.42 us. The last step, 1.10 V (f_hi_mhz), holds 0.6 us, a 300 ns window, at every corner.
* The settling is the figures' own (extracted, 20 ps cap, reltol 1e-4): after a 50 mV step the
* ring's period is within 0.1% of its final value by 265-330 ns at ff_hot, and its duty within
* 0.1 points by 30-315 ns at ff_hot and ss_cold; at ss_cold, where the regulator is slowest, a
* 150 ns window from 300 ns reads the frequency 0.07-0.13% under the 300-600 ns window.
* The corner's temperature is not a parameter: the control block reads it and sets warm.
.param warm = 0
.param short = {vdd >= 1.7 && warm ? 1 : 0}
.param e1 = {short ? 1.6u : 5.0u}
.param e2 = {e1 + (short ? 0.8u : 2.0u)}
.param e3 = {e2 + (short ? 0.6u : 1.2u)}
.param e4 = {e3 + (short ? 0.5u : 0.8u)}
.param e5 = {e4 + (short ? 0.45u : 0.55u)}
.param e6 = {e5 + (short ? 0.42u : 0.5u)}
.param e7 = {e6 + (short ? 0.42u : 0.45u)}
.param e8 = {e7 + (short ? 0.42u : 0.45u)}
.param e9 = {e8 + (short ? 0.42u : 0.45u)}
.param e10 = {e9 + (short ? 0.42u : 0.45u)}
.param e11 = {e10 + (short ? 0.42u : 0.45u)}
.param e12 = {e11 + (short ? 0.42u : 0.45u)}
.param e13 = {e12 + 0.6u}
VC vc_src 0 PWL(0 0.5 {e1} 0.5 {e1 + 1n} 0.55 {e2} 0.55 {e2 + 1n} 0.60 {e3} 0.60 {e3 + 1n} 0.65
+ {e4} 0.65 {e4 + 1n} 0.70 {e5} 0.70 {e5 + 1n} 0.75 {e6} 0.75 {e6 + 1n} 0.80 {e7} 0.80
+ {e7 + 1n} 0.85 {e8} 0.85 {e8 + 1n} 0.90 {e9} 0.90 {e9 + 1n} 0.95 {e10} 0.95 {e10 + 1n} 1.00
+ {e11} 1.00 {e11 + 1n} 1.05 {e12} 1.05 {e12 + 1n} 1.10 {e13} 1.10)
* STEP CONTROL
* Each step is read over a window that runs at a 50 ps cap. Before each window (the start-up,
* and the 300 ns a step settles) the cap is lifted (nostepsizelimit: ngspice's cap is then
* tstop/50) and the step is bounded by the truncation error of a pacing capacitor that nothing
* else sees: CPACE carries sin(2 pi t / 2 ns), so the step is about 270 ps where the ring is slow
* and the error control's own where it is fast. In the cold class the 0.55-0.65 V steps run
* uncapped throughout, windows included: there the ring runs at 14-50 MHz, and a 50 ps cap spent
* 80k of 288k timepoints. The 1.05 and 1.10 V steps keep the cap throughout: f_hi_mhz reads the
* last, and a lifted cap in the step before it left f_hi_mhz 2e-5 of itself lower at ss_cold.
* MARKS holds the times at which the cap is put back (even places) and lifted (odd places).
.param pace_t = 2n
BPACE pace 0 V = sin(6.283185307 * time / pace_t)
CPACE pace 0 100p
.param w1 = {0.4 * e1}
.param w2 = {short ? e1 + 300n : e2}
.param w3 = {short ? e2 + 300n : e3}
.param w4 = {short ? e3 + 300n : e4}
.csparam tstop = {e13}
.csparam m0 = {w1}
.csparam m1 = {e1}
.csparam m2 = {w2}
.csparam m3 = {e2}
.csparam m4 = {w3}
.csparam m5 = {e3}
.csparam m6 = {w4}
.csparam m7 = {e4}
.csparam m8 = {e4 + 300n}
.csparam m9 = {e5}
.csparam m10 = {e5 + 300n}
.csparam m11 = {e6}
.csparam m12 = {e6 + 300n}
.csparam m13 = {e7}
.csparam m14 = {e7 + 300n}
.csparam m15 = {e8}
.csparam m16 = {e8 + 300n}
.csparam m17 = {e9}
.csparam m18 = {e9 + 300n}
.csparam m19 = {e10}
.csparam m20 = {e10 + 300n}
* KLU: the same solution as the default solver, about a fifth less time a point here
.options num_threads=1 klu
.control
if $temp >= 27
  alterparam warm = 1
  reset
end
set wr_singlescale
set wr_vecnames
save v(vc_src) v(vctrl_m) v(clk_out) v(xdut.xm.tap) v(xdut.rail) i(vim) v(vdd_m) v(xdut.xm.xcore.gate) v(xdut.xm.xcore.xota_d1) v(xdut.xm.itail)
compose marks values $&m0 $&m1 $&m2 $&m3 $&m4 $&m5 $&m6 $&m7 $&m8 $&m9 $&m10 $&m11 $&m12 $&m13 $&m14 $&m15 $&m16 $&m17 $&m18 $&m19 $&m20
let n = length(marks)
set nostepsizelimit
let m = marks[0]
stop when time gt $&m
tran 50p $&tstop
let i = 1
while i < n
  delete all
  if i % 2 = 1
    unset nostepsizelimit
  else
    set nostepsizelimit
  end
  let m = marks[i]
  stop when time gt $&m
  resume
  let i = i + 1
end
delete all
unset nostepsizelimit
resume
wrdata tune.dat v(vc_src) v(vctrl_m) v(clk_out) v(xdut.xm.tap) v(xdut.rail) i(vim) v(vdd_m) v(xdut.xm.xcore.gate) v(xdut.xm.xcore.xota_d1) v(xdut.xm.itail)
.endc
.end

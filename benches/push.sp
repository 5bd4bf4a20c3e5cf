* push: supply pushing at mid-band (vctrl 0.8 V), 100 mV supply steps with 10 ns edges
* tt (1.8 V): up to 1.9 V, then back down to 1.8 V (both ways);
* slow corners (1.62 V): up to 1.72 V only; fast corners (1.98 V): down to 1.88 V only.
* Every step stays inside 1.62-1.98 V. The post script reads each step's edge from v(vdd_src)
* and prints the largest single-period change of the ring frequency from the edge onward.
.include $ROOT/benches/macro.inc
.param up = {vdd < 1.85 ? 0.1 : 0}
.param dn = {vdd > 1.75 ? 0.1 : 0}

* STEP TIMES
* The ring is within 0.1% of its steady frequency by 1 us, where the 0.5 us window before the
* first edge opens. A step's disturbance dies out (to 0.05%) within 0.3 us, so the second edge at
* tt waits 0.8 us for it and for the next window, and every run ends 0.6 us after its last edge,
* past the post script's least flat of 0.5 us. A one-way corner's idle edge follows 20 ns after.
.param edge1 = 1.5u
.param edge2 = {up > 0 && dn > 0 ? edge1 + 0.8u : edge1 + 20n}
.param tend = {(dn > 0 ? edge2 : edge1) + 0.6u}
.csparam tstop = {tend}
VSUP vdd_src 0 PWL(0 {vdd} {edge1} {vdd} {edge1+10n} {vdd+up} {edge2} {vdd+up} {edge2+10n} {vdd+up-dn} {tend} {vdd+up-dn})
RSUP vdd_src vdd_m 1
* en rises at 20 ns, as the macro starts in use: from the DC point the noise-free simulator
* would keep the ring at its (unstable) equilibrium
VEN en_n 0 PWL(0 {vdd} 20n {vdd} 21n 0)
RF vc_src vctrl_m 4k
CF vctrl_m 0 10p
VC vc_src 0 0.8

* STEP CONTROL
* The 50 ps cap holds from 0.1 us before the window ahead of the first edge (1.0 us) to the end.
* Before that the control block lifts it (nostepsizelimit: the cap is then tstop/50) and the step
* is bounded by the truncation error of a pacing capacitor that nothing else sees: CPACE carries
* sin(phase), and the phase runs at one turn per 1 ns up to t_free, then stands still. Without
* it the error control alone takes steps of up to 24 ns and the ring stalls.
.param t_free = {edge1 - 0.6u}
.param pace_t = 1n
VPACE pace_ph 0 PWL(0 0 {t_free} {6.283185307 * t_free / pace_t})
BPACE pace 0 V = sin(v(pace_ph))
CPACE pace 0 100p
.csparam tfree = {t_free}

.options num_threads=1 klu
.control
set wr_singlescale
set wr_vecnames
save v(vdd_src) v(xdut.xm.tap) v(xdut.rail)
* no tmax on the tran line: nostepsizelimit acts only on a cap taken from the step
set nostepsizelimit
stop when time gt $&tfree
tran 50p $&tstop
delete all
unset nostepsizelimit
resume
wrdata push.dat v(vdd_src) v(xdut.xm.tap) v(xdut.rail)
.endc
.end

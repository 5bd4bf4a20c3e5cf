* regpm: the rail regulator's loop gain with the ring running, at vctrl = {vctrl}.
* The macro is instantiated as ilixor_lb, whose OTA + input (fb) is brought out beside the rail;
* a chain of 16 series sources between rail and fb (a bench probe, 0 V at DC) injects 1 mV tones
* at 1, 2, 3, 4, 5, 6, 8, 10, 12, 15, 20, 25, 30, 40, 50 and 60 MHz, Schroeder phases (low crest
* factor), from t = 0. The loop settles first (longer at light load, see SETTLING); the post script
* takes the Fourier transform of rail and fb over the run's last 2 us and gives
* T(f) = -V(rail) / V(fb), so pm_deg and gm_db at the crossover. The window is 2 us so that each
* half holds whole periods of every tone: the rail's mean over a half then carries none of them,
* and a difference between the halves' means of more than 1 mV is a loop still settling, which
* voids the run. It also reads the ring's frequency over the window: a ring that does not run
* voids the run.
* Then .ac at the DC operating point (the ring stalled at mid-rail, so this is printed
* apart and judged by nothing) on the first source's AC 1: pm_ac_deg and t0_ac_db.
.param vctrl = 0.8

* SETTLING
* The loop settles sooner at heavy load, so the time before the window falls with vctrl. The
* ring at 0.5 V is slow enough for a 200 ps step cap; above it the cap stays at 50 ps, because a
* coarser one moves gm_db at the fastest ring.
.param settle = {vctrl < 0.65 ? 3u : vctrl < 0.95 ? 2u : 1.5u}
.csparam tstop = {settle + 2u}
.csparam tcap = {vctrl < 0.65 ? 200p : 50p}

.include $ROOT/benches/harness.inc
XDUT vdd_m 0 vctrl_m en_m clk_out rail_b fb_b ilixor_lb
VSUP vdd_src 0 {vdd}
RSUP vdd_src vdd_m 1
* en rises at 20 ns, as the macro starts in use: from the DC point the noise-free simulator
* would keep the ring at its (unstable) equilibrium
* DC 0 is the value that .op and .ac use (en high, the macro on); the transient starts from
* the PWL's value at t = 0 (en low)
VEN en_n 0 DC 0 PWL(0 {vdd} 20n {vdd} 21n 0)
RF vc_src vctrl_m 4k
CF vctrl_m 0 10p
VC vc_src 0 {vctrl}
* injection chain, fb_b = rail_b + sum of tones; phase_k = -180 k (k - 1) / 16 degrees
VI01 fb_b i01 DC 0 AC 1 SIN(0 1m 1meg 0 0 0)
VI02 i01 i02 SIN(0 1m 2meg 0 0 -22.5)
VI03 i02 i03 SIN(0 1m 3meg 0 0 -67.5)
VI04 i03 i04 SIN(0 1m 4meg 0 0 -135)
VI05 i04 i05 SIN(0 1m 5meg 0 0 -225)
VI06 i05 i06 SIN(0 1m 6meg 0 0 -337.5)
VI07 i06 i07 SIN(0 1m 8meg 0 0 -472.5)
VI08 i07 i08 SIN(0 1m 10meg 0 0 -630)
VI09 i08 i09 SIN(0 1m 12meg 0 0 -810)
VI10 i09 i10 SIN(0 1m 15meg 0 0 -1012.5)
VI11 i10 i11 SIN(0 1m 20meg 0 0 -1237.5)
VI12 i11 i12 SIN(0 1m 25meg 0 0 -1485)
VI13 i12 i13 SIN(0 1m 30meg 0 0 -1755)
VI14 i13 i14 SIN(0 1m 40meg 0 0 -2047.5)
VI15 i14 i15 SIN(0 1m 50meg 0 0 -2362.5)
VI16 i15 rail_b SIN(0 1m 60meg 0 0 -2700)

* STEP CONTROL
* The cap holds from 0.1 us before the window to the end. Before that the control block lifts it
* (nostepsizelimit: the cap is then tstop/50) and the step is bounded by the truncation error of
* a pacing capacitor that nothing else sees: CPACE carries sin(phase), and the phase runs at one
* turn per 1 ns up to t_free (5 ns at 0.5 V, where the ring is slow), then stands still. Without
* it the error control alone takes steps of up to 24 ns and the ring stalls. Against the capped
* settling, pm_deg moves by 0.03 deg at ff_hot, 1.1 V and by 0.003 deg at ss_cold, 0.5 V, and
* fs_hot at 0.5 V reads 62.020 deg. Newton iterations fall less than the points, because the
* paced steps are often rejected: 314,792 against 332,512 at ff_hot, 1.1 V (57,070 points against
* 70,026), and 51,143 against 70,456 at ss_cold, 0.5 V (14,852 points against 25,039).
.param t_free = {settle - 0.1u}
.param pace_t = {vctrl < 0.65 ? 5n : 1n}
VPACE pace_ph 0 PWL(0 0 {t_free} {6.283185307 * t_free / pace_t})
BPACE pace 0 V = sin(v(pace_ph))
CPACE pace 0 100p
.csparam tfree = {t_free}

.options num_threads=1 klu
.control
set wr_singlescale
set wr_vecnames
save v(rail_b) v(fb_b) v(xdut.tap)
* no tmax on the tran line: nostepsizelimit acts only on a cap taken from the step
set nostepsizelimit
stop when time gt $&tfree
tran $&tcap $&tstop
delete all
unset nostepsizelimit
resume
wrdata regpm.dat v(rail_b) v(fb_b) v(xdut.tap)
ac dec 40 100k 1g
let tmag = mag(-v(rail_b) / v(fb_b))
let tph = 180 / pi * cph(-v(rail_b) / v(fb_b))
wrdata regac.dat tmag tph
.endc
.end

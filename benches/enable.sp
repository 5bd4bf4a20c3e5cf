* enable: vdd settled; en low at start, high at 0.2 us, low for 50 ns, high again, low for 2 us,
* high again to the end. vctrl at {vctrl} (0.5 or 1.1 V).
* The post script prints t_start_ns after each en rise, to a full-swing, steady divided output
* that holds until en falls, and pd_ua, the macro's mean supply current (i(vim)) over the
* last 1 us of the 2 us power-down, and after each rise the rail's peak over its final value and
* its 5 mV settling time.
.param vctrl = 0.5

* HIGH INTERVAL
* Each en-high interval must hold the start, five divided periods and the rail's settling.
* At 0.5 V control the ring is slow wherever the supply is low or the die is cold (5.7 MHz at
* ss_cold, 9.9 MHz at fs, 1.98 V, 0 C), and the intervals hold 2.5 us. Warm at 1.8 V and above
* the ring is faster, but the rail can still be moving 1.2 us after the rise as the start-up
* boost decays, so they hold 2.0 us. At 1.1 V control the ring runs at 460 MHz or more and the
* rail sets the length. Warm, the boost's end moves it by about 4 mV until 1.05 us after the
* rise (ff_hot), and the intervals hold 1.4 us; cold, it settles within 0.8 us (ss_cold) and
* they hold 1.2 us.
* The corner's temperature is not a parameter: the control block reads it and sets warm.
.param warm = 0
.param quick = {vdd >= 1.7 && warm ? 1 : 0}
.param thigh = {vctrl < 0.8 ? (quick ? 2.0u : 2.5u) : (warm ? 1.4u : 1.2u)}
.param r1 = 0.2u
.param f1 = {r1 + thigh}
.param r2 = {f1 + 50n}
.param f2 = {r2 + thigh}
.param r3 = {f2 + 2u}
.param tstop = {r3 + thigh}

.include $ROOT/benches/macro.inc
VSUP vdd_src 0 {vdd}
RSUP vdd_src vdd_m 1
* en_n drives the kit inverter whose output is en: en_n high = en low. 1 ns edges.
VEN en_n 0 PWL(0 {vdd} {r1} {vdd} {r1 + 1n} 0 {f1} 0 {f1 + 1n} {vdd} {r2} {vdd} {r2 + 1n} 0
+ {f2} 0 {f2 + 1n} {vdd} {r3} {vdd} {r3 + 1n} 0 {tstop} 0)
RF vc_src vctrl_m 4k
CF vctrl_m 0 10p
VC vc_src 0 {vctrl}

* STEP
* The cap stays at 100 ps at both controls. At 1.1 V the error control alone leaves the divided
* periods uneven by more than the post script's 5% (ss_cold read a start 566 ns late). At 0.5 V a
* 500 ps cap put runt pulses on the divided output at ff, 1.98 V, 0 C that 100 ps does not.
* The macro is off and quiet before quiet_end and in the power-down from quiet_off after the
* second fall to 1 us before the third rise, where pd_ua's window opens. There the control block
* lifts the cap (nostepsizelimit) and CPACE, a pacing capacitor that nothing else sees, bounds the
* step: it carries sin(phase), and the phase runs at one turn per pace_t in those stretches and
* stands still elsewhere. The cap comes from tstep (tran 100p without tmax), because
* nostepsizelimit does not lift an explicit tmax.
* Against the 100 ps cap over the whole run (extracted; ff_hot and ss_cold at both controls, and
* ff, 1.98 V, 0 C at 0.5 V) the starts at 0.5 V read the same. At 1.1 V they move by up to 3.2 ns
* at ff_hot and 35 ns at ss_cold, where the divided periods sit near the 5% bound for tens of ns
* and the capped run itself moved the second start by 32 ns when the first interval was
* shortened. Timepoints fall by 9-15%.
.param quiet_end = {r1 - 20n}
.param quiet_off = 200n
.param pace_t = 10n
.param t_free = {f2 + quiet_off}
.param t_held = {r3 - 1u}
.param turn = {6.283185307 / pace_t}
VPACE pace_ph 0 PWL(0 0 {quiet_end} {turn * quiet_end} {t_free} {turn * quiet_end}
+ {t_held} {turn * (quiet_end + t_held - t_free)})
BPACE pace 0 V = sin(v(pace_ph))
CPACE pace 0 100p
.options num_threads=1 klu
.csparam tstop = {tstop}
.csparam tquiet = {quiet_end}
.csparam tfree = {t_free}
.csparam theld = {t_held}
.control
if $temp >= 27
  alterparam warm = 1
  reset
end
set wr_singlescale
set wr_vecnames
save v(en_m) v(clk_out) v(vdd_m) i(vim) v(xdut.rail) v(vctrl_m)
set nostepsizelimit
stop when time gt $&tquiet
tran 100p $&tstop
delete all
unset nostepsizelimit
stop when time gt $&tfree
resume
delete all
set nostepsizelimit
stop when time gt $&theld
resume
delete all
unset nostepsizelimit
resume
wrdata enable.dat v(en_m) v(clk_out) v(vdd_m) i(vim) v(xdut.rail) v(vctrl_m)
.endc
.end

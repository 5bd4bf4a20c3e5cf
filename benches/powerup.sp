* powerup: vdd ramps from 0 to {vdd} in {tramp} (100 ns or 10 us), en held high, vctrl at
* {vctrl} (0.5 or 1.1 V) through the bench's loop filter.
* t_start_ns: ramp end to a full-swing, steady divided output (0 if already there);
* t_ref_ns: ramp end to the reference current within 10% of its settled value (read as the
* voltage across the reference's resistor, node xref.rs to vss, which carries that current).
.param tramp = 1e-7
.param vctrl = 0.5
.include $ROOT/benches/macro.inc
VSUP vdd_src 0 PWL(0 0 10n 0 {10n + tramp} {vdd})
RSUP vdd_src vdd_m 1
VEN en_n 0 0
RF vc_src vctrl_m 4k
CF vctrl_m 0 10p
VC vc_src 0 {vctrl}

* RUN AFTER THE RAMP
* It must hold the start, five divided periods and the rail's settling. At 0.5 V control the
* ring is slow wherever the supply is low or the die is cold (5.7 MHz at ss_cold, 9.9 MHz at fs,
* 1.98 V, 0 C), and the run goes on 3 us; only at 1.8 V and above and 27 C and above is it cut
* to 1.5 us. At 1.1 V control the ring runs at 460 MHz or more and the rail sets the length.
* Warm, the end of the start-up boost moves it by about 4 mV until 1 us after the ramp (ff_hot),
* and the run goes on 1.4 us; cold, it settles within 0.8 us (ss_cold), and 1.2 us do.
* The corner's temperature is not a parameter: the control block reads it and sets warm.
.param warm = 0
.param quick = {vdd >= 1.7 && warm ? 1 : 0}
.param tail = {vctrl < 0.8 ? (quick ? 1.5u : 3u) : (warm ? 1.4u : 1.2u)}

* STEP
* The cap stays at 100 ps at both controls. At 1.1 V the error control alone leaves the divided
* periods uneven by more than the post script's 5% (ss_cold read a start 566 ns late). At 0.5 V a
* 500 ps cap put runt pulses on the divided output at ff, 1.98 V, 0 C that 100 ps does not.
* The 10 us ramp is quiet until vdd_src reaches vquiet. The reference's resistor first carries
* current at 0.66 V at ff_hot (0.84 V at ff, 1.98 V, 0 C and 0.87 V at ss_cold), and the rail and
* clk_out start above 1.2 V. Up to vquiet the control block lifts the cap (nostepsizelimit) and
* CPACE, a pacing capacitor that nothing else sees, bounds the step: it carries sin(phase), and the
* phase runs at one turn per pace_t there (steps of 1.3 ns on average) and stands still after.
* The 100 ps cap then returns for the rest of the run. It comes from tstep here (tran 100p without
* tmax), because nostepsizelimit does not lift an explicit tmax. The 100 ns ramp keeps its tran
* line as it was.
* Against the 100 ps cap over the whole 10 us ramp (extracted; ff_hot and ss_cold at both
* controls, and ff, 1.98 V, 0 C at 0.5 V) t_ref_ns, t_rail_ns and rail_settle_ns move by 0.4 ns or
* less and t_start_ns by 0.3 ns, except at ss_cold and 1.1 V: 129.7 against 143.2 ns, where the
* divided periods sit near the 5% bound for 30 ns either way. Timepoints fall by 18-25%. No 20 ps
* reference of the 10 us ramp was run, because it is too long.
.param vquiet = 0.5
.param pace_t = 10n
.param t_quiet = {tramp > 1u ? 10n + tramp * vquiet / vdd : 0}
.param t_run = {10n + tramp + tail}
VPACE pace_ph 0 PWL(0 0 {t_quiet > 0 ? t_quiet : t_run} {6.283185307 * t_quiet / pace_t})
BPACE pace 0 V = sin(v(pace_ph))
CPACE pace 0 100p
.options num_threads=1 klu
.csparam tstop = {t_run}
.csparam tquiet = {t_quiet}
.control
if $temp >= 27
  alterparam warm = 1
  reset
end
set wr_singlescale
set wr_vecnames
save v(vdd_src) v(clk_out) v(vdd_m) v(xdut.rail) v(xdut.xm.xref.rs) v(vctrl_m)
if $&tquiet > 0
  set nostepsizelimit
  stop when time gt $&tquiet
  tran 100p $&tstop
  delete all
  unset nostepsizelimit
  resume
else
  tran 50p $&tstop 0 100p
end
wrdata powerup.dat v(vdd_src) v(clk_out) v(vdd_m) v(xdut.rail) v(xdut.xm.xref.rs) v(vctrl_m)
.endc
.end

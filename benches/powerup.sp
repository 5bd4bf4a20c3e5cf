* powerup: vdd ramps from 0 to {vdd} in {tramp} (100 ns or 10 us), en held high, vctrl at
* {vctrl} (0.5 or 1.1 V) through the bench's loop filter. The run goes on 3 us after the ramp at
* 1.62 V (five divided periods of the slowest ring, ~6 MHz at 0.5 V, ss_cold, after its start)
* and 1.5 us at 1.8 V and above, where that ring runs at 17 MHz or more.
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
.options num_threads=1
* the run's length, for the control block (a .param can't be read there directly)
.csparam tstop = {10n + tramp + (vdd < 1.7 ? 3u : 1.5u)}
.control
set wr_singlescale
set wr_vecnames
save v(vdd_src) v(clk_out) v(vdd_m) v(xdut.rail) v(xdut.xm.xref.rs) v(vctrl_m)
tran 50p $&tstop 0 100p
wrdata powerup.dat v(vdd_src) v(clk_out) v(vdd_m) v(xdut.rail) v(xdut.xm.xref.rs) v(vctrl_m)
.endc
.end

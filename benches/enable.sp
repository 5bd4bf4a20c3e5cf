* enable: vdd settled; en low at start, high at 0.2 us, low for 50 ns, high again, low for 2 us,
* high again to the end. Each high interval lasts {thigh}: 2.5 us at 1.62 V, five divided periods
* of the slowest ring (~6 MHz at 0.5 V, ss_cold) after its start, and 1.2 us at 1.8 V and above,
* where that ring runs at 17 MHz or more. vctrl at {vctrl} (0.5 or 1.1 V).
* The post script prints t_start_ns after each en rise, to a full-swing, steady divided output
* that holds until en falls again, and pd_ua, the macro's mean supply current (i(vim)) over the
* last 1 us of the 2 us power-down, and after each rise the rail's peak over its final value and
* its 5 mV settling time.
.param vctrl = 0.5
.param thigh = {vdd < 1.7 ? 2.5u : 1.2u}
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
.options num_threads=1
.csparam tstop = {tstop}
.control
set wr_singlescale
set wr_vecnames
save v(en_m) v(clk_out) v(vdd_m) i(vim) v(xdut.rail)
tran 50p $&tstop 0 100p
wrdata enable.dat v(en_m) v(clk_out) v(vdd_m) i(vim) v(xdut.rail)
.endc
.end

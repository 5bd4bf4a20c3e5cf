* enable: vdd settled; en low at start, high at 0.2 us, low for 50 ns at 2.7 us, high until
* 5.25 us, low for 2 us, high at 7.25 us to the end (9.75 us). Each high lasts 2.5 us: five
* divided periods of the slowest ring (~5 MHz at 0.5 V, ss_cold) after its start. vctrl at {vctrl} (0.5 or 1.1 V).
* t_start_ns after each en rise: to a full-swing, steady divided output that holds until en
* falls again (D3, D4). The power-down current is the macro's mean supply current (i(vim)) over
* the last 1 us of the 2 us power-down (printed, not a locked row).
.param vctrl = 0.5
.include $ROOT/benches/macro.inc
VSUP vdd_src 0 {vdd}
RSUP vdd_src vdd_m 1
* en_n drives the kit inverter whose output is en: en_n high = en low. 1 ns edges.
VEN en_n 0 PWL(0 {vdd} 0.2u {vdd} 0.201u 0 2.7u 0 2.701u {vdd} 2.75u {vdd} 2.751u 0
+ 5.25u 0 5.251u {vdd} 7.25u {vdd} 7.251u 0 9.75u 0)
RF vc_src vctrl_m 4k
CF vctrl_m 0 10p
VC vc_src 0 {vctrl}
.options num_threads=1
.control
set wr_singlescale
set wr_vecnames
save v(en_m) v(clk_out) v(vdd_m) i(vim)
tran 50p 9.75u 0 100p
wrdata enable.dat v(en_m) v(clk_out) v(vdd_m) i(vim)
.endc
.end

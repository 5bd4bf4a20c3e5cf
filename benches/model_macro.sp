* model_macro: the whole macro at the model's comparison points, control and supply stepped
* benches/model.py writes this deck out with the fields between at signs filled in: the
* corner's models and cells, the stepped sources and the run's length. The macro and its
* harness are those of every macro bench (benches/macro.inc); en rises at 20 ns, so the first
* step holds the start-up.
.include @HEADER@
.include @NETLIST@
.include $ROOT/benches/macro.inc

* SUPPLY
VSUP vdd_src 0 PWL(@VDD_PWL@)
RSUP vdd_src vdd_m 1

* ENABLE
VEN en_n 0 PWL(0 @VDD0@ 20n @VDD0@ 21n 0)

* CONTROL
* the loop filter of the tune bench: 4 kOhm, 10 pF
VC vc_src 0 PWL(@VC_PWL@)
RF vc_src vctrl_m 4k
CF vctrl_m 0 10p

.options num_threads=1 klu
.control
set wr_singlescale
set wr_vecnames
save v(vc_src) v(vdd_src) v(vctrl_m) v(vdd_m) v(clk_out) v(xdut.xm.tap) v(xdut.rail) v(en_m)
tran 20p @TSTOP@ 0 50p
wrdata @OUT@ v(vc_src) v(vdd_src) v(vctrl_m) v(vdd_m) v(clk_out) v(xdut.xm.tap) v(xdut.rail) v(en_m)
.endc
.end

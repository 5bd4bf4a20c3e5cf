* model_core: the drawn core alone, control and supply stepped, for the model's parameters
* benches/model.py writes this deck out with the fields between at signs filled in: the
* corner's models and cells, the stepped sources and the run's length. The core is biased and
* loaded as in benches/core.sp: bench mirrors for the OTA tail and the rail bleeder
* (benches/core_bias.inc), tap into ilixor_buf.
.include @HEADER@
.include @NETLIST@
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY
VSUP vdd_src 0 PWL(@VDD_PWL@)
RSUP vdd_src vdd 1

* CONTROL
* 1 ns edges through 1 kOhm and 5 pF: the step reaches the OTA in ~25 ns
VC vc_src 0 PWL(@VC_PWL@)
RF vc_src vctrl 1k
CF vctrl 0 5p

* ENABLE
VEN en_n 0 PWL(0 @VDD0@ 20n @VDD0@ 21n 0)
XEN1 en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
XEN2 en 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1

* BIAS
.include $ROOT/benches/core_bias.inc

* CORE AND ITS LOAD
XCORE vdd 0 vctrl en enb itail ibias rail tap rail ilixor_core
XBUF vdd 0 en enb tap bufo ilixor_buf
CROUTE tap 0 5f
CBUFO bufo 0 3f

.options num_threads=1 klu
.control
set wr_singlescale
set wr_vecnames
save v(vc_src) v(vdd_src) v(vctrl) v(tap) v(rail)
tran 20p @TSTOP@ 0 50p
wrdata @OUT@ v(vc_src) v(vdd_src) v(vctrl) v(tap) v(rail)
.endc
.end

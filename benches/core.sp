* core: the drawn core alone at 1.1 V control, its tap loaded by the buffer and the route to it
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/ilixor_buf.spice
VSUP vdd_src 0 {vdd}
RSUP vdd_src vdd 1

* CONTROL
VC vc_src 0 1.1
RF vc_src vctrl 4k
CF vctrl 0 10p

* ENABLE
* en rises at 20 ns through two kit inverters, so the ring starts from a running state
VEN en_n 0 PWL(0 {vdd} 20n {vdd} 21n 0)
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
save v(tap) v(rail)
tran 20p 1.2u 0 50p
wrdata fixed.dat v(tap) v(rail)
.endc
.end

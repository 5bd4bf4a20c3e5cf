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

* BIAS MIRRORS
* the bias tree's 6 uA OTA tail and 20 uA rail bleeder, each from a diode into a copy
IT vdd td 6u
XTD td td 0 0 sky130_fd_pr__nfet_01v8 L=1.5 W=12 nf=1
XTC itail td 0 0 sky130_fd_pr__nfet_01v8 L=1.5 W=12 nf=1
IB vdd bd 20u
XBD bd bd 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1
XBC rail bd 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1

* CORE AND ITS LOAD
XCORE vdd 0 vctrl en enb itail rail tap rail ilixor_core
XBUF vdd 0 en enb tap bufo ilixor_buf
CROUTE tap 0 5f
CBUFO bufo 0 3f

.options num_threads=1
.control
set wr_singlescale
set wr_vecnames
save v(tap) v(rail)
tran 20p 1.2u 0 50p
wrdata fixed.dat v(tap) v(rail)
.endc
.end

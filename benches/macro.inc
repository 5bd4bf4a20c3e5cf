* macro.inc: the macro as every bench sees it (included by each deck).
* The whole macro, its clk_out loaded by one sky130_fd_sc_hd__clkbuf_4 and 20 fF of wire,
* en fed through a kit inverter (the deck drives en_n, the inverter's input).
* The deck provides: vdd_m (the macro's supply, after the bench's 1 ohm), vctrl_m, en_n.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/ilixor.spice
XDUT vdd_m 0 vctrl_m en_m clk_out ilixor
XEN en_n 0 0 vdd_m vdd_m en_m sky130_fd_sc_hd__inv_1
XLOAD clk_out 0 0 vdd_m vdd_m clk_buf sky130_fd_sc_hd__clkbuf_4
CWIRE clk_out 0 20f

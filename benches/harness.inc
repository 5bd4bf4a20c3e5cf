* harness.inc: what every bench puts around the macro (included by macro.inc and regpm.sp).
* The kit's standard cells for the bench's own logic; the macro's levels above its leaf cells;
* en fed through a kit inverter (the deck drives en_n, the inverter's input); clk_out loaded by
* one sky130_fd_sc_hd__clkbuf_4 and 20 fF of wire.
* The deck provides: vdd_m (the macro's supply, after the bench's 1 ohm), vctrl_m, en_n, and the
* macro itself (XDUT, driving en_m and clk_out).
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/ilixor.spice
XEN en_n 0 0 vdd_m vdd_m en_m sky130_fd_sc_hd__inv_1
XLOAD clk_out 0 0 vdd_m vdd_m clk_buf sky130_fd_sc_hd__clkbuf_4
CWIRE clk_out 0 20f

* macro.inc: the macro as every bench sees it (included by each deck but regpm's).
* The whole macro with its harness (benches/harness.inc). The deck provides vdd_m (the macro's
* supply, after the bench's 1 ohm), vctrl_m and en_n.
.include $ROOT/benches/harness.inc
XDUT vdd_m 0 vctrl_m en_m clk_out ilixor

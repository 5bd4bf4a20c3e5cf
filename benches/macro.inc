* macro.inc: the macro as every bench sees it (included by each deck but regpm's).
* The whole macro with its harness (benches/harness.inc). The deck provides vdd_m (the supply
* after the bench's 1 ohm), vctrl_m and en_n. The macro's vdd pin is fed through a 0 V ammeter,
* VIM, so that i(vim) is the macro's own supply current, without the harness's kit cells.
.include $ROOT/benches/harness.inc
VIM vdd_m vdd_x 0
XDUT vdd_x 0 vctrl_m en_m clk_out ilixor

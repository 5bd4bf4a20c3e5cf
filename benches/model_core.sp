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

* STEP
* Each step is read over its last 100 ns at a 50 ps cap. Before that, while the step settles, the
* cap is lifted (nostepsizelimit) and the step is bounded by the truncation error of CPACE, which
* carries sin(2 pi t / 2 ns) and which nothing else sees. MARKS lists the times at which the
* cap is lifted and put back, in turn.
BPACE pace 0 V = sin(6.283185307 * time / 2n)
CPACE pace 0 100p

.options num_threads=1 klu
.control
set wr_singlescale
set wr_vecnames
save v(vc_src) v(vdd_src) v(vctrl) v(tap) v(rail)
let n = @NMARKS@
if n > 0
  compose marks values @MARKS@
  let m = marks[0]
  stop when time gt $&m
end
tran 50p @TSTOP@
let i = 1
while i < n
  delete all
  if i % 2 = 1
    set nostepsizelimit
  else
    unset nostepsizelimit
  end
  let m = marks[i]
  stop when time gt $&m
  resume
  let i = i + 1
end
if n > 0
  delete all
  unset nostepsizelimit
  resume
end
wrdata @OUT@ v(vc_src) v(vdd_src) v(vctrl) v(tap) v(rail)
.endc
.end

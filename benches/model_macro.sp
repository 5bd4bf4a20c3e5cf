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
save v(vc_src) v(vdd_src) v(vctrl_m) v(vdd_m) v(clk_out) v(xdut.xm.tap) v(xdut.rail) v(en_m)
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
wrdata @OUT@ v(vc_src) v(vdd_src) v(vctrl_m) v(vdd_m) v(clk_out) v(xdut.xm.tap) v(xdut.rail) v(en_m)
.endc
.end

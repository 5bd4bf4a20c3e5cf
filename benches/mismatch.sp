* mismatch: mid-band ring frequency at a fixed vctrl of 0.8 V; one seeded mismatch sample a run.
* benches/post_fixed.py prints f_mid_mhz.
.param vctrl = 0.8
.include $ROOT/benches/fixed.inc
.end

* mismatch: mid-band ring frequency at a fixed vctrl of 0.8 V; one seeded mismatch sample a run.
.param vctrl = 0.8
.include $ROOT/benches/fixed.inc
.control
echo "f_mid_mhz = $&f_ring"
.endc
.end

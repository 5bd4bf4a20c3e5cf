* fhi: ring frequency at the top of the control range (1.1 V), for the hot slow corners.
.param vctrl = 1.1
.include $ROOT/benches/fixed.inc
.control
echo "f_hi_mhz = $&f_ring"
.endc
.end

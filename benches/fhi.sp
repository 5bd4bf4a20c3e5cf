* fhi: ring frequency at the top of the control range (1.1 V), for the hot slow corners.
* benches/post_fixed.py prints f_hi_mhz.
.param vctrl = 1.1
.include $ROOT/benches/fixed.inc
.end

* push: supply pushing at mid-band (vctrl 0.8 V), 100 mV supply steps with 10 ns edges
* tt (1.8 V): up to 1.9 V at 2.0 us, back down to 1.8 V at 3.0 us (both ways);
* slow corners (1.62 V): up to 1.72 V only; fast corners (1.98 V): down to 1.88 V only.
* Every step stays inside 1.62-1.98 V. The post script reads each step's edge from v(vdd_src)
* and prints the largest single-period change of the ring frequency from the edge onward.
.include $ROOT/benches/macro.inc
.param up = {vdd < 1.85 ? 0.1 : 0}
.param dn = {vdd > 1.75 ? 0.1 : 0}
VSUP vdd_src 0 PWL(0 {vdd} 2.0u {vdd} 2.01u {vdd+up} 3.0u {vdd+up} 3.01u {vdd+up-dn} 4.0u {vdd+up-dn})
RSUP vdd_src vdd_m 1
* en rises at 20 ns, as the macro starts in use: from the DC point the noise-free simulator
* would keep the ring at its (unstable) equilibrium
VEN en_n 0 PWL(0 {vdd} 20n {vdd} 21n 0)
RF vc_src vctrl_m 4k
CF vctrl_m 0 10p
VC vc_src 0 0.8
.options num_threads=1
.control
set wr_singlescale
set wr_vecnames
save v(vdd_src) v(xdut.xm.tap) v(xdut.rail)
tran 10p 4.0u 0 20p
wrdata push.dat v(vdd_src) v(xdut.xm.tap) v(xdut.rail)
.endc
.end

* psrr: supply rejection onto the rail with the ring running, at vctrl = {vctrl}
* Twelve vdd tones of {vtone} each, at odd MHz from 1 to 99 (sums and differences of two tones
* fall on even MHz, off the tones), Schroeder phases, from t = 0 on the source before the bench's
* 1 ohm. en rises at 20 ns. The post script reads v(vdd_m) and the rail by Fourier over the last
* 1 us of the run, after the rail has settled.
.param vctrl = 0.8
.param vtone = 2m
.include $ROOT/benches/macro.inc

* SUPPLY WITH TONES
* phase_k = -180 k (k - 1) / 12 degrees
VSUP vdd_src t01 {vdd}
VT01 t01 t02 SIN(0 {vtone} 1meg 0 0 0)
VT02 t02 t03 SIN(0 {vtone} 3meg 0 0 -30)
VT03 t03 t04 SIN(0 {vtone} 5meg 0 0 -90)
VT04 t04 t05 SIN(0 {vtone} 7meg 0 0 -180)
VT05 t05 t06 SIN(0 {vtone} 11meg 0 0 -300)
VT06 t06 t07 SIN(0 {vtone} 15meg 0 0 -450)
VT07 t07 t08 SIN(0 {vtone} 21meg 0 0 -630)
VT08 t08 t09 SIN(0 {vtone} 31meg 0 0 -840)
VT09 t09 t10 SIN(0 {vtone} 41meg 0 0 -1080)
VT10 t10 t11 SIN(0 {vtone} 51meg 0 0 -1350)
VT11 t11 t12 SIN(0 {vtone} 71meg 0 0 -1650)
VT12 t12 0 SIN(0 {vtone} 99meg 0 0 -1980)
RSUP vdd_src vdd_m 1

* en rises at 20 ns, as the macro starts in use: from the DC point the noise-free simulator
* would keep the ring at its (unstable) equilibrium
VEN en_n 0 PWL(0 {vdd} 20n {vdd} 21n 0)
RF vc_src vctrl_m 4k
CF vctrl_m 0 10p
VC vc_src 0 {vctrl}

.options num_threads=1
.csparam tstop = 2u
.control
set wr_singlescale
set wr_vecnames
save v(vdd_m) v(xdut.rail) v(xdut.xm.tap)
tran 20p $&tstop 0 50p
wrdata psrr.dat v(vdd_m) v(xdut.rail) v(xdut.xm.tap)
.endc
.end

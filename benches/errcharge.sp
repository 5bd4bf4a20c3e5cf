* errcharge: the charge that each passive path puts on the rail after a supply edge
* The whole macro on the schematic core (run with --schematic: the pass device's parameters and
* the inner nets are read by their schematic names) at vctrl = 0.8 V. en rises at 20 ns; at
* {tedge} vdd moves by 100 mV in 10 ns (up, or down from the fast corners' 1.98 V, as in push).
* 0.6 us after the edge the control steps by +20 mV, so that the post script can read the ring's
* own conductance on the rail from the two settled levels.
.param tedge = 2.0u
.include $ROOT/benches/macro.inc
.param up = {vdd < 1.85 ? 0.1 : -0.1}
VSUP vdd_src 0 PWL(0 {vdd} {tedge} {vdd} {tedge + 10n} {vdd + up})
RSUP vdd_src vdd_m 1
VEN en_n 0 PWL(0 {vdd} 20n {vdd} 21n 0)
RF vc_src vctrl_m 4k
CF vctrl_m 0 10p
VC vc_src 0 PWL(0 0.8 {tedge + 0.6u} 0.8 {tedge + 0.601u} 0.82)

.options num_threads=1
.csparam tstop = {tedge + 1.4u}
.control
set wr_singlescale
set wr_vecnames

* PROBES
* the pass device, the cascode and its gate, the buffer's source, the MOS part of Cdec and the
* rail bleeder's output device
save v(vdd_src) v(vdd_m) v(xdut.rail) v(xdut.xm.tap) v(xdut.xm.xcore.gate) v(xdut.xm.xcore.x)
save v(xdut.xm.xcore.vcas) v(xdut.xm.xcore.s)
save @m.xdut.xm.xcore.xmp.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xm.xcore.xmp.msky130_fd_pr__pfet_01v8[gm]
save @m.xdut.xm.xcore.xmp.msky130_fd_pr__pfet_01v8[gds]
save @m.xdut.xm.xcore.xmc.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xm.xcore.xmc.msky130_fd_pr__pfet_01v8[capbd]
save @m.xdut.xm.xcore.xmc.msky130_fd_pr__pfet_01v8[cgdo]
save @m.xdut.xm.xcore.xcdm.msky130_fd_pr__nfet_01v8[cgg]
save @m.xdut.xm.xtree.xmnbc.msky130_fd_pr__nfet_01v8[id]
tran 20p $&tstop 0 50p

let pass_id = @m.xdut.xm.xcore.xmp.msky130_fd_pr__pfet_01v8[id]
let pass_gm = @m.xdut.xm.xcore.xmp.msky130_fd_pr__pfet_01v8[gm]
let pass_gds = @m.xdut.xm.xcore.xmp.msky130_fd_pr__pfet_01v8[gds]
let cas_id = @m.xdut.xm.xcore.xmc.msky130_fd_pr__pfet_01v8[id]
let cas_cbd = @m.xdut.xm.xcore.xmc.msky130_fd_pr__pfet_01v8[capbd]
let cas_cgdo = @m.xdut.xm.xcore.xmc.msky130_fd_pr__pfet_01v8[cgdo]
let mos_cgg = @m.xdut.xm.xcore.xcdm.msky130_fd_pr__nfet_01v8[cgg]
let bleed_id = @m.xdut.xm.xtree.xmnbc.msky130_fd_pr__nfet_01v8[id]
wrdata errcharge.dat v(vdd_src) v(vdd_m) v(xdut.rail) v(xdut.xm.tap) v(xdut.xm.xcore.gate)
+ v(xdut.xm.xcore.x) v(xdut.xm.xcore.vcas) v(xdut.xm.xcore.s) pass_id pass_gm pass_gds cas_id
+ cas_cbd cas_cgdo mos_cgg bleed_id

* CAPACITORS
* the kit's MIM is one capacitor inside its subcircuit, at the corner's cap density
let cc = @c.xdut.xm.xcore.xcc1.c1[c] + @c.xdut.xm.xcore.xcc2.c1[c] + @c.xdut.xm.xcore.xcc3.c1[c]
+ + @c.xdut.xm.xcore.xcc4.c1[c] + @c.xdut.xm.xcore.xcc5.c1[c] + @c.xdut.xm.xcore.xcc6.c1[c]
let cdec = @c.xdut.xm.xcore.xcd1.c1[c] + @c.xdut.xm.xcore.xcd2.c1[c] + @c.xdut.xm.xcore.xcd3.c1[c]
+ + @c.xdut.xm.xcore.xcd4.c1[c]
echo "cc $&cc" > errcharge_caps.txt
echo "cdec $&cdec" >> errcharge_caps.txt
.endc
.end

* railnoise: the regulator's noise on the rail at vctrl = 0.8 V, the ring replaced by a static load
* The drawn core alone, its bias currents from ideal sources through the kit mirrors of
* benches/core_bias.inc, its tap loaded by the buffer as in the macro. A transient with the ring
* running gives the ring's mean current and frequency at 0.8 V and, after a control step, at 0.9 V
* (KVCO). The ring's nodes are then held at the rail by controlled sources, a noiseless resistor
* takes the ring's mean current from the rail, and .noise reads the rail at the new DC point.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/ilixor_buf.spice
VSUP vdd 0 {vdd}
* the core's own supply current
VIC vdd vdd_c 0

* CONTROL
* AC 1 only names .noise's input; the output noise is what is read. RF stands for the loop
* filter, whose noise is not the regulator's: it is noiseless.
VC vc_src 0 DC 0.8 AC 1 PWL(0 0.8 0.7u 0.8 0.701u 0.9)
RF vc_src vctrl 4k noisy=0
CF vctrl 0 10p

* ENABLE
VEN en_n 0 DC 0 PWL(0 {vdd} 20n {vdd} 21n 0)
XEN1 en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
XEN2 en 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1

* BIAS
.include $ROOT/benches/core_bias.inc

* CORE AND ITS LOAD
XCORE vdd_c 0 vctrl en enb itail ibias rail tap rail ilixor_core
XBUF vdd 0 en enb tap bufo ilixor_buf
CROUTE tap 0 5f
CBUFO bufo 0 3f

* STATIC LOAD IN PLACE OF THE RING
* open in the transient; the control section closes the holds and sets RLOAD. Each ring node
* is named twice, as the schematic (xcore.xring.n1) and the extraction (xcore.xring_n1) name
* it, because only one exists in a run; the other hold drives a node of its own.
RLOAD rail 0 1e12 noisy=0
EHOLD rail_copy 0 rail 0 1
RH0 rail_copy tap 1e12 noisy=0
RH1 rail_copy xcore.xring.n1 1e12 noisy=0
RH2 rail_copy xcore.xring.n2 1e12 noisy=0
RH3 rail_copy xcore.xring.n3 1e12 noisy=0
RH4 rail_copy xcore.xring.n4 1e12 noisy=0
RX1 rail_copy xcore.xring_n1 1e12 noisy=0
RX2 rail_copy xcore.xring_n2 1e12 noisy=0
RX3 rail_copy xcore.xring_n3 1e12 noisy=0
RX4 rail_copy xcore.xring_n4 1e12 noisy=0

* KLU breaks .noise
.options sparse num_threads=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RING RUNNING
save v(tap) v(rail) i(vic) @m.xtc.msky130_fd_pr__nfet_01v8[id] @m.xbc.msky130_fd_pr__nfet_01v8[id]
tran 20p 1.3u 0 50p
let tail_id = @m.xtc.msky130_fd_pr__nfet_01v8[id]
let bleed_id = @m.xbc.msky130_fd_pr__nfet_01v8[id]
let core_i = i(vic)
wrdata railnoise_tran.dat v(tap) v(rail) core_i tail_id bleed_id

* RING HELD, STATIC LOAD
* The ring's mean current over 0.5-0.7 us is the core's supply less the OTA's tail, the bleeder
* and the core's own bias branches; those branches are read first, at an operating point with
* the ring held and no load.
meas tran rail_run avg v(rail) from=0.5u to=0.7u
meas tran core_run avg core_i from=0.5u to=0.7u
meas tran tail_run avg tail_id from=0.5u to=0.7u
meas tran bleed_run avg bleed_id from=0.5u to=0.7u
* the op below opens a plot of its own, so the figures go on in variables
set rail_run = "$&rail_run"
set core_run = "$&core_run"
set tail_run = "$&tail_run"
set bleed_run = "$&bleed_run"
alter rh0 = 1
alter rh1 = 1
alter rh2 = 1
alter rh3 = 1
alter rh4 = 1
alter rx1 = 1
alter rx2 = 1
alter rx3 = 1
alter rx4 = 1
op
let branches = i(vic) - @m.xtc.msky130_fd_pr__nfet_01v8[id] - @m.xbc.msky130_fd_pr__nfet_01v8[id]
set branches = "$&branches"
let ring_run = $core_run - $tail_run - $bleed_run - $branches
let rload_new = $rail_run / ring_run
set ring_run = "$&ring_run"
set rload = "$&rload_new"
alter rload = $rload
op
let ring_held = i(vic) - @m.xtc.msky130_fd_pr__nfet_01v8[id] - @m.xbc.msky130_fd_pr__nfet_01v8[id] - v(rail) / $rload - $branches
let rail_held = v(rail)
echo "rail_run $rail_run" > railnoise_op.txt
echo "ring_run $ring_run" >> railnoise_op.txt
echo "rload $rload" >> railnoise_op.txt
echo "rail_held $&rail_held" >> railnoise_op.txt
echo "ring_held $&ring_held" >> railnoise_op.txt

* NOISE
* the transient's save list would leave the noise plot empty
delete all
set filetype=ascii
set sqrnoise
noise v(rail) VC dec 20 10k 100meg 1
setplot previous
write railnoise_noise.raw
.endc
.end

* porting: the published XOR ring at its own sizes on nfet_01v8 and pfet_01v8, and the ilixor ring, rail 0.5-1.8 V
.include $ROOT/build/ilixor_xor.spice
.include $ROOT/spice/ilixor_ring.spice

* PUBLISHED CELL
* L 0.18 throughout. N1 is published at W 0.25, under the kit minimum, so it is drawn at 0.42.
* Connections and n-wells as in ilixor_xor: P1 source a gate b, P2 source b gate a, wells on b.
.subckt porting_xor a b vss y
XP1 y b a b sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XP2 y a b b sky130_fd_pr__pfet_01v8 L=0.18 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
XN1 y a vss vss sky130_fd_pr__nfet_01v8 L=0.18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
.ends porting_xor

* PUBLISHED RING
Vpub pub 0 0
XS1 p5 pub 0 p1 porting_xor
XS2 p1 pub 0 p2 porting_xor
XS3 p2 pub 0 p3 porting_xor
XS4 p3 pub 0 p4 porting_xor
XS5 p4 pub 0 p5 porting_xor
* the published 10 fF a stage: the model's (W + 0.15) x (L + 0.15) um at 2 fF/um2 is 10.0 fF at tt
XC1 p1 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 MF=1 m=1
XC2 p2 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 MF=1 m=1
XC3 p3 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 MF=1 m=1
XC4 p4 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 MF=1 m=1
XC5 p5 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 MF=1 m=1

* ILIXOR RING
* as in the ring bench: the ring alone, its tap loaded by a copy of the buffer's input
Vilx ilx 0 0
XR ilx 0 tap ilixor_ring
XDT tap ilx 0 ilixor_ring_dummy

* Both rings start from one stage held low. Each runs alone, with the other's rail at 0 V.
.ic v(p1)=0 v(xr.n1)=0
.options num_threads=1

.control
set wr_singlescale
set wr_vecnames
save v(p5) i(Vpub) v(tap) i(Vilx)

* RUN LENGTHS
* About 60 periods a point at tt, from a first sweep with long runs. The post script reads the
* second half and needs 8 whole periods there. The maximum step is 1/5000 of the run.
compose pubstop values 400u 80u 16u 4u 1.2u 600n 400n 240n 180n 150n 120n 100n 100n 80n
compose ilxstop values 2u 600n 300n 200n 120n 100n 80n 60n 50n 50n 40n 40n 40n 40n

* PUBLISHED RING SWEEP
let k = 0
foreach rail 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8
  let stop = pubstop[k]
  let step = stop / 5000
  alter Vpub dc=$rail
  tran $&step $&stop 0 $&step
  wrdata published_{$rail}.dat v(p5) i(Vpub)
  let k = k + 1
end
alter Vpub dc=0

* ILIXOR RING SWEEP
let k = 0
foreach rail 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8
  let stop = ilxstop[k]
  let step = stop / 5000
  alter Vilx dc=$rail
  tran $&step $&stop 0 $&step
  wrdata ilixor_{$rail}.dat v(tap) i(Vilx)
  let k = k + 1
end
.endc
.end

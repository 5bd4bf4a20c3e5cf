.subckt ilixor_ring rail vss tap

* STAGES
* separate instances, never m=5, so that each stage draws its own mismatch
X1 tap rail vss n1 ilixor_xor
X2 n1  rail vss n2 ilixor_xor
X3 n2  rail vss n3 ilixor_xor
X4 n3  rail vss n4 ilixor_xor
X5 n4  rail vss tap ilixor_xor

* BUFFER-INPUT DUMMIES
* stage 5 drives the buffer itself; stages 1-4 carry a copy of its input network, so the five
* loads match to within the dummy's gate bias (vss here, the buffer's self-bias point there)
XD1 n1 rail vss ilixor_ring_dummy
XD2 n2 rail vss ilixor_ring_dummy
XD3 n3 rail vss ilixor_ring_dummy
XD4 n4 rail vss ilixor_ring_dummy
.ends ilixor_ring

* ilixor_ring_dummy: the ring-side load of ilixor_buf's input, with no current of its own
.subckt ilixor_ring_dummy in rail vss
* C1's copy, bottom plate on the driven side as in the buffer
XC1 g in sky130_fd_pr__cap_mim_m3_1 W=1.8 L=1.8 MF=1 m=1
* the buffer's first inverter has two 0.84/0.35 devices in series of each type
XMN vss g vss vss sky130_fd_pr__nfet_01v8_lvt L=0.70 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
XMP rail g rail rail sky130_fd_pr__pfet_01v8_lvt L=0.70 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
* ~50 kOhm to a DC level: with C1 a 0.4 MHz corner, far below the slowest ring
XR g vss vss sky130_fd_pr__res_high_po W=0.35 L=53.3 mult=1 m=1
.ends ilixor_ring_dummy

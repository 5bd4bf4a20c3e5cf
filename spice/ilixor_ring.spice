* ilixor_ring: five-stage XOR ring on the regulated rail.
* Five separate ilixor_xor instances (never m=5: copies made with m share one mismatch draw).
* Every stage drives the next stage plus two identical loads: a cap_mim_m3_1 of 1.7 x 1.7 um
* (about 7 fF) and the buffer's input network or its dummy (~5 fF); with the stage's own ~42 fF
* that makes the ~54 fF a stage that the current and phase-noise budgets were set for
* (architecture, D11). 1.7 um, not 2.0: with 2.0 and the dummies the ring alone fell to 429 MHz
* at 1.1 V, ss_cold, under the plan's 440 MHz (docs/failures.md). Stage 5 is the tap to the buffer; the
* buffer's input network (ilixor_buf: C1, 1.8 x 1.8 um MIM, in series with the gates of its first
* inverter, 2 x 0.84/0.35 lvt of each type, and a ~0.6 MOhm high_po path to a DC level) is copied as
* a dummy on stages 1-4 (ilixor_ring_dummy), so that the five loads are nearly equal. The dummy's
* gate node rests at vss rather than at the buffer's self-bias point, so its gate capacitance
* differs a little from the buffer's (the pfet is on, the nfet off); both are in series with C1,
* which sets most of the ~5 fF.
* Ports: rail (regulated, = vctrl), vss, tap (stage 5 output, to ilixor_buf).
.subckt ilixor_ring rail vss tap
X1 tap rail vss n1 ilixor_xor
X2 n1  rail vss n2 ilixor_xor
X3 n2  rail vss n3 ilixor_xor
X4 n3  rail vss n4 ilixor_xor
X5 n4  rail vss tap ilixor_xor
* load caps: top plate (c0) on the stage output, bottom plate (m3) on vss
XC1 n1  vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
XC2 n2  vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
XC3 n3  vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
XC4 n4  vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
XC5 tap vss sky130_fd_pr__cap_mim_m3_1 W=1.7 L=1.7 MF=1 m=1
* dummies of the buffer's input network on stages 1-4 (stage 5, tap, drives the buffer itself)
XD1 n1 rail vss ilixor_ring_dummy
XD2 n2 rail vss ilixor_ring_dummy
XD3 n3 rail vss ilixor_ring_dummy
XD4 n4 rail vss ilixor_ring_dummy
.ends ilixor_ring

* ilixor_ring_dummy: the ring-side load of ilixor_buf's input, with no current of its own.
.subckt ilixor_ring_dummy in rail vss
* C1's copy, bottom plate (c1) on the driven side as in the buffer
XC1 g in sky130_fd_pr__cap_mim_m3_1 W=1.8 L=1.8 MF=1 m=1
* gate area of the buffer's first inverter: two 0.84/0.35 devices in series of each type = 0.84/0.70
XMN g vss vss vss sky130_fd_pr__nfet_01v8_lvt L=0.70 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
XMP rail g rail rail sky130_fd_pr__pfet_01v8_lvt L=0.70 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
* DC path for g: one 53.3 um high_po segment (~50 kOhm): the high-pass corner (~0.4 MHz with C1)
* is far below the slowest ring (~7 MHz), as the buffer's is
XR g vss vss sky130_fd_pr__res_high_po W=0.35 L=53.3 mult=1 m=1
.ends ilixor_ring_dummy

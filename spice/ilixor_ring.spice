* ilixor_ring: five-stage XOR ring on the regulated rail.
* Five separate ilixor_xor instances (never m=5: copies made with m share one mismatch draw).
* Every stage drives the next stage plus one identical load: a cap_mim_m3_1 of 2.0 x 2.0 um
* (about 9.5 fF), which with the stage's own ~45 fF makes the ~55 fF a stage that the current and
* phase-noise budgets were set for (architecture, D11). Stage 5 is the tap to the buffer; the
* buffer's input network is copied as a dummy on stages 1-4 (ilixor_ring_dummy) so that the
* five loads are equal.
* Ports: rail (regulated, = vctrl), vss, tap (stage 5 output, to ilixor_buf).
.subckt ilixor_ring rail vss tap
X1 tap rail vss n1 ilixor_xor
X2 n1  rail vss n2 ilixor_xor
X3 n2  rail vss n3 ilixor_xor
X4 n3  rail vss n4 ilixor_xor
X5 n4  rail vss tap ilixor_xor
* load caps: top plate (c0) on the stage output, bottom plate (m3) on vss
XC1 n1  vss sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0 MF=1 m=1
XC2 n2  vss sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0 MF=1 m=1
XC3 n3  vss sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0 MF=1 m=1
XC4 n4  vss sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0 MF=1 m=1
XC5 tap vss sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0 MF=1 m=1
.ends ilixor_ring

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 0 0 0 {name=MP1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W 0.42, the kit minimum: P1 is off in this use (a <= b) and kept for the published topology,
but it loads a and leaks a into y at fs_hot.} -180 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} -220 0 0 0 {name=l2 lab=b}
C {lab_pin.sym} -180 30 0 1 {name=l3 lab=y}
C {lab_pin.sym} -180 0 0 1 {name=l4 lab=b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=MP2 L=0.35 W=5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W 5, half N1: the lvt PMOS carries ~10x the NMOS current per um at 0.5 V, and a wider P2
leaks enough at fs_hot (|Vth| ~0.05 V) with a = b to hold y off ground. Both n-wells sit on
b, not on vdd.} 230 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -130 0 1 {name=l5 lab=b}
C {lab_pin.sym} 180 -100 0 0 {name=l6 lab=a}
C {lab_pin.sym} 220 -70 0 1 {name=l7 lab=y}
C {lab_pin.sym} 220 -100 0 1 {name=l8 lab=b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MN1 L=0.35 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W 10, twice P2, keeps y low at fs_hot. The load is the next stage, the wiring and
(stages 1-4) the buffer-input dummy, with no load MIM. Vth ~0.54-0.6 V at L 0.35 is above a
0.5 V rail, so N1 limits the low end of the band.} 230 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 70 0 1 {name=l9 lab=y}
C {lab_pin.sym} 180 100 0 0 {name=l10 lab=a}
C {lab_pin.sym} 220 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l12 lab=vss}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=b}
C {iopin.sym} -400 -140 0 1 {name=p3 lab=vss}
C {opin.sym} -300 -200 0 0 {name=p4 lab=y}

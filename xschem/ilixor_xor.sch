v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ilixor_xor: the published three-transistor XOR delay cell, ported to SKY130.
a = previous ring stage, b = regulated rail (= vctrl), y = output.
With b high, y = NOT a with a high level of b: the rail sets both the swing and the drive.
PMOS n-wells sit on b (the rail), never on vdd. L >= 0.35 um (the lvt devices' minimum).} -260 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 0 0 0 {name=MP1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {P1 (source a, gate b): off in this use (Vsg = a - b <= 0); kept for the published topology.
Minimum W 0.42 (published 2.0): it only loads a and leaks a into y where the lvt PMOS
threshold nears 0 (fs_hot, |Vth| ~0.05 V), so it is kept as small as the kit allows.} -180 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} -220 0 0 0 {name=l2 lab=b}
C {lab_pin.sym} -180 30 0 1 {name=l3 lab=y}
C {lab_pin.sym} -180 0 0 1 {name=l4 lab=b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=MP2 L=0.35 W=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {P2 (source b, gate a): the pull-up. W 4 at L 0.35, half the NMOS: at 0.5 V the lvt PMOS carries
~10x the NMOS current per um, and at fs_hot (|Vth| ~0.05 V) a wider P2 leaks enough with a = b
to hold y off ground and stop the ring; 4 um still gives f(1.1 V) > 440 MHz at ss and sf (D7, D9).} 230 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -130 0 1 {name=l5 lab=b}
C {lab_pin.sym} 180 -100 0 0 {name=l6 lab=a}
C {lab_pin.sym} 220 -70 0 1 {name=l7 lab=y}
C {lab_pin.sym} 220 -100 0 1 {name=l8 lab=b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MN1 L=0.35 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {N1 (gate a, source vss): the pull-down. W 8 at L 0.35: nfet_01v8_lvt Vth ~0.54-0.6 V at L 0.35
sits above a 0.5 V rail, so N1 limits the low end of the band; twice P2 keeps y low at fs_hot.
Sized with P2 for ~55 fF a stage in all (D11): ~100 uA at 400 MHz, tt.} 230 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 70 0 1 {name=l9 lab=y}
C {lab_pin.sym} 180 100 0 0 {name=l10 lab=a}
C {lab_pin.sym} 220 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l12 lab=vss}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=b}
C {iopin.sym} -400 -140 0 1 {name=p3 lab=vss}
C {opin.sym} -300 -200 0 0 {name=p4 lab=y}

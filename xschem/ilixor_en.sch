v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -700 -270 0 1 {name=p2 lab=vss}
C {ipin.sym} -700 -240 0 0 {name=p3 lab=en}
C {opin.sym} -700 -210 0 0 {name=p4 lab=en_r}
C {opin.sym} -700 -180 0 0 {name=p5 lab=enb_r}
C {opin.sym} -700 -150 0 0 {name=p6 lab=en_i}
C {opin.sym} -700 -120 0 0 {name=p7 lab=enb}
T {PORT BUFFER} -200 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -150 0 0 {name=MBP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum logic, pfet twice the nfet} -60 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 -180 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -120 -150 0 0 {name=l2 lab=en}
C {lab_pin.sym} -80 -120 0 1 {name=l3 lab=enb_r}
C {lab_pin.sym} -80 -150 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=MBN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 -30 0 1 {name=l5 lab=enb_r}
C {lab_pin.sym} -120 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} -80 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -80 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=MBP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -180 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -150 0 0 {name=l10 lab=enb_r}
C {lab_pin.sym} 220 -120 0 1 {name=l11 lab=en_r}
C {lab_pin.sym} 220 -150 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MBN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 1 {name=l13 lab=en_r}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=enb_r}
C {lab_pin.sym} 220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l16 lab=vss}
T {POWER-ON HOLD} -200 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -100 300 0 0 {name=RP
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
T {RP, CP: ~93 kOhm x 0.53 pF, so por trails a 100 ns supply ramp by ~0.8 V at its end and the core
is released within 30 ns of it; a 10 us ramp it follows within 10 mV} -60 270 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 330 0 1 {name=l17 lab=por}
C {lab_pin.sym} -100 270 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} -120 300 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 450 0 0 {name=CP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 420 0 1 {name=l20 lab=por}
C {lab_pin.sym} -100 480 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MPP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {two inverters square up the slow RC edge, so the boost one-shot in the OTA gets a sharp enb edge} 240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 270 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 180 300 0 0 {name=l23 lab=por}
C {lab_pin.sym} 220 330 0 1 {name=l24 lab=porb}
C {lab_pin.sym} 220 300 0 1 {name=l25 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=MPN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 420 0 1 {name=l26 lab=porb}
C {lab_pin.sym} 180 450 0 0 {name=l27 lab=por}
C {lab_pin.sym} 220 480 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 220 450 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=MPP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 270 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 480 300 0 0 {name=l31 lab=porb}
C {lab_pin.sym} 520 330 0 1 {name=l32 lab=pord}
C {lab_pin.sym} 520 300 0 1 {name=l33 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=MPN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 420 0 1 {name=l34 lab=pord}
C {lab_pin.sym} 480 450 0 0 {name=l35 lab=porb}
C {lab_pin.sym} 520 480 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 520 450 0 1 {name=l37 lab=vss}
T {CORE ENABLE} 700 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=MNP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -180 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 780 -150 0 0 {name=l39 lab=en_r}
C {lab_pin.sym} 820 -120 0 1 {name=l40 lab=enb}
C {lab_pin.sym} 820 -150 0 1 {name=l41 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -150 0 0 {name=MNP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -180 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1080 -150 0 0 {name=l43 lab=pord}
C {lab_pin.sym} 1120 -120 0 1 {name=l44 lab=enb}
C {lab_pin.sym} 1120 -150 0 1 {name=l45 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {series pair at twice the inverter nfet} 840 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l46 lab=enb}
C {lab_pin.sym} 780 0 0 0 {name=l47 lab=en_r}
C {lab_pin.sym} 820 30 0 1 {name=l48 lab=nx}
C {lab_pin.sym} 820 0 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MNN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 120 0 1 {name=l50 lab=nx}
C {lab_pin.sym} 780 150 0 0 {name=l51 lab=pord}
C {lab_pin.sym} 820 180 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 820 150 0 1 {name=l53 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 150 0 0 {name=MEP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 120 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1080 150 0 0 {name=l55 lab=enb}
C {lab_pin.sym} 1120 180 0 1 {name=l56 lab=en_i}
C {lab_pin.sym} 1120 150 0 1 {name=l57 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MEN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 270 0 1 {name=l58 lab=en_i}
C {lab_pin.sym} 1080 300 0 0 {name=l59 lab=enb}
C {lab_pin.sym} 1120 330 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1120 300 0 1 {name=l61 lab=vss}

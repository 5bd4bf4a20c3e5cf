v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -570 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -510 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=enb}
C {opin.sym} -400 -450 0 0 {name=p5 lab=pbias}
C {opin.sym} -400 -420 0 0 {name=p6 lab=pcas}
C {opin.sym} -400 -390 0 0 {name=p7 lab=ncas}
T {BETA MULTIPLIER} -20 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP1 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W 4 L 1: Vsg ~1.1 V at sf_cold leaves pbias at 0.49 V with vdd 1.62 V, enough for MNC2, MN2
and R below. Small, so pbias slews fast at start-up, at some cost in matching.} 40 -364 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -370 0 1 {name=l2 lab=p1}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MP2 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -430 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 420 -370 0 1 {name=l6 lab=p2}
C {lab_pin.sym} 380 -400 0 0 {name=l7 lab=pbias}
C {lab_pin.sym} 420 -400 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MPC1 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {Cascodes on both sides, so the mirror ratio does not move with vdd (~0.1% over vdd
1.62-1.98 V).} 40 -214 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -280 0 1 {name=l9 lab=p1}
C {lab_pin.sym} 20 -220 0 1 {name=l10 lab=nbias}
C {lab_pin.sym} -20 -250 0 0 {name=l11 lab=pcas}
C {lab_pin.sym} 20 -250 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=MPC2 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -280 0 1 {name=l13 lab=p2}
C {lab_pin.sym} 420 -220 0 1 {name=l14 lab=pbias}
C {lab_pin.sym} 380 -250 0 0 {name=l15 lab=pcas}
C {lab_pin.sym} 420 -250 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNC1 L=0.5 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -130 0 1 {name=l17 lab=nbias}
C {lab_pin.sym} 20 -70 0 1 {name=l18 lab=n1}
C {lab_pin.sym} -20 -100 0 0 {name=l19 lab=ncas}
C {lab_pin.sym} 20 -100 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MNC2 L=0.5 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {8x MNC1 in W at the same current: its Vgs is ~I R lower, so MN2 sees the same Vds as MN1.} 440 -64 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -130 0 1 {name=l21 lab=pbias}
C {lab_pin.sym} 420 -70 0 1 {name=l22 lab=n2}
C {lab_pin.sym} 380 -100 0 0 {name=l23 lab=ncas}
C {lab_pin.sym} 420 -100 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MN1 L=1 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W 10 L 1 at 1 uA: weak inversion at every corner.} 40 86 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 20 0 1 {name=l25 lab=n1}
C {lab_pin.sym} 20 80 0 1 {name=l26 lab=vss}
C {lab_pin.sym} -20 50 0 0 {name=l27 lab=nbias}
C {lab_pin.sym} 20 50 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=MN2a L=1 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {Eight separate units, not m = 8, so each carries its own mismatch draw.} 440 86 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 20 0 1 {name=l29 lab=n2}
C {lab_pin.sym} 420 80 0 1 {name=l30 lab=rs}
C {lab_pin.sym} 380 50 0 0 {name=l31 lab=nbias}
C {lab_pin.sym} 420 50 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 650 50 0 0 {name=MN2b L=1 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 670 20 0 1 {name=l33 lab=n2}
C {lab_pin.sym} 670 80 0 1 {name=l34 lab=rs}
C {lab_pin.sym} 630 50 0 0 {name=l35 lab=nbias}
C {lab_pin.sym} 670 50 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 50 0 0 {name=MN2c L=1 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 20 0 1 {name=l37 lab=n2}
C {lab_pin.sym} 920 80 0 1 {name=l38 lab=rs}
C {lab_pin.sym} 880 50 0 0 {name=l39 lab=nbias}
C {lab_pin.sym} 920 50 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1150 50 0 0 {name=MN2d L=1 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1170 20 0 1 {name=l41 lab=n2}
C {lab_pin.sym} 1170 80 0 1 {name=l42 lab=rs}
C {lab_pin.sym} 1130 50 0 0 {name=l43 lab=nbias}
C {lab_pin.sym} 1170 50 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 50 0 0 {name=MN2e L=1 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 20 0 1 {name=l45 lab=n2}
C {lab_pin.sym} 1420 80 0 1 {name=l46 lab=rs}
C {lab_pin.sym} 1380 50 0 0 {name=l47 lab=nbias}
C {lab_pin.sym} 1420 50 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1650 50 0 0 {name=MN2f L=1 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1670 20 0 1 {name=l49 lab=n2}
C {lab_pin.sym} 1670 80 0 1 {name=l50 lab=rs}
C {lab_pin.sym} 1630 50 0 0 {name=l51 lab=nbias}
C {lab_pin.sym} 1670 50 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 50 0 0 {name=MN2g L=1 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 20 0 1 {name=l53 lab=n2}
C {lab_pin.sym} 1920 80 0 1 {name=l54 lab=rs}
C {lab_pin.sym} 1880 50 0 0 {name=l55 lab=nbias}
C {lab_pin.sym} 1920 50 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2150 50 0 0 {name=MN2h L=1 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2170 20 0 1 {name=l57 lab=n2}
C {lab_pin.sym} 2170 80 0 1 {name=l58 lab=rs}
C {lab_pin.sym} 2130 50 0 0 {name=l59 lab=nbias}
C {lab_pin.sym} 2170 50 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 250 0 0 {name=R1 W=1 L=51.5 model=res_high_po spiceprefix=X mult=1}
T {4 x ~17.1 kohm = 68.5 kohm: I R = 70 mV (Ut ln 8 = 54 mV plus the moderate-inversion excess)
for 1.02 uA at tt. W 1 keeps the CD part of the spread small.} 440 286 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 220 0 1 {name=l61 lab=rs}
C {lab_pin.sym} 400 280 0 1 {name=l62 lab=r1}
C {lab_pin.sym} 380 250 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 650 250 0 0 {name=R2 W=1 L=51.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 650 220 0 1 {name=l64 lab=r1}
C {lab_pin.sym} 650 280 0 1 {name=l65 lab=r2}
C {lab_pin.sym} 630 250 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 250 0 0 {name=R3 W=1 L=51.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 220 0 1 {name=l67 lab=r2}
C {lab_pin.sym} 900 280 0 1 {name=l68 lab=r3}
C {lab_pin.sym} 880 250 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1150 250 0 0 {name=R4 W=1 L=51.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1150 220 0 1 {name=l70 lab=r3}
C {lab_pin.sym} 1150 280 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1130 250 0 0 {name=l72 lab=vss}
T {CASCODE BIAS} -920 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -400 0 0 {name=MP3 L=1 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {3 MP units (~2.5 uA at its larger Vsd), so the cascode gates settle inside the start-up
time.} -460 -364 0 0 0.2 0.2 {}
C {lab_pin.sym} -480 -430 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -480 -370 0 1 {name=l74 lab=ncas}
C {lab_pin.sym} -520 -400 0 0 {name=l75 lab=pbias}
C {lab_pin.sym} -480 -400 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 -100 0 0 {name=MNB L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 0.21 at ~2.5 uA: ~0.2 V above the cascodes' Vgs, which leaves MN1, MN2 and the tree's
units 0.17-0.3 V of Vds.} -460 -64 0 0 0.2 0.2 {}
C {lab_pin.sym} -480 -130 0 1 {name=l77 lab=ncas}
C {lab_pin.sym} -480 -70 0 1 {name=l78 lab=vss}
C {lab_pin.sym} -520 -100 0 0 {name=l79 lab=ncas}
C {lab_pin.sym} -480 -100 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -900 -100 0 0 {name=MN3 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {Driven from ncas, not nbias, so both cascode legs follow pbias and the state with pbias low
and the PMOS cascodes shut cannot hold.} -860 -64 0 0 0.2 0.2 {}
C {lab_pin.sym} -880 -130 0 1 {name=l81 lab=pcas}
C {lab_pin.sym} -880 -70 0 1 {name=l82 lab=vss}
C {lab_pin.sym} -920 -100 0 0 {name=l83 lab=ncas}
C {lab_pin.sym} -880 -100 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -900 -400 0 0 {name=MPB L=0.67 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W/L 0.627 at ~2.5 uA: Vsg ~0.2 V above the cascodes', so MP1, MP2 get 0.17-0.24 V of Vsd.} -860 -364 0 0 0.2 0.2 {}
C {lab_pin.sym} -880 -430 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} -880 -370 0 1 {name=l86 lab=pcas}
C {lab_pin.sym} -920 -400 0 0 {name=l87 lab=pcas}
C {lab_pin.sym} -880 -400 0 1 {name=l88 lab=vdd}
T {START-UP} -1320 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 300 0 0 {name=MS1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {Its gate rests at vss once the reference runs (Vgs = -nbias), so the injector draws nothing
in steady state.} -460 336 0 0 0.2 0.2 {}
C {lab_pin.sym} -480 270 0 1 {name=l89 lab=pbias}
C {lab_pin.sym} -480 330 0 1 {name=l90 lab=nbias}
C {lab_pin.sym} -520 300 0 0 {name=l91 lab=su}
C {lab_pin.sym} -480 300 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 450 0 0 {name=MS2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MS2, MS3 force the cascode gates on while su is high, so start-up does not wait for the legs
to slew them.} -260 486 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 420 0 1 {name=l93 lab=pcas}
C {lab_pin.sym} -280 480 0 1 {name=l94 lab=vss}
C {lab_pin.sym} -320 450 0 0 {name=l95 lab=su}
C {lab_pin.sym} -280 450 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 600 0 0 {name=MS3 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 570 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -280 630 0 1 {name=l98 lab=ncas}
C {lab_pin.sym} -320 600 0 0 {name=l99 lab=su}
C {lab_pin.sym} -280 600 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -900 150 0 0 {name=MPS L=1 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W 3 L 1 (~0.75 x I): small, so it couples little of a supply ramp onto sx and does not
release the injector before the legs settle.} -860 186 0 0 0.2 0.2 {}
C {lab_pin.sym} -880 120 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} -880 180 0 1 {name=l102 lab=sp}
C {lab_pin.sym} -920 150 0 0 {name=l103 lab=pbias}
C {lab_pin.sym} -880 150 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -900 300 0 0 {name=MPSC L=0.5 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -880 270 0 1 {name=l105 lab=sp}
C {lab_pin.sym} -880 330 0 1 {name=l106 lab=sx}
C {lab_pin.sym} -920 300 0 0 {name=l107 lab=pcas}
C {lab_pin.sym} -880 300 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 450 0 0 {name=CSX model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
T {3 x 3 um (~18 fF) holds sx at vss through a supply ramp and sets the injector's on-time,
some 20-40 ns.} -660 486 0 0 0.2 0.2 {}
C {lab_pin.sym} -700 420 0 1 {name=l109 lab=sx}
C {lab_pin.sym} -700 480 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -900 600 0 0 {name=MNR L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {resets sx while en = 0, so each en rise starts with the injector on} -860 636 0 0 0.2 0.2 {}
C {lab_pin.sym} -880 570 0 1 {name=l111 lab=sx}
C {lab_pin.sym} -880 630 0 1 {name=l112 lab=vss}
C {lab_pin.sym} -920 600 0 0 {name=l113 lab=enb}
C {lab_pin.sym} -880 600 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1300 250 0 0 {name=MPN1 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {su = NOR(sx, enb), L 0.5 for low leakage} -1260 286 0 0 0.2 0.2 {}
C {lab_pin.sym} -1280 220 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} -1280 280 0 1 {name=l116 lab=nr1}
C {lab_pin.sym} -1320 250 0 0 {name=l117 lab=enb}
C {lab_pin.sym} -1280 250 0 1 {name=l118 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -1300 400 0 0 {name=MPN2 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1280 370 0 1 {name=l119 lab=nr1}
C {lab_pin.sym} -1280 430 0 1 {name=l120 lab=su}
C {lab_pin.sym} -1320 400 0 0 {name=l121 lab=sx}
C {lab_pin.sym} -1280 400 0 1 {name=l122 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1300 600 0 0 {name=MNN1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1280 570 0 1 {name=l123 lab=su}
C {lab_pin.sym} -1280 630 0 1 {name=l124 lab=vss}
C {lab_pin.sym} -1320 600 0 0 {name=l125 lab=sx}
C {lab_pin.sym} -1280 600 0 1 {name=l126 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1000 750 0 0 {name=MNN2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -980 720 0 1 {name=l127 lab=su}
C {lab_pin.sym} -980 780 0 1 {name=l128 lab=vss}
C {lab_pin.sym} -1020 750 0 0 {name=l129 lab=enb}
C {lab_pin.sym} -980 750 0 1 {name=l130 lab=vss}
T {POWER-DOWN} -1320 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -400 0 0 {name=MPD1 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1280 -430 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} -1280 -370 0 1 {name=l132 lab=pbias}
C {lab_pin.sym} -1320 -400 0 0 {name=l133 lab=en}
C {lab_pin.sym} -1280 -400 0 1 {name=l134 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -250 0 0 {name=MPD2 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1280 -280 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} -1280 -220 0 1 {name=l136 lab=pcas}
C {lab_pin.sym} -1320 -250 0 0 {name=l137 lab=en}
C {lab_pin.sym} -1280 -250 0 1 {name=l138 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1300 -100 0 0 {name=MND1 L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1280 -130 0 1 {name=l139 lab=nbias}
C {lab_pin.sym} -1280 -70 0 1 {name=l140 lab=vss}
C {lab_pin.sym} -1320 -100 0 0 {name=l141 lab=enb}
C {lab_pin.sym} -1280 -100 0 1 {name=l142 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1300 50 0 0 {name=MND2 L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1280 20 0 1 {name=l143 lab=ncas}
C {lab_pin.sym} -1280 80 0 1 {name=l144 lab=vss}
C {lab_pin.sym} -1320 50 0 0 {name=l145 lab=enb}
C {lab_pin.sym} -1280 50 0 1 {name=l146 lab=vss}

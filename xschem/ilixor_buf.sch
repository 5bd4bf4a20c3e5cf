v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -600 -170 0 1 {name=p2 lab=vss}
C {ipin.sym} -600 -140 0 0 {name=p3 lab=en}
C {ipin.sym} -600 -110 0 0 {name=p4 lab=enb}
C {ipin.sym} -600 -80 0 0 {name=p5 lab=in}
C {opin.sym} -600 -50 0 0 {name=p6 lab=out}
T {INPUT INVERTER} -20 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=1.8 L=1.8 MF=1 spiceprefix=X}
T {C1 ~7.9 fF in series with the ~12 fF gate node loads the tap by ~4.5-5 fF at tt. Bottom
plate (c1, met3) on the tap, the driven side. Stages 1-4 of the ring carry a copy of this
input network as a dummy, so a change here must be made there too.} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=gi}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=in}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 0 0 0 {name=MP1A L=0.35 W=0.84 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {Stacked two high from the Schmitt's 0.42/0.35 lvt finger, so the Schmitt window follows this
trip point over corners. Two fingers so o1 crosses the window within a 1.2 ns half period at
ss_cold, at ~9 uA of crowbar at tt.} 600 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 30 0 1 {name=l3 lab=ay}
C {lab_pin.sym} 540 0 0 0 {name=l4 lab=gi}
C {lab_pin.sym} 580 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 580 0 0 1 {name=l6 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 0 0 0 {name=MP1B L=0.35 W=0.84 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 30 0 1 {name=l7 lab=o1}
C {lab_pin.sym} 1100 0 0 0 {name=l8 lab=gi}
C {lab_pin.sym} 1140 -30 0 1 {name=l9 lab=ay}
C {lab_pin.sym} 1140 0 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 0 0 0 {name=MN1B L=0.35 W=0.84 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -30 0 1 {name=l11 lab=o1}
C {lab_pin.sym} 1660 0 0 0 {name=l12 lab=gi}
C {lab_pin.sym} 1700 30 0 1 {name=l13 lab=ax}
C {lab_pin.sym} 1700 0 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 0 0 0 {name=MN1A L=0.35 W=0.84 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 -30 0 1 {name=l15 lab=ax}
C {lab_pin.sym} 2220 0 0 0 {name=l16 lab=gi}
C {lab_pin.sym} 2260 30 0 1 {name=l17 lab=nf1}
C {lab_pin.sym} 2260 0 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNF1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {Wide and short so it adds little to the stack. MNF2 is the same, so both trip points move
together.} 40 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=nf1}
C {lab_pin.sym} -20 260 0 0 {name=l20 lab=en}
C {lab_pin.sym} 20 290 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 260 0 0 {name=MPPRE1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {en = 0 pulls o1 to vdd, and m and gi through the shorts} 600 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 290 0 1 {name=l23 lab=o1}
C {lab_pin.sym} 540 260 0 0 {name=l24 lab=en}
C {lab_pin.sym} 580 230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 580 260 0 1 {name=l26 lab=vdd}
T {SELF-BIAS} 1100 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1120 260 0 0 {name=RA1 W=0.35 L=53.3 model=res_high_po spiceprefix=X mult=1}
T {200 k (4 x 50 k), o1 to m: with CM it sets the slow pole of the bias loop. Segmented so the
model carries the distributed poly capacitance.} 1160 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 230 0 1 {name=l27 lab=o1}
C {lab_pin.sym} 1120 290 0 1 {name=l28 lab=ra1}
C {lab_pin.sym} 1100 260 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 260 0 0 {name=RA2 W=0.35 L=53.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 230 0 1 {name=l30 lab=ra1}
C {lab_pin.sym} 1680 290 0 1 {name=l31 lab=ra2}
C {lab_pin.sym} 1660 260 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2240 260 0 0 {name=RA3 W=0.35 L=53.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2240 230 0 1 {name=l33 lab=ra2}
C {lab_pin.sym} 2240 290 0 1 {name=l34 lab=ra3}
C {lab_pin.sym} 2220 260 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=RA4 W=0.35 L=53.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 490 0 1 {name=l36 lab=ra3}
C {lab_pin.sym} 0 550 0 1 {name=l37 lab=m}
C {lab_pin.sym} -20 520 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 520 0 0 {name=RB1 W=0.35 L=53.3 model=res_high_po spiceprefix=X mult=1}
T {600 k (12 x 50 k), m to gi: a tap edge of slew S moves o1 by about A*R*C1*S, and 600 k still
gives one clean edge per input edge at the slowest ring edges (3 MHz, ~1.1e7 V/s at
ss_cold).} 600 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 490 0 1 {name=l39 lab=m}
C {lab_pin.sym} 560 550 0 1 {name=l40 lab=rb1}
C {lab_pin.sym} 540 520 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 520 0 0 {name=RB2 W=0.35 L=53.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 490 0 1 {name=l42 lab=rb1}
C {lab_pin.sym} 1120 550 0 1 {name=l43 lab=rb2}
C {lab_pin.sym} 1100 520 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 520 0 0 {name=RB3 W=0.35 L=53.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 490 0 1 {name=l45 lab=rb2}
C {lab_pin.sym} 1680 550 0 1 {name=l46 lab=rb3}
C {lab_pin.sym} 1660 520 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2240 520 0 0 {name=RB4 W=0.35 L=53.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2240 490 0 1 {name=l48 lab=rb3}
C {lab_pin.sym} 2240 550 0 1 {name=l49 lab=rb4}
C {lab_pin.sym} 2220 520 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=RB5 W=0.35 L=53.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 750 0 1 {name=l51 lab=rb4}
C {lab_pin.sym} 0 810 0 1 {name=l52 lab=rb5}
C {lab_pin.sym} -20 780 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 780 0 0 {name=RB6 W=0.35 L=53.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 750 0 1 {name=l54 lab=rb5}
C {lab_pin.sym} 560 810 0 1 {name=l55 lab=rb6}
C {lab_pin.sym} 540 780 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 780 0 0 {name=RB7 W=0.35 L=53.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 750 0 1 {name=l57 lab=rb6}
C {lab_pin.sym} 1120 810 0 1 {name=l58 lab=rb7}
C {lab_pin.sym} 1100 780 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 780 0 0 {name=RB8 W=0.35 L=53.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 750 0 1 {name=l60 lab=rb7}
C {lab_pin.sym} 1680 810 0 1 {name=l61 lab=rb8}
C {lab_pin.sym} 1660 780 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2240 780 0 0 {name=RB9 W=0.35 L=53.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2240 750 0 1 {name=l63 lab=rb8}
C {lab_pin.sym} 2240 810 0 1 {name=l64 lab=rb9}
C {lab_pin.sym} 2220 780 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1040 0 0 {name=RB10 W=0.35 L=53.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1010 0 1 {name=l66 lab=rb9}
C {lab_pin.sym} 0 1070 0 1 {name=l67 lab=rb10}
C {lab_pin.sym} -20 1040 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 1040 0 0 {name=RB11 W=0.35 L=53.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 1010 0 1 {name=l69 lab=rb10}
C {lab_pin.sym} 560 1070 0 1 {name=l70 lab=rb11}
C {lab_pin.sym} 540 1040 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1120 1040 0 0 {name=RB12 W=0.35 L=53.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 1010 0 1 {name=l72 lab=rb11}
C {lab_pin.sym} 1120 1070 0 1 {name=l73 lab=gi}
C {lab_pin.sym} 1100 1040 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1040 0 0 {name=CM model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {~1 pF holds m, so the 200 k string and CM dominate the bias loop, which crosses over at
5-10 MHz with margin.} 1720 1080 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 1010 0 1 {name=l75 lab=m}
C {lab_pin.sym} 1680 1070 0 1 {name=l76 lab=vss}
T {RE-BIAS SHORT} 2220 980 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1040 0 0 {name=MNS1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {MNS1-MPS2 short both resistor strings while sh = 1 (en = 0 and just after en rises), so o1,
m and gi start at the trip point.} 2280 1080 0 0 0.2 0.2 {}
C {lab_pin.sym} 2260 1010 0 1 {name=l77 lab=o1}
C {lab_pin.sym} 2220 1040 0 0 {name=l78 lab=sh}
C {lab_pin.sym} 2260 1070 0 1 {name=l79 lab=m}
C {lab_pin.sym} 2260 1040 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MPS1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1330 0 1 {name=l81 lab=o1}
C {lab_pin.sym} -20 1300 0 0 {name=l82 lab=shb}
C {lab_pin.sym} 20 1270 0 1 {name=l83 lab=m}
C {lab_pin.sym} 20 1300 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 1300 0 0 {name=MNS2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 1270 0 1 {name=l85 lab=m}
C {lab_pin.sym} 540 1300 0 0 {name=l86 lab=sh}
C {lab_pin.sym} 580 1330 0 1 {name=l87 lab=gi}
C {lab_pin.sym} 580 1300 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1300 0 0 {name=MPS2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 1330 0 1 {name=l89 lab=m}
C {lab_pin.sym} 1100 1300 0 0 {name=l90 lab=shb}
C {lab_pin.sym} 1140 1270 0 1 {name=l91 lab=gi}
C {lab_pin.sym} 1140 1300 0 1 {name=l92 lab=vdd}
T {RE-BIAS BOOSTER} 1660 1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1300 0 0 {name=MPBH L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {Diode-connected copy of inverter 1 on m at twice its width (4 fingers). It moves CM from vdd
to the trip point within the short, where inverter 1 alone needs ~300 ns.} 1720 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 1330 0 1 {name=l93 lab=bh}
C {lab_pin.sym} 1660 1300 0 0 {name=l94 lab=shb}
C {lab_pin.sym} 1700 1270 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1700 1300 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 1300 0 0 {name=MPB2 L=0.35 W=1.68 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 1330 0 1 {name=l97 lab=by}
C {lab_pin.sym} 2220 1300 0 0 {name=l98 lab=m}
C {lab_pin.sym} 2260 1270 0 1 {name=l99 lab=bh}
C {lab_pin.sym} 2260 1300 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1560 0 0 {name=MPB1 L=0.35 W=1.68 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1590 0 1 {name=l101 lab=m}
C {lab_pin.sym} -20 1560 0 0 {name=l102 lab=m}
C {lab_pin.sym} 20 1530 0 1 {name=l103 lab=by}
C {lab_pin.sym} 20 1560 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 1560 0 0 {name=MNB1 L=0.35 W=1.68 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 1530 0 1 {name=l105 lab=m}
C {lab_pin.sym} 540 1560 0 0 {name=l106 lab=m}
C {lab_pin.sym} 580 1590 0 1 {name=l107 lab=bx}
C {lab_pin.sym} 580 1560 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 1560 0 0 {name=MNB2 L=0.35 W=1.68 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 1530 0 1 {name=l109 lab=bx}
C {lab_pin.sym} 1100 1560 0 0 {name=l110 lab=m}
C {lab_pin.sym} 1140 1590 0 1 {name=l111 lab=bf}
C {lab_pin.sym} 1140 1560 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1560 0 0 {name=MNBF L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 1530 0 1 {name=l113 lab=bf}
C {lab_pin.sym} 1660 1560 0 0 {name=l114 lab=sh}
C {lab_pin.sym} 1700 1590 0 1 {name=l115 lab=bg}
C {lab_pin.sym} 1700 1560 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1560 0 0 {name=MNBG L=0.15 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {blocks the booster in power-down, where sh is also 1} 2280 1600 0 0 0.2 0.2 {}
C {lab_pin.sym} 2260 1530 0 1 {name=l117 lab=bg}
C {lab_pin.sym} 2220 1560 0 0 {name=l118 lab=en}
C {lab_pin.sym} 2260 1590 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2260 1560 0 1 {name=l120 lab=vss}
T {SHORT TIMER} -20 1760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=MPD L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {L 8, weak pull-up of da: with MCD it sets the short, and sh falls ~18 ns after en at tt,
later at the corners where the re-bias is slower.} 40 1860 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1850 0 1 {name=l121 lab=da}
C {lab_pin.sym} -20 1820 0 0 {name=l122 lab=enb}
C {lab_pin.sym} 20 1790 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1820 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 1820 0 0 {name=MND L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 1790 0 1 {name=l125 lab=da}
C {lab_pin.sym} 540 1820 0 0 {name=l126 lab=enb}
C {lab_pin.sym} 580 1850 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 580 1820 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1820 0 0 {name=MCD L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {gate capacitor, ~34 fF on da} 1160 1860 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 1790 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 1100 1820 0 0 {name=l130 lab=da}
C {lab_pin.sym} 1140 1850 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1140 1820 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1820 0 0 {name=MPD2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 1850 0 1 {name=l133 lab=sh}
C {lab_pin.sym} 1660 1820 0 0 {name=l134 lab=da}
C {lab_pin.sym} 1700 1790 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1700 1820 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1820 0 0 {name=MND2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 1790 0 1 {name=l137 lab=sh}
C {lab_pin.sym} 2220 1820 0 0 {name=l138 lab=da}
C {lab_pin.sym} 2260 1850 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2260 1820 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=MPD3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2110 0 1 {name=l141 lab=shb}
C {lab_pin.sym} -20 2080 0 0 {name=l142 lab=sh}
C {lab_pin.sym} 20 2050 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 20 2080 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 2080 0 0 {name=MND3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 2050 0 1 {name=l145 lab=shb}
C {lab_pin.sym} 540 2080 0 0 {name=l146 lab=sh}
C {lab_pin.sym} 580 2110 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 580 2080 0 1 {name=l148 lab=vss}
T {SCHMITT TRIGGER} 1100 2020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 2080 0 0 {name=MPT2 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {One 0.42/0.35 lvt finger per device, stacked like inverter 1, so the window sits on its trip
point. o1 drifts back to the trip point between slow edges and the Schmitt holds the last
state.} 1160 2120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 2110 0 1 {name=l149 lab=sy}
C {lab_pin.sym} 1100 2080 0 0 {name=l150 lab=o1}
C {lab_pin.sym} 1140 2050 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1140 2080 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 2080 0 0 {name=MPT1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 2110 0 1 {name=l153 lab=o2}
C {lab_pin.sym} 1660 2080 0 0 {name=l154 lab=o1}
C {lab_pin.sym} 1700 2050 0 1 {name=l155 lab=sy}
C {lab_pin.sym} 1700 2080 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 2080 0 0 {name=MNT1 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 2050 0 1 {name=l157 lab=o2}
C {lab_pin.sym} 2220 2080 0 0 {name=l158 lab=o1}
C {lab_pin.sym} 2260 2110 0 1 {name=l159 lab=sx}
C {lab_pin.sym} 2260 2080 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2340 0 0 {name=MNT2 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2310 0 1 {name=l161 lab=sx}
C {lab_pin.sym} -20 2340 0 0 {name=l162 lab=o1}
C {lab_pin.sym} 20 2370 0 1 {name=l163 lab=nf2}
C {lab_pin.sym} 20 2340 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 2340 0 0 {name=MNF2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 2310 0 1 {name=l165 lab=nf2}
C {lab_pin.sym} 540 2340 0 0 {name=l166 lab=en}
C {lab_pin.sym} 580 2370 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 580 2340 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 2340 0 0 {name=MNT3 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {L 2 raises the upper threshold by 0.08-0.17 V. lvt like the stack so the ratio holds over
corners.} 1160 2380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 2310 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1100 2340 0 0 {name=l170 lab=o2}
C {lab_pin.sym} 1140 2370 0 1 {name=l171 lab=sx}
C {lab_pin.sym} 1140 2340 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 2340 0 0 {name=MPT3 L=0.7 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {L 0.7 lowers the lower threshold by 0.08-0.11 V} 1720 2380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 2370 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 1660 2340 0 0 {name=l174 lab=o2}
C {lab_pin.sym} 1700 2310 0 1 {name=l175 lab=sy}
C {lab_pin.sym} 1700 2340 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2240 2340 0 0 {name=MPPRE2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {holds out low while sh = 1, so the first edge after release is a rising out edge} 2280 2380 0 0 0.2 0.2 {}
C {lab_pin.sym} 2260 2370 0 1 {name=l177 lab=o2}
C {lab_pin.sym} 2220 2340 0 0 {name=l178 lab=shb}
C {lab_pin.sym} 2260 2310 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 2260 2340 0 1 {name=l180 lab=vdd}
T {OUTPUT INVERTER} -20 2540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MPO L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {into ~6-7 fF of div2 clock gates} 40 2640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2630 0 1 {name=l181 lab=out}
C {lab_pin.sym} -20 2600 0 0 {name=l182 lab=o2}
C {lab_pin.sym} 20 2570 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 20 2600 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 2600 0 0 {name=MNO L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 2570 0 1 {name=l185 lab=out}
C {lab_pin.sym} 540 2600 0 0 {name=l186 lab=o2}
C {lab_pin.sym} 580 2630 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 580 2600 0 1 {name=l188 lab=vss}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -200 0 1 {name=p1 lab=vdd}
C {iopin.sym} -600 -170 0 1 {name=p2 lab=vss}
C {ipin.sym} -600 -140 0 0 {name=p3 lab=en}
C {ipin.sym} -600 -110 0 0 {name=p4 lab=clk}
C {opin.sym} -600 -80 0 0 {name=p5 lab=q}
T {P-LATCH} -20 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W 0.84, twice the nfet: the two-pfet stack must charge n1 within half a clk period.} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=x1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -30 0 1 {name=l5 lab=x1}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 580 30 0 1 {name=l7 lab=n1}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 -30 0 1 {name=l9 lab=n1}
C {lab_pin.sym} 1100 0 0 0 {name=l10 lab=d}
C {lab_pin.sym} 1140 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1140 0 0 1 {name=l12 lab=vss}
T {PRECHARGE STAGE} -20 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {n1, n2 and d are dynamic for up to half a clk period. The divider still counts right at the
slowest ring (5.6 MHz at 0.5 V, ss_cold).} 40 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 230 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 20 290 0 1 {name=l15 lab=n2}
C {lab_pin.sym} 20 260 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 260 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W 0.84 each, so the stack discharges n2 early in the high half period, before stage 3 reads
it.} 600 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 230 0 1 {name=l17 lab=n2}
C {lab_pin.sym} 540 260 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 580 290 0 1 {name=l19 lab=x2}
C {lab_pin.sym} 580 260 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 260 0 0 {name=MN3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 230 0 1 {name=l21 lab=x2}
C {lab_pin.sym} 1100 260 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1140 290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1140 260 0 1 {name=l24 lab=vss}
T {N-LATCH} -20 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {d rises two stages after the clk edge but falls after one, so q is high one stage delay
longer (duty up to 52.7%).} 40 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 490 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l26 lab=n2}
C {lab_pin.sym} 20 550 0 1 {name=l27 lab=d}
C {lab_pin.sym} 20 520 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 520 0 0 {name=MN4 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {three in series, so W 1.26 each to match the MP4 pull-up} 600 560 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 490 0 1 {name=l29 lab=d}
C {lab_pin.sym} 540 520 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 580 550 0 1 {name=l31 lab=x3}
C {lab_pin.sym} 580 520 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 520 0 0 {name=MN5 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 490 0 1 {name=l33 lab=x3}
C {lab_pin.sym} 1100 520 0 0 {name=l34 lab=n2}
C {lab_pin.sym} 1140 550 0 1 {name=l35 lab=x4}
C {lab_pin.sym} 1140 520 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MN6 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {with en = 0 nothing pulls d low, so the preset holds it with no current} 40 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 750 0 1 {name=l37 lab=x4}
C {lab_pin.sym} -20 780 0 0 {name=l38 lab=en}
C {lab_pin.sym} 20 810 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l40 lab=vss}
T {PRESET} 540 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 780 0 0 {name=MPR L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {Minimum width: it only has to win against leakage, and off it loads d by ~1 fF.} 600 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 750 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 540 780 0 0 {name=l42 lab=en}
C {lab_pin.sym} 580 810 0 1 {name=l43 lab=d}
C {lab_pin.sym} 580 780 0 1 {name=l44 lab=vdd}
T {OUTPUT INVERTER} 1100 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 780 0 0 {name=MPO L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pfet about twice the nfet for even edges into ~30 fF (clkbuf_4 input and the port's routing)} 1160 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1140 750 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1100 780 0 0 {name=l46 lab=d}
C {lab_pin.sym} 1140 810 0 1 {name=l47 lab=q}
C {lab_pin.sym} 1140 780 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MNO L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1010 0 1 {name=l49 lab=q}
C {lab_pin.sym} -20 1040 0 0 {name=l50 lab=d}
C {lab_pin.sym} 20 1070 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 1040 0 1 {name=l52 lab=vss}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -570 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -510 0 0 {name=p3 lab=enb}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=pbias}
C {ipin.sym} -400 -450 0 0 {name=p5 lab=pcas}
C {ipin.sym} -400 -420 0 0 {name=p6 lab=ncas}
C {iopin.sym} -400 -390 0 0 {name=p7 lab=itail}
C {iopin.sym} -400 -360 0 0 {name=p8 lab=ibleed}
C {iopin.sym} -400 -330 0 0 {name=p9 lab=ibias}
T {TAIL SINK} -20 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPT1 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2 MP units, 2 uA into the tail diode} 40 -364 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -370 0 1 {name=l2 lab=t1}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 -400 0 0 {name=MPT2 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 -430 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 270 -370 0 1 {name=l6 lab=t2}
C {lab_pin.sym} 230 -400 0 0 {name=l7 lab=pbias}
C {lab_pin.sym} 270 -400 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MPTC1 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -280 0 1 {name=l9 lab=t1}
C {lab_pin.sym} 20 -220 0 1 {name=l10 lab=ngt}
C {lab_pin.sym} -20 -250 0 0 {name=l11 lab=pcas}
C {lab_pin.sym} 20 -250 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 -250 0 0 {name=MPTC2 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 -280 0 1 {name=l13 lab=t2}
C {lab_pin.sym} 270 -220 0 1 {name=l14 lab=ngt}
C {lab_pin.sym} 230 -250 0 0 {name=l15 lab=pcas}
C {lab_pin.sym} 270 -250 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNTC L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {Wide-swing cascode at the density of the reference's, so ncas holds the diode units at the
reference's Vds, inside the tail node's 0.1-0.8 V.} 40 -64 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -130 0 1 {name=l17 lab=ngt}
C {lab_pin.sym} 20 -70 0 1 {name=l18 lab=td}
C {lab_pin.sym} -20 -100 0 0 {name=l19 lab=ncas}
C {lab_pin.sym} 20 -100 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MNTD1 L=1.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W 4 L 1.5: weak-moderate inversion at 1 uA, so a copy still saturates at 0.1 V. L 1.5 bounds
the DIBL rise toward 0.8 V.} 40 86 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 20 0 1 {name=l21 lab=td}
C {lab_pin.sym} 20 80 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -20 50 0 0 {name=l23 lab=ngt}
C {lab_pin.sym} 20 50 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 50 0 0 {name=MNTD2 L=1.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 20 0 1 {name=l25 lab=td}
C {lab_pin.sym} 270 80 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 230 50 0 0 {name=l27 lab=ngt}
C {lab_pin.sym} 270 50 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 50 0 0 {name=MNT1 L=1.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {6 uA with no cascode: the OTA tail node goes down to 0.1 V, where one device still saturates
and two stacked ones do not. Separate units for separate mismatch draws.} 640 86 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 20 0 1 {name=l29 lab=itail}
C {lab_pin.sym} 620 80 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 580 50 0 0 {name=l31 lab=ngt}
C {lab_pin.sym} 620 50 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 50 0 0 {name=MNT2 L=1.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 870 20 0 1 {name=l33 lab=itail}
C {lab_pin.sym} 870 80 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 830 50 0 0 {name=l35 lab=ngt}
C {lab_pin.sym} 870 50 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 50 0 0 {name=MNT3 L=1.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 20 0 1 {name=l37 lab=itail}
C {lab_pin.sym} 1120 80 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1080 50 0 0 {name=l39 lab=ngt}
C {lab_pin.sym} 1120 50 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1350 50 0 0 {name=MNT4 L=1.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1370 20 0 1 {name=l41 lab=itail}
C {lab_pin.sym} 1370 80 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1330 50 0 0 {name=l43 lab=ngt}
C {lab_pin.sym} 1370 50 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 50 0 0 {name=MNT5 L=1.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 20 0 1 {name=l45 lab=itail}
C {lab_pin.sym} 1620 80 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1580 50 0 0 {name=l47 lab=ngt}
C {lab_pin.sym} 1620 50 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1850 50 0 0 {name=MNT6 L=1.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1870 20 0 1 {name=l49 lab=itail}
C {lab_pin.sym} 1870 80 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1830 50 0 0 {name=l51 lab=ngt}
C {lab_pin.sym} 1870 50 0 1 {name=l52 lab=vss}
T {RAIL BLEEDER} -20 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPB1 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2 MP units, 2 uA into the bleeder diode} 40 436 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l54 lab=b1}
C {lab_pin.sym} -20 400 0 0 {name=l55 lab=pbias}
C {lab_pin.sym} 20 400 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 400 0 0 {name=MPB2 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 370 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 270 430 0 1 {name=l58 lab=b2}
C {lab_pin.sym} 230 400 0 0 {name=l59 lab=pbias}
C {lab_pin.sym} 270 400 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=MPBC1 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 520 0 1 {name=l61 lab=b1}
C {lab_pin.sym} 20 580 0 1 {name=l62 lab=ngb}
C {lab_pin.sym} -20 550 0 0 {name=l63 lab=pcas}
C {lab_pin.sym} 20 550 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 550 0 0 {name=MPBC2 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 520 0 1 {name=l65 lab=b2}
C {lab_pin.sym} 270 580 0 1 {name=l66 lab=ngb}
C {lab_pin.sym} 230 550 0 0 {name=l67 lab=pcas}
C {lab_pin.sym} 270 550 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MNBDC L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 670 0 1 {name=l69 lab=ngb}
C {lab_pin.sym} 20 730 0 1 {name=l70 lab=bd}
C {lab_pin.sym} -20 700 0 0 {name=l71 lab=ncas}
C {lab_pin.sym} 20 700 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=MNBD1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W 4 L 1 for matching. L need not be long because the units below MNBC see the same Vds as
this diode.} 40 886 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 820 0 1 {name=l73 lab=bd}
C {lab_pin.sym} 20 880 0 1 {name=l74 lab=vss}
C {lab_pin.sym} -20 850 0 0 {name=l75 lab=ngb}
C {lab_pin.sym} 20 850 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 850 0 0 {name=MNBD2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 820 0 1 {name=l77 lab=bd}
C {lab_pin.sym} 270 880 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 230 850 0 0 {name=l79 lab=ngb}
C {lab_pin.sym} 270 850 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 850 0 0 {name=MNB1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {20 uA from the rail: the bleeder sets the pass device's gm at light load and with it the
regulator's phase margin at vctrl 0.5 V. Units 11-20 in the row below.} 740 886 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 820 0 1 {name=l81 lab=b0}
C {lab_pin.sym} 720 880 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 680 850 0 0 {name=l83 lab=ngb}
C {lab_pin.sym} 720 850 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 950 850 0 0 {name=MNB2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 970 820 0 1 {name=l85 lab=b0}
C {lab_pin.sym} 970 880 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 930 850 0 0 {name=l87 lab=ngb}
C {lab_pin.sym} 970 850 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 850 0 0 {name=MNB3 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 820 0 1 {name=l89 lab=b0}
C {lab_pin.sym} 1220 880 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1180 850 0 0 {name=l91 lab=ngb}
C {lab_pin.sym} 1220 850 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1450 850 0 0 {name=MNB4 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1470 820 0 1 {name=l93 lab=b0}
C {lab_pin.sym} 1470 880 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1430 850 0 0 {name=l95 lab=ngb}
C {lab_pin.sym} 1470 850 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 850 0 0 {name=MNB5 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 820 0 1 {name=l97 lab=b0}
C {lab_pin.sym} 1720 880 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 1680 850 0 0 {name=l99 lab=ngb}
C {lab_pin.sym} 1720 850 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1950 850 0 0 {name=MNB6 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1970 820 0 1 {name=l101 lab=b0}
C {lab_pin.sym} 1970 880 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1930 850 0 0 {name=l103 lab=ngb}
C {lab_pin.sym} 1970 850 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 850 0 0 {name=MNB7 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 820 0 1 {name=l105 lab=b0}
C {lab_pin.sym} 2220 880 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 2180 850 0 0 {name=l107 lab=ngb}
C {lab_pin.sym} 2220 850 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2450 850 0 0 {name=MNB8 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2470 820 0 1 {name=l109 lab=b0}
C {lab_pin.sym} 2470 880 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 2430 850 0 0 {name=l111 lab=ngb}
C {lab_pin.sym} 2470 850 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 850 0 0 {name=MNB9 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 820 0 1 {name=l113 lab=b0}
C {lab_pin.sym} 2720 880 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 2680 850 0 0 {name=l115 lab=ngb}
C {lab_pin.sym} 2720 850 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2950 850 0 0 {name=MNB10 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2970 820 0 1 {name=l117 lab=b0}
C {lab_pin.sym} 2970 880 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 2930 850 0 0 {name=l119 lab=ngb}
C {lab_pin.sym} 2970 850 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MNBC L=0.5 W=40 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {10x MNBDC at 10x its current: same Vgs, so b0 = bd. Compliance ~0.3-0.35 V, under the 0.5 V
minimum rail.} 640 736 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 670 0 1 {name=l121 lab=ibleed}
C {lab_pin.sym} 620 730 0 1 {name=l122 lab=b0}
C {lab_pin.sym} 580 700 0 0 {name=l123 lab=ncas}
C {lab_pin.sym} 620 700 0 1 {name=l124 lab=vss}
T {POWER-DOWN} -520 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 200 0 0 {name=MNPD1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ncas is pulled down in the reference} -460 236 0 0 0.2 0.2 {}
C {lab_pin.sym} -480 170 0 1 {name=l125 lab=ngt}
C {lab_pin.sym} -480 230 0 1 {name=l126 lab=vss}
C {lab_pin.sym} -520 200 0 0 {name=l127 lab=enb}
C {lab_pin.sym} -480 200 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -500 350 0 0 {name=MNPD2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -480 320 0 1 {name=l129 lab=ngb}
C {lab_pin.sym} -480 380 0 1 {name=l130 lab=vss}
C {lab_pin.sym} -520 350 0 0 {name=l131 lab=enb}
C {lab_pin.sym} -480 350 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 710 1150 0 0 {name=MNB11 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 730 1120 0 1 {name=lb11a lab=b0}
C {lab_pin.sym} 730 1180 0 1 {name=lb11b lab=vss}
C {lab_pin.sym} 690 1150 0 0 {name=lb11c lab=ngb}
C {lab_pin.sym} 730 1150 0 1 {name=lb11d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1150 0 0 {name=MNB12 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 1120 0 1 {name=lb12a lab=b0}
C {lab_pin.sym} 980 1180 0 1 {name=lb12b lab=vss}
C {lab_pin.sym} 940 1150 0 0 {name=lb12c lab=ngb}
C {lab_pin.sym} 980 1150 0 1 {name=lb12d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1210 1150 0 0 {name=MNB13 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1230 1120 0 1 {name=lb13a lab=b0}
C {lab_pin.sym} 1230 1180 0 1 {name=lb13b lab=vss}
C {lab_pin.sym} 1190 1150 0 0 {name=lb13c lab=ngb}
C {lab_pin.sym} 1230 1150 0 1 {name=lb13d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1150 0 0 {name=MNB14 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 1120 0 1 {name=lb14a lab=b0}
C {lab_pin.sym} 1480 1180 0 1 {name=lb14b lab=vss}
C {lab_pin.sym} 1440 1150 0 0 {name=lb14c lab=ngb}
C {lab_pin.sym} 1480 1150 0 1 {name=lb14d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1710 1150 0 0 {name=MNB15 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1730 1120 0 1 {name=lb15a lab=b0}
C {lab_pin.sym} 1730 1180 0 1 {name=lb15b lab=vss}
C {lab_pin.sym} 1690 1150 0 0 {name=lb15c lab=ngb}
C {lab_pin.sym} 1730 1150 0 1 {name=lb15d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1150 0 0 {name=MNB16 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 1120 0 1 {name=lb16a lab=b0}
C {lab_pin.sym} 1980 1180 0 1 {name=lb16b lab=vss}
C {lab_pin.sym} 1940 1150 0 0 {name=lb16c lab=ngb}
C {lab_pin.sym} 1980 1150 0 1 {name=lb16d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2210 1150 0 0 {name=MNB17 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2230 1120 0 1 {name=lb17a lab=b0}
C {lab_pin.sym} 2230 1180 0 1 {name=lb17b lab=vss}
C {lab_pin.sym} 2190 1150 0 0 {name=lb17c lab=ngb}
C {lab_pin.sym} 2230 1150 0 1 {name=lb17d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2460 1150 0 0 {name=MNB18 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2480 1120 0 1 {name=lb18a lab=b0}
C {lab_pin.sym} 2480 1180 0 1 {name=lb18b lab=vss}
C {lab_pin.sym} 2440 1150 0 0 {name=lb18c lab=ngb}
C {lab_pin.sym} 2480 1150 0 1 {name=lb18d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2710 1150 0 0 {name=MNB19 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2730 1120 0 1 {name=lb19a lab=b0}
C {lab_pin.sym} 2730 1180 0 1 {name=lb19b lab=vss}
C {lab_pin.sym} 2690 1150 0 0 {name=lb19c lab=ngb}
C {lab_pin.sym} 2730 1150 0 1 {name=lb19d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2960 1150 0 0 {name=MNB20 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2980 1120 0 1 {name=lb20a lab=b0}
C {lab_pin.sym} 2980 1180 0 1 {name=lb20b lab=vss}
C {lab_pin.sym} 2940 1150 0 0 {name=lb20c lab=ngb}
C {lab_pin.sym} 2980 1150 0 1 {name=lb20d lab=vss}
T {REGULATOR BIAS} 600 1400 0 0 0.3 0.3 {}
T {4 uA into the core's buffer and cascode-gate bias: four more units under a cascode of MNBC's
density, so bi = bd} 600 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1550 0 0 {name=MNIC L=0.5 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 1520 0 1 {name=lMNICa lab=ibias}
C {lab_pin.sym} 720 1580 0 1 {name=lMNICb lab=bi}
C {lab_pin.sym} 680 1550 0 0 {name=lMNICc lab=ncas}
C {lab_pin.sym} 720 1550 0 1 {name=lMNICd lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1750 0 0 {name=MNI1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 1720 0 1 {name=lMNI1a lab=bi}
C {lab_pin.sym} 720 1780 0 1 {name=lMNI1b lab=vss}
C {lab_pin.sym} 680 1750 0 0 {name=lMNI1c lab=ngb}
C {lab_pin.sym} 720 1750 0 1 {name=lMNI1d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 950 1750 0 0 {name=MNI2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 970 1720 0 1 {name=lMNI2a lab=bi}
C {lab_pin.sym} 970 1780 0 1 {name=lMNI2b lab=vss}
C {lab_pin.sym} 930 1750 0 0 {name=lMNI2c lab=ngb}
C {lab_pin.sym} 970 1750 0 1 {name=lMNI2d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1750 0 0 {name=MNI3 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1720 0 1 {name=lMNI3a lab=bi}
C {lab_pin.sym} 1220 1780 0 1 {name=lMNI3b lab=vss}
C {lab_pin.sym} 1180 1750 0 0 {name=lMNI3c lab=ngb}
C {lab_pin.sym} 1220 1750 0 1 {name=lMNI3d lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1450 1750 0 0 {name=MNI4 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1470 1720 0 1 {name=lMNI4a lab=bi}
C {lab_pin.sym} 1470 1780 0 1 {name=lMNI4b lab=vss}
C {lab_pin.sym} 1430 1750 0 0 {name=lMNI4c lab=ngb}
C {lab_pin.sym} 1470 1750 0 1 {name=lMNI4d lab=vss}

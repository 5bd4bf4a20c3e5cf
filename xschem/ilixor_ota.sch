v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT PAIR} -420 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 0 0 0 {name=M1 L=0.5 W=120 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W 120 L 0.5: the drain junction and overlap on the pass gate stay small beside the gate's
~2 pF to vdd, so the gate follows a supply edge. Weak inversion at 3 uA leaves the tail ~66 mV
at vctrl 0.5 V, ss_cold. Common centroid with M2.} -350 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -30 0 1 {name=l1 lab=d1}
C {lab_pin.sym} -420 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} -380 30 0 1 {name=l3 lab=itail}
C {lab_pin.sym} -380 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=0.5 W=120 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {vctrl on the - input because the PMOS pass device inverts: out rises when the rail rises.} 450 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=out}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=itail}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {MIRROR LOAD} -420 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -300 0 0 {name=M3 L=2 W=48 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W 48 L 2: L for output resistance, W for Vdsat ~0.1 V, so M4 stays saturated with out 0.17 V
below vdd (ff_hot). Vsg ~0.70 V (sf_cold) leaves M1 >= 0.2 V of Vds at vctrl 1.1 V.} -350 -340 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -330 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -380 -270 0 1 {name=l10 lab=d1}
C {lab_pin.sym} -420 -300 0 0 {name=l11 lab=d1}
C {lab_pin.sym} -380 -300 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=M4 L=2 W=48 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -330 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 420 -270 0 1 {name=l14 lab=out}
C {lab_pin.sym} 380 -300 0 0 {name=l15 lab=d1}
C {lab_pin.sym} 420 -300 0 1 {name=l16 lab=vdd}
T {TAIL BOOST} -420 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 400 0 0 {name=CK model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {CK 0.97 pF: the falling enb edge pulls kb to ~0 V.} -350 360 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 370 0 1 {name=l17 lab=kb}
C {lab_pin.sym} -400 430 0 1 {name=l18 lab=enb}
C {sky130_fd_pr/res_high_po.sym} -400 650 0 0 {name=RK
W=0.35
L=500
model=res_high_po
spiceprefix=X
mult=1}
T {~450 kOhm: kb recovers with tau 0.45 us (ff_hot) to 0.68 us (ss_cold), extracted core.} -350 610 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 620 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -400 680 0 1 {name=l20 lab=kb}
C {lab_pin.sym} -420 650 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 400 0 0 {name=MKR L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {re-arms the one-shot while en = 0} -50 360 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 370 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} -80 430 0 1 {name=l23 lab=kb}
C {lab_pin.sym} -120 400 0 0 {name=l24 lab=en}
C {lab_pin.sym} -80 400 0 1 {name=l25 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MPS L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pfet_01v8, not lvt: an lvt switch leaks ~0.5 uA at Vsg = 0 (fs_hot), this one < 20 nA.} 250 360 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 370 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 220 430 0 1 {name=l27 lab=bp}
C {lab_pin.sym} 180 400 0 0 {name=l28 lab=kb}
C {lab_pin.sym} 220 400 0 1 {name=l29 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 200 650 0 0 {name=RB
W=0.35
L=30
model=res_high_po
spiceprefix=X
mult=1}
T {~28 kOhm sets the boost peak, (vdd - Vgs(MD))/RB, 29-50 uA over the corners.} 250 610 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 620 0 1 {name=l30 lab=bp}
C {lab_pin.sym} 200 680 0 1 {name=l31 lab=bd}
C {lab_pin.sym} 180 650 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 650 0 0 {name=MD L=0.5 W=50 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 620 0 1 {name=l33 lab=bd}
C {lab_pin.sym} 480 650 0 0 {name=l34 lab=bd}
C {lab_pin.sym} 520 680 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 520 650 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 650 0 0 {name=MB L=0.5 W=50 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {W 50 L 0.5: near weak inversion, so it still sinks most of its current with ~50 mV on the
tail (vctrl 0.5 V, ss_cold). Off (nA) once bd has decayed.} 850 610 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 620 0 1 {name=l37 lab=itail}
C {lab_pin.sym} 780 650 0 0 {name=l38 lab=bd}
C {lab_pin.sym} 820 680 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 650 0 1 {name=l40 lab=vss}
C {iopin.sym} -900 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -900 -470 0 1 {name=p2 lab=vss}
C {ipin.sym} -900 -440 0 0 {name=p3 lab=inp}
C {ipin.sym} -900 -410 0 0 {name=p4 lab=inn}
C {opin.sym} -900 -380 0 0 {name=p5 lab=out}
C {iopin.sym} -900 -350 0 1 {name=p6 lab=itail}
C {ipin.sym} -900 -320 0 0 {name=p7 lab=en}
C {ipin.sym} -900 -290 0 0 {name=p8 lab=enb}
C {opin.sym} -900 -260 0 0 {name=p9 lab=bd}
T {bd is brought out so that the core's current buffer gets the same boost.} 850 670 0 0 0.2 0.2 {}

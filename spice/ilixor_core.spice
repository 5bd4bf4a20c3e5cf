.subckt ilixor_core vdd vss vctrl en enb itail ibias rail tap fb

* REGULATOR
* fb is the OTA's + input; the top level ties it to the rail, regpm opens it there
XOTA vdd vss fb vctrl gate itail en enb bd ilixor_ota
* pass device: 40 fingers of 35 um, Vsd 0.2-0.5 V under the cascode
XMP x gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.17 W=700 nf=20 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
* cascode: half the pass width keeps its drain junction on the rail small; it cuts the
* stack's output conductance about tenfold
XMC rail vcas x vdd sky130_fd_pr__pfet_01v8 L=0.17 W=350 nf=10 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2

* CASCODE GATE
* vcas = vdd - 2 uA x 100 kOhm - Vsg of a replica at the cascode's density at full load,
* so the pass device keeps about 0.2 V
XRCD vdd_s r vss sky130_fd_pr__res_high_po W=0.35 L=108 mult=1 m=1
XMCR vcas vcas r vdd sky130_fd_pr__pfet_01v8 L=0.17 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* vcas bypass to vdd, 1.4-2.1 pF over the corners
XCCB vdd vcas vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=100 nf=10 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMCS vcas nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=4 m=4

* CURRENT BUFFER
* the tree's 4 uA sets 12 uA down the buffer and 2 uA into the cascode gate. The mirrors are
* written as the units they are drawn in (W 2, L 2), because the kit's narrow-width shift makes a
* single wide device mirror a W 2 diode about 12% low
* start-up: the OTA's tail boost, copied into MPD, lifts the buffer to about 40 uA for 0.3 us, so
* that Cc's current at the rail's fastest rise stays within the class-A buffer
XMBB ibias bd vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* cascode-gate pull-down: a copy of the OTA's start-up boost on vcas, the same size as MBB. A
* supply ramp lifts vcas through its bypass and only MCS's 2 uA pulls it back; at sf, 1.62 V, 0 C,
* low passives, where the power-on hold ends before a 100 ns ramp does, vcas stayed above 1.1 V
* until 300 ns, the cascode off while the OTA wound the pass gate down, and the rail then overshot
* 0.5 V control by 440 mV. With it: 25 mV. After the start it only leaks, and less as bd decays:
* 1-11 nA over 2.5-3 us at 0.8 V control at the five corners (schematic core), against the
* 1.9-3.4 uA that MCS sinks from vcas
XMBV vcas bd vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPD ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
XMPS gate ibias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=6 m=6
XMPN nb ibias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
XMND ndr nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=8 m=8
XMBS s nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=24 m=24
* common gate: near weak inversion, gm about 0.3 mS at 12 uA, four units so that its drain adds
* little capacitance from the pass gate to vss; s sits 80-95 mV above vss, at the edge of MBS's
* saturation
XMCG gate nb s vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=4 m=4
* replica of the common gate in MND's diode: one unit at the common gate's 0.6 uA/um, so MND's
* drain sits at s and MBS copies MND at equal Vds. With MND's drain on nb (0.6 V) MBS sank 10.4
* of MPS's 12 uA and the OTA's output took the rest, holding the rail 18-30 mV under vctrl
XMCGR nb nb ndr vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6.67 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* Cc 4.3 pF as six 19 um units, from the rail into the buffer's source
XCC1 s rail sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1 m=1
XCC2 s rail sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1 m=1
XCC3 s rail sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1 m=1
XCC4 s rail sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1 m=1
XCC5 s rail sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1 m=1
XCC6 s rail sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1 m=1

* SLEW CLAMP
* a rail rising faster than 12 uA / Cc lifts s past MAI's threshold; MAB then pulls the
* pass gate up, which the class-A buffer alone cannot do at start-up
XMAK k ibias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMAI k s vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMAB gate k vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* DECOUPLING
* Cdec 6 pF of MIM
XCD1 rail vss sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1 m=1
XCD2 rail vss sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1 m=1
XCD3 rail vss sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1 m=1
XCD4 rail vss sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1 m=1
* and 23 pF of nfet at 0.8 V, about 11 pF where depleted at 0.5 V; gate on the rail, never in a vdd well.
* 40 fingers of 18 um below the OTA and 13 of 6 um under the pass device's MIM: few fingers, because
* each is evaluated at every step, and short enough that the poly charges in about 45 ps (a hand
* estimate: the models have no gate resistance)
XCDM vss rail vss vss sky130_fd_pr__nfet_01v8 L=4 W=722 nf=40 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCDM2 vss rail vss vss sky130_fd_pr__nfet_01v8 L=4 W=78 nf=13 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* POWER-DOWN SWITCHES
* pass gate to vdd
XSG gate en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XSP ibias en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* the cascode-gate chain opens, and vcas, nb and s park at vss, so the stack conducts at en's rise
XSCS vdd_s enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XSV vcas enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XSN nb enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XSS s enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* rail down in about 40 ns
XSR rail enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* RING
XRING rail vss tap ilixor_ring
.ends ilixor_core

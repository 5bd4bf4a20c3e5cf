.subckt ilixor_core vdd vss vctrl en enb itail rail tap fb

* REGULATOR
* fb is the OTA's + input; the top level ties it to the rail, regpm opens it there
XOTA vdd vss fb vctrl gate itail en enb ilixor_ota
* pass device: 40 fingers of 35 um at L 0.17, Vsg 0.84 V at sf_cold with the 1.1 V rail;
* L 0.17 keeps drain leakage at a 0.5 V rail, fast and hot, under the bleeder
XMP rail gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.17 W=700 nf=20 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
* Rz 10.9 kOhm: above 1/gm_pass at the lightest load, below 12 kOhm for gain margin at the heaviest
XRZ gate ncc vss sky130_fd_pr__res_high_po W=0.35 L=11 mult=1 m=1

* COMPENSATION AND DECOUPLING
* Cc 2.9 pF as four 19 um units (one MIM is at most 30 um a side)
XCC1 ncc rail sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1 m=1
XCC2 ncc rail sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1 m=1
XCC3 ncc rail sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1 m=1
XCC4 ncc rail sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1 m=1
* Cdec 6 pF: about ninety times the load of one ring stage
XCD1 rail vss sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1 m=1
XCD2 rail vss sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1 m=1
XCD3 rail vss sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1 m=1
XCD4 rail vss sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1 m=1

* POWER-DOWN SWITCHES
* the pass gate and the Cc node go up in ~3 ns, before the rail pull-down has moved the rail
XSG gate en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XSC ncc en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* rail down in ~40 ns; under 1 nA off at tt
XSR rail enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* RING
XRING rail vss tap ilixor_ring
.ends ilixor_core

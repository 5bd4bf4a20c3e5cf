* ilixor_core: rail regulator (OTA, pass device, Miller compensation, decoupling, en switches) and the ring.
* The rail copies vctrl: OTA (xschem leaf ilixor_ota) + pfet_01v8 common-source pass device, Miller Cc from the
* rail to the pass gate with a nulling resistor Rz, Cdec on the rail. Loop: gate-dominant with pole splitting.
* Sizing corners (transient loop gain with the ring running, OTA tail at 7.5 uA = bias tree at res low):
*   light load (ss_cold, vctrl 0.5 V: ring 0.6 uA + the bleeder) sets Cc: with a 10 uA bleeder gm_pass there was only
*   ~2.6 gm1, so Cc is 2.9 pF rather than the 1 pF first estimated (review D2), and the bleeder is now 20 uA (with
*   10 uA the margin fell to 42 deg with the passives low); the heavy load (ss/sf_cold, 1.1 V) sets the
*   upper limit of Rz (the Rz-Cgate pole against the rail pole peaks the loop near 30 MHz and eats gain margin).
* en = 0: the pass gate and the Cc node are pulled to vdd by pfet switches driven by en itself, the rail to vss by
* an nfet switch driven by enb (one inverter later), so the pass is off with or before the pull-down (review D4).
* Wire loads: plain capacitors marked "estimated wire load"; they go once the core is drawn and extracted.
*
* The OTA + input is the port fb: the top level ties it to the rail (ilixor), or brings it out so that a bench
* can break the loop with a 0 V probe between rail and fb (ilixor_lb).
*
* Ports: vdd, vss supplies; vctrl control voltage (0.5-1.1 V, one OTA gate); en, enb enable and its complement;
* itail OTA tail node (the bias tree sinks 6 uA from it); rail regulated ring supply (the bias tree's 20 uA
* bleeder sink is tied to it at the top level); tap ring output to the buffer; fb the OTA + input (= rail in use).

.subckt ilixor_core vdd vss vctrl en enb itail rail tap fb
* OTA: + input = fb (= rail), - input = vctrl, output = pass gate; tail boost for ~0.3 us after en rises
XOTA vdd vss fb vctrl gate itail en enb ilixor_ota
* pass device: pfet_01v8 L 0.17, 2 x W 700 (1400 fingers of 1 um; one instance is limited to W 1 mm by the
* model). Headroom (D8): at sf_cold, vctrl 1.1 V, vdd 1.62 V it carries the ring's ~134 uA plus the bleeder at
* Vsg 0.759 V, 41 mV under the 0.8 V aim (tune bench, pass_vsg_v). L 0.17, not
* 0.15-0.16: at ff_hot/fs_hot with a 0.5 V rail (Vsd 1.5 V) drain-induced leakage lets the light load sit at
* Vsg < 0.2 V, the OTA output device leaves saturation and the DC loop gain drops below 30 dB; L 0.18 would need
* 2 mm of width and lowers the light-load phase margin through the larger gate capacitance.
XMP rail gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.17 W=700 nf=700 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
* Rz ~10.9 kOhm (11 um of 0.35 um poly): above 1/gm_pass,min (~3.8 kOhm) so the Miller zero is in the left half
* plane at every load and adds phase at light load; kept below ~12 kOhm for >= 10 dB gain margin at heavy load
XRZ gate ncc vss sky130_fd_pr__res_high_po W=0.35 L=11 mult=1 m=1
* Cc 2.9 pF (38 x 38 um): with the 20 uA bleeder, regpm reads 59.9 deg at the light-load cross corner (ss, res and
* cap low, vctrl 0.5 V: signoff/cross.toml) and >= 68 deg at the locked corners
XCC ncc rail sky130_fd_pr__cap_mim_m3_1 W=38 L=38 MF=1 m=1
* Cdec 6.0 pF (4 x 27.3 x 27.3 um, 3000 um2): one stage's charge < 1% of the rail (review D11)
XCD1 rail vss sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1 m=1
XCD2 rail vss sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1 m=1
XCD3 rail vss sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1 m=1
XCD4 rail vss sky130_fd_pr__cap_mim_m3_1 W=27.3 L=27.3 MF=1 m=1
* en switches (D4): gate and Cc node to vdd on en = 0 (W 4: gate up in ~3 ns, before the rail pull-down has moved
* the rail much); rail to vss on enb = 1 (W 1: ~0.3 mA, rail down in ~40 ns; off leakage < 1 nA at tt)
XSG gate en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XSC ncc en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XSR rail enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* the five-stage XOR ring on the rail
XRING rail vss tap ilixor_ring
* estimated wire load
CWG gate vss 15f
* estimated wire load
CWN ncc vss 3f
* estimated wire load
CWR rail vss 25f
* estimated wire load
CWF fb vss 3f
* estimated wire load
CWV vctrl vss 5f
* estimated wire load
CWT itail vss 3f
* estimated wire load
CWE en vss 8f
* estimated wire load
CWB enb vss 8f
* estimated wire load
CWP tap vss 5f
.ends ilixor_core

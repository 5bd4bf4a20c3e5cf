* core_bias: the bias tree's three outputs into the drawn core, from bench mirrors, for the benches
* that run the core alone (core.sp, model_core.sp). Each is a diode and one copy at the channel
* length and current density of the tree's own copies (W 4 at 1 uA each), so the core's tail and
* rail nodes see the same saturation voltage as in the macro. No cascode: the tree's tail has none.
* 6 uA OTA tail: the tree's six L 1.5 copies as one W 24
IT vdd td 6u
XTD td td 0 0 sky130_fd_pr__nfet_01v8 L=1.5 W=24 nf=1
XTC itail td 0 0 sky130_fd_pr__nfet_01v8 L=1.5 W=24 nf=1
* 20 uA rail bleeder: the tree's twenty L 1 copies as one W 80
IB vdd bd 20u
XBD bd bd 0 0 sky130_fd_pr__nfet_01v8 L=1 W=80 nf=1
XBC rail bd 0 0 sky130_fd_pr__nfet_01v8 L=1 W=80 nf=1
* 4 uA into the core's buffer bias: the tree's four L 1 copies under their cascode, here one W 16
* with an ideal source, as the cascode holds bi at bd
IR vdd ri 4u
XRD ri ri 0 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=1
XRC ibias ri 0 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=1

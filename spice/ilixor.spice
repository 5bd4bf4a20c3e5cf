* ilixor: the macro's top level. 200-400 MHz supply-regulated XOR-ring VCO, output divided by 2.
* Ports: vdd, vss (1.62-1.98 V); vctrl (0.5-1.1 V, one OTA gate); en (1 runs, 0 powers down);
* clk_out (ring / 2, full swing).
* Blocks: ilixor_bias_ref (beta multiplier) -> ilixor_bias_tree (OTA tail, 20 uA rail bleeder)
* -> ilixor_core (OTA, pass device, Cc + Rz, Cdec, en switches, ring) -> ilixor_buf (AC-coupled
* self-biased buffer) -> ilixor_div2 (TSPC /2 with enable).
.include $ROOT/spice/ilixor_ring.spice
.include $ROOT/spice/ilixor_core.spice
* ilixor_lb is the whole macro with the regulator loop's OTA + input brought out (fb) beside the
* rail, so that the regpm bench can break the loop with a 0 V probe; ilixor ties fb to the rail.
.subckt ilixor vdd vss vctrl en clk_out
XM vdd vss vctrl en clk_out rail rail ilixor_lb
.ends ilixor
.subckt ilixor_lb vdd vss vctrl en clk_out rail fb
* en input: two inverters, so every block sees a sharp en_i and its complement enb whatever
* drives the port. Minimum-size logic devices (pfet twice the nfet for even edges).
XEI1 enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEI2 enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XEI3 en_i enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEI4 en_i enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XREF  vdd vss en_i enb pbias pcas ncas ilixor_bias_ref
XTREE vdd vss enb pbias pcas ncas itail rail ilixor_bias_tree
XCORE vdd vss vctrl en_i enb itail rail tap fb ilixor_core
XBUF  vdd vss en_i enb tap bufo ilixor_buf
XDIV  vdd vss en_i bufo clk_out ilixor_div2
* estimated wire loads of the schematic (routing between blocks, ~0.1 fF/um of metal 1-2)
CW1 pbias vss 5f
CW2 pcas vss 5f
CW7 ncas vss 5f
CW3 itail vss 10f
CW4 bufo vss 3f
CW5 en_i vss 10f
CW6 enb vss 10f
.ends ilixor_lb

.subckt ilixor vdd vss vctrl en clk_out
XM vdd vss vctrl en clk_out rail rail ilixor_lb
.ends ilixor

* ilixor_lb brings the OTA's + input (fb) out beside the rail, so that a bench can open the
* regulator loop there; ilixor ties the two together.
.subckt ilixor_lb vdd vss vctrl en clk_out rail fb
* BLOCKS
* every block is a cell that signoff supplies: the xschem leaves from build/, and ilixor_core as
* its extracted layout (or, with --schematic, build/ilixor_core.spice)
XEN   vdd vss en en_r enb_r en_i enb ilixor_en
XREF  vdd vss en_r enb_r pbias pcas ncas ilixor_bias_ref
XTREE vdd vss enb_r pbias pcas ncas itail rail ibias ilixor_bias_tree
XCORE vdd vss vctrl en_i enb itail ibias rail tap fb ilixor_core
XBUF  vdd vss en_i enb tap bufo ilixor_buf
XDIV  vdd vss en_i bufo clk_out ilixor_div2

* ESTIMATED WIRE LOADS
* routes between blocks, ~0.1 fF/um of metal 1-2; the core's own wiring is in its extraction
CW1 pbias vss 5f
CW2 pcas vss 5f
CW3 ncas vss 5f
CW4 itail vss 10f
CW5 bufo vss 3f
CW6 en_i vss 10f
CW7 enb vss 10f
CW8 en_r vss 5f
CW9 enb_r vss 5f
CW10 tap vss 5f
CW11 vctrl vss 5f
CW12 fb vss 3f
CW13 ibias vss 10f
.ends ilixor_lb

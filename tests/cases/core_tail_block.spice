* core as the schematic has it, the tail block open one level
.subckt core vdd vss pbias vbank en wellp welln b2 b1 b0 tankp tankn
Xxcp ntail vss tankp tankn xcp
Xtail vdd vss pbias en ntail start tail
.ends core
.subckt xcp ntail vss tankp tankn
XMN1 tankp tankn vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35
XMP1 tankp tankn ntail ntail sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
.ends xcp
.subckt tail vdd vss pbias en ntail start
XMT drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
XRF1 pbias f1 vdd sky130_fd_pr__res_high_po w=0.35 l=1000
XRF2 f1 gate vdd sky130_fd_pr__res_high_po w=0.35 l=1000
XCF gate vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XMSC ntail en drain drain sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
.ends tail

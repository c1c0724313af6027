* core as an extraction names it, one device of each kind
.subckt core vdd vss pbias vbank en wellp welln b2 b1 b0 tankp tankn
X0 vdd xtail_gate xtail_drain vdd sky130_fd_pr__pfet_01v8 l=2 w=10 m=480
X1 tankp tankn vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=7 m=16
X2 ntail tankp tankn ntail sky130_fd_pr__pfet_01v8_lvt l=0.35 w=7 m=32
X3 ntail xtail_en_b xtail_drain xtail_drain sky130_fd_pr__pfet_01v8_lvt l=0.35 w=10 m=80
X4 pbias net_7_3 vdd sky130_fd_pr__res_high_po_0p35 l=997
X5 net_7_3 xtail_gate vdd sky130_fd_pr__res_high_po_0p35 l=997
X6 xtail_gate vdd sky130_fd_pr__cap_mim_m3_1 l=25 w=25 m=8
X7 pbias start xtail_gate vss sky130_fd_pr__nfet_01v8 l=0.15 w=10
X8 xtail_timer vss vss sky130_fd_pr__res_high_po_0p35 l=1002
X9 vss xvaractor_gp vss wellp sky130_fd_pr__pfet_01v8 l=0.5 w=1 m=150
X10 xvaractor_vgb xvaractor_gp vss sky130_fd_pr__res_high_po l=9.2 w=1
X11 xbank_xu2_a b2 xbank_xu2_b vss sky130_fd_pr__nfet_01v8 l=0.15 w=5 m=48
X12 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=7 m=2
.ends

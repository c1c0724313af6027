* core as an extraction names it, flat
.subckt core vdd vss pbias vbank en wellp welln b2 b1 b0 tankp tankn
X0 xtail_drain xtail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2
X1 vss xvaractor_gp vss wellp sky130_fd_pr__pfet_01v8 w=1 l=0.5
C0 xvaractor_vgb vss 1.2f
.ends

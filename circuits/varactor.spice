.subckt varactor tankp tankn vtune vss
* COUPLING AND GATE BIAS
* Each gate is biased from its own tank node, so it sits at the tank common mode and never
* falls below source and drain on vss. No channel can form, and the C-V runs one way only.
XCP tankp gp sky130_fd_pr__cap_mim_m3_1 w=35 l=35             ; 2.5 pF, keeps most of the tank swing on the gate
XCN tankn gn sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XRP tankp gp vss sky130_fd_pr__res_high_po w=0.35 l=400       ; 400 kohm, gate pole near 140 kHz
XRN tankn gn vss sky130_fd_pr__res_high_po w=0.35 l=400

* ACCUMULATION PAIR
* n-well on vtune: accumulation at low vtune, depletion at high vtune
XMVP vss gp vss vtune sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=36 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; span of 1.5 LSB, overlap at ss_hot
XMVN vss gn vss vtune sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=36 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends varactor

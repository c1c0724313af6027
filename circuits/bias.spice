.subckt bias vdd vss iref pbias vbank

* CASCODED NFET MIRROR
* The reference current drops about 0.1 V across XRC, which sets the mirror devices' drains near
* 0.15 V. The cascodes are wide so that they work in weak inversion within the 0.32 V that pbias
* leaves at ss_cold.
XRC iref mirror vss sky130_fd_pr__res_high_po w=1 l=5 ; about 1.6 kohm
XMC0 mirror iref source0 vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.6 uA/um, weak inversion
XMN0 source0 mirror vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 2.5 uA/um, Vdsat under 0.1 V
XMC1 pbias iref source1 vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=60 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN1 source1 mirror vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 1:7.5, 375 uA into the diode

* TAIL DIODE
* 1:8 of the tail. Its current sets how fast the bypass settles the tail gate.
XMPD pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 m=60 ad=2.9 as=2.9 pd=20.58 ps=20.58

* BANK OFF LEVEL
XMPV vbank pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 25 uA
XRV vbank vss vss sky130_fd_pr__res_high_po w=1 l=137 ; 44 kohm, 1.1 V
XCV vbank vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF
.ends bias

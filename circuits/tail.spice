.subckt tail vdd pbias en ntail
XMT ntail gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=240 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 1.25 uA/um, moderate inversion

* GATE FILTER
XRF1 pbias f1 vdd sky130_fd_pr__res_high_po w=1 l=770
XRF2 f1 f2 vdd sky130_fd_pr__res_high_po w=1 l=770
XRF3 f2 f3 vdd sky130_fd_pr__res_high_po w=1 l=770
XRF4 f3 gate vdd sky130_fd_pr__res_high_po w=1 l=770 ; 1 Mohm in all
XCF gate vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=8 ; 10 pF beside the gate's own

* OFF SWITCH
XMOFF gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FAST START
* The inverter after the delay runs from vdd to pbias because the block has no vss pin.
* Its nfets sit in a p-well on pbias inside a deep n-well, and fast never falls below
* pbias, so no junction of that well is forward biased.
XRD en delay vdd sky130_fd_pr__res_high_po w=1 l=615 ; about 200 kohm
XCD delay vdd sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 ; 0.22 pF, 45 ns
XMTP fast delay vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds fast up while the gate slews
XMTN fast delay pbias pbias sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBY pbias fast gate pbias sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; carries the 1 mA boost at ss_cold
.ends tail

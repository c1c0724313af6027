.subckt buffer vdd vss en in out
* AC COUPLING AND SELF-BIAS
XCC in mid sky130_fd_pr__cap_mim_m3_1 w=8 l=8                 ; 128 fF, 20 times the inverter's input
XRF mid x vss sky130_fd_pr__res_high_po w=1 l=100             ; 33 kohm, corner far below 2.3 GHz

* FIRST INVERTER
* low-threshold devices, because a pfet_01v8 at ss_cold and 1.62 V has almost no overdrive
XMN1 x mid foot vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP1 x mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* POWER-DOWN
* With the tank idle the self-biased inverter would sit at its trip point and draw crowbar
* current, so en low opens its footer and holds x high, which leaves both inverters without a path.
XMF foot en vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; four times XMN1, so the trip point barely moves
XMH x en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SECOND INVERTER
XMN2 out x vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2 out x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends buffer

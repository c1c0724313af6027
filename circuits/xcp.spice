.subckt xcp ntail vss tankp tankn
* NMOS PAIR
* sized at ss_cold for 1.35 mA at Vgs 0.75 V, moderate inversion
XMN1 tankp tankn vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 m=16 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMN2 tankn tankp vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 m=16 ad=2.03 as=2.03 pd=14.58 ps=14.58

* PMOS PAIR
* twice the nfet width: wider pfets hold the tank common mode nearer vdd/2 but add capacitance that
* moves with the swing, and so with the tail current
* n-well on ntail, so there is no body effect on the headroom
XMP1 tankp tankn ntail ntail sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 m=32 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMP2 tankn tankp ntail ntail sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 m=32 ad=2.03 as=2.03 pd=14.58 ps=14.58
.ends xcp

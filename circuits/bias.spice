.subckt bias vdd vss iref en pbias

* ENABLE INVERTER
XMINP en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMINN en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MIRROR
XMN0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 5 uA/um, moderate inversion
XMN1 pbias iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 1:2, 100 uA into the diode
XMPD pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 1:30 replica of the tail

* ENABLE SWITCHES
XMSN iref en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sinks iref while off
XMSP pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BOOST TIMER
* The first stage copies the fast-start timer of the tail, an RC into an inverter that
* pulls down to a level equal to pbias, so both pulses end at the same fraction of
* their RC over corners. This RC is 1.5 times the tail's, so the boost always outlasts
* the bypass. The level comes from its own small diode, because the boost moves pbias
* as it ends and would feed back into the timer.
XMNR pref iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 ; 12.5 uA
XMPR pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; pbias density
XMSR pref en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRD en delay vss sky130_fd_pr__res_high_po w=1 l=770 ; about 250 kohm
XCD delay vss sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6 ; 0.27 pF, 68 ns
XMTP timer delay vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTN timer delay pref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* timer only falls to pref, which would leave a CMOS inverter half on at ff_hot, so the
* next stage is a pfet against a pull-down resistor
XMIP timer_b timer vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRPD timer_b vss vss sky130_fd_pr__res_high_po w=1 l=1500 ; about 490 kohm, 4 uA

* boost is en and timer, a NOR of en_b and timer_b
XMBP1 norx en_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP2 boost timer_b norx vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN1 boost en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN2 boost timer_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBIP boost_b boost vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBIN boost_b boost vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BOOST LEG
* A nine-fold copy of the mirror and diode joins pbias while boost is high, so the
* tail gate slews and settles ten times faster at the same Vsg. Its gate is switched
* rather than its drain, so no switch drop upsets the copy.
XMGS iref boost gboost vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; charges the boost gate in 3 ns at ss_cold
XMGR gboost boost_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB nboost gboost vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=36 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPB nboost pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 m=72 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBS nboost boost pbias vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends bias

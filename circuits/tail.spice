.subckt tail vdd vss pbias en ntail start
XMT drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 m=480 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; L = 2 um for supply rejection

* GATE FILTER
XRF1 pbias f1 vdd sky130_fd_pr__res_high_po w=0.35 l=1000
XRF2 f1 f2 vdd sky130_fd_pr__res_high_po w=0.35 l=1000
XRF3 f2 f3 vdd sky130_fd_pr__res_high_po w=0.35 l=1000
XRF4 f3 gate vdd sky130_fd_pr__res_high_po w=0.35 l=1000 ; 4 Mohm in all, narrow for less body capacitance
XCF gate vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=8 ; 10 pF beside the tail's own 50 pF

* ENABLE
XMIP en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; drives 2.4 pF of switch gate
XMIN en_b en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIP2 en_d en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN2 en_d en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CURRENT STEERING
* The tail runs whenever pbias is there. en only moves its current between the core and a dummy
* that sits near ntail's oscillating level, so the filtered gate never slews on enable. The
* dummy switch takes the later en_d, so the drain always has a path as en rises.
XMSC ntail en_b drain drain sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=80 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 25 to 35 mV at the tail current
XMSD dummy en_d drain drain sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; drop matters little while disabled
XMD dummy dummy vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 1.1 to 1.3 V at the tail current

* START TIMER
* A 1:480 copy of the tail charges the timer once the filtered gate has arrived, so power-up and
* a late reference current hold the bypass until the gate is there. en low empties the timer at
* once, and XRL empties it when the reference current is gone.
XMTC timer gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 6 uA
XCT timer vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19 ; 0.75 pF, about 110 ns
XMTR timer en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; empties 0.75 pF in under 1 ns
XRL timer vss vss sky130_fd_pr__res_high_po w=0.35 l=1000 ; about 1 Mohm
XMSP start timer vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN start timer vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; slow fall, so the bypass lets go gently

* BYPASS
XMBY pbias start gate vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 150 ohm against 60 pF
.ends tail

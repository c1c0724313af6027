.subckt bank tankp tankn b2 b1 b0 vbank vdd vss
* BINARY UNITS
XU2 tankp tankn b2 voff von vss bank_unit4
XU1 tankp tankn b1 voff von vss bank_unit2
XU0 tankp tankn b0 voff von vss bank_unit1

* OFF LEVEL
* A native follower copies vbank, filtered, onto the off nodes. The units draw up to 2 pC from
* it at each code change and the tank pushes as much back at enable, which would swing vbank
* by hundreds of millivolts for microseconds.
XRI vbank voffin vss sky130_fd_pr__res_high_po w=0.35 l=1000   ; 1 Mohm
XCI voffin vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50          ; 5 pF, 30 kHz
XMF vdd voffin voff vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.8 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.84 to 1.0 V over corners
XRF voff von vss sky130_fd_pr__res_high_po w=1 l=88.9        ; 29 kohm, 30 uA
XCO voff vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* ON LEVEL
* An on switch has vdd on its gate while the tank ripples its channel 10 to 20 mV below vss,
* which put 2.0 V across the oxide at 1.98 V. Its nodes therefore sit 50 mV up, on a tap of the
* follower's load, which tracks the follower's current.
XRO von vss vss sky130_fd_pr__res_high_po w=1 l=5.1          ; 1.7 kohm, 50 mV
XCN von vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* FIXED TRIM
* Brings code 000 at the least varactor to 1.66 pF (2.76 GHz at tt). It must shrink as the pairs
* grow. The two halves face opposite ways, so each tank node carries one bottom plate.
XCTP tankp tankn sky130_fd_pr__cap_mim_m3_1 w=12.82 l=14.2     ; 0.37 pF
XCTN tankn tankp sky130_fd_pr__cap_mim_m3_1 w=12.82 l=14.2
.ends bank

* UNITS
* The switch nodes are driven through res_high_po by the bit's inverse, so they sit at the on
* level when the unit is on and at the off level when it is off. There the tank swings them by
* about 0.5 V, which keeps the switch off and its junctions reverse biased. Small nfets pull
* them down at once when the unit turns on, because the charge that they would otherwise
* draw through the resistors moves the tank's common mode, and the varactor gates with it,
* for tens of nanoseconds.

.subckt bank_unit1 tankp tankn bit voff von vss
XCP tankp a sky130_fd_pr__cap_mim_m3_1 w=12.14 l=11.2  ; 0.28 pF, 1 LSB of 0.11 pF in series
XCN tankn b sky130_fd_pr__cap_mim_m3_1 w=12.14 l=11.2
XMS a bit b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=13 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 11.7 ohm on, unit Q 40 (27 at ss_hot)
XRA a bitb vss sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 kohm, switches in about 5 ns
XRB b bitb vss sky130_fd_pr__res_high_po w=0.35 l=20
XMDA a bit von vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB b bit von vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN bitb bit von vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP bitb bit voff voff sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends bank_unit1

.subckt bank_unit2 tankp tankn bit voff von vss
XCP tankp a sky130_fd_pr__cap_mim_m3_1 w=17.74 l=15.9  ; 0.58 pF, 2 LSB of 0.11 pF in series
XCN tankn b sky130_fd_pr__cap_mim_m3_1 w=17.74 l=15.9
XMS a bit b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=27 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 5.7 ohm on, unit Q 40
XRA a bitb vss sky130_fd_pr__res_high_po w=0.35 l=10 ; 10 kohm, switches in about 5 ns
XRB b bitb vss sky130_fd_pr__res_high_po w=0.35 l=10
XMDA a bit von vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB b bit von vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN bitb bit von vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP bitb bit voff voff sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends bank_unit2

.subckt bank_unit4 tankp tankn bit voff von vss
XCP tankp a sky130_fd_pr__cap_mim_m3_1 w=24.33 l=22.5  ; 1.11 pF, 4 LSB of 0.11 pF in series
XCN tankn b sky130_fd_pr__cap_mim_m3_1 w=24.33 l=22.5
XMS a bit b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=52 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 2.9 ohm on, unit Q 40
XRA a bitb vss sky130_fd_pr__res_high_po w=0.35 l=5 ; 5 kohm, switches in about 5 ns
XRB b bitb vss sky130_fd_pr__res_high_po w=0.35 l=5
XMDA a bit von vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the others, for four times their charge
XMDB b bit von vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN bitb bit von vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP bitb bit voff voff sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends bank_unit4

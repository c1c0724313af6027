.subckt bank tankp tankn b2 b1 b0 vdd vss
* BINARY UNITS
XU2 tankp tankn b2 vdd vss bank_unit4
XU1 tankp tankn b1 vdd vss bank_unit2
XU0 tankp tankn b0 vdd vss bank_unit1

* FIXED TRIM
* Brings code 000 at the least varactor to 1.71 pF. It must shrink as the pairs grow.
XCT tankp tankn sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2     ; 0.74 pF
.ends bank

* UNITS
* The switch nodes are driven through res_high_po by the bit's inverse, so they sit at vss
* when the unit is on and at vdd when it is off, where the junctions are reverse biased.

.subckt bank_unit1 tankp tankn bit vdd vss
XCP tankp a sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2  ; 0.25 pF, 1 LSB of 0.11 pF in series
XCN tankn b sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
XMS a bit b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 63 ohm on, unit Q about 40
XRA a bitb vss sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 kohm, switches in about 5 ns
XRB b bitb vss sky130_fd_pr__res_high_po w=0.35 l=20
XMIN bitb bit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP bitb bit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bank_unit1

.subckt bank_unit2 tankp tankn bit vdd vss
XCP tankp a sky130_fd_pr__cap_mim_m3_1 w=15.9 l=15.9  ; 0.5 pF, 2 LSB of 0.11 pF in series
XCN tankn b sky130_fd_pr__cap_mim_m3_1 w=15.9 l=15.9
XMS a bit b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 31 ohm on, unit Q about 40
XRA a bitb vss sky130_fd_pr__res_high_po w=0.35 l=10 ; 10 kohm, switches in about 5 ns
XRB b bitb vss sky130_fd_pr__res_high_po w=0.35 l=10
XMIN bitb bit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP bitb bit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bank_unit2

.subckt bank_unit4 tankp tankn bit vdd vss
XCP tankp a sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5  ; 1.0 pF, 4 LSB of 0.11 pF in series
XCN tankn b sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XMS a bit b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=48 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 15 ohm on, unit Q about 40
XRA a bitb vss sky130_fd_pr__res_high_po w=0.35 l=5 ; 5 kohm, switches in about 5 ns
XRB b bitb vss sky130_fd_pr__res_high_po w=0.35 l=5
XMIN bitb bit vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP bitb bit vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bank_unit4

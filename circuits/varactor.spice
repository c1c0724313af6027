.subckt varactor tankp tankn wellp welln vbank vdd vss
* GATE BIAS LEVEL
* A native follower copies vbank, filtered, onto vgb. It must sink the gates' charge when the
* tank common mode rises at enable, about 1.3 pC a gate, and stay quiet at 1 MHz.
XRI vbank vgbin vss sky130_fd_pr__res_high_po w=0.35 l=1000   ; 1 Mohm
XCI vgbin vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50            ; 5 pF, 30 kHz
XMF vdd vgbin vgb vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.8 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 0.81 to 0.95 V over corners
XRF vgb vss vss sky130_fd_pr__res_high_po w=1 l=47            ; 15 kohm, 60 uA
XCB vgb vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35              ; 2.5 pF

* COUPLING
* The 3 kohm gate resistors settle the gates in about 12 ns, so they follow the tank's common
* mode from code to code, and make less noise at 1 MHz than a large resistor with its pole below
* the offset. They cost about 4 % of the coil's conductance.
XCP tankp gp sky130_fd_pr__cap_mim_m3_1 w=35 l=35             ; 2.5 pF
XCN tankn gn sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XRP vgb gp vss sky130_fd_pr__res_high_po w=1 l=9.2            ; 3 kohm
XRN vgb gn vss sky130_fd_pr__res_high_po w=1 l=9.2

* ACCUMULATION PAIR
* p+ source and drain on vss, 1 um fingers in rows with n-taps between them. Each side's n-well
* is its own island, tapped to wellp or welln. The well's spreading resistance to vtune is in
* varwell, beside the core, because Magic extracts no well resistance.
XMVP vss gp vss wellp sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=150 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.17 pF of span
XMVN vss gn vss welln sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=150 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends varactor

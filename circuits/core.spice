.include xcp.spice
.include tail.spice
.include varactor.spice
.include bank.spice

.subckt core vdd vss pbias vbank en wellp welln b2 b1 b0 tankp tankn
Xxcp ntail vss tankp tankn xcp
Xtail vdd vss pbias en ntail start tail
Xvaractor tankp tankn wellp welln vbank vdd vss varactor
Xbank tankp tankn b2 b1 b0 vbank vdd vss bank
.ends core

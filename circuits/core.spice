.include xcp.spice
.include tail.spice
.include varactor.spice
.include bank.spice

.subckt core vdd vss pbias en vtune b2 b1 b0 tankp tankn
Xxcp ntail vss tankp tankn xcp
Xtail vdd pbias en ntail tail
Xvaractor tankp tankn vtune vss varactor
Xbank tankp tankn b2 b1 b0 vdd vss bank
.ends core

* core as the schematic has it, with its blocks
.subckt core vdd vss pbias vbank en wellp welln b2 b1 b0 tankp tankn
Xxcp ntail vss tankp tankn xcp
Xtail vdd vss pbias en ntail start tail
.ends core

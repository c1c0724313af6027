.include core.spice
.include bias.spice
.include buffer.spice
.include coil.spice
.include varwell.spice

.subckt vco vdd vss iref en vtune b2 b1 b0 outp outn
Xbias vdd vss iref pbias vbank bias
Xcore vdd vss pbias vbank en wellp welln b2 b1 b0 tankp tankn core
Xvarwell wellp welln vtune varwell
Xcoil tankp tankn coil
Xbufp vdd vss en tankp outp buffer
Xbufn vdd vss en tankn outn buffer
.ends vco

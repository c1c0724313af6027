.include core.spice
.include bias.spice
.include buffer.spice
.include coil.spice

.subckt vco vdd vss iref en vtune b2 b1 b0 outp outn
Xbias vdd vss iref en pbias bias
Xcore vdd vss pbias en vtune b2 b1 b0 tankp tankn core
Xcoil tankp tankn coil
Xbufp vdd vss tankp outp buffer
Xbufn vdd vss tankn outn buffer
.ends vco

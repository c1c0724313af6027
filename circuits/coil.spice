.subckt coil tankp tankn
* 2 nH differential, Q = 10 at 2.45 GHz as a parallel loss. Off-core and outside the kit, so ideal.
L1 tankp tankn 2n
R1 tankp tankn 308
.ends coil

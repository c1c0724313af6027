* LC test fixture with a slow node under its capacitance (not part of the IP)

* The coil returns through a slow node, 1 nF and 100 ohm to ground (100 ns, about 245 cycles).
* A packet's charge settles on that node and raises the tank capacitance by 20 %/V of it,
* so each packet detunes the tank until the node drains. The slow part adds
* -w*0.2*100n*2.1103p*0.7716/(1n + 2.1103p) = -0.25 to the ISF of the tank, a c0 of -0.50.
.subckt lcslow out
L1 tank slow 2n ic=0
C1 tank 0 2.1103p
Bdetune tank 0 I=0.2*V(slow)*2.1103p*ddt(V(tank))
Cslow slow 0 1n
Rslow slow 0 100
R1 tank slow 308
B1 tank slow I=-2m*tanh(V(tank,slow)/0.15)
Rout tank out 1
.ends

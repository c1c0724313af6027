* LC test fixture for the ISF pipeline (not part of the IP)

* tanh negative conductance holds 0.7716 V peak
.subckt lcfixture out
L1 tank 0 2n ic=0
C1 tank 0 2.1103p
R1 tank 0 308
B1 tank 0 I=-2m*tanh(V(tank)/0.15)
Rout tank out 1
.ends

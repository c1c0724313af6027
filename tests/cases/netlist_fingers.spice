* three fingers of one pfet (one with source and drain swapped), a MIM and its plate wiring
.subckt cell a b g vdd
X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=2 pd=10 as=0 ps=0 w=10 l=2
X1 b g a vdd sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=3 ps=12 w=10 l=2
X2 a g b vdd sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=0 ps=0 w=10 l=2
X3 a b sky130_fd_pr__cap_mim_m3_1 l=35 w=35
C0 a b 120f
C1 a vdd 2.5e-15
.ends

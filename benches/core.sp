* Pith-Tank core alone: negative conductance at 2.45 GHz, band code 100, vtune = vdd/2
.include ../circuits/core.spice
.include ../circuits/bias.spice
.include ../circuits/varwell.spice
.include ../circuits/coil.spice

* SUPPLY AND PINS
vsup sup 0 {vdd}
rsup sup vdd 0.5
cdec vdd 0 200p
vcore vdd vddcore 0
vref refsup 0 {vdd}
iref refsup iref {iref}
rref refsup iref 1meg
ven enr 0 {vdd}
ren enr en 1k
vtun tunr 0 {vdd/2}
rtun tunr vtune 1k
ctun vtune 0 50p
vb2 b2r 0 {vdd}
rb2 b2r b2 1k
rb1 b1 0 1k
rb0 b0 0 1k

xbias vdd 0 iref pbias vbank bias
xcore vddcore 0 pbias vbank en wellp welln b2 b1 b0 tankp tankn core
xvarwell wellp welln vtune varwell
xcoil tankp tankn coil

* TEST CURRENT
itest tankn tankp dc 0 ac 1

.control
set num_threads=1
let rp = 308

* BIAS POINT
op
let op_tail_ma = 1000 * i(vcore)
let op_vdiff_mv = 1000 * (v(tankp) - v(tankn))
let op_ok = (op_tail_ma gt 1) and (op_tail_ma lt 6) and (abs(op_vdiff_mv) lt 1)
echo "core: tail $&op_tail_ma mA, tank offset $&op_vdiff_mv mV, converged $&op_ok"

* NEGATIVE CONDUCTANCE
* Re(Y) of the tank holds the coil's 1/Rp, which is taken out. A bias point outside its range
* reads zero.
ac lin 1 2.45e9 2.45e9
let ytank = 1 / (v(tankp) - v(tankn))
let gm_rp = op1.op_ok * rp * (1 / rp - real(ytank))
let tail_ma = op1.op_tail_ma

* TANK CAPACITANCE
* Differential, from Im(Y) with the coil's 2 nH taken out
let omega = 2 * 3.14159265358979 * 2.45e9
let tank_pf = op1.op_ok * 1e12 * (imag(ytank) + 1 / (omega * 2e-9)) / omega
echo "tail_ma = $&tail_ma"
echo "tank_pf = $&tank_pf"
echo "gm_rp = $&gm_rp"
.endc
.end

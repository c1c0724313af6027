* Pith-Tank start-up and negative conductance at band code 100
.include ../circuits/vco.spice

* SUPPLY AND PINS
vsup sup 0 {vdd}
rsup sup vdd 0.5
cdec vdd 0 200p
vcore vdd vddcore 0
vbias vdd vddbias 0
vref refsup 0 {vdd}
iref refsup iref {iref}
rref refsup iref 1meg
* en is high for the operating point and rises at 1 ns in the transient
ven enr 0 dc {vdd} pulse(0 {vdd} 1n 100p 100p 1 2)
ren enr en 1k
vtun tunr 0 {vdd/2}
rtun tunr vtune 1k
ctun vtune 0 50p
vb2 b2r 0 {vdd}
rb2 b2r b2 1k
rb1 b1 0 1k
rb0 b0 0 1k

* VCO BLOCKS
* the core and bias have their own supply branches so that their currents can be read
xbias vddbias 0 iref en pbias bias
xcore vddcore 0 pbias en vtune b2 b1 b0 tankp tankn core
xcoil tankp tankn coil
xbufp vdd 0 tankp outp buffer
xbufn vdd 0 tankn outn buffer

* NEXT STAGE
* divide-by-2 input, about 20 fF
xlnp lp outp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlpp lp outp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlnn ln outn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlpn ln outn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* TEST CURRENT AND START-UP KICK
* itest is zero outside the ac analysis
itest tankn tankp dc 0 ac 1
* coil noise 4kT/Rp = 5.4e-23 A^2/Hz sampled every 10 ps
ikick tankp tankn dc 0 trrandom(2 10p 0 1.64u 0)

.control
set num_threads=1
let rp = 308
let vhalf = @vsup[dc] / 2

* BIAS POINT
op
let op_tail_ma = 1000 * i(vcore)
let op_vdiff_mv = 1000 * (v(tankp) - v(tankn))
let op_vsd_v = v(vddcore) - v(xcore.ntail)
let op_gate_v = v(xcore.xtail.gate)
let op_ok = (op_tail_ma gt 1) and (op_tail_ma lt 6) and (abs(op_vdiff_mv) lt 1) and (op_vsd_v gt 0) and (op_vsd_v lt v(vddcore))
echo "op: tail $&op_tail_ma mA, Vsd $&op_vsd_v V, tank offset $&op_vdiff_mv mV, converged $&op_ok"

* NEGATIVE CONDUCTANCE
* Re(Y) of the tank holds the coil's 1/Rp, which is taken out.
ac lin 1 2.45e9 2.45e9
let ytank = 1 / (v(tankp) - v(tankn))
let gm_rp_raw = rp * (1 / rp - real(ytank))
let gm_rp = op1.op_ok * gm_rp_raw
set gm_rp = "$&gm_rp"

* START-UP
save v(tankp) v(tankn) v(en) v(vddcore) v(xcore.ntail) v(xcore.xtail.gate) i(vcore) i(vbias)
tran 5p 300n 0 5p
let vd = v(tankp) - v(tankn)
let vsd = v(vddcore) - v(xcore.ntail)
meas tran vdmax max vd from=250n to=300n
meas tran vdearly max vd from=250n to=275n
meas tran vdlate max vd from=275n to=300n
meas tran ten when v(en)=vhalf rise=1
let v90 = 0.9 * vdmax
meas tran trise90 when vd=v90 rise=1
meas tran vsdavg avg vsd from=250n to=300n
meas tran icore avg i(vcore) from=250n to=300n
let tail_vsd_v = vsdavg
let tail_ma = 1000 * icore
meas tran ibias avg i(vbias) from=250n to=300n
let bias_ma = 1000 * ibias

* The late window counts as final only when the tank oscillates, its peak has stopped
* moving and the tail gate sits within 3 mV of its operating point, because the gate
* filter would take tens of microseconds to remove a larger error. Otherwise t90 reads 999 ns.
meas tran vgate avg v(xcore.xtail.gate) from=250n to=300n
let gate_error_mv = 1000 * (vgate - op1.op_gate_v)
let settled = (vdmax gt 0.3) and (abs(vdlate / vdearly - 1) lt 0.02) and (abs(gate_error_mv) lt 3)
let t90_ns = settled * (trise90 - ten) * 1e9 + (1 - settled) * 999
echo "late window: peak $&vdearly then $&vdlate V, tail gate $&gate_error_mv mV from its operating point, settled $&settled"

echo "gm_rp = $gm_rp"
echo "t90_ns = $&t90_ns"
echo "tail_vsd_v = $&tail_vsd_v"
echo "tail_ma = $&tail_ma"
echo "bias_ma = $&bias_ma"
.endc
.end

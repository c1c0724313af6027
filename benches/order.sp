* Pith-Tank band order: codes 011 and 100 at vtune = vdd/2
.include ../circuits/vco.spice

* SUPPLY AND PINS
vsup sup 0 {vdd}
rsup sup vdd 0.5
cdec vdd 0 200p
vref refsup 0 {vdd}
iref refsup iref {iref}
rref refsup iref 1meg
ven enr 0 pulse(0 {vdd} 1n 100p 100p 1 2)
ren enr en 1k
vtun tunr 0 {vdd/2}
rtun tunr vtune 1k
ctun vtune 0 50p

* BAND CODES
* 011 up to 195 ns, then 100. All three bits switch together, the bank's slowest step.
vb2 b2r 0 pwl(0 0 195n 0 195.1n {vdd})
vb1 b1r 0 pwl(0 {vdd} 195n {vdd} 195.1n 0)
vb0 b0r 0 pwl(0 {vdd} 195n {vdd} 195.1n 0)
rb2 b2r b2 1k
rb1 b1r b1 1k
rb0 b0r b0 1k

xvco vdd 0 iref en vtune b2 b1 b0 outp outn vco

* NEXT STAGE
* divide-by-2 input, about 20 fF
xlnp lp outp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlpp lp outp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlnn ln outn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlpn ln outn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* START-UP KICK
ikick xvco.tankn xvco.tankp pulse(0 2m 5n 50p 50p 200p 1)

.control
set num_threads=1
save v(xvco.tankp) v(xvco.tankn) v(xvco.pbias) v(xvco.xcore.xtail_gate)
save v(xvco.xcore.xvaractor_gp) v(xvco.xcore.xvaractor_gn) v(xvco.xcore.xvaractor_vgb)
tran 5p 234n 0 5p
let vd = v(xvco.tankp) - v(xvco.tankn)
let gate = v(xvco.xcore.xtail_gate) - v(xvco.pbias)
let errp = v(xvco.xcore.xvaractor_gp) - v(xvco.xcore.xvaractor_vgb)
let errn = v(xvco.xcore.xvaractor_gn) - v(xvco.xcore.xvaractor_vgb)

* READINGS
* 24 whole cycles from 180 ns at code 011 and from 220 ns at code 100. The start timer holds
* the gates for up to 150 ns after enable, and the code step takes up to 20 ns to settle. Each
* window must close before the next code step or the end of the run, even at 2.1 GHz.
compose tstart values 180n 220n
compose tstop values 195n 234n
let freq = vector(2)
let gerr = vector(2)
let verr = vector(2)
let ok = 1
let r = 0
while r lt 2
  let ts = tstart[r]
  let t1 = -1
  let t2 = -1
  let meang = 1
  let meanp = 1
  let meann = 1
  meas tran t1 when vd=0 rise=1 td=$&ts
  meas tran t2 when vd=0 rise=25 td=$&ts
  meas tran meang avg gate from=$&t1 to=$&t2
  meas tran meanp avg errp from=$&t1 to=$&t2
  meas tran meann avg errn from=$&t1 to=$&t2
  if t1 lt ts or t2 le t1 or t2 gt tstop[r]
    let ok = 0
    echo "order: measure failed at reading $&r"
  end
  let freq[r] = 24 / (t2 - t1) / 1e9
  let gerr[r] = 1000 * meang
  let verr[r] = 1000 * meanp
  if abs(meann) gt abs(meanp)
    let verr[r] = 1000 * meann
  end
  let r = r + 1
end

* FIGURES
* The frequencies are printed whether or not the gates have settled. Each settling error is
* the larger of the two readings, judged on a row of its own.
let f011_ghz = freq[0]
let f100_ghz = freq[1]
let msb_step_mhz = 1000 * (f011_ghz - f100_ghz)
let gate011 = gerr[0]
let gate100 = gerr[1]
let vgate011 = verr[0]
let vgate100 = verr[1]
echo "order: code 011 tail gate error $&gate011 mV varactor gate error $&vgate011 mV"
echo "order: code 100 tail gate error $&gate100 mV varactor gate error $&vgate100 mV"
let gate_error_mv = gate011
if abs(gate100) gt abs(gate011)
  let gate_error_mv = gate100
end
let vgate_error_mv = vgate011
if abs(vgate100) gt abs(vgate011)
  let vgate_error_mv = vgate100
end
if ok = 1
  echo "f011_ghz = $&f011_ghz"
  echo "f100_ghz = $&f100_ghz"
  echo "msb_step_mhz = $&msb_step_mhz"
  echo "gate_error_mv = $&gate_error_mv"
  echo "vgate_error_mv = $&vgate_error_mv"
end
.endc
.end

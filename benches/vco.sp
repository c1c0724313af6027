* Pith-Tank VCO at band code 100 and vtune = vdd/2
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
vb2 b2r 0 {vdd}
rb2 b2r b2 1k
rb1 b1 0 1k
rb0 b0 0 1k

xvco vdd 0 iref en vtune b2 b1 b0 outp outn vco

* NEXT STAGE
* divide-by-2 input, about 20 fF
xlnp lp outp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlpp lp outp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlnn ln outn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlpn ln outn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* START-UP KICK
* A 2 mA, 200 ps pulse rings the tank up, as in the tune bench. A noise kick sets a breakpoint
* every 10 ps for the whole run, which takes the step to about 2 ps and doubles the CPU time.
ikick xvco.tankn xvco.tankp pulse(0 2m 5n 50p 50p 200p 1)

.control
set num_threads=1
let vsupply = @vsup[dc]
save v(xvco.tankp) v(xvco.tankn) v(outp) i(vsup) v(xvco.pbias) v(xvco.xcore.xtail_gate)
save v(xvco.xcore.xvaractor_gp) v(xvco.xcore.xvaractor_gn) v(xvco.xcore.xvaractor_vgb)
tran 5p 260n 0 5p
let vd = v(xvco.tankp) - v(xvco.tankn)

* SETTLING
* The filtered tail gate settles on pbias and the varactor gates on vgb, averaged over 120 whole
* cycles. Figures read while either is further off than 1 mV or 2 mV are withheld.
meas tran cycle_start when vd=0 rise=1 td=200n
meas tran cycle_stop when vd=0 rise=121 td=200n
meas tran gate avg v(xvco.xcore.xtail_gate) from=$&cycle_start to=$&cycle_stop
meas tran pbias avg v(xvco.pbias) from=$&cycle_start to=$&cycle_stop
meas tran vgp avg v(xvco.xcore.xvaractor_gp) from=$&cycle_start to=$&cycle_stop
meas tran vgn avg v(xvco.xcore.xvaractor_gn) from=$&cycle_start to=$&cycle_stop
meas tran vgb avg v(xvco.xcore.xvaractor_vgb) from=$&cycle_start to=$&cycle_stop
let gate_error_mv = 1000 * (gate - pbias)
let vgate_error_mv = 1000 * (vgp - vgb)
if abs(vgn - vgb) gt abs(vgp - vgb)
  let vgate_error_mv = 1000 * (vgn - vgb)
end
let settled = (abs(gate_error_mv) le 1) and (abs(vgate_error_mv) le 2)
echo "gate_error_mv = $&gate_error_mv"
echo "vgate_error_mv = $&vgate_error_mv"

meas tran tfirst when vd=0 rise=1 td=200n
meas tran tlast when vd=0 rise=41 td=200n
let freq_ghz = 40 / (tlast - tfirst) / 1e9
meas tran vdmax max vd from=200n to=260n
meas tran vdmin min vd from=200n to=260n
let amp_v = (vdmax - vdmin) / 2
meas tran outmax max v(outp) from=200n to=260n
meas tran outmin min v(outp) from=200n to=260n
let vhalf = vsupply / 2
let swing_pct = 100 * (outmax - outmin) / vsupply
meas tran isup avg i(vsup) from=200n to=260n
let idd_ma = -1000 * isup
meas tran trise when v(outp)=vhalf rise=1 td=200n
meas tran tfall when v(outp)=vhalf fall=1 td=trise
meas tran trise2 when v(outp)=vhalf rise=2 td=200n
let duty_pct = 100 * (tfall - trise) / (trise2 - trise)

if settled
  echo "freq_ghz = $&freq_ghz"
  echo "amp_v = $&amp_v"
  echo "swing_pct = $&swing_pct"
  echo "idd_ma = $&idd_ma"
  echo "duty_pct = $&duty_pct"
else
  echo "vco: the filtered gates have not settled, so no figure is read"
end
.endc
.end

* Pith-Tank start-up, negative conductance and tail gate noise at band code 100
.include ../circuits/vco.spice

* CASES
* supply: 1 steady, 0 ramped from 0 V over 100 ns
* reference: 1 steady, 0 off until 1 ns (source and its own supply)
* pattern: en rises at 1 ns, falls at 200 ns and rises again at 230 ns
* tied: en follows the supply
* kick1, kick2: which of the two noise kicks is on
.param supply=1 reference=1 pattern=1 tied=0 kick1=1 kick2=0
.param tref={supply < 0.5 ? 101n : 2n}

* SUPPLY AND PINS
vsup sup 0 dc {vdd} pwl(0 {supply*vdd} 1n {supply*vdd} 101n {vdd})
rsup sup vdd 0.5
cdec vdd 0 200p
vcore vdd vddcore 0
vbias vdd vddbias 0
vref refsup 0 dc {vdd} pwl(0 {supply*reference*vdd} 1n {supply*reference*vdd} {tref} {vdd})
iref refsup iref dc {iref} pwl(0 {supply*reference*iref} 1n {supply*reference*iref} {tref} {iref})
rref refsup iref 1meg
* en is high in the operating point of the ac and noise analyses
ven enr enmid dc {vdd} pwl(0 0 1n 0 1.1n {pattern*vdd} 200n {pattern*vdd} 200.1n 0 230n 0 230.1n {pattern*vdd})
ventie enmid 0 dc 0 pwl(0 {tied*supply*vdd} 1n {tied*supply*vdd} 101n {tied*vdd})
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
xbias vddbias 0 iref pbias vbank bias
xcore vddcore 0 pbias vbank en wellp welln b2 b1 b0 tankp tankn core
xvarwell wellp welln vtune varwell
xcoil tankp tankn coil
xbufp vdd 0 en tankp outp buffer
xbufn vdd 0 en tankn outn buffer

* NEXT STAGE
* divide-by-2 input, about 20 fF
xlnp lp outp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlpp lp outp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlnn ln outn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlpn ln outn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* TEST CURRENT AND START-UP KICKS
* itest is zero outside the ac analysis. Both kicks model the coil noise 4kT/Rp = 5.4e-23 A^2/Hz
* sampled every 10 ps. They draw alternate numbers from one random stream, so the run with the
* second kick starts from another noise sequence than the run with the first. Every sample is a
* breakpoint, after which ngspice restarts its step at a tenth of the gap, so the control section
* stops both kicks once the tank has grown far above the noise and the runs then take 10 ps
* steps. Up to there each kick draws the numbers that it drew over the whole run.
itest tankn tankp dc 0 ac 1
ikick1 tankp tankn dc 0 trrandom(2 10p 0 {kick1*1.64u} 0)
ikick2 tankp tankn dc 0 trrandom(2 10p 0 {kick2*1.64u} 0)

* TAIL NOISE COPY
* A second bias and tail on their own supply, with the tail's output held, for the noise current
* of each device at 1 MHz.
vnsup nsup 0 {vdd}
vnref nref 0 {vdd}
inref nref niref {iref}
rnref nref niref 1meg
xnbias nsup 0 niref npbias nvbank bias
xntail nsup 0 npbias nsup nntail nstart tail
vhold nntail 0 {vdd/2}
hsense nsense 0 vhold 1
vnoisein noisein 0 dc 0 ac 1
rnoisein noisein 0 1meg

.control
set num_threads=1
let rp = 308
let vhalf = @vsup[dc] / 2

* KICK SETTINGS
* Both kicks stop and restart together, so that they keep drawing in pairs. With the first kick
* restarted alone, the second kick's run drew the first kick's numbers one sample late.
compose quiet values 2 1 0 0 0
compose noisy values 2 10p 0 1.64u 0
compose silent values 2 10p 0 0 0

* BIAS POINT
op
let op_tail_ma = 1000 * i(vcore)
let op_vdiff_mv = 1000 * (v(tankp) - v(tankn))
let op_vsd_v = v(vddcore) - v(xcore.xtail_drain)
let op_ok = (op_tail_ma gt 1) and (op_tail_ma lt 6) and (abs(op_vdiff_mv) lt 1) and (op_vsd_v gt 0) and (op_vsd_v lt v(vddcore))
echo "op: tail $&op_tail_ma mA, Vsd $&op_vsd_v V, tank offset $&op_vdiff_mv mV, converged $&op_ok"

* NEGATIVE CONDUCTANCE
* Re(Y) of the tank holds the coil's 1/Rp, which is taken out.
ac lin 1 2.45e9 2.45e9
let ytank = 1 / (v(tankp) - v(tankn))
let gm_rp_raw = rp * (1 / rp - real(ytank))
let gm_rp = op1.op_ok * gm_rp_raw
set gm_rp = "$&gm_rp"
set op_vsd_v = "$&op1.op_vsd_v"

* EN RISING AND A 30 NS LOW PULSE
* t90 counts only when the late window is final: the tank oscillates, its peak and the tail
* current have stopped moving and the tail gate sits within 3 mV of pbias, because the filter
* would take hundreds of microseconds to remove a larger error, and the bypass has opened before
* the window starts. Otherwise it reads 999 ns.
* The kick is on until 30 ns and from 10 ns before en rises again to 259 ns. A t90 reads 999 ns
* if the tank is below half of its final amplitude when its kick stops.
save v(tankp) v(tankn) v(en) v(pbias) v(vddcore) v(xcore.ntail) v(xcore.xtail_drain) v(xcore.xtail_gate) v(xcore.start) i(vcore) i(vbias) i(vsup)
stop when time > 30n
tran 10p 430n 0 10p
alter @ikick1[trrandom] = quiet
alter @ikick2[trrandom] = quiet
delete all
stop when time > 220n
resume
alter @ikick1[trrandom] = noisy
alter @ikick2[trrandom] = silent
delete all
stop when time > 259n
resume
alter @ikick1[trrandom] = quiet
alter @ikick2[trrandom] = quiet
delete all
resume
let vd = v(tankp) - v(tankn)
meas tran close_a max vd from=28n to=30n
meas tran close_b max vd from=257n to=259n
let gate_error = v(xcore.xtail_gate) - v(pbias)
meas tran idle_a avg i(vsup) from=0.2n to=0.9n
meas tran ten_a when v(en)=vhalf rise=1
meas tran ten_b when v(en)=vhalf rise=2
meas tran tstart_a when v(xcore.start)=vhalf fall=1
meas tran tstart_b when v(xcore.start)=vhalf fall=2
meas tran peak_a max vd from=160n to=200n
meas tran early_a max vd from=160n to=180n
meas tran late_a max vd from=180n to=200n
meas tran ifirst_a avg i(vcore) from=160n to=180n
meas tran ilast_a avg i(vcore) from=180n to=200n
meas tran gate_a avg gate_error from=160n to=200n
meas tran peak_b max vd from=390n to=430n
meas tran early_b max vd from=390n to=410n
meas tran late_b max vd from=410n to=430n
meas tran ifirst_b avg i(vcore) from=390n to=410n
meas tran ilast_b avg i(vcore) from=410n to=430n
meas tran gate_b avg gate_error from=390n to=430n
let v90_a = 0.9 * peak_a
let v90_b = 0.9 * peak_b
meas tran rise_a when vd=v90_a rise=1
meas tran rise_b when vd=v90_b rise=1 td=ten_b
let settled_a = (peak_a gt 0.3) and (close_a gt 0.5 * peak_a) and (abs(late_a / early_a - 1) lt 0.02) and (abs(ilast_a / ifirst_a - 1) lt 0.02) and (abs(gate_a) lt 3m) and (tstart_a lt 160n)
let settled_b = (peak_b gt 0.3) and (close_b gt 0.5 * peak_b) and (abs(late_b / early_b - 1) lt 0.02) and (abs(ilast_b / ifirst_b - 1) lt 0.02) and (abs(gate_b) lt 3m) and (tstart_b lt 390n)
let t90_a = settled_a * (rise_a - ten_a) * 1e9 + (1 - settled_a) * 999
let t90_b = settled_b * (rise_b - ten_b) * 1e9 + (1 - settled_b) * 999
let vsd = v(vddcore) - v(xcore.xtail_drain)
let drop = v(xcore.xtail_drain) - v(xcore.ntail)
meas tran vsd_a avg vsd from=160n to=200n
meas tran drop_a avg drop from=160n to=200n
meas tran ntail_a avg v(xcore.ntail) from=160n to=200n
let middle = (v(tankp) + v(tankn)) / 2
meas tran middle_a avg middle from=160n to=200n
meas tran ibias_a avg i(vbias) from=160n to=200n
let idle_ma = -1000 * idle_a
let start_ns = (tstart_a - ten_a) * 1e9
let gate_error_a_mv = 1000 * gate_a
let gate_error_b_mv = 1000 * gate_b
let tail_vsd_v = vsd_a
let switch_drop_mv = 1000 * drop_a
let tail_ma = 500 * (ifirst_a + ilast_a)
let bias_ma = 1000 * ibias_a
let ntail_osc = ntail_a
echo "en rising: peak $&peak_a V, late drift $&early_a to $&late_a V, tail gate $&gate_error_a_mv mV from pbias, settled $&settled_a"
echo "30 ns low pulse: peak $&peak_b V, late drift $&early_b to $&late_b V, tail gate $&gate_error_b_mv mV from pbias, settled $&settled_b"
set t90_a = "$&t90_a"
set t90_b = "$&t90_b"
set gate_error_a_mv = "$&gate_error_a_mv"
set gate_error_b_mv = "$&gate_error_b_mv"
set tail_vsd_v = "$&tail_vsd_v"
set switch_drop_mv = "$&switch_drop_mv"
set tail_ma = "$&tail_ma"
set bias_ma = "$&bias_ma"
set idle_ma = "$&idle_ma"
set start_ns = "$&start_ns"
set ntail_osc = "$&ntail_osc"
set tank_cm_v = "$&middle_a"
destroy all

* SECOND KICK
alterparam kick1=0
alterparam kick2=1
reset
save v(tankp) v(tankn) v(en) v(pbias) v(xcore.xtail_gate) v(xcore.start) i(vcore)
stop when time > 30n
tran 10p 200n 0 10p
alter @ikick1[trrandom] = quiet
alter @ikick2[trrandom] = quiet
delete all
resume
meas tran tstart when v(xcore.start)=vhalf fall=1
let vd = v(tankp) - v(tankn)
meas tran close max vd from=28n to=30n
let gate_error = v(xcore.xtail_gate) - v(pbias)
meas tran ten when v(en)=vhalf rise=1
meas tran peak max vd from=160n to=200n
meas tran early max vd from=160n to=180n
meas tran late max vd from=180n to=200n
meas tran ifirst avg i(vcore) from=160n to=180n
meas tran ilast avg i(vcore) from=180n to=200n
meas tran gate avg gate_error from=160n to=200n
let v90 = 0.9 * peak
meas tran rise when vd=v90 rise=1
let settled = (peak gt 0.3) and (close gt 0.5 * peak) and (abs(late / early - 1) lt 0.02) and (abs(ilast / ifirst - 1) lt 0.02) and (abs(gate) lt 3m) and (tstart lt 160n)
let t90_kick2 = settled * (rise - ten) * 1e9 + (1 - settled) * 999
set t90_kick2 = "$&t90_kick2"
destroy all

* SUPPLY RAMP AND LATE REFERENCE
* The supply ramps from 0 V over 100 ns with en tied to it, or the reference and its supply
* start at 1 ns with en high. The time runs from 1 ns to 90 % of the final amplitude, and counts
* only with the same late-window checks. The kick stops at 300 ns (ramp) and 200 ns (reference).
alterparam kick1=1
alterparam kick2=0
alterparam pattern=0
alterparam tied=1
alterparam supply=0
reset
save v(tankp) v(tankn) v(pbias) v(xcore.xtail_gate) v(xcore.start) i(vcore)
stop when time > 300n
tran 10p 500n 0 10p
alter @ikick1[trrandom] = quiet
alter @ikick2[trrandom] = quiet
delete all
resume
meas tran tstart when v(xcore.start)=vhalf fall=1
let vd = v(tankp) - v(tankn)
meas tran close max vd from=298n to=300n
let gate_error = v(xcore.xtail_gate) - v(pbias)
meas tran peak max vd from=420n to=500n
meas tran early max vd from=420n to=460n
meas tran late max vd from=460n to=500n
meas tran ifirst avg i(vcore) from=420n to=460n
meas tran ilast avg i(vcore) from=460n to=500n
meas tran gate avg gate_error from=420n to=500n
let v90 = 0.9 * peak
meas tran rise when vd=v90 rise=1
let settled = (peak gt 0.3) and (close gt 0.5 * peak) and (abs(late / early - 1) lt 0.02) and (abs(ilast / ifirst - 1) lt 0.02) and (abs(gate) lt 3m) and (tstart lt 420n)
let settle_ramp_ns = settled * (rise - 1n) * 1e9 + (1 - settled) * 999
let gate_error_ramp_mv = 1000 * gate
set settle_ramp_ns = "$&settle_ramp_ns"
set gate_error_ramp_mv = "$&gate_error_ramp_mv"
destroy all

alterparam supply=1
alterparam reference=0
reset
save v(tankp) v(tankn) v(pbias) v(xcore.xtail_gate) v(xcore.start) i(vcore) i(vsup)
stop when time > 200n
tran 10p 420n 0 10p
alter @ikick1[trrandom] = quiet
alter @ikick2[trrandom] = quiet
delete all
resume
meas tran tstart when v(xcore.start)=vhalf fall=1
let vd = v(tankp) - v(tankn)
meas tran close max vd from=198n to=200n
let gate_error = v(xcore.xtail_gate) - v(pbias)
meas tran ioff avg i(vsup) from=0.2n to=0.9n
meas tran peak max vd from=340n to=420n
meas tran early max vd from=340n to=380n
meas tran late max vd from=380n to=420n
meas tran ifirst avg i(vcore) from=340n to=380n
meas tran ilast avg i(vcore) from=380n to=420n
meas tran gate avg gate_error from=340n to=420n
let v90 = 0.9 * peak
meas tran rise when vd=v90 rise=1
let settled = (peak gt 0.3) and (close gt 0.5 * peak) and (abs(late / early - 1) lt 0.02) and (abs(ilast / ifirst - 1) lt 0.02) and (abs(gate) lt 3m) and (tstart lt 340n)
let settle_iref_ns = settled * (rise - 1n) * 1e9 + (1 - settled) * 999
let gate_error_iref_mv = 1000 * gate
let noref_ma = -1000 * ioff
set settle_iref_ns = "$&settle_iref_ns"
set gate_error_iref_mv = "$&gate_error_iref_mv"
set noref_ma = "$&noref_ma"
destroy all

* POWER-DOWN
* en and the reference both low
alterparam reference=0
alterparam tied=0
reset
save i(vsup)
tran 10p 5n 0 10p
meas tran ioff avg i(vsup) from=4n to=5n
let off_ua = -1e6 * ioff
set off_ua = "$&off_ua"
destroy all

* TAIL GATE NOISE
* The copy's output is held at the oscillating ntail. The filter resistors' noise current at
* 1 MHz is compared with the tail's own channel noise.
alterparam reference=1
alterparam tied=0
alterparam pattern=1
reset
alter vhold dc = $ntail_osc
noise v(nsense) vnoisein lin 1 1meg 1meg 1
setplot noise1
let filter = onoise_r.xntail.xrf1.rbody^2 + onoise_r.xntail.xrf1.rhead^2
let filter = filter + onoise_r.xntail.xrf2.rbody^2 + onoise_r.xntail.xrf2.rhead^2
let filter = filter + onoise_r.xntail.xrf3.rbody^2 + onoise_r.xntail.xrf3.rhead^2
let filter = filter + onoise_r.xntail.xrf4.rbody^2 + onoise_r.xntail.xrf4.rhead^2
let channel = onoise.m.xntail.xmt.msky130_fd_pr__pfet_01v8^2
let filter_noise_db = 10 * log10(filter / channel)
let tail_noise_pa = 1e12 * sqrt(channel)

* KICK AGREEMENT
let kick1 = $t90_a
let kick2 = $t90_kick2
let fastest = kick1
if kick2 lt kick1
  let fastest = kick2
end
let kick_spread_pct = 100 * abs(kick1 - kick2) / fastest

echo "gm_rp = $gm_rp"
echo "t90_ns = $t90_a"
echo "t90_ns = $t90_b"
echo "t90_ns = $t90_kick2"
echo "t90_kick1_ns = $t90_a"
echo "t90_kick2_ns = $t90_kick2"
echo "kick_spread_pct = $&kick_spread_pct"
echo "settle_ramp_ns = $settle_ramp_ns"
echo "settle_iref_ns = $settle_iref_ns"
echo "gate_error_mv = $gate_error_a_mv"
echo "gate_error_mv = $gate_error_b_mv"
echo "gate_error_mv = $gate_error_ramp_mv"
echo "gate_error_mv = $gate_error_iref_mv"
echo "tail_vsd_v = $tail_vsd_v"
echo "op_vsd_v = $op_vsd_v"
echo "switch_drop_mv = $switch_drop_mv"
echo "tank_cm_v = $tank_cm_v"
echo "tail_ma = $tail_ma"
echo "bias_ma = $bias_ma"
echo "start_ns = $start_ns"
echo "disabled_ma = $idle_ma"
echo "noref_ma = $noref_ma"
echo "off_ua = $off_ua"
echo "filter_noise_db = $&filter_noise_db"
echo "tail_noise_pa = $&tail_noise_pa"
.endc
.end

* Pith-Tank tuning range: every band code at vtune = 0 and vtune = vdd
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
vtun tunr 0 0
rtun tunr vtune 1k
ctun vtune 0 50p
* BAND CODES
* One transient for each end of vtune. Code 000 has 140 ns to start, then the code steps every
* 32 ns and each segment is measured over its last 11 ns.
vb0 b0r 0 pwl(0 0 172n 0 172.1n {vdd} 204n {vdd} 204.1n 0 236n 0 236.1n {vdd} 268n {vdd} 268.1n 0 300n 0 300.1n {vdd} 332n {vdd} 332.1n 0 364n 0 364.1n {vdd})
vb1 b1r 0 pwl(0 0 204n 0 204.1n {vdd} 268n {vdd} 268.1n 0 332n 0 332.1n {vdd})
vb2 b2r 0 pwl(0 0 268n 0 268.1n {vdd})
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
* coil noise 4kT/Rp = 5.4e-23 A^2/Hz sampled every 10 ps
ikick xvco.tankp xvco.tankn dc 0 trrandom(2 10p 0 1.64u 0)

.control
set num_threads=1
let vsupply = @vsup[dc]
let nset = 16
let fr = vector(16)
let am = vector(16)
let vg = vector(16)
let ok = 1
let iv = 0
while iv < 2
  let vt = iv * vsupply
  alter vtun dc = $&vt
  save v(xvco.tankp) v(xvco.tankn) v(xvco.xcore.xvaractor.gp) v(xvco.xcore.xvaractor.gn) v(vtune)
  tran 5p 396n 0 5p
  let vd = v(xvco.tankp) - v(xvco.tankn)
  let sp = abs(v(xvco.xcore.xvaractor.gp) - v(vtune))
  let sn = abs(v(xvco.xcore.xvaractor.gn) - v(vtune))
  let code = 0
  while code < 8
    let k = iv * 8 + code
    let tseg = 140n + 32n * code
    let tm = tseg + 21n
    let te = tseg + 32n
    let tfirst = -1
    let tlast = -1
    let vdmax = -1
    let vdmin = 1
    let spmax = -1
    let snmax = -1
    meas tran tfirst when vd=0 rise=1 td=$&tm
    meas tran tlast when vd=0 rise=21 td=$&tm
    meas tran vdmax max vd from=$&tm to=$&te
    meas tran vdmin min vd from=$&tm to=$&te
    meas tran spmax max sp from=$&tm to=$&te
    meas tran snmax max sn from=$&tm to=$&te
    if tfirst < 0 or tlast <= tfirst or tlast > te or vdmax < 0 or spmax < 0 or snmax < 0
      let ok = 0
      echo "tune: measure failed at code $&code vtune $&vt"
    end
    let fr[k] = 20 / (tlast - tfirst) / 1e9
    let am[k] = (vdmax - vdmin) / 2
    let vg[k] = spmax
    if snmax > spmax
      let vg[k] = snmax
    end
    let fk = fr[k]
    let ak = am[k]
    let gk = vg[k]
    echo "tune: code $&code vtune $&vt freq $&fk GHz amp $&ak V vgs $&gk V"
    let code = code + 1
  end
  destroy $curplot
  let iv = iv + 1
end
if ok = 1
  let fmin_ghz = vecmin(fr)
  let fmax_ghz = vecmax(fr)
  let amp_min_v = vecmin(am)
  let amp_max_v = vecmax(am)
  let vgs_max_v = vecmax(vg)
  let ov = vector(7)
  let c = 0
  while c < 7
    let hi = fr[c + 1]
    if fr[c + 9] > hi
      let hi = fr[c + 9]
    end
    let lo = fr[c]
    if fr[c + 8] < lo
      let lo = fr[c + 8]
    end
    let ov[c] = (hi - lo) * 1000
    let c = c + 1
  end
  let overlap_mhz = vecmin(ov)
  echo "fmin_ghz = $&fmin_ghz"
  echo "fmax_ghz = $&fmax_ghz"
  echo "overlap_mhz = $&overlap_mhz"
  echo "amp_min_v = $&amp_min_v"
  echo "amp_max_v = $&amp_max_v"
  echo "vgs_max_v = $&vgs_max_v"
end
.endc
.end

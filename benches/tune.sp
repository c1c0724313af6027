* Pith-Tank tuning: every band code at 9 vtune points from 0 to vdd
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

* TUNING AND BAND CODES
* One transient. Code 000 at vtune = 0 is read once the varactor gates have settled from
* enable. The code then steps every 14 ns in Gray order, so that one unit switches at a time,
* with 13 ns more after the MSB turns on. vtune steps by vdd/8 together with the return to
* code 000, and the gates get 72 ns to settle from it. Each reading covers 8 cycles at the end of
* its segment.
vtun tunr 0 pwl(0 0 301n {vdd*0/8} 301.1n {vdd*1/8} 484n {vdd*1/8} 484.1n {vdd*2/8} 667n {vdd*2/8} 667.1n {vdd*3/8} 850n {vdd*3/8} 850.1n {vdd*4/8} 1033n {vdd*4/8} 1033.1n {vdd*5/8} 1216n {vdd*5/8} 1216.1n {vdd*6/8} 1399n {vdd*6/8} 1399.1n {vdd*7/8} 1582n {vdd*7/8} 1582.1n {vdd*8/8})
rtun tunr vtune 100
ctun vtune 0 50p
vb0 b0r 0 pwl(0 0 190n 0 190.1n {vdd} 218n {vdd} 218.1n 0 259n 0 259.1n {vdd} 287n {vdd} 287.1n 0 373n 0 373.1n {vdd} 401n {vdd} 401.1n 0 442n 0 442.1n {vdd} 470n {vdd} 470.1n 0 556n 0 556.1n {vdd} 584n {vdd} 584.1n 0 625n 0 625.1n {vdd} 653n {vdd} 653.1n 0 739n 0 739.1n {vdd} 767n {vdd} 767.1n 0 808n 0 808.1n {vdd} 836n {vdd} 836.1n 0 922n 0 922.1n {vdd} 950n {vdd} 950.1n 0 991n 0 991.1n {vdd} 1019n {vdd} 1019.1n 0 1105n 0 1105.1n {vdd} 1133n {vdd} 1133.1n 0 1174n 0 1174.1n {vdd} 1202n {vdd} 1202.1n 0 1288n 0 1288.1n {vdd} 1316n {vdd} 1316.1n 0 1357n 0 1357.1n {vdd} 1385n {vdd} 1385.1n 0 1471n 0 1471.1n {vdd} 1499n {vdd} 1499.1n 0 1540n 0 1540.1n {vdd} 1568n {vdd} 1568.1n 0 1654n 0 1654.1n {vdd} 1682n {vdd} 1682.1n 0 1723n 0 1723.1n {vdd} 1751n {vdd} 1751.1n 0)
vb1 b1r 0 pwl(0 0 204n 0 204.1n {vdd} 273n {vdd} 273.1n 0 387n 0 387.1n {vdd} 456n {vdd} 456.1n 0 570n 0 570.1n {vdd} 639n {vdd} 639.1n 0 753n 0 753.1n {vdd} 822n {vdd} 822.1n 0 936n 0 936.1n {vdd} 1005n {vdd} 1005.1n 0 1119n 0 1119.1n {vdd} 1188n {vdd} 1188.1n 0 1302n 0 1302.1n {vdd} 1371n {vdd} 1371.1n 0 1485n 0 1485.1n {vdd} 1554n {vdd} 1554.1n 0 1668n 0 1668.1n {vdd} 1737n {vdd} 1737.1n 0)
vb2 b2r 0 pwl(0 0 232n 0 232.1n {vdd} 301n {vdd} 301.1n 0 415n 0 415.1n {vdd} 484n {vdd} 484.1n 0 598n 0 598.1n {vdd} 667n {vdd} 667.1n 0 781n 0 781.1n {vdd} 850n {vdd} 850.1n 0 964n 0 964.1n {vdd} 1033n {vdd} 1033.1n 0 1147n 0 1147.1n {vdd} 1216n {vdd} 1216.1n 0 1330n 0 1330.1n {vdd} 1399n {vdd} 1399.1n 0 1513n 0 1513.1n {vdd} 1582n {vdd} 1582.1n 0 1696n 0 1696.1n {vdd})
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
* A 2 mA, 200 ps pulse rings the tank up at once. A noise kick would set a breakpoint every
* 10 ps for the whole run and triple its CPU time.
ikick xvco.tankn xvco.tankp pulse(0 2m 5n 50p 50p 200p 1)

.control
set num_threads=1
let vsupply = @vsup[dc]

* READINGS
* end of each reading window, its band code and its vtune point
compose tend values 190n 204n 218n 232n 259n 273n 287n 301n 373n 387n 401n 415n 442n 456n 470n 484n 556n 570n 584n 598n 625n 639n 653n 667n 739n 753n 767n 781n 808n 822n 836n 850n 922n 936n 950n 964n 991n 1005n 1019n 1033n 1105n 1119n 1133n 1147n 1174n 1188n 1202n 1216n 1288n 1302n 1316n 1330n 1357n 1371n 1385n 1399n 1471n 1485n 1499n 1513n 1540n 1554n 1568n 1582n 1654n 1668n 1682n 1696n 1723n 1737n 1751n 1765n
compose tcode values 0 1 3 2 6 7 5 4 0 1 3 2 6 7 5 4 0 1 3 2 6 7 5 4 0 1 3 2 6 7 5 4 0 1 3 2 6 7 5 4 0 1 3 2 6 7 5 4 0 1 3 2 6 7 5 4 0 1 3 2 6 7 5 4 0 1 3 2 6 7 5 4
compose tpoint values 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 2 2 2 2 2 2 2 2 3 3 3 3 3 3 3 3 4 4 4 4 4 4 4 4 5 5 5 5 5 5 5 5 6 6 6 6 6 6 6 6 7 7 7 7 7 7 7 7 8 8 8 8 8 8 8 8
let npoint = 9
let fr = vector(72)
let am = vector(72)
let vg = vector(72)
let ox = vector(72)
let gerr = vector(72)
let vt = vector(9)
let iv = 0
while iv lt npoint
  let vt[iv] = iv * vsupply / 8
  let iv = iv + 1
end

save v(xvco.tankp) v(xvco.tankn) v(b0) v(b1) v(b2)
save v(xvco.xcore.xvaractor_gp) v(xvco.xcore.xvaractor_gn) v(xvco.xcore.xvaractor_vgb)
save v(xvco.wellp) v(xvco.welln)
save v(xvco.xcore.xbank_xu0_a) v(xvco.xcore.xbank_xu0_b) v(xvco.xcore.xbank_xu1_a)
save v(xvco.xcore.xbank_xu1_b) v(xvco.xcore.xbank_xu2_a) v(xvco.xcore.xbank_xu2_b)
tran 5p 1765n 0 5p
let vd = v(xvco.tankp) - v(xvco.tankn)
let gp = v(xvco.xcore.xvaractor_gp)
let gn = v(xvco.xcore.xvaractor_gn)
let vgb = v(xvco.xcore.xvaractor_vgb)
let errp = gp - vgb
let errn = gn - vgb

* THIN OXIDE
* Varactor gates to their wells and to source and drain on vss, bank switch gates to both
* channel ends. The switch bodies sit on vss and see no more than the supply.
let ov1 = abs(gp - v(xvco.wellp))
let ov2 = abs(gn - v(xvco.welln))
let ov3 = abs(gp)
let ov4 = abs(gn)
let ob1 = abs(v(b0) - v(xvco.xcore.xbank_xu0_a))
let ob2 = abs(v(b0) - v(xvco.xcore.xbank_xu0_b))
let ob3 = abs(v(b1) - v(xvco.xcore.xbank_xu1_a))
let ob4 = abs(v(b1) - v(xvco.xcore.xbank_xu1_b))
let ob5 = abs(v(b2) - v(xvco.xcore.xbank_xu2_a))
let ob6 = abs(v(b2) - v(xvco.xcore.xbank_xu2_b))

let ok = 1
let r = 0
while r lt 72
  let code = tcode[r]
  let k = tpoint[r] * 8 + code
  let te = tend[r]
  let tm = te - 5n
  let t1 = -1
  let t2 = -1
  let vdmax = -1
  let vdmin = 1
  let meanp = 1
  let meann = 1
  meas tran t1 when vd=0 rise=1 td=$&tm
  meas tran t2 when vd=0 rise=9 td=$&tm
  meas tran vdmax max vd from=$&tm to=$&te
  meas tran vdmin min vd from=$&tm to=$&te
  meas tran meanp avg errp from=$&t1 to=$&t2
  meas tran meann avg errn from=$&t1 to=$&t2
  let mvar = -1
  foreach node ov1 ov2 ov3 ov4
    let mx = -1
    meas tran mx max $node from=$&tm to=$&te
    if mx lt 0
      let ok = 0
    end
    if mx gt mvar
      let mvar = mx
    end
  end
  let mox = mvar
  foreach node ob1 ob2 ob3 ob4 ob5 ob6
    let mx = -1
    meas tran mx max $node from=$&tm to=$&te
    if mx lt 0
      let ok = 0
    end
    if mx gt mox
      let mox = mx
    end
  end
  if t1 lt 0 or t2 le t1 or t2 gt te or vdmax lt 0 or mvar lt 0
    let ok = 0
    echo "tune: measure failed at reading $&r"
  end
  let fr[k] = 8 / (t2 - t1) / 1e9
  let am[k] = (vdmax - vdmin) / 2
  let vg[k] = mvar
  let ox[k] = mox
  let gerr[k] = 1000 * abs(meanp)
  if abs(meann) gt abs(meanp)
    let gerr[k] = 1000 * abs(meann)
  end
  let ip = tpoint[r]
  let vk = vt[ip]
  let fk = fr[k]
  let ak = am[k]
  let xk = ox[k]
  let gk = gerr[k]
  echo "tune: vtune $&vk code $&code freq $&fk GHz amp $&ak V oxide $&xk V gate error $&gk mV"
  let r = r + 1
end

* FIGURES
* The gates must have settled at every reading, or no figure is printed.
let vgate_error_mv = vecmax(gerr)
echo "vgate_error_mv = $&vgate_error_mv"
if vgate_error_mv gt 2
  let ok = 0
  echo "tune: varactor gates not settled"
end
if ok = 1
  let fmin_ghz = vecmin(fr)
  let fmax_ghz = vecmax(fr)
  let amp_min_v = vecmin(am)
  let amp_max_v = vecmax(am)
  let vgs_max_v = vecmax(vg)
  let oxide_max_v = vecmax(ox)

  * overlap of adjacent codes over the whole vtune range
  let ov = vector(7)
  let c = 0
  while c lt 7
    let hi = -1
    let lo = 100
    let iv = 0
    while iv lt npoint
      if fr[iv * 8 + c + 1] gt hi
        let hi = fr[iv * 8 + c + 1]
      end
      if fr[iv * 8 + c] lt lo
        let lo = fr[iv * 8 + c]
      end
      let iv = iv + 1
    end
    let ov[c] = (hi - lo) * 1000
    let c = c + 1
  end
  let overlap_mhz = vecmin(ov)

  * local Kvco inside 0.2 V to vdd - 0.2 V, and moves against the tuning direction
  let kmin = 1e9
  let kmax = 0
  let rev = 0
  let c = 0
  while c lt 8
    let dir = 1
    if fr[(npoint - 1) * 8 + c] lt fr[c]
      let dir = -1
    end
    let iv = 1
    while iv lt npoint
      let df = fr[iv * 8 + c] - fr[(iv - 1) * 8 + c]
      let kv = abs(df) * 1000 / (vt[iv] - vt[iv - 1])
      if vt[iv - 1] ge 0.2 and vt[iv] le vsupply - 0.2
        if kv lt kmin
          let kmin = kv
        end
        if kv gt kmax
          let kmax = kv
        end
      end
      if -df * dir * 1000 gt rev
        let rev = -df * dir * 1000
      end
      let iv = iv + 1
    end
    let c = c + 1
  end
  let kvco_min_mhz_per_v = kmin
  let kvco_max_mhz_per_v = kmax
  let reversal_mhz = rev
  echo "fmin_ghz = $&fmin_ghz"
  echo "fmax_ghz = $&fmax_ghz"
  echo "overlap_mhz = $&overlap_mhz"
  echo "amp_min_v = $&amp_min_v"
  echo "amp_max_v = $&amp_max_v"
  echo "kvco_min_mhz_per_v = $&kvco_min_mhz_per_v"
  echo "kvco_max_mhz_per_v = $&kvco_max_mhz_per_v"
  echo "reversal_mhz = $&reversal_mhz"
  echo "vgs_max_v = $&vgs_max_v"
  echo "oxide_max_v = $&oxide_max_v"
end
.endc
.end

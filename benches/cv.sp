* Pith-Tank varactor C-V: the varactor block alone, small-signal differential capacitance at 2.45 GHz
.include ../circuits/varactor.spice
.param vcm=0.65 ; tank common mode while oscillating
vcmp tp 0 dc {vcm} ac 0.5
vcmn tn 0 dc {vcm} ac -0.5
vtun vtune 0 0
vsupref vsref 0 {vdd}
xvar tp tn vtune 0 varactor
.control
set num_threads=1
let vsupply = @vsupref[dc]
let npt = 19
let cv = vector(19)
let vt = vector(19)
let i = 0
while i < npt
  let v = i * vsupply / (npt - 1)
  alter vtun dc = $&v
  ac lin 1 2.45e9 2.45e9
  let cc = imag(i(vcmp)) * (-1) / (2 * 3.14159265358979 * 2.45e9)
  let cv[i] = cc * 1e15
  let vt[i] = v
  let ci = cv[i]
  echo "cv: vtune $&v C $&ci fF"
  destroy $curplot
  let i = i + 1
end
let cmax = vecmax(cv)
let cmin = vecmin(cv)
let cv_span_ff = cmax - cmin
let c0 = cv[0]
let cn = cv[18]
let dir = 1
if cn < c0
  let dir = -1
end
* REVERSAL
let rev = 0
let run = c0
let j = 1
while j < npt
  let cj = cv[j]
  let d = (run - cj) * dir
  if d > rev
    let rev = d
  end
  if (cj - run) * dir > 0
    let run = cj
  end
  let j = j + 1
end
let cv_reversal_ff = rev
* MIDPOINT
let half = (c0 + cn) / 2
let cv_mid_v = -1
let j = 1
while j < npt
  let ca = cv[j - 1] - half
  let cb = cv[j] - half
  if cv_mid_v < 0
    if ca * cb <= 0
      let va = vt[j - 1]
      let vb = vt[j]
      let cv_mid_v = va + (vb - va) * ca / (ca - cb)
    end
  end
  let j = j + 1
end
echo "cv_mid_v = $&cv_mid_v"
echo "cv_span_ff = $&cv_span_ff"
echo "cv_reversal_ff = $&cv_reversal_ff"
.endc
.end

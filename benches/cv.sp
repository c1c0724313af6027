* Pith-Tank varactor C-V: the varactor block alone, small-signal differential capacitance and Q at 2.45 GHz
.include ../circuits/varactor.spice
.include ../circuits/varwell.spice
.param vcm=0.58 ; tank common mode while oscillating, 0.57 to 0.58 V over the corners
vcmp tp 0 dc {vcm} ac 0.5
vcmn tn 0 dc {vcm} ac -0.5
vtun vtune 0 0
vsupref vdd 0 {vdd}

* BANK LEVEL
* 25 uA into 44 kohm, as the bias makes it
vbanksrc vbs 0 1.1
rbank vbs vbank 44k

xvar tp tn wellp welln vbank vdd 0 varactor
xwell wellp welln vtune varwell
.control
set num_threads=1
let vsupply = @vsupref[dc]
let npt = 19
let cv = vector(19)
let vt = vector(19)
let i = 0
while i lt npt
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
if cn lt c0
  let dir = -1
end

* REVERSAL
let rev = 0
let run = c0
let j = 1
while j lt npt
  let cj = cv[j]
  let d = (run - cj) * dir
  if d gt rev
    let rev = d
  end
  if (cj - run) * dir gt 0
    let run = cj
  end
  let j = j + 1
end
let cv_reversal_ff = rev

* MIDPOINT
let half = (c0 + cn) / 2
let cv_mid_v = -1
let j = 1
while j lt npt
  let ca = cv[j - 1] - half
  let cb = cv[j] - half
  if cv_mid_v lt 0
    if ca * cb le 0
      let va = vt[j - 1]
      let vb = vt[j]
      let cv_mid_v = va + (vb - va) * ca / (ca - cb)
    end
  end
  let j = j + 1
end

* Q AT THE MIDPOINT
* The well resistance is the only loss in the block that the kit does not model.
let cv_q_mid = -1
if cv_mid_v ge 0
  alter vtun dc = $&cv_mid_v
  ac lin 1 2.45e9 2.45e9
  let y = i(vcmp)
  let cv_q_mid = abs(imag(y) / real(y))
end
echo "cv_mid_v = $&cv_mid_v"
echo "cv_span_ff = $&cv_span_ff"
echo "cv_reversal_ff = $&cv_reversal_ff"
echo "cv_q_mid = $&cv_q_mid"
.endc
.end

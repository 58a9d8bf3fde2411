s2d_offset: bq_s2d offset as delta-VBE, from a straight-line fit over -40, 27 and 105 C

.param tk = 300.15
xdut vdd 0 iin vinp vinn vcms bq_s2d
vsup vdd 0 {vdd}
iin iin 0 dc {2u * tk / 300.15}
* IBAUX into VCMS: 0.5 uA PTAT, as from bq_ptat
ibx vdd vcms dc {0.5u * tk / 300.15}

* tight tolerances: x is about 50 mV and its intercept is read to a few uV
.option reltol=1e-6 abstol=1e-16 vntol=1e-10

.control
let tc = vector(3)
let xs = vector(3)
let tc[0] = -40
let tc[1] = 27
let tc[2] = 105
let k = 0
while k < 3
  let tkv = tc[k] + 273.15
  alterparam tk = $&tkv
  reset
  let tcv = tc[k]
  option temp = $&tcv
  op
  let iinv = 2e-6 * tkv / 300.15
  let rp = (v(vinp) - v(vcms)) / @r.xdut.xrpa.rbody[i]
  let rn = (v(vcms) - v(vinn)) / @r.xdut.xrna.rbody[i]
  let rl = (rp + rn) / 2
  let dvbe = 8.617333e-5 * ln(8) * tkv
  let xs[k] = dvbe * (v(vinp) - v(vinn)) / (2 * iinv * rl)
  let k = k + 1
end
* least squares over T in kelvin
let tkk = tc + 273.15
let tm = mean(tkk)
let xm = mean(xs)
let sxy = mean((tkk - tm) * (xs - xm))
let sxx = mean((tkk - tm) * (tkk - tm))
let slope = sxy / sxx
let icpt = xm - slope * tm
let vos_uv = icpt * 1e6
echo "vos_uv = $&vos_uv"
.endc
.end

dac_gain: bq_dac gain at codes 0, 31, 32, 63 against 2 (0.92 + 0.0025 code)

.param code = 32
xdut vdd 0 iin iout t5 t4 t3 t2 t1 t0 bq_dac
vsup vdd 0 {vdd}
iin vdd iin dc 1u
vout sin iout 0
xs2d vdd 0 sin vinp vinn vcms bq_s2d
* IBAUX into VCMS
ibx vdd vcms dc 0.5u
* code bits as 1.8 V logic
vt5 t5 0 {vdd * (floor(code/32) - 2*floor(code/64))}
vt4 t4 0 {vdd * (floor(code/16) - 2*floor(code/32))}
vt3 t3 0 {vdd * (floor(code/8) - 2*floor(code/16))}
vt2 t2 0 {vdd * (floor(code/4) - 2*floor(code/8))}
vt1 t1 0 {vdd * (floor(code/2) - 2*floor(code/4))}
vt0 t0 0 {vdd * (code - 2*floor(code/2))}

.control
let errmax = 0
foreach c 0 31 32 63
  alterparam code = $c
  reset
  op
  let g = i(vout) / 1u
  let gi = 2 * (0.92 + 0.0025 * $c)
  let e = abs(g - gi) / gi * 100
  if e > errmax
    let errmax = e
  end
  echo "gain_c$c = $&g"
  destroy all
end
echo "err_max_pct = $&errmax"
.endc
.end

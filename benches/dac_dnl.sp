dac_dnl: bq_dac carry DNL at code 31 -> 32, per mismatch sample

.param code = 32
xdut vdd 0 iin iout t5 t4 t3 t2 t1 t0 bq_dac
vsup vdd 0 {vdd}
iin vdd iin dc 1u
vout sin iout 0
xs2d vdd 0 sin vinp vinn vcms bq_s2d
* IBAUX into VCMS
ibx vdd vcms dc 0.5u
vt5 t5 0 {vdd * (floor(code/32) - 2*floor(code/64))}
vt4 t4 0 {vdd * (floor(code/16) - 2*floor(code/32))}
vt3 t3 0 {vdd * (floor(code/8) - 2*floor(code/16))}
vt2 t2 0 {vdd * (floor(code/4) - 2*floor(code/8))}
vt1 t1 0 {vdd * (floor(code/2) - 2*floor(code/4))}
vt0 t0 0 {vdd * (code - 2*floor(code/2))}

.control
let ic = vector(4)
let k = 0
foreach c 0 31 32 63
  alterparam code = $c
  reset
  op
  let ic[k] = i(vout)
  let k = k + 1
end
let lsb = (ic[3] - ic[0]) / 63
let carry_dnl_lsb = (ic[2] - ic[1]) / lsb - 1
let lsb_na = lsb * 1e9
echo "lsb_na = $&lsb_na"
echo "carry_dnl_lsb = $&carry_dnl_lsb"
.endc
.end

s2d_headroom: least VDS - VDsat over the output stacks of bq_dac and bq_s2d, codes 0 and 63

.param code = 0
vsup vdd 0 {vdd}
xptat vdd 0 iptat ib1 ib2 vcms bq_ptat
* bias outputs into diodes, as in their consumers
xd1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac vdd 0 iptat idac t5 t4 t3 t2 t1 t0 bq_dac
xs2d vdd 0 idac vinp vinn vcms bq_s2d
vt5 t5 0 {vdd * (floor(code/32) - 2*floor(code/64))}
vt4 t4 0 {vdd * (floor(code/16) - 2*floor(code/32))}
vt3 t3 0 {vdd * (floor(code/8) - 2*floor(code/16))}
vt2 t2 0 {vdd * (floor(code/4) - 2*floor(code/8))}
vt1 t1 0 {vdd * (floor(code/2) - 2*floor(code/4))}
vt0 t0 0 {vdd * (code - 2*floor(code/2))}

.control
let worst = 10
let nbad = 0
foreach c 0 63
  alterparam code = $c
  reset
  op
  let vin = v(vinp) - v(vinn)
  if vin < 0.1
    let nbad = nbad + 1
  end
* stacked mirrors (bq_s2d): the top device of each stack, the one that must saturate
  let m = vector(11)
  let m[0] = @m.xdac.xmf.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xmf.msky130_fd_pr__nfet_01v8[vdsat]
  let m[1] = @m.xdac.xmco.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdac.xmco.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m[2] = @m.xdac.xb5.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xb5.msky130_fd_pr__nfet_01v8[vdsat]
  let m[3] = @m.xdac.xb4.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xb4.msky130_fd_pr__nfet_01v8[vdsat]
  let m[4] = @m.xdac.xb3.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xb3.msky130_fd_pr__nfet_01v8[vdsat]
  let m[5] = abs(@m.xs2d.xmp0z.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs2d.xmp0z.msky130_fd_pr__pfet_01v8[vdsat])
  let m[6] = abs(@m.xs2d.xmp0c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs2d.xmp0c.msky130_fd_pr__pfet_01v8[vdsat])
  let m[7] = abs(@m.xs2d.xmpaz.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs2d.xmpaz.msky130_fd_pr__pfet_01v8[vdsat])
  let m[8] = abs(@m.xs2d.xmpac.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs2d.xmpac.msky130_fd_pr__pfet_01v8[vdsat])
  let m[9] = @m.xs2d.xmnaz.msky130_fd_pr__nfet_01v8[vds] - @m.xs2d.xmnaz.msky130_fd_pr__nfet_01v8[vdsat]
  let m[10] = @m.xs2d.xmnac.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xs2d.xmnac.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let mm = vecmin(m)
  if mm < worst
    let worst = mm
  end
  let mmv = mm * 1000
  let mv = m * 1000
  echo "code $c: vin $&vin, vinp $&v(vinp), vinn $&v(vinn), vcms $&v(vcms), idac $&v(idac) vcd $&v(xs2d.vcd) gs $&v(xs2d.gs) vbs $&v(xs2d.vbs)"
  echo "code $c margins mV (MF MCO B5 B4 B3 MP0 MP0C MPA MPAC MNA MNAC): $&mv"
  destroy all
end
let margin_mv = worst * 1000
if nbad = 0
  echo "margin_mv = $&margin_mv"
end
.endc
.end

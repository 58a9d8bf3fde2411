ptat_offset: bq_ptat loop offset as delta-VBE, from a straight-line fit over -40, 27 and 105 C

xdut vdd 0 o1 o2 o3 o4 bq_ptat
vsup vdd 0 {vdd}
* outputs into NMOS diodes, as their consumers take them
vm1 o1 l1 0
xl1 l1 l1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xl2 o2 o2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xl3 o3 o3 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.73 as=0.73 pd=5.58 ps=5.58
xl4 o4 o4 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.73 as=0.73 pd=5.58 ps=5.58
.nodeset v(xdut.g)={vdd-1.4} v(xdut.x2)={vdd-1.3} v(xdut.d)={vdd-1.3} v(xdut.a)=0.68 v(xdut.b)=0.68
+ v(xdut.e2)=0.57 v(xdut.t)=0.15 v(xdut.xs)=0 v(xdut.xsb)={vdd} v(xdut.vbn)=0.6 v(xdut.vb6)=0.6

* tight tolerances: x is about 50 mV and its intercept is read to a few uV
.option reltol=1e-6 abstol=1e-16 vntol=1e-10

.control
* temperature sweeps from 27 C out to each end: every point starts from the one before
save i(vm1) v(xdut.a) v(xdut.b) v(xdut.e2) v(xdut.xs) @r.xdut.xr1a.rbody[i]
dc temp 27 105 26
let n1 = length(v(xdut.a))
let xhot = i(vm1)[n1-1] * (v(xdut.b)[n1-1] - v(xdut.e2)[n1-1]) / @r.xdut.xr1a.rbody[i][n1-1]
let xmid = i(vm1)[0] * (v(xdut.b)[0] - v(xdut.e2)[0]) / @r.xdut.xr1a.rbody[i][0]
let bad1 = vecmax(abs(v(xdut.a) - v(xdut.b))) gt 2e-3
let bad1 = bad1 + (vecmax(v(xdut.xs)) gt 0.2) + (vecmin(i(vm1)) lt 0.3e-6)
set s_hot = "$&xhot"
set s_mid = "$&xmid"
set s_bad1 = "$&bad1"
dc temp 27 -40 -33.5
let n2 = length(v(xdut.a))
let xcold = i(vm1)[n2-1] * (v(xdut.b)[n2-1] - v(xdut.e2)[n2-1]) / @r.xdut.xr1a.rbody[i][n2-1]
let nbad = vecmax(abs(v(xdut.a) - v(xdut.b))) gt 2e-3
let nbad = nbad + (vecmax(v(xdut.xs)) gt 0.2) + (vecmin(i(vm1)) lt 0.3e-6) + $s_bad1
let tkk = vector(3)
let xs = vector(3)
let tkk[0] = -40 + 273.15
let tkk[1] = 27 + 273.15
let tkk[2] = 105 + 273.15
let xs[0] = xcold
let xs[1] = $s_mid
let xs[2] = $s_hot
let tm = mean(tkk)
let xm = mean(xs)
let sxy = mean((tkk - tm) * (xs - xm))
let sxx = mean((tkk - tm) * (tkk - tm))
let slope = sxy / sxx
let icpt = xm - slope * tm
* x is (kT/q) ln 64 plus offset: the offset as the 1 : 8 dVBE of the budget is half of it
let vos_x_uv = icpt * 1e6
let vos_uv = vos_x_uv * ln(8) / ln(64)
if nbad = 0
  echo "vos_x_uv = $&vos_x_uv"
  echo "vos_uv = $&vos_uv"
else
  echo "ptat_offset: an operating point off balance or with the start-up on: no figure"
end
.endc
.end

ptat_loop: bq_ptat amplifier loop gain and phase margin, broken at the amplifier output

xdut vdd 0 o1 o2 o3 o4 bq_ptat
vsup vdd 0 {vdd}
* outputs into NMOS diodes, as their consumers take them
xl1 o1 o1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xl2 o2 o2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xl3 o3 o3 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.73 as=0.73 pd=5.58 ps=5.58
xl4 o4 o4 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.73 as=0.73 pd=5.58 ps=5.58
* probe: + on the mirror side, - on the amplifier side
vz xdut.g xdut.ga dc 0 ac 1
iz 0 xdut.g dc 0 ac 0
.nodeset v(xdut.g)={vdd-1.4} v(xdut.ga)={vdd-1.4} v(xdut.x2)={vdd-1.3} v(xdut.d)={vdd-1.3}
+ v(xdut.a)=0.68 v(xdut.b)=0.68 v(xdut.e2)=0.57 v(xdut.t)=0.15 v(xdut.xs)=0 v(xdut.xsb)={vdd}
+ v(xdut.vbn)=0.6 v(xdut.vb6)=0.6

.control
* open the tap
alter @r.xdut.xrg.rsky130_fd_pr__res_generic_po[resistance] = 1e15
op
let xs = v(xdut.xs)
set s_xs = "$&xs"
ac dec 40 0.1 100meg
let tv = -v(xdut.ga) / v(xdut.g)
alter vz acmag = 0
alter iz acmag = 1
ac dec 40 0.1 100meg
let ti = i(vz) / (1 - i(vz))
let tt = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(tt)
let tph = 180 / pi * cph(tt)
meas ac t0_db find tdb at=1
meas ac f_unity when tdb=0 cross=1
meas ac ph_unity find tph when tdb=0 cross=1
let pm_deg = 180 + ph_unity
let xsv = $s_xs
echo "loop_dc_db = $&t0_db"
echo "f_unity_hz = $&f_unity"
if (t0_db > 20) & (xsv < 0.2)
  echo "pm_deg = $&pm_deg"
end
.endc
.end

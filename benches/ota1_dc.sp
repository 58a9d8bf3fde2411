ota1_dc: bq_ota1 open-loop DC gain, outputs at VCMO
vdd vdd 0 {vdd}
vcmo cmo 0 0.8
* PTAT bias, 1.0 uA at 27 C
bib vdd ib i = 1e-6*(temper + 273.15)/300.15
* static P1, chopper straight
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vch chop 0 0
vchb chopb 0 {vdd}

xdut vdd 0 inp inn op on ib cmo p1 p2 p1b p2b chop chopb bq_ota1

* DC feedback through 1e15 H, AC input through 1 F
lfp on inp 1e15
lfn op inn 1e15
vin vi 0 dc 0 ac 1
ein vin2 0 vi 0 -1
cip vi inp 1
cin vin2 inn 1
* CMC at the CMFB's steady state
bcmc cmx 0 v = (v(op) + v(on))/2 - v(cmo) + v(ib)
lcmc xdut.cmc cmx 1e15

.option itl1=1000 gminsteps=100
.nodeset v(ib)=0.6 v(xdut.cmc)=0.6 v(inp)=0.8 v(inn)=0.8 v(op)=0.8 v(on)=0.8

.control
op
let vcm = (v(op) + v(on))/2
echo "vout_cm_v = $&vcm"
ac dec 10 1 100
let a = mag((v(op) - v(on))/(v(inp) - v(inn)))
let a10 = -1
meas ac a10 find a at=10
if a10 > 0
  let gdb = 20*log10(a10)
  echo "dc_gain_db = $&gdb"
else
  echo "ota1_dc: no gain"
end
.endc
.end

ota2_loop: bq_ota2 in its integrator-2 network; DM and CM loop gain, DC gain, GBW, supply current

vdd vdd 0 {vdd}
vcmo cmo 0 {0.8 + 0}
* VCMI 0.80 V: the cell needs 0.70 .. 0.85 V at 1.62 V (its input switches)
vcmi cmi 0 {0.8 + 0}
* PTAT bias: 0.5 uA at 27 C into IBIAS, drawn from VDD
bib vdd ib i = 0.5e-6*(temper + 273.15)/300.15

* static clocks (gains 0/1 of VDD, altered in .control)
ep1 p1 0 vdd 0 0
ep1b p1b 0 vdd 0 1
ep2 p2 0 vdd 0 1
ep2b p2b 0 vdd 0 0

xdut vdd 0 sp sn op on ib cmo p1 p2 p1b p2b bq_ota2

* output probes: pin side op/on, network side opl/onl
vzp opl op dc 0 ac 0
vzn onl on dc 0 ac 0
izp 0 op dc 0 ac 0
izn 0 on dc 0 ac 0

* integrator 2: Cf2 = 200 fF from each summing node to the opposite output
xcfp sp onl sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfn sn opl sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* Cs2 (100 fF) and Cr2 (25 fF) to the shorted bottom plates bp, on in the P2 network
rs1p sp spc 1
rs1n sn snc 1
xcs2p spc bp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr2p spc bp sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcs2n snc bp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr2n snc bp sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
rbp bp 0 1e15
* the comparator's input, 20 fF a side
ccmpp opl 0 20f
ccmpn onl 0 20f
* wiring
cwsp sp 0 20f
cwsn sn 0 20f
cwop opl 0 20f
cwon onl 0 20f

* DC operating point (see above): the outputs are held at VCMF +- target/2 through 1e15 H;
* the input servo nulls the DM current that these sources take (K = 6 Mohm, about 90 times the
* OTA's 14 uS), the CM servo moves VCMF (from VCMO) until they take no CM current (K2 = 20
* Mohm), so the point is the OTA's own, offset included, at the held output voltages.
vtgt tgt 0 dc 0
bfp fpv 0 v = v(cmf) + v(tgt)/2
bfn fnv 0 v = v(cmf) - v(tgt)/2
vfpm fpx fpv 0
vfnm fnx fnv 0
lfp opl fpx 1e15
lfn onl fnx 1e15
bcmf cmf 0 v = v(cmo) + 2e7*(i(vfpm) + i(vfnm))/2
bsvp spx 0 v = v(cmi) - 6e6*(i(vfpm) - i(vfnm))/2
bsvn snx 0 v = v(cmi) + 6e6*(i(vfpm) - i(vfnm))/2
lsp sp spx 1e15
lsn sn snx 1e15
bcmc cmx 0 v = v(cmf) - v(cmo) + v(ib)
lcmc xdut.cmc cmx 1e15

* CM loop: injection at the sink drains, CMC held at AC ground for Z_dead
icma 0 xdut.da dc 0 ac 0
icmb 0 xdut.db dc 0 ac 0
ckill xdut.cmc 0 1e-30

* start Newton on the physical branch (a negative CMC would open the CMFB switches)
.option itl1=1000 gminsteps=100
.nodeset v(ib)=0.6 v(xdut.cmc)=0.6 v(sp)=0.8 v(sn)=0.8 v(cmf)=0.8

.control
set bad = 0
set gmin_db = 1e9
set pmdm_min = 1e9
set pmcm_min = 1e9
set taumax = 0

* supply current at balance, P2 network
op
let idd = -i(vdd)*1e6
echo "idd_ua = $&idd"

foreach ch 0
  foreach net 2 1
    if $net = 2
      alter @ep1[gain] = 0
      alter @ep1b[gain] = 1
      alter @ep2[gain] = 1
      alter @ep2b[gain] = 0
      alter rs1p = 1
      alter rs1n = 1
    else
      alter @ep1[gain] = 1
      alter @ep1b[gain] = 0
      alter @ep2[gain] = 0
      alter @ep2b[gain] = 1
      alter rs1p = 1e15
      alter rs1n = 1e15
    end
    foreach pt 0 1 2
      if $pt = 0
        alter @vtgt[dc] = 0
        set ptn = mid
      end
      if $pt = 1
        alter @vtgt[dc] = 0.4
        set ptn = hi
      end
      if $pt = 2
        alter @vtgt[dc] = -0.4
        set ptn = lo
      end
      set case = p{$net}_{$ptn}

      * the operating point of this case
      op
      let vcm = (v(op) + v(on))/2
      let vod = v(op) - v(on)
      echo "vout_cm_v_{$case} = $&vcm"
      echo "vod_v_{$case} = $&vod"

      * probe at the output pins: mode 0 antisymmetric (DM), mode 1 symmetric (CM)
      foreach mode 0 1
        if $mode = 0
          alter @vzn[acphase] = 180
          alter @izn[acphase] = 180
        else
          alter @vzn[acphase] = 0
          alter @izn[acphase] = 0
        end
        * voltage injection
        alter @vzp[acmag] = 0.5
        alter @vzn[acmag] = 0.5
        ac dec 20 1 1g
        set pv = $curplot
        if $mode = 0
          let tv = -(v(op) - v(on))/(v(opl) - v(onl))
          let bet = -(v(sp) - v(sn))/(v(opl) - v(onl))
        else
          let tv = -(v(op) + v(on))/(v(opl) + v(onl))
        end
        alter @vzp[acmag] = 0
        alter @vzn[acmag] = 0
        * current injection
        alter @izp[acmag] = 0.5
        alter @izn[acmag] = 0.5
        ac dec 20 1 1g
        alter @izp[acmag] = 0
        alter @izn[acmag] = 0
        let ti = -1 - 0.5/i(vzp)
        let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
        let mt = mag(t)
        let ph = 180/pi*cph(t)
        if $mode = 0
          let fc = -1
          meas ac fc when mt=1 fall=1
          * OTA gain with its load: A = T/beta
          let am = mag(t/{$pv}.bet)
          let a10 = -1
          meas ac a10 find am at=10
          if a10 > 0
            let gdb = 20*log10(a10)
            echo "dc_gain_db_{$case} = $&gdb"
            if gdb < $gmin_db
              set gmin_db = "$&gdb"
            end
          else
            set bad = 1
            echo "ota2_loop: no dc gain for {$case}"
          end
          if $net = 2
            if $ch = 0
              if $pt = 0
                let gbw = -1
                meas ac gbw when am=1 fall=1
                if gbw > 0
                  let gbwm = gbw/1e6
                  echo "gbw_mhz = $&gbwm"
                else
                  echo "ota2_loop: no gbw"
                end
                let bm = mag({$pv}.bet)
                let b10 = -1
                meas ac b10 find bm at=10
                echo "beta_p2 = $&b10"
              end
            end
          end
          if $net = 1
            if $ch = 0
              if $pt = 0
                let bm = mag({$pv}.bet)
                let b10 = -1
                meas ac b10 find bm at=10
                echo "beta_p1 = $&b10"
              end
            end
          end
          if fc > 0
            let phc = -1e9
            meas ac phc find ph at=$&fc
            if phc > -1e8
              let pm = 180 + phc
              let tau = 1e9/(2*pi*fc)
              let fcm = fc/1e6
              echo "pm_dm_deg_{$case} = $&pm"
              echo "fc_dm_mhz_{$case} = $&fcm"
              if pm < $pmdm_min
                set pmdm_min = "$&pm"
              end
              if tau > $taumax
                set taumax = "$&tau"
              end
            else
              set bad = 1
            end
          else
            set bad = 1
            echo "ota2_loop: no DM crossover for {$case}"
          end
        else
          * CM through the network at the pins (input CM path, CMFB closed inside)
          * below 1 at every frequency it cannot encircle -1: no margin to take
          let tmax = vecmax(mt)
          let tmaxdb = 20*log10(tmax)
          echo "tcm_pin_max_db_{$case} = $&tmaxdb"
          if tmax > 1
            let fcp = -1
            meas ac fcp when mt=1 fall=1
            let phc = -1e9
            if fcp > 0
              meas ac phc find ph at=$&fcp
            end
            if phc > -1e8
              let pm = 180 + phc
              echo "pm_cm_pin_deg_{$case} = $&pm"
              if pm < $pmcm_min
                set pmcm_min = "$&pm"
              end
            else
              set bad = 1
              echo "ota2_loop: CM pin loop above 1 with no crossing for {$case}"
            end
          end
        end
      end

      * CMFB loop, Blackman at DA/DB: loop closed, then CMC at AC ground
      alter @icma[acmag] = 0.5
      alter @icmb[acmag] = 0.5
      ac dec 20 1 1g
      set pc = $curplot
      let zcl = v(xdut.da) + v(xdut.db)
      alter ckill = 1
      ac dec 20 1 1g
      alter ckill = 1e-30
      alter @icma[acmag] = 0
      alter @icmb[acmag] = 0
      let zdead = v(xdut.da) + v(xdut.db)
      let tcm = zdead/{$pc}.zcl - 1
      let mt = mag(tcm)
      let ph = 180/pi*cph(tcm)
      let fc = -1
      meas ac fc when mt=1 fall=1
      if fc > 0
        let phc = -1e9
        meas ac phc find ph at=$&fc
        if phc > -1e8
          let pm = 180 + phc
          let fcm = fc/1e6
          echo "pm_cm_deg_{$case} = $&pm"
          echo "fc_cm_mhz_{$case} = $&fcm"
          if pm < $pmcm_min
            set pmcm_min = "$&pm"
          end
        else
          set bad = 1
        end
      else
        set bad = 1
        echo "ota2_loop: no CMFB crossover for {$case}"
      end
    end
  end
end

if $bad = 0
  echo "dc_gain_db = $gmin_db"
  echo "pm_dm_deg = $pmdm_min"
  echo "pm_cm_deg = $pmcm_min"
  echo "tau_ns = $taumax"
else
  echo "ota2_loop: a measurement failed; no summary figures"
end
.endc
.end

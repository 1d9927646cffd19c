pump characterisation at VCLK 1.35, 1.9 and 2.5 V, loads 2 and 20 uA

.param vclk=1.9 load=20
.param iload={load*1e-6}
.param period=100n edge=1n gap=3n margin=3n
.param high={period/2 - gap - 2*edge}
.param boost={high - 2*margin - 2*edge}

* flying capacitor phases, 100 ohm drivers
vfa1 fa1s 0 pulse(0 {vclk} 0 {edge} {edge} {high} {period})
vfb1 fb1s 0 pulse(0 {vclk} {period/2} {edge} {edge} {high} {period})
vfa2 fa2s 0 pulse(0 {vclk} {period/2} {edge} {edge} {high} {period})
vfb2 fb2s 0 pulse(0 {vclk} 0 {edge} {edge} {high} {period})
rfa1 fa1s fa1 100
rfb1 fb1s fb1 100
rfa2 fa2s fa2 100
rfb2 fb2s fb2 100

* boost phases, low inside the matching flying phase
vba bas 0 pulse({vdd} 0 {edge + margin} {edge} {edge} {boost} {period})
vbb bbs 0 pulse({vdd} 0 {period/2 + edge + margin} {edge} {edge} {boost} {period})
rba bas ba 300
rbb bbs bb 300

vdd vdd 0 {vdd}
xdut fa1 fb1 fa2 fb2 ba bb vout mid vdd 0 pump

* well junctions as placed beside the pump in the level above, deep n-well on vdd
dpw1 mid vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=435.45 pj=96.82
dpw2 vout vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=435.45 pj=96.82
xdnw 0 vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=1092 perim=184

cload vout 0 100p
iload 0 vout {iload}

* start near the operating point to keep each case short
.param guess={-1.98*vclk + 4.9k*iload}
.ic v(vout)={guess} v(mid)={guess/2}
+ v(xdut.ta1)={guess/2} v(xdut.tb1)={guess/2} v(xdut.ta2)={guess} v(xdut.tb2)={guess}
+ v(xdut.ga1)=0 v(xdut.gb1)=0 v(xdut.ga2)={guess/2} v(xdut.gb2)={guess/2}

.control
set num_threads=1
let worst = 0
foreach v 1.35 1.9 2.5
  if $v = 1.35
    set tag = "1p35"
  end
  if $v = 1.9
    set tag = "1p9"
  end
  if $v = 2.5
    set tag = "2p5"
  end
  foreach i 2 20
    alterparam vclk = $v
    alterparam load = $i
    reset
    save vout mid xdut.ta1 xdut.tb1 xdut.ta2 xdut.tb2 xdut.ga1 xdut.gb1 xdut.ga2 xdut.gb2
    + fa1 fb1 fa2 fb2 fa1s fb1s fa2s fb2s bas bbs vdd
    + vfa1#branch vfb1#branch vfa2#branch vfb2#branch vba#branch vbb#branch vdd#branch
    tran 0.1n 5u 0 0.5n

    meas tran vout_{$tag}_{$i}u avg v(vout) from=4u to=5u
    meas tran settle_{$tag}_{$i}u avg v(vout) from=3u to=4u
    meas tran ripple_{$tag}_{$i}u pp v(vout) from=4u to=5u

    * gate oxide of all twelve switches, to source and drain, and to the n-well of stage 2
    let oxide = vecmax(abs(v(xdut.tb1) - v(xdut.ta1)))
    let oxide = max(oxide, vecmax(abs(v(xdut.tb1) - v(mid))))
    let oxide = max(oxide, vecmax(abs(v(xdut.ta1) - v(mid))))
    let oxide = max(oxide, vecmax(abs(v(xdut.ga1))))
    let oxide = max(oxide, vecmax(abs(v(xdut.gb1))))
    let oxide = max(oxide, vecmax(abs(v(xdut.ga1) - v(xdut.ta1))))
    let oxide = max(oxide, vecmax(abs(v(xdut.gb1) - v(xdut.tb1))))
    let oxide = max(oxide, vecmax(abs(v(xdut.ga1) - v(xdut.gb1))))
    let oxide = max(oxide, vecmax(abs(v(xdut.tb2) - v(xdut.ta2))))
    let oxide = max(oxide, vecmax(abs(v(xdut.tb2) - v(vout))))
    let oxide = max(oxide, vecmax(abs(v(xdut.ta2) - v(vout))))
    let oxide = max(oxide, vecmax(abs(v(xdut.ga2) - v(mid))))
    let oxide = max(oxide, vecmax(abs(v(xdut.gb2) - v(mid))))
    let oxide = max(oxide, vecmax(abs(v(xdut.ga2) - v(xdut.ta2))))
    let oxide = max(oxide, vecmax(abs(v(xdut.gb2) - v(xdut.tb2))))
    let oxide = max(oxide, vecmax(abs(v(xdut.ga2) - v(xdut.gb2))))
    let oxide = max(oxide, vecmax(abs(v(xdut.ga2))))
    let oxide = max(oxide, vecmax(abs(v(xdut.gb2))))
    if oxide > const.worst
      let const.worst = oxide
    end

    * switch resistance, voltage across over the current in its flying capacitor
    * sample and window times below hold for the default gap and margin only
    if $i = 20
      let rn1 = (v(mid) - v(xdut.ta1))*100/(v(fa1) + 1e-9)
      let rp1 = v(xdut.ta1)*100/(v(fa1s) - v(fa1) + 1e-9)
      let rn2 = (v(vout) - v(xdut.tb2))*100/(v(fb2) + 1e-9)
      let rp2 = (v(xdut.ta2) - v(mid))*100/(v(fa2s) - v(fa2) + 1e-9)
      meas tran rn1_{$tag} find rn1 at=4.957u
      meas tran rp1_{$tag} find rp1 at=4.907u
      meas tran rn2_{$tag} find rn2 at=4.953u
      meas tran rp2_{$tag} find rp2 at=4.957u
    end

    * charge per rising edge, from the start of the rise to the start of the fall
    if $v = 1.9
      if $i = 20
        let ifa1 = -vfa1#branch
        let ifb1 = -vfb1#branch
        let ifa2 = -vfa2#branch
        let ifb2 = -vfb2#branch
        let iba = -vba#branch
        let ibb = -vbb#branch
        let idnw = -vdd#branch
        meas tran q_fa1 integ ifa1 from=4.500u to=4.546u
        meas tran q_fb1 integ ifb1 from=4.550u to=4.596u
        meas tran q_fa2 integ ifa2 from=4.550u to=4.596u
        meas tran q_fb2 integ ifb2 from=4.500u to=4.546u
        meas tran q_ba integ iba from=4.542u to=4.604u
        meas tran q_bb integ ibb from=4.592u to=4.654u
        meas tran q_dnw integ idnw from=4.5u to=4.6u
        let ivclk_ua = (q_fa1 + q_fb1 + q_fa2 + q_fb2)*1e13
        let ivdd_ua = (q_ba + q_bb + q_dnw)*1e13
        echo "ivclk_ua = $&ivclk_ua"
        echo "ivdd_ua = $&ivdd_ua"
      end
    end
  end
end
echo "oxide_max = $&const.worst"
.endc
.end

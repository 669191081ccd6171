* vpc_track: the bootstrapped sampling gate of the trio's input converter while tracking, over 0.6-1.0 V:
* R from a 2 uA probe current into the top plate, tau from a 5 mV input step through the 100 Ohm source;
* then, held, the two-unit shift (ideally 200 mV on C + Cp, R1) and C + Cp from a 10 fC probe charge once the
* ZCD's output has settled after the shift (its Miller charge would otherwise count as capacitance)
.csparam vdd = {vdd}
.param vinv = 0.8
Vdd vdd 0 {vdd}
Vvin vins 0 pwl(0 {vinv} 20n {vinv} 20.1n {vinv+5m})
Rvin vins vin 100
Vrp vrefps 0 1.0
Rrp vrefps vrefp 50
Vrn vrefns 0 0.6
Rrn vrefns vrefn 50
XCdp vrefp 0 cap_cmim w=116u l=116u
XCdn vrefn 0 cap_cmim w=116u l=116u
* hold 0-3 ns, tracking 3-50 ns, then held; ramp low (sinks steered off the top), both shifts at 55 ns
Vtrk trks 0 pulse(0 {vdd} 3n 100p 100p 47n 2u)
Rtrk trks trka 50
Xdt1 trkb trka vdd 0 sg13g2_inv_1
Xdt2 trk trkb vdd 0 sg13g2_inv_1
Vramp ramps 0 0
Rramp ramps rampa 50
Xdr1 rampn rampa vdd 0 sg13g2_inv_1
Xdr2 ramp rampn vdd 0 sg13g2_inv_2
Vsh sh1s 0 pulse(0 {vdd} 55n 100p 100p 1u 2u)
Rsh sh1s sha 50
Xds1 shn sha vdd 0 sg13g2_inv_1
Xds2 sh shn vdd 0 sg13g2_inv_1
Xbias vdd 0 nbias ncas pbias istarve icp tidora_bias
XMdl istarve istarve 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMcp icp icp 0 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xtrio vdd 0 vin vrefp vrefn trk trkb ramp sh sh sh nbias ncas pbias pin plo pmid tidora_vpc3
Xlin1 pinb1 pin vdd 0 sg13g2_inv_1
Xlin2 pinb2 pin vdd 0 sg13g2_inv_1
Xwin pin 0 cparasitic c=5f
Xllo1 plob1 plo vdd 0 sg13g2_inv_1
Xllo2 plob2 plo vdd 0 sg13g2_inv_1
Xwlo plo 0 cparasitic c=5f
Xlmid1 pmidb1 pmid vdd 0 sg13g2_inv_1
Xlmid2 pmidb2 pmid vdd 0 sg13g2_inv_1
Xwmid pmid 0 cparasitic c=5f
* probe current into the input converter's top plate: 2 uA while tracking, then -1 uA for 10 ns held
Iprobe 0 xtrio.xin.top pwl(0 0 30n 0 30.5n 2u 45n 2u 45.5n 0 100n 0 100.1n -1u 110n -1u 110.1n 0)
* probe current into a shifted bottom plate, 10 uA (about its ramp current) from 80 to 90 ns: the vrefn switch's R
Iplate 0 xtrio.xin.bp1 pwl(0 0 80n 0 80.1n 10u 90n 10u 90.1n 0)
.save v(vin) v(vrefn) v(xtrio.xin.top) v(xtrio.xin.bp1)
* the top plates float in hold, where the operating point is solved: a starting guess keeps it solvable
.nodeset v(xtrio.xin.top)=0.7 v(xtrio.xlo.top)=0.7 v(xtrio.xmid.top)=0.7
.tran 50p 115n
.control
let rmax = 0
let rmin = 1e9
let taumax = 0
let taumin = 1
let sherr = 0
let cmax = 0
let cmin = 1e9
let rshmax = 0
foreach vi 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00
  alterparam vinv = $vi
  reset
  run
  meas tran v0 find v(xtrio.xin.top) at=19.9n
  meas tran t63 when v(xtrio.xin.top)=v0+3.16m rise=1 from=20.05n
  meas tran vin0 find v(vin) at=29.9n
  meas tran top0 find v(xtrio.xin.top) at=29.9n
  meas tran vin1 find v(vin) at=44n
  meas tran top1 find v(xtrio.xin.top) at=44n
  meas tran vsh0 find v(xtrio.xin.top) at=54.5n
  meas tran vsh1 find v(xtrio.xin.top) at=99.5n
  meas tran vc1 find v(xtrio.xin.top) at=112n
  meas tran pn0 find v(vrefn) at=79.5n
  meas tran pp0 find v(xtrio.xin.bp1) at=79.5n
  meas tran pn1 find v(vrefn) at=89.5n
  meas tran pp1 find v(xtrio.xin.bp1) at=89.5n
  let rsh = ((pp1 - pn1) - (pp0 - pn0))/10u
  if rsh gt rshmax
    let rshmax = rsh
  end
  let shift_mv = (vsh0 - vsh1)*1e3
  let ctop_ff = 10e-15/(vsh1 - vc1)*1e15
  * two shifts are used from 0.80 V up; below, the shifted top would fall past the trip
  if $vi > 0.79999
    if abs(shift_mv - 200) > sherr
      let sherr = abs(shift_mv - 200)
    end
  end
  if ctop_ff > cmax
    let cmax = ctop_ff
  end
  if ctop_ff < cmin
    let cmin = ctop_ff
  end
  let tau = t63 - 20.05n
  let r = ((top1 - vin1) - (top0 - vin0))/2u
  let tau_ns = tau*1e9
  echo "level $vi r_on_ohm $&r tau_ns $&tau_ns shift_mv $&shift_mv ctop_ff $&ctop_ff"
  if r > rmax
    let rmax = r
  end
  if r < rmin
    let rmin = r
  end
  if tau > taumax
    let taumax = tau
  end
  if tau < taumin
    let taumin = tau
  end
  destroy all
end
let r_on_max_ohm = rmax
let r_on_min_ohm = rmin
let tau_max_ns = taumax*1e9
let tau_spread_ns = (taumax - taumin)*1e9
echo "r_on_max_ohm = $&r_on_max_ohm"
echo "r_on_min_ohm = $&r_on_min_ohm"
echo "tau_max_ns = $&tau_max_ns"
echo "tau_spread_ns = $&tau_spread_ns"
* the shift error counts on 200 mV: 0.3125 mV is 0.1 LSB
let shift2_err_mv = sherr
let ctop_max_ff = cmax
let ctop_min_ff = cmin
echo "shift2_err_mv = $&shift2_err_mv"
echo "ctop_max_ff = $&ctop_max_ff"
echo "ctop_min_ff = $&ctop_min_ff"
* the vrefn switch of a shifted unit (bootstrapped, case 1 of the second review), held at 10 uA
let shift_r_ohm = rshmax
echo "shift_r_ohm = $&shift_r_ohm"
.endc
.end

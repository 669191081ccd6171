* zcd_trip: trip points of the trio's three ZCDs, tracking, top plates swept slowly down together
.csparam vdd = {vdd}
Vdd vdd 0 {vdd}
* one slow common sweep, 0.75 V to 0.30 V over 2 us, into vin and both references
Vsw sw 0 pwl(0 0.75 50n 0.75 2.05u 0.30)
Rvin sw vin 100
Rrp sw vrefp 50
Rrn sw vrefn 50
XCdp vrefp 0 cap_cmim w=116u l=116u
XCdn vrefn 0 cap_cmim w=116u l=116u
* tracking from 3 ns on (hold before it charges the bootstrap capacitors); ramp and shifts low
Vtrk trks 0 pulse(0 {vdd} 3n 100p 100p 10u 20u)
Rtrk trks trka 50
Xdt1 trkb trka vdd 0 sg13g2_inv_1
Xdt2 trk trkb vdd 0 sg13g2_inv_1
Vramp ramps 0 0
Rramp ramps rampa 50
Xdr1 rampn rampa vdd 0 sg13g2_inv_1
Xdr2 ramp rampn vdd 0 sg13g2_inv_2
Vsh sh1s 0 0
Rsh sh1s sha 50
Xds1 shn sha vdd 0 sg13g2_inv_1
Xds2 sh shn vdd 0 sg13g2_inv_1
* bias with its other loads, trio, next stages
Xbias vdd 0 nbias ncas pbias istarve icp tidora_bias
XMdl istarve istarve 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMcp icp icp 0 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xwnb nbias 0 cparasitic c=20f
Xwnc ncas 0 cparasitic c=20f
Xwpb pbias 0 cparasitic c=20f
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
.save v(xtrio.xin.top) v(xtrio.xin.z) v(xtrio.xlo.top) v(xtrio.xlo.z) v(xtrio.xmid.top) v(xtrio.xmid.z)
* the top plates float in hold, where the operating point is solved: a starting guess keeps it solvable
.nodeset v(xtrio.xin.top)=0.7 v(xtrio.xlo.top)=0.7 v(xtrio.xmid.top)=0.7
.tran 1n 2.1u
.control
run
* each ZCD output must start low, its input above the trip: one that starts high has tripped above
* the sweep's start (0.75 V), and any later edge would not be its trip
meas tran z_in_start find v(xtrio.xin.z) at=55n
meas tran z_lo_start find v(xtrio.xlo.z) at=55n
meas tran z_mid_start find v(xtrio.xmid.z) at=55n
let zstart = z_in_start
if z_lo_start > zstart
  let zstart = z_lo_start
end
if z_mid_start > zstart
  let zstart = z_mid_start
end
if zstart > $&vdd/4
  echo "zcd_trip: a ZCD output is high at the sweep's start, so its trip is above 0.75 V; trip_v is the sweep's start, a lower bound"
  let trip = 0.75
else
* the trip: top-plate voltage where the ZCD output crosses half the supply on its way up
  meas tran t_trip_in when v(xtrio.xin.z)=$&vdd/2 rise=1 from=60n
  meas tran t_trip_lo when v(xtrio.xlo.z)=$&vdd/2 rise=1 from=60n
  meas tran t_trip_mid when v(xtrio.xmid.z)=$&vdd/2 rise=1 from=60n
  meas tran trip_in_v find v(xtrio.xin.top) at=t_trip_in
  meas tran trip_lo_v find v(xtrio.xlo.top) at=t_trip_lo
  meas tran trip_mid_v find v(xtrio.xmid.top) at=t_trip_mid
  let trip = trip_in_v
  if trip_lo_v > trip
    let trip = trip_lo_v
  end
  if trip_mid_v > trip
    let trip = trip_mid_v
  end
end
echo "trip_v = $&trip"
.endc
.end

* pw_inl: pulse-width INL of the converter trio over 0.6-1.0 V, every k that +-50 mV of flash offset allows,
* as one transient of 51 conversions, 62.5 ns apart
.csparam vdd = {vdd}
Vdd vdd 0 {vdd}
* input levels 0.6000-1.0000 V in 12.5 mV steps, each held for every k it allows (0 up to 0.80 V,
* 1 in 0.70-0.90 V, 2 from 0.80 V); a level changes 40 ns into a period, while the gate is open
Vvin vins 0 pwl(0 0.6
+ 40n 0.6 40.1n 0.6125 102.5n 0.6125 102.6n 0.625 165n 0.625 165.1n 0.6375 227.5n 0.6375 227.6n 0.65
+ 290n 0.65 290.1n 0.6625 352.5n 0.6625 352.6n 0.675 415n 0.675 415.1n 0.6875 477.5n 0.6875
+ 477.6n 0.7 540n 0.7 540.1n 0.7 602.5n 0.7 602.6n 0.7125 665n 0.7125 665.1n 0.7125 727.5n 0.7125
+ 727.6n 0.725 790n 0.725 790.1n 0.725 852.5n 0.725 852.6n 0.7375 915n 0.7375 915.1n 0.7375
+ 977.5n 0.7375 977.6n 0.75 1040n 0.75 1040.1n 0.75 1102.5n 0.75 1102.6n 0.7625 1165n 0.7625
+ 1165.1n 0.7625 1227.5n 0.7625 1227.6n 0.775 1290n 0.775 1290.1n 0.775 1352.5n 0.775 1352.6n 0.7875
+ 1415n 0.7875 1415.1n 0.7875 1477.5n 0.7875 1477.6n 0.8 1540n 0.8 1540.1n 0.8 1602.5n 0.8
+ 1602.6n 0.8 1665n 0.8 1665.1n 0.8125 1727.5n 0.8125 1727.6n 0.8125 1790n 0.8125 1790.1n 0.825
+ 1852.5n 0.825 1852.6n 0.825 1915n 0.825 1915.1n 0.8375 1977.5n 0.8375 1977.6n 0.8375 2040n 0.8375
+ 2040.1n 0.85 2102.5n 0.85 2102.6n 0.85 2165n 0.85 2165.1n 0.8625 2227.5n 0.8625 2227.6n 0.8625
+ 2290n 0.8625 2290.1n 0.875 2352.5n 0.875 2352.6n 0.875 2415n 0.875 2415.1n 0.8875 2477.5n 0.8875
+ 2477.6n 0.8875 2540n 0.8875 2540.1n 0.9 2602.5n 0.9 2602.6n 0.9 2665n 0.9 2665.1n 0.9125
+ 2727.5n 0.9125 2727.6n 0.925 2790n 0.925 2790.1n 0.9375 2852.5n 0.9375 2852.6n 0.95 2915n 0.95
+ 2915.1n 0.9625 2977.5n 0.9625 2977.6n 0.975 3040n 0.975 3040.1n 0.9875 3102.5n 0.9875 3102.6n 1.0)
* input and references through their source impedances, reference decoupling as at the top level
Rvin vins vin 100
Vrp vrefps 0 1.0
Rrp vrefps vrefp 50
Vrn vrefns 0 0.6
Rrn vrefns vrefn 50
XCdp vrefp 0 cap_cmim w=116u l=116u
XCdn vrefn 0 cap_cmim w=116u l=116u
* phases: hold 0-6 ns, track to 28 ns, sample at 28 ns, shifts at 30.5 ns, ramp 32.5-68.5 ns, track from
* 68.5 ns (22 ns)
Vtrk trks 0 pulse(0 {vdd} 6n 100p 100p 22n 62.5n)
Rtrk trks trka 50
Xdt1 trkb trka vdd 0 sg13g2_inv_1
Xdt2 trk trkb vdd 0 sg13g2_inv_1
Vramp ramps 0 pulse(0 {vdd} 32.5n 100p 100p 36n 62.5n)
Rramp ramps rampa 50
Xdr1 rampn rampa vdd 0 sg13g2_inv_1
Xdr2 ramp rampn vdd 0 sg13g2_inv_2
* shifts: shm every period, sh1 with it for k >= 1, sh2 for k = 2; all fall with the ramp
Vsh1 sh1s 0 pwl(0 0 593n 0 593.1n {vdd} 631n {vdd} 631.1n 0 718n 0 718.1n {vdd} 756n {vdd} 756.1n 0
+ 843n 0 843.1n {vdd} 881n {vdd} 881.1n 0 968n 0 968.1n {vdd} 1006n {vdd} 1006.1n 0 1093n 0 1093.1n
+ {vdd} 1131n {vdd} 1131.1n 0 1218n 0 1218.1n {vdd} 1256n {vdd} 1256.1n 0 1343n 0 1343.1n {vdd} 1381n
+ {vdd} 1381.1n 0 1468n 0 1468.1n {vdd} 1506n {vdd} 1506.1n 0 1593n 0 1593.1n {vdd} 1631n {vdd} 1631.1n
+ 0 1655.5n 0 1655.6n {vdd} 1693.5n {vdd} 1693.6n 0 1718n 0 1718.1n {vdd} 1756n {vdd} 1756.1n 0 1780.5n
+ 0 1780.6n {vdd} 1818.5n {vdd} 1818.6n 0 1843n 0 1843.1n {vdd} 1881n {vdd} 1881.1n 0 1905.5n 0 1905.6n
+ {vdd} 1943.5n {vdd} 1943.6n 0 1968n 0 1968.1n {vdd} 2006n {vdd} 2006.1n 0 2030.5n 0 2030.6n {vdd}
+ 2068.5n {vdd} 2068.6n 0 2093n 0 2093.1n {vdd} 2131n {vdd} 2131.1n 0 2155.5n 0 2155.6n {vdd} 2193.5n
+ {vdd} 2193.6n 0 2218n 0 2218.1n {vdd} 2256n {vdd} 2256.1n 0 2280.5n 0 2280.6n {vdd} 2318.5n {vdd}
+ 2318.6n 0 2343n 0 2343.1n {vdd} 2381n {vdd} 2381.1n 0 2405.5n 0 2405.6n {vdd} 2443.5n {vdd} 2443.6n 0
+ 2468n 0 2468.1n {vdd} 2506n {vdd} 2506.1n 0 2530.5n 0 2530.6n {vdd} 2568.5n {vdd} 2568.6n 0 2593n 0
+ 2593.1n {vdd} 2631n {vdd} 2631.1n 0 2655.5n 0 2655.6n {vdd} 2693.5n {vdd} 2693.6n 0 2718n 0 2718.1n
+ {vdd} 2756n {vdd} 2756.1n 0 2780.5n 0 2780.6n {vdd} 2818.5n {vdd} 2818.6n 0 2843n 0 2843.1n {vdd}
+ 2881n {vdd} 2881.1n 0 2905.5n 0 2905.6n {vdd} 2943.5n {vdd} 2943.6n 0 2968n 0 2968.1n {vdd} 3006n
+ {vdd} 3006.1n 0 3030.5n 0 3030.6n {vdd} 3068.5n {vdd} 3068.6n 0 3093n 0 3093.1n {vdd} 3131n {vdd}
+ 3131.1n 0 3155.5n 0 3155.6n {vdd} 3193.5n {vdd} 3193.6n 0)
Rsh1 sh1s sh1a 50
Xds11 sh1n sh1a vdd 0 sg13g2_inv_1
Xds12 sh1 sh1n vdd 0 sg13g2_inv_1
Vsh2 sh2s 0 pwl(0 0 1655.5n 0 1655.6n {vdd} 1693.5n {vdd} 1693.6n 0 1780.5n 0 1780.6n {vdd} 1818.5n
+ {vdd} 1818.6n 0 1905.5n 0 1905.6n {vdd} 1943.5n {vdd} 1943.6n 0 2030.5n 0 2030.6n {vdd} 2068.5n {vdd}
+ 2068.6n 0 2155.5n 0 2155.6n {vdd} 2193.5n {vdd} 2193.6n 0 2280.5n 0 2280.6n {vdd} 2318.5n {vdd}
+ 2318.6n 0 2405.5n 0 2405.6n {vdd} 2443.5n {vdd} 2443.6n 0 2530.5n 0 2530.6n {vdd} 2568.5n {vdd}
+ 2568.6n 0 2655.5n 0 2655.6n {vdd} 2693.5n {vdd} 2693.6n 0 2718n 0 2718.1n {vdd} 2756n {vdd} 2756.1n 0
+ 2780.5n 0 2780.6n {vdd} 2818.5n {vdd} 2818.6n 0 2843n 0 2843.1n {vdd} 2881n {vdd} 2881.1n 0 2905.5n 0
+ 2905.6n {vdd} 2943.5n {vdd} 2943.6n 0 2968n 0 2968.1n {vdd} 3006n {vdd} 3006.1n 0 3030.5n 0 3030.6n
+ {vdd} 3068.5n {vdd} 3068.6n 0 3093n 0 3093.1n {vdd} 3131n {vdd} 3131.1n 0 3155.5n 0 3155.6n {vdd}
+ 3193.5n {vdd} 3193.6n 0)
Rsh2 sh2s sh2a 50
Xds21 sh2n sh2a vdd 0 sg13g2_inv_1
Xds22 sh2 sh2n vdd 0 sg13g2_inv_1
Vshm shms 0 pulse(0 {vdd} 30.5n 100p 100p 38n 62.5n)
Rshm shms shma 50
Xdm1 shmn shma vdd 0 sg13g2_inv_1
Xdm2 shm shmn vdd 0 sg13g2_inv_2
* bias and trio; delay line and charge pump terminations on the bias
Xbias vdd 0 nbias ncas pbias istarve icp tidora_bias
XMdl istarve istarve 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMcp icp icp 0 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xwnb nbias 0 cparasitic c=20f
Xwnc ncas 0 cparasitic c=20f
Xwpb pbias 0 cparasitic c=20f
Xtrio vdd 0 vin vrefp vrefn trk trkb ramp sh1 sh2 shm nbias ncas pbias pin plo pmid tidora_vpc3
* next stages: two kit gate inputs and wiring on each pulse
Xlin1 pinb1 pin vdd 0 sg13g2_inv_1
Xlin2 pinb2 pin vdd 0 sg13g2_inv_1
Xwin pin 0 cparasitic c=5f
Xllo1 plob1 plo vdd 0 sg13g2_inv_1
Xllo2 plob2 plo vdd 0 sg13g2_inv_1
Xwlo plo 0 cparasitic c=5f
Xlmid1 pmidb1 pmid vdd 0 sg13g2_inv_1
Xlmid2 pmidb2 pmid vdd 0 sg13g2_inv_1
Xwmid pmid 0 cparasitic c=5f
.save v(pin) v(plo) v(pmid) v(vrefn) v(xtrio.xin.bp1)
* the top plates float in hold, where the operating point is solved: a starting guess keeps it solvable
.nodeset v(xtrio.xin.top)=0.7 v(xtrio.xlo.top)=0.7 v(xtrio.xmid.top)=0.7
* step check: a 0.25 ns step limit with trtol=1 agreed with a 20 ps limit within 0.004 LSB (tt, vin 0.75 V, k 1)
* the trapezoidal method: against gear at reltol 1e-5 (trio_match, mismatch sample 4 at tt: err 2.2050 LSB)
* it read 2.2100 where gear at reltol 1e-4 read 2.2145, in 24 % less time; pw_inl at tt read the same
* 0.3161 LSB with either method, trap in 22 % less time (scratch runs, docs/design-notes.md)
.option method=trap
.tran 0.25n 3.2u
.control
run
compose levels values 0.6 0.6125 0.625 0.6375 0.65 0.6625 0.675 0.6875 0.7 0.7 0.7125 0.7125 0.725 0.725 0.7375 0.7375 0.75 0.75 0.7625 0.7625 0.775 0.775 0.7875 0.7875 0.8 0.8 0.8 0.8125 0.8125 0.825 0.825 0.8375 0.8375 0.85 0.85 0.8625 0.8625 0.875 0.875 0.8875 0.8875 0.9 0.9 0.9125 0.925 0.9375 0.95 0.9625 0.975 0.9875 1
compose shifts values 0 0 0 0 0 0 0 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 2 1 2 1 2 1 2 1 2 1 2 1 2 1 2 1 2 2 2 2 2 2 2 2 2
let lsb = 3.125e-3
let vh = vdd/2
let inl = 0
let ta_min = 1
let ta_max = 0
let ta_sum = 0
let n = 0
while n < length(levels)
  let tfrom = 30n + 62.5n*n
  * a pulse that never falls leaves its time at zero, which shows as a large deviation
  let t_in = 0
  let t_lo = 0
  let t_mid = 0
  meas tran t_in when v(pin)=$&vh fall=1 from=$&tfrom
  meas tran t_lo when v(plo)=$&vh fall=1 from=$&tfrom
  meas tran t_mid when v(pmid)=$&vh fall=1 from=$&tfrom
  * code-time against the trio's own lo and mid pulses, and its deviation from the ideal line
  let x = 64*(t_in - t_lo)/(t_mid - t_lo) + 32*shifts[n]
  let dev = x - (levels[n] - 0.6)/lsb
  let tlo_ns = (t_lo - tfrom - 2.5n)*1e9
  let ta_ns = (t_mid - t_lo)*1e9
  let vl = levels[n]
  let kl = shifts[n]
  echo "level $&vl k $&kl t_lo_ns $&tlo_ns t_a_ns $&ta_ns dev_lsb $&dev"
  if abs(dev) > inl
    let inl = abs(dev)
  end
  if n > 0
    let ta_min = min(ta_min, t_mid - t_lo)
    let ta_max = max(ta_max, t_mid - t_lo)
    let ta_sum = ta_sum + t_mid - t_lo
  end
  let n = n + 1
end
echo "inl_lsb = $&inl"
* T_A's spread over the levels (max - min over the mean): the trio's sink current moving with k and trips.
* From the second conversion: the first follows the operating point's start of the floating plates
let ta_spread_pct = 100*(ta_max - ta_min)/(ta_sum/(n - 1))
echo "ta_spread_pct = $&ta_spread_pct"
* sag of the input converter's shifted plate below vrefn while it carries its ramp current: last conversion
* (1.0 V, k = 2), 12.5 ns into its ramp, when the plate has settled from the shift and the top still ramps
meas tran sagn find v(vrefn) at=3168n
meas tran sagp find v(xtrio.xin.bp1) at=3168n
let shift_sag_mv = (sagn - sagp)*1e3
echo "shift_sag_mv = $&shift_sag_mv"
echo "conversions = $&n"
.endc
.end

* dll_trim: the delay line's trim range against the converter trio's own window T_A, and its gain Kdl
* vctrl is stepped about the reset point vrst, 45 ns before each launch, and last set to vdd - 0.2 V, the
* highest vctrl the charge pump's up source holds its current to; 64 tau = t64 - t0 at vdd/2, rising.
* T_A = t_mid - t_lo from the trio converting on the same bias just before the line's steps: six
* conversions from 560 ns, the mean of the last four; the trio tracks, idle, before and after.
* trim_fast_ratio = 64 tau at vdd - 0.2 V over T_A; trim_slow_ratio = the longer 64 tau at vrst - 0.3 V
* or vrst - 0.1 V over T_A.

.csparam vdd = {vdd}

* supply, bias
* The bench powers up from zero (uic) and launches the line 1 us later, after the bias has settled.
Vdd vdd 0 pwl(0 0 10n {vdd})
Vddl vddl 0 pwl(0 0 10n {vdd})
Vss vss 0 0
Xbias vdd vss nbias ncas pbias istarve_b icp tidora_bias
XMicp icp icp vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* ammeter on the line's bias current
Vist istarve_b istarve 0
Xwnb nbias vss cparasitic c=20f
Xwnc ncas vss cparasitic c=20f
Xwpb pbias vss cparasitic c=20f

* CONVERTER TRIO
* input 0.75 V (k = 0); references and input through their source impedances, reference decoupling as at
* the top level
Vvin vins 0 0.75
Rvin vins vin 100
Vrp vrefps 0 1.0
Rrp vrefps vrefp 50
Vrn vrefns 0 0.6
Rrn vrefns vrefn 50
XCdp vrefp vss cap_cmim w=116u l=116u
XCdn vrefn vss cap_cmim w=116u l=116u
* phases as pw_inl's: hold 0-6 ns, track to 28 ns, shm (the mid converter's shift) from 30.5 ns, ramp
* 32.5-68.5 ns of each period
Vtrkp trkp 0 pulse(0 {vdd} 6n 100p 100p 22n 62.5n)
Btrk trks 0 v = (time > 560n && time < 945n) ? v(trkp) : v(vdd)
Rtrk trks trka 50
Xdt1 trkb trka vdd vss sg13g2_inv_1
Xdt2 trk trkb vdd vss sg13g2_inv_1
Vrampp rampp 0 pulse(0 {vdd} 32.5n 100p 100p 36n 62.5n)
Bramp ramps 0 v = (time > 560n && time < 945n) ? v(rampp) : 0
Rramp ramps rampa 50
Xdr1 rampn rampa vdd vss sg13g2_inv_1
Xdr2 ramp rampn vdd vss sg13g2_inv_2
Vshmp shmp 0 pulse(0 {vdd} 30.5n 100p 100p 38n 62.5n)
Bshm shms 0 v = (time > 560n && time < 945n) ? v(shmp) : 0
Rshm shms shma 50
Xdm1 shmn shma vdd vss sg13g2_inv_1
Xdm2 shm shmn vdd vss sg13g2_inv_2
Xtrio vdd vss vin vrefp vrefn trk trkb ramp vss vss shm nbias ncas pbias pin plo pmid tidora_vpc3
* next stages: two kit gate inputs and wiring on each pulse
Xlin1 pinb1 pin vdd vss sg13g2_inv_1
Xlin2 pinb2 pin vdd vss sg13g2_inv_1
Xwin pin vss cparasitic c=5f
Xllo1 plob1 plo vdd vss sg13g2_inv_1
Xllo2 plob2 plo vdd vss sg13g2_inv_1
Xwlo plo vss cparasitic c=5f
Xlmid1 pmidb1 pmid vdd vss sg13g2_inv_1
Xlmid2 pmidb2 pmid vdd vss sg13g2_inv_1
Xwmid pmid vss cparasitic c=5f

* DELAY LINE
* vctrl = vrst + dv through 10 kOhm, in place of the loop filter; at 1555 ns vdd - 0.2 V
Vdv dv 0 pwl(0 0 954.9n 0 955.0n -0.3 1054.9n -0.3 1055.0n -0.1 1154.9n -0.1 1155.0n -0.05 1254.9n -0.05 1255.0n 0 1354.9n 0 1355.0n 0.05 1454.9n 0.05 1455.0n 0.1 1554.9n 0.1 1555.0n 0.1)
Bctl vctrl_src 0 v = time > 1555n ? v(vdd) - 0.2 : v(vrst) + v(dv)
Rctrl vctrl_src vctrl 10k

* launch: a pulse through 50 Ohm into a kit gate, as the din gate drives the line
Vdin din_src 0 pulse(0 {vdd} 1000n 100p 100p 30n 100n)
Rdin din_src din_in 50
Xdrv din din_in vdd vss sg13g2_buf_1

* clr: low while each wave runs, high from just before din falls to the next sampling instant, as the
* sequencer's clr gate drives the line
Vclr clr_src 0 pulse({vdd} 0 999n 100p 100p 30.5n 100n)
Rclr clr_src clr_in 50
Xclrd clr clr_in vdd vss sg13g2_buf_1

* the sampled pulse, high for the first half of the window
Vpin pin_src 0 pulse(0 {vdd} 999.5n 100p 100p 6n 100n)
Rpin pin_src pinl 50

Xdl vddl vss istarve vctrl vrst din clr vss ref t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64
+ tidora_dline

* the detector's input inverter on t64 and on ref
XMfbp fbn t64 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfbn fbn t64 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xfbl fbc fbn vdd vss sg13g2_inv_1
XMrfp refn ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrfn refn ref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* sampler loads, one a tap
Xs1 vdd vss pinl t1 q1 tidora_tspc_tap
Xs2 vdd vss pinl t2 q2 tidora_tspc_tap
Xs3 vdd vss pinl t3 q3 tidora_tspc_tap
Xs4 vdd vss pinl t4 q4 tidora_tspc_tap
Xs5 vdd vss pinl t5 q5 tidora_tspc_tap
Xs6 vdd vss pinl t6 q6 tidora_tspc_tap
Xs7 vdd vss pinl t7 q7 tidora_tspc_tap
Xs8 vdd vss pinl t8 q8 tidora_tspc_tap
Xs9 vdd vss pinl t9 q9 tidora_tspc_tap
Xs10 vdd vss pinl t10 q10 tidora_tspc_tap
Xs11 vdd vss pinl t11 q11 tidora_tspc_tap
Xs12 vdd vss pinl t12 q12 tidora_tspc_tap
Xs13 vdd vss pinl t13 q13 tidora_tspc_tap
Xs14 vdd vss pinl t14 q14 tidora_tspc_tap
Xs15 vdd vss pinl t15 q15 tidora_tspc_tap
Xs16 vdd vss pinl t16 q16 tidora_tspc_tap
Xs17 vdd vss pinl t17 q17 tidora_tspc_tap
Xs18 vdd vss pinl t18 q18 tidora_tspc_tap
Xs19 vdd vss pinl t19 q19 tidora_tspc_tap
Xs20 vdd vss pinl t20 q20 tidora_tspc_tap
Xs21 vdd vss pinl t21 q21 tidora_tspc_tap
Xs22 vdd vss pinl t22 q22 tidora_tspc_tap
Xs23 vdd vss pinl t23 q23 tidora_tspc_tap
Xs24 vdd vss pinl t24 q24 tidora_tspc_tap
Xs25 vdd vss pinl t25 q25 tidora_tspc_tap
Xs26 vdd vss pinl t26 q26 tidora_tspc_tap
Xs27 vdd vss pinl t27 q27 tidora_tspc_tap
Xs28 vdd vss pinl t28 q28 tidora_tspc_tap
Xs29 vdd vss pinl t29 q29 tidora_tspc_tap
Xs30 vdd vss pinl t30 q30 tidora_tspc_tap
Xs31 vdd vss pinl t31 q31 tidora_tspc_tap
Xs32 vdd vss pinl t32 q32 tidora_tspc_tap
Xs33 vdd vss pinl t33 q33 tidora_tspc_tap
Xs34 vdd vss pinl t34 q34 tidora_tspc_tap
Xs35 vdd vss pinl t35 q35 tidora_tspc_tap
Xs36 vdd vss pinl t36 q36 tidora_tspc_tap
Xs37 vdd vss pinl t37 q37 tidora_tspc_tap
Xs38 vdd vss pinl t38 q38 tidora_tspc_tap
Xs39 vdd vss pinl t39 q39 tidora_tspc_tap
Xs40 vdd vss pinl t40 q40 tidora_tspc_tap
Xs41 vdd vss pinl t41 q41 tidora_tspc_tap
Xs42 vdd vss pinl t42 q42 tidora_tspc_tap
Xs43 vdd vss pinl t43 q43 tidora_tspc_tap
Xs44 vdd vss pinl t44 q44 tidora_tspc_tap
Xs45 vdd vss pinl t45 q45 tidora_tspc_tap
Xs46 vdd vss pinl t46 q46 tidora_tspc_tap
Xs47 vdd vss pinl t47 q47 tidora_tspc_tap
Xs48 vdd vss pinl t48 q48 tidora_tspc_tap
Xs49 vdd vss pinl t49 q49 tidora_tspc_tap
Xs50 vdd vss pinl t50 q50 tidora_tspc_tap
Xs51 vdd vss pinl t51 q51 tidora_tspc_tap
Xs52 vdd vss pinl t52 q52 tidora_tspc_tap
Xs53 vdd vss pinl t53 q53 tidora_tspc_tap
Xs54 vdd vss pinl t54 q54 tidora_tspc_tap
Xs55 vdd vss pinl t55 q55 tidora_tspc_tap
Xs56 vdd vss pinl t56 q56 tidora_tspc_tap
Xs57 vdd vss pinl t57 q57 tidora_tspc_tap
Xs58 vdd vss pinl t58 q58 tidora_tspc_tap
Xs59 vdd vss pinl t59 q59 tidora_tspc_tap
Xs60 vdd vss pinl t60 q60 tidora_tspc_tap
Xs61 vdd vss pinl t61 q61 tidora_tspc_tap
Xs62 vdd vss pinl t62 q62 tidora_tspc_tap
Xs63 vdd vss pinl t63 q63 tidora_tspc_tap
Xs64 vdd vss pinl t64 q64 tidora_tspc_tap

.tran 10p 1655n 0 0.5n uic
.save v(xdl.t0) v(t64) v(vrst) v(vctrl) v(xdl.vp) v(plo) v(pmid) i(vist) i(vddl)
.control
run
let vh = vdd/2
meas tran ist avg i(vist) from=900n to=950n
meas tran vrst_v find v(vrst) at=950n
* the trio's window: conversions 11-14 (ramps from 32.5 ns + 62.5 ns k)
let ta_sum = 0
let ta_min = 1
let ta_max = 0
let nta = 0
let k = 11
while k < 15
  let tfrom = 30n + 62.5n*k
  meas tran tlo when v(plo)=vh fall=1 from=$&tfrom
  meas tran tmid when v(pmid)=vh fall=1 from=$&tfrom
  let ta_k = tmid - tlo
  let ta_sum = ta_sum + ta_k
  let ta_min = min(ta_min, ta_k)
  let ta_max = max(ta_max, ta_k)
  let nta = nta + 1
  let k = k + 1
end
let ta = ta_sum/nta
let npt = 7
let dvs = vector(npt)
let span = vector(npt)
let dvs[0] = -0.3
let dvs[1] = -0.1
let dvs[2] = -0.05
let dvs[3] = 0
let dvs[4] = 0.05
let dvs[5] = 0.1
meas tran vfast find v(vctrl) at=1654n
let dvs[6] = vfast - vrst_v
let k = 0
while k < npt
  let tl = 1000n - 1n + k*100n
  meas tran ta0 when v(xdl.t0)=vh rise=1 td=tl
  meas tran ta64 when v(t64)=vh rise=1 td=tl
  let span[k] = ta64 - ta0
  let k = k + 1
end
* ends of the trim against the trio's window
let fast_ratio = span[npt-1]/ta
let slow_ratio = span[1]/ta
if span[0] gt span[1]
  let slow_ratio = span[0]/ta
end
* gain at the reset point (central difference) and at lock (the interval that holds T_A), ns/V
let kdl_reset = (span[2] - span[4])/0.1*1e9
let kdl_below = (span[2] - span[3])/0.05*1e9
let kdl_below2 = (span[1] - span[2])/0.05*1e9
let dvlock = 9
let kdl_lock = 0
let k = 0
while k < npt - 1
  if span[k] ge ta
    if span[k+1] lt ta
      let dvlock = dvs[k] + (dvs[k+1] - dvs[k])*(span[k] - ta)/(span[k] - span[k+1])
      let kdl_lock = (span[k] - span[k+1])/(dvs[k+1] - dvs[k])*1e9
    end
  end
  let k = k + 1
end
* settling of the starver gates after the step onto the reset point: time to within 1 % of the step
let tstep = 1255n
meas tran vp_a find v(xdl.vp) at=1254n
meas tran vp_b find v(xdl.vp) at=1298n
let vthr = vp_b + 0.01*(vp_a - vp_b)
meas tran tset when v(xdl.vp)=vthr cross=1 td=tstep
let vp_settle_ns = (tset - tstep)*1e9
let ta_ns = ta*1e9
let ta_spread_pct = 100*(ta_max - ta_min)/ta
let ist_ua = ist*1e6
let fast_ns = span[npt-1]*1e9
let slow_ns = span[1]*1e9
if span[0] gt span[1]
  let slow_ns = span[0]*1e9
end
meas tran iline avg i(vddl) from=1000n to=1655n
let dline_ua = -iline*1e6
echo "ta_ns = $&ta_ns"
echo "ta_spread_pct = $&ta_spread_pct"
echo "istarve_ua = $&ist_ua"
echo "vrst_v = $&vrst_v"
echo "vctrl_fast_v = $&vfast"
echo "trim_fast_ns = $&fast_ns"
echo "trim_slow_ns = $&slow_ns"
echo "trim_fast_ratio = $&fast_ratio"
echo "trim_slow_ratio = $&slow_ratio"
echo "dv_lock_v = $&dvlock"
echo "kdl_reset_ns_v = $&kdl_reset"
echo "kdl_lock_ns_v = $&kdl_lock"
echo "kdl_below_ns_v = $&kdl_below"
echo "kdl_below2_ns_v = $&kdl_below2"
echo "vp_settle_ns = $&vp_settle_ns"
echo "dline_ua = $&dline_ua"
.endc
.end

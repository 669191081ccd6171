* dll_dnl: phase-spacing DNL of the 64 sampling instants at the typical lock point
* A sampler takes the input pulse when its tap buffer's output (its clock, ck) rises, so the spacings are
* those of the clocks: ck_j - ck_(j-1) for j = 1..64 at vdd/2, rising, ck_0 the clock of the dummy sampler
* on t0 (the launch stage's output, loaded like a tap), so all 64 spacings are a stage delay and the
* difference of two buffers, and none is excluded.

* vctrl at the tt lock, as an offset from the trim's reset point vrst: dll_trim at tt puts the lock (64 tau
* equal to the trio's T_A of 11.62 ns) 0.064 V below vrst
.param dv_lock = -0.064
.csparam vdd = {vdd}

* supply, bias
* The bench powers up from zero (uic): an operating point of the bias failed in one mismatch sample.
* The line is launched 1 us later, after the bias has settled (580 ns at tt after a 10 ns supply step).
Vdd vdd 0 pwl(0 0 10n {vdd})
Vss vss 0 0
Xbias vdd vss nbias ncas pbias istarve icp tidora_bias
* start the operating-point search on the bias's running branch (its op at tt); it can fail without
* the charge pump's icp diode, in place of the pump
XMicp icp icp vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* vctrl = vrst + dv_lock through 10 kOhm, in place of the loop filter
Vdl dvl 0 {dv_lock}
Ectl vctrl_src dvl vrst 0 1
Rctrl vctrl_src vctrl 10k

* launch: a pulse through 50 Ohm into a kit gate, as the din latch drives the line
Vdin din_src 0 pulse(0 {vdd} 1001n 100p 100p 25n 62.5n)
Rdin din_src din_in 50
Xdrv din din_in vdd vss sg13g2_buf_1

* clr: high until the sampling instant before the launch, as the sequencer's clr gate drives the line
Vclr clr_src 0 pwl(0 0 10n {vdd} 999n {vdd} 999.1n 0)
Rclr clr_src clr_in 50
Xclrd clr clr_in vdd vss sg13g2_buf_1

* the sampled pulse: high for the first half of the window, as for a mid-scale input
Vpin pin_src 0 pulse(0 {vdd} 1000.5n 100p 100p 6n 62.5n)
Rpin pin_src pin 50

Xdl vdd vss istarve vctrl vrst din clr vss ref t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64
+ tidora_dline

* the detector's input inverter on t64 and on ref
XMfbp fbn t64 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfbn fbn t64 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xfbl fbc fbn vdd vss sg13g2_inv_1
XMrfp refn ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrfn refn ref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* sampler loads, one a tap
Xs1 vdd vss pin t1 q1 tidora_tspc_tap
Xs2 vdd vss pin t2 q2 tidora_tspc_tap
Xs3 vdd vss pin t3 q3 tidora_tspc_tap
Xs4 vdd vss pin t4 q4 tidora_tspc_tap
Xs5 vdd vss pin t5 q5 tidora_tspc_tap
Xs6 vdd vss pin t6 q6 tidora_tspc_tap
Xs7 vdd vss pin t7 q7 tidora_tspc_tap
Xs8 vdd vss pin t8 q8 tidora_tspc_tap
Xs9 vdd vss pin t9 q9 tidora_tspc_tap
Xs10 vdd vss pin t10 q10 tidora_tspc_tap
Xs11 vdd vss pin t11 q11 tidora_tspc_tap
Xs12 vdd vss pin t12 q12 tidora_tspc_tap
Xs13 vdd vss pin t13 q13 tidora_tspc_tap
Xs14 vdd vss pin t14 q14 tidora_tspc_tap
Xs15 vdd vss pin t15 q15 tidora_tspc_tap
Xs16 vdd vss pin t16 q16 tidora_tspc_tap
Xs17 vdd vss pin t17 q17 tidora_tspc_tap
Xs18 vdd vss pin t18 q18 tidora_tspc_tap
Xs19 vdd vss pin t19 q19 tidora_tspc_tap
Xs20 vdd vss pin t20 q20 tidora_tspc_tap
Xs21 vdd vss pin t21 q21 tidora_tspc_tap
Xs22 vdd vss pin t22 q22 tidora_tspc_tap
Xs23 vdd vss pin t23 q23 tidora_tspc_tap
Xs24 vdd vss pin t24 q24 tidora_tspc_tap
Xs25 vdd vss pin t25 q25 tidora_tspc_tap
Xs26 vdd vss pin t26 q26 tidora_tspc_tap
Xs27 vdd vss pin t27 q27 tidora_tspc_tap
Xs28 vdd vss pin t28 q28 tidora_tspc_tap
Xs29 vdd vss pin t29 q29 tidora_tspc_tap
Xs30 vdd vss pin t30 q30 tidora_tspc_tap
Xs31 vdd vss pin t31 q31 tidora_tspc_tap
Xs32 vdd vss pin t32 q32 tidora_tspc_tap
Xs33 vdd vss pin t33 q33 tidora_tspc_tap
Xs34 vdd vss pin t34 q34 tidora_tspc_tap
Xs35 vdd vss pin t35 q35 tidora_tspc_tap
Xs36 vdd vss pin t36 q36 tidora_tspc_tap
Xs37 vdd vss pin t37 q37 tidora_tspc_tap
Xs38 vdd vss pin t38 q38 tidora_tspc_tap
Xs39 vdd vss pin t39 q39 tidora_tspc_tap
Xs40 vdd vss pin t40 q40 tidora_tspc_tap
Xs41 vdd vss pin t41 q41 tidora_tspc_tap
Xs42 vdd vss pin t42 q42 tidora_tspc_tap
Xs43 vdd vss pin t43 q43 tidora_tspc_tap
Xs44 vdd vss pin t44 q44 tidora_tspc_tap
Xs45 vdd vss pin t45 q45 tidora_tspc_tap
Xs46 vdd vss pin t46 q46 tidora_tspc_tap
Xs47 vdd vss pin t47 q47 tidora_tspc_tap
Xs48 vdd vss pin t48 q48 tidora_tspc_tap
Xs49 vdd vss pin t49 q49 tidora_tspc_tap
Xs50 vdd vss pin t50 q50 tidora_tspc_tap
Xs51 vdd vss pin t51 q51 tidora_tspc_tap
Xs52 vdd vss pin t52 q52 tidora_tspc_tap
Xs53 vdd vss pin t53 q53 tidora_tspc_tap
Xs54 vdd vss pin t54 q54 tidora_tspc_tap
Xs55 vdd vss pin t55 q55 tidora_tspc_tap
Xs56 vdd vss pin t56 q56 tidora_tspc_tap
Xs57 vdd vss pin t57 q57 tidora_tspc_tap
Xs58 vdd vss pin t58 q58 tidora_tspc_tap
Xs59 vdd vss pin t59 q59 tidora_tspc_tap
Xs60 vdd vss pin t60 q60 tidora_tspc_tap
Xs61 vdd vss pin t61 q61 tidora_tspc_tap
Xs62 vdd vss pin t62 q62 tidora_tspc_tap
Xs63 vdd vss pin t63 q63 tidora_tspc_tap
Xs64 vdd vss pin t64 q64 tidora_tspc_tap

.tran 10p 1016n 0 2n uic
.option trtol=1
.save v(xdl.xe0.ck) v(xs1.ck) v(xs2.ck) v(xs3.ck) v(xs4.ck) v(xs5.ck) v(xs6.ck) v(xs7.ck) v(xs8.ck) v(xs9.ck) v(xs10.ck) v(xs11.ck) v(xs12.ck) v(xs13.ck) v(xs14.ck) v(xs15.ck) v(xs16.ck) v(xs17.ck) v(xs18.ck) v(xs19.ck) v(xs20.ck) v(xs21.ck) v(xs22.ck) v(xs23.ck) v(xs24.ck) v(xs25.ck) v(xs26.ck) v(xs27.ck) v(xs28.ck) v(xs29.ck) v(xs30.ck) v(xs31.ck) v(xs32.ck) v(xs33.ck) v(xs34.ck) v(xs35.ck) v(xs36.ck) v(xs37.ck) v(xs38.ck) v(xs39.ck) v(xs40.ck) v(xs41.ck) v(xs42.ck) v(xs43.ck) v(xs44.ck) v(xs45.ck) v(xs46.ck) v(xs47.ck) v(xs48.ck) v(xs49.ck) v(xs50.ck) v(xs51.ck) v(xs52.ck) v(xs53.ck) v(xs54.ck) v(xs55.ck) v(xs56.ck) v(xs57.ck) v(xs58.ck) v(xs59.ck) v(xs60.ck) v(xs61.ck) v(xs62.ck) v(xs63.ck) v(xs64.ck) t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64
.control
run
let vh = vdd/2
meas tran tap when v(xdl.xe0.ck)=vh rise=1 td=1000n
let tprev = tap
let tfirst = tap
let smax = 0
let smin = 1
let j = 1
while j <= 64
  meas tran tap when v(xs{$&j}.ck)=vh rise=1 td=1000n
  let sp = tap - tprev
  if sp > smax
    let smax = sp
  end
  if sp < smin
    let smin = sp
  end
  let tprev = tap
  let j = j + 1
end
let span = tprev - tfirst
let mean = span/64
let dhi = smax/mean - 1
let dlo = 1 - smin/mean
let dnl = dhi
if dlo > dhi
  let dnl = dlo
end
let span_ns = span*1e9
let tau_ps = mean*1e12
echo "span_ns = $&span_ns"
echo "tau_ps = $&tau_ps"
echo "dnl_lsb = $&dnl"
.endc
.end

* d_path: the samplers' d path (pin to a sampler's d) against the line's launch path and the tap buffer
* (plo to the clock of t0's sampler, ck0: t0 and the buffer's delay)
* Both edges come from a converter-like output (the pulse latch's nand2_1 and inv_1, the sink switch's
* 6 um gate on the output). The launch path is the sequencer's plo inverter and din gate, then the line's
* launch stage loaded like t0; the d path is the bank's drive and the bank as the converter core wires
* them. The line's bias is the bias block and the line's starving bias, vctrl at the corner's lock point.
* d_path_lsb = ((t_d - t_pin) - (t_ck0 - t_plo)) / LSB, LSB = T_A / 64 of the corner (adc's d_path_lsb:
* the same edges, pin to xbank.pin_a1); d_skew_ps: the last leaf against the first; bank_idle_ua: the
* bank and its drive between conversions.

.include $ROOT/spice/tidora_dline.spice
.csparam vdd = {vdd}

* supply, bias
* The bench powers up from zero (uic) and sends both edges 1 us later, after the bias has settled.
Vdd vdd 0 pwl(0 0 10n {vdd})
Vss vss 0 0
* the bank and its drive on their own supply, for their current
Vddb vddb 0 pwl(0 0 10n {vdd})
Xbias vdd vss nbias ncas pbias istarve icp tidora_bias
XMicp icp icp vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xlb vdd vss istarve vctrl vrst vn vp tidora_dline_bias

* vctrl near the corner's lock point: tt 0.620 V, ss_hot 0.612, ss_cold 0.671, ff_cold 0.623, the adc lock
* runs' final trim before the samplers sat behind their tap buffers, 4-7 mV above the lock points since
* (benches/adc_lock_points.csv)
Bvc vctrl_src 0 v = v(vdd) > 1.26 ? 0.623 : (v(vdd) > 1.14 ? 0.620 : (temper > 50 ? 0.612 : 0.671))
Rctrl vctrl_src vctrl 10k
* LSB of the corner, the trio's T_A / 64 (the adc lock runs): tt 182 ps, ss_hot 225, ss_cold 262, ff_cold 139 (in ns)
Blsb lsb 0 v = v(vdd) > 1.26 ? 0.139 : (v(vdd) > 1.14 ? 0.182 : (temper > 50 ? 0.225 : 0.262))

* converter-like outputs: pout = ramp and qb (nand2_1, inv_1); qb falls at the trip, the sink switch's gate on pout
Vq qb_src 0 pwl(0 0 10n {vdd} 1000n {vdd} 1000.1n 0)
Xnl plob_c vdd qb_src vdd vss sg13g2_nand2_1
Xil plo plob_c vdd vss sg13g2_inv_1
XMsl vss plo vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
Xnp pinb_c vdd qb_src vdd vss sg13g2_nand2_1
Xip pin pinb_c vdd vss sg13g2_inv_1
XMsp vss pin vss vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* LAUNCH PATH (tidora, tidora_phasegen, tidora_dline)
Xplob plob plo vdd vss sg13g2_inv_1
Xplod plod plo vdd vss sg13g2_inv_1
Xw5 plo vss cparasitic c=3f
Xdin din vdd plob vdd vss sg13g2_and2_1
Xwdin din vss cparasitic c=2f
Xs0 vdd vss vn vp vdd din t0 tidora_dline_stage
Xe0 vdd vss vdd t0 e0 tidora_tspc_tap
Xw0 t0 vss cparasitic c=2f
Xs1 vdd vss vn vp vdd t0 t1x tidora_dline_stage
Xe1 vdd vss vdd t1x e1 tidora_tspc_tap
Xw1 t1x vss cparasitic c=2f

* D PATH (tidora): the bank's drive and the bank, taps low as before a wave
Xw4 pin vss cparasitic c=4f
Xdrive vddb vss istarve vctrl vrst pin pind tidora_bank_drive
Xbank vddb vss pind
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64
+ tidora_bank
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
Vt6 t6 0 0
Vt7 t7 0 0
Vt8 t8 0 0
Vt9 t9 0 0
Vt10 t10 0 0
Vt11 t11 0 0
Vt12 t12 0 0
Vt13 t13 0 0
Vt14 t14 0 0
Vt15 t15 0 0
Vt16 t16 0 0
Vt17 t17 0 0
Vt18 t18 0 0
Vt19 t19 0 0
Vt20 t20 0 0
Vt21 t21 0 0
Vt22 t22 0 0
Vt23 t23 0 0
Vt24 t24 0 0
Vt25 t25 0 0
Vt26 t26 0 0
Vt27 t27 0 0
Vt28 t28 0 0
Vt29 t29 0 0
Vt30 t30 0 0
Vt31 t31 0 0
Vt32 t32 0 0
Vt33 t33 0 0
Vt34 t34 0 0
Vt35 t35 0 0
Vt36 t36 0 0
Vt37 t37 0 0
Vt38 t38 0 0
Vt39 t39 0 0
Vt40 t40 0 0
Vt41 t41 0 0
Vt42 t42 0 0
Vt43 t43 0 0
Vt44 t44 0 0
Vt45 t45 0 0
Vt46 t46 0 0
Vt47 t47 0 0
Vt48 t48 0 0
Vt49 t49 0 0
Vt50 t50 0 0
Vt51 t51 0 0
Vt52 t52 0 0
Vt53 t53 0 0
Vt54 t54 0 0
Vt55 t55 0 0
Vt56 t56 0 0
Vt57 t57 0 0
Vt58 t58 0 0
Vt59 t59 0 0
Vt60 t60 0 0
Vt61 t61 0 0
Vt62 t62 0 0
Vt63 t63 0 0
Vt64 t64 0 0

.tran 10p 1006n 0 2n uic
.save i(vddb) v(plo) v(pin) v(t0) v(xe0.ck) v(xbank.pin_a1) v(xbank.pin_d4) v(lsb) v(vrst)
.control
run
let vh = vdd/2
* both delays at vdd/2, the input pulse's and plo's falls to a d input's fall and ck0's rise
meas tran tlaunch trig v(plo) val=vh fall=1 td=999n targ v(xe0.ck) val=vh rise=1 td=999n
meas tran td trig v(pin) val=vh fall=1 td=999n targ v(xbank.pin_a1) val=vh fall=1 td=999n
meas tran td64 trig v(pin) val=vh fall=1 td=999n targ v(xbank.pin_d4) val=vh fall=1 td=999n
meas tran lsb_ns find v(lsb) at=1000n
meas tran vrst_v find v(vrst) at=999n
meas tran ibank avg i(vddb) from=990n to=999n
let bank_idle_ua = -ibank*1e6
let launch_ns = tlaunch*1e9
let d_path_ns = td*1e9
let d_skew_ps = (td64 - td)*1e12
let d_path_lsb = (d_path_ns - launch_ns)/lsb_ns
echo "launch_ns = $&launch_ns"
echo "d_path_ns = $&d_path_ns"
echo "d_path_lsb = $&d_path_lsb"
echo "lsb_ns = $&lsb_ns"
echo "d_skew_ps = $&d_skew_ps"
echo "vrst_v = $&vrst_v"
echo "bank_idle_ua = $&bank_idle_ua"
.endc
.end

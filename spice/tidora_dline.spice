* tidora_dline: 64 current-starved stages between a dummy launch stage and a dummy tail stage. din
* rising sends a wave down the taps, din falling sends the reset wave that takes them low again.
* t_j = t_din + d0 + j tau,  tau = tau_0 + C_stage V_sw / I_s,  I_s = 24 (I_b + I_trim(vctrl)),
* I_b = istarve (slow end, bias-set), I_trim(vctrl) from about 0.4 V up to vdd; 64 tau = T_A at lock.
* vctrl: 0 V = slow end, vdd = fast end (reset value); there is no cap on the trim, so vdd stays on
* the slope (trim sweep, tt, 64 tau = t64 - t0: 15.69 ns at 0 V, 12.77 at 0.6, 11.30 at 0.76,
* 10.51 at 0.9, 9.73 at 1.2 V; Kdl 9.2 ns/V near the tt lock, 2.6 ns/V near vdd).

* ONE STAGE
* two inverters, each starved on both sides, so both waves scale with the bias current
.subckt tidora_dline_stage vdd vss vn vp a y
* first inverter: falls on the wave
XMps1 sp1 vp vdd vdd sg13_lv_pmos w=6u l=0.25u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; starver: 24x the vp diode; WL 1.5 um2, small gate load on vp
XMp1 x a sp1 vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u  ; switch: 2x the nmos switch, equal edges
XMn1 x a sn1 vss sg13_lv_nmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u  ; switch: wide enough that the starver sets the edge
XMns1 sn1 vn vss vss sg13_lv_nmos w=3u l=0.25u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; starver: 24x the vn diode; WL 0.75 um2, small gate load on vn
* second inverter: rises on the wave; drives the tap
XMps2 sp2 vp vdd vdd sg13_lv_pmos w=6u l=0.25u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; starver: as XMps1
XMp2 y x sp2 vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u  ; switch: as XMp1
XMn2 y x sn2 vss sg13_lv_nmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u  ; switch: as XMn1
XMns2 sn2 vn vss vss sg13_lv_nmos w=3u l=0.25u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; starver: as XMns1
.ends tidora_dline_stage

.subckt tidora_dline vdd vss istarve vctrl din
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64

* STARVING BIAS
* istarve (4 uA from the bias) terminates here; the line's current is a copy of it, so tau follows C/I
XMnref istarve istarve vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; diode for istarve; L 1u for the copy's ratio
XMnb vp istarve vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; I_b = istarve: the slow end, never zero
* trim: no cap, so the reset value vdd is still on the slope; flattens near vdd as vp falls and the trim device leaves saturation
XMntrim vp vctrl vss vss sg13_lv_nmos w=0.4u l=6u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u  ; W/L 0.067: trim 5.9 uA at vdd, so vdd sits at 0.84 T_A (trim sweep, tt)
* starver gate references, 4-10 uA each: 8x less starver gate area and 2-4x the diode current of
* the first cut, so the pole of vp and vn is about 10-15x faster (estimate)
XMpd vp vp vdd vdd sg13_lv_pmos w=0.25u l=0.25u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u  ; vp diode; L as the starvers
XMpm vn vp vdd vdd sg13_lv_pmos w=0.25u l=0.25u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u  ; copies the vp diode current to the vn diode
XMnd vn vn vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; vn diode: W/L 1/24 of the starver, narrowest W
Xwvn vn vss cparasitic c=5f
Xwvp vp vss cparasitic c=5f
Xwvc vctrl vss cparasitic c=2f

* LAUNCH
* a dummy first stage, so stage 1 sees the same input edge as every other stage
Xs0 vdd vss vn vp din t0 tidora_dline_stage
* t0 carries a tap's load: a dummy sampler, the dummy gate and wiring
XMc0 vss t0 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u  ; dummy gate: as on t1..t63
Xe0 vdd vss vdd t0 e0 tidora_tspc  ; d high, as the early taps see it
Xw0 t0 vss cparasitic c=2f

* 64 STAGES
Xs1 vdd vss vn vp t0 t1 tidora_dline_stage
Xs2 vdd vss vn vp t1 t2 tidora_dline_stage
Xs3 vdd vss vn vp t2 t3 tidora_dline_stage
Xs4 vdd vss vn vp t3 t4 tidora_dline_stage
Xs5 vdd vss vn vp t4 t5 tidora_dline_stage
Xs6 vdd vss vn vp t5 t6 tidora_dline_stage
Xs7 vdd vss vn vp t6 t7 tidora_dline_stage
Xs8 vdd vss vn vp t7 t8 tidora_dline_stage
Xs9 vdd vss vn vp t8 t9 tidora_dline_stage
Xs10 vdd vss vn vp t9 t10 tidora_dline_stage
Xs11 vdd vss vn vp t10 t11 tidora_dline_stage
Xs12 vdd vss vn vp t11 t12 tidora_dline_stage
Xs13 vdd vss vn vp t12 t13 tidora_dline_stage
Xs14 vdd vss vn vp t13 t14 tidora_dline_stage
Xs15 vdd vss vn vp t14 t15 tidora_dline_stage
Xs16 vdd vss vn vp t15 t16 tidora_dline_stage
Xs17 vdd vss vn vp t16 t17 tidora_dline_stage
Xs18 vdd vss vn vp t17 t18 tidora_dline_stage
Xs19 vdd vss vn vp t18 t19 tidora_dline_stage
Xs20 vdd vss vn vp t19 t20 tidora_dline_stage
Xs21 vdd vss vn vp t20 t21 tidora_dline_stage
Xs22 vdd vss vn vp t21 t22 tidora_dline_stage
Xs23 vdd vss vn vp t22 t23 tidora_dline_stage
Xs24 vdd vss vn vp t23 t24 tidora_dline_stage
Xs25 vdd vss vn vp t24 t25 tidora_dline_stage
Xs26 vdd vss vn vp t25 t26 tidora_dline_stage
Xs27 vdd vss vn vp t26 t27 tidora_dline_stage
Xs28 vdd vss vn vp t27 t28 tidora_dline_stage
Xs29 vdd vss vn vp t28 t29 tidora_dline_stage
Xs30 vdd vss vn vp t29 t30 tidora_dline_stage
Xs31 vdd vss vn vp t30 t31 tidora_dline_stage
Xs32 vdd vss vn vp t31 t32 tidora_dline_stage
Xs33 vdd vss vn vp t32 t33 tidora_dline_stage
Xs34 vdd vss vn vp t33 t34 tidora_dline_stage
Xs35 vdd vss vn vp t34 t35 tidora_dline_stage
Xs36 vdd vss vn vp t35 t36 tidora_dline_stage
Xs37 vdd vss vn vp t36 t37 tidora_dline_stage
Xs38 vdd vss vn vp t37 t38 tidora_dline_stage
Xs39 vdd vss vn vp t38 t39 tidora_dline_stage
Xs40 vdd vss vn vp t39 t40 tidora_dline_stage
Xs41 vdd vss vn vp t40 t41 tidora_dline_stage
Xs42 vdd vss vn vp t41 t42 tidora_dline_stage
Xs43 vdd vss vn vp t42 t43 tidora_dline_stage
Xs44 vdd vss vn vp t43 t44 tidora_dline_stage
Xs45 vdd vss vn vp t44 t45 tidora_dline_stage
Xs46 vdd vss vn vp t45 t46 tidora_dline_stage
Xs47 vdd vss vn vp t46 t47 tidora_dline_stage
Xs48 vdd vss vn vp t47 t48 tidora_dline_stage
Xs49 vdd vss vn vp t48 t49 tidora_dline_stage
Xs50 vdd vss vn vp t49 t50 tidora_dline_stage
Xs51 vdd vss vn vp t50 t51 tidora_dline_stage
Xs52 vdd vss vn vp t51 t52 tidora_dline_stage
Xs53 vdd vss vn vp t52 t53 tidora_dline_stage
Xs54 vdd vss vn vp t53 t54 tidora_dline_stage
Xs55 vdd vss vn vp t54 t55 tidora_dline_stage
Xs56 vdd vss vn vp t55 t56 tidora_dline_stage
Xs57 vdd vss vn vp t56 t57 tidora_dline_stage
Xs58 vdd vss vn vp t57 t58 tidora_dline_stage
Xs59 vdd vss vn vp t58 t59 tidora_dline_stage
Xs60 vdd vss vn vp t59 t60 tidora_dline_stage
Xs61 vdd vss vn vp t60 t61 tidora_dline_stage
Xs62 vdd vss vn vp t61 t62 tidora_dline_stage
Xs63 vdd vss vn vp t62 t63 tidora_dline_stage
Xs64 vdd vss vn vp t63 t64 tidora_dline_stage

* TAIL
* a dummy 65th stage gives t64 the next-stage input that every other tap drives; its output a tap's load
Xs65 vdd vss vn vp t64 t65 tidora_dline_stage
XMc65 vss t65 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u  ; dummy gate: as on t1..t63
Xe65 vdd vss vss t65 e65 tidora_tspc
Xw65 t65 vss cparasitic c=2f

* TAP LOADS
* t64 also drives the detector's fb input, an inv_1 (0.74u + 1.12u of gate); t1..t63 carry one nmos
* gate of the same total width: spacing t63-t64 within 1.2 % of the mean (trim sweep, tt, no mismatch)
XMc1 vss t1 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc2 vss t2 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc3 vss t3 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc4 vss t4 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc5 vss t5 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc6 vss t6 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc7 vss t7 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc8 vss t8 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc9 vss t9 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc10 vss t10 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc11 vss t11 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc12 vss t12 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc13 vss t13 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc14 vss t14 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc15 vss t15 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc16 vss t16 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc17 vss t17 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc18 vss t18 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc19 vss t19 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc20 vss t20 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc21 vss t21 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc22 vss t22 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc23 vss t23 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc24 vss t24 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc25 vss t25 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc26 vss t26 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc27 vss t27 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc28 vss t28 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc29 vss t29 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc30 vss t30 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc31 vss t31 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc32 vss t32 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc33 vss t33 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc34 vss t34 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc35 vss t35 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc36 vss t36 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc37 vss t37 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc38 vss t38 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc39 vss t39 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc40 vss t40 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc41 vss t41 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc42 vss t42 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc43 vss t43 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc44 vss t44 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc45 vss t45 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc46 vss t46 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc47 vss t47 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc48 vss t48 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc49 vss t49 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc50 vss t50 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc51 vss t51 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc52 vss t52 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc53 vss t53 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc54 vss t54 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc55 vss t55 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc56 vss t56 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc57 vss t57 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc58 vss t58 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc59 vss t59 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc60 vss t60 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc61 vss t61 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc62 vss t62 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
XMc63 vss t63 vss vss sg13_lv_nmos w=1.86u l=0.13u ng=1 ad=0.6324p as=0.6324p pd=4.4u ps=4.4u
* wiring, equal on every tap
Xw1 t1 vss cparasitic c=2f
Xw2 t2 vss cparasitic c=2f
Xw3 t3 vss cparasitic c=2f
Xw4 t4 vss cparasitic c=2f
Xw5 t5 vss cparasitic c=2f
Xw6 t6 vss cparasitic c=2f
Xw7 t7 vss cparasitic c=2f
Xw8 t8 vss cparasitic c=2f
Xw9 t9 vss cparasitic c=2f
Xw10 t10 vss cparasitic c=2f
Xw11 t11 vss cparasitic c=2f
Xw12 t12 vss cparasitic c=2f
Xw13 t13 vss cparasitic c=2f
Xw14 t14 vss cparasitic c=2f
Xw15 t15 vss cparasitic c=2f
Xw16 t16 vss cparasitic c=2f
Xw17 t17 vss cparasitic c=2f
Xw18 t18 vss cparasitic c=2f
Xw19 t19 vss cparasitic c=2f
Xw20 t20 vss cparasitic c=2f
Xw21 t21 vss cparasitic c=2f
Xw22 t22 vss cparasitic c=2f
Xw23 t23 vss cparasitic c=2f
Xw24 t24 vss cparasitic c=2f
Xw25 t25 vss cparasitic c=2f
Xw26 t26 vss cparasitic c=2f
Xw27 t27 vss cparasitic c=2f
Xw28 t28 vss cparasitic c=2f
Xw29 t29 vss cparasitic c=2f
Xw30 t30 vss cparasitic c=2f
Xw31 t31 vss cparasitic c=2f
Xw32 t32 vss cparasitic c=2f
Xw33 t33 vss cparasitic c=2f
Xw34 t34 vss cparasitic c=2f
Xw35 t35 vss cparasitic c=2f
Xw36 t36 vss cparasitic c=2f
Xw37 t37 vss cparasitic c=2f
Xw38 t38 vss cparasitic c=2f
Xw39 t39 vss cparasitic c=2f
Xw40 t40 vss cparasitic c=2f
Xw41 t41 vss cparasitic c=2f
Xw42 t42 vss cparasitic c=2f
Xw43 t43 vss cparasitic c=2f
Xw44 t44 vss cparasitic c=2f
Xw45 t45 vss cparasitic c=2f
Xw46 t46 vss cparasitic c=2f
Xw47 t47 vss cparasitic c=2f
Xw48 t48 vss cparasitic c=2f
Xw49 t49 vss cparasitic c=2f
Xw50 t50 vss cparasitic c=2f
Xw51 t51 vss cparasitic c=2f
Xw52 t52 vss cparasitic c=2f
Xw53 t53 vss cparasitic c=2f
Xw54 t54 vss cparasitic c=2f
Xw55 t55 vss cparasitic c=2f
Xw56 t56 vss cparasitic c=2f
Xw57 t57 vss cparasitic c=2f
Xw58 t58 vss cparasitic c=2f
Xw59 t59 vss cparasitic c=2f
Xw60 t60 vss cparasitic c=2f
Xw61 t61 vss cparasitic c=2f
Xw62 t62 vss cparasitic c=2f
Xw63 t63 vss cparasitic c=2f
Xw64 t64 vss cparasitic c=2f
.ends tidora_dline

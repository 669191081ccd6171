* tidora_dline: 64 current-starved stages between a dummy launch stage and a dummy tail stage. din
* rising sends a wave down the taps; clr high clears every stage at once (x high, tap low), not by a wave.
* t_j = t_din + d0 + j tau,  tau = tau_0 + C_stage V_sw / I_s,  I_s = 10 I_n,  I_n = 0.3 istarve (1 + 8 s)
* at the slow end and above that ratio toward the fast end (the starver diodes' source resistors),
* s = the trim pair's share, 0 (slow end) to 1 (fast end), 0.5 at vctrl = vrst; 64 tau = T_A at lock.
* refd to ref is a copy of the launch stage for the detector's reference path.

* ONE STAGE
* two inverters, each starved on both sides, so both edges scale with the bias current. Only the launch
* wave is timed (x falls, y rises); the other side of each inverter only clears the stage and holds it, so
* it is an eighth of the timed side: the taps and x carry less gate and junction, which lowers the fast
* end's floor at slow, hot and low supply (dll_trim at ss, 125 C, 1.08 V with bcs passives)
.subckt tidora_dline_stage vdd vss vn vp clrb a y
* first inverter: falls on the wave
XMps1 sp1 vp vdd vdd sg13_lv_pmos w=0.75u l=0.19u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  ; clearing side: an eighth of the timed starver
XMp1 x a sp1 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u  ; clearing side: holds x high between waves; an eighth of XMp2
XMn1 x a n1 vss sg13_lv_nmos w=1.65u l=0.13u ng=1 ad=0.561p as=0.561p pd=3.98u ps=3.98u  ; timed switch: sets the fast end with the starver fully on
XMnc n1 clrb sn1 vss sg13_lv_nmos w=6.6u l=0.13u ng=2 ad=1.122p as=2.244p pd=7.28u ps=14.56u  ; cut: two 3.3 um fingers, 4x the switch above it: its resistance adds to the fast end's floor, its junctions speed the slow end
XMns1 sn1 vn vss vss sg13_lv_nmos w=3u l=0.19u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; timed starver: 10x the vn diode; L 0.19u for a small gate load on vn
* clear: clrb low cuts x's pull-down and lifts x, so y falls through its own starved pull-down; nothing
* fights, whatever the stage's input
XMpc x clrb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; lift: takes x high within about 0.3 ns of clrb; under 1 fF on x
* second inverter: rises on the wave; drives the tap
XMps2 sp2 vp vdd vdd sg13_lv_pmos w=6u l=0.19u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; timed starver: 10x the vp diode
XMp2 y x sp2 vdd sg13_lv_pmos w=3.3u l=0.13u ng=1 ad=1.122p as=1.122p pd=7.28u ps=7.28u  ; timed switch: 2x XMn1 for PMOS mobility
XMn2 y x sn2 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u  ; clearing side: pulls the tap low while clr is high
XMns2 sn2 vn vss vss sg13_lv_nmos w=0.4u l=0.19u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u  ; clearing side: an eighth of XMns1; the taps fall in 1-9 ns, within the 18 ns of tracking
.ends tidora_dline_stage

.subckt tidora_dline_bias vdd vss istarve vctrl vrst vn vp
* istarve (4 uA from the bias) terminates here; every current of the line is a ratio of it, so tau
* follows C/I. I_q = istarve (1 + 8 s), s = 0..1 the pair's share; I_n = I_p = 0.3 I_q; I_s = 10 I_n at the
* slow end, more toward the fast end.
XMnref istarve istarve vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; diode for istarve; L 1u for the copies' ratios
XMnf vq istarve vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; fixed share istarve: the slow end
* TRIM
* a source-coupled pair steers 8 istarve between vq and vdd, so the trim range in per cent is the same
* at every corner; vctrl = vrst balances it (the reset point)
XMnt cs istarve vss vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; tail 8 istarve
XMna vq vctrl cs vss sg13_lv_nmos w=5u l=0.25u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; pair: vctrl up speeds the line; about 10 fF of gate on vctrl
XMnx vdd vrst cs vss sg13_lv_nmos w=5u l=0.25u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; pair, dump side
* reset point: a replica of one pair device at its balanced current density over the tail's drop
XMnq pq istarve vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; istarve copy for the replica
XMpq pq pq vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; its diode
XMpr vrst pq vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; feeds the replica istarve
XMnr vrst vrst rs vss sg13_lv_nmos w=1.25u l=0.25u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u  ; replica: a quarter of the pair device at a quarter of its balanced current
XRr rs vss vss rppd w=0.5u l=120u  ; 62 kOhm: the tail's Vds, 0.25 V at 4 uA, so the dump follower's input range covers the trim
* starver gate references
XMpq2 vq vq vdd vdd sg13_lv_pmos w=16u l=0.19u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; vq diode: wide, so vq stays above cs and the pair saturated; two 8 um fingers: the kit model gives a single PMOS finger past about 16 um less current a micron
XMpm vn vq vdd vdd sg13_lv_pmos w=4.8u l=0.19u ng=2 ad=0.816p as=1.632p pd=5.48u ps=10.96u  ; I_n = 0.3 I_q: the eighth-size clearing side and the diodes' source resistors made the line faster at every share, so less current keeps the lock points within 0.07 V below and 0.01 V above vrst (dll_trim)
XMnd vn vn vnr vss sg13_lv_nmos w=0.3u l=0.19u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; vn diode, 1/10 of the nmos starver
* The diodes' source resistors lift vn (and lower vp) by I_n R over the diode's Vgs, which the starvers'
* grounded sources do not see, so the starvers carry more than 10 I_n as I_n grows: little at the slow
* end, most at the fast end, which the loop needs at slow transistors, 125 C and 1.08 V with bcs passives
XRnd vnr vss vss rppd w=0.5u l=10u  ; 5.2 kOhm: I_n R about 20 mV at the tt lock point, 70 mV at the fast end at ss, 125 C
XMnm vp vn vss vss sg13_lv_nmos w=0.3u l=0.19u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; I_p = I_n
XMpd vp vp vpr vdd sg13_lv_pmos w=0.6u l=0.19u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; vp diode, 1/10 of the pmos starver
XRpd vdd vpr vss rppd w=0.5u l=10u  ; as XRnd
Xwvn vn vss cparasitic c=5f
Xwvp vp vss cparasitic c=5f
Xwvq vq vss cparasitic c=2f
Xwvc vctrl vss cparasitic c=2f
Xwcs cs vss cparasitic c=2f
Xwvr vrst vss cparasitic c=2f
.ends tidora_dline_bias

.subckt tidora_dline vdd vss istarve vctrl vrst din clr refd ref
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64

* STARVING BIAS AND TRIM
Xb vdd vss istarve vctrl vrst vn vp tidora_dline_bias

* CLEAR
* clr is high whenever no conversion runs; clrb drives the 66 clear gates along the line
Xclrb clrb clr vdd vss sg13g2_inv_8  ; x8: 66 clear gates and the wire, about 0.8 pF, switched in about 0.4 ns
Xwclr clrb vss cparasitic c=20f  ; the clear net runs the line's length

* REFERENCE STAGE
* the detector's reference path ends in a copy of the launch stage, loaded like t64 (next stage, sampler,
* wiring, the detector's input), so the loop sets t64 - t0 = t_mid - t_lo
* Its clear is held off (clrb at vdd, the same gate load): refd stays high from the mid pulse's fall
* until the next conversion starts, so a cleared ref would rise again as clr falls; the two stages
* reset by their own short wave when refd falls.
Xsr vdd vss vn vp vdd refd ref tidora_dline_stage
Xsr1 vdd vss vn vp vdd ref refx tidora_dline_stage
Xer vdd vss vdd ref er tidora_tspc_tap
Xwr ref vss cparasitic c=2f
Xwrx refx vss cparasitic c=1f

* LAUNCH
* a dummy first stage, so stage 1 sees the same input edge as every other stage
Xs0 vdd vss vn vp clrb din t0 tidora_dline_stage
* t0 carries a tap's load: a dummy sampler behind its tap buffer, and wiring
Xe0 vdd vss vdd t0 e0 tidora_tspc_tap  ; d high, as the early taps see it
Xw0 t0 vss cparasitic c=2f

* 64 STAGES
Xs1 vdd vss vn vp clrb t0 t1 tidora_dline_stage
Xs2 vdd vss vn vp clrb t1 t2 tidora_dline_stage
Xs3 vdd vss vn vp clrb t2 t3 tidora_dline_stage
Xs4 vdd vss vn vp clrb t3 t4 tidora_dline_stage
Xs5 vdd vss vn vp clrb t4 t5 tidora_dline_stage
Xs6 vdd vss vn vp clrb t5 t6 tidora_dline_stage
Xs7 vdd vss vn vp clrb t6 t7 tidora_dline_stage
Xs8 vdd vss vn vp clrb t7 t8 tidora_dline_stage
Xs9 vdd vss vn vp clrb t8 t9 tidora_dline_stage
Xs10 vdd vss vn vp clrb t9 t10 tidora_dline_stage
Xs11 vdd vss vn vp clrb t10 t11 tidora_dline_stage
Xs12 vdd vss vn vp clrb t11 t12 tidora_dline_stage
Xs13 vdd vss vn vp clrb t12 t13 tidora_dline_stage
Xs14 vdd vss vn vp clrb t13 t14 tidora_dline_stage
Xs15 vdd vss vn vp clrb t14 t15 tidora_dline_stage
Xs16 vdd vss vn vp clrb t15 t16 tidora_dline_stage
Xs17 vdd vss vn vp clrb t16 t17 tidora_dline_stage
Xs18 vdd vss vn vp clrb t17 t18 tidora_dline_stage
Xs19 vdd vss vn vp clrb t18 t19 tidora_dline_stage
Xs20 vdd vss vn vp clrb t19 t20 tidora_dline_stage
Xs21 vdd vss vn vp clrb t20 t21 tidora_dline_stage
Xs22 vdd vss vn vp clrb t21 t22 tidora_dline_stage
Xs23 vdd vss vn vp clrb t22 t23 tidora_dline_stage
Xs24 vdd vss vn vp clrb t23 t24 tidora_dline_stage
Xs25 vdd vss vn vp clrb t24 t25 tidora_dline_stage
Xs26 vdd vss vn vp clrb t25 t26 tidora_dline_stage
Xs27 vdd vss vn vp clrb t26 t27 tidora_dline_stage
Xs28 vdd vss vn vp clrb t27 t28 tidora_dline_stage
Xs29 vdd vss vn vp clrb t28 t29 tidora_dline_stage
Xs30 vdd vss vn vp clrb t29 t30 tidora_dline_stage
Xs31 vdd vss vn vp clrb t30 t31 tidora_dline_stage
Xs32 vdd vss vn vp clrb t31 t32 tidora_dline_stage
Xs33 vdd vss vn vp clrb t32 t33 tidora_dline_stage
Xs34 vdd vss vn vp clrb t33 t34 tidora_dline_stage
Xs35 vdd vss vn vp clrb t34 t35 tidora_dline_stage
Xs36 vdd vss vn vp clrb t35 t36 tidora_dline_stage
Xs37 vdd vss vn vp clrb t36 t37 tidora_dline_stage
Xs38 vdd vss vn vp clrb t37 t38 tidora_dline_stage
Xs39 vdd vss vn vp clrb t38 t39 tidora_dline_stage
Xs40 vdd vss vn vp clrb t39 t40 tidora_dline_stage
Xs41 vdd vss vn vp clrb t40 t41 tidora_dline_stage
Xs42 vdd vss vn vp clrb t41 t42 tidora_dline_stage
Xs43 vdd vss vn vp clrb t42 t43 tidora_dline_stage
Xs44 vdd vss vn vp clrb t43 t44 tidora_dline_stage
Xs45 vdd vss vn vp clrb t44 t45 tidora_dline_stage
Xs46 vdd vss vn vp clrb t45 t46 tidora_dline_stage
Xs47 vdd vss vn vp clrb t46 t47 tidora_dline_stage
Xs48 vdd vss vn vp clrb t47 t48 tidora_dline_stage
Xs49 vdd vss vn vp clrb t48 t49 tidora_dline_stage
Xs50 vdd vss vn vp clrb t49 t50 tidora_dline_stage
Xs51 vdd vss vn vp clrb t50 t51 tidora_dline_stage
Xs52 vdd vss vn vp clrb t51 t52 tidora_dline_stage
Xs53 vdd vss vn vp clrb t52 t53 tidora_dline_stage
Xs54 vdd vss vn vp clrb t53 t54 tidora_dline_stage
Xs55 vdd vss vn vp clrb t54 t55 tidora_dline_stage
Xs56 vdd vss vn vp clrb t55 t56 tidora_dline_stage
Xs57 vdd vss vn vp clrb t56 t57 tidora_dline_stage
Xs58 vdd vss vn vp clrb t57 t58 tidora_dline_stage
Xs59 vdd vss vn vp clrb t58 t59 tidora_dline_stage
Xs60 vdd vss vn vp clrb t59 t60 tidora_dline_stage
Xs61 vdd vss vn vp clrb t60 t61 tidora_dline_stage
Xs62 vdd vss vn vp clrb t61 t62 tidora_dline_stage
Xs63 vdd vss vn vp clrb t62 t63 tidora_dline_stage
Xs64 vdd vss vn vp clrb t63 t64 tidora_dline_stage

* TAIL
* a dummy 65th stage gives t64 the next-stage input that every other tap drives; its output a tap's load
Xs65 vdd vss vn vp clrb t64 t65 tidora_dline_stage
Xe65 vdd vss vss t65 e65 tidora_tspc_tap
Xw65 t65 vss cparasitic c=2f

* TAP WIRING
* equal on every tap; t64 and ref also carry the detector's 0.8 um input inverter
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

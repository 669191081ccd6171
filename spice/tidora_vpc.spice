* tidora_vpc: one voltage-to-pulse-width converter. The top plate samples vin on four quarter units
* (bootstrapped gate), k switched units then move it down 100 mV each about 2 ns before the ramp, a
* cascoded sink ramps it down and a common-source ZCD ends the pulse at the trip, stopping the sink and
* latching until ramp falls.
* t_fall = t_off + (C + Cp)(V_top - V_trip)/I - k C_s 0.4 V / I,  C_s = C_u + Cp/2  (R1)
* Matching (F1) is bought with area: ZCD input 16 um2 (sigma Vt 0.97 mV), its load 23.5 um2, sink 211 um2
* (sigma I about 0.19 %), quarter units 324 um2 (sigma C 0.03 % a converter). C is then about 2.2 pF so that
* Cp, mostly the ZCD's gate, stays near 10 % of it, and I about 45 uA keeps T_A = 0.2 V (C + Cp)/I near
* 11.6 ns. An auto-zeroed ZCD would need three more phases made from trk and a level common to the three
* converters, and would leave no trip of its own to hold to the trip row, so the area route was taken.
.subckt tidora_vpc vdd vss vin vrefp vrefn trk trkb ramp sh1 sh2 shm nsink nlow ncas pbias pout

* sampling gate: NMOS gate at vin + vdd while tracking (R3), PMOS half on trkb
XMsn vin gboot top vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; R about 100 Ohm, tau spread 0.03 ns on C + Cp of 2.4 pF (vpc_track, tt)
XMsp vin trkb top vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u    ; PMOS half, minimal: its channel charge, left on the top at sampling, grows with vin (a gain error)
* bootstrap: Cboot charged to vdd in hold, put between vin and the gate while tracking.
* At trk fall Cboot's bottom is let float before the gate falls, so the gate's discharge and the
* recharge of bt do not kick vin through its 100 Ohm source while the gate is still closed.
XCboot bt bb cap_cmim w=16u l=16u                                                            ; 385 fF against about 30 fF on gboot: boost about 0.93 vdd
XMchg vdd gboot bt bt sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; recharges bt to vdd in hold; well on bt, which rises above vdd
XMbin bb gboot bvin vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; bottom of Cboot to vin while tracking, Vgs = vdd
XMbser bvin trkb vin vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; opens first at trk fall: Cboot floats while the gate falls
Xhold holdd trkb vdd vss sg13g2_buf_1
XMbgnd bb holdd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; bottom of Cboot to vss, a buffer delay after the gate has fallen
XMbtg gboot bx bt bt sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     ; top of Cboot to the gate; well on bt
XMbxu bx trk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u     ; keeps XMbtg off in hold
XMbxd bx trk bb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u      ; starts XMbtg when tracking begins
XMbxg bx gboot bb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u    ; holds bx at vin while tracking
XMoffc gboot vdd goff vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; cascode: gboot reaches vin + vdd, MNoff sees at most vdd
XMoff goff trkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u   ; opens the gate at trk fall

* capacitor: two fixed quarter units, two switched (C_s = C_u + Cp/2). The fixed units' bottom plates sit on
* vss: their ramp current (about 9 uA a unit) through the references' 50 Ohm would otherwise droop vrefp by
* 4 mV while the trio ramps, differently for each k and each converter's trip.
XCu1 top vss cap_cmim w=18u l=18u        ; C_u 489 fF
XCu2 top vss cap_cmim w=18u l=18u        ; C_u 489 fF
XCs1 top bp1 cap_cmim w=18u l=22.6u      ; C_s = C_u + 125 fF: Cp/2 is about 0.11 pF (vpc_track, tt); the rest evens the k steps (trio_match, tt)
XCs2 top bp2 cap_cmim w=18u l=22.6u      ; C_s = C_u + Cp/2
* bottom-plate switches: vrefp when sh low, vrefn when sh high. While shifted the plate carries
* C_s dV/dt (about 11 uA) as the top ramps down; a plain gate to vrefn has Vgs 0.48 V at ss_cold,
* so the vrefn NMOS is bootstrapped like the sampling gate.
Xish1 sh1b sh1 vdd vss sg13g2_inv_1
XMup1 bp1 sh1 vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u     ; Vsg 1.0 V: a plain PMOS holds vrefp
XMdn1 bp1 sg1 vrefn vss sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u    ; gate at vrefn + 0.8 vdd: plate sag under 1 mV (pw_inl shift_sag_mv, ss_cold)
XCb1 bt1 bb1 cap_cmim w=10u l=10u                                                              ; 150 fF against about 35 fF on sg1
XMch1 vdd sg1 bt1 bt1 sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u      ; recharges bt1 while sh1 is low; well on bt1
XMbn1 bb1 sg1 vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u      ; bottom of Cb1 to vrefn while shifted
XMbg1 bb1 sh1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u       ; bottom of Cb1 to vss otherwise
XMbt1 sg1 bx1 bt1 bt1 sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; top of Cb1 to the gate; well on bt1
XMxu1 bx1 sh1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u        ; keeps XMbt1 off while sh1 is low
XMxd1 bx1 sh1 bb1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u      ; starts XMbt1 at sh1 rise
XMxg1 bx1 sg1 bb1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u      ; holds bx1 at vrefn while shifted
XMoc1 sg1 vdd go1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        ; cascode: XMof1 sees at most vdd
XMof1 go1 sh1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u       ; opens XMdn1 at sh1 fall
Xish2 sh2b sh2 vdd vss sg13g2_inv_1
XMup2 bp2 sh2 vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u     ; Vsg 1.0 V: a plain PMOS holds vrefp
XMdn2 bp2 sg2 vrefn vss sg13_lv_nmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u    ; gate at vrefn + 0.8 vdd: plate sag under 1 mV (ss_cold)
XCb2 bt2 bb2 cap_cmim w=10u l=10u                                                              ; 150 fF against about 35 fF on sg2
XMch2 vdd sg2 bt2 bt2 sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u      ; recharges bt2 while sh2 is low; well on bt2
XMbn2 bb2 sg2 vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u      ; bottom of Cb2 to vrefn while shifted
XMbg2 bb2 sh2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u       ; bottom of Cb2 to vss otherwise
XMbt2 sg2 bx2 bt2 bt2 sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; top of Cb2 to the gate; well on bt2
XMxu2 bx2 sh2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u        ; keeps XMbt2 off while sh2 is low
XMxd2 bx2 sh2 bb2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u      ; starts XMbt2 at sh2 rise
XMxg2 bx2 sg2 bb2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u      ; holds bx2 at vrefn while shifted
XMoc2 sg2 vdd go2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        ; cascode: XMof2 sees at most vdd
XMof2 go2 sh2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u       ; opens XMdn2 at sh2 fall

* sink: two halves on the trio's local reference nsink (tidora_vpc3), cascoded, with static cascode gates on
* ncas. The pulse steers the halves' current at their drain, sx, between the top-plate cascode and a dump
* cascode to vdd, so the halves never leave saturation, and neither nsink nor ncas is kicked when one
* converter stops (R6): switching the cascode gates drew about 60 fC from ncas at each trip and moved the
* other converters' sinks (pw_inl, tt). Each half is the local diode's geometry at W 11/7.5, about 22 uA;
* the two give 211 um2 for sigma I about 0.19 % at gm/I about 7 (R9; the bottom's Vds is only what ncas leaves)
XMsb1 sx nsink vss vss sg13_lv_nmos w=11u l=9.6u ng=1 ad=3.74p as=3.74p pd=22.68u ps=22.68u   ; 22 uA
XMsb2 sx nsink vss vss sg13_lv_nmos w=11u l=9.6u ng=1 ad=3.74p as=3.74p pd=22.68u ps=22.68u   ; 22 uA
XMst st pout sx vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u        ; top branch on while the pulse is high; about 10 mV at 45 uA
XMsw sdump poutb sx vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u       ; dump branch on outside the pulse; on before XMst opens at the trip
XMsc1 top ncas st vss sg13_lv_nmos w=5.7u l=0.5u ng=1 ad=1.94p as=1.94p pd=12.08u ps=12.08u    ; cascode half at the ncas replica's density
XMsc2 top ncas st vss sg13_lv_nmos w=5.7u l=0.5u ng=1 ad=1.94p as=1.94p pd=12.08u ps=12.08u
XMsd vdd ncas sdump vss sg13_lv_nmos w=11.4u l=0.5u ng=1 ad=3.88p as=3.88p pd=23.48u ps=23.48u    ; dump cascode, both halves' width

* ZCD: common source on the top plate, PMOS load from pbias under a cascode
XMz z top vss vss sg13_lv_nmos w=2.2u l=7.3u ng=1 ad=0.75p as=0.75p pd=5.08u ps=5.08u         ; 16 um2: sigma Vt 0.97 mV; long, so Vth is about 0.2 V (tt) and W/L 0.3 sets the trip by a 0.2-0.26 V overdrive
XMzl zl pbias vdd vdd sg13_lv_pmos w=8.4u l=2.8u ng=1 ad=2.86p as=2.86p pd=17.48u ps=17.48u     ; pbias unit's W/L at 23.5 um2: the trip moves by Vov/2 times its current error, about 0.5 mV (sigma)
XMzc z nlow zl vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u          ; cascode on nlow (about 0.25 V): z reaches the latch's threshold before the load leaves saturation, whose gate charge would kick pbias and the other converters' loads while they trip
* latch: q set by the ZCD, cleared while ramp is low; pout = ramp and not q
Xiramp rampb ramp vdd vss sg13g2_inv_1
Xnorq q rampb qb vdd vss sg13g2_nor2_1
Xnorqb qb z q vdd vss sg13g2_nor2_1
Xnandp poutb ramp qb vdd vss sg13g2_nand2_1
Xinvp pout poutb vdd vss sg13g2_inv_1
XMzk z q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u          ; once latched, takes z back down, so the load leaves saturation only for the latch's delay: a load held in triode until ramp fell moved pbias, the local sink reference and T_A by 0.6 ns with the input's trip (trio_match, tt)
* z held low from the shift strobe (shm) to the start of the ramp, in all three converters whatever their
* k: a shift steps the top down by 0.1-0.2 V, and through the ZCD input's gate-drain capacitance it threw
* z below vss, from where it recovered over about 10 ns, into the ramp; a shifted input that started near
* 0.6 V then tripped late (+9 LSB at ss, 125 C, 1.08 V with bcs passives, pw_inl). Held, every z starts
* the ramp from the same state
XMzh z shm zx vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u         ; hold, as XMzk: takes up the step's charge within about 0.2 ns
XMzr zx rampb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; releases z as the ramp starts

* wire loads
Xwtop top vss cparasitic c=10f
Xwz z vss cparasitic c=2f
Xwzx zx vss cparasitic c=1f
Xwzl zl vss cparasitic c=1f
Xwsx sx vss cparasitic c=3f
Xwst st vss cparasitic c=2f
Xwsd sdump vss cparasitic c=2f
Xwgb gboot vss cparasitic c=3f
Xwbp1 bp1 vss cparasitic c=5f
Xwbp2 bp2 vss cparasitic c=5f
Xwsg1 sg1 vss cparasitic c=2f
Xwsg2 sg2 vss cparasitic c=2f
.ends tidora_vpc

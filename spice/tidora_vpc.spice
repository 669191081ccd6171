* tidora_vpc: one voltage-to-pulse-width converter. The top plate samples vin on four quarter units
* (bootstrapped gate), k switched units then move it down 100 mV each, a cascoded sink ramps it down
* and a common-source ZCD ends the pulse at the trip, stopping the sink and latching until ramp falls.
* t_fall = t_off + (C + Cp)(V_top - V_trip)/I - k C_s 0.4 V / I,  C_s = C_u + Cp/2  (R1)
.subckt tidora_vpc vdd vss vin vrefp vrefn trk trkb ramp sh1 sh2 nbias ncas pbias pout

* sampling gate: NMOS gate at vin + vdd while tracking (R3), PMOS half on trkb
XMsn vin gboot top vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u   ; R 348-808 Ohm over 0.6-1.0 V at the four corners (vpc_track); junctions kept small for Cp
XMsp vin trkb top vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u    ; PMOS half, minimal: its channel charge, left on the top at sampling, grows with vin (a gain error)
* bootstrap: Cboot charged to vdd in hold, put between vin and the gate while tracking.
* At trk fall Cboot's bottom is let float before the gate falls, so the gate's discharge and the
* recharge of bt do not kick vin through its 100 Ohm source while the gate is still closed.
XCboot bt bb cap_cmim w=8u l=8u                                                              ; 97 fF against about 10 fF on gboot: boost about 0.9 vdd
XMchg vdd gboot bt bt sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; recharges bt to vdd in hold; well on bt, which rises above vdd
XMbin bb gboot bvin vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; bottom of Cboot to vin while tracking, Vgs = vdd
XMbser bvin trkb vin vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; opens first at trk fall: Cboot floats while the gate falls
Xhold holdd trkb vdd vss sg13g2_buf_1
XMbgnd bb holdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; bottom of Cboot to vss, a buffer delay after the gate has fallen
XMbtg gboot bx bt bt sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     ; top of Cboot to the gate; well on bt
XMbxu bx trk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u     ; keeps XMbtg off in hold
XMbxd bx trk bb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u      ; starts XMbtg when tracking begins
XMbxg bx gboot bb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u    ; holds bx at vin while tracking
XMoffc gboot vdd goff vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; cascode: gboot reaches vin + vdd, MNoff sees at most vdd
XMoff goff trkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; opens the gate at trk fall

* capacitor: two fixed quarter units, two switched (C_s = C_u + Cp/2)
XCu1 top vrefp cap_cmim w=8u l=8u        ; C_u 97.3 fF
XCu2 top vrefp cap_cmim w=8u l=8u        ; C_u 97.3 fF
XCs1 top bp1 cap_cmim w=8u l=8.49u       ; C_s = C_u + 5.9 fF (R1): Cp/2 is 4.9 fF (vpc_track, tt); 1.0 fF more centres pw_inl between ss_cold and ss_hot
XCs2 top bp2 cap_cmim w=8u l=8.49u       ; C_s = C_u + 5.9 fF
* bottom-plate switches: vrefp when sh low, vrefn when sh high. While shifted the plate carries
* C_s dV/dt (about 1.2 uA) as the top ramps down; a plain gate to vrefn (Vgs 0.48 V at ss_cold) let it
* sag 35 mV, so the vrefn NMOS is bootstrapped like the sampling gate.
Xish1 sh1b sh1 vdd vss sg13g2_inv_1
XMup1 bp1 sh1 vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u      ; Vsg 1.0 V: a plain PMOS holds vrefp
XMdn1 bp1 sg1 vrefn vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u      ; gate at vrefn + 0.75 vdd: the plate stays within 1 mV of vrefn as the top ramps (ss_cold)
XCb1 bt1 bb1 cap_cmim w=5u l=5u                                                                ; 38 fF against about 7 fF on sg1
XMch1 vdd sg1 bt1 bt1 sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; recharges bt1 while sh1 is low; well on bt1
XMbn1 bb1 sg1 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; bottom of Cb1 to vrefn while shifted
XMbg1 bb1 sh1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; bottom of Cb1 to vss otherwise
XMbt1 sg1 bx1 bt1 bt1 sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; top of Cb1 to the gate; well on bt1
XMxu1 bx1 sh1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u        ; keeps XMbt1 off while sh1 is low
XMxd1 bx1 sh1 bb1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u      ; starts XMbt1 at sh1 rise
XMxg1 bx1 sg1 bb1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u      ; holds bx1 at vrefn while shifted
XMoc1 sg1 vdd go1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u      ; cascode: XMof1 sees at most vdd
XMof1 go1 sh1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; opens XMdn1 at sh1 fall
Xish2 sh2b sh2 vdd vss sg13g2_inv_1
XMup2 bp2 sh2 vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u      ; Vsg 1.0 V: a plain PMOS holds vrefp
XMdn2 bp2 sg2 vrefn vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u      ; gate at vrefn + 0.75 vdd: the plate stays within 1 mV of vrefn as the top ramps (ss_cold)
XCb2 bt2 bb2 cap_cmim w=5u l=5u                                                                ; 38 fF against about 7 fF on sg2
XMch2 vdd sg2 bt2 bt2 sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; recharges bt2 while sh2 is low; well on bt2
XMbn2 bb2 sg2 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; bottom of Cb2 to vrefn while shifted
XMbg2 bb2 sh2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; bottom of Cb2 to vss otherwise
XMbt2 sg2 bx2 bt2 bt2 sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; top of Cb2 to the gate; well on bt2
XMxu2 bx2 sh2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u        ; keeps XMbt2 off while sh2 is low
XMxd2 bx2 sh2 bb2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u      ; starts XMbt2 at sh2 rise
XMxg2 bx2 sg2 bb2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u      ; holds bx2 at vrefn while shifted
XMoc2 sg2 vdd go2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u      ; cascode: XMof2 sees at most vdd
XMof2 go2 sh2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     ; opens XMdn2 at sh2 fall

* sink: two bias-reference units, cascoded; the pulse steers it between the top plate and vdd, so the
* units never leave saturation and nbias is not kicked when one converter stops (R6)
XMsb1 sx nbias vss vss sg13_lv_nmos w=0.5u l=2.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; 3.5 uA, gm/I about 6 (R9)
XMsb2 sx nbias vss vss sg13_lv_nmos w=0.5u l=2.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; 3.5 uA
XMsc1 top cg sx vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        ; cascode unit, saturated down to the trip
XMsc2 top cg sx vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMsd vdd cgd sx vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u         ; dump cascode, both units' width: sx stays put
XMcgn cg pout ncas vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; passes ncas while the pulse is high
XMcgp cg poutb ncas vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; PMOS half: ncas is near vdd - Vthn
XMcgd cg poutb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; top-plate cascode off at the trip
XMdgn cgd poutb ncas vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; dump cascode on outside the pulse
XMdgp cgd pout ncas vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMdgd cgd pout vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ZCD: common source on the top plate, PMOS load from pbias
XMz z top vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.54p as=0.54p pd=3.88u ps=3.88u         ; I/(W/L) 160 nA: trip near Vthn, 0.45-0.55 V at ss_cold
XMzl z pbias vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u         ; 2 uA, equal to the bias's pbias unit; narrow, so z's swing barely kicks pbias
* latch: q set by the ZCD, cleared while ramp is low; pout = ramp and not q
Xiramp rampb ramp vdd vss sg13g2_inv_1
Xnorq q rampb qb vdd vss sg13g2_nor2_1
Xnorqb qb z q vdd vss sg13g2_nor2_1
Xnandp poutb ramp qb vdd vss sg13g2_nand2_1
Xinvp pout poutb vdd vss sg13g2_inv_1

* wire loads
Xwtop top vss cparasitic c=3f
Xwz z vss cparasitic c=1f
Xwcg cg vss cparasitic c=1f
Xwcgd cgd vss cparasitic c=1f
Xwgb gboot vss cparasitic c=1f
Xwbp1 bp1 vss cparasitic c=2f
Xwbp2 bp2 vss cparasitic c=2f
Xwsg1 sg1 vss cparasitic c=1f
Xwsg2 sg2 vss cparasitic c=1f
.ends tidora_vpc

* tidora_pfdcp: phase-frequency detector, current-steering charge pump and loop filter of the line.
* ref rising before fb rising (line slow) steers Icp into vctrl for t_fb - t_ref (speeds the line);
* fb before ref steers Icp out of vctrl. Per conversion dV = Icp (t_fb - t_ref) / C_lf, so the phase
* error shrinks by G = Icp Kdl / C_lf each conversion (Kdl = d(64 tau)/d vctrl, magnitude).
* clr high or rst_n low holds the detector reset; rst_n low also ties vctrl to vrst, the trim's centre.
.subckt tidora_pfdcp vdd vss ref fb clr rst_n icp vrst vctrl

* INPUT BUFFERS
* the first gate on t64 and on ref is a small inverter, 0.8 um of gate, so no tap needs a dummy load
XMfbp fbn fb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfbn fbn fb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xfbc fbc fbn vdd vss sg13g2_inv_1
XMrfp refn ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMrfn refn ref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xrefc refc refn vdd vss sg13g2_inv_1

* DETECTOR
Xup up refc vdd rb vdd vss sg13g2_dfrbpq_1
Xdn dn fbc vdd rb vdd vss sg13g2_dfrbpq_1
* reset when both are up, or while clr is high or rst_n low
Xclrb clrb clr vdd vss sg13g2_inv_1
Xhold hold clrb rst_n vdd vss sg13g2_nand2_1
Xrst rb up dn hold vdd vss sg13g2_a21oi_1

* SWITCH DRIVES
* make-before-break: a switch to vctrl closes at once and opens a buffer delay late, its dump switch
* the other way round, so both steer together for a moment and the tails never float
Xupd upd up vdd vss sg13g2_buf_1
Xupv upv up upd vdd vss sg13g2_nor2_1
Xupx upx up upd vdd vss sg13g2_and2_1
Xdnd dnd dn vdd vss sg13g2_buf_1
Xdnv dnv dn dnd vdd vss sg13g2_or2_1
Xdnx dnx dn dnd vdd vss sg13g2_nand2_1

* PUMP CURRENTS
XMnicp icp icp vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; diode for the 2 uA icp; W/L 2 for a low Vds,sat in its copies
XMndn ndn icp vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; down current Icp = icp = 2 uA: sets G with C_lf (1 uA gave G about 0.22 at tt with C_lf 96 fF, in a line-and-loop bench since dropped)
XMnpr pref icp vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; feeds the up reference, Icp
XMppr pref pref vdd vdd sg13_lv_pmos w=16u l=2u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; up reference diode; two 8 um fingers: the kit model gives a single PMOS finger past about 16 um less current a micron
XMpup pup pref vdd vdd sg13_lv_pmos w=14u l=2u ng=2 ad=2.38p as=4.76p pd=14.68u ps=29.36u  ; up current Icp; W/L 7 for headroom above the trim's range (vctrl up to vrst + 0.15 V). 14u, not 16u: XMnpr and this source sit at larger Vds than their diodes, and at 16u Iup was 11 % (tt) to 18 % (ff_cold) above Idn (pump alone, DC at vctrl 0.5-0.8 V), a static phase error of -87 to -126 ps; 14u leaves -2 % to +2 % (tt, ss_cold, ff_cold) and -4 % at ss_hot
* STEERING
* each current always flows: into vctrl while its pulse is high, else into the dump node
XMsu vctrl upv pup vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; small: its channel charge lands on vctrl
XMsud dump upx pup vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; matches XMsu
XMsd vctrl dnv ndn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small: its channel charge lands on vctrl
XMsdd dump dnx ndn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; matches XMsd
* DUMP FOLLOWER
* holds dump at vctrl so the tail nodes do not jump when the pump steers. Its input devices are the
* line's trim pair at half its current density, over a tail with a low Vds,sat, so it follows vctrl
* about 0.2 V below the trim's reset point vrst (0.25 V over the trim pair's gate-source voltage).
XMot ot icp vss vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; 4 uA tail: absorbs either pump current
XMoa om vctrl ot vss sg13_lv_nmos w=2.5u l=0.25u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; input pair
XMob dump dump ot vss sg13_lv_nmos w=2.5u l=0.25u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; input pair, unity feedback
XMola om om vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; mirror load
XMolb dump om vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; mirror load
XCd dump vss cap_cmim w=5u l=5u  ; 38 fF: the follower's dominant pole
* RESET AND LOOP FILTER
Xrstb rstb rst_n vdd vss sg13g2_inv_1
XMrp vctrl rst_n vrst vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; rst_n low: vctrl to vrst
XMrn vctrl rstb vrst vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; rst_n low: vctrl to vrst
XClf vctrl vss cap_cmim w=11.3u l=11.3u  ; C_lf 192 fF of about 210 fF on vctrl: G = Icp Kdl / C_lf. 96 fF gave G 0.64-0.94 at tt and 0.76-1.48 at ss_cold (lock runs), past zero by 0.64 LSB at ss_cold; 192 fF gave 0.41-0.73 there
* WIRE LOADS
Xwv vctrl vss cparasitic c=3f
Xwu pup vss cparasitic c=1f
Xwn ndn vss cparasitic c=1f
.ends tidora_pfdcp

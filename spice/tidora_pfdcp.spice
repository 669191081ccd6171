* tidora_pfdcp: phase-frequency detector, current-steering charge pump and loop filter of the line.
* ref rising before fb rising (line slow) steers Icp into vctrl for t_fb - t_ref (speeds the line);
* fb before ref steers Icp out of vctrl. Per conversion dV = Icp (t_fb - t_ref) / C_lf, so the phase
* error shrinks by G = Icp Kdl / C_lf each conversion (Kdl = d(64 tau)/d vctrl, magnitude).
* clr high or rst_n low holds the detector reset; rst_n low also pulls vctrl to vdd (fast end).
.subckt tidora_pfdcp vdd vss ref fb clr rst_n icp vctrl

* INPUT BUFFERS
* fb's first gate is an inv_1 (1.86u of gate); the line puts an nmos gate of that width on every
* other tap as its dummy: resize both together
Xfbi fbn fb vdd vss sg13g2_inv_1
Xfbc fbc fbn vdd vss sg13g2_inv_1
Xrefi refn ref vdd vss sg13g2_inv_1
Xrefc refc refn vdd vss sg13g2_inv_1

* DETECTOR
Xup up refc vdd rb vdd vss sg13g2_dfrbpq_1
Xdn dn fbc vdd rb vdd vss sg13g2_dfrbpq_1
* reset when both are up, or while clr is high or rst_n low
Xclrb clrb clr vdd vss sg13g2_inv_1
Xhold hold clrb rst_n vdd vss sg13g2_nand2_1
Xrst rb up dn hold vdd vss sg13g2_a21oi_1

* SWITCH DRIVES
* the vctrl switch closes one gate before its dump switch opens; when a pulse ends the tail floats
* for one gate delay
Xupb upb up vdd vss sg13g2_inv_1
Xupd upd upb vdd vss sg13g2_inv_1
Xdnb dnb dn vdd vss sg13g2_inv_1
Xdnd dnd dnb vdd vss sg13g2_inv_1

* PUMP CURRENTS
XMnicp icp icp vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; diode for the 2 uA icp; long L for matching
XMndn ndn icp vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; down current Icp = 4 uA, 2:1: sets G with C_lf
XMnpr pref icp vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; feeds the up reference, 1:1
XMppr pref pref vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; up reference diode
XMpup pup pref vdd vdd sg13_lv_pmos w=3.88u l=2u ng=1 ad=1.319p as=1.319p pd=8.44u ps=8.44u  ; up current 4 uA: 2 x 0.97 of the diode; 0.97 cancelled its higher Vsd at vctrl 0.56 V (cp scratch run, tt: 3.0 % before)
* STEERING
* each current always flows: into vctrl while its pulse is high, else into the dump node
XMsu vctrl upb pup vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; small: its channel charge lands on vctrl
XMsud dump upd pup vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; matches XMsu
XMsd vctrl dnd ndn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small: its channel charge lands on vctrl
XMsdd dump dnb ndn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; matches XMsd
* DUMP FOLLOWER
* holds dump at vctrl so the tail nodes do not jump when the pump steers
XMot ot icp vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 8 uA tail: absorbs either 4 uA pump current
XMoa om vctrl ot vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; input pair
XMob dump dump ot vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; input pair, unity feedback
XMola om om vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; mirror load
XMolb dump om vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; mirror load
* RESET AND LOOP FILTER
XMrst vctrl rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; rst_n low: vctrl to vdd, the fast end
XClf vctrl vss cap_cmim w=3.5u l=3.5u  ; C_lf: 18 fF + about 35 fF of gates on vctrl; G = 4 uA x Kdl / C_lf, 0.5 at Kdl 7 ns/V (estimate)
* WIRE LOADS
Xwv vctrl vss cparasitic c=3f
Xwd dump vss cparasitic c=2f
Xwu pup vss cparasitic c=1f
Xwn ndn vss cparasitic c=1f
.ends tidora_pfdcp

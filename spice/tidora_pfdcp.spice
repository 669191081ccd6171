* tidora_pfdcp: phase-frequency detector, current-steering charge pump and loop filter of the line.
* ref rising before fb rising (line slow) steers Icp into vctrl for t_fb - t_ref (speeds the line);
* fb before ref steers Icp out of vctrl. Per conversion dV = Icp (t_fb - t_ref) / C_lf, so the phase
* error shrinks by G = Icp Kdl / C_lf each conversion (Kdl = d(64 tau)/d vctrl, magnitude).
* clr high or rst_n low holds the detector reset; rst_n low also ties vctrl to vrst, the trim's centre.
* Iup = Idn: every mirror is a self-biased wide-swing cascode, so each copy's lower device works at its
* diode's Vds whatever vctrl is, and the dump follower holds the idle tails at vctrl.

* PUMP: the mirrors, the steering switches and the tails
* nb: the lower NMOS gate, also biases the follower's tail
.subckt tidora_pfdcp_pump vdd vss icp upv upx dnv dnx vctrl dump nb
* NMOS REFERENCE: icp (2 uA from the bias) into the cascode gate icp, through Rn to the lower gate nb
XRn icp nb vss rppd w=0.5u l=192u  ; 100 kOhm: 0.2 V at 2 uA, the cascode's gate over the lower gate, so the lower devices sit at Vds about 0.2 V, above their Vds,sat of 0.1 V
XMncr nb icp nxr vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; reference cascode: W/L 8, low Vds,sat, so the copies need only about 0.3 V
XMnbr nxr nb vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; reference lower device: W/L 2, 8 um2 for matching
XMncd ndn icp nxd vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; down cascode, as XMncr
XMnbd nxd nb vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; down current Icp = icp = 2 uA: sets G with C_lf
XMncp pcg icp nxp vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; up reference's cascode, as XMncr
XMnbp nxp nb vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; draws Icp from the PMOS reference
* PMOS REFERENCE: Icp from vdd through the lower device and its cascode into pb, through Rp to pcg
XMpbr pxr pb vdd vdd sg13_lv_pmos w=16u l=2u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; reference lower device: W/L 8 for a low Vsd,sat; two 8 um fingers: the kit model gives a single PMOS finger past about 16 um less current a micron
XMpcr pb pcg pxr vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; reference cascode: W/L 16
XRp pb pcg vss rppd w=0.5u l=144u  ; 75 kOhm: 0.15 V at 2 uA, so the lower PMOS sit at Vsd about 0.15 V and the up copy holds its current to vctrl = vdd - 0.22 V
XMpbu pxu pb vdd vdd sg13_lv_pmos w=16u l=2u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; up current Icp, as XMpbr
XMpcu pup pcg pxu vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; up cascode, as XMpcr
* STEERING
* each current always flows: into vctrl while its pulse is high, else into the dump node
XMsu vctrl upv pup vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; small: its channel charge lands on vctrl
XMsud dump upx pup vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; matches XMsu
XMsd vctrl dnv ndn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; small: its channel charge lands on vctrl
XMsdd dump dnx ndn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; matches XMsd
* WIRE LOADS
Xwu pup vss cparasitic c=1f
Xwn ndn vss cparasitic c=1f
Xwd dump vss cparasitic c=1f
.ends tidora_pfdcp_pump

* DUMP FOLLOWER: a two-stage OTA in unity feedback (vfb joined to out in tidora_pfdcp, opened in the
* amp_stability bench); holds dump at vctrl so the tails do not jump when the pump steers. Its hardest state
* is the down pulse, when the second stage sinks Iup and keeps only its sink's excess: that excess sets the
* second pole. 1.3-1.9 uA of tail and 3.2-4.1 uA of second stage over the corners (idle, vctrl at vrst).
.subckt tidora_pfdcp_follower vdd vss nb vin vfb out
XMot ot nb vss vss sg13_lv_nmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; tail 1.3-1.9 uA, a 0.75 copy of the pump's lower device: with Cc 72 fF, a slew of 18-26 mV/ns and a unity gain above 23 MHz
XMoa om vfb ot vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; input pair: W/L 5 keeps Vgs low, so the tail stays saturated at vctrl = vrst - 0.15 V
XMob o1 vin ot vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; input pair, as XMoa
XMola om om vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; mirror load: W/L 6, the tail's current at the density of XMo2, so o1 sits within 15 mV of om; 1.5 um2 for matching
XMolb o1 om vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; mirror load, as XMola
XMo2 out o1 vdd vdd sg13_lv_pmos w=10u l=0.35u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u  ; second stage: W/L 29 carries the sink's current near the loads' Vsg; L 0.35 um keeps o1's gate load small (the second pole) with 45-60 dB of loop gain; two 5 um fingers
XMos out nb vss vss sg13_lv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; sink 1.6-1.9 Icp (its Vds is vctrl): sinks Iup in the down pulse and leaves 1.3-1.8 uA in XMo2 for its second pole
XRc out cz vss rppd w=0.5u l=85u  ; 44 kOhm, above 1/gm of XMo2 in every state: its left-half-plane zero lifts the down pulse's margin to 52 deg and more
XCc cz o1 cap_cmim w=6u l=8u  ; 72 fF Miller capacitor: unity gain 23-118 MHz, phase margin 52-72 deg over the states and corners
XCd out vss cap_cmim w=5u l=5u  ; 38 fF: holds dump during the pump's pulses
.ends tidora_pfdcp_follower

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
* both flops alike (dfrbp): up steers from Q, dn from Q_N, so each switch pair's drive has the same
* number of stages from the flop's latch node
Xup up upb refc vdd rb vdd vss sg13g2_dfrbp_1
Xdn dn dnb fbc vdd rb vdd vss sg13g2_dfrbp_1
* reset when both are up, or while clr is high or rst_n low
Xclrb clrb clr vdd vss sg13g2_inv_1
Xhold hold clrb rst_n vdd vss sg13g2_nand2_1
Xrst rb up dn hold vdd vss sg13g2_a21oi_1

* SWITCH DRIVES
* make-before-break: a switch to vctrl closes at once and opens a buffer delay late, its dump switch
* the other way round, so both steer together for a moment and the tails never float.
* Up and down are dual gate for gate (nor2/nand2 to vctrl, and2/or2 to dump, from Q and from Q_N), so
* the four hand-overs of each pump happen at the same times: a tail's kick into the dump node is met by
* the other tail's, and the balance holds over corners
Xupd upd up vdd vss sg13g2_buf_1
Xupv upv up upd vdd vss sg13g2_nor2_1
Xupx upx up upd vdd vss sg13g2_and2_1
Xdnd dndb dnb vdd vss sg13g2_buf_1
Xdnv dnv dnb dndb vdd vss sg13g2_nand2_1
Xdnx dnx dnb dndb vdd vss sg13g2_or2_1

* PUMP AND DUMP FOLLOWER
Xpump vdd vss icp upv upx dnv dnx vctrl dump nb tidora_pfdcp_pump
Xfol vdd vss nb vctrl dump dump tidora_pfdcp_follower

* RESET AND LOOP FILTER
Xrstb rstb rst_n vdd vss sg13g2_inv_1
XMrp vctrl rst_n vrst vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; rst_n low: vctrl to vrst
XMrn vctrl rstb vrst vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; rst_n low: vctrl to vrst
XClf vctrl vss cap_cmim w=14.9u l=14.9u  ; C_lf 333 fF: the line's small floor makes Kdl near the lock points about twice the first line's, and 133 fF let G reach 1.7-2.2 near lock at tt, ss_cold and ff_cold (adc lock runs)
* WIRE LOADS
Xwv vctrl vss cparasitic c=3f
.ends tidora_pfdcp

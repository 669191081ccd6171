* tidora_bias: beta-multiplier reference with start-up; mirrors set the trio's sink, cascode and ZCD-load
* gates and source the delay line's and charge pump's currents.
* I = (Vgs(MNref) - Vgs(MNdeg)) / R, R = Rsil + Rppd; rsil (+3,100 ppm/K) offsets the mobility fall so
* that I stays within +-20 % over -40..125 C at each process corner (+-11.9 % tt, +-10.9 % ss, +-13.5 % ff:
* bias_start's temperature sweep of the sink reference unit).
.subckt tidora_bias vdd vss nbias ncas pbias istarve icp

* beta multiplier core, 4.05 uA a branch at tt
XMPref ncore pcore vdd vdd sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   ; W/L 4: Vsd,sat < 0.2 V, leaves 0.28 V for istarve at 1.08 V
XMPdeg pcore pcore vdd vdd sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u   ; equal to MPref: 1:1 core
XMNref ncore ncore vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     ; W/L 0.5: moderate-strong inversion, I/(W/L) 8 uA
XMNdeg pcore ncore nres vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u    ; K = 4 against MNref
* resistor: rsil for the temperature slope, rppd for the rest
XRsil nres nmix vss rsil w=0.5u l=1040u  ; 14.6 kOhm at 7 Ohm/sq, a serpentine in layout; sets the +T slope
XRppd nmix vss vss rppd w=0.5u l=35u    ; 18.2 kOhm at 260 Ohm/sq; rsil's share 45 %

* start-up: kick pulls pcore down while ncore is low
XMPsu su vss vdd vdd sg13_lv_pmos w=0.15u l=5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u     ; pull-up, 0.6-2.1 uA: keeps the kick on until ncore nears its running value, so the core lands close to it
XMNsu su ncore vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u      ; holds su near vss once the core runs
XMNkick pcore su vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; start current; off (su 12 mV at tt, 20 mV at ff_cold) once the core runs
Xwsu su vss cparasitic c=2f   ; wire load on the start-up node

* current outputs, drains at the pins
XMPist istarve pcore vdd vdd sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 4 uA, 1:1 with the core
XMPicp icp pcore vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u       ; 2 uA

* sink reference: wide-swing cascode copy of one trio sink half
XMPnb nbias pcore vdd vdd sg13_lv_pmos w=7u l=2u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u    ; 3.5 uA: the trio's sink is two of these units, 7.2 uA at tt
XMNnbc nbias ncas nbx vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; same as the sink cascode unit
XMNnb nbx nbias vss vss sg13_lv_nmos w=0.5u l=2.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; sink unit: I/(W/L) 17.5 uA, gm/I about 6
* cascode gate: a replica cascode on a resistor, so sx = I Rnc whatever the cascode's threshold
* at three times the unit's current, three units wide and a third of the resistor: the same ncas, with
* a third of the output resistance behind ncas's 1 pF (32 kOhm at tt, 36 kOhm at ss_hot, against 95 and 109)
XMPnc ncas pcore vdd vdd sg13_lv_pmos w=21u l=2u ng=3 ad=4.76p as=4.76p pd=8.36u ps=8.36u      ; 10.5 uA: three 7 um fingers like MPnb; a 21 um single finger is clipped by the model (10 um at most)
XMNnc ncas ncas ncx vss sg13_lv_nmos w=3u l=0.5u ng=3 ad=0.68p as=0.68p pd=2.36u ps=2.36u       ; three 1 um fingers: each the cascode unit at its current density, source at ncx like sx
XRnc ncx vss vss rppd w=0.5u l=45.5u  ; 23.7 kOhm, a third of 71 kOhm (length for sx within 0.1 % of the single unit): sx 0.24 V at tt, 0.20-0.28 V at every corner

* ZCD load and sink reference gate: four units, each the ZCD load's W/L at 2 uA, so pbias is the same and
* its 1/gm behind the 1 pF and the trio's gates is a quarter: pbias from vdd to its value in about 100 ns,
* 0.1 % by 240 ns (a single unit took 690 ns at ss_hot and held the trio's sink reference back)
XMNpb pbias ncore vss vss sg13_lv_nmos w=2u l=2u ng=4 ad=0.34p as=0.51p pd=1.36u ps=3.04u     ; 8 uA: four 0.5 um fingers, each half of MNref
XMPpb pbias pbias vdd vdd sg13_lv_pmos w=2.4u l=0.2u ng=4 ad=0.41p as=0.61p pd=1.36u ps=3.24u   ; four 0.6 um fingers, each equal to a ZCD load's W/L

* decoupling against the trio's switching
* ncas's 1 pF behind the replica's 32-36 kOhm and pbias's 1 pF behind its four units settle with the core:
* every output within 0.1 % by 440 ns after power-up at every corner (bias_start). Half of ncas's let
* the in converter's shift move the lo-mid window by 0.3 ns more (pw_inl, tt).
XCnb nbias vss cap_cmim w=18u l=18u      ; 0.49 pF
XCnc ncas vss cap_cmim w=26u l=26u       ; 1.0 pF: the trio's cascode gates draw charge at each edge
XCpb vdd pbias cap_cmim w=26u l=26u      ; 1.0 pF
.ends tidora_bias

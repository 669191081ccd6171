* tidora_bias: beta-multiplier reference with start-up; mirrors set the trio's sink, cascode and ZCD-load
* gates and source the delay line's and charge pump's currents.
* I = (Vgs(MNref) - Vgs(MNdeg)) / R, R = Rsil + Rppd; rsil (+3,100 ppm/K) offsets the mobility fall so
* that I stays within +-20 % over -40..125 C at each process corner (+-11.9 % tt, +-10.9 % ss, +-13.4 % ff:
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
XMPsu su vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u    ; weak pull-up, about 50 nA
XMNsu su ncore vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u      ; holds su near vss once the core runs
XMNkick pcore su vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; start current; off (su 3 mV at tt) once the core runs
Xwsu su vss cparasitic c=2f   ; wire load on the start-up node

* current outputs, drains at the pins
XMPist istarve pcore vdd vdd sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; 4 uA, 1:1 with the core
XMPicp icp pcore vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u       ; 2 uA

* sink reference: wide-swing cascode copy of one trio sink half
XMPnb nbias pcore vdd vdd sg13_lv_pmos w=7u l=2u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u    ; 3.5 uA: the trio's sink is two of these units, 7.2 uA at tt
XMNnbc nbias ncas nbx vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    ; same as the sink cascode unit
XMNnb nbx nbias vss vss sg13_lv_nmos w=0.5u l=2.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; sink unit: I/(W/L) 17.5 uA, gm/I about 6
* cascode gate: a replica cascode on a resistor, so sx = I Rnc whatever the cascode's threshold
XMPnc ncas pcore vdd vdd sg13_lv_pmos w=7u l=2u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u       ; 3.5 uA
XMNnc ncas ncas ncx vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u       ; replica of the cascode unit at its current, source at ncx like sx
XRnc ncx vss vss rppd w=0.5u l=137u   ; 71 kOhm: sx 0.24 V at tt, 0.20-0.28 V at every corner for a top plate of 0.4-1.0 V

* ZCD load reference
XMNpb pbias ncore vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    ; 2 uA, half of MNref
XMPpb pbias pbias vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u     ; equal to each ZCD load

* decoupling against the trio's switching
* ncas sits behind about 90 kOhm (Rnc and the replica's 1/gm, an estimate), so its 1 pF sets the bias's settling
* after power-up: every output within 0.1 % after 786 ns at tt and 1055 ns at ss_hot (bias_start).
* Half of it let the in converter's shift move the lo-mid window by 0.3 ns more (pw_inl, tt).
XCnb nbias vss cap_cmim w=18u l=18u      ; 0.49 pF
XCnc ncas vss cap_cmim w=26u l=26u       ; 1.0 pF: the trio's cascode gates draw charge at each edge
XCpb vdd pbias cap_cmim w=26u l=26u      ; 1.0 pF
.ends tidora_bias

* tidora_vpc3: the converter trio. "in" samples vin and shifts k = sh1 + sh2 units; "lo" samples vrefn and
* never shifts (start 0.6 V); "mid" samples vrefp and always shifts two units (start 0.8 V).
* T_A = t_mid - t_lo = 0.2 V (C + Cp) / I
.subckt tidora_vpc3 vdd vss vin vrefp vrefn trk trkb ramp sh1 sh2 nbias ncas pbias pin plo pmid
Xin vdd vss vin vrefp vrefn trk trkb ramp sh1 sh2 nsink nlx ncas pbias pin tidora_vpc
Xlo vdd vss vrefn vrefp vrefn trk trkb ramp vss vss nsink nlx ncas pbias plo tidora_vpc
Xmid vdd vss vrefp vrefp vrefn trk trkb ramp ramp ramp nsink nlx ncas pbias pmid tidora_vpc

* LOCAL SINK REFERENCE
* The three sinks' gates (about 5 pF) hang on a local diode at 13.5 uA, not on the bias's 3.5 uA nbias
* diode, so the bias still settles as fast; nbias is left unused. The reference's ratio errors are common to
* the three and cancel in T_A.
XMlp nsink pbias vdd vdd sg13_lv_pmos w=3.6u l=0.2u ng=1 ad=1.22p as=1.22p pd=8.08u ps=8.08u   ; six pbias units: 13.5 uA
XMlc nsink ncas nlx vss sg13_lv_nmos w=3.4u l=0.5u ng=1 ad=1.16p as=1.16p pd=7.48u ps=7.48u     ; cascode at the sinks' density: nlx sits at sx, and is the ZCD load cascodes' gate level
XMld nlx nsink vss vss sg13_lv_nmos w=7.5u l=9.6u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u    ; diode: each 11 um sink half carries about 1.6 times its current
Xwns nsink vss cparasitic c=20f
.ends tidora_vpc3

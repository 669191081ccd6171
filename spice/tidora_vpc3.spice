* tidora_vpc3: the converter trio. "in" samples vin and shifts k = sh1 + sh2 units; "lo" samples vrefn and
* never shifts (start 0.6 V); "mid" samples vrefp and always shifts two units on shm (start 0.8 V). The
* shifts land on shm, about 2 ns before ramp starts the sinks, and shm holds the three ZCD outputs low
* until then.
* T_A = t_mid - t_lo = 0.2 V (C + Cp) / I
.subckt tidora_vpc3 vdd vss vin vrefp vrefn trk trkb ramp sh1 sh2 shm nbias ncas pbias pin plo pmid
Xin vdd vss vin vrefp vrefn trk trkb ramp sh1 sh2 shm nsink nlx ncas pbias pin tidora_vpc
Xlo vdd vss vrefn vrefp vrefn trk trkb ramp vss vss shm nsink nlx ncas pbias plo tidora_vpc
Xmid vdd vss vrefp vrefp vrefn trk trkb ramp shm shm shm nsink nlx ncas pbias pmid tidora_vpc

* LOCAL SINK REFERENCE
* The three sinks' gates (about 7 pF) hang on a local diode at 27 uA, not on the bias's 3.5 uA nbias diode,
* so the bias still settles as fast; nbias is left unused. Two units of the reference, each finger the
* geometry the sinks are ratioed to: the same nsink, twice the gm and slew into the gates, nsink within
* 0.1 % by 550 ns after power-up at ss_hot, where the diode and sinks sit in triode (gm/I 2.5).
* The reference's ratio errors are common to the three and cancel in T_A.
XMlp nsink pbias vdd vdd sg13_lv_pmos w=7.2u l=0.2u ng=2 ad=1.22p as=2.45p pd=0.68u ps=8.56u   ; two fingers of six pbias units: 27 uA
XMlc nsink ncas nlx vss sg13_lv_nmos w=6.8u l=0.5u ng=2 ad=1.16p as=2.31p pd=0.68u ps=8.16u    ; two 3.4 um fingers at the sinks' density: nlx sits at sx, and is the ZCD load cascodes' gate level
XMld nlx nsink vss vss sg13_lv_nmos w=15u l=9.6u ng=2 ad=2.55p as=5.1p pd=0.68u ps=16.36u      ; diode, two 7.5 um fingers: each 11 um sink half carries about 1.6 times a finger's current
Xwns nsink vss cparasitic c=20f
.ends tidora_vpc3

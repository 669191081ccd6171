* tidora_flash: coarse flash, two StrongARM comparators on a resistor ladder, each held by an SR latch.
* klo = (vin > vrefn + 3/8 (vrefp - vrefn)), khi = (vin > vrefn + 5/8 (vrefp - vrefn)), taken on clkc rising
* and held until the next strobe resolves; clkc low resets the comparators, the latches keep their state.
* vmid = (vrefp + vrefn)/2, a monitor of the ladder.
.subckt tidora_flash vdd vss vin vrefp vrefn clkc klo khi vmid

* reference ladder
* Eight equal rppd segments, about 15.4 kOhm each at tt: 123 kOhm, 108 kOhm at bcs and -40 C (>= 100 kOhm),
* 3.3 uA from the references. w=1u keeps the segment ratio matched (60 um2 each); equal segments make
* the ends' contact resistance a common factor, so it does not move a tap. The taps sit 1.8 mV high
* (flash_check, tt; 2.0 mV at ss_cold): rppd's resistance depends on its voltage to the substrate.
XRlad1 vrefn lad1 vss rppd w=1u l=60u
XRlad2 lad1 lad2 vss rppd w=1u l=60u
XRlad3 lad2 tap3 vss rppd w=1u l=60u
XRlad4 tap3 vmid vss rppd w=1u l=60u
XRlad5 vmid tap5 vss rppd w=1u l=60u
XRlad6 tap5 lad6 vss rppd w=1u l=60u
XRlad7 lad6 lad7 vss rppd w=1u l=60u
XRlad8 lad7 vrefp vss rppd w=1u l=60u

* tap decoupling: holds a tap against the input filters' charge, 14 ns with the ladder
XCtap3 tap3 vss cap_cmim w=18.3u l=18.3u
XCtap5 tap5 vss cap_cmim w=18.3u l=18.3u

* input filters, equal on both inputs of each comparator
* The strobe pulls a few fC from each input gate. Seen through 100 Ohm on vin but 29 kOhm on a tap,
* that kick moved vin by 16 mV and the tap by 3 mV at the decision (first cut, flash_check, tt). The same
* RC on both inputs makes the kick common mode. tau = 0.48 ns also delays vin as the converters' gates do (strobe 0.3-0.5 ns late).
XRf_lo_in vin lo_in vss rppd w=1u l=1.6u
XCf_lo_in lo_in vss cap_cmim w=25.8u l=25.8u
XRf_lo_ref tap3 lo_ref vss rppd w=1u l=1.6u
XCf_lo_ref lo_ref vss cap_cmim w=25.8u l=25.8u
XRf_hi_in vin hi_in vss rppd w=1u l=1.6u
XCf_hi_in hi_in vss cap_cmim w=25.8u l=25.8u
XRf_hi_ref tap5 hi_ref vss rppd w=1u l=1.6u
XCf_hi_ref hi_ref vss cap_cmim w=25.8u l=25.8u

* lo comparator: StrongARM, lo_in (vin) against lo_ref (tap3)
* lo_setb falls when lo_in > lo_ref, lo_rstb when lo_in < lo_ref; both precharged high while clkc is low.
XMlo_tail lo_tail clkc vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; tail: short integration, 2 ns decision at ss_cold
XMlo_inp lo_dp lo_in lo_tail vss sg13_lv_nmos w=4u l=0.35u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; input pair: 1.4 um2, sigma dVt 4.7 mV
XMlo_inn lo_dn lo_ref lo_tail vss sg13_lv_nmos w=4u l=0.35u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; input pair: 1.4 um2, sigma dVt 4.7 mV
XMlo_ns lo_setb lo_rstb lo_dp vss sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; latch nmos: 0.6 um2, its offset (7 mV) halves at the input
XMlo_nr lo_rstb lo_setb lo_dn vss sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; latch nmos: 0.6 um2, its offset (7 mV) halves at the input
XMlo_ps lo_setb lo_rstb vdd vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; latch pmos: restores the high side, 0.45 um2
XMlo_pr lo_rstb lo_setb vdd vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; latch pmos: restores the high side, 0.45 um2
XMlo_cs lo_setb clkc vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; reset: 27 ns to precharge, smallest load
XMlo_cr lo_rstb clkc vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; reset: 27 ns to precharge, smallest load
XMlo_cdp lo_dp clkc vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; reset of the pair's drains: no memory
XMlo_cdn lo_dn clkc vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; reset of the pair's drains: no memory
* lo output latch
* Inverters first: a NAND input's charge follows its held state, which loaded the two comparator outputs
* unequally: over 3 mV of hysteresis toward the last decision (first cut, flash_check, tt).
Xlo_set_inv lo_set lo_setb vdd vss sg13g2_inv_1
Xlo_rst_inv lo_rst lo_rstb vdd vss sg13g2_inv_1
Xlo_q klo lo_rst lo_q_b vdd vss sg13g2_nor2_1
Xlo_q_b lo_q_b lo_set klo vdd vss sg13g2_nor2_1

* hi comparator: StrongARM, hi_in (vin) against hi_ref (tap5)
XMhi_tail hi_tail clkc vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; tail: short integration, 2 ns decision at ss_cold
XMhi_inp hi_dp hi_in hi_tail vss sg13_lv_nmos w=4u l=0.35u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; input pair: 1.4 um2, sigma dVt 4.7 mV
XMhi_inn hi_dn hi_ref hi_tail vss sg13_lv_nmos w=4u l=0.35u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; input pair: 1.4 um2, sigma dVt 4.7 mV
XMhi_ns hi_setb hi_rstb hi_dp vss sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; latch nmos: 0.6 um2, its offset (7 mV) halves at the input
XMhi_nr hi_rstb hi_setb hi_dn vss sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; latch nmos: 0.6 um2, its offset (7 mV) halves at the input
XMhi_ps hi_setb hi_rstb vdd vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; latch pmos: restores the high side, 0.45 um2
XMhi_pr hi_rstb hi_setb vdd vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; latch pmos: restores the high side, 0.45 um2
XMhi_cs hi_setb clkc vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; reset: 27 ns to precharge, smallest load
XMhi_cr hi_rstb clkc vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; reset: 27 ns to precharge, smallest load
XMhi_cdp hi_dp clkc vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; reset of the pair's drains: no memory
XMhi_cdn hi_dn clkc vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; reset of the pair's drains: no memory
* hi output latch
* Inverters first: a NAND input's charge follows its held state, which loaded the two comparator outputs
* unequally: over 3 mV of hysteresis toward the last decision (first cut, flash_check, tt).
Xhi_set_inv hi_set hi_setb vdd vss sg13g2_inv_1
Xhi_rst_inv hi_rst hi_rstb vdd vss sg13g2_inv_1
Xhi_q khi hi_rst hi_q_b vdd vss sg13g2_nor2_1
Xhi_q_b hi_q_b hi_set khi vdd vss sg13g2_nor2_1

* wire loads
Xw_vin vin vss cparasitic c=5f
Xw_clkc clkc vss cparasitic c=5f
Xw_tap3 tap3 vss cparasitic c=3f
Xw_tap5 tap5 vss cparasitic c=3f
Xw_lo_setb lo_setb vss cparasitic c=1f
Xw_lo_rstb lo_rstb vss cparasitic c=1f
Xw_hi_setb hi_setb vss cparasitic c=1f
Xw_hi_rstb hi_rstb vss cparasitic c=1f
Xw_klo klo vss cparasitic c=2f
Xw_khi khi vss cparasitic c=2f
.ends tidora_flash

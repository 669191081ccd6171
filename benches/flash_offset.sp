* flash_offset: flash thresholds against the value the converters sample, input slewing through the strobe
.include $ROOT/spice/tidora_flash.spice

* SUPPLIES AND REFERENCES (50 Ohm each)
Vdd vdd 0 {vdd}
Vrefp refp_src 0 1.0
Rrefp refp_src vrefp 50
Vrefn refn_src 0 0.6
Rrefn refn_src vrefn 50

* SEQUENCE
* One strobe a period of 62.5 ns from a source edge at t_n = 10 ns + n 62.5 ns: a preset at 0.6 V,
* then the lo threshold with vin rising and falling, then the hi threshold the same way. Each level
* param is the value that vin's ramp passes 0.2 ns after its clock edge, close to where trk falls.
.param lvl_lo_r = 0.75
.param lvl_lo_f = 0.75
.param lvl_hi_r = 0.85
.param lvl_hi_f = 0.85
* 9.5 mV/ns: a -0.5 dBFS sine at 2039/4096 fs crosses mid-span this fast; 4.2 ns of it each side
.param dv = 0.0399

* input: 100 Ohm source; each ramp starts 4 ns (8 filter time constants) before the sampling
* instant and runs 4.4 ns past it, through the strobe and the decision; levels move while tracking
Vin vin_src 0 pwl(0 0.6
+ 51.5n 0.6 52.5n {lvl_lo_r-dv} 68.5n {lvl_lo_r-dv} 76.9n {lvl_lo_r+dv}
+ 114n {lvl_lo_r+dv} 115n {lvl_lo_f+dv} 131n {lvl_lo_f+dv} 139.4n {lvl_lo_f-dv}
+ 176.5n {lvl_lo_f-dv} 177.5n {lvl_hi_r-dv} 193.5n {lvl_hi_r-dv} 201.9n {lvl_hi_r+dv}
+ 239n {lvl_hi_r+dv} 240n {lvl_hi_f+dv} 256n {lvl_hi_f+dv} 264.4n {lvl_hi_f-dv})
Rin vin_src vin 100
* the input converter while tracking: its sampling gate (about 500 Ohm) and top plate (about 430 fF)
XRgate vin top_in 0 rppd w=1u l=1.6u
XCtop top_in 0 cap_cmim w=16.9u l=16.9u

* clock: the sequencer's conversion flag through the sequencer's own gates. trk falls (the gates
* open: the sampling instant) one inverter and a buf_4 after it; clkc rises two delay gates and an
* and2 after it
Vconv conv_src 0 pulse(0 {vdd} 10n 100p 100p 35n 62.5n)
Rconv conv_src conv_in 50
Xconv conv conv_in vdd 0 sg13g2_buf_2
Xtrkpre trkpre conv vdd 0 sg13g2_inv_1
Xtrk trk trkpre vdd 0 sg13g2_buf_4
Xds1 s1 conv vdd 0 sg13g2_dlygate4sd3_1
Xds2 s2 s1 vdd 0 sg13g2_dlygate4sd3_1
Xclkc clkc conv s2 vdd 0 sg13g2_and2_2
* trk's load: three converters' gate drives and bootstrap switches (estimate)
Xwtrk trk 0 cparasitic c=20f

Xflash vdd 0 vin vrefp vrefn clkc klo khi vmid tidora_flash

* loads: a kit AND input and a kit latch D input on each output, as in the sequencer
Xand_lo and_lo klo vdd vdd 0 sg13g2_and2_1
Xk_lo kreg_lo klo trk vdd vdd 0 sg13g2_dlhrq_1
Xand_hi and_hi khi vdd vdd 0 sg13g2_and2_1
Xk_hi kreg_hi khi trk vdd vdd 0 sg13g2_dlhrq_1
Xw_vmid vmid 0 cparasitic c=5f

.csparam vdd = {vdd}
.save v(vin) v(trk) v(clkc) v(klo) v(khi) v(xflash.tap3) v(xflash.tap5)
.save v(xflash.lo_setb) v(xflash.lo_rstb) v(xflash.hi_setb) v(xflash.hi_rstb)

.control
* BISECTION
* Four searches side by side, one a strobe, on each level's offset from its ideal threshold
* (0.75 V, 0.85 V): 7 halvings of +-64 mV leave a 1 mV interval. A strobe that resolves high moves
* the upper bound down, one that resolves low moves the lower bound up. A comparator whose two
* outputs are both high (or both low) when read has not decided, and fails the bench.
let vh = vdd/2
set undecided = 0
set low_lo_r = -0.064
set high_lo_r = 0.064
set low_lo_f = -0.064
set high_lo_f = 0.064
set low_hi_r = -0.064
set high_hi_r = 0.064
set low_hi_f = -0.064
set high_hi_f = 0.064
let iter = 0
while iter lt 7
  let lv = 0.75 + ($low_lo_r + $high_lo_r)/2
  set lvl_lo_r = $&lv
  alterparam lvl_lo_r = $&lv
  let lv = 0.75 + ($low_lo_f + $high_lo_f)/2
  set lvl_lo_f = $&lv
  alterparam lvl_lo_f = $&lv
  let lv = 0.85 + ($low_hi_r + $high_hi_r)/2
  set lvl_hi_r = $&lv
  alterparam lvl_hi_r = $&lv
  let lv = 0.85 + ($low_hi_f + $high_hi_f)/2
  set lvl_hi_f = $&lv
  alterparam lvl_hi_f = $&lv
  reset
  tran 10p 290n 0 0.5n
  * outputs 20 ns after each clock edge, while clkc is still high
  meas tran q_lo_r find v(klo) at=92.5n
  meas tran sb_lo_r find v(xflash.lo_setb) at=92.5n
  meas tran rb_lo_r find v(xflash.lo_rstb) at=92.5n
  let count = $undecided + ((sb_lo_r gt vh) eq (rb_lo_r gt vh))
  set undecided = $&count
  let mid = ($low_lo_r + $high_lo_r)/2
  if q_lo_r gt vh
    set high_lo_r = $&mid
  else
    set low_lo_r = $&mid
  end
  meas tran q_lo_f find v(klo) at=155n
  meas tran sb_lo_f find v(xflash.lo_setb) at=155n
  meas tran rb_lo_f find v(xflash.lo_rstb) at=155n
  let count = $undecided + ((sb_lo_f gt vh) eq (rb_lo_f gt vh))
  set undecided = $&count
  let mid = ($low_lo_f + $high_lo_f)/2
  if q_lo_f gt vh
    set high_lo_f = $&mid
  else
    set low_lo_f = $&mid
  end
  meas tran q_hi_r find v(khi) at=217.5n
  meas tran sb_hi_r find v(xflash.hi_setb) at=217.5n
  meas tran rb_hi_r find v(xflash.hi_rstb) at=217.5n
  let count = $undecided + ((sb_hi_r gt vh) eq (rb_hi_r gt vh))
  set undecided = $&count
  let mid = ($low_hi_r + $high_hi_r)/2
  if q_hi_r gt vh
    set high_hi_r = $&mid
  else
    set low_hi_r = $&mid
  end
  meas tran q_hi_f find v(khi) at=280n
  meas tran sb_hi_f find v(xflash.hi_setb) at=280n
  meas tran rb_hi_f find v(xflash.hi_rstb) at=280n
  let count = $undecided + ((sb_hi_f gt vh) eq (rb_hi_f gt vh))
  set undecided = $&count
  let mid = ($low_hi_f + $high_hi_f)/2
  if q_hi_f gt vh
    set high_hi_f = $&mid
  else
    set low_hi_f = $&mid
  end
  let iter = iter + 1
end

* FIGURES
* The value the converters sample is vin at trk's fall. Its offset from the level param is read in
* the last run, whose waveform differs from the earlier ones only by the levels.
meas tran t_s_lo_r when v(trk)=vh fall=1 from=72.5n
meas tran t_c_lo_r when v(clkc)=vh rise=1 from=72.5n
meas tran v_s_lo_r find v(vin) at=t_s_lo_r
let th_lo_r = (($low_lo_r + $high_lo_r)/2 + v_s_lo_r - $lvl_lo_r)*1e3
meas tran t_s_lo_f when v(trk)=vh fall=1 from=135n
meas tran t_c_lo_f when v(clkc)=vh rise=1 from=135n
meas tran v_s_lo_f find v(vin) at=t_s_lo_f
let th_lo_f = (($low_lo_f + $high_lo_f)/2 + v_s_lo_f - $lvl_lo_f)*1e3
meas tran t_s_hi_r when v(trk)=vh fall=1 from=197.5n
meas tran t_c_hi_r when v(clkc)=vh rise=1 from=197.5n
meas tran v_s_hi_r find v(vin) at=t_s_hi_r
let th_hi_r = (($low_hi_r + $high_hi_r)/2 + v_s_hi_r - $lvl_hi_r)*1e3
meas tran t_s_hi_f when v(trk)=vh fall=1 from=260n
meas tran t_c_hi_f when v(clkc)=vh rise=1 from=260n
meas tran v_s_hi_f find v(vin) at=t_s_hi_f
let th_hi_f = (($low_hi_f + $high_hi_f)/2 + v_s_hi_f - $lvl_hi_f)*1e3
let strobe_delay_ns = min(min(t_c_lo_r - t_s_lo_r, t_c_lo_f - t_s_lo_f), min(t_c_hi_r - t_s_hi_r, t_c_hi_f - t_s_hi_f))*1e9
* ladder: the taps against the ideal fractions of the reference sources, settled before the first strobe
meas tran v_tap3 find v(xflash.tap3) at=71n
meas tran v_tap5 find v(xflash.tap5) at=71n
let ladder_lo_mv = (v_tap3 - 0.75)*1e3
let ladder_hi_mv = (v_tap5 - 0.85)*1e3
* parts: the mean of the two slopes is offset plus ladder; half their difference is the slope's share
let slope_lo_mv = (th_lo_r - th_lo_f)/2
let slope_hi_mv = (th_hi_r - th_hi_f)/2
let offset_lo_mv = (th_lo_r + th_lo_f)/2 - ladder_lo_mv
let offset_hi_mv = (th_hi_r + th_hi_f)/2 - ladder_hi_mv
let threshold_err_mv = max(max(abs(th_lo_r), abs(th_lo_f)), max(abs(th_hi_r), abs(th_hi_f)))
let undecided = $undecided
if undecided gt 0
  let threshold_err_mv = 1000
end
let th_lo_r_mv = th_lo_r
let th_lo_f_mv = th_lo_f
let th_hi_r_mv = th_hi_r
let th_hi_f_mv = th_hi_f
echo "threshold_err_mv = $&threshold_err_mv"
echo "th_lo_rise_mv = $&th_lo_r_mv"
echo "th_lo_fall_mv = $&th_lo_f_mv"
echo "th_hi_rise_mv = $&th_hi_r_mv"
echo "th_hi_fall_mv = $&th_hi_f_mv"
echo "offset_lo_mv = $&offset_lo_mv"
echo "offset_hi_mv = $&offset_hi_mv"
echo "ladder_lo_mv = $&ladder_lo_mv"
echo "ladder_hi_mv = $&ladder_hi_mv"
echo "slope_lo_mv = $&slope_lo_mv"
echo "slope_hi_mv = $&slope_hi_mv"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "undecided = $&undecided"
.endc
.end

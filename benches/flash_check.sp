* flash_check: coarse flash decisions near each threshold and at the span ends
.include $ROOT/spice/tidora_flash.spice

* supplies and references (50 Ohm each)
Vdd vdd 0 {vdd}
Vrefp refp_src 0 1.0
Rrefp refp_src vrefp 50
Vrefn refn_src 0 0.6
Rrefn refn_src vrefn 50

* input: one level a period through 100 Ohm, changed 22.5 ns before each strobe (during tracking)
* strobe n: levels 1.0 0.6 0.755 0.745 0.855 0.845 1.0 0.6 0.7 0.9
Vin vin_src 0 pwl(0 1.0
+ 40n 1.0 40.1n 0.6
+ 102.5n 0.6 102.6n 0.755
+ 165n 0.755 165.1n 0.745
+ 227.5n 0.745 227.6n 0.855
+ 290n 0.855 290.1n 0.845
+ 352.5n 0.845 352.6n 1.0
+ 415n 1.0 415.1n 0.6
+ 477.5n 0.6 477.6n 0.7
+ 540n 0.7 540.1n 0.9)
Rin vin_src vin 100

* strobe: 100 ps source edges through 50 Ohm, a kit buffer as in the phase generator; high until done
Vstb stb_src 0 pulse(0 {vdd} 0.3n 100p 100p 35n 62.5n)
Rstb stb_src stb 50
Xstb clkc stb vdd 0 sg13g2_buf_2

Xflash vdd 0 vin vrefp vrefn clkc klo khi vmid tidora_flash

* loads: a kit AND input and a kit flip-flop D input on each output
Xand_lo and_lo klo vdd vdd 0 sg13g2_and2_1
Xff_lo ff_lo 0 klo vdd vdd 0 sg13g2_dfrbpq_1
Xand_hi and_hi khi vdd vdd 0 sg13g2_and2_1
Xff_hi ff_hi 0 khi vdd vdd 0 sg13g2_dfrbpq_1
Xw_vmid vmid 0 cparasitic c=5f

.csparam vdd={vdd}
.tran 10p 625n
.save v(clkc) v(klo) v(khi) v(vin) v(vrefp) v(vrefn) v(vmid) v(xflash.tap3) v(xflash.tap5) v(xflash.lo_in) v(xflash.lo_ref) i(Vdd)

.control
run
let vh = vdd/2
let period = 62.5n
* expected outputs per strobe (strobe 0 sets the latches; it is not judged)
compose exp_lo values 1 0 1 0 1 1 1 0 0 1
compose exp_hi values 1 0 0 0 1 0 1 0 0 1
let nstb = 10
let errors = 0
let t_decide = 0
let t_decide_near = 0
let k = 1
while k lt nstb
  let t_edge = k*period
  let t_end = t_edge + period - 1n
  meas tran t_clk when v(clkc)=vh rise=1 from=$&t_edge to=$&t_end
  meas tran q_lo find v(klo) at=$&t_end
  meas tran q_hi find v(khi) at=$&t_end
  let got_lo = q_lo gt vh
  let got_hi = q_hi gt vh
  let errors = errors + (got_lo ne exp_lo[k]) + (got_hi ne exp_hi[k])
  meas tran lo_min min v(klo) from=$&t_clk to=$&t_end
  meas tran lo_max max v(klo) from=$&t_clk to=$&t_end
  if (exp_lo[k] ne exp_lo[k-1]) & (lo_max - lo_min gt vh)
    meas tran t_lo_flip when v(klo)=vh cross=1 from=$&t_clk to=$&t_end
    let t_decide = max(t_decide, t_lo_flip - t_clk)
    if (k = 2) | (k = 3)
      let t_decide_near = max(t_decide_near, t_lo_flip - t_clk)
    end
  end
  meas tran hi_min min v(khi) from=$&t_clk to=$&t_end
  meas tran hi_max max v(khi) from=$&t_clk to=$&t_end
  if (exp_hi[k] ne exp_hi[k-1]) & (hi_max - hi_min gt vh)
    meas tran t_hi_flip when v(khi)=vh cross=1 from=$&t_clk to=$&t_end
    let t_decide = max(t_decide, t_hi_flip - t_clk)
    if (k = 4) | (k = 5)
      let t_decide_near = max(t_decide_near, t_hi_flip - t_clk)
    end
  end
  let k = k + 1
end
* ladder taps against the ideal fractions of the reference sources, settled before a strobe
meas tran v_tap3 find v(xflash.tap3) at=187n
meas tran v_tap5 find v(xflash.tap5) at=187n
meas tran v_mid find v(vmid) at=187n
let ladder_err = max(abs(v_tap3 - 0.75), max(abs(v_tap5 - 0.85), abs(v_mid - 0.8)))
* strobe kickback: largest difference between the lo comparator's two inputs after a strobe, less the settled one
let lo_in_ref = v(xflash.lo_in) - v(xflash.lo_ref)
meas tran v_in_ref find lo_in_ref at=187n
meas tran kick_min min lo_in_ref from=187.5n to=188.5n
meas tran kick_max max lo_in_ref from=187.5n to=188.5n
let kick = max(abs(kick_min - v_in_ref), abs(kick_max - v_in_ref))
meas tran i_avg avg i(Vdd) from=62.5n to=625n
let t_decide_ns = t_decide*1e9
let t_decide_near_ns = t_decide_near*1e9
let ladder_err_mv = ladder_err*1e3
let kick_mv = kick*1e3
let i_avg_ua = -i_avg*1e6
echo "t_decide_ns = $&t_decide_ns"
echo "t_decide_near_ns = $&t_decide_near_ns"
echo "errors = $&errors"
echo "ladder_err_mv = $&ladder_err_mv"
echo "kick_mv = $&kick_mv"
echo "i_avg_ua = $&i_avg_ua"
.endc
.end

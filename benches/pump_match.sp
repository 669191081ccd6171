* pump_match: the charge pump alone (tidora_pfdcp), fed from tidora_bias as at the top level.
* 1. DC: vctrl forced at vrst + (-0.15 ... +0.15) V with the detector held in one state: up latched (Iup into
*    vctrl), down latched (Idn out of vctrl), idle (both into the dump node). mismatch_pct is the worst
*    |Iup/Idn - 1| over the range; follower_offset_mv the worst |v(dump) - v(vctrl)| while idle.
* 2. Balance: vctrl released at vrst - 0.1 V, vrst and vrst + 0.1 V in turn, each time for four conversions
*    as in the converter (clr low for 20 ns, ref rising 18 ns into it, clr rising 2 ns after ref) with
*    fb - ref alternating d1 and d2. vctrl's step a conversion is linear in fb - ref; its zero is the
*    balance. balance_ps = t_ref - t_fb there (positive: fb ahead of ref, so the loop locks with the line
*    fast), the worst of the three points; balance_lsb = balance_ps / (T_A / 64), T_A a nominal window,
*    11 ns scaled by the corner's capacitance and bias current.

.param ta_tt = 11n
.param i_tt = 4.05u
.param d1 = -100p
.param d2 = 100p
.param tb = 520n
.param tp = 62.5n
.csparam vdd = {vdd}
.csparam capfac = {cap_carea/1.5e-15}
.csparam ta_tt = {ta_tt}
.csparam i_tt = {i_tt}
.csparam d1 = {d1}
.csparam d2 = {d2}
.csparam tb = {tb}
.csparam tp = {tp}

Vdd vdd 0 {vdd}
Vss vss 0 0

* bias: icp as at the top level
Xbias vdd vss nbias ncas pbias istarve_b icp tidora_bias
Vist istarve_b istarve 0
* the line's reset point: a copy of tidora_dline_bias's replica (istarve diode, copy, the replica pair
* device on its resistor). The whole idle line has no operating point at ss_cold beside the pump (ngspice's
* gmin and source stepping and its transient op all fail), so the bench carries these six devices.
XMnref istarve istarve vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMnq pq istarve vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpq pq pq vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMpr vrst pq vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMnr vrst vrst rs vss sg13_lv_nmos w=1.25u l=0.25u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u
XRr rs vss vss rppd w=0.5u l=120u
Xwnb nbias vss cparasitic c=20f
Xwnc ncas vss cparasitic c=20f
Xwpb pbias vss cparasitic c=20f

* vctrl forced through a bench switch: vrst + dv, closed for the DC part and between the balance runs;
* up and idle sweep upwards, down downwards, so no state starts with a 0.3 V step (the follower slews
* about 20 mV/ns and settles with a 6 ns time constant at ss_hot)
Vdv dv 0 pwl(0 0 40n 0 40.1n -0.15 60n -0.15 60.1n -0.1 80n -0.1 80.1n -0.05 100n -0.05 100.1n 0
+ 120n 0 120.1n 0.05 140n 0.05 140.1n 0.1 160n 0.1 160.1n 0.15
+ 220n 0.15 220.1n 0.1 240n 0.1 240.1n 0.05 260n 0.05 260.1n 0 280n 0 280.1n -0.05 300n -0.05
+ 300.1n -0.1 320n -0.1 320.1n -0.15
+ 380n -0.15 380.1n -0.1 400n -0.1 400.1n -0.05 420n -0.05 420.1n 0
+ 440n 0 440.1n 0.05 460n 0.05 460.1n 0.1 480n 0.1 480.1n 0.15 500n 0.15 500.1n -0.1
+ 795n -0.1 795.1n 0 1107.5n 0 1107.6n 0.1)
Bfrc vf 0 v = v(vrst) + v(dv)
Vam vf va 0
Vsw swc 0 pwl(0 1 520n 1 520.1n 0 795n 0 795.1n 1 832n 1 832.1n 0 1107.5n 0 1107.6n 1 1144.5n 1 1144.6n 0)
Sfrc va vctrl swc 0 swm
.model swm sw(vt=0.5 vh=0.1 ron=1 roff=1e13)

* detector inputs: each the sum of its DC-part and its conversion-part source, through 50 Ohm into a kit
* buffer; 100 ps edges. The conversions start at tb: clr low tb+2n..tb+22n, ref rises at tb+20n.
Vrefd refs1 0 pwl(0 0 30n 0 30.1n {vdd} 182n {vdd} 182.1n 0)
Vrefb refs refs1 pulse(0 {vdd} {tb+20n} 100p 100p 20n {tp})
Rref refs refa 50
Xbref ref refa vdd vss sg13g2_buf_1
Vfbd fbs1 0 pwl(0 0 190n 0 190.1n {vdd} 342n {vdd} 342.1n 0)
Vfba fbs2 fbs1 pulse(0 {vdd} {tb+20n+d1} 100p 100p 20n {2*tp})
Vfbb fbs fbs2 pulse(0 {vdd} {tb+tp+20n+d2} 100p 100p 20n {2*tp})
Rfb fbs fba 50
Xbfb fb fba vdd vss sg13g2_buf_1
Vclrd clrs1 0 pwl(0 0 25n 0 25.1n {-vdd} 180n {-vdd} 180.1n 0 185n 0 185.1n {-vdd} 340n {-vdd} 340.1n 0)
Vclrb clrs clrs1 pulse({vdd} 0 {tb+2n} 100p 100p 20n {tp})
Rclr clrs clra 50
Xbclr clr clra vdd vss sg13g2_buf_1
Vrst rsts 0 pwl(0 0 10n 0 10.1n {vdd})
Rrst rsts rst_n 50
Xwr ref vss cparasitic c=2f
Xwf fb vss cparasitic c=2f

* the block on its own supply, for its current
Vddp vddp 0 {vdd}
Xdut vddp vss ref fb clr rst_n icp vrst vctrl tidora_pfdcp

.tran 10p 1397n 0 0.5n
.save v(vctrl) v(vrst) v(xdut.dump) i(vam) i(vist) i(vddp)
.control
run
let npt = 7
let iup = vector(npt)
let idn = vector(npt)
let ofs = vector(npt)
let vpt = vector(npt)
let k = 0
let mis = 0
let ofmax = 0
while k < npt
  let tk = 58n + k*20n
  meas tran iu find i(vam) at=tk
  meas tran id find i(vam) at=tk+160n
  meas tran vd find v(xdut.dump) at=tk+320n
  meas tran vc find v(vctrl) at=tk+320n
  let iup[k] = -iu
  let idn[npt-1-k] = id
  let ofs[k] = (vd - vc)*1e3
  let vpt[k] = vc
  if abs(ofs[k]) gt ofmax
    let ofmax = abs(ofs[k])
  end
  let k = k + 1
end
let k = 0
while k < npt
  let m = abs(iup[k]/idn[k] - 1)*100
  if m gt mis
    let mis = m
  end
  let k = k + 1
end
* balance: conversion j starts at tb + j tp, with fb - ref = d1 for even j and d2 for odd j; vctrl is read
* 1 ns into each period, before clr falls. Segment m frees vctrl for conversions 5m .. 5m+3; conversion
* 5m+4 runs with vctrl forced again, to the next segment's start.
let nb = 15
let vs = vector(nb)
let j = 0
while j < nb
  let tj = tb + j*tp + 1n
  meas tran vj find v(vctrl) at=tj
  let vs[j] = vj
  let j = j + 1
end
let balm = vector(3)
let sd1 = vector(3)
let sd2 = vector(3)
let m = 0
let bal = 0
while m < 3
  let s1 = 0
  let s2 = 0
  let j = 5*m
  while j < 5*m + 4
    let dvj = vs[j+1] - vs[j]
    if j - 2*floor(j/2) = 0
      let s1 = s1 + dvj/2
    else
      let s2 = s2 + dvj/2
    end
    let j = j + 1
  end
  let sd1[m] = s1*1e3
  let sd2[m] = s2*1e3
  let balm[m] = -(d1 - s1*(d2 - d1)/(s2 - s1))*1e12
  if abs(balm[m]) gt abs(bal)
    let bal = balm[m]
  end
  let m = m + 1
end
let k = 0
while k < npt
  let vk = vpt[k]
  let uk = iup[k]*1e6
  let dk = idn[k]*1e6
  let ok = ofs[k]
  echo "dc: vctrl $&vk V, Iup $&uk uA, Idn $&dk uA, idle dump - vctrl $&ok mV"
  let k = k + 1
end
let m = 0
while m < 3
  let vm = vs[5*m]
  let a1 = sd1[m]
  let a2 = sd2[m]
  let bm = balm[m]
  echo "balance: vctrl $&vm V, step $&a1 mV at d1, $&a2 mV at d2, balance $&bm ps"
  let m = m + 1
end
meas tran ist avg i(vist) from=400n to=500n
let ta = ta_tt*capfac*i_tt/ist
let lsb_ps = ta/64*1e12
let bal_lsb = bal/lsb_ps
* the block's supply current: idle (DC part) and over two conversions
meas tran iidle avg i(vddp) from=440n to=500n
let tc1 = tb + tp
let tc2 = tb + 3*tp
meas tran iconv avg i(vddp) from=tc1 to=tc2
let idle_ua = -iidle*1e6
let conv_ua = -iconv*1e6
let vr0 = vs[5]
let bal0 = balm[0]
let bal1 = balm[1]
let bal2 = balm[2]
echo "vrst_v = $&vr0"
echo "idle_ua = $&idle_ua"
echo "supply_ua = $&conv_ua"
echo "balance_low_ps = $&bal0"
echo "balance_reset_ps = $&bal1"
echo "balance_high_ps = $&bal2"
echo "mismatch_pct = $&mis"
echo "follower_offset_mv = $&ofmax"
echo "balance_ps = $&bal"
echo "lsb_ps = $&lsb_ps"
echo "balance_lsb = $&bal_lsb"
.endc
.end

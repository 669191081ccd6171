* amp_stability: the charge pump's dump follower (tidora_pfdcp_follower) with its loop opened at its real
* load: the pump (tidora_pfdcp_pump: the steering switches' drains and the pump tails) and XCd.
* The output drives the feedback input through 1 GH (closed at DC, so the operating point is the closed
* loop's; 6 GOhm at 1 Hz, open against the output's MOhms) and 1 kF couples the AC source in: loop gain
* T = -v(out)/v(fbk). vctrl is forced at vrst + dv,
* dv = -0.15 ... +0.15 V, in each steering state: idle (both currents into dump), up (Iup into vctrl,
* Idn out of dump: the follower sources Icp) and down (Iup into dump: the follower sinks Icp).
* Prints the worst phase margin, and the unity-gain frequency and DC loop gain where it occurs, their
* extremes, and the idle follower offset of the opened copy beside the closed block's (equal: the break
* keeps the operating point).

.csparam vdd = {vdd}
* Sparse 1.3, not the configuration's KLU: with KLU some operating points of the sweep came out with no
* unity-gain crossing (ss_cold and ff_cold in the CI run of 184a4be), which Sparse 1.3 solves (71.6 and 57.7 deg
* there, scratch runs of those decks)
.option sparse
Vdd vdd 0 {vdd}
Vss vss 0 0

* bias: icp as at the top level
Xbias vdd vss nbias ncas pbias istarve icp tidora_bias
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

* vctrl forced at vrst + dv
Vdv dv 0 0
Bctl vctrl 0 v = v(vrst) + v(dv)

* the opened follower at its load; the pump fed from a second bias as icp is at the top level
Xbias2 vdd vss nbias2 ncas2 pbias2 ist2 icp2 tidora_bias
XMist2 ist2 ist2 vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Vupv upv 0 {vdd}
Vupx upx 0 0
Vdnv dnv 0 0
Vdnx dnx 0 {vdd}
Xpump vdd vss icp2 upv upx dnv dnx vctrl out nb tidora_pfdcp_pump
Xfol vdd vss nb vctrl fbk out tidora_pfdcp_follower
Lbrk out fbk 1e9
Cbrk fbk ac 1e3
Vac ac 0 dc 0 ac 1

* the closed block, idle (clr high), on the same vctrl
Vclr clr 0 {vdd}
Xdut vdd vss vss vss clr vdd icp vrst vctrl tidora_pfdcp

.control
* results, made before any analysis so that they live in the const plot and every later plot sees them
let ns = 3
let npt = 7
let pm = vector(21)
let ugf = vector(21)
let a0 = vector(21)
let ofs = vector(21)
let ofc = vector(21)
let dvs = vector(7)
let dvs[0] = -0.15
let dvs[1] = -0.1
let dvs[2] = -0.05
let dvs[3] = 0
let dvs[4] = 0.05
let dvs[5] = 0.1
let dvs[6] = 0.15
let s = 0
while s < ns
  if s = 0
    alter vupv dc = vdd
    alter vupx dc = 0
    alter vdnv dc = 0
    alter vdnx dc = vdd
  end
  if s = 1
    alter vupv dc = 0
    alter vupx dc = vdd
    alter vdnv dc = 0
    alter vdnx dc = vdd
  end
  if s = 2
    alter vupv dc = vdd
    alter vupx dc = 0
    alter vdnv dc = vdd
    alter vdnx dc = 0
  end
  let k = 0
  while k < npt
    let i = s*npt + k
    alter vdv dc = dvs[k]
    op
    let ofs[i] = (v(out) - v(vctrl))*1e3
    let ofc[i] = (v(xdut.dump) - v(vctrl))*1e3
    ac dec 40 1 10g
    let tl = -v(out)/v(fbk)
    let tdb = db(tl)
    let tph = cph(tl)*180/pi
    let a0[i] = tdb[0]
    meas ac fu when tdb=0 fall=1
    meas ac phu find tph at=fu
    let ugf[i] = fu/1e6
    let pm[i] = 180 + phu
    destroy
    let k = k + 1
  end
  let s = s + 1
end
print pm ugf a0 ofs ofc
let w = 0
let i = 1
while i < 21
  if pm[i] lt pm[w]
    let w = i
  end
  let i = i + 1
end
let pmw = pm[w]
let ugfw = ugf[w]
let a0w = a0[w]
let ugfmax = vecmax(ugf)
let ugfmin = vecmin(ugf)
let a0min = vecmin(a0)
let ofsmax = 0
let k = 0
while k < npt
  if abs(ofs[k]) gt ofsmax
    let ofsmax = abs(ofs[k])
  end
  let k = k + 1
end
let ofcmax = vecmax(abs(ofc))
echo "phase_margin_deg = $&pmw"
echo "unity_gain_mhz = $&ugfw"
echo "dc_loop_gain_db = $&a0w"
echo "unity_gain_min_mhz = $&ugfmin"
echo "unity_gain_max_mhz = $&ugfmax"
echo "dc_loop_gain_min_db = $&a0min"
echo "offset_open_mv = $&ofsmax"
echo "offset_closed_mv = $&ofcmax"
.endc
.end

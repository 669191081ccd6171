* bias_start: tidora_bias started three ways, and its reference over temperature
.csparam vdd = {vdd}

* SUPPLIES
* slow ramp: 10 us from zero
Vdd1 vdd1 0 pwl(0 0 10u {vdd})
* power-up: 10 ns from zero, as the whole-circuit bench powers up
Vdd2 vdd2 0 pwl(0 0 10n {vdd})
* dead state at full supply: pcore held at vdd and ncore at vss until 200 ns, then released
Vdd3 vdd3 0 {vdd}
* steady supply for the operating point and the temperature sweep
Vddt vddt 0 {vdd}

* FORCING SWITCHES
* kit devices driven through 1 kOhm with 1 ns edges, wide enough to hold both nodes against the
* kick (forced_ua is the held bias's istarve in the operating point)
Vhold hold_src 0 pwl(0 {vdd} 200n {vdd} 201n 0)
Rhold hold_src hold 1k
Vholdb holdb_src 0 pwl(0 0 200n 0 201n {vdd})
Rholdb holdb_src holdb 1k
XMfp xb3.pcore holdb vdd3 vdd3 sg13_lv_pmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMfn xb3.ncore hold 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* BIASES UNDER TEST
Xb1 vdd1 0 nbias1 ncas1 pbias1 ist1 icp1 tidora_bias
Xb2 vdd2 0 nbias2 ncas2 pbias2 ist2 icp2 tidora_bias
Xb3 vdd3 0 nbias3 ncas3 pbias3 ist3 icp3 tidora_bias
Xbt vddt 0 nbiast ncast pbiast istt icpt tidora_bias

* LOADS
* istarve into the line's diode and its copy, icp into the pump's diode and its three copies (the
* copies' drains on a supply of their own); the trio's gates on ncas (sink cascodes, 0.4 pF) and pbias
* (three ZCD loads at 0.17-0.18 pF and the sink reference's 7 fF: 0.55 pF, the gates' cgg at tt) as
* capacitance; the trio leaves nbias unused
.subckt bias_load vcopy nbias ncas pbias ist_d icp_d
XMdl ist_d ist_d 0 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMdlc vcopy ist_d 0 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMcp icp_d icp_d 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMcp1 vcopy icp_d 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMcp2 vcopy icp_d 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMcp3 vcopy icp_d 0 0 sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xgnc ncas 0 cparasitic c=400f
Xgpb pbias 0 cparasitic c=550f
Xwnb nbias 0 cparasitic c=20f
Xwnc ncas 0 cparasitic c=20f
Xwpb pbias 0 cparasitic c=20f
Xwis ist_d 0 cparasitic c=50f
Xwic icp_d 0 cparasitic c=20f
.ends bias_load
Vcopy vcopy 0 {vdd}
Xl1 vcopy nbias1 ncas1 pbias1 ist1d icp1d bias_load
Xl2 vcopy nbias2 ncas2 pbias2 ist2d icp2d bias_load
Xl3 vcopy nbias3 ncas3 pbias3 ist3d icp3d bias_load
Xlt vcopy nbiast ncast pbiast isttd icptd bias_load
Vmist1 ist1 ist1d 0
Vmicp1 icp1 icp1d 0
Vmist2 ist2 ist2d 0
Vmicp2 icp2 icp2d 0
Vmist3 ist3 ist3d 0
Vmicp3 icp3 icp3d 0
Vmistt istt isttd 0
Vmicpt icpt icptd 0

.save v(nbias1) v(ncas1) v(pbias1) i(Vmist1) i(Vmicp1)
.save v(nbias2) v(ncas2) v(pbias2) i(Vmist2) i(Vmicp2) i(Vdd2)
.save v(nbias3) v(ncas3) v(pbias3) i(Vmist3) i(Vmicp3)
.save @n.xbt.xmnnb.nsg13_lv_nmos[ids]

.control
* a start that fails, or a run that does not finish, reads this
let fail_ns = 100000
let start_ns = fail_ns
let settle_ns = fail_ns

* OPERATING POINT
* the forced bias in its dead state, the steady one running; a failed op ends the run here
op
strcmp op_missing $curplot "op1"
if $op_missing ne 0
  echo "start_ns = $&start_ns"
  echo "settle_ns = $&settle_ns"
  quit 1
end
let forced_ua = i(Vmist3)*1e6
let sink_gm_over_i = @n.xbt.xmnnb.nsg13_lv_nmos[gm]/@n.xbt.xmnnb.nsg13_lv_nmos[ids]
let isink_unit_ua = @n.xbt.xmnnb.nsg13_lv_nmos[ids]*1e6
echo "forced_ua = $&forced_ua"
echo "sink_gm_over_i = $&sink_gm_over_i"
echo "isink_unit_ua = $&isink_unit_ua"

* STARTS
tran 1n 13u 0 5n
let t_end = time[length(time)-1]
let complete = t_end gt 12.99u

* last time each output lies outside its band about the run's final value: the worst of the five
* (nbias, ncas, pbias voltages; istarve, icp currents) for each start, at 1 % and at 0.1 %
let t1 = 0
let t2 = 0
let t3 = 0
let s2 = 0
let ok = complete
foreach sig v(nbias1) v(ncas1) v(pbias1) i(Vmist1) i(Vmicp1)
  let x = $sig
  let xf = x[length(x)-1]
  let t1 = max(t1, vecmax((abs(x - xf) gt 0.01*abs(xf))*time))
end
let x = v(nbias2)
let xf = x[length(x)-1]
let t2 = max(t2, vecmax((abs(x - xf) gt 0.01*abs(xf))*time))
let settle_nbias_ns = vecmax((abs(x - xf) gt 0.001*abs(xf))*time)*1e9
let s2 = max(s2, settle_nbias_ns*1e-9)
let x = v(ncas2)
let xf = x[length(x)-1]
let t2 = max(t2, vecmax((abs(x - xf) gt 0.01*abs(xf))*time))
let settle_ncas_ns = vecmax((abs(x - xf) gt 0.001*abs(xf))*time)*1e9
let s2 = max(s2, settle_ncas_ns*1e-9)
let x = v(pbias2)
let xf = x[length(x)-1]
let t2 = max(t2, vecmax((abs(x - xf) gt 0.01*abs(xf))*time))
let settle_pbias_ns = vecmax((abs(x - xf) gt 0.001*abs(xf))*time)*1e9
let s2 = max(s2, settle_pbias_ns*1e-9)
let x = i(Vmist2)
let xf = x[length(x)-1]
let t2 = max(t2, vecmax((abs(x - xf) gt 0.01*abs(xf))*time))
let settle_istarve_ns = vecmax((abs(x - xf) gt 0.001*abs(xf))*time)*1e9
let s2 = max(s2, settle_istarve_ns*1e-9)
let x = i(Vmicp2)
let xf = x[length(x)-1]
let t2 = max(t2, vecmax((abs(x - xf) gt 0.01*abs(xf))*time))
let settle_icp_ns = vecmax((abs(x - xf) gt 0.001*abs(xf))*time)*1e9
let s2 = max(s2, settle_icp_ns*1e-9)
foreach sig v(nbias3) v(ncas3) v(pbias3) i(Vmist3) i(Vmicp3)
  let x = $sig
  let xf = x[length(x)-1]
  let t3 = max(t3, vecmax((abs(x - xf) gt 0.01*abs(xf))*time))
end

* each start must end at the running point (istarve 2-8 uA), not settle in the dead state
foreach sig i(Vmist1) i(Vmist2) i(Vmist3)
  let x = $sig
  let xf = x[length(x)-1]
  let ok = ok * (xf gt 2u) * (xf lt 8u)
end

let ramp_ns = max(0, t1 - 10u)*1e9
let powerup_ns = t2*1e9
let release_ns = max(0, t3 - 200n)*1e9
if ok
  let start_ns = max(ramp_ns, max(powerup_ns, release_ns))
  let settle_ns = s2*1e9
end
let ist = i(Vmist2)
let icp = i(Vmicp2)
let istarve_ua = ist[length(ist)-1]*1e6
let icp_ua = icp[length(icp)-1]*1e6
let idd = -i(Vdd2)
let idd_bias_ua = idd[length(idd)-1]*1e6
* the settled voltage outputs, as the trio, line and pump are tuned to them
let vnb = v(nbias2)
let vnc = v(ncas2)
let vpb = v(pbias2)
let nbias_v = vnb[length(vnb)-1]
let ncas_v = vnc[length(vnc)-1]
let pbias_v = vpb[length(vpb)-1]
echo "start_ns = $&start_ns"
echo "ramp_ns = $&ramp_ns"
echo "powerup_ns = $&powerup_ns"
echo "release_ns = $&release_ns"
echo "settle_ns = $&settle_ns"
echo "settle_nbias_ns = $&settle_nbias_ns"
echo "settle_ncas_ns = $&settle_ncas_ns"
echo "settle_pbias_ns = $&settle_pbias_ns"
echo "settle_istarve_ns = $&settle_istarve_ns"
echo "settle_icp_ns = $&settle_icp_ns"
echo "istarve_ua = $&istarve_ua"
echo "icp_ua = $&icp_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "nbias_v = $&nbias_v"
echo "ncas_v = $&ncas_v"
echo "pbias_v = $&pbias_v"

* TEMPERATURE
* the bias's own sink reference unit over -40..125 C at this corner's process and supply:
* half-spread about the mid value
dc temp -40 125 5
let it = @n.xbt.xmnnb.nsg13_lv_nmos[ids]
let i_temp_spread_pct = 100*(vecmax(it) - vecmin(it))/(vecmax(it) + vecmin(it))
let i_cold_ua = it[0]*1e6
let i_hot_ua = it[length(it)-1]*1e6
echo "i_cold_ua = $&i_cold_ua"
echo "i_hot_ua = $&i_hot_ua"
echo "i_temp_spread_pct = $&i_temp_spread_pct"
.endc
.end

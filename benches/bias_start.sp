* bias_start: tidora_bias from a 10 us supply ramp; settling of the sink current after the ramp
.csparam vdd = {vdd}
Vdd vdd 0 pwl(0 0 10u {vdd})
Xbias vdd 0 nbias ncas pbias istarve icp tidora_bias
* delay line and charge pump terminations: diode-connected NMOS
XMdl istarve istarve 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMcp icp icp 0 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* one trio sink, running into a fixed 0.7 V top plate
Vtop top 0 0.7
XMsb1 sx nbias 0 0 sg13_lv_nmos w=0.5u l=2.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsb2 sx nbias 0 0 sg13_lv_nmos w=0.5u l=2.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsc1 top ncas sx 0 sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMsc2 top ncas sx 0 sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* the other gates on the bias lines: two more sinks, three ZCD loads, wiring
XMl1 sl1 nbias 0 0 sg13_lv_nmos w=1u l=2.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMl2 sl2 nbias 0 0 sg13_lv_nmos w=1u l=2.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMzl zl pbias vdd vdd sg13_lv_pmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xwnb nbias 0 cparasitic c=20f
Xwnc ncas 0 cparasitic c=20f
Xwpb pbias 0 cparasitic c=20f
Xwis istarve 0 cparasitic c=50f
Xwic icp 0 cparasitic c=20f
* a second bias on a steady supply for the temperature sweep of its sink current (R5)
Vddt vddt 0 {vdd}
Xbiast vddt 0 nbiast ncast pbiast istarvet icpt tidora_bias
XMdlt istarvet istarvet 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMcpt icpt icpt 0 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Vtopt topt 0 0.7
XMtb1 sxt nbiast 0 0 sg13_lv_nmos w=0.5u l=2.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMtb2 sxt nbiast 0 0 sg13_lv_nmos w=0.5u l=2.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMtc1 topt ncast sxt 0 sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMtc2 topt ncast sxt 0 sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.save v(nbias) i(Vtop) i(Vdd) i(Vtopt) v(sxt)
.tran 2n 12u
.control
run
let isink = -i(Vtop)
let ifin = isink[length(isink)-1]
let n = length(isink)
let tlast = 10u
let j = 0
while j < n
  if time[j] > 10u
    if abs(isink[j] - ifin) > 0.01*abs(ifin)
      let tlast = time[j]
    end
  end
  let j = j + 1
end
let start_ns = (tlast - 10u)*1e9
* supply at which the sink reaches half its final current: the core has left its zero-current state
let ihalf = 0.5*ifin
meas tran t_half when isink=$&ihalf rise=1
let vdd_on_v = vdd*t_half/10u
let isink_ua = ifin*1e6
let idd_ua = -i(Vdd)[n-1]*1e6
echo "start_ns = $&start_ns"
echo "isink_ua = $&isink_ua"
echo "vdd_on_v = $&vdd_on_v"
echo "idd_bias_ua = $&idd_ua"
* the steady bias's sink: bottom unit's gm/I (noise, R9) and the cascode's source voltage sx
op
let sink_gm_over_i = @n.xmtb1.nsg13_lv_nmos[gm]/@n.xmtb1.nsg13_lv_nmos[ids]
let sx_v = v(sxt)
echo "sink_gm_over_i = $&sink_gm_over_i"
echo "sx_v = $&sx_v"
* sink current over -40..125 C at this corner's process and supply: half-spread about the mid value
dc temp -40 125 5
let it = -i(Vtopt)
let i_temp_spread_pct = 100*(vecmax(it) - vecmin(it))/(vecmax(it) + vecmin(it))
let i_cold_ua = it[0]*1e6
let i_hot_ua = it[length(it)-1]*1e6
echo "i_cold_ua = $&i_cold_ua"
echo "i_hot_ua = $&i_hot_ua"
echo "i_temp_spread_pct = $&i_temp_spread_pct"
.endc
.end

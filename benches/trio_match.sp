* trio_match: code-time error of the converter trio against the ideal line under mismatch, 19 conversions
* after one that lets the trio leave its operating point
.csparam vdd = {vdd}
Vdd vdd 0 {vdd}
* levels over the span with every k that +-50 mV of flash offset allows (0 up to 0.80 V, 1 in 0.70-0.90 V,
* 2 from 0.80 V), and 2 LSB either side of each coarse boundary (0.75 V and 0.85 V) at both k; a level
* changes 40 ns into the period before its conversion, while the gate is open
Vvin vins 0 pwl(0 0.6 102.5n 0.6 102.6n 0.65 165n 0.65 165.1n 0.7 290n 0.7 290.1n 0.74375
+ 415n 0.74375 415.1n 0.75625 540n 0.75625 540.1n 0.8 727.5n 0.8 727.6n 0.84375
+ 852.5n 0.84375 852.6n 0.85625 977.5n 0.85625 977.6n 0.9 1102.5n 0.9 1102.6n 0.95
+ 1165n 0.95 1165.1n 1)
* input and references through their source impedances, reference decoupling as at the top level
Rvin vins vin 100
Vrp vrefps 0 1.0
Rrp vrefps vrefp 50
Vrn vrefns 0 0.6
Rrn vrefns vrefn 50
XCdp vrefp 0 cap_cmim w=116u l=116u
XCdn vrefn 0 cap_cmim w=116u l=116u
* phases as in pw_inl: hold 0-6 ns, track to 28 ns, sample at 28 ns, shifts at 30.5 ns, ramp 32.5-68.5 ns
Vtrk trks 0 pulse(0 {vdd} 6n 100p 100p 22n 62.5n)
Rtrk trks trka 50
Xdt1 trkb trka vdd 0 sg13g2_inv_1
Xdt2 trk trkb vdd 0 sg13g2_inv_1
Vramp ramps 0 pulse(0 {vdd} 32.5n 100p 100p 36n 62.5n)
Rramp ramps rampa 50
Xdr1 rampn rampa vdd 0 sg13g2_inv_1
Xdr2 ramp rampn vdd 0 sg13g2_inv_2
* shifts: shm every period, sh1 with it for k >= 1, sh2 for k = 2; all fall with the ramp
Vsh1 sh1s 0 pwl(0 0 280.5n 0 280.6n {vdd} 318.5n {vdd} 318.6n 0 405.5n 0 405.6n {vdd} 443.5n {vdd}
+ 443.6n 0 530.5n 0 530.6n {vdd} 568.5n {vdd} 568.6n 0 655.5n 0 655.6n {vdd} 693.5n {vdd} 693.6n 0 718n
+ 0 718.1n {vdd} 756n {vdd} 756.1n 0 780.5n 0 780.6n {vdd} 818.5n {vdd} 818.6n 0 843n 0 843.1n {vdd}
+ 881n {vdd} 881.1n 0 905.5n 0 905.6n {vdd} 943.5n {vdd} 943.6n 0 968n 0 968.1n {vdd} 1006n {vdd}
+ 1006.1n 0 1030.5n 0 1030.6n {vdd} 1068.5n {vdd} 1068.6n 0 1093n 0 1093.1n {vdd} 1131n {vdd} 1131.1n 0
+ 1155.5n 0 1155.6n {vdd} 1193.5n {vdd} 1193.6n 0 1218n 0 1218.1n {vdd} 1256n {vdd} 1256.1n 0)
Rsh1 sh1s sh1a 50
Xds11 sh1n sh1a vdd 0 sg13g2_inv_1
Xds12 sh1 sh1n vdd 0 sg13g2_inv_1
Vsh2 sh2s 0 pwl(0 0 718n 0 718.1n {vdd} 756n {vdd} 756.1n 0 843n 0 843.1n {vdd} 881n {vdd} 881.1n 0
+ 968n 0 968.1n {vdd} 1006n {vdd} 1006.1n 0 1093n 0 1093.1n {vdd} 1131n {vdd} 1131.1n 0 1155.5n 0
+ 1155.6n {vdd} 1193.5n {vdd} 1193.6n 0 1218n 0 1218.1n {vdd} 1256n {vdd} 1256.1n 0)
Rsh2 sh2s sh2a 50
Xds21 sh2n sh2a vdd 0 sg13g2_inv_1
Xds22 sh2 sh2n vdd 0 sg13g2_inv_1
Vshm shms 0 pulse(0 {vdd} 30.5n 100p 100p 38n 62.5n)
Rshm shms shma 50
Xdm1 shmn shma vdd 0 sg13g2_inv_1
Xdm2 shm shmn vdd 0 sg13g2_inv_2
* bias with the delay line's and charge pump's diodes on its other outputs
Xbias vdd 0 nbias ncas pbias istarve icp tidora_bias
XMdl istarve istarve 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMcp icp icp 0 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xwnb nbias 0 cparasitic c=20f
Xwnc ncas 0 cparasitic c=20f
Xwpb pbias 0 cparasitic c=20f
Xtrio vdd 0 vin vrefp vrefn trk trkb ramp sh1 sh2 shm nbias ncas pbias pin plo pmid tidora_vpc3
* next stages as at the top level: pin into the bank's root buf_2, plo and pmid each into an inv_1
Xlin pinb pin vdd 0 sg13g2_buf_2
Xwin pin 0 cparasitic c=4f
Xllo plob plo vdd 0 sg13g2_inv_1
Xwlo plo 0 cparasitic c=3f
Xlmid pmidb pmid vdd 0 sg13g2_inv_1
Xwmid pmid 0 cparasitic c=3f
.save v(pin) v(plo) v(pmid)
* the top plates float in hold, where the operating point is solved: a starting guess keeps it solvable
.nodeset v(xtrio.xin.top)=0.7 v(xtrio.xlo.top)=0.7 v(xtrio.xmid.top)=0.7
* the trapezoidal method: against gear at reltol 1e-5 (trio_match, mismatch sample 4 at tt: err 2.2050 LSB)
* it read 2.2100 where gear at reltol 1e-4 read 2.2145, in 24 % less time; pw_inl at tt read the same
* 0.3161 LSB with either method, trap in 22 % less time (scratch runs, docs/design-notes.md)
.option method=trap
.tran 0.25n 1.26u
.control
run
compose levels values 0.6 0.6 0.65 0.7 0.7 0.74375 0.74375 0.75625 0.75625 0.8 0.8 0.8 0.84375 0.84375 0.85625 0.85625 0.9 0.9 0.95 1
compose shifts values 0 0 0 0 1 0 1 0 1 0 1 2 1 2 1 2 1 2 2 2
let lsb = 3.125e-3
let vh = vdd/2
let errmax = 0
let err_first = 0
let err_last = 0
* the first conversion only settles the trio's nodes after the operating point, and is not counted
let n = 1
while n < length(levels)
  let tfrom = 30n + 62.5n*n
  let tto = tfrom + 40n
  * a pulse that does not fall inside its conversion leaves its time at zero, and the check below fails it
  let t_in = 0
  let t_lo = 0
  let t_mid = 0
  meas tran t_in when v(pin)=$&vh fall=1 from=$&tfrom to=$&tto
  meas tran t_lo when v(plo)=$&vh fall=1 from=$&tfrom to=$&tto
  meas tran t_mid when v(pmid)=$&vh fall=1 from=$&tfrom to=$&tto
  * x = 64 (t_in - t_lo)/(t_mid - t_lo) + 32 k against the ideal line 0.6 V + x LSB
  if (t_in gt tfrom) and (t_lo gt tfrom) and (t_mid gt t_lo)
    let x = 64*(t_in - t_lo)/(t_mid - t_lo) + 32*shifts[n]
    let err = x - (levels[n] - 0.6)/lsb
  else
    let err = 1000
  end
  let vl = levels[n]
  let kl = shifts[n]
  let tlo_ns = (t_lo - tfrom - 2.5n)*1e9
  let ta_ns = (t_mid - t_lo)*1e9
  echo "level $&vl k $&kl t_lo_ns $&tlo_ns t_a_ns $&ta_ns err $&err"
  if abs(err) gt errmax
    let errmax = abs(err)
  end
  if n eq 1
    let err_first = err
  end
  let err_last = err
  let n = n + 1
end
* end-point fit: the line through the errors at 0.6 V (code 0) and 1.0 V (code 128); offset is its value
* at 0.6 V, gain its rise over the span
let err_lsb = errmax
let offset_lsb = err_first
let gain_lsb = err_last - err_first
echo "err_lsb = $&err_lsb"
echo "offset_lsb = $&offset_lsb"
echo "gain_lsb = $&gain_lsb"
.endc
.end

* dll_loop: the delay line closed through the detector and pump, locking from reset
* The lo and mid pulses come from bench sources through kit gates, T_A = ta apart (11 ns at tt, scaled
* with the corner's cap_cmim area capacitance as the trio's window is); each 62.5 ns period
* plo falls at 12 ns and pmid at 12 ns + ta, rampd is high from 2 ns to 40 ns, clr is high from 42 ns
* to the period's end. rst_n is low until t_rst. Phase error of conversion k: (t64 - ref)/(ta/64) at
* vdd/2, rising, at the detector's inputs; positive = line slow.

.param ta = {11n*cap_carea/1.5e-15}
.param t_rst = 700n
.param nconv = 12
.csparam vdd = {vdd}
.csparam ta = {ta}
.csparam t_rst = {t_rst}
.csparam nconv = {nconv}

* supply, bias
* The bench powers up from zero (uic) and holds reset while the bias settles.
Vdd vdd 0 pwl(0 0 10n {vdd})
Vddl vddl 0 pwl(0 0 10n {vdd})
Vddp vddp 0 pwl(0 0 10n {vdd})
Vss vss 0 0
Xbias vdd vss nbias ncas pbias istarve icp tidora_bias

* sequencing sources through 50 Ohm into kit gates, as the trio and the sequencer drive them
Vlo lo_src 0 pulse({vdd} 0 {t_rst+12n} 100p 100p 30n 62.5n)
Rlo lo_src lo_in 50
Xlo plo lo_in vdd vss sg13g2_buf_1
Vmid mid_src 0 pulse({vdd} 0 {t_rst+12n+ta} 100p 100p 20n 62.5n)
Rmid mid_src mid_in 50
Xmid pmid mid_in vdd vss sg13g2_buf_1
Vrd rd_src 0 pulse(0 {vdd} {t_rst+2n} 100p 100p 38n 62.5n)
Rrd rd_src rd_in 50
Xrd rampd rd_in vdd vss sg13g2_buf_1
Vclr clr_src 0 pulse({vdd} 0 {t_rst} 100p 100p 42n 62.5n)
Rclr clr_src clr_in 50
Xclr clr clr_in vdd vss sg13g2_buf_1
Vrst rst_src 0 pwl(0 0 {t_rst-20n} 0 {t_rst-19.9n} {vdd})
Rrst rst_src rst_in 50
Xrstd rst_n rst_in vdd vss sg13g2_buf_1

* launch path (the sequencer's) and its copy on the reference side (the top cell's)
Xplob plob plo vdd vss sg13g2_inv_1
Xdin din rampd plob vdd vss sg13g2_and2_1
Xpmidb pmidx pmid vdd vss sg13g2_inv_1
Xrefinv pmidb pmid vdd vss sg13g2_inv_1
Xrefand refd vdd pmidb vdd vss sg13g2_and2_1
Xplod plox plo vdd vss sg13g2_inv_1
Xw1 din vss cparasitic c=2f
Xw2 refd vss cparasitic c=2f

Xdl vddl vss istarve vctrl vrst din refd ref t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64
+ tidora_dline
Xloop vddp vss ref t64 clr rst_n icp vrst vctrl tidora_pfdcp

* sampler clock loads, one a tap: the TSPC's four clocked gates (0.8u pmos, 0.8u nmos) as gate
* capacitors and its 0.5 fF of wire, to keep the run short; the line's own dummies carry whole samplers
XMlp1 vdd t1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp2 vdd t2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp3 vdd t3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp4 vdd t4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp5 vdd t5 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp6 vdd t6 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp7 vdd t7 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp8 vdd t8 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp9 vdd t9 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp10 vdd t10 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp11 vdd t11 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp12 vdd t12 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp13 vdd t13 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp14 vdd t14 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp15 vdd t15 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp16 vdd t16 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp17 vdd t17 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp18 vdd t18 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp19 vdd t19 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp20 vdd t20 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp21 vdd t21 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp22 vdd t22 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp23 vdd t23 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp24 vdd t24 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp25 vdd t25 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp26 vdd t26 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp27 vdd t27 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp28 vdd t28 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp29 vdd t29 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp30 vdd t30 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp31 vdd t31 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp32 vdd t32 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp33 vdd t33 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp34 vdd t34 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp35 vdd t35 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp36 vdd t36 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp37 vdd t37 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp38 vdd t38 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp39 vdd t39 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp40 vdd t40 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp41 vdd t41 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp42 vdd t42 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp43 vdd t43 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp44 vdd t44 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp45 vdd t45 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp46 vdd t46 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp47 vdd t47 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp48 vdd t48 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp49 vdd t49 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp50 vdd t50 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp51 vdd t51 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp52 vdd t52 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp53 vdd t53 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp54 vdd t54 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp55 vdd t55 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp56 vdd t56 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp57 vdd t57 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp58 vdd t58 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp59 vdd t59 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp60 vdd t60 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp61 vdd t61 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp62 vdd t62 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp63 vdd t63 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMlp64 vdd t64 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln1 vss t1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln2 vss t2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln3 vss t3 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln4 vss t4 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln5 vss t5 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln6 vss t6 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln7 vss t7 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln8 vss t8 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln9 vss t9 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln10 vss t10 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln11 vss t11 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln12 vss t12 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln13 vss t13 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln14 vss t14 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln15 vss t15 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln16 vss t16 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln17 vss t17 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln18 vss t18 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln19 vss t19 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln20 vss t20 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln21 vss t21 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln22 vss t22 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln23 vss t23 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln24 vss t24 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln25 vss t25 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln26 vss t26 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln27 vss t27 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln28 vss t28 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln29 vss t29 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln30 vss t30 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln31 vss t31 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln32 vss t32 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln33 vss t33 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln34 vss t34 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln35 vss t35 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln36 vss t36 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln37 vss t37 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln38 vss t38 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln39 vss t39 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln40 vss t40 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln41 vss t41 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln42 vss t42 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln43 vss t43 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln44 vss t44 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln45 vss t45 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln46 vss t46 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln47 vss t47 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln48 vss t48 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln49 vss t49 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln50 vss t50 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln51 vss t51 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln52 vss t52 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln53 vss t53 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln54 vss t54 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln55 vss t55 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln56 vss t56 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln57 vss t57 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln58 vss t58 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln59 vss t59 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln60 vss t60 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln61 vss t61 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln62 vss t62 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln63 vss t63 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMln64 vss t64 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xlw1 t1 vss cparasitic c=0.5f
Xlw2 t2 vss cparasitic c=0.5f
Xlw3 t3 vss cparasitic c=0.5f
Xlw4 t4 vss cparasitic c=0.5f
Xlw5 t5 vss cparasitic c=0.5f
Xlw6 t6 vss cparasitic c=0.5f
Xlw7 t7 vss cparasitic c=0.5f
Xlw8 t8 vss cparasitic c=0.5f
Xlw9 t9 vss cparasitic c=0.5f
Xlw10 t10 vss cparasitic c=0.5f
Xlw11 t11 vss cparasitic c=0.5f
Xlw12 t12 vss cparasitic c=0.5f
Xlw13 t13 vss cparasitic c=0.5f
Xlw14 t14 vss cparasitic c=0.5f
Xlw15 t15 vss cparasitic c=0.5f
Xlw16 t16 vss cparasitic c=0.5f
Xlw17 t17 vss cparasitic c=0.5f
Xlw18 t18 vss cparasitic c=0.5f
Xlw19 t19 vss cparasitic c=0.5f
Xlw20 t20 vss cparasitic c=0.5f
Xlw21 t21 vss cparasitic c=0.5f
Xlw22 t22 vss cparasitic c=0.5f
Xlw23 t23 vss cparasitic c=0.5f
Xlw24 t24 vss cparasitic c=0.5f
Xlw25 t25 vss cparasitic c=0.5f
Xlw26 t26 vss cparasitic c=0.5f
Xlw27 t27 vss cparasitic c=0.5f
Xlw28 t28 vss cparasitic c=0.5f
Xlw29 t29 vss cparasitic c=0.5f
Xlw30 t30 vss cparasitic c=0.5f
Xlw31 t31 vss cparasitic c=0.5f
Xlw32 t32 vss cparasitic c=0.5f
Xlw33 t33 vss cparasitic c=0.5f
Xlw34 t34 vss cparasitic c=0.5f
Xlw35 t35 vss cparasitic c=0.5f
Xlw36 t36 vss cparasitic c=0.5f
Xlw37 t37 vss cparasitic c=0.5f
Xlw38 t38 vss cparasitic c=0.5f
Xlw39 t39 vss cparasitic c=0.5f
Xlw40 t40 vss cparasitic c=0.5f
Xlw41 t41 vss cparasitic c=0.5f
Xlw42 t42 vss cparasitic c=0.5f
Xlw43 t43 vss cparasitic c=0.5f
Xlw44 t44 vss cparasitic c=0.5f
Xlw45 t45 vss cparasitic c=0.5f
Xlw46 t46 vss cparasitic c=0.5f
Xlw47 t47 vss cparasitic c=0.5f
Xlw48 t48 vss cparasitic c=0.5f
Xlw49 t49 vss cparasitic c=0.5f
Xlw50 t50 vss cparasitic c=0.5f
Xlw51 t51 vss cparasitic c=0.5f
Xlw52 t52 vss cparasitic c=0.5f
Xlw53 t53 vss cparasitic c=0.5f
Xlw54 t54 vss cparasitic c=0.5f
Xlw55 t55 vss cparasitic c=0.5f
Xlw56 t56 vss cparasitic c=0.5f
Xlw57 t57 vss cparasitic c=0.5f
Xlw58 t58 vss cparasitic c=0.5f
Xlw59 t59 vss cparasitic c=0.5f
Xlw60 t60 vss cparasitic c=0.5f
Xlw61 t61 vss cparasitic c=0.5f
Xlw62 t62 vss cparasitic c=0.5f
Xlw63 t63 vss cparasitic c=0.5f
Xlw64 t64 vss cparasitic c=0.5f

.tran 10p {t_rst + nconv*62.5n} 0 2n uic
.save v(ref) v(t64) v(xdl.t0) v(vctrl) v(vrst) i(vddl) i(vddp)
.control
run
let vh = vdd/2
let lsb = ta/64
let k = 0
let e0 = 0
let lock = 999
let inrow = 0
let emax = 0
let over = 0
let crossed = 0
let nfail = 0
while k < nconv
  let tl = t_rst + k*62.5n
  let tend = tl + 45n
  meas tran tfb when v(t64)=vh rise=1 td=tl
  meas tran tref when v(ref)=vh rise=1 td=tl
  meas tran tt0 when v(xdl.t0)=vh rise=1 td=tl
  meas tran vck find v(vctrl) at=tl
* a missing edge keeps the last measure's value, so an edge outside this period is a failed conversion
  if tfb gt tend
    let nfail = nfail + 1
  end
  if tfb lt tl
    let nfail = nfail + 1
  end
  if tref gt tend
    let nfail = nfail + 1
  end
  if tref lt tl
    let nfail = nfail + 1
  end
  let e = (tfb - tref)/lsb
  let g = (tfb - tt0)/ta
  let kk = k + 1
  echo "conversion $&kk phase_lsb $&e line_over_window $&g vctrl $&vck"
  if k eq 0
    let e0 = e
  end
  if abs(e) lt 0.5
    let inrow = inrow + 1
  else
    let inrow = 0
  end
  if inrow eq 4
    if lock eq 999
      let lock = kk - 3
    end
  end
  if e*e0 lt 0
    let crossed = 1
  end
  if crossed gt 0
    if abs(e) gt over
      let over = abs(e)
    end
  end
  if k ge nconv - 4
    if abs(e) gt emax
      let emax = abs(e)
    end
  end
  let k = k + 1
end
let gain_end = g
if nfail gt 0
  let lock = 999
  let emax = 99
  let over = 99
end
if lock eq 999
  let emax = 99
  let over = 99
end
let tend = t_rst + nconv*62.5n
meas tran idl avg i(vddl) from=t_rst to=tend
meas tran ipc avg i(vddp) from=t_rst to=tend
meas tran vrst_v find v(vrst) at=t_rst
let dline_ua = -idl*1e6
let pfdcp_ua = -ipc*1e6
echo "lock_conversions = $&lock"
echo "residual_lsb = $&emax"
echo "overshoot_lsb = $&over"
echo "line_over_window = $&gain_end"
echo "vrst_v = $&vrst_v"
echo "dline_ua = $&dline_ua"
echo "pfdcp_ua = $&pfdcp_ua"
.endc
.end

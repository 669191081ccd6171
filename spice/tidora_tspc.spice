* tidora_tspc: positive-edge true single-phase-clock flip-flop with a static output.
* q = d at the rising edge of clk; held while clk is high (y is dynamic then, for a tap's high time) and,
* through the keeper, while clk is low (the line's idle state).
* Stages: x = not d (clk low), y = not x (clk high, precharged while low), q_b = not y (clk high), q = not q_b.
* clk drives four gates: 1.6 um of gate width, 2.8-3.0 fF with its wire (bank_hold, tt and ss_hot).
.subckt tidora_tspc vdd vss d clk q

* first stage: x follows not d while clk is low
XMd_p d_p d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; pull-up of x: two in series, sized up
XMclk_p1 x clk d_p vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; clock gate of x: kept small, clock load
XMd_n x d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; pull-down of x: d load small

* second stage: y precharged while clk is low, pulled down at the rising edge if x is high
XMclk_p2 y clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; precharge of y: 60 ns to do it, smallest
XMx_n y x y_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; evaluate: sets the aperture with clk_n2
XMclk_n2 y_n clk vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; evaluate foot: kept small, clock load

* third stage: q_b = not y while clk is high, held by the keeper while clk is low
XMy_p q_b y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; pull-up of q_b: overcomes the keeper
XMclk_n3 q_b clk qb_n vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; pull-down foot: clock load
XMy_n qb_n y vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; pull-down of q_b: overcomes the keeper

* output and keeper
XMq_n q q_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; output: one back-end input, 5 fF
XMq_p q q_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; output: one back-end input, 5 fF
* The keeper is weak on purpose: the third stage must overwrite it within the clock's high time.
XMkeep_n q_b q vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; keeper: outruns 125 C leakage, yields to the stage
XMkeep_p q_b q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; keeper: outruns 125 C leakage, yields to the stage

* wire loads
Xw_clk clk vss cparasitic c=0.5f
Xw_q_b q_b vss cparasitic c=0.3f
.ends tidora_tspc

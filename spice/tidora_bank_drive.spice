* tidora_bank_drive: the input pulse's drive into the sampling bank, the first part of the samplers' d path
* (tidora_bank's inverter tree is the rest). The d path copies the kind of delay in the launch path
* (plo to t0: the sequencer's inverter and din gate, then the line's starved launch stage), so the two
* keep step over the corners (F4):
*   pin falls -> a rises through a kit inverter
*   -> ab rises through a kit buf_1, the cell that clocks each sampler from its tap
*   -> pind falls through an NMOS-starved inverter whose current follows the line's I_q = istarve (1 + 8 s)
*   -> the bank's two kit inverter levels.
* Three kit gate stages and one starved transition against the launch path's three gate stages and one
* starved stage, and the buf_1 against the tap's buf_1 (tidora_tspc_tap). At tt (d_path bench) pin to the d
* inputs takes 366 ps against 362 ps from plo to the clock of t0's sampler.
* The starver's gate reference is an eighth-scale copy of the line's starving bias (tidora_dline_bias): a
* fixed share and a tail from istarve, a pair on vctrl against vrst into a PMOS diode at the line's vq
* density, mirrored at four times that into an NMOS diode of the least width. That diode carries I_q/2, the
* line's vn diode 0.3 I_q through a source resistor, so the two gate levels differ; what is copied is I_q.
.subckt tidora_bank_drive vdd vss istarve vctrl vrst pin pind

* STARVING REFERENCE, an eighth of the line's
XMbf vq istarve vss vss sg13_lv_nmos w=0.25u l=2u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u  ; fixed share about istarve/8 (the least width, twice the length)
XMbt cs istarve vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; tail istarve, an eighth of the line's 8u/1u
XMba vq vctrl cs vss sg13_lv_nmos w=0.625u l=0.25u ng=1 ad=0.2125p as=0.2125p pd=1.93u ps=1.93u  ; pair: an eighth of the line's 5u, the same share s at the same vctrl
XMbx vdd vrst cs vss sg13_lv_nmos w=0.625u l=0.25u ng=1 ad=0.2125p as=0.2125p pd=1.93u ps=1.93u  ; pair, dump side
XMbq vq vq vdd vdd sg13_lv_pmos w=2u l=0.19u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; vq diode: an eighth of the line's 16u, so the pair's drain sits where the line's does
XMbm vn vq vdd vdd sg13_lv_pmos w=8u l=0.19u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; four times the vq diode: I_q/2 into the vn diode
XMbn vn vn vss vss sg13_lv_nmos w=0.15u l=0.19u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  ; vn diode, the least width
XCn vn vss cap_cmim w=16u l=16u  ; 384 fF: the starver's gate stays within a few mV when its drain jumps
Xwvn vn vss cparasitic c=2f
Xwvq vq vss cparasitic c=2f

* INPUT INVERTER
Xa a pin vdd vss sg13g2_inv_1  ; as the sequencer's plo inverter: pin's load about plo's
* TAP BUFFER COPY
Xb ab a vdd vss sg13g2_buf_1  ; the samplers clock through a buf_1 on their taps, so the d path holds one too, rising on the timed edge as theirs does

* STARVED INVERTER
XMns sn vn vss vss sg13_lv_nmos w=8u l=0.19u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; starver: the line's length; its width sets the starved share of the path, which also stands for the slope part of the tap buffer's delay (d_path bench, four corners: -0.07 to +0.13 LSB)
XMnw pind ab sn vss sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u  ; switch: a third of the starver
XMpw pind ab vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; unstarved pull-up (the pulse's rise, not timed); small, since its gate is part of ab's load, which sets the kit-gate share of the path
Xwa a vss cparasitic c=1f
Xwab ab vss cparasitic c=1f
.ends tidora_bank_drive

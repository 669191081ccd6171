* tidora_tspc_tap: a sampler as it sits on a line tap. The tap drives one kit buf_1 and the buffer clocks
* the flip-flop, so the tap sees the buffer's input gate whatever the flip-flop reads: on its clock's rising
* edge a TSPC stage evaluates (y falls when d is low, q_b moves when q changes) and the clock load moves
* with it, about 3 % of a stage's delay a sampler (line_data). The sampling instant is the tap's rise plus
* the buffer's delay, the same on every tap; tidora_bank_drive carries the same cell in the d path (F4).
.subckt tidora_tspc_tap vdd vss d tap q
Xbuf ck tap vdd vss sg13g2_buf_1  ; kit buf_1: 1.39 um of input gate against the flip-flop clock's 1.6 um, so the line's tap load stays near what its trim was set with
Xff vdd vss d ck q tidora_tspc
.ends tidora_tspc_tap

# Review table

Findings of the design review of the architecture plan, each with the test or run that shows it handled.
Status as of the last CI run recorded in the README.

| id | failing case | severity | fix | test or run |
|---|---|---|---|---|
| R1 | Top-plate parasitic Cp makes each coarse shift smaller than 100 mV on C + Cp, so pw_inl fails with every k | high | The two switched quarter units are sized C_u + Cp/2 against the schematic's Cp estimate (spice/tidora_vpc.spice) | pw_inl at every corner with every k; a Cp sweep is still owed |
| R2 | The 65-state fine count wraps to 0 in a 6-bit encoder | high | Fine count 0..64 with virtual ends th0 = 1 and th65 = 0 (measure/codes.py); code = min(127, fine + 32 k) | tests/test_codes.py; the back-end logic and logic_tb are still owed |
| R3 | A plain CMOS gate barely tracks 0.6 V at ss_cold and its tau moves several-fold over the span | high | The sampling gate's NMOS is bootstrapped | benches/vpc_track.sp prints R and tau over 0.6-1.0 V; the model's tau(v) is owed |
| R4 | A conversion without done hangs the loop | high | A clk edge without done aborts the conversion; the missing t64 pumps the line faster; the line's slow end is bounded by its bias-set current | adc with vctrl preset at the slow end: owed |
| R5 | T_A follows C/I while the line follows the transistors | high | Bias resistor mixes rsil with rppd; the line's starving current is mirrored from the same bias and trimmed by vctrl | adc prints done_ns and trim at each corner; bias_start prints the current's spread over temperature |
| R6 | Reference loading: ladder, sinks and a sink left on past its trip | medium | Ladder >= 100 kOhm, 4.1 pF cap_cmim on each reference, each sink stopped by its own ZCD | adc prints ref_droop_mv |
| R7 | The adc bench as first planned could not hold lock, residual and levels, and CI was too long | medium | 24-conversion lock run, levels run preset from its final vctrl | adc; CI time in the README |
| R8 | TSPC outputs leak during a clock stop; kreg changes near the capturing edge; valid during lock | medium | Samplers carry keepers; kreg is latched while tracking and held through the conversion | benches/bank_hold.sp (10 us clock stop at ss_hot); valid is owed with the back-end |
| R9 | SNDR budget left out sink noise over the ramp | medium | Sink gm/I about 6 /V; noise terms enter the model from .noise | owed with the model |

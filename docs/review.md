# Review table

Findings of the design review of the architecture plan, each with the test or run that shows it handled,
or what is still owed. Figures name their bench and corner; all are from the schematic.

| id | failing case | severity | fix | test or run |
|---|---|---|---|---|
| R1 | Top-plate parasitic Cp makes each coarse shift smaller than 100 mV on C + Cp, so pw_inl fails with every k | high | The two switched quarter units are C_u + 5.9 fF against the schematic's Cp/2 of 5.2 fF (spice/tidora_vpc.spice) | pw_inl, every k that 50 mV of flash offset allows, at every corner (row pw_inl); the Cp sweep of the trio is owed with the layout |
| R2 | The 65-state fine count wraps to 0 in a 6-bit encoder | high | Fine count 0..64 with virtual ends th0 = 1 and th65 = 0; code = min(127, fine + 32 k) | tests/test_codes.py on measure/codes.py; logic_tb is owed with the back-end |
| R3 | A plain CMOS gate barely tracks 0.6 V at ss_cold and its tau moves several-fold over the span | high | The sampling gate's NMOS is bootstrapped; the PMOS half is 0.3 um | vpc_track: R at most 808 Ohm and tau spread at most 0.044 ns over 0.6-1.0 V at the four corners (README); tau(v) in the model is owed |
| R4 | A conversion without done hangs the loop | high | A clk edge that finds a conversion running ends it (the sequencer's flip-flop toggles); the missing t64 leaves the detector pumping the line faster until the clear; the line's slow end is its bias-set current | adc_recovery (loop filter preset at the slow end) is written but not run |
| R5 | T_A follows C/I while the line follows the transistors | high | Bias resistor mixes rsil with rppd (sink current within +-13.4 % over temperature at every process corner, bias_start); the line's starving current is mirrored from the same bias and trimmed by vctrl | adc prints done_ns and trim at each corner |
| R6 | Reference loading: ladder, sinks and a sink left on past its trip | medium | Ladder about 123 kOhm, 4.1 pF cap_cmim on each reference inside the core, each sink steered off the top plate by its own ZCD | adc prints ref_droop_mv, the largest excursion of vrefp - vrefn at the pins during the levels |
| R7 | The adc bench as first planned could not hold lock, residual and levels, and CI was too long | medium | Lock run from reset, then levels preset from its final vctrl in four groups side by side | adc; the lock run is 8 conversions rather than 24 (signoff/pending, lock_run_length) |
| R8 | TSPC outputs leak during a clock stop; kreg changes near the capturing edge; valid during lock | medium | Samplers carry keepers; kreg is latched while tracking and held through the conversion | bank_hold at ss_hot: no output changed over a 10 us clock stop; valid is owed with the back-end |
| R9 | SNDR budget left out sink noise over the ramp | medium | Sink gm/I 3.4 (ss_hot) to 7.5 (ss_cold) /V, above 6 at the cold corners for headroom (signoff/pending, sink_gm_over_i) | the noise terms from .noise are owed with the model |

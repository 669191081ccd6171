# Review table

Findings of the design reviews, each with the test or run that shows it handled, or what is still owed.
R1-R9 come from the review of the architecture plan, F1-F9 from the review of the first whole circuit, and
S1-S5 from a second reading of the plan, N1 from the whole-circuit runs since, and G4-G7 from the review of the
drawn trio's landing (G4 measured, not yet fixed; its G1-G3 and H1-H5 belong to the trio's next revision and are not yet handled here),
C1 from a run at a crossed corner, and C2 from the whole CI run of 8261525. Figures name their bench and corner; all are from the schematic,
and runs named "pre-CI" are `signoff sim` runs named with their commit in each row.

| id | failing case | severity | fix | test or run |
|---|---|---|---|---|
| R1 | Top-plate parasitic Cp makes each coarse shift smaller than 100 mV on C + Cp, so pw_inl fails with every k | high | The two switched quarter units are C_u + 125 fF against Cp/2 of about 110 fF (spice/tidora_vpc.spice) | pw_inl, every k that 50 mV of flash offset allows, at every corner (row pw_inl); at ss_cold Cp is smaller than at tt and the k step reads -0.8 LSB (signoff/pending); the Cp sweep of the trio is owed with the layout |
| R2 | The 65-state fine count wraps to 0 in a 6-bit encoder | high | Fine count 0..64 with virtual ends th0 = 1 and th65 = 0; code = min(127, fine + 32 k) | tests/test_codes.py on measure/codes.py; logic_tb on rtl/tidora_backend.sv (fine = 64 at each k, both sides of each coarse boundary, bubbles; 0 failures), with its planted fault (coarse weight 31) |
| R3 | A plain CMOS gate barely tracks 0.6 V at ss_cold and its tau moves several-fold over the span | high | The sampling gate's NMOS is bootstrapped; 8 um wide for the 2.2 pF trio | vpc_track: R 124-145 Ohm and tau spread 0.062 ns over 0.6-1.0 V at ss_cold; tau(v) in the model is owed |
| R4 | A conversion without done hangs the loop | high | A clk edge that finds a conversion running ends it; the missing t64 leaves the detector pumping the line faster until the clear; the line's slow end is its bias-set current | adc_recovery (loop filter preset at the slow end) is written, not run on this circuit (signoff/pending) |
| R5 | T_A follows C/I while the line follows the transistors | high | Bias resistor mixes rsil with rppd (sink reference within +-13.4 % over temperature at every process corner, bias_start); the line's starving current is a ratio of the same bias current | adc prints done_ns and trim at each corner; dll_trim prints the trim's ends over T_A |
| R6 | Reference loading: ladder, sinks and a sink left on past its trip | medium | Ladder about 123 kOhm, 20 pF cap_cmim on each reference, the fixed units' bottom plates on vss, each sink steered off its top plate by its own ZCD | adc prints ref_droop_mv |
| R7 | The adc bench as first planned could not hold lock, residual and levels, and CI was too long | medium | Lock run from reset, then levels preset from its final vctrl in four groups side by side; the lock run is 6 conversions for CI time (signoff/pending) | adc; CI time in the README |
| R8 | TSPC outputs leak during a clock stop; kreg changes near the capturing edge; valid during lock | medium | Samplers carry keepers; kreg is latched while tracking and held through the conversion | bank_hold at ss_hot (first circuit's bank, unchanged): no output changed over a 10 us clock stop; valid is owed with the back-end |
| R9 | SNDR budget left out sink noise over the ramp | medium | Sink halves of 11/9.6 um; the bias's own sink unit reads gm/I 3.4 (ss_hot) to 7.4 (ss_cold) /V (bias_start) | adc_model prints each noise term from its own .noise runs at each corner (sink, ZCD, a line stage; kT/C a formula), with the budget beside: 0.048, 0.043 and 0.017 LSB rms at tt against the budget's 0.15, 0.08 and 0.08 (pre-CI adc_model runs of this session); most of the sink's noise comes through pbias, common to the three converters |
| F1 | The trio is not matched: 3.5-9.1 LSB of error under 8 mismatch samples at tt | high | Area: ZCD input 16 um2, ZCD load 23.5 um2, sink 211 um2, C about 2.2 pF and I about 45 uA, T_A about 11.6 ns at tt | trio_match, 16 fixed-seed samples at tt (row trio_mismatch): 15 samples within 1.60 LSB, sample 5 at 3.52 LSB (signoff/pending) |
| F2 | The line cannot reach T_A at every corner, and reset sits where the trim is flat | high | Trim is a source-coupled pair steering 8 x istarve on top of a fixed 1 x istarve; reset ties vctrl to a replica level vrst inside the pair's range | dll_trim at tt: fast end 0.795 and slow end 1.68 of T_A; the fast end misses 0.85 at ss_hot and ss_cold with -10 % MIM and at ff, 125 C, 1.08 V (signoff/pending); dll_lock and dll_residual at every corner |
| F3 | Loop dynamics: G from 0.2 at reset to above 1 near lock cold, a slow vp pole, pump sources out of saturation, a follower that needs vctrl >= 0.70 V, floating pump tails | high | C_lf 333 fF of MIM (with the present line 133 fF let G reach 1.7-2.2 near lock at tt, ss_cold and ff_cold; with the first line 96 fF gave G up to 1.48), Icp 2 uA, make-before-break steering with up's and down's drives mirror images, wide pump sources, a dump follower that copies the trim pair; vp settles to 1 % in 42 ns (dll_trim, tt) | the adc lock runs at every corner: loop gain a conversion (loop_gain_min, loop_gain_max), dll_stability and dll_lock; pre-CI runs of the present circuit: loop gain 0.18-0.49 tt, 0.14-0.37 ss_hot, 0.29-0.77 ss_cold, 0.19-0.55 ff_cold, overshoot 0.17 LSB at ss_cold and none elsewhere, lock in 6-12 conversions |
| F4 | The loop and the sampling path measure different intervals | high | The detector's reference path is pmid, inv_1, and2_1 and a starved copy of the launch stage, as plo reaches t0; the samplers' d path is pin through a kit inverter, an NMOS-starved inverter whose current follows the line's (tidora_bank_drive) and two kit inverter levels, the same kinds of delay as the launch path | d_path bench (pin to a sampler's d against plo to t0): -0.19 tt, -0.07 ss_hot, -0.11 ss_cold, -0.26 ff_cold LSB before, +0.07, +0.05, +0.03, +0.13 after (4a47669); adc's d_path_lsb in the pre-CI runs of 84eaf92: +0.03 ss_hot, +0.01 ss_cold, +0.09 ff_cold, and +0.02 tt on f81ed5e (-0.10 to -0.31 in the CI run of de56066). With it matched, the transistor codes sat about one code above the model at ss_hot. Since the tap buffers (C2) the d path holds a buf_1 too: d_path bench +0.02 tt, +0.01 ss_hot, -0.07 ss_cold, +0.13 ff_cold, but adc's d_path_lsb reads 0.175, 0.149, 0.27 and 0.088 in the CI run of 9a49564 (signoff/pending d_path_in_circuit, open) |
| F5 | bias_start reads 0 ns by construction and would pass with the start-up removed | high | Also starts from the forced zero-current state at full supply; start_ns is the worst of three starts | bias_startup at every corner; tests/faults/bias_kick_missing.patch fails it at every corner |
| F6 | Lock figures that read well for a loop that doesn't lock | medium | Lock needs four conversions in a row under 0.5 LSB to the end of the run; residual and overshoot print the failure value unless locked; a missing or out-of-order edge fails its conversion; the phase error is taken at the detector's inputs | tests/test_timing.py (a diverging sequence, a single dip, a missing edge) and tests/test_adc.py |
| F7 | A whole-circuit conversion costs about 4.1 CPU-minutes | medium | KLU and the trapezoidal method in the whole-circuit decks | adc prints cpu_min_per_conversion (about 5 CPU-minutes in the pre-CI runs); adc_convergence compares the phase errors with reltol 1e-5, not finished on this circuit; the device count is still 2,127 (signoff/pending) |
| F8 | No bench bounds the flash's total threshold error | high | flash_offset: 16 fixed-seed samples at tt, the input slewing at 9.5 mV/ns through the strobe | row flash_threshold of the project's own configuration |
| F9 | The bias is still settling when the runs convert | medium | The first edge comes at 1150 ns; the trio's sink current (from pbias) and istarve settle to 0.1 % by 590 ns at every corner, ncas later (1344 ns at ss_hot, bias_start) | adc prints lock_drift_pct and preset_drift_pct; the first conversion after power-up still has a longer window (20.35 against 16.81 ns at ss_cold) and a faster ncas stays open (signoff/pending) |
| S1 | The switches that put the shifted units on vrefn are nearly off at ss_cold | high | Already handled: the vrefn NMOS of each shifted unit is bootstrapped (gate near vrefn + vdd) | vpc_track at ss_cold: shift_r_ohm 100 Ohm; pw_inl prints shift_sag_mv |
| S2 | Trio mismatch breaks the code at coarse boundaries, and no row limits it | high | As F1 | trio_match (row trio_mismatch), with levels on both sides of each coarse boundary |
| S3 | No bench covers flash offset and strobe skew | high | As F8; the model's flash thresholds carry the worst offset the row allows with the input's slope through a 1 ns strobe delay (40.6 mV, an estimate) | flash_threshold; adc_model |
| S4 | The phase error includes the dummy stage, so the line locks 65 stages to T_A | high | The reference path carries a copy of the dummy launch stage, and the phase error is taken at the detector's inputs (t64 against ref); the pin path is matched through tidora_bank_drive (F4) | adc prints line_gain_lsb ((t64 - t0) against T_A) and d_path_lsb (F4) |
| S5 | The bias start-up bench can pass with a start-up circuit that does not work | high | As F5 | bias_startup and its fault |
| N1 | The first conversion after power-up has a long window (20.35 against 16.81 ns at ss_cold), and the loop overshoots acting on it | high | The sequencer tracked while rst_n was low, so the sampling gates' bootstrap capacitors, which charge only in hold, never charged before the first sample; rst_n now holds the gates (trk low) and tracking starts at its release, 30 ns before the first edge. This departs from the plan, where rst_n forced tracking | adc lock runs: first window 16.84 ns at ss_cold against 16.81 settled (docs/design-notes.md) |
| G4 | The sink reference shares pbias with the three ZCD loads: T_A moves by up to 0.6 % with the input's k (14.52-14.65 ns at ss_hot in pw_inl) | high | Measured, not yet fixed: a trial with the sinks' local reference on a diode of its own, filtered, left T_A per level unchanged to 0.002 ns; the cause is the tops' overrun past the ZCD's trip, which moves the sinks' sx into nsink and ncas (docs/design-notes.md); the fix belongs to the auto-zeroed ZCD (G2) | pw_inl prints ta_spread_pct: 0.86 tt, 1.02 ss_hot, 0.45 ss_cold, 0.83 ff_cold % (from the fifth conversion, schematic, commit 1e53e72 with the figure), against 0.05 %; the trials' figures in docs/design-notes.md |
| G5 | The pump's copies work at Vds unlike their diodes', and the one-stage dump follower sits 15-36 mV off vctrl: the pump alone balances up to 196 ps off (ss_hot, vrst + 0.1 V), and the lock sat -0.40 LSB off at ff_cold; the follower's stability was not shown | high | Self-biased wide-swing cascode mirrors; a two-stage, Miller-compensated follower whose first stage sits balanced; then down's steering drive made the mirror image of up's (the cause of most of the remaining balance), and the follower resized to the block's 20 uA | pump_match (own row, at most 2 %) at the four corners on b2b6aca: mismatch 0.71-1.63 %, balance_ps 3.2 tt, 16.1 ff_cold, -5.6 ss_hot, -16.0 ss_cold (30.3 ps at ff_cold before the drives were mirrored), the block at most 17.9 uA; amp_stability: 52.5-71.6 degrees; adc lock runs (pre-CI runs of 84eaf92): static error 0.063 tt, 0.116 ss_hot, 0.027 ss_cold, 0.093 ff_cold LSB (0.19-0.27 before); dll_residual 0.30-0.39 at tt, ss_hot and ss_cold and 0.553 at ff_cold, where the window's move with the input's trip stays (signoff/pending dll_residual, G4) |
| G6 | ncas settles to 0.1 % only after 1,344 ns at ss_hot, so every adc run waits 1.15 us | medium | The ncas replica at three times the current; a stronger start-up pull-up; pbias from four load units and the trio's sink reference at twice the current | bias_start settle_ns 322-433 ns at the four corners (every output printed); the adc runs' first edge at 600 ns; lock_drift_pct 0.08-0.95 % against 0.1 % (signoff/pending bias_drift: the trio's switching moves ncas and nsink after reset's release) |
| G7 | A conversion costs 3.45 CPU-minutes, the line's reset wave about 920 of its 2,600 timepoints, and CI about an hour | medium | Every line stage cleared at once by clr (a series switch and a pull-up a stage), the first edge at 600 ns, the levels in three groups side by side, the drawn trio's sign-off beside the converter's | scratch 3-conversion runs at tt: 1,830 timepoints a conversion against 2,650, 150 of them while the line clears; adc_convergence 0.040 LSB against gear at reltol 1e-5; a 4-conversion scratch run at tt with trtol 7 halved the CPU but moved the windows by 0.06-0.1 % and the first phase error by 0.2 LSB, so trtol stays 1; itl4 40 changed nothing (the rejected timepoints are the truncation error's); CI run of 64f39f6: cpu_min_per_conversion 2.35 at tt (1.91 for de56066, same timepoints), and the three levels groups doubled the levels' CPU time, CI 59 min 48 s against 50 min 47 s: the CI run of 71b981e failed after 5,453 s, the adc bench past its 90-minute limit; then the levels beside the lock run, preset from a lock-point table, and trtol 3 (convergence decks 0.042 LSB): session run at ss_hot, lock run 52 and one-group levels run 74 minutes; the CI run of 86b38ba failed after 5,937 s, the adc bench again unfinished at 90 minutes; then the back-end replayed on each levels run's record instead of bridged into it (scratch decks at tt: 29,471 iterations against 40,787; the replay of the ss_hot levels record gave the in-run back-end's 17 codes), lock runs of 14 and 12 conversions where the loop locks sooner, the levels runs at a lower priority, the drawn trio's sign-off after the converter's: session adc run at tt 48 min 54 s alone, cosim_mismatches 0; the whole .ci/run of 4051141 on a clean clone still stopped the adc bench at 90 minutes at ss_cold and ff_cold (tt and ss_hot finished: residual 0.769 and 0.381 LSB), so the levels runs got the bench's priority back when the lock run ended; the CI run of 991acc7 failed after 6,133 s; then KLU in every deck but the .noise decks (dll_dnl: the same DNL in 13 % less time), the trapezoidal method in trio_match and pw_inl, ff_cold's levels in three groups and no priority restore: session adc run at ff_cold 34 minutes alone; with amp_stability back on Sparse 1.3 the whole .ci/run of 8261525 passed in 3,673 s, the adc bench ending about 57 minutes in; open against the plan's 45 minutes (signoff/pending ci_time, conversion_cost, backend_in_run); with the tap buffers and a 0.2 ns step limit at every corner the CI run of 9a49564 took about 94 minutes, the adc bench's levels ending about 85 minutes into its 90 (cpu_min_per_conversion 3.01-3.62): worse, open |
| C1 | ss, 125 C, 1.08 V, bcs: no lock, codes 8 LSB low | high | Eighth-size clearing side, degenerated starver diodes, C_lf 333 fF; shifts before ramp, ZCD held | adc there: locks, residual 0.39 LSB, code error 1; residual missed at four corners |
| C2 | Line delay follows sampler data: +2.47 LSB at ff_cold | high | Samplers clocked through kit buffers on the taps; same buffer in the d path | line_data 0.007-0.092 LSB; dll_residual met at tt, ss_cold, ff_cold, 0.576 at ss_hot |

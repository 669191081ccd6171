# tidora

tidora is a 7-bit, 16 MS/s zero-crossing time-domain ADC for the telemetry path of a power-management
chip on IHP SG13G2. It converts rail, current-sense and die-temperature voltages between 0.6 V and 1.0 V
(vrefn to vrefp) from a 1.08-1.32 V supply over -40 to 125 C, without trim.

Three matched voltage-to-pulse-width converters sample the input, vrefn and vrefp on capacitors and ramp
them down with equal current sinks to a zero-crossing detector. The converters are matched by area (no trim):
each has about 2.2 pF, a 45 uA sink of 211 um2 and a 16 um2 ZCD input. The lo and mid pulses bound a
reference window T_A = (C + Cp) 0.2 V / I of about 11.7 ns at typical, which a delay-locked line of 64
starved stages divides into LSB steps. The line's starving current is a ratio of the bias current, trimmed
by a source-coupled pair, and the detector's reference edge passes through copies of the line's launch path,
so that lock sets 64 stage delays equal to T_A. A bank of 64 TSPC samplers, clocked by the taps, samples the input pulse and gives a
thermometer word. A 1.5-bit flash shifts the input down by 0, 100 or 200 mV before the ramp, so the 200 mV
fine window absorbs up to 50 mV of comparator offset. The code is min(127, fine + 32 k).

```
 vin ──┬──────────────────────────► vpc in ──pin──► buffer tree ──► 64 TSPC samplers ──► th1..th64
       │                              ▲ shift k (sh1, sh2)                ▲ taps t1..t64
       └─► flash (3/8, 5/8) ──────────┘ klo, khi ──► kreg (latched while tracking) ──► kreg0, kreg1
 vrefn ──────────────────────────► vpc lo ──plo fall──► din ──► 64-stage starved line ──► t1..t64
 vrefp ──────────────────────────► vpc mid ──pmid fall──► launch copy ──► PFD ◄── t64   ▲ vctrl  ▲ istarve
                                     (k = 2)                     └─► charge pump ────┘        │
 clk ──► sequencer (kit gates): trk, strobe, ramp, shift, done, abort, din, clear       beta-multiplier bias
```

The circuit is hand-written SPICE on the kit's devices and standard cells, one block a file in spice/.
The back-end (rtl/tidora_backend.sv, synthesisable SystemVerilog) turns th and kreg into the code: 3-input
majority bubble correction with virtual ends th0 = 1 and th65 = 0, fine 0..64, code = min(127, fine + 32 k),
registered on clk, with valid low for 128 conversions after reset (longer than the lock row's 120). Its
self-checking bench and reset test run in Icarus (logic_tb), and the kit's stock OpenROAD flow routes it
and times it at the slow and fast corners with a 5 % derate (flow/, logic_flow). The whole-circuit
run's levels convert through it as well, joined to ngspice by d_cosim (Icarus), and the adc bench fails
where its code differs from the project's own decode of th and kreg (measure/codes.py). A real-number
model (model/tidora_model.sv, parameters from the trio's transistor run at each corner, the rest labelled
estimates) gives the SNDR near Nyquist and the DNL of a slow ramp through the same back-end (adc_model),
and the adc bench compares it with the transistors' codes on the 16 levels (model_err_lsb).

Reset: rst_n low holds the sampling gates, so that their bootstrap capacitors charge, and ties the loop
filter to the trim's centre; tracking starts when rst_n is released, which the adc bench does 30 ns before
the first clock edge.

The adc bench runs a lock run from reset (10 conversions, input mid-span), then the 16 DC levels in four
runs of four conversions side by side. Each levels run holds the loop filter at the lock run's final
control voltage through a bench switch on the vctrl test pin; its supplies step up at once and reset is
released 30 ns before the first edge. Its first conversion, at the lock run's input, is not counted and
the switch still holds the loop filter through it: the trio's first conversion after reset reads its
window about 0.6 % long, and the loop would answer that error (docs/design-notes.md). The switch lets go
20 ns before the edge of the first counted level, and the loop runs from there.

## Results

The table comes from the session runs of this tree (`signoff sim` at the four corners): build/pre_adc for the
adc bench and build/pre_model for adc_model; the other rows come from the whole CI run of commit 55900f1
(`.ci/run` on a clean clone with an empty HOME, 3647 s on 8 cores, `SIGNOFF OPEN`), whose benches simulate
blocks that are unchanged since. Every figure is from the schematic with estimated wire loads (the trio is
drawn, but the whole-circuit benches do not use it yet), the SNDR and DNL rows from the model with the
trio's parameters from its schematic run at each corner. Rows that are missed stand in signoff/pending with
their cause; docs/datasheet.md has the same rows, made from those records, with their plots.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Converts 16 DC levels within +-2 LSB at typical | at most 2 | 1 | LSB | tt | 1 | 1 | met |
| Code error on 16 DC levels, loop filter preset near lock | at most 2 | 1 | LSB | every corner | 1 | 1 | met |
| Supply and reference power while converting (at typical) | at most 0.5 | 0.428 | mW | tt | 0.428 | 0.428 | met |
| DLL lock from reset: conversions until the phase error stays under 0.5 LSB | at most 120 | 7 | cycles | ss_hot, ff_cold | 4 | 7 | met |
| DLL residual phase error once locked | at most 0.5 | 0.767 | LSB | ff_cold | 0.326 | 0.767 | missed |
| DLL loop stability: phase-error overshoot past zero during lock | at most 0.5 | 0.174 | LSB | ss_cold | 0 | 0.174 | met |
| Model against transistors on the same 16 DC levels | at most 1 | 1 | LSB | every corner | 1 | 1 | met |
| Phase-spacing DNL of the 64 DLL phases under mismatch, every sample | at most 0.4 | 0.0516 | LSB | tt sample 6 | 0.0363 | 0.0516 | met |
| Pulse-width INL of the converter trio over the span | at most 0.5 | 1.160 | LSB | ss_hot | 0.330 | 1.160 | missed |
| Code-time error of the converter trio under mismatch, every sample | at most 2 | 3.521 | LSB | tt sample 5 | 0.369 | 3.521 | missed |
| Zero-crossing detector trip point, highest of the three converters | at most 0.6 | 0.490 | V | ss_cold | 0.451 | 0.490 | met |
| Beta-multiplier start-up: worst of a 10 us ramp, a 10 ns power-up and the forced dead state | at most 1000 | 944 | ns | ss_hot | 528 | 944 | met |
| Coarse flash threshold error against the sampled input under mismatch (own row) | at most 50 | 24.5 | mV | tt sample 16 | 6.5 | 24.5 | met |
| SNDR near Nyquist at the worst corner (model) | at least 40 | 39.21 | dB | ff_cold | 39.21 | 41.27 | missed |
| SNDR near Nyquist at typical, stretch (model) | at least 42 | 41.27 | dB | tt | 41.27 | 41.27 | missed (stretch) |
| Code DNL from a long ramp, stretch (model) | at most 0.5 | 0.837 | LSB | ss_cold | 0.244 | 0.837 | missed (stretch) |
| Back-end self-checking bench (RTL) | at most 0 | 0 | failures | | 0 | 0 | met |
| Back-end outputs unknown after reset (RTL, Icarus) | at most 0 | 0 | outputs | | | | met |
| Back-end router violations, stock flow | at most 0 | 0 | violations | | | | met |
| Back-end worst setup slack, slow and fast corners, 5 % derate | at least 0 | 9.57 | ns | | | | met |
| Back-end worst hold slack, slow and fast corners, 5 % derate | at least 0 | 0.128 | ns | | | | met |

The drawn trio (signoff/tidora_vpc3.toml, the session's `signoff run`): DRC passed; LVS fails on the
schematic's wire-load instances, and matched (231 devices, 16 ports) in a working configuration without
them; pw_inl on its extracted netlist (row pw_inl_drawn, at most 0.5 LSB) read 1.14 LSB at tt, 2.89 at
ss_hot, 4.18 at ss_cold and 1.29 at ff_cold: missed (signoff/pending).

The adc bench's own figures in the same runs (schematic): the window T_A settled at 11.67 ns at tt, 14.58
at ss_hot, 16.81 at ss_cold and 8.92 at ff_cold. With C_lf at 192 fF the lock runs' loop gain a conversion
read 0.35-0.55 at tt, 0.26-0.47 at ss_hot, 0.41-0.73 at ss_cold and 0.42-0.50 at ff_cold; the phase errors
went -8.91, -5.83, -3.34, -1.71, -0.77, -0.33 and then within 0.14 LSB at tt, settled at +0.16 at ss_cold,
rose to +0.17 at ss_hot and settled at -0.40 LSB at ff_cold (the pump's static error, signoff/pending). The
levels' phase errors read -0.33 to +0.25 LSB at tt, -0.14 to +0.47 at ss_cold, -0.50 to +0.60 at ss_hot and
-0.77 to -0.07 at ff_cold: the residual misses at ss_hot and ff_cold, where the static error adds to a window
that moves by up to 0.6 % with the level's coarse shift. Every code was within one of its level's centre, and
the back-end's codes through d_cosim agreed with the bench's own decode at every corner. Power at the other
corners: 0.343 mW (ss_hot), 0.306 (ss_cold) and 0.558 (ff_cold, 1.32 V); the power row holds at typical. A
conversion ended (done_ns) within 31.4 ns at tt and 39.7 ns at ss_hot. The model, with the trio's
parameters from its schematic run, its noise from its own .noise runs and estimated flash and line terms,
reads 41.27 dB at tt, 41.19 at ss_hot, 40.66 at ss_cold and 39.21 at ff_cold: the switched units' shift
moves from 98.2 mV (ff_cold) to 101.5 mV (ss_cold), pw_inl's cause.

## Listed cases

These benches sit beside the rows, so `signoff run` leaves them out; `make cases` runs them and
`make crossings` runs each block's shortest bench at the crossed corners. The figures are from the
schematic. Those of vpc_track, dll_trim and adc_convergence come from `signoff sim` runs of the blocks of
commit 93751da; flash_check and bank_hold were last run at these corners on the first circuit, whose flash
and bank are unchanged; the rest were not run on this circuit.

| case | bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| sampling gate R over 0.6-1.0 V, largest (R3) | vpc_track, r_on_max_ohm | not rerun | not run | 145 | not run |
| sampling gate tau spread over the span (R3) | vpc_track, tau_spread_ns | not rerun | not run | 0.062 | not run |
| shifted unit's vrefn switch R (S1) | vpc_track, shift_r_ohm | not rerun | not run | 100 | not run |
| shifted plate's sag while ramping, mV (S1) | pw_inl, shift_sag_mv (CI run of 55900f1) | 0.70 | 0.95 | 0.79 | 0.62 |
| line's fast end over T_A | dll_trim, trim_fast_ratio | 0.795 | not run | not run | not run |
| line's slow end over T_A | dll_trim, trim_slow_ratio | 1.68 | not run | not run | not run |
| flash decision time, 5 mV from a threshold (ns) | flash_check, t_decide_ns | 0.58 | 0.95 | 0.80 | 0.38 |
| flash wrong decisions | flash_check, errors | 0 | 0 | 0 | 0 |
| bank outputs changed over a 10 us clock stop (R8) | bank_hold, held_errors | not run | 0 | not run | not run |
| loop filter preset at the slow end (R4) | adc_recovery | not run | not run | not run | not run |
| step settings against reltol 1e-5, first 3 conversions (F7) | adc_convergence, step_error_lsb | stopped before the tighter run ended | not run | not run | not run |

The crossed corners (`make crossings`, run on the circuit of commit f0c037f): ss transistors at 1.32 V and
-40 C with bcs passives; ff transistors at 1.08 V and 125 C with wcs passives; tt with bcs and with wcs
passives.

| case | bench | ss, 1.32 V, -40 C, bcs | ff, 1.08 V, 125 C, wcs | tt, bcs | tt, wcs |
|---|---|---|---|---|---|
| ZCD trip, highest (row zcd_trip, at most 0.6 V) | zcd_trip, trip_v | 0.529 | 0.399 | 0.486 | 0.451 |
| bias start-up, worst of three starts (row bias_startup, at most 1000 ns) | bias_start, start_ns | 542 | 992 | 575 | 844 |
| flash decision time, 5 mV from a threshold (ns) | flash_check, t_decide_ns | 0.46 | 0.69 | 0.58 | 0.57 |
| flash wrong decisions | flash_check, errors | 0 | 0 | 0 | 0 |
| line's fast end over T_A (plan: at most 0.85) | dll_trim, trim_fast_ratio | 0.832 | 0.789 | 0.910 | 0.708 |
| line's slow end over T_A | dll_trim, trim_slow_ratio | 1.84 | 1.53 | 1.81 | 1.56 |
| bank outputs changed over a 10 us clock stop | bank_hold, held_errors | 0 | 0 | 0 | 0 |

Every block works at the crossings. bias_start comes within 8 ns of the row's 1000 ns at ff, 1.08 V, 125 C
with wcs passives, and the line's fast end at tt with bcs passives is 0.91 of
T_A, within reach but with 9 % to spare against the plan's 15 % (signoff/pending, dll_trim_crossings).

## Commands

Two commands set up and run everything on a fresh machine that has the tools below:

```
make sim     # the whole circuit at typical: lock run from reset, then the 16 DC levels (adc bench)
make test    # measurement tests (pytest), then the whole sign-off: signoff run signoff/tidora.toml, and
             # the drawn trio's (make layout, then signoff run signoff/tidora_vpc3.toml)
```

`make sim` prints the adc bench's figures and the rows that read them (met, missed or not yet measured),
and fails only when the simulation did not finish. At typical it takes about an hour on a machine with
four free cores: in the session's run beside three other corners on 8 cores, the lock run took about 35
minutes at tt, then the four groups of levels ran side by side for about 35.
`make sim CORNER=ss_cold` runs another corner, `make cases` runs the listed cases beside the rows,
`make crossings` the crossed corners, `make count` counts the transistors, and `make layout` builds the
drawn trio (build/layout/tidora_vpc3.gds) and its picture. CI (`.ci/run`) installs the
Python packages, runs `make test` and prints `signoff/pending`.

## Tools

- `signoff`, the project's sign-off command (`signoff help`). It runs every bench at the specification's
  corners and holds each figure to its row. Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
  means that everything that failed is listed in `signoff/pending`, with its reason.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (models and `sg13g2_stdcell`).
- Python 3 with numpy, scipy and pytest (installed by `make` and by CI when missing).
- Icarus Verilog (iverilog, vvp) for the back-end's bench and the model; Yosys with its built-in slang
  reader and the OpenROAD flow scripts at `$FLOW_HOME` (platform ihp-sg13g2) for the back-end's flow.
- KLayout with the kit's PCells (`$PDK_ROOT/ihp-sg13g2/libs.tech/klayout`) for the trio's layout script;
  signoff runs the kit's DRC, Magic and netgen for LVS and extraction.

## Simulation cost

The whole circuit has 2,127 transistors (`make count`): the sampling bank 916, the delay line 597, the
converter trio 210, the sequencer 202, the charge pump 130, the flash 46 and the bias 16. That is over the
plan's budget of 1,800, which stands in signoff/pending.

The adc decks run the trapezoidal method with KLU at reltol = 1e-4 and a 0.5 ns step limit. Each run waits
1.15 us for the bias to settle before its first edge. In the session's runs (four corners side by side on
8 cores) the 10-conversion lock run cost 3.45 CPU-minutes a conversion at tt (3.32 at ss_hot, 3.83 at
ss_cold, 3.50 at ff_cold, cpu_min_per_conversion, the settle included; 3.05 at tt in the CI run of 55900f1
on a less loaded machine), against the plan's 2; the lock run is therefore 10 conversions, against the
plan's 12. The 16 levels run in four groups of four side by side, each group a run of its own with the same
settle and one conversion held out before its levels (1038 s of CPU for levels1 at tt, against 867 s
without it). The adc bench's model comparison adds a trio run of about 2 CPU-minutes
beside the lock run, and d_cosim added about 1 % in a two-conversion run at tt.

The whole CI run of 55900f1 took 3647 s (61 minutes) on 8 cores, against the plan's 45 minutes; the adc
bench, with its four corners side by side, took 52-59 minutes of it (signoff/pending, ci_time). The levels
runs' held-out conversion and the drawn trio's configuration (DRC, LVS, extraction and pw_inl at four
corners, about 5 minutes) add to it.

## Repository

| path | contents |
|---|---|
| spice/ | one block a file, hand-written SPICE; `tidora.spice` wires them |
| benches/ | ngspice decks, and the whole-circuit command bench `adc.py` |
| measure/ | measurement code: thermometer decoding, code error, edge times, phase error, lock figures |
| tests/ | known-answer tests of the measurement code, and planted faults in tests/faults/ |
| signoff/ | the configurations (the whole converter, and the drawn trio), the locked limits (copies, never edited) and the pending list |
| docs/ | design notes (failures met, with cause and fix), the review table, and the datasheet with its plots (generated by `make datasheet`) |
| crossings/ | the crossed corners' configuration, which includes signoff/tidora.toml |
| layout/ | the converter trio's layout script (KLayout on the kit's PCells and standard cells) |
| rtl/ | the back-end logic, synthesisable SystemVerilog |
| tb/ | the back-end's self-checking bench and reset test (Icarus), and its d_cosim adapter for the whole-circuit run |
| flow/ | the stock OpenROAD flow's configuration, constraints and run script for the back-end |
| tools/ | transistor count, and the datasheet's generator (`make datasheet`) |
| model/ | the real-number model of the analog part (SystemVerilog, Icarus) |

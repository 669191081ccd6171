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
so that lock sets 64 stage delays equal to T_A. While no conversion runs, clr holds every stage of the line
cleared at once. The charge pump's mirrors are cascoded so that its up and down currents match over the trim,
its up and down steering drives are mirror images, and a two-stage follower holds its idle tails at the loop
filter's voltage. A bank of 64 TSPC samplers, clocked by the taps, samples the input pulse and gives a
thermometer word; the pulse reaches them through a starved inverter whose current follows the line's, so
that its path keeps step with the launch path over the corners. A 1.5-bit flash shifts the input down by 0, 100 or 200 mV before the ramp, so the 200 mV
fine window absorbs up to 50 mV of comparator offset. The code is min(127, fine + 32 k).

```
 vin ──┬──────────────────────────► vpc in ──pin──► starved drive, inverter tree ──► 64 TSPC samplers ──► th1..th64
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

The adc bench runs a lock run from reset (12 conversions, input mid-span, first edge at 600 ns), then the 16
DC levels in three runs (6, 5 and 5 levels) side by side. Each levels run holds the loop filter at the lock
run's final control voltage through a bench switch on the vctrl test pin; its supplies step up at once and
reset is released 30 ns before the first edge. Its first conversion, at the lock run's input, is not counted
and the switch still holds the loop filter through it: the trio's first conversion after reset reads its
window 0.4 % (tt) to 0.9 % (ss_hot) long, and the loop would answer that error (docs/design-notes.md). The
switch lets go 20 ns before the edge of the first counted level, and the loop runs from there.

## Results

The table is signoff's own (build/signoff/tidora/spec/table.md) from the whole CI run of 64f39f6 (`.ci/run` on a
clean clone with an empty HOME, about 60 minutes on 8 cores, `SIGNOFF OPEN` on both configurations). Every
figure is from the schematic with estimated wire loads (the trio is drawn, but the whole-circuit benches do
not use it yet), the SNDR and DNL rows from the model with the trio's parameters from its schematic run at
each corner. With the drawn trio's extracted netlist in its place, the whole circuit fails the power row at tt
and the code-error and DLL-residual rows at ss_cold. Rows that are missed stand in signoff/pending with their cause. docs/datasheet.md and its plots
still come from the runs of commit 8a63273 (signoff/pending, datasheet_plots).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Converts 16 DC levels within +-2 LSB at typical (transistors, schematic) | at most 2 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| Code error on 16 DC levels, loop filter preset near lock (transistors, schematic) | at most 2 | 2 | LSB | ss_hot | 1 | 2 | met on the schematic |
| Supply and reference power while converting (transistors, schematic) | at most 0.5 | 0.4976 | mW | tt | 0.4976 | 0.4976 | met on the schematic |
| DLL lock from reset: conversions until the phase error stays under 0.5 LSB (transistors, schematic) | at most 120 | 6 | cycles | tt | 4 | 6 | met on the schematic |
| DLL residual phase error once locked (transistors, schematic) | at most 0.5 | 0.557 | LSB | ff_cold | 0.301 | 0.557 | missed on the schematic |
| DLL loop stability: phase-error overshoot past zero during lock (transistors, schematic) | at most 0.5 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Worst phase margin of every feedback amplifier in the circuit (the charge pump's dump follower and any other), in its own feedback loop with its real load (transistors, schematic) | at least 45 | 52.502 | deg | ss_hot | 52.502 | 71.596 | met on the schematic |
| Model against transistors on the same 16 DC levels (model and transistors) | at most 1 | 2 | LSB | ss_hot | 1 | 2 | missed on the schematic |
| Phase-spacing DNL of the 64 DLL phases under mismatch, every sample (transistors, schematic) | at most 0.4 | 0.068367 | LSB | tt sample 8 | 0.033647 | 0.068367 | met on the schematic |
| Code-time error of the converter trio over the span under mismatch, every sample: offset, gain and coarse steps against the ideal line (transistors) | at most 2 | 3.461 | LSB | tt sample 5 | 0.34127 | 3.461 | missed on the schematic |
| Pulse-width INL of the converter trio over the span (transistors, extracted layout once drawn) | at most 0.5 | 1.1515 | LSB | ss_hot | 0.32434 | 1.1515 | missed on the schematic |
| Zero-crossing detector trip point, highest of the three converters (transistors, schematic) | at most 0.6 | 0.49035 | V | ss_cold | 0.45076 | 0.49035 | met on the schematic |
| Beta-multiplier start-up: settling after the supply ramp (transistors, schematic) | at most 1000 | 267.51 | ns | ss_hot | 233.33 | 267.51 | met on the schematic |
| SNDR for an input near Nyquist at the worst corner (model) | at least 40 | 39.274 | dB | ff_cold | 39.274 | 41.357 | missed on the schematic |
| SNDR near Nyquist at typical, stretch (model) | at least 42 | 41.357 | dB | tt | 41.357 | 41.357 | missed on the schematic (stretch) |
| Code DNL from a long ramp, stretch (model) | at most 0.5 | 0.8062 | LSB | ss_cold | 0.1979 | 0.8062 | missed on the schematic (stretch) |
| Back-end self-checking bench around the model (RTL) | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Back-end outputs unknown after reset (RTL, Icarus) | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Back-end routed by the stock OpenROAD flow: router violations | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Back-end worst setup slack, slow and fast corners, 5% derate | at least 0 | 9.5667 | ns | tt | 9.5667 | 9.5667 | met |
| Back-end worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.128 | ns | tt | 0.128 | 0.128 | met |
| Coarse flash threshold error against the sampled input, slewing 9.5 mV/ns, under mismatch (transistors, schematic) | at most 50 | 24.541 | mV | tt sample 16 | 6.5339 | 24.541 | met on the schematic |
| Charge pump up/down DC current mismatch, worst \|Iup/Idn - 1\| over vctrl = vrst +-0.15 V, the pump alone fed from the bias (transistors, schematic) | at most 2 | 1.6345 | % | tt | 0.70886 | 1.6345 | met on the schematic |

The drawn trio (signoff/tidora_vpc3.toml): DRC passes; LVS fails on the schematic's wire-load instances, and
matched in a working configuration without them on the layout of commit 1cc85b4, whose local sink reference
is drawn as two fingers of each device; pw_inl on its extracted netlist (row pw_inl_drawn, at most 0.5 LSB)
reads 1.13 LSB at tt, 3.01 at ss_hot, 4.22 at ss_cold and 1.31 at ff_cold in the same CI run: missed
(signoff/pending).

The adc bench's own figures in the same run (schematic): the trim settled at 0.661 V at tt, 0.675 at ss_hot,
0.694 at ss_cold and 0.669 at ff_cold. The loop gain a conversion read 0.36-0.56 at tt, 0.32-0.33 at ss_hot,
0.47-0.64 at ss_cold and 0.42-0.58 at ff_cold (C_lf 133 fF), lock took 4-6 conversions and no phase error
went past zero. The static error at the lock run's end (the mean of its last four) was 0.063 LSB at tt, 0.115
at ss_hot, 0.027 at ss_cold and 0.094 at ff_cold (0.19-0.27 in the CI run of de56066, before the pump's
steering drives were made mirror images). dll_residual misses only at ff_cold (0.557 LSB), where the window
moves with the input's trip (pw_inl's ta_spread_pct 0.83 %, docs/design-notes.md). The samplers' d path
against the launch path (d_path_lsb) read +0.019 LSB at tt, +0.027 at ss_hot, +0.015 at ss_cold and +0.051 at
ff_cold (-0.10 to -0.31 before the bank drive); with it matched, the transistor codes sit about one code above
the model's at ss_hot (model_agreement 2 there, signoff/pending). Power at the other corners: 0.402 mW
(ss_hot), 0.354 (ss_cold) and 0.648 (ff_cold, 1.32 V); the power row holds at typical at 0.4976 mW. T_A moved
over the lock run by 0.38 % at tt, 0.94 % at ss_hot, 0.08 % at ss_cold and 0.14 % at ff_cold (lock_drift_pct,
against the plan's 0.1 %). The back-end's codes through d_cosim agreed with the bench's own decode at every
corner. The model reads 41.36 dB at tt, 41.30 at ss_hot, 40.68 at ss_cold and 39.27 at ff_cold.

## Listed cases

These benches sit beside the rows, so `signoff run` leaves them out; `make cases` runs them and
`make crossings` runs each block's shortest bench at the crossed corners. The figures are from the
schematic. vpc_track's come from `signoff sim` runs of the blocks of commit 93751da, dll_trim's from runs of
the line cleared at once (commit e28ca19 at tt, 5881ca8 at the other corners) and adc_convergence's from a
run of commit 5881ca8, d_path's from runs of the commits named in its row. flash_check was last run at these
corners on the first circuit, whose flash is unchanged; bank_hold too, but the bank's inverter tree and drive
have changed since, so its figure is not this circuit's; the rest were not run on this circuit.

| case | bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| sampling gate R over 0.6-1.0 V, largest (R3) | vpc_track, r_on_max_ohm | not rerun | not run | 145 | not run |
| sampling gate tau spread over the span (R3) | vpc_track, tau_spread_ns | not rerun | not run | 0.062 | not run |
| shifted unit's vrefn switch R (S1) | vpc_track, shift_r_ohm | not rerun | not run | 100 | not run |
| shifted plate's sag while ramping, mV (S1) | pw_inl, shift_sag_mv (CI run of 55900f1) | 0.70 | 0.95 | 0.79 | 0.62 |
| line's fast end over T_A (of dll_trim's nominal window) | dll_trim, trim_fast_ratio | 0.821 | 1.199 | 0.971 | 0.633 |
| line's slow end over T_A (of dll_trim's nominal window) | dll_trim, trim_slow_ratio | 1.53 | 1.74 | 7.93 | 1.42 |
| flash decision time, 5 mV from a threshold (ns) | flash_check, t_decide_ns | 0.58 | 0.95 | 0.80 | 0.38 |
| flash wrong decisions | flash_check, errors | 0 | 0 | 0 | 0 |
| bank outputs changed over a 10 us clock stop (R8) | bank_hold, held_errors (first circuit's bank) | not run | 0 | not run | not run |
| loop filter preset at the slow end (R4) | adc_recovery | not run | not run | not run | not run |
| step settings against reltol 1e-5, first 3 conversions (F7) | adc_convergence, step_error_lsb | 0.040 | not run | not run | not run |
| samplers' d path against the launch path, LSB (F4) | d_path, d_path_lsb (4a47669; tt and ff_cold on f81ed5e) | +0.053 | +0.046 | +0.028 | +0.093 |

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

dll_trim scales its nominal window from 11 ns by the corner's capacitance and bias current, which reads
12.26 ns at ss_hot where the trio's window is 14.58 ns: the line's fast end there is about 14.69 ns, and the
lock run locks at a trim of 0.675 V with under 1 % to spare (signoff/pending, dll_trim_crossings).

Every block worked at the crossings on the circuit of f0c037f; they were not rerun on the present bias, line,
bank and pump. bias_start came within 8 ns of the row's 1000 ns at ff, 1.08 V, 125 C with wcs passives, and the
line's fast end at tt with bcs passives was 0.91 of T_A, 9 % to spare against the plan's 15 %.

## Commands

Two commands set up and run everything on a fresh machine that has the tools below:

```
make sim     # the whole circuit at typical: lock run from reset, then the 16 DC levels (adc bench)
make test    # measurement tests (pytest), then the whole sign-off: signoff run signoff/tidora.toml, and
             # beside it the drawn trio's (make layout, then signoff run signoff/tidora_vpc3.toml)
```

`make sim` prints the adc bench's figures and the rows that read them (met, missed or not yet measured),
and fails only when the simulation did not finish. At typical it takes about 45 minutes on a machine with
four free cores: in the pre-CI run of f81ed5e, beside other corners' runs on 8 cores, the lock run took about
26 minutes at tt, then the three groups of levels ran side by side for about 20.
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

The whole circuit has 2,246 transistors (`make count`): the sampling bank 872 and its drive 12, the delay
line 735, the converter trio 210, the sequencer 204, the charge pump 141, the flash 46 and the bias 16 instance
lines. That is over the plan's budget of 1,800, which stands in signoff/pending.

The adc decks run the trapezoidal method with KLU at reltol = 1e-4, trtol 1 and a 0.5 ns step limit;
adc_convergence puts the first three conversions within 0.040 LSB of gear at reltol 1e-5, and trtol 7 moved
the first phase error by 0.2 LSB (docs/design-notes.md). Each run waits 600 ns for the bias before its first
edge. A conversion takes about 1,830 accepted timepoints; 92 % of the CPU is device evaluation.

In the CI run of 64f39f6 the 12-conversion lock run cost 2.35 CPU-minutes a conversion at tt (2.15 ss_hot,
2.54 ss_cold, 2.48 ff_cold, cpu_min_per_conversion, the settle included) against the plan's 2; the CI run of
de56066, with the same timepoints and iterations a conversion, read 1.91 at tt: the cost a conversion follows
the machine's load, not the circuit. The levels ran in three groups a corner, twelve simulations on 8 cores,
and each group's CPU time doubled (3.5-3.9 CPU-minutes a conversion against 1.75 with eight at once in the CI
run of de56066), so the bench took about 58 minutes (the lock runs about 35, the levels about 23) and the
whole CI run 59 min 48 s of make test (3588 s), against the plan's 45 minutes and 50 min 47 s with two groups
(signoff/pending, ci_time). The drawn trio's sign-off ran beside the converter's.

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

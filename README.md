# tidora

tidora is a 7-bit, 16 MS/s zero-crossing time-domain ADC for the telemetry path of a power-management
chip on IHP SG13G2. It converts rail, current-sense and die-temperature voltages between 0.6 V and 1.0 V
(vrefn to vrefp) from a 1.08-1.32 V supply over -40 to 125 C, without trim.

Three matched voltage-to-pulse-width converters sample the input, vrefn and vrefp on capacitors and ramp
them down with equal current sinks to a zero-crossing detector. The converters are matched by area (no trim):
each has about 2.2 pF, a 45 uA sink of 211 um2 and a 16 um2 ZCD input. The lo and mid pulses bound a
reference window T_A = (C + Cp) 0.2 V / I of about 11.6 ns at typical, which a delay-locked line of 64
starved stages divides into LSB steps. The line's starving current is a ratio of the bias current, trimmed
by a source-coupled pair, and the detector's reference edge passes through copies of the line's launch path,
so that lock sets 64 stage delays equal to T_A. Only the line's launch wave is timed, so the side of each
stage that clears it is an eighth of the timed side, and the trim reaches T_A with slow transistors at
125 C and 1.08 V beside bcs passives. While no conversion runs, clr holds every stage of the line cleared
at once. The charge pump's mirrors are cascoded so that its up and down currents match over the trim,
its up and down steering drives are mirror images, and a two-stage follower holds its idle tails at the loop
filter's voltage. A bank of 64 TSPC samplers samples the input pulse and gives a thermometer word; each is
clocked by its tap through a kit buffer, so that what it reads does not load the line. The pulse reaches
them through the same kit buffer and a starved inverter whose current follows the line's, so that its path
keeps step with the launch path and the tap buffer over the corners. A 1.5-bit flash shifts the input down by
0, 100 or 200 mV about 2 ns before the ramp, so the 200 mV fine window absorbs up to 50 mV of comparator
offset; the three ZCD outputs are held low from the shift to the ramp, so every converter starts its ramp
from the same state whatever its shift. The code is min(127, fine + 32 k).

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
run's levels convert through it as well. After each levels run, the run's rst_n, clk, kreg and th at every
timepoint drive the back-end through ngspice's d_cosim (Icarus), in a deck of its own: the back-end only
reads the converter, and its bridges inside the transistor run cost 44 % more timepoints
(docs/design-notes.md). The adc bench fails where the back-end's code differs from the project's own decode
of th and kreg (measure/codes.py). A real-number
model (model/tidora_model.sv, parameters from the trio's transistor run at each corner, the rest labelled
estimates) gives the SNDR near Nyquist and the DNL of a slow ramp through the same back-end (adc_model),
and the adc bench compares it with the transistors' codes on the 16 levels (model_err_lsb).

Reset: rst_n low holds the sampling gates, so that their bootstrap capacitors charge, and ties the loop
filter to the trim's centre; tracking starts when rst_n is released, which the adc bench does 30 ns before
the first clock edge.

The adc bench runs a lock run from reset (16 conversions at ss_hot, where the loop locks latest, 14 at tt and
ff_cold, 12 at ss_cold; input mid-span, first edge at 600 ns, reset released 30 ns before it) and, beside it
at a lower priority, the 16 DC levels in two runs of 8 (three runs of 6, 5 and 5 at ff_cold). Each levels run holds the loop filter
at the corner's lock point through a bench switch on the vctrl test pin: benches/adc_lock_points.csv, the
lock runs' final control voltage, generated by tools/lock_points.py from a finished adc run. When the lock
run ends more than 0.5 mV from that point, or the corner has no line in the table, the bench runs the levels
again from the lock run's end and says so. The levels runs' supplies step up at once and their reset is
released at 300 ns, so that the line's bias has settled before the first edge (with both the reset switch
and the bench's source on vctrl, reset drags vrst; docs/design-notes.md). Its first conversion, at the lock
run's input, is not counted and the switch still holds the loop filter through it: the trio's first
conversion after reset reads its window 0.4 % (tt) to 0.9 % (ss_hot) long, and the loop would answer that
error. The switch lets go 20 ns before the edge of the first counted level, and the loop runs from there.

## Results

The table is signoff's own (build/signoff/tidora/spec/table.md) from the whole CI run of 9a49564 (`.ci/run`
on a clean clone with an empty HOME, 8 cores), all from the schematic with estimated wire loads, the SNDR and
DNL rows from the model with the trio's parameters from its schematic run at each corner. That run's verdict
was `SIGNOFF FAIL` on one item: the pending list still held model_agreement, under which nothing failed; the
row is gone from the list since, and no figure changed. With the drawn trio's extracted netlist in its
place, the whole circuit of commit e2448da failed the power row at tt and the code-error and DLL-residual
rows at ss_cold; that run was not repeated on the present circuit. Rows that are missed stand in
signoff/pending with their cause. docs/datasheet.md and its plots still come from the runs of commit 8a63273
(signoff/pending, datasheet_plots).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Converts 16 DC levels within +-2 LSB at typical (transistors, schematic) | at most 2 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Code error on 16 DC levels, loop filter preset near lock (transistors, schematic) | at most 2 | 1 | LSB | ss_hot | 0 | 1 | met on the schematic |
| Supply and reference power while converting (transistors, schematic) | at most 0.5 | 0.4696 | mW | tt | 0.4696 | 0.4696 | met on the schematic |
| DLL lock from reset: conversions until the phase error stays under 0.5 LSB (transistors, schematic) | at most 120 | 12 | cycles | ss_hot | 6 | 12 | met on the schematic |
| DLL residual phase error once locked (transistors, schematic) | at most 0.5 | 0.576 | LSB | ss_hot | 0.317 | 0.576 | missed on the schematic |
| DLL loop stability: phase-error overshoot past zero during lock (transistors, schematic) | at most 0.5 | 0.248 | LSB | ss_cold | 0 | 0.248 | met on the schematic |
| Worst phase margin of every feedback amplifier in the circuit (the charge pump's dump follower and any other), in its own feedback loop with its real load (transistors, schematic) | at least 45 | 52.502 | deg | ss_hot | 52.502 | 71.596 | met on the schematic |
| Model against transistors on the same 16 DC levels (model and transistors) | at most 1 | 1 | LSB | ss_hot | 0 | 1 | met on the schematic |
| Phase-spacing DNL of the 64 DLL phases under mismatch, every sample (transistors, schematic) | at most 0.4 | 0.16793 | LSB | tt sample 14 | 0.092174 | 0.16793 | met on the schematic |
| Code-time error of the converter trio over the span under mismatch, every sample: offset, gain and coarse steps against the ideal line (transistors) | at most 2 | 2.21 | LSB | tt sample 4 | 0.39328 | 2.21 | missed on the schematic |
| Pulse-width INL of the converter trio over the span (transistors, extracted layout once drawn) | at most 0.5 | 1.0428 | LSB | ff_cold | 0.31606 | 1.0428 | missed on the schematic |
| Zero-crossing detector trip point, highest of the three converters (transistors, schematic) | at most 0.6 | 0.49023 | V | ss_cold | 0.45066 | 0.49023 | met on the schematic |
| Beta-multiplier start-up: settling after the supply ramp (transistors, schematic) | at most 1000 | 267.51 | ns | ss_hot | 233.33 | 267.51 | met on the schematic |
| SNDR for an input near Nyquist at the worst corner (model) | at least 40 | 38.79 | dB | ff_cold | 38.79 | 41.173 | missed on the schematic |
| SNDR near Nyquist at typical, stretch (model) | at least 42 | 41.173 | dB | tt | 41.173 | 41.173 | missed on the schematic (stretch) |
| Code DNL from a long ramp, stretch (model) | at most 0.5 | 0.9454 | LSB | ss_hot | 0.2296 | 0.9454 | missed on the schematic (stretch) |
| Back-end self-checking bench around the model (RTL) | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Back-end outputs unknown after reset (RTL, Icarus) | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Back-end routed by the stock OpenROAD flow: router violations | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Back-end worst setup slack, slow and fast corners, 5% derate | at least 0 | 9.5667 | ns | tt | 9.5667 | 9.5667 | met |
| Back-end worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.128 | ns | tt | 0.128 | 0.128 | met |
| Coarse flash threshold error against the sampled input, slewing 9.5 mV/ns, under mismatch (transistors, schematic) | at most 50 | 24.541 | mV | tt sample 16 | 6.5339 | 24.541 | met on the schematic |
| Charge pump up/down DC current mismatch, worst \|Iup/Idn - 1\| over vctrl = vrst +-0.15 V, the pump alone fed from the bias (transistors, schematic) | at most 2 | 1.6339 | % | tt | 0.70487 | 1.6339 | met on the schematic |
| The line's 64 tau at the corner's lock point, the input pulse falling before the wave or 4.5 ns into it, against it falling after the wave (transistors, schematic) | at most 0.1 | 0.092209 | LSB | ss_cold | 0.0074542 | 0.092209 | met on the schematic |

The adc bench in that run: code error 0 LSB at tt and 1 at ss_hot, ss_cold and ff_cold; power 0.4696 mW at
tt (0.374 ss_hot, 0.333 ss_cold, 0.615 ff_cold at 1.32 V); lock from reset in 9 conversions at tt, 12 at
ss_hot, 6 at ss_cold and 9 at ff_cold, one overshoot, 0.25 LSB at ss_cold; the static error at the lock run's
end 0.10, 0.14, 0.07 and 0.09 LSB; the trim settled at 0.615, 0.605, 0.667 and 0.619 V, the lock-point table's
values to 0.0000 mV. dll_residual holds at tt (0.363 LSB), ss_cold (0.317) and ff_cold (0.436) and misses at
ss_hot (0.576): with the samplers behind their tap buffers the line's delay no longer follows their data
(row line_data, 0.007-0.092 LSB), and what stays at ss_hot is the window's move with the input
(signoff/pending). model_agreement reads 0 LSB at tt and 1 elsewhere. The back-end's replayed codes agreed
with the bench's own decode at every corner (cosim_mismatches 0).

The drawn trio (signoff/tidora_vpc3.toml, the same CI run): DRC passes; LVS fails on the schematic's wire-load
instances (in a pre-CI run of a working configuration without them it matched, 237 devices and 17 ports);
pw_inl on its extracted netlist (row pw_inl_drawn, at most 0.5 LSB) reads 1.39 LSB at tt, 8.38 at ss_hot,
8.96 at ss_cold and 2.09 at ff_cold: at the ss corners the drawn mid converter's shift lands as the ramp
starts (signoff/pending, docs/design-notes.md).

## Listed cases

These benches sit beside the rows, so `signoff run` leaves them out; `make cases` runs them and
`make crossings` runs each block's shortest bench at the crossed corners. The figures are from the
schematic. vpc_track's come from `signoff sim` runs of the blocks of commit 93751da, adc_convergence's from
scratch runs of its two decks on this circuit at trtol 3 (not through `signoff sim`), d_path's from the
session's runs of this circuit (in the whole circuit's pre-CI adc runs the same edges read down to -0.175 LSB
at tt, -0.149 ss_hot and -0.27 ss_cold: signoff/pending, d_path_in_circuit). flash_check was last run at these
corners on the first circuit, whose flash is unchanged; bank_hold too, but the bank's inverter tree and drive
have changed since, so its figure is not this circuit's; the rest were not run on this circuit.

| case | bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| sampling gate R over 0.6-1.0 V, largest (R3) | vpc_track, r_on_max_ohm | not rerun | not run | 145 | not run |
| sampling gate tau spread over the span (R3) | vpc_track, tau_spread_ns | not rerun | not run | 0.062 | not run |
| shifted unit's vrefn switch R (S1) | vpc_track, shift_r_ohm | not rerun | not run | 100 | not run |
| shifted plate's sag while ramping, mV (S1) | pw_inl, shift_sag_mv (CI run of 55900f1) | 0.70 | 0.95 | 0.79 | 0.62 |
| flash decision time, 5 mV from a threshold (ns) | flash_check, t_decide_ns | 0.58 | 0.95 | 0.80 | 0.38 |
| flash wrong decisions | flash_check, errors | 0 | 0 | 0 | 0 |
| bank outputs changed over a 10 us clock stop (R8) | bank_hold, held_errors (first circuit's bank) | not run | 0 | not run | not run |
| loop filter preset at the slow end (R4) | adc_recovery | not run | not run | not run | not run |
| step settings against reltol 1e-5, first 3 conversions (F7) | adc_convergence, step_error_lsb | 0.042 | not run | not run | not run |
| samplers' d path against the launch path and the tap buffer, LSB (F4) | d_path, d_path_lsb | +0.022 | +0.009 | -0.069 | +0.130 |

The crossed corners (crossings/tidora_crossings.toml): ss transistors at 1.32 V and -40 C with bcs passives;
ff transistors at 1.08 V and 125 C with wcs passives; tt with bcs and with wcs passives; ss, and slow NMOS
with fast PMOS (sf), at 1.08 V and 125 C with bcs passives. The first four columns' zcd_trip, bias_start,
flash_check and bank_hold figures are from `make crossings` on the circuit of commit f0c037f and were not
rerun on the present bias, line, bank, pump and trio; the last two columns and every pw_inl figure are from
the session's `signoff sim` runs of this circuit.

| case | bench | ss, 1.32 V, -40 C, bcs | ff, 1.08 V, 125 C, wcs | tt, bcs | tt, wcs | ss, 1.08 V, 125 C, bcs | sf, 1.08 V, 125 C, bcs |
|---|---|---|---|---|---|---|---|
| ZCD trip, highest (row zcd_trip, at most 0.6 V) | zcd_trip, trip_v | 0.529 | 0.399 | 0.486 | 0.451 | 0.535 | 0.508 |
| bias start-up, worst of three starts (row bias_startup, at most 1000 ns) | bias_start, start_ns | 542 | 992 | 575 | 844 | 213 | 223 |
| flash decision time, 5 mV from a threshold (ns) | flash_check, t_decide_ns | 0.46 | 0.69 | 0.58 | 0.57 | 0.97 | 0.81 |
| flash wrong decisions | flash_check, errors | 0 | 0 | 0 | 0 | 0 | 0 |
| bank outputs changed over a 10 us clock stop | bank_hold, held_errors | 0 | 0 | 0 | 0 | not run | not run |
| pulse-width INL (row pw_inl, at most 0.5 LSB) | pw_inl, inl_lsb | 0.90 | 18.0 | 0.85 | 0.85 | 1.06 | 0.89 |

At ff, 1.08 V, 125 C with wcs passives pw_inl's mid pulse runs past the bench's 36 ns ramp, which in the whole
circuit lasts until done (signoff/pending, crossings). The bias draws 50.8 uA at ss and 51.8 uA at sf, both at
1.08 V and 125 C with bcs passives (bias_start idd_bias_ua).

The delay line's trim against the trio's own window (dll_trim, rows line_fast_end and line_slow_end of
crossings/tidora_crossings.toml). With the samplers behind their tap buffers it was rerun at ss, 1.08 V,
125 C with bcs passives only (session run): the fast end 0.826 of T_A (7.59 ns against 9.18), the slow end
1.57. The rest of this paragraph is from the session's runs of the line before the tap buffers, at the four
corners and the six crossings:
the fast end, vctrl = vdd - 0.2 V, is at most 0.845 of T_A (ss, 1.08 V, 125 C, bcs: 7.77 ns against 9.19;
0.443 at tt) and the slow end at least 1.19 of T_A (tt with wcs passives; 1.20 at ff, 1.08 V, 125 C, wcs;
1.289 at tt), so both keep the plan's 15 % to spare. T_A read 11.62 ns at tt, 14.38 at ss_hot, 16.82 at
ss_cold, 8.90 at ff_cold, 9.07 at ss, 1.32 V, -40 C, bcs, 9.10 at sf, 1.08 V, 125 C, bcs and 9.97 at ff,
1.08 V, 125 C, wcs; every lock point lay between 0.068 V below the trim's reset point and 0.006 V above it
(0.064 V below at tt), and the line drew 110 uA at tt (dline_ua).

The whole circuit at ss, 1.08 V, 125 C with bcs passives (adc at ss_hot_bcs, pre-CI run of this circuit with
a 0.5 ns step limit): T_A 9.21 ns, lock from reset in 10 conversions (loop gain 0.15-0.22 a conversion),
residual 0.672 LSB, code error 1 LSB, model agreement 1 LSB, 0.486 mW, the trim at 0.737 V. Before the tap
buffers it read residual 0.388 LSB and model agreement 2 LSB (pre-CI run of abc9dd7); on the circuit of
commit e2448da it never locked and read codes up to 8 LSB low (docs/design-notes.md).

## Commands

Two commands set up and run everything on a fresh machine that has the tools below:

```
make sim     # the whole circuit at typical: lock run from reset, then the 16 DC levels (adc bench)
make test    # measurement tests (pytest), then the whole sign-off: signoff run signoff/tidora.toml, and
             # after it the drawn trio's (make layout, then signoff run signoff/tidora_vpc3.toml)
```

`make sim` prints the adc bench's figures and the rows that read them (met, missed or not yet measured),
and fails only when the simulation did not finish. At typical it took 49 minutes alone on the 8 cores
(6,554 CPU-seconds; each levels run 28 minutes) in the session run with the back-end's replay, whose lock run
still had 16 conversions at tt.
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

The whole circuit has 2,570 transistors (`make count`): the sampling bank 1,128 (its tap buffers 256) and its
drive 16, the delay line 747, the converter trio 216, the sequencer 250, the charge pump 141, the flash 46 and the bias 16 instance
lines. That is over the plan's budget of 1,800, which stands in signoff/pending.

The adc decks run the trapezoidal method with KLU at reltol = 1e-4, trtol 3 and a 0.2 ns step limit
(0.5 ns stopped lock runs in their first conversion at ff_cold, and with the tap buffers at tt and ss_cold); the convergence case's decks put the
first three conversions at tt within 0.042 LSB of gear at reltol 1e-5 (scratch runs of this circuit), and
trtol 7 moved the first phase error by 0.2 LSB on an earlier circuit (docs/design-notes.md). Each run waits
600 ns for the bias before its first edge.

A Newton iteration of the whole circuit costs about 21 ms of CPU, 75 % of it in the PSP model (perf record of
a lock deck), and a conversion about 7,900 iterations at tt and 9,500 at ff_cold (scratch lock decks), so the
bench's work sets its time. In the whole CI run of 8261525 a lock run's conversion cost 2.20 CPU-minutes at
tt, 2.02 at ss_hot, 2.37 at ss_cold and 2.46 at ff_cold (cpu_min_per_conversion, the settle included),
against the plan's 2; the lock runs ended 41-47 minutes and the levels runs about 57 minutes into the adc
bench's 90, and the whole run took 3,673 s. What brought the bench inside its limit, after the CI runs of
86b38ba, 4051141 and 991acc7 stopped it at 90 minutes:
- the back-end runs on each levels run's record after it, not inside it, since its bridges cost the
  transistor run 44 % more timepoints;
- the lock runs are shorter where the loop locks sooner (14 conversions at tt and ff_cold, 12 at ss_cold);
- the levels runs run 5 steps of priority below the lock run, to its end;
- ff_cold, where a conversion costs about 20 % more, runs its levels in three groups;
- every deck solves with KLU (the configuration's options): dll_dnl's sample 1 gave the same DNL to the last
  digit in 13 % less time, its worst sample (8) 0.0977 LSB against 0.1038 with Sparse 1.3 and 0.0971 with
  gear at reltol 1e-5; adc_model's .noise decks keep Sparse 1.3, since ngspice runs no .noise with KLU, and
  so does amp_stability, whose operating points at ss_cold and ff_cold went wrong with KLU;
- trio_match and pw_inl run the trapezoidal method, 22-24 % faster and as close to gear at reltol 1e-5;
- the drawn trio's sign-off runs after the converter's.
In the whole CI run of 9a49564, with the tap buffers and the 0.2 ns step limit at every corner, a lock run's conversion cost 3.28 CPU-minutes at tt, 3.01 ss_hot, 3.43 ss_cold and 3.62 ff_cold, the lock runs ended 58-69 minutes in and the levels runs about 85 minutes in, 5 minutes inside the bench's limit; the spec check took 5,132 s.
The CI time against the plan's 45 minutes stays open (signoff/pending, ci_time and conversion_cost).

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

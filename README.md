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
The back-end logic and the real-number model are not built yet, so the adc bench decodes th and kreg with
the project's measurement code (measure/codes.py: 3-input majority bubble correction with virtual ends
th0 = 1 and th65 = 0, fine 0..64, code = min(127, fine + 32 k)).

## Results

No whole CI run was made on this circuit. The table comes from the pre-CI runs: `signoff sim` of every
bench at its row's corners on commit 93751da (bias_start with the loads committed after it), every figure from the schematic with estimated wire loads
(no layout is drawn and no model exists yet). Those runs' lock runs were 12 conversions; the adc figures
are those of their first 6 conversions, as the bench now runs them, with the levels preset from the sixth
conversion's control voltage. Rows that are missed stand in signoff/pending with their cause.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Converts 16 DC levels within +-2 LSB at typical | at most 2 | 1 | LSB | tt | 1 | 1 | met |
| Code error on 16 DC levels, loop filter preset near lock | at most 2 | 14 | LSB | ss_cold | 1 | 14 | missed |
| Supply and reference power while converting | at most 0.5 | 0.435 | mW | tt | 0.435 | 0.435 | met |
| DLL lock from reset: conversions until the phase error stays under 0.5 LSB | at most 120 | 1000 | cycles | ss_hot, ss_cold, ff_cold | 3 | 1000 | missed |
| DLL residual phase error once locked | at most 0.5 | 1000 | LSB | ss_hot, ss_cold, ff_cold | 1.28 | 1000 | missed |
| DLL loop stability: phase-error overshoot past zero during lock | at most 0.5 | 1000 | LSB | ss_hot, ss_cold, ff_cold | 0 | 1000 | missed |
| Model against transistors on the same 16 DC levels | at most 1 | | LSB | | | | not measured |
| Phase-spacing DNL of the 64 DLL phases under mismatch, every sample | at most 0.4 | 0.0528 | LSB | tt sample 6 | 0.0330 | 0.0528 | met |
| Pulse-width INL of the converter trio over the span | at most 0.5 | 1.160 | LSB | ss_hot | 0.330 | 1.160 | missed |
| Code-time error of the converter trio under mismatch, every sample | at most 2 | 3.521 | LSB | tt sample 5 | 0.369 | 3.521 | missed |
| Zero-crossing detector trip point, highest of the three converters | at most 0.6 | 0.490 | V | ss_cold | 0.451 | 0.490 | met |
| Beta-multiplier start-up: worst of a 10 us ramp, a 10 ns power-up and the forced dead state | at most 1000 | 944 | ns | ss_hot | 528 | 944 | met |
| Coarse flash threshold error against the sampled input under mismatch (own row) | at most 50 | 24.5 | mV | tt sample 16 | 6.5 | 24.5 | met |
| SNDR near Nyquist at the worst corner (model) | at least 40 | | dB | | | | not measured |
| SNDR near Nyquist at typical, stretch (model) | at least 42 | | dB | | | | not measured (stretch) |
| Code DNL from a long ramp, stretch (model) | at most 0.5 | | LSB | | | | not measured (stretch) |
| Back-end bench, reset test, routing and slack (RTL and flow, five rows) | | | | | | | not measured |

The adc bench's own figures in the same runs (schematic, 6-conversion view): the window T_A was 11.67 ns at
tt, 14.57 at ss_hot, 16.81 at ss_cold and 8.92 at ff_cold once settled; the line against the window
(line_gain_lsb) followed the phase error within 0.05 LSB, so the reference path's launch copy tracks;
the loop gain a conversion was 0.66-0.87 at tt, 0.51-0.74 at ss_hot, 0.74-0.78 at ff_cold and 0.75-1.91 at
ss_cold; a conversion ended (done_ns) within 31.3 ns at tt and 43.1 ns at ss_cold (the first conversion).
The levels read one code high at the first conversion of each group and in most others at tt (0.435 mW,
reference droop up to 33 mV at the pins), two high at ss_hot; at ss_cold the first conversion of each group
reads 12-14 high and the next one 2-7 low (signoff/pending, code_error). The residual at tt (1.28 LSB) comes
from the same first conversions, whose window is 1.4 % long.

## Listed cases

These benches sit beside the rows, so `signoff run` leaves them out; `make cases` runs them and
`make crossings` runs each block's shortest bench at the crossed corners. The figures are from the
schematic. Those of vpc_track, dll_trim and adc_convergence come from `signoff sim` runs of the blocks as
committed here; flash_check and bank_hold were last run on the first circuit, whose flash and bank are
unchanged; the rest were not run on this circuit.

| case | bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| sampling gate R over 0.6-1.0 V, largest (R3) | vpc_track, r_on_max_ohm | not rerun | not run | 145 | not run |
| sampling gate tau spread over the span (R3) | vpc_track, tau_spread_ns | not rerun | not run | 0.062 | not run |
| shifted unit's vrefn switch R (S1) | vpc_track, shift_r_ohm | not rerun | not run | 100 | not run |
| shifted plate's sag while ramping, mV (S1) | pw_inl, shift_sag_mv (pre-CI run) | 0.70 | 0.95 | 0.79 | 0.62 |
| line's fast end over T_A | dll_trim, trim_fast_ratio | 0.795 | not run | not run | not run |
| line's slow end over T_A | dll_trim, trim_slow_ratio | 1.68 | not run | not run | not run |
| flash decision time, 5 mV from a threshold (ns) | flash_check, t_decide_ns | 0.58 | 0.95 | 0.80 | 0.38 |
| flash wrong decisions | flash_check, errors | 0 | 0 | 0 | 0 |
| bank outputs changed over a 10 us clock stop (R8) | bank_hold, held_errors | not run | 0 | not run | not run |
| loop filter preset at the slow end (R4) | adc_recovery | not run | not run | not run | not run |
| line and loop alone from reset | dll_loop | not rerun with Icp 2 uA | not run | not run | not run |
| step settings against reltol 1e-5, first 3 conversions (F7) | adc_convergence, step_error_lsb | stopped before the tighter run ended | not run | not run | not run |
| crossed corners | make crossings | not run | | | |

## Commands

Two commands set up and run everything on a fresh machine that has the tools below:

```
make sim     # the whole circuit at typical: lock run from reset, then the 16 DC levels (adc bench)
make test    # measurement tests (pytest), then the whole sign-off: signoff run signoff/tidora.toml
```

`make sim` prints the adc bench's figures and the rows that read them (met, missed or not yet measured),
and fails only when the simulation did not finish. At typical it takes about an hour on a machine with
four free cores (about 125 CPU-minutes, estimated from the pre-CI runs): the lock run is about 35 minutes,
then the four groups of levels run side by side for about 25.
`make sim CORNER=ss_cold` runs another corner, `make cases` runs the listed cases beside the rows,
`make crossings` the crossed corners, and `make count` counts the transistors. CI (`.ci/run`) installs the
Python packages, runs `make test` and prints `signoff/pending`.

## Tools

- `signoff`, the project's sign-off command (`signoff help`). It runs every bench at the specification's
  corners and holds each figure to its row. Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
  means that everything that failed is listed in `signoff/pending`, with its reason.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (models and `sg13g2_stdcell`).
- Python 3 with numpy, scipy and pytest (installed by `make` and by CI when missing).

## Simulation cost

The whole circuit has 2,127 transistors (`make count`): the sampling bank 916, the delay line 597, the
converter trio 210, the sequencer 202, the charge pump 130, the flash 46 and the bias 16. That is over the
plan's budget of 1,800, which stands in signoff/pending.

The adc decks run the trapezoidal method with KLU at reltol = 1e-4 and a 0.5 ns step limit. In the pre-CI
runs a 12-conversion lock run took 3,801 s of analysis at ss_hot, 4,069 s at tt, 4,500 s at ff_cold and
5,010 s at ss_cold, with the first edge at 1.15 us: about 5 CPU-minutes a conversion, against the plan's 2.
With four corners side by side the adc bench then ran past its 100-minute limit before its levels ended,
so the lock run is now 6 conversions and the bench's limit 115 minutes. The 16 levels run in four groups of
four side by side. The levels of the table were run apart from signoff (the bench's own decks, headers and
netlists of the pre-CI run), preset from the sixth conversion's control voltage.

No whole CI run was made on this circuit. From the pre-CI runs it is estimated at about 90 minutes on 8
cores and about 650 core-minutes: the four lock runs take 30-45 minutes, then the sixteen groups of levels
about 23 CPU-minutes each. That is over the plan's 45 minutes and 360 core-minutes (signoff/pending).

## Repository

| path | contents |
|---|---|
| spice/ | one block a file, hand-written SPICE; `tidora.spice` wires them |
| benches/ | ngspice decks, and the whole-circuit command bench `adc.py` |
| measure/ | measurement code: thermometer decoding, code error, edge times, phase error, lock figures |
| tests/ | known-answer tests of the measurement code, and planted faults in tests/faults/ |
| signoff/ | the configuration, the locked limits (a copy, never edited) and the pending list |
| docs/ | design notes (failures met, with cause and fix) and the review table |
| crossings/ | the crossed corners' configuration, which includes signoff/tidora.toml |
| tools/ | transistor count |

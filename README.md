# tidora

tidora is a 7-bit, 16 MS/s zero-crossing time-domain ADC for the telemetry path of a power-management
chip on IHP SG13G2. It converts rail, current-sense and die-temperature voltages between 0.6 V and 1.0 V
(vrefn to vrefp) from a 1.08-1.32 V supply over -40 to 125 C, without trim.

Three matched voltage-to-pulse-width converters sample the input, vrefn and vrefp on capacitors and ramp
them down with equal current sinks to a zero-crossing detector. The lo and mid pulses bound a reference
window T_A = (C + Cp) 0.2 V / I of about 11.6 ns at typical, which a delay-locked line of 64 starved stages
divides into LSB steps. A bank of 64 TSPC samplers, clocked by the taps, samples the input pulse and gives a
thermometer word. A 1.5-bit flash shifts the input down by 0, 100 or 200 mV before the ramp, so the 200 mV
fine window absorbs up to 50 mV of comparator offset. The code is min(127, fine + 32 k).

```
 vin ──┬──────────────────────────► vpc in ──pin──► buffer tree ──► 64 TSPC samplers ──► th1..th64
       │                              ▲ shift k (sh1, sh2)                ▲ taps t1..t64
       └─► flash (3/8, 5/8) ──────────┘ klo, khi ──► kreg (latched while tracking) ──► kreg0, kreg1
 vrefn ──────────────────────────► vpc lo ──plo fall──► din ──► 64-stage starved line ──► t1..t64
 vrefp ──────────────────────────► vpc mid ──pmid fall──► PFD ◄── t64          ▲ vctrl        ▲ istarve
                                     (k = 2)               └─► charge pump ───┘               │
 clk ──► sequencer (kit gates): trk, strobe, ramp, shift, done, abort, din, clear       beta-multiplier bias
```

The circuit is hand-written SPICE on the kit's devices and standard cells, one block a file in spice/.
The back-end logic and the real-number model are not built yet, so the adc bench decodes th and kreg with
the project's measurement code (measure/codes.py: 3-input majority bubble correction with virtual ends
th0 = 1 and th65 = 0, fine 0..64, code = min(127, fine + 32 k)).

## Results

The table is the sign-off's own (build/signoff/tidora/spec/table.md) from one whole CI run, `signoff run signoff/tidora.toml` on a clean clone of commit 6f0a835, every figure from the schematic with estimated wire loads; no layout is drawn and no model exists yet. Rows that are missed stand in signoff/pending with their cause.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Converts 16 DC levels within +-2 LSB at typical (transistors, schematic) | at most 2 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| Code error on 16 DC levels, loop filter preset near lock (transistors, schematic) | at most 2 | 6 | LSB | ss_hot | 1 | 6 | missed on the schematic |
| Supply and reference power while converting (transistors, schematic) | at most 0.5 | 0.1998 | mW | tt | 0.1998 | 0.1998 | met on the schematic |
| DLL lock from reset: conversions until the phase error stays under 0.5 LSB (transistors, schematic) | at most 120 | 1000 | cycles | ss_hot | 8 | 1000 | missed on the schematic |
| DLL residual phase error once locked (transistors, schematic) | at most 0.5 | 9.23 | LSB | ss_hot | 2.649 | 9.23 | missed on the schematic |
| DLL loop stability: phase-error overshoot past zero during lock (transistors, schematic) | at most 0.5 | 4.476 | LSB | ff_cold | 0 | 4.476 | missed on the schematic |
| Model against transistors on the same 16 DC levels (model and transistors) | at most 1 |  | LSB |  |  |  | not measured |
| Phase-spacing DNL of the 64 DLL phases under mismatch, every sample (transistors, schematic) | at most 0.4 | 0.059928 | LSB | tt sample 5 | 0.030442 | 0.059928 | met on the schematic |
| Pulse-width INL of the converter trio over the span (transistors, extracted layout once drawn) | at most 0.5 | 0.23119 | LSB | ss_hot | 0.068553 | 0.23119 | met on the schematic |
| Zero-crossing detector trip point, highest of the three converters (transistors, schematic) | at most 0.6 | 0.51012 | V | ss_cold | 0.40406 | 0.51012 | met on the schematic |
| Beta-multiplier start-up: settling after the supply ramp (transistors, schematic) | at most 1000 | 0 | ns | tt | 0 | 0 | met on the schematic |
| SNDR for an input near Nyquist at the worst corner (model) | at least 40 |  | dB |  |  |  | not measured |
| SNDR near Nyquist at typical, stretch (model) | at least 42 |  | dB |  |  |  | not measured (stretch) |
| Code DNL from a long ramp, stretch (model) | at most 0.5 |  | LSB |  |  |  | not measured (stretch) |
| Back-end self-checking bench around the model (RTL) | at most 0 |  | failures |  |  |  | not measured |
| Back-end outputs unknown after reset (RTL, Icarus) | at most 0 |  | outputs |  |  |  | not measured |
| Back-end routed by the stock OpenROAD flow: router violations | at most 0 |  | violations |  |  |  | not measured |
| Back-end worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Back-end worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |

The adc bench's own figures in the same run (schematic): at tt all 16 levels read one code high except code 4,
the loop locked at the 8th conversion of the lock run with vctrl at 0.728 V, the levels' phase error stayed
within 0.29 LSB, a conversion ended (done_ns) 28.4 ns after the clock edge, and the reference span at the
pins moved by up to 21.9 mV in transients (ref_droop_mv). At ss_hot the loop did not lock (phase error
+7.5 to +9.2 LSB), at ss_cold and ff_cold it overshot by 1.1 and 4.5 LSB; signoff/pending gives the causes.

## Listed cases

These benches sit beside the rows, so `signoff run` leaves them out; `make cases` runs them. The figures
below come from `signoff sim` runs of the schematic made while the blocks were built, with the same block
netlists except the bias start-up node's 2 fF wire load.

| case | bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| sampling gate R over 0.6-1.0 V (R3) | vpc_track, r_on_max_ohm | 506 | 808 | 775 | 376 |
| sampling gate tau spread over the span (R3) | vpc_track, tau_spread_ns | 0.018 | 0.036 | 0.044 | 0.010 |
| top-plate capacitance, largest (fF) | vpc_track, ctop_max_ff | 429 | 466 | 472 | 390 |
| flash decision time, 5 mV from a threshold (ns) | flash_check, t_decide_ns | 0.58 | 0.95 | 0.80 | 0.38 |
| flash wrong decisions | flash_check, errors | 0 | 0 | 0 | 0 |
| bank outputs changed over a 10 us clock stop (R8) | bank_hold, held_errors | not run | 0 | not run | not run |
| loop filter preset at the slow end (R4) | adc_recovery | not run | not run | not run | not run |
| line and loop alone from reset | dll_loop | did not finish in 25 min | not run | not run | not run |

## Commands

Two commands set up and run everything on a fresh machine that has the tools below:

```
make sim     # the whole circuit at typical: lock run from reset, then the 16 DC levels (adc bench)
make test    # measurement tests (pytest), then the whole sign-off: signoff run signoff/tidora.toml
```

`make sim CORNER=ss_cold` runs another corner, `make cases` runs the listed cases beside the rows and
`make count` counts the transistors. CI (`.ci/run`) installs the Python packages, runs `make test` and
prints `signoff/pending`.

## Tools

- `signoff`, the project's sign-off command (`signoff help`). It runs every bench at the specification's
  corners and holds each figure to its row. Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
  means that everything that failed is listed in `signoff/pending`, with its reason.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (models and `sg13g2_stdcell`).
- Python 3 with numpy, scipy and pytest (installed by `make` and by CI when missing).

## Simulation cost

The whole circuit has 2,127 transistors (`make count`): the sampling bank 916, the delay line 625, the
converter trio 213, the sequencer 202, the charge pump 107, the flash 46 and the bias 16. That is over the
plan's budget of 1,800, which stands in signoff/pending.

The adc decks run gear at reltol = 1e-4 with a 0.5 ns step limit; looser settings stopped with "timestep
too small" (docs/design-notes.md). The lock run (8 conversions after 1 us of settling) took 2,129 s of
analysis at tt and 2,309 s at ss_cold in the CI run, so a conversion costs at most 4.4 minutes at tt and
4.8 minutes at ss_cold. The lock run is therefore 8
conversions rather than the plan's 24, and the 16 levels run in four groups of four side by side.

The whole CI run (`.ci/run` on a clean clone with an empty HOME, 8 cores) took 74 minutes of wall time and 492 core-minutes.

## Repository

| path | contents |
|---|---|
| spice/ | one block a file, hand-written SPICE; `tidora.spice` wires them |
| benches/ | ngspice decks, and the whole-circuit command bench `adc.py` |
| measure/ | measurement code: thermometer decoding, code error, edge times, phase error, lock figures |
| tests/ | known-answer tests of the measurement code, and planted faults in tests/faults/ |
| signoff/ | the configuration, the locked limits (a copy, never edited) and the pending list |
| docs/ | design notes (failures met, with cause and fix) and the review table |
| tools/ | transistor count |

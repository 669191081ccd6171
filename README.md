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

RESULTS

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

SIMCOST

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

# tidora datasheet

7-bit, 16 MS/s zero-crossing time-domain ADC for the telemetry path of a power-management chip, IHP SG13G2.

The blocks between `<!-- ... begin -->` and `<!-- ... end -->` markers are written by `tools/datasheet.py`
(`make datasheet`) from the records of `signoff sim` run folders; the run folders are named in each block.
Edit the text outside the markers only. The converter trio is drawn (layout/tidora_vpc3.py, under Layout
below), but the whole-circuit benches do not use it yet: every transistor figure in the tables comes from the
schematic (hand-written SPICE with estimated wire loads); only the Layout section's pw_inl_drawn figures come
from the drawn trio's extracted netlist. With the drawn trio's extracted netlist in its place, the whole circuit of
commit e2448da failed the power row at tt and the code-error and DLL-residual rows at ss_cold; that run was not
repeated on the present circuit.

## Description

tidora converts rail, current-sense and die-temperature voltages between vrefn (0.6 V) and vrefp (1.0 V)
without trim. Three converters matched by area sample the input, vrefn and vrefp on about 2.2 pF each and
ramp them down with equal 45 uA sinks to zero-crossing detectors. The lo and mid pulses bound a reference
window T_A = (C + Cp) 0.2 V / I, about 11.6 ns at typical, which a delay-locked line of 64 current-starved
stages divides into LSB steps; 64 TSPC samplers, each clocked by its tap through a kit buffer, sample the
input's pulse into a thermometer word th1..th64. A 1.5-bit flash (thresholds at 3/8 and 5/8 of the span) shifts the input down by
0, 100 or 200 mV before the ramp and sets kreg0, kreg1. The back-end (rtl/tidora_backend.sv) corrects bubbles
with a 3-input majority (virtual ends th0 = 1, th65 = 0), counts the fine code 0..64 and gives
code = min(127, fine + 32 k), k = kreg0 + kreg1.

LSB = 0.4 V / 128 = 3.125 mV; in time, T_A / 64.

## Pins

Analog core, `tidora` in spice/tidora.spice:

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08-1.32 V core supply and ground |
| vin | analog in | input, 0.6-1.0 V; sampled on the rising edge of clk |
| vrefp, vrefn | analog in | references, 1.0 V and 0.6 V; 20 pF of on-chip decoupling each |
| clk | digital in | conversion clock, 16 MHz; a rising edge starts a conversion |
| rst_n | digital in | active-low reset of the sequencer and the loop (see Operating conditions) |
| th1..th64 | digital out | thermometer word, held until the next conversion's samplers fire |
| kreg0, kreg1 | digital out | coarse shift bits, latched while the converters track |
| vmid | analog out | (vrefp + vrefn)/2 from the flash's ladder, a monitor only |
| vctrl | analog | the line's loop-filter voltage, a test pin (benches preset and observe it) |

Back-end, `tidora_backend` in rtl/tidora_backend.sv:

| Pin | Direction | Function |
|---|---|---|
| clk | in | the core's clk; the output register takes conversion n on edge n + 1 |
| rst_n | in | asynchronous active-low reset of code, valid and the valid counter |
| th[64:1], kreg[1:0] | in | from the core |
| code[6:0] | out | output code, 0..127 |
| valid | out | high from 128 conversions after reset on |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply vdd | 1.08-1.32 V (corners at 1.08, 1.2 and 1.32 V) |
| Temperature | -40 to 125 C |
| Input span | vrefn to vrefp: 0.6-1.0 V |
| Clock | 16 MHz (62.5 ns a conversion), 50 % duty in the benches |
| Corners | tt (1.2 V, 27 C); ss_hot (1.08 V, 125 C); ss_cold (1.08 V, -40 C); ff_cold (1.32 V, -40 C) |

Reset: rst_n low holds the sampling gates and ties the loop filter to the trim's centre. Release rst_n at
least 30 ns before the first clock edge, as the adc bench does (released at 1120 ns, first edge at 1150 ns,
after the bias has settled from power-up). The loop then locks over the first conversions; the back-end
marks codes valid 128 conversions after reset, above the lock limit of 120 conversions.

## Rows

Every row of signoff/tidora.limits.toml, then the project's own rows (signoff/tidora.toml), with the worst
figure over the run folders given. A row with no figure in those runs reads 'not measured'; a missed row
gives its figure. Source: schematic (SPICE on transistors), model (real-number model), RTL or stock flow.
The run folders below (build/ is not committed): build/pre_adc and build/pre_model are `signoff sim` runs of
the adc and adc_model benches at the four corners on the tree of this datasheet (the loop filter of C_lf
192 fF, levels runs that hold their first conversion out, the model's noise from .noise);
build/ci_55900f1_blocks holds the other benches' records from the sign-off's own record of the whole CI run
of commit 55900f1 (`.ci/run` on a clean clone with an empty HOME), copied without its adc and adc_model rows:
the blocks those benches simulate are unchanged since.

<!-- runs begin -->
| Option | Run folder | Bench | Folders | Source |
|---|---|---|---|---|
| --adc | build/pre_adc | adc | tt, ss_hot, ss_cold, ff_cold | schematic |
| --dnl | build/ci_55900f1_blocks | dll_dnl | 16 samples | schematic |
| --model | build/pre_model | adc_model | tt, ss_hot, ss_cold, ff_cold | model |
| --trio | build/ci_55900f1_blocks | trio_match | 16 samples | schematic |
<!-- runs end -->

<!-- rows begin -->
| Row | Limit | Worst | Unit | Where | Status | Source | Run |
|---|---|---|---|---|---|---|---|
| Converts 16 DC levels within +-2 LSB at typical (transistors, schematic) | at most 2 | 1 | LSB | tt | met | schematic | build/pre_adc |
| Code error on 16 DC levels, loop filter preset near lock (transistors, schematic) | at most 2 | 1 | LSB | tt | met | schematic | build/pre_adc |
| Supply and reference power while converting (transistors, schematic) | at most 0.5 | 0.4281 | mW | tt | met | schematic | build/pre_adc |
| DLL lock from reset: conversions until the phase error stays under 0.5 LSB (transistors, schematic) | at most 120 | 7 | cycles | ss_hot | met | schematic | build/pre_adc |
| DLL residual phase error once locked (transistors, schematic) | at most 0.5 | 0.767 | LSB | ff_cold | missed | schematic | build/pre_adc |
| DLL loop stability: phase-error overshoot past zero during lock (transistors, schematic) | at most 0.5 | 0.174 | LSB | ss_cold | met | schematic | build/pre_adc |
| Model against transistors on the same 16 DC levels (model and transistors) | at most 1 | 1 | LSB | tt | met | schematic | build/pre_adc |
| Phase-spacing DNL of the 64 DLL phases under mismatch, every sample (transistors, schematic) | at most 0.4 | 0.05164 | LSB | tt sample 6 | met | schematic | build/ci_55900f1_blocks |
| Code-time error of the converter trio over the span under mismatch, every sample: offset, gain and coarse steps against the ideal line (transistors) | at most 2 | 3.521 | LSB | tt sample 5 | missed | schematic | build/ci_55900f1_blocks |
| Pulse-width INL of the converter trio over the span (transistors, extracted layout once drawn) | at most 0.5 | 1.16 | LSB | ss_hot | missed | schematic | build/ci_55900f1_blocks |
| Zero-crossing detector trip point, highest of the three converters (transistors, schematic) | at most 0.6 | 0.4903 | V | ss_cold | met | schematic | build/ci_55900f1_blocks |
| Beta-multiplier start-up: settling after the supply ramp (transistors, schematic) | at most 1000 | 944.5 | ns | ss_hot | met | schematic | build/ci_55900f1_blocks |
| SNDR for an input near Nyquist at the worst corner (model) | at least 40 | 39.21 | dB | ff_cold | missed | model | build/pre_model |
| SNDR near Nyquist at typical, stretch (model) | at least 42 | 41.27 | dB | tt | missed (stretch) | model | build/pre_model |
| Code DNL from a long ramp, stretch (model) | at most 0.5 | 0.8374 | LSB | ss_cold | missed (stretch) | model | build/pre_model |
| Back-end self-checking bench around the model (RTL) | at most 0 | 0 | failures | tt | met | RTL | build/ci_55900f1_blocks |
| Back-end outputs unknown after reset (RTL, Icarus) | at most 0 | 0 | outputs | tt | met | RTL | build/ci_55900f1_blocks |
| Back-end routed by the stock OpenROAD flow: router violations | at most 0 | 0 | violations | tt | met | stock flow | build/ci_55900f1_blocks |
| Back-end worst setup slack, slow and fast corners, 5% derate | at least 0 | 9.567 | ns | tt | met | stock flow | build/ci_55900f1_blocks |
| Back-end worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.128 | ns | tt | met | stock flow | build/ci_55900f1_blocks |
| Coarse flash threshold error against the sampled input, slewing 9.5 mV/ns, under mismatch (transistors, schematic) (project row) | at most 50 | 24.54 | mV | tt sample 16 | met | schematic | build/ci_55900f1_blocks |
<!-- rows end -->

## Power

<!-- power begin -->
From the adc bench in build/pre_adc (schematic, estimated wire loads): mean supply and reference power over the level runs' conversions, and the reference span's largest droop at the pins.

| Corner | Power (mW) | Reference droop (mV) | Conversion done (ns) |
|---|---|---|---|
| tt | 0.4281 | 32.84 | 31.4 |
| ss_hot | 0.3426 | 30.62 | 39.73 |
| ss_cold | 0.3059 | 29.59 | 39.64 |
| ff_cold | 0.5578 | 32.34 | 24.27 |
<!-- power end -->

## Noise

<!-- noise begin -->
Estimates from the adc_model bench in build/pre_model: the sink, detector and delay-line terms come from its own .noise runs at each corner (stationary analyses at the sink's mid-ramp bias, the detector's static trip and a line stage's trip; ngspice has no periodic noise analysis), kT/C is a formula on the trio's fitted capacitance, and the sink's shared part assumes the loop follows half of a common error (a loop gain of 0.5). Code-referred rms, in LSB; the total takes the terms as independent and adds them in power with 1/sqrt(12) LSB of quantisation.

| Corner | kT/C on the in and lo converters | current sinks | zero-crossing detectors | delay-line jitter | total | SNDR (dB) | ENOB |
|---|---|---|---|---|---|---|---|
| tt | 0.0187 | 0.0482 | 0.0432 | 0.0165 | 0.2969 | 41.27 | 6.646 |
| ss_hot | 0.0212 | 0.0433 | 0.0572 | 0.0133 | 0.2985 | 41.19 | 6.633 |
| ss_cold | 0.0157 | 0.0503 | 0.0389 | 0.009 | 0.2961 | 40.66 | 6.545 |
| ff_cold | 0.0171 | 0.0509 | 0.0338 | 0.0244 | 0.2966 | 39.21 | 6.304 |
<!-- noise end -->

## Lock from reset

<!-- lock begin -->
From the adc bench's lock run in build/pre_adc (schematic): conversions from reset until the phase error stays under 0.5 LSB, the residual and the overshoot past zero once settled, the loop gain a conversion and the control voltage at the run's end.

| Corner | Lock (conversions) | Residual (LSB) | Overshoot (LSB) | Loop gain | vctrl at end (V) |
|---|---|---|---|---|---|
| tt | 6 | 0.326 | 0 | 0.35-0.55 | 0.6597 |
| ss_hot | 7 | 0.597 | 0.166 | 0.27-0.47 | 0.6624 |
| ss_cold | 4 | 0.472 | 0.174 | 0.41-0.73 | 0.6892 |
| ff_cold | 7 | 0.767 | 0 | 0.42-0.5 | 0.673 |
<!-- lock end -->

## Mismatch

<!-- mismatch begin -->
Phase-spacing DNL (build/ci_55900f1_blocks, dll_dnl, schematic, 16 samples, control voltage at the trim's reset point): worst 0.0516 LSB, mean 0.0427; 64 tau 9.26-11.24 ns over the samples.

Converter trio (build/ci_55900f1_blocks, trio_match, schematic, 16 samples): offset sigma 0.9965 LSB (mean -0.2042), gain sigma 0.7796 LSB (mean -0.0596), worst code-time error 3.521 LSB.
<!-- mismatch end -->

## Plots

<!-- plots begin -->
![code_error](datasheet/code_error.png)

*Code error of the 16 DC levels (code minus the level's centre code) at tt, ss_hot, ss_cold, ff_cold: bench adc, run build/pre_adc, schematic. Generated by tools/datasheet.py.*

![lock](datasheet/lock.png)

*Lock from reset at tt, ss_hot, ss_cold, ff_cold: the phase error of each conversion (grey: +-0.5 LSB) and v(vctrl) over the lock run: bench adc, run build/pre_adc, schematic. Generated by tools/datasheet.py.*

![phase_dnl](datasheet/phase_dnl.png)

*Phase-spacing DNL of the 64 stages over 16 mismatch samples, the worst of each sample and each spacing: bench dll_dnl, tt, run build/ci_55900f1_blocks, schematic. Generated by tools/datasheet.py.*

![model_spectrum](datasheet/model_spectrum.png)

*Spectrum of the model's -0.5 dBFS sine near Nyquist at ff_cold, the corner of lowest SNDR: bench adc_model, run build/pre_model, model. Generated by tools/datasheet.py.*

![model_transfer](datasheet/model_transfer.png)

*Transfer of the model on a slow ramp, and its code against an ideal quantiser averaged over each LSB of the ramp, at tt, ss_hot, ss_cold, ff_cold: bench adc_model, run build/pre_model, model. Generated by tools/datasheet.py.*
<!-- plots end -->

## Layout

![tidora_vpc3 layout](tidora_vpc3_layout.png)

*The converter trio as drawn by layout/tidora_vpc3.py from the kit's PCells and standard cells: 387.7 x
212.3 um (82,295 um2), the 12 capacitor quarter units common-centroid inside a ring of 18 dummy units at the
bottom, the matched device rows with dummies above them. Generated by the script (`make layout`).*

In the session's `signoff run signoff/tidora_vpc3.toml` (the tree of this datasheet): DRC passed with no
violation (the kit's KLayout decks; density and antenna rules not run); LVS fails on the schematic's
wire-load instances, which a drawn block has no counterpart for, and matched (237 devices, 17 ports) in a
working configuration whose schematic copies have no wire-load lines; pw_inl on the extracted trio read
1.39 LSB at tt, 8.38 at ss_hot, 8.97 at ss_cold and 2.09 at ff_cold (row pw_inl_drawn, at most 0.5: missed):
at the ss corners the drawn mid converter's shift lands as the ramp starts (signoff/pending and
docs/design-notes.md).

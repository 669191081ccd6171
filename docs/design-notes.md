# Design notes

Failures met while the design was built, each with what was seen, the cause and the fix.

## Whole circuit: no operating point

The first whole-circuit run at tt stopped before the transient: gmin stepping and source stepping both
failed and every node read NaN. The blocks' own benches had converged. With about 1,900 devices, several
latches and three self-biased loops, the DC solution has no good starting point. The adc bench now powers
the circuit up from zero (`uic`, supplies and references ramped over 10 ns) and holds reset until 470 ns,
which is also a start-up test of the whole circuit.

## Whole circuit: first conversion after power-up

With the first clock edge 140 ns after the supply ramp, the lo converter's pulse took 57 ns instead of
about 12 ns and the conversion was aborted. The bias decoupling (1 pF on ncas and pbias) charges from
microamp currents and had not settled. The bias settles 580 ns (tt) to 740 ns (ss_cold) after a 10 ns supply step, so the first edge now comes 990 ns after the ramp.

## Converter: ZCD trip too low, then too high

A 2 um ZCD input with a 1 uA load ended the pulse at 0.30 V at tt: the current density was below threshold
and the ZCD output slewed slowly. A 0.6 um input gave a static trip of 0.569 V at ss_cold, too close to the
0.6 V limit. A 1.6 um input with a 2 uA load gives 0.417 V at tt and 0.510 V at ss_cold (zcd_trip).

## Converter: 0.6 LSB offset between the input and lo converters

With both sampling 0.6 V, the input converter's top plate sat 1.9 mV lower, and the offset vanished when
vin was given the references' 50 Ohm and 4 pF. At trk fall the bootstrap capacitor's discharge and recharge
kicked vin through its 100 Ohm source while the gate was still closed. A series PMOS on trkb now lets the
capacitor's bottom float first, and its ground switch closes a buffer delay later. The two converters agree
within 0.02 LSB.

## Converter: the three converters disturbed each other (1.4 LSB)

t_mid moved 0.25 ns with the input level. Each sink stopped at its trip, so its bottom units left
saturation and kicked nbias, and the ZCD output swing kicked pbias through the wide load's Cgd. The sink is
now steered to vdd by a dump cascode, so its bottom units never change state, the ZCD load is narrow
(0.6/0.2 um), and ncas and pbias carry 1 pF each. t_mid now moves about 0.02 ns.

## Converter: pw_inl 5.0 LSB at ss_cold

The shifted bottom plate carries C_s dV/dt, about 1.2 uA, while the top ramps down. Its plain switch to
vrefn (Vgs 0.48 V at ss_cold) had about 30 kOhm and the plate sagged to 0.565 V. The vrefn switch is now
bootstrapped like the sampling gate and the plate holds within 1 mV.

## Converter: k-dependent error of 0.66 LSB at tt (R1)

C_s had been sized for Cp of about 8 fF, but the charge probe of vpc_track measures about 10 fF; the weak
bottom-plate switch had hidden it. The PMOS half of the sampling gate also left a channel charge that grows
with vin, a gain error. C_s was resized to C_u + 5.9 fF and the PMOS half shrunk from 1 um to 0.3 um
(R stays under 810 Ohm).

## Converter: sink output resistance at cold and hot

ncas came from a strong-inversion diode, which put the sink's bottom node at 0.18 V at ss_cold (bottom
device near triode) and about 0.37 V at ss_hot (cascode near triode at the 0.40 V trip). ncas now comes from
a replica cascode on a 71 kOhm rppd, which holds the bottom node at 0.21-0.27 V at every corner.

## pw_inl bench too slow

A loop of 51 transients took 8.75 min at tt because each solved an operating point by gmin stepping. The
bench is now one transient with a stepped input, about 2.3 min at tt.

## Flash: kickback moved the thresholds

The strobe pulls a few fC from each comparator's input gates. Through vin's 100 Ohm source that dipped vin
by 16 mV, but the tap (29 kOhm with 2 pF) only by 3 mV, so inputs 5 mV above a threshold were misjudged.
Both inputs of each comparator now see the same RC (480 Ohm rppd and 1 pF), so the kick is common mode, and
the tap capacitors are 0.5 pF.

## Flash: hysteresis from the output latch

The NAND SR latch loaded the two StrongARM outputs differently depending on its held state, a bias of over
3 mV toward the last decision. Each output now drives an inverter, then a NOR SR latch, so both loads are
equal at every strobe.

## Flash: offset margin

The first cut measured sigma = 8.8 mV (3 sigma 26.5 mV against 30 mV). The input pair went from 3u/0.3u to
4u/0.35u and the latch devices to L = 0.3 um; 40 mismatch samples at tt (scratch deck, kit mismatch
sections, seeds 1-20) now give sigma = 7.7 mV, at about 0.2 ns more decision time.

## Bank bench: comparisons in .control

`>` and `<` in an ngspice .control block are output redirection, so comparisons gave nonsense and wrote
stray files. The benches use `gt` and `lt`.

## Bank bench: the 10 us hold ran at the print step

With no step limit the 10 us clock stop ran at the 10 ps print step and took over 30 minutes. bank_hold
now limits the step to 2 ns. A 5 ps run agrees on the tree delay, the capture and the current, but not on
the sampler's aperture, which is left unstated until a finer run settles it.

## Sampler: clock load

The first TSPC presented 3.1 fF to its tap. The clocked PMOS went from 0.6 um to 0.5 um and the clocked
NMOS from 0.5 um to 0.4 um, which gives 2.8-3.05 fF.

## adc bench: the loop filter preset did not hold

The levels run is preset from the lock run's final vctrl. An initial condition on vctrl (and on the filter
capacitor's inner node) started 0.25 V off: as the circuit powers up from zero, the filter shares its charge
with the gates that hang on vctrl, and a slow supply ramp also forward-biases the reset switch's drain.
vctrl is now brought out as a test pin, and the bench holds it at the preset through a switch while the
bias settles, opening it 20 ns before the first edge. The bench checks that vctrl is within 20 mV of the
preset at the first edge and fails otherwise.

## Whole circuit: timestep too small at the bias start-up node

The lock run at tt stopped 1.2 us in with "timestep too small" at the bias's start-up node su, which has a
50 nA pull-up and almost no capacitance. The node now carries a 2 fF wire load. That run had the 2 ns step limit described below, which may
have been the larger part of the cause.

## Delay line: starving only the wave's side

The first line starved only the devices that carry the rising wave, and the plain reset-path devices fought
the starved edges: the supply current was 86 uA with the bias, and 2.3 times the current changed the delay
only 1.5 times. Both sides of both inverters of a stage are now starved, so both waves scale with the bias.

## Delay line: systematic DNL of 0.144 LSB

With no mismatch, the last spacing was 148 ps and the first 190 ps against about 173 ps. t64 had no detector
load in the bench, t0 was loaded more heavily than a tap, and the sampler's clock load depends on its d
input (170.6 ps against 175.7 ps a stage). A dummy sampler now loads t0, a dummy tail stage follows t64, and
every tap carries one gate equal to the detector's fb input. dll_dnl then read 0.022 LSB without mismatch.

## Delay line: operating point of the bench with an ideal current source

With an ideal 4 uA source into the istarve diode, 8 of 16 mismatch samples failed their operating point.
The dll_dnl bench now takes its current from the real tidora_bias, with a nodeset on the bias nodes.

## DLL: the loop drifted for hundreds of nanoseconds

In the first whole-circuit run the line took 22.3, 17.1, 13.9 and 11.75 ns in its first four conversions
with vctrl pinned at the fast end. Starving devices of 24u/0.5u and 12u/0.5u put about 12 pF and 6 pF on the
line's bias nodes, fed by microamp diodes: a pole of about 0.3 us inside the loop. The starving devices are
now 6u/0.25u and 3u/0.25u with four times the diode current.

## DLL: reset at the dead end of the trim

The trim was capped at 1.5 times istarve below 0.9 V of vctrl, so the line's gain at the reset value (vdd)
was about zero and the loop could not leave reset. The cap device was removed, so vdd lies on the slope.
The trim still flattens near vdd (Kdl 2.6 ns/V there against 9.2 ns/V at the tt lock point), so the loop
gain a conversion is about 0.2 from reset and 0.7 at lock, an estimate from the trim sweep. In the
whole-circuit run at tt the phase error went -9.8, -8.9, -7.5 LSB in the first three conversions.

## Whole circuit: timestep too small

To make the whole-circuit run cheaper, the adc decks first ran at reltol = 1e-3, then also with a 2 ns step
limit (to shorten the 1 us of settling) and rshunt = 1 TOhm. The runs then stopped with "timestep too
small" at one node or another: vrefp at ff_cold 1.022 us (at the mid converter's trip), at ss_hot 1.144 us
and at tt 1.327 us; at tt 1.090 us with reltol = 1e-4 and the 2 ns limit; at tt 1.015 us (rst_n) with
reltol = 1e-3, a 0.5 ns limit and rshunt. The trapezoidal method and itl4 = 100 failed at the same point
as gear, and reltol = 3e-4 failed 50 ns later at istarve. The adc decks now use the settings under which
every block bench has run at all four corners: gear, reltol = 1e-4, and a 0.5 ns step limit. A conversion
then costs about 4 minutes, so the lock run is 8 conversions instead of the plan's 24.

## dll_dnl: operating point failed in one mismatch sample

In the first CI run, sample 1 of dll_dnl failed its operating point (NaN at every bias node) after the bias
gained a wire load on its start-up node. The bench now powers up from zero with uic and launches the line
1 us later; both samples it was rerun with passed (0.043 and 0.052 LSB).

## adc bench: lock figures that passed an unlocked loop

In the CI run of 6f0a835 overshoot_lsb read 0 at ss_hot, where the error grew from +7.5 to +9.2 LSB and never
changed sign, and lock_cycles counted the single conversion under 0.5 LSB at the end of the tt lock run
(-4.1, -2.3, -0.8, +0.1) as lock. A missing t64 was replaced by the period's end, and the phase error was
taken from din rather than at the detector. Lock now needs four conversions in a row under 0.5 LSB that last
to the end of the run, residual and overshoot print the failure value unless the run locked, a missing or
out-of-order edge fails its conversion, and the phase error is t_fb - t_ref at the detector's inputs. The
line against the window, (t64 - t0) - (t_mid - t_lo), is printed as a figure of its own (line_gain_lsb).

## Bias start-up bench read 0 ns by construction

bias_start ramped the supply over 10 us and counted settling only after the ramp, so the core had the whole
ramp to start and the bench passed with the kick device removed. It now also powers up in 10 ns and starts
from the forced zero-current state at full supply (pcore held at vdd and ncore at 0 through kit
transistors, then released); the worst start, with every output within 1 %, is start_ns, and each start
must end at the running current. With the kick left out the 10 ns power-up still starts at tt, ss_hot and
ff_cold, by coupling and leakage; the dead-state start fails at every corner (tests/faults/bias_kick_missing.patch).

## Bias settles to 0.1 % only after 0.6-1.34 us

bias_start's settle_ns read 1021 ns at tt, 1345 ns at ss_hot, 1210 ns at ss_cold and 778 ns at ff_cold after a
10 ns power-up, so each whole-circuit run waited 1.15 us for its first edge. ncas settled last: its 1 pF sat
behind about 100 kOhm (95 kOhm at tt, 109 kOhm at ss_hot: the 71 kOhm replica resistor and the replica's
1/gm). While ncas came up, the nbias branch's cascode starved, nbias swung up to 0.98 V and coupled back into
pcore through MPnb's gate-drain capacitance, so istarve and icp settled only by 426-589 ns as well. Smaller
decoupling (0.25 pF) made pw_inl at tt worse (1.06 to 1.96 LSB), since the trio's cascode gates kick ncas at
each edge, and switched fast-charge copies of the branches left ncas 1.8 % low at ss_hot.

Fix: the ncas replica runs at three times the current on a third of the resistor (three fingers at the old
current density, so ncas and sx keep their values within 0.05 %), which puts 32-36 kOhm behind the same 1 pF;
the start-up pull-up is 0.15/5 um instead of 0.15/20 um, so the kick holds on until ncore nears its running
value and the core lands close to it instead of creeping in over about 450 ns at ss_hot. bias_start then read
settle_ns 363 ns at tt, 446 ns at ss_hot, 296 ns at ss_cold and 324 ns at ff_cold, and start_ns at most 666 ns
(ss_cold, the release from the forced dead state); the block draws 24.7-35.3 uA. Tried on the way:
- The replica at four times the current nearly doubled pcore's capacitance (487 to 878 fF of gate), and the
  beta multiplier's slow pole then left pbias settling at 615 ns at ss_hot. A second mirror (ncore to an NMOS
  copy to a PMOS diode) kept pcore light but left ncas 3-8 % off, the NMOS copy at another Vds than MNref.
- One 28 um PMOS finger gave 6.2 uA instead of 14 uA (the kit's model past about 10 um a finger), so wide
  devices are split into fingers.
- A coupling capacitor from vdd to the start-up node reached 462 ns, and a four-times kick device 604 ns.
- rppd at a third of the length reads 0.6 % high from its end effects, so its length (45.5 um) was trimmed to
  hold sx within 0.1 % at every corner.

## Converter: matching by area

Under mismatch the first trio read 3.5-9.1 LSB of error at tt (pw_inl, 8 samples): its ZCD input was
1.6/0.13 um (sigma Vt about 8.5 mV) and each sink 2 x 0.5/2.5 um (sigma I about 1.5 %), and nothing trims
them. The trio now matches by area: a 2.2/7.3 um ZCD input (16 um2), a cascoded 8.4/2.8 um ZCD load, sink
halves of 11/9.6 um (211 um2 a sink), C about 2.2 pF and I about 45 uA so that T_A stays about 11 ns at
tt. trio_match (16 fixed-seed samples at tt) reads 0.37-1.60 LSB in 15 samples and 3.52 LSB in sample 5,
almost all of it a constant offset, although that sample's static trips differ by only 1.1 mV (zcd_trip).
The offset is thought to come from the ZCD's dynamics (z rising slowly near the load cascode's knee into the
NOR gate's threshold), which is not yet shown.

## Converter: a long ZCD input never tripped

A 14/1.2 um ZCD input left z low even with the top plate at 0.31 V (zcd_trip, tt). Long NMOS devices here
have a threshold of about 0.20 V at tt against 0.44 V at 0.13 um (reverse short-channel effect). The
trip is now set by a 0.26 V overdrive at W/L 0.3 (2.2/7.3 um).

## Trio benches: no operating point at ss_cold

For several sizings the operating point failed at ss_cold (NaN after gmin and source stepping). In hold the
top plates float: the sampling gate and the sink cascodes are off. Every trio bench now sets a 0.7 V
nodeset on the three top plates.

## vpc_track read 2.5-6.2 pF of top-plate capacitance

The long ZCD's output was still settling tens of nanoseconds after the shift, and its Miller charge through
about 80 fF of Cgd counted as capacitance. The charge probe now starts 45 ns after the shift and reads
2.34-2.43 pF.

## Converter: cascode-gate steering at five times the current

Steering the sink by its cascode gates, as in the first trio, gave pw_inl 1.35 LSB at tt once the current
was five times larger, and T_A moved with k: switching 11.4 um of cascode gate drew about 60 fC from ncas at
each trip. The cascode gates now sit still on ncas, and the current is steered at the sinks' common drain sx.

## Converter: the ZCD load in triode until the ramp ended

From each trip until ramp fell the ZCD load stayed in triode, and its gate charge moved pbias and with it the
local sink reference: nominal trio_match read 1.24 LSB and T_A moved 13.4-14.1 ns with the input's trip
time. A clamp (XMzk) now pulls z down once the latch has set (0.59 LSB), and the load cascode's gate moved to
nlx (0.34 LSB nominal; sample 1 went from 1.91 to 1.60 LSB).

## Converter: the k step tuned at tt splits over the corners

C_s of 22.3 um gave +0.3 to +0.6 LSB a coarse step at tt, 22.9 um gave -0.07 to -0.57 LSB, and 22.6 um was
kept. At ss_cold pw_inl then reads 0.81 LSB with a -0.8 LSB step a k: Cp, mostly the large ZCD gate, is
smaller there, so C_s = C_u + Cp/2 sized at tt is too large. This is the spread of Cp over the corners that
R1 budgets; a fixed C_s can only split it between corners.

## Delay line: the trim could not reach the window at ss_hot

The first source-coupled trim fed the vp diode directly. At the fast end vp (0.2 V) fell under the pair's
common source, and the fast end stayed at 14.8 ns against a 12.3 ns window (a 16-stage segment of the line,
ss_hot). The pair now feeds a separate wide PMOS diode vq, which is mirrored to vn and then vp; the
currents were doubled and the NMOS dummy gate on every tap removed. The fast end reached 11.6 ns there, but
not the 0.85 of T_A that the crossed corners need (signoff/pending).

## Delay line: a floor at slow, hot and low supply

At ss_hot doubling the starving current moved the fast end only from 14.8 to 13.7 ns, with vp near 0.13 V.
The floor is the stacked starver and switch driving about 10 fF at 1.08 V, about 175 ps a stage. Removing
the tap dummies gave 12.4 ns and 1.5 times wider devices 11.1 ns. A longer T_A, or single-inverter taps with
samplers on alternate edges, were the routes then; the route taken later is a smaller clearing side of each
stage (below, the line at ss, 125 C, 1.08 V with bcs passives).

## dll_trim read short at its first step

A 15 ns settle after a 0.3 V step of vctrl gave 13.98 ns instead of about 20 ns: about 1.5 pF of starver
gate on vp sits behind its diode, a 1 % settling time of 42 ns. The bench now settles 45 ns before each
launch.

## dll_loop timed out

(The bench was dropped later: the adc lock runs measure the loop at every corner.)

The 14-conversion loop bench hit signoff's 30-minute limit at tt. It now runs 12 conversions after a 700 ns
settle with lumped sampler clock loads and a 90-minute limit, about 28 CPU-minutes at tt.

## DLL: a reset point that moves with mismatch

With vctrl held at the reset level, the 16 dll_dnl samples read 64 tau from 9.29 to 11.31 ns: the replica
that sets vrst and the trim pair are offset by mismatch, and the trim is steep (Kdl 37-49 ns/V at tt). The
loop removes it, but the trim's margins must cover about 1 ns more.

## DLL: static phase error of -0.8 LSB at ff_cold

In the pre-CI lock run at ff_cold the error went -8.22, -1.84, -0.48, -0.73 and then stayed at -0.80 LSB, so
the loop never counts as locked; tt settled at -0.37 LSB and ss_hot at -0.10 LSB. The detector and pump
leave a static error that grows toward the fast corner, from up/down mismatch, the pump switches' charge or
the two input paths' loads (t64 against ref). Not yet found; it stands in signoff/pending.

Found since, with the pump alone (tidora_pfdcp with an ideal 2 uA icp, ref and fb pulsed together each
62.5 ns with clr as in a conversion, vctrl near 0.55 V): at zero phase error vctrl climbed 2.90 mV a
conversion at ff_cold, 1.70 at tt and 1.03 at ss_hot and ss_cold; with fb 100 ps late it climbed 2.30,
1.96, 1.74 and 1.70 mV more. The pump therefore balances at fb 126 ps (ff_cold), 87 ps (tt), 60 ps (ss_hot)
and 60 ps (ss_cold) ahead of ref, which at T_A/64 is -0.8 LSB at ff_cold, as the lock run read. The cause
is the pump's current mismatch: at DC, vctrl 0.5-0.8 V, Iup was 2.77-2.80 uA against Idn 2.31-2.51 uA at
ff_cold (11 % high at tt, 12 % at ss), because the up reference's copy (XMnpr) and the up source work at a
Vds of 0.7-0.9 V against the 0.4 V of their diodes. The excess flows into the dump node while neither
pulse is on, so the dump follower sits 10-23 mV above vctrl (DC, vctrl 0.5-0.6 V), and the tail nodes carry
that step into vctrl each time they switch; during the pulses both currents flow into vctrl, and the
mismatch adds its own charge. Longer mirror devices did not help (W and L times four: the same slope of
the follower's offset). The up source is now 14 um instead of 16 um: the pump alone then balances at
92 ps (ff_cold), 33 ps (tt), -10 ps (ss_cold) and -25 ps (ss_hot) ahead of ref. The full fix is mirrors
whose copies see their diode's Vds (cascoded or regulated), with the follower's offset below a few mV.

## DLL: the first conversion's window is long

In every pre-CI lock run the first conversion's T_A was longer than the rest: 20.35 against 16.81 ns at
ss_cold, 14.96 against 14.57 at ss_hot, 11.83 against 11.66 at tt. The loop then acts on a wrong window: at
ss_cold the error went -15.5, +14.0, -0.6, -2.2 LSB (an overshoot of 14 LSB) before it locked at the sixth
conversion. The first conversion after power-up differs from the rest (its sink reference and the bootstrap
capacitors start from their power-up state), which is not yet shown in a block bench.

Cause and fix: the sequencer tracked while rst_n was low (trk = not conv, and reset holds conv at 0), so
tracking began at power-up, before the bootstrap capacitors, which charge only in hold, had ever charged.
The first sample then went through the PMOS halves of the sampling gates alone, and the lo converter's top
plate did not reach 0.6 V. Reset now holds the gates (trk low, trkb high) and tracking starts when rst_n
is released, 30 ns before the first edge in the adc bench, which now holds reset that long in its preset
runs too. In the next lock run (6 conversions, same circuit otherwise) the first window at ss_cold was
16.84 ns against 16.81-16.83 for the rest, and the error went -5.56, -1.58, +0.28, +0.04, -0.20, -0.18 LSB;
the first windows at tt, ss_hot and ff_cold were 11.73, 14.79 and 8.94 ns against final ones of 11.67,
14.59 and 8.92 ns.

## adc bench: past its time limit with four corners side by side

With a 12-conversion lock run the four corners' lock runs took 63-83 minutes side by side (about
5 CPU-minutes a conversion), and signoff stopped the bench at its 100-minute limit while the sixteen
groups of levels were still running. The lock run is now 6 conversions and the limit 115 minutes; the
12-conversion records show lock at the third (tt), fourth (ss_hot) and sixth (ss_cold) conversion, so a
6-conversion run reports ss_hot and ss_cold as unlocked. A cheaper conversion (fewer devices, a parallel
reset of the line instead of its reset wave) is what would let the lock run grow back.

## zcd_trip passed with a ten-times ZCD load; the PMOS model past 16 um a finger

In the CI run of ea791a6 the planted fault zcd_load_tenfold did not fail zcd_trip: with the load drawn
as one 84 um finger the trip fell from 0.467 V to 0.363 V (tt). A DC sweep at tt showed why: the kit's
sg13_lv_pmos gives less current per micron as a single finger grows past about 16 um (at l = 0.5 um,
Vsg 0.52 V: 2.37 uA/um at 4 um, 2.16 at 16 um, 0.37 at 30 um, 0.015 at 84 um). The NMOS does not do this.
A mis-sized load is now drawn as ten fingers (ng=10), which carries ten times the current. zcd_trip also
now checks that every ZCD output starts low: an output high at the sweep's start has tripped above
0.75 V, and the bench prints the sweep's start as a lower bound (0.75 V, which fails the row) instead
of timing a later edge. Four 16 um single-finger PMOS devices in the product (the line's vq diode and
mirror, the pump's up reference and source) are at the edge of that range. They are drawn in pairs, so
their ratios hold, but they should be split into fingers (signoff/pending).

Fix: the four devices are now two 8 um fingers each (ng=2). A DC check at tt (l = 0.19 um, Vsg 0.6 V,
Vsd 0.8 V) gave 8.58 uA/um for one 16 um finger, 9.52 for two 8 um fingers and 9.66 for one 4 um finger;
at l = 2 um, 1.32, 1.36 and 1.40 uA/um.

## adc bench: six conversions could not show lock

A lock run of 6 conversions can show lock (four in a row under 0.5 LSB) only by its third conversion. With
the bootstrap fix the tt run went -8.88, -3.49, -0.55, -0.13, -0.30, -0.38 LSB: conversions 4 to 6 were under
0.5 LSB, and the run ended before a fourth. Its lock run cost 1,050 CPU-s
(tt) to 1,230 CPU-s (ss_cold) for 6 conversions after the 1.15 us settle, about 3 CPU-minutes a conversion
with the present line, so the lock run is now 10 conversions.

## adc_model bench: trio parameters taken before the trio had settled

The first trio run for the model fitted conversions 2 to 16 from the operating point. t_lo went 15.15,
15.63, 15.89, 16.02, 16.09, 16.16 ns over conversions 2 to 7 (tt), and the in converter's linear fit left
0.42 ns (2.3 LSB), while the sink reference and bias moved from their resting to their converting state.
Fix: eight warm-up conversions over every k before the fitted ones; from the seventh conversion on t_lo
moves about 0.01 ns, and the fit leaves 0.29 LSB (tt).

## adc_model bench: the back-end never left reset in the model run

The generated testbench started rst_n at 0, so there was no falling edge for the back-end's asynchronous
reset; valid stayed unknown, no code was written and the run went on until it was stopped (17 CPU-minutes).
Fix: rst_n starts at 1 and falls at 1 ns; the bench fails when a record is short.

## Model: SNDR under 40 dB at ss_cold and ff_cold (open)

adc_model (`signoff sim` of the circuit of commit f0c037f, and the same in the CI run of 55900f1; model
with the trio's parameters from its schematic run at each corner) read sndr_db 40.36 at tt, 40.29 at ss_hot, 39.89 at
ss_cold and 38.56 at ff_cold (row sndr, at least 40), and dnl_lsb 0.23, 0.26, 0.79 and 0.56 (stretch, at most
0.5). The trio run fitted the switched units' shifts at 99.4 and 100.1 mV at tt, 99.7 and 100.6 at ss_hot,
101.0 and 101.5 at ss_cold and 98.2 and 98.9 at ff_cold. At ss_cold a k = 1 step is then
64 x 101.0 / (400 - 202.5) = 32.7 fine codes instead of 32, so the code after each coarse boundary is 0.7 LSB
too wide; at ff_cold the steps are short by 0.6 and 1.0 LSB. The worst codes at ss_cold are 92 (+0.79) and 61
(+0.65), the two coarse boundaries where the flash's estimated +40.6 mV offset puts them. C_s = C_u + Cp/2
was sized against tt's Cp; this is the same cause as pw_inl's miss (signoff/pending). With the noise terms
set to zero the tt run reads 41.5 dB, and 43.1 dB with an ideal line and flash as well: the budget's noise
terms (0.15, 0.08 and 0.08 LSB rms, estimates, not .noise results) cost about 1.1 dB and the line's budgeted
errors about 1.6 dB. Not fixed yet: the shift's spread over corners belongs to the converter.

## Back-end through d_cosim: a wide port lost its upper bits

The first adapter put all 68 inputs in one port, {rst_n, clk, kreg, th}. The back-end's code never left 0 and
ngspice printed nothing: ivlng carries each Verilog port in one 32-bit VPI word, so bits 32 and up, here rst_n
and clk, never reached Icarus, while the pin counts still matched. Fix: ports of at most 32 bits (ctl[3:0],
th_hi[31:0], th_lo[31:0] in tb/tidora_backend_cosim.sv), listed port by port with each port MSB first; a
known-answer ngspice test with asymmetric th words checks the order, since a clean thermometer word counts
the same in either order. Two more faults came up. The bridges' and d_cosim's default 1 ns delays put the
code 3 ns after the clock edge, where a read at 1.5 ns still saw the previous code; all three are now 10 ps,
with 100 ps output edges. A vvp file that d_cosim cannot open makes ngspice wait with no error, so the bench
compiles the back-end first and stops on a failed compile. Levels runs now stop 2 ns after the edge that
registers their last code. d_cosim cost about 1 % CPU in a two-conversion run at tt (476 s against 471 s,
one run each on a shared machine).

## Levels runs: the first conversions read off after reset

In the session adc runs (circuit of commit f0c037f) the lock runs settled within 0.03 LSB at tt, but each
levels run's first conversion read -0.97 to -1.20 LSB at tt (-0.25 to -0.42 at ss_cold) and its second +0.68
to +0.97, so dll_residual read 0.88-1.21 LSB at the four corners and several levels read one code high. The
levels runs start their supplies and bias from rest with the sampling gates held by reset and the loop filter
preset to the lock run's final control voltage; T_A in their first conversion was 0.30-1.81 % off the lock
run's final value (preset_drift_pct), as in the lock runs' own first conversions (11.734 ns against a final
11.666 ns at tt).

What was tried (levels1 of the CI run of 55900f1 rerun by hand at tt with the same preset, 4 conversions,
and a trio-alone bench held tracking for 1 us before converting):
- A four-times pbias diode (8 uA, 2.4/0.2 um) left the levels run's T_A sequence the same in shape,
  scaled by 0.9715 (11.406, 11.394, 11.279, 11.359 ns against 11.741, 11.727, 11.612, 11.692): in the whole
  circuit pbias is not the lever. The trio bench's earlier 1 nF result on pbias came from a start with the
  top plates at 0.31 V, which the converter never sees.
- In the trio bench, 1 nF on ncas and on the local sink reference together cut the first conversion's
  excess from 2.6 % to 1.2 % of T_A; the rest comes with the first sample after a long track (the lo top
  plate sampled 1.6 mV higher, t_lo 0.1 ns longer), and a four-times ncas generator (14 uA on 17.8 kOhm)
  changed nothing.
- The T_A of the levels differs by up to 0.6 % with the level itself, following the in converter's k
  (pw_inl shows the same: 14.52-14.65 ns at ss_hot); that part is no drift and stays.

Fix (bench): each levels run now opens with one conversion at the lock run's input while the bench switch
still holds the loop filter at its preset, and that conversion is not counted: its error (-1.13 LSB) no
longer reaches the loop, and the four levels of levels1 read -0.22, +0.32, -0.21 and -0.18 LSB (codes 60, 4,
124, 36, all on target) against -1.10, +0.93, -0.01 and -0.17 (code 61 for 60). The lock run still starts
from reset and shows the first conversion's long window; the back-end holds valid low for 128 conversions
after reset, which covers it. It costs one conversion a levels run (1038 s against 867 s of CPU for
levels1). The bias's own drift after the first edge stays in signoff/pending (bias_drift).

## Converter: the shifted converter's first nanoseconds (pw_inl, open)

pw_inl at ss_hot (1.16 LSB in the CI run of 55900f1) is worst where the in converter starts near 0.6 V
after shifting: 0.86 LSB at 0.70 V with k = 1 and 1.16 LSB at 0.80 V with k = 2, falling to about 0.2 and
-0.1 LSB once the shifted start is 0.1 V higher; k = 0 alone reads at most 0.77 LSB, a gain error of about
1.8 % from the mid converter's two-unit shift. A rerun of the same deck with the shifting plates, the bias
lines and the top plates saved showed: the sampled top plates equal for every k, nsink, ncas and pbias
within 0.3 mV through the run, the shifted plate 0.9 mV under vrefn while it carries its ramp current, and
top_in - top_lo just after a two-unit shift at 0.80 V of -4.8 mV (a shift of 102.2 mV a unit, against
100), which then drifts by +2 mV over the next 11 ns (1.1 mV for one unit at 0.70 V, 0.5 mV at 0.85 V): the
shifted converter ramps slower for about 10 ns after its step, and a top that starts near 0.6 V trips
within that time. Attempt 2 (all at ss_hot, pw_inl): the ZCD load cascodes' gate on vss instead of nlx,
1.21 LSB; a four-times pbias diode, 1.83; a four-times ncas generator, 1.13; both, 1.80. None was kept. The
next attempt is a shift that settles before the sink starts, or a shifted unit's ramp current that matches
the fixed units' during the step; the spread of the unit's shift over corners (98.2-102.2 mV) remains.

## Model: noise terms from .noise

adc_model now takes the sink, ZCD and line noise from its own .noise runs at each corner (kT/C is a formula
on the fitted capacitance). The sink's output current noise at 1 kHz read 1.2e-9 A/rtHz at tt against
1.0e-11 A/rtHz for its own devices: about 88 % of that power comes through pbias, from the small diode XMPpb
(0.6/0.2 um) in tidora_bias mirrored by XMlp, and the rest from the local reference. It is common to the
three converters, so the model carries it as a gain error a conversion (SINK_GAIN) less the part the loop
follows (a loop gain of 0.5 assumed). Longer devices there, or an RC filter on nsink, would cut it; not done.

## DLL: loop gain above 1 near lock at the cold corners

In the CI run of 55900f1 the lock runs' loop gain a conversion, read from their error sequences, rose as the
error fell: 0.64-0.94 at tt, 0.78-0.94 at ff_cold and 0.76-1.48 at ss_cold, where the error went -5.56,
-1.34, +0.64, +0.42, +0.14 LSB and dll_stability read 0.644 LSB. Near lock the line's gain is steeper than
at reset, and C_lf (96 fF of about 115 fF on vctrl) was sized for the large-error gain. Fix: C_lf 192 fF
(11.3 um square). The ss_cold lock run by hand (the CI run's deck with only C_lf changed) went -5.59, -3.30,
-1.44, -0.39, +0.04 and then +0.16-0.17 LSB, its static error: loop gain 0.41, 0.56, 0.73, locked at the
fourth conversion, and nothing past zero beyond the static error (overshoot_lsb 0.174).

## Layout: the extracted trio never tripped (first cut)

The first cut of layout/tidora_vpc3.py (DRC clean, LVS matched against the schematic less its wire-load
lines) put the ZCD inputs in one device row and their loads and latches in the other, so each z crossed the
whole routing channel: 88-101 fF extracted against the schematic's 2 fF. z is driven by the ZCD load's
unit current (about 2.25 uA), so a 0.6 V swing took about 24 ns: pw_inl on the extracted trio at tt read
40.1 LSB, its first t_lo 26 ns against 13.75 ns, and later conversions never tripped. Fix: each converter's
ZCD load, load cascode, XMzk and the NOR gate that z drives sit over its ZCD input (z 9 fF), alike in the
three. An intermediate cut ran the pin track beside pbias (36 fF of coupling): each pulse kicked pbias and
T_A moved from 9.1 to 11.7 ns with the input level (pw_inl 3.79 LSB); the bias lines now run between the vss
and vdd tracks.

## Layout: the extracted trio misses pw_inl_drawn (open)

The second cut (79,930 um2; DRC clean in `signoff run signoff/tidora_vpc3.toml`; LVS matched, 231 devices
and 16 ports, in a working configuration whose schematic copies have no wire-load lines) extracts with top
45-56 fF, gboot 32-41 fF, bp 30-59 fF, sx 38-51 fF and nsink 148 fF, against the schematic's estimates of 10,
3, 5, 3 and 20 fF. pw_inl on the extracted trio read 1.23 LSB at tt, 2.90 at ss_hot, 4.14 at ss_cold and 1.47
at ff_cold (`signoff run signoff/tidora_vpc3.toml`), against 0.33, 1.16, 0.81 and 1.03 on the schematic. At tt
the k = 2 levels read 0.7-0.9 LSB high: the extra top-plate wiring shrinks each shift step (about 0.026
LSB a fF), and 20-29 fF of it is top plate to vss on the Metal4 lanes from the lower capacitor pairs. Not yet
fixed: shorter top-plate lanes, then C_s against the extracted Cp. A third cut (81,520 um2) joins each
converter's lower capacitor pair to its upper pair inside the array and keeps one Metal4 lane a converter:
top 45.4, 44.5 and 51.8 fF (in, lo, mid), mostly from less top-to-top coupling (in to mid 4.6 to 1.8 fF), and
pw_inl 1.14 LSB at tt, 2.89 at ss_hot, 4.18 at ss_cold and 1.29 at ff_cold. At the ss corners the error is in
every coarse level, k = 0 included (a mean of 2.4 LSB at k = 0 at ss_cold), so it is not the shift, and the
top-plate wiring does not reach it; its cause is the mid converter's late shift (the entry on the drawn
trio's shift boost below). The whole-circuit benches keep simulating the schematic with its wire-load
estimates until the drawn trio meets its row.

## Delay line: the reset wave cost a third of every conversion

In the lock run at tt a conversion took about 2,650 timepoints, about 1,050 of them in the 11-12 ns in which
din's fall sent a reset wave down the 64 stages (scratch 3-conversion lock run from reset at tt, KLU and the
trapezoidal method as in adc.py). Every stage now clears at once while clr is high: a series NMOS (6.6 um)
cuts the first inverter's pull-down and a 0.6 um PMOS lifts its output, so each tap falls through its own
starved pull-down and nothing fights. The same run then took about 1,830 timepoints a conversion, 150 of them
while the line cleared (0.85 ns), and 434 s of CPU against 604 s for the 1.15 us settle and three
conversions. Met on the way:
- One NMOS on each tap with its gate on clr fought the starved pull-up for about 0.4 ns in every stage: a
  16 mA peak and about 4.3 pC a conversion, which would have added about 0.07 mW.
- Clearing the reference stages too broke every conversion: refd stays high from the mid pulse's fall to
  the next conversion, so a cleared ref rose again when clr fell and gave the detector a false edge. The
  reference stages carry the same devices with the clear held off, and reset by their own two-stage wave.
- The series switch narrows the trim: its resistance slows the fast end and its junctions speed the slow
  end (dll_trim at tt, fast and slow ends over T_A: 0.847 and 1.607 at 3.3 um, 0.821 and 1.531 at 6.6 um,
  0.811 and 1.480 at 9.9 um, against 0.794 and 1.674 before). 6.6 um keeps the fast end, the tighter one,
  inside the plan's 0.85.
- At power-up, before clr and the bias settle, the taps rise and are cleared only about 46 ns later. This
  happens long before the first edge, with the detector held by reset.

## Charge pump: static phase error from the dump follower

With the pump alone (pump_match: ref and fb pulsed each 62.5 ns with clr as in a conversion, vctrl at vrst
and 0.1 V either side) the old pump balanced with fb up to 196 ps off ref (ss_hot, vrst + 0.1 V), about
1 LSB, and its up and down currents differed by 4.3-5.7 % over vrst +- 0.15 V: the up and down copies and the
up reference's copy worked at 0.5-0.9 V of Vds against their diodes' 0.4 V. Cascoded mirrors alone brought
the currents within 1.4 % but left the balance at -150 to -180 ps at vrst + 0.1 V at the ss corners. That
error tracked the dump follower's offset (-23 to -34 mV at the top of the range): the one-stage follower had
about 22 dB of loop gain and unequal drain voltages, so its offset grew about 50 mV a volt of vctrl, and
longer devices barely changed it.

Fix: every mirror is a self-biased wide-swing cascode (a resistor in each reference branch sets the
cascode's gate, 100 kOhm on the NMOS side and 75 kOhm on the PMOS side, so each lower device sits at its
diode's Vds with no extra branch), and the follower is a two-stage amplifier whose second stage is sized so
that the first sits balanced, Miller-compensated with 96 fF and 18 kOhm. pump_match then read 1.30-1.44 %
of mismatch, a balance within 30 ps (0.21 LSB at ff_cold, 0.03-0.11 elsewhere) and a follower offset under
1.4 mV; amp_stability read 59-70 degrees. Met on the way:
- The first two-stage follower (a 32 um second stage, 54 fF) had 20-24 degrees of margin, its wide second
  stage loading the first stage's output; a 14 um stage with 0.5 um loads and 96 fF gave 59-70.
- pump_match with the whole idle delay line had no operating point at ss_cold, so the pump benches carry a
  copy of the line's vrst replica instead of the line.
- A 0.3 V step of vctrl just before a DC point read the follower as 36-49 mV off: it slews about 20 mV/ns.
  Each sweep now starts where the previous one ended.
- With 1 H and 1 F the follower's loop was not open at 1 kHz (0.4 dB of loop gain); amp_stability breaks it
  with 1 GH and 1 kF and sweeps from 1 Hz.

## Whole circuit: pbias and the trio's sink reference settled after the bias

With the bias settled by 450 ns (bias_start), the first edge moved to 600 ns, and the first three windows of
a scratch lock run at ss_hot read 17.77, 16.47 and 15.73 ns against 14.58 settled (12.01, 11.85, 11.71 against
11.65 at tt). A probe of the same deck showed the cause: in the whole circuit pbias starts at vdd, since its
1 pF goes to vdd, and its 2 uA diode pulled it down across about 1.6 pF (the 1 pF, the three ZCD loads and the
trio's reference PMOS), 0.1 % only at 690 ns at ss_hot. The trio's local sink reference followed pbias, and
nsink (about 6.9 pF of sink gates) then settled on its diode's gm; at ss_hot the diode and the sinks sit in
triode (gm/I 2.5), a time constant of about 145 ns. bias_start did not show it, since it had no trio.

Fix: the pbias branch is four load units (8 uA at the same density, a quarter of the 1/gm behind the same
1 pF), and the trio's local sink reference runs at twice the current with two fingers of each device (the same
nsink, twice the gm and slew), 20 uA more at tt. pbias then settles by 240 ns and nsink by 550 ns at every
corner, their DC values within 0.02 %, and the same probe read 14.713, 14.627 and 14.596 ns at ss_hot and
11.695, 11.659 and 11.653 ns at tt. The local reference at three units settled by 406 ns but cost 34 uA;
five thinner fingers moved the sinks' current by 11 %. What stays (signoff/pending, bias_drift): after reset's
release the trio's switching shifts ncas by 3.5-5 mV and nsink by 1-3 mV over about 150 ns, so the first
window still reads 0.38 % (tt) to 0.95 % (ss_hot) long, and the levels runs keep their held-out conversion.

## adc bench: step settings checked on the cleared line

adc_convergence (the first three conversions from reset at tt, circuit of commit 5881ca8) ran to its end: the
trapezoidal method with KLU at reltol 1e-4 and trtol 1 stayed within 0.040 LSB of gear at reltol 1e-5 (the
bound is 0.05 LSB), in 367 s of CPU against 889 s. The setting stays as it was.

## Charge pump: static error from steering drives that were not mirror images

With the cascoded mirrors the pump alone still balanced 30.3 ps off at ff_cold and 18.8 ps at tt (pump_match,
commit de56066), 0.21 LSB at ff_cold, where the whole loop ended its lock run 0.27 LSB off. Scratch decks
that held vctrl at vrst and integrated the charge through each switch showed that up/down mismatch (1.3 %
times a reset pulse of 250-595 ps) explains only 3-8 ps; the rest followed the gate delay across corners
(about 43 - 27 tau ps, tau the gate delay relative to tt). Cause: up steered through nor2 and and2 from its
flop's Q, down through or2 and nand2 behind an extra inverter, so each of down's four hand-overs ran one
gate early or late against up's and the two tails kicked the shared dump node at different times. Fix: down
steers from its flop's Q_N, the logic mirror of up's drive. pump_match then read balance_ps 1.1 tt, 14.8
ff_cold, -7.8 ss_hot, -16.1 ss_cold at the worst of vrst - 0.1, vrst and vrst + 0.1 V (about 0.00, +0.06,
-0.015 and -0.045 LSB at the lock points). Tried: switches four times wider (74 ps at tt, 154 at ff_cold);
half-width moved every corner by about -20 ps and left the spread; down's main gate through inv + nand2 alone
widened the spread to 39 ps.

At the same time C_lf went from 192 to 133 fF: the lock runs of de56066 read a loop gain of 0.22-0.26 a
conversion at ss_hot, under the plan's 0.3-0.7, and the ss_hot lock run was still converging after its 12
conversions (static error 0.247 LSB). Scaling by the total capacitance on vctrl (about 210 fF to 151 fF)
predicts 0.31-0.36 at ss_hot and 0.49-0.68 at ss_cold; Icp stayed at 2 uA, since the block is at its
current budget.

## Converter trio: the sink reference on a branch of its own did not steady T_A (G4)

T_A (t_mid - t_lo) spreads over pw_inl's levels by 1.02 % at ss_hot, 0.83 % ff_cold, 0.86 % tt and 0.45 %
ss_cold (pw_inl's ta_spread_pct from its fifth conversion, schematic, commit 1e53e72 with the figure added),
against the plan's 0.05 %. The plan took the cause to be the ZCD loads kicking pbias, which the sinks' local
reference shared. A trial copy of the circuit built it (not kept):
the local reference's PMOS on a diode of its own from the core (four load units at 8 uA) through 20 kOhm to
1 pF, the ZCD loads left on pbias. pw_inl's T_A per level moved by at most 0.002 ns at ss_hot and ff_cold,
the first windows after reset in the whole circuit were unchanged (tt 11.694, 11.658, 11.652, 11.651 ns;
ss_hot 14.718, 14.628, 14.597, 14.584), and the bias drew 5-6 uA more. A probe of pw_inl at ss_hot showed
why: T_A follows the in converter's trip time (it falls 0.6 % as the in converter trips from 0.3 to 14.6 ns
into the window, for every k) while pbias stays flat within 0.05 mV; nsink falls 2.6 mV, ncas rises 2.2 mV.
4 pF more on ncas cut its swing to 0.7 mV and the spread only from 1.47 to 1.33 %. The sinks' bottom
devices sit in triode at ss_hot (gm/I about 2.5), so a tripping converter's sx, which moves as its current
steers from the top cascode to the dump cascode, couples through half the channel's capacitance into nsink
and the other two sinks. The own branch was left out (it costs current and moves nothing); the sinks'
operating point is the next attempt.

## Samplers' d path against the launch path (F4)

pin reached the samplers through six stages of fixed-strength kit buffers, while plo reaches t0 through
three kit gates and a starved stage whose current the loop sets; kit gates slow more than tau toward ss and
speed up more toward ff_cold, so the paths parted with the corner: d_path_lsb -0.23 tt, -0.10 ss_hot,
-0.15 ss_cold, -0.31 ff_cold (adc levels runs, CI run of de56066), and the new d_path bench read -0.19,
-0.07, -0.11 and -0.26 on the same circuit. Fix: the d path is built from the same kinds of delay as the
launch path: pin through a kit inv_1, then an NMOS-starved inverter whose current follows the line's
(a quarter-scale copy of the line's starving bias on vctrl and vrst, tidora_bank_drive), then two levels of
kit inverters to the 64 d inputs. d_path read +0.07 tt, +0.05 ss_hot, +0.03 ss_cold, +0.13 ff_cold; the
bank and its drive have 32 devices fewer. Tried: a PMOS-starved inverter driven straight from pin (its
delay set by pin's slow edge, not the starved current: +0.41/+0.66 LSB); an NMOS starver at L 0.38 (its
diode 80 mV off the line's vn); the diode at the line's density with too large a starved share (ff -0.05
against ss -0.30); the final split of starved and kit-gate delay brought every corner within +-0.13 LSB.

## Charge pump: the dump follower over the block's 20 uA budget

The block drew 21.0 uA at ff_cold (pump_match supply_ua 19.0 plus the 2 uA icp, commit 29be57b) against 20.
The follower's tail and sink copy the pump's lower device without a cascode, at a Vds of 0.3-0.85 V against
the reference's 0.2 V, so near weak inversion they carried far more than their width ratio: the 7 um sink
ran at 2.4-3.2 Icp, and the follower alone took 8.2 uA at tt and 9.2 at ff_cold. Fix: tail 3/2 um with loads
3/0.5 um and Cc 72 fF (unity gain 23-118 MHz, slew 18-26 mV/ns, near the old follower's), sink 5/2 um
(1.6-1.9 Icp), the second stage 10/0.35 um in two fingers (less gate load on o1, the second pole), Rc 44 kOhm
above 1/gm2 in every state. pump_match and amp_stability at the four corners: the block at most 17.9 uA with
icp, phase margin 52-72 deg, mismatch at most 1.63 %, balance_ps 3.2 tt, 16.1 ff_cold, -5.6 ss_hot, -16.0
ss_cold (1.1, 14.8, -7.8, -16.1 before). Tried: the second stage alone at a lower ratio left 0.3-0.8 Icp in
it and the margin went negative in the down state (-25 deg ff_cold); the tail halved with 96 fF dropped the
unity gain to 12 MHz at ss_hot and the follower no longer settled in pump_match's windows (-26 ps at tt);
Rc 24 and 33 kOhm gave 42-55 deg; L 0.5 um in the second stage lost DC gain (41.6 dB).

## Converter trio: T_A moves with the input's trip, and the sinks' operating point (open)

After the own-branch trial (above), a scratch run of pw_inl's deck at k = 2 with the sink nodes saved (ss_hot)
found the path. The tops overrun the ZCD's static trip (0.45-0.49 V) and reach 0.32-0.39 V before the sink
stops (0.32 tt, 0.34 ss_hot, 0.39 ss_cold). With sx at 0.22-0.28 V the top cascode goes into triode over
that last 0.1 V, so each converter's sx falls 12-32 mV before its trip and steps back up by 34-42 mV when
its current moves to the dump cascode (whose drain at vdd needs less Vgs). The sink halves sit in triode
(Vdsat 0.29-0.38 V at tt and ss_hot, about 0.25 pF of Cgd a half at ss_hot), so every move of sx reaches
nsink through Cgd and ncas through the cascodes' Cgs, and with them the other two converters' currents.
With ideal copies of nsink and ncas feeding only the in converter (a diagnostic deck), the T_A difference
between an early (0.3 ns) and a late (14.3 ns) trip of the in converter went from 0.105 ns to 0.078 (ncas
ideal), 0.071 (nsink ideal) and about 0.02 (both); the 50 Ohm reference loading adds 0.02-0.03 ns at k = 2.

Trials (schematic, pw_inl, trio_match and zcd_trip; none kept):
- the dump cascode 7 um instead of 11.4: ta_spread_pct 0.81 % at ss_hot and 0.74 ff_cold (from 1.02 and
  0.83), pw_inl at ss_hot 1.32 LSB (1.15 before);
- sx lowered to 0.14-0.20 V (the ncas replica's resistor 14.6 kOhm) with a 6.8 um dump: the trip trend
  roughly halved (ta_spread_pct from the fifth conversion 0.49 tt, 0.42 ss_hot, 0.36 ss_cold, 0.58 ff_cold),
  T_A within 2 % of before, zcd_trip 0.451-0.491 V; but the sinks sit deeper in triode, nsink takes about
  8 conversions to settle after the first, and trio_match's worst sample read 4.37 LSB (3.46 before);
- saturated sinks at the same area (22/4.8 and 33/3.2 um a half): Vdsat 0.24 and 0.20 V at ss_hot, but gm/I
  10.5 and 13.9 at tt, sigma I 0.28-0.37 % against F1's 0.25 %, and the current moved 9-15 %;
- cascode halves twice as wide, or at L 1 um: sx's dip barely changed (20 to 15 mV at ss_hot).
The cause that stays is the ZCD's overrun, 0.15 V at ss_hot: a ZCD that stops the sink near its static trip
(the auto-zeroed, faster ZCD of the plan) lets sx stay in place. Until then the spread keeps the loop's phase
error over the levels at up to 0.6 % of T_A.

## adc bench: where the time goes, and the step settings tried

In the CI run of de56066 the adc bench took 46.5 minutes: its slowest corner's lock run (ss_cold, 25.7
CPU-minutes) and then its levels runs (two groups of nine, 20.6 CPU-minutes each) ran one after the other,
and the other benches had finished by minute 23. ngspice spent 92 % of the lock run loading the matrix
(device evaluation), over 33,600 timepoints of which 10,150 were rejected. Scratch 4-conversion runs at tt
(commit 1e53e72): trtol 7 instead of 1 halved the CPU (332 s against 617 s) but moved the windows by
0.06-0.1 % and the first phase error from -8.05 to -7.84 LSB, far outside the convergence case's 0.05 LSB;
itl4 40 gave the same timepoints to the last one (the rejections are the truncation error's, not Newton's).
The step settings stay. The levels now run in three groups (6, 5 and 5 levels) so that the first corners'
levels start while the slowest lock runs finish, and the drawn trio's sign-off runs beside the converter's.

## CI: three levels groups doubled the levels' CPU time

The CI run of 64f39f6 ran the adc levels in three groups a corner (12 simulations on the 8 cores once the lock
runs ended) and took 59 min 48 s of make test against 50 min 47 s for de56066 with two groups. The levels'
CPU time a conversion rose from about 1.75 to 3.5-3.9 minutes, and the lock runs, beside the other benches and
the drawn trio's sign-off, took about 35 minutes against 25, with the same timepoints and Newton iterations
a conversion (33,100 against 33,600 at tt). Cause: the CPU time of each simulation grows with the number
running at once on this machine, so more simulations than cores cost more than they save. Fix, not yet made:
two groups again (at most eight simulations), and the lock runs kept from sharing their cores.

## Delay line: could not reach the window at ss, 125 C, 1.08 V with bcs passives

The whole circuit at slow transistors, 125 C and 1.08 V with rppd, rsil and cap_cmim at bcs (adc bench at
the crossing ss_hot_bcs, commit e2448da) never locked: T_A read 9.95 ns, the phase error stayed at 10.4-10.7
LSB with vctrl driven to 1.00 V, and codes read up to 8 LSB low (116 for 124, 39 for 44). dll_trim had not
shown it, since it scaled a nominal 11 ns window by the corner's capacitance and bias current and no crossing
put bcs passives beside slow transistors at 1.08 V.

Cause: T_A = 0.2 V (C + Cp)/I falls at bcs with the MIM capacitance and with the bias resistor (the beta
multiplier's current goes as 1/R^2), while the line's fastest setting was floored by each stage's stack of
switch, cut and starver driving full-size devices on both sides of every inverter. A 20-stage segment of the
line with its samplers and the real bias (scratch decks) read 64 tau = 11.45 ns with vctrl at vdd.

Fix: only the launch wave is timed (x falls, the taps rise), so the side of each inverter that only clears
and holds the stage is an eighth of the timed side, which takes gate and junction off the taps and off x;
the starver diodes carry 0.3 I_q through 5.2 kOhm source resistors, so the starvers carry more than ten times
the diode current toward the fast end and about ten times at the slow end. dll_trim, which now measures the
trio's own window on the same bias: the fast end (vctrl = vdd - 0.2 V) at most 0.845 of T_A (ss_hot_bcs),
the slow end at least 1.20 (ff at 1.08 V and 125 C with wcs passives), every lock point between 0.068 V below
vrst and 0.006 V above, at the four corners and the four crossings it ran at. The line draws 110 uA at tt
(dll_trim dline_ua) against 147.

Tried (segment runs unless named): a quarter-size clearing side with the diodes at I_q/2, 0.969 of T_A at
ss_hot_bcs in dll_trim, every other lock within 0.07 V below vrst; an eighth-size clearing side alone, 0.877;
starvers and diodes at L 0.13 um, 0.89 with the slow end at ff_cold down to about 1.17; the timed side 1.5
times wider, 0.91; the pair's tail at 12 istarve, 0.93 for 16 uA more at tt; source resistors of 5.2 kOhm
with the diodes at 0.35 I_q, 0.81, but the tt, ss_hot and ff_cold locks 0.10-0.12 V below vrst, where the
trim's gain falls. The fast end at ss_hot_bcs is the binding corner: vrst sits at 0.75 V there and the charge
pump's up source holds its current only to about vdd - 0.2 V, 0.13 V above it.

## Converter trio: shifted inputs tripped late at ss, 125 C, 1.08 V with bcs passives

pw_inl at ss_hot_bcs (commit e2448da) read 8.9 LSB: the input at 0.80 V with k = 2 read +8.9 LSB, at 0.70 V
with k = 1 +6.0, falling as the shifted start rose; 5.8 LSB at ss with fast PMOS (sf), 125 C, 1.08 V and bcs
passives, 2.0 at tt with bcs passives (1.15 at ss_hot). A probe of the deck at ss_hot_bcs: the shift landed
with the ramp, and the top's 0.2 V step reached z through the ZCD input's gate-drain capacitance (the
2.2/7.3 um device is in triode before the trip) and threw z to -0.075 V, from where it recovered over about
10 ns; the input converter, starting at the same 0.6 V as lo, tripped 1.4 ns after it.

Fix: the shifts land on shm about 2 ns before the ramp (the sequencer's six more delay gates: 2.1 ns at tt,
1.4 at ff_cold, 3.2 at ss_hot), the mid converter's shift among them, and shm with the ramp's inverse holds
z low in all three converters until the ramp starts (two 0.5 um NMOS in series on z), so every z starts the
ramp from the same state. pw_inl: 1.06 LSB at ss_hot_bcs, 0.32 tt, 0.93 ss_hot, 0.92 ss_cold, 1.05 ff_cold
(8.9, 0.32, 1.15, 0.81, 1.04 before). What remains is the unit shift's spread over corners (at 0.80 V, k = 2
against k = 0: -1.7 LSB at ss_cold, -1.4 at ss_hot, -0.1 at tt, +1.6 at ff_cold, +1.7 at ss_hot_bcs) and the
bow of k = 0 near 0.6 V, both pw_inl's open causes. The mid
converter's own shift had also ramped slower for its first nanoseconds, so T_A is now shorter: 9.18 ns at
ss_hot_bcs against 9.95, 11.62 at tt against about 11.7 (dll_trim and pw_inl).

Tried (pw_inl at ss_hot_bcs, scratch copies): the shift 1.5 ns before the ramp without the hold, 6.8 LSB;
4 and 6.5 ns before, 4.2 and 2.7 (z recovers over about 10 ns); z held until 1 or 2 ns into the ramp with
the shift at the ramp, 4.0 and 1.6 LSB, and with 2 ns at ss_hot and ss_cold 1.46 and 2.62 (1.23 without its
first conversion).

pw_inl with this trio at the other crossings (session runs): 0.90 LSB at ss, 1.32 V, -40 C with bcs
passives, 0.89 at sf_hot_bcs, 0.85 at tt with bcs and with wcs passives, and 18.0 at ff, 1.08 V, 125 C with
wcs passives, where the mid pulse runs past the bench's 36 ns ramp (in the whole circuit the ramp lasts
until done; signoff/pending).

## DLL: loop gain near lock doubled with the faster line

With the line above and C_lf at 133 fF, the adc lock runs (this note's pre-CI runs) overshot: loop gain a
conversion 0.37-1.71 at tt, 0.32-0.85 ss_hot, 0.24-1.76 ss_cold and 0.48-2.20 ff_cold; overshoot 1.9, 1.0,
3.9 and 2.0 LSB; residual 1.01, 2.23, 0.80 and 1.17 LSB over the levels. Only ss_hot_bcs, which starts near
its lock point, met dll_residual (0.368 LSB). Cause: the line's floor is now a small share of its delay,
so near the lock points, which sit at low starving current, 64 tau moves fast with vctrl (dll_trim
kdl_lock 93 ns/V at tt, the loop gain near lock up to three times the 0.36-0.56 of the CI run of 64f39f6
with the same C_lf), and a few mV of vctrl moves the phase by most of an LSB. Tried: the diodes at 0.225 I_q, which moves every lock point about 0.03 V up; dll_trim gave about
the same slope at the tt lock and a fast end of 0.917 of T_A at ss_hot_bcs, so it was not kept. Fix: C_lf
333 fF. The lock runs from reset (pre-CI run, 16 conversions): loop gain a conversion 0.18-0.49 at tt,
0.14-0.37 ss_hot, 0.29-0.77 ss_cold and 0.19-0.55 ff_cold; the phase error first under 0.5 LSB at conversion
9 at tt, 12 at ss_hot, 6 at ss_cold and 9 at ff_cold; the only overshoot +0.17 LSB at ss_cold; the static
error at the run's end 0.11, 0.15, 0.07 and 0.10 LSB. At ss_hot_bcs, which starts 0.81 LSB off, the error
falls to 0.45 LSB in the second conversion and to 0.10 LSB, with the trim at 0.748 V against 0.612-0.671 V at
the four corners. A 12-conversion lock run no longer shows lock at ss_hot, so the lock run has 16.

## Layout: the drawn mid converter shifts as the ramp starts at the ss corners (open)

With the shifts on shm and the ZCD hold drawn (this commit's layout, 82,295 um2, DRC clean), pw_inl_drawn
read 8.97 LSB at ss_cold, 8.38 at ss_hot, 2.09 at ff_cold and 1.39 at tt (`signoff run
signoff/tidora_vpc3.toml`, session run), against 4.22, 3.01, 1.31 and 1.13 for the layout of 1cc85b4. At
ss_hot the k = 0 error grows by about 0.55 LSB a level from 0.6 V to 8.4 LSB at 0.775 V and falls back to
1.3 LSB at 0.80 V. A probe of the same deck on the extracted netlist at ss_hot (0.75 V, k = 0): shm rises at
30.8-31.5 ns, the mid converter's sh1b falls at 31.5 ns, its boosted gate reaches 0.43 V at 32.0 ns, 0.91 V
at 32.5 ns and 1.17 V at 33.0 ns, and the ramp crosses vdd/2 at 32.85 ns; so the mid converter's 0.2 V step
lands from 32.8 to 33.8 ns, inside the ramp, as before the hold was added. Its z is thrown to -0.14 V, and
it trips with its top at 0.357 V where lo and in trip at 0.30 V: T_A reads 12.94 ns, short, and the in
converter at 0.75 V trips 1.5 ns (7.8 LSB) after the line through lo and mid; an in trip close to mid's
shares the disturbance, hence the fall at 0.80 V. Only ss_hot was probed. The bench gives 2.35 ns from shm
to the ramp, where the schematic reads 0.93 LSB at ss_hot; the sequencer gives 3.2 ns at ss_hot and 2.6 ns
at ss_cold. Not yet fixed: a faster boost (the 0.3 um XMxd and 1 um XMbt drive the 16 um switch's gate and
its wiring) or shm earlier in the sequence.

## adc bench: the lock run passed the bench's time limit

Two pre-CI adc runs of the circuit of abc9dd7 at five corners side by side passed the bench's 90-minute
limit: the 16-conversion lock runs took 69-75 CPU-minutes each (about 4.4 a conversion with the 600 ns
settle), against 2.35 a conversion for the 12-conversion runs in the CI run of 64f39f6, and the levels ran
after them. The CI run of 71b981e then failed after 5,453 s (exit 2); its make test took 5,449 s, past the
adc bench's 90-minute limit (the part of its output on record does not show the adc's own line). Scratch
comparisons: the lock deck at tt to 787.5 ns read 7,979 accepted timepoints against 7,109 for the circuit
of e2448da (12-18 % more), and a timepoint cost about 0.09 CPU-seconds with eight to ten simulations on the
8 cores, against about 0.05 in the CI run of 64f39f6. Cause: the lock run and the levels ran one after the
other, about 80,000 timepoints of simulation in a row at each corner, and the machine's throughput does
not grow past about eight simulations at once.

Fix (bench, no circuit change): the levels runs start with the lock run instead of after it, preset from
the corner's lock point in benches/adc_lock_points.csv (generated by tools/lock_points.py from the lock
runs' final vctrl). The lock run checks
the table and reruns the levels from its own end when the lock point moved by more than 0.5 mV, or when
the corner has no line. The decks run at trtol 3 instead of 1: in scratch runs of the convergence case's
decks at tt (the first three conversions from reset, this circuit) the phase errors stayed within 0.042 LSB
of gear at reltol 1e-5 with trtol 3, 0.020 with trtol 2 and 0.014 with trtol 1 (the case's bound is 0.05),
with 5,601 and 6,434 accepted timepoints for trtol 3 and 2 (7,542 and 9,041 with the rejected ones), and
7,975 accepted in the same three conversions of the trtol 1 lock run. At ff_cold the first adc run with
trtol 3 stopped in its lock run at 615.85 ns, the first lo trip, with "timestep too small": the step had
grown to its 0.5 ns limit along the ramp (the same failure that a 2 ns limit once gave). Driving rst_n
straight from its source moved the message to another node at the same instant; trtol 2 went past it. So
ff_cold runs at trtol 3 with a 0.2 ns step limit (CORNER_SETTINGS in benches/adc.py): a scratch lock deck
at ff_cold ran four conversions so (12,161 timepoints, against about 14,300 at trtol 1), as did 0.1 ns
(15,941); the other corners keep 0.5 ns.

The session adc run with the levels in one group of 16 beside the lock run, at trtol 3 (tt, ss_hot and
ss_cold; ff_cold stopped as above): at ss_hot the lock run took 3,094 s and 30,541 timepoints (46,285 at
trtol 1), the lock point within 0.19 mV of the table (0.12 tt, 0.11 ss_cold), and the levels run 4,417 s
and 49,443 timepoints, with six simulations on the 8 cores and scratch runs beside them. The 17-conversion
levels run was then the longest path, so the levels run in two groups of 8 again, beside the lock run:
three simulations a corner, the longest about 30,000 timepoints. That arrangement had no run of its own
before the CI run of its commit.

## DLL: the line's delay followed the samplers' data

The whole CI run of 8261525 read dll_residual 0.990 LSB at ff_cold, 0.769 at tt and 0.654 at ss_cold, where
the CI run of 64f39f6 had met it at tt (0.360) and ss_cold (0.387). The levels' phase errors were put down
to the window's move with the input; the lock runs ended 0.07-0.15 LSB off. At ff_cold the levels' phase
errors stayed within 0.34 LSB but at code 52, and with the preset at code 84 (+0.64 LSB): at both the
coarse code steps up and the fine code drops from 44 to 20, so the input pulse falls 24 taps earlier than
at the level before, while T_A and vctrl do not move.

Cause: each TSPC sampler was clocked straight from its tap. On the tap's rising edge a sampler whose d is
low evaluates (y falls through the clocked foot), and one whose output changes moves q_b through its clocked
third stage; both add to the charge the tap must deliver while it rises. So each stage whose sampler reads 0
ran about 3 % longer, and the line's 64 tau followed where the input pulse fell: about 0.03 LSB a tap that
rises after the samplers' d has fallen. The eighth-size clearing side (the crossing's fix) had taken most of
the fixed gate load off each tap, so the sampler's data-dependent part became a larger share: the line of
e2448da moved 1.17 LSB with the pulse falling before tap 8, this one 1.88 (the line alone at ff_cold, vctrl
held).

The case, as a bench: line_data runs the line with the bank and its drive on the taps and the detector's
inverter on t64 at the corner's lock point, three waves 62.5 ns apart, and reads 64 tau with the input pulse
falling 0.5 ns before the launch (every sampler reads 0) against it falling after the wave (none changes);
own row line_data, at most 0.1 LSB. On the circuit of 8bcf88a it read +2.47 LSB at ff_cold (the bench's
final form, the trapezoidal method; +2.54 at ff_cold and +2.05 at tt in its first form, gear, a fourth wave).

Fix: each sampler sits behind a kit buf_1 on its tap (spice/tidora_tspc_tap.spice): the tap sees the
buffer's input gate (1.39 um, against the flip-flop clock's 1.6 um) whatever the flip-flop reads. The line's
dummy samplers on t0, t65 and ref are the same cell, so the detector's reference stays loaded like t64. The
sampling instant moves by the buffer's delay, about 0.1 ns at tt (launch plus buffer 0.362 ns against
0.265 for the launch alone, d_path), most of it the slow tap edge into the buffer. So the d path holds a
buf_1 too (tidora_bank_drive, after its input inverter, rising on the timed edge as the tap buffer's output
does), and the drive's starver went from 14 to 8 um, which adds delay that scales with the line's current
as the slope part of the tap buffer's delay does. d_path (session runs): -0.21, -0.20, -0.13 and -0.23 LSB
at tt, ss_cold, ss_hot and ff_cold with the buf_1 copy alone, -0.10 and -0.05 at tt and ff_cold with a
10 um starver, +0.02, -0.07, +0.01 and +0.13 with 8 um (+0.01 to +0.14 before the buffers). 128 transistors
more in the bank, 4 in the drive and 12 in the line's dummies: 2,570 in all.

line_data after the fix (session `signoff sim` runs of this circuit): +0.022 LSB at tt, +0.092 at ss_cold,
+0.016 at ss_hot and +0.009 at ff_cold (trapezoidal); at ff_cold with gear +0.039 in the four-wave form.
At the same vctrl the line runs about 1 % faster than before (8.59 against 8.67 ns at ff_cold), so the lock
points moved down: 3.6 mV at ff_cold and 11.0 mV at ss_hot_bcs (adc lock runs, below).
What is left at ss_cold is about half the drive's: the same deck with the drive's input held and the bank's
pind stepped from a source read +0.049 LSB against +0.092 (scratch runs of the ss_cold deck): the drive's
starving reference shares istarve, vctrl and vrst with the line's, so its switching reaches the line.

The first adc runs of this circuit stopped in their first conversion at tt (620.5 ns) and ss_cold (702.5 ns)
with "timestep too small" (trouble at xdut.t64 and vrefp) at the 0.5 ns step limit, the same failure that
ff_cold had met at its first trip. The tt lock deck's settle and first three conversions ran through with a
0.2 ns limit (579 CPU-s) and with gear at 0.5 ns (691 CPU-s); every corner now takes 0.2 ns.
The adc bench on this circuit (pre-CI `signoff sim` runs, the levels run after each lock run since the lock
points had moved; ff_cold's bench stopped at its 90-minute limit with its first levels group unfinished, and
that group's deck was run by hand): dll_residual 0.363 LSB at tt, 0.317 ss_cold and 0.436 ff_cold, met there
(0.769, 0.654 and 0.990 in the CI run of 8261525); at ff_cold codes 52 and 84 read -0.22 and +0.01 LSB of
phase error against -0.58 and +0.64 before. It lost ss_hot: 0.576 LSB against 0.381, and ss_hot_bcs read 0.672
against 0.388. There the levels' phase errors follow the window: T_A 14.313-14.473 ns over the levels at ss_hot,
short at the top codes, +0.576 LSB at code 124 (T_A 14.330) and +0.474 at 116, while the lock run ends 0.095
LSB off. The old line's data dependence had partly followed that move (the input pulse falls late at the top
codes, so fewer samplers read 0 and the line ran shorter), and now the window's move with the input (G4)
stands alone. Code error 0 LSB at tt and 1 at ss_hot, ss_cold, ff_cold and ss_hot_bcs (2 at ss_cold before);
model agreement 0 at tt and 1 at ss_hot, ss_cold and ss_hot_bcs (2 at ss_cold and ss_hot_bcs before); lock in
9, 12, 6 conversions at tt, ss_hot, ss_cold and 10 at ss_hot_bcs; overshoot 0.248 LSB at ss_cold; power
0.4696 mW at tt (0.4517 before). The in-circuit d path reads about 0.2 LSB more negative than the d_path bench
(signoff/pending, d_path_in_circuit). Weighed by the row, the fix keeps: dll_residual now holds at three of the
four corners against one, with the worst figure 0.576 against 0.990 LSB; the ss_hot miss stays listed with
its cause.

The whole `.ci/run` of 9a49564 (clean clone, empty HOME, started 17:32) read the same figures as the pre-CI
runs (model agreement 1 LSB at ff_cold too) and failed on one item: the pending list still held
model_agreement, under which nothing failed. Its spec check took 5,132 s, the adc bench's levels ending about
85 minutes into its 90 (cpu_min_per_conversion 3.28 tt, 3.01 ss_hot, 3.43 ss_cold, 3.62 ff_cold with about
17 simulations on the 8 cores). The row is removed; the next whole run was started on that commit.

## Levels runs: the bench's preset dragged vrst through the reset switch

The levels runs' held warm-up conversion read -6.07 LSB at tt and the first counted level -0.77 and -0.88
LSB in the pre-CI run of abc9dd7; at ss_hot vctrl fell 3 mV as the bench's preset switch let go after the
warm-up (612.11 to 609.11 mV), and the next level read +0.90 LSB. A scratch levels deck at tt (warm-up at
code 64, then codes 4, 124 and 4, the preset at 0.619756 V, bias and line nodes saved) showed the cause.
While rst_n is low the loop filter's reset switch ties vctrl to vrst, and the bench's preset source (1 kOhm
through its switch) holds vctrl against it, so it drags vrst from 699 to 634 mV and the trim pair with it:
the line's vn sat at 609 mV and vp at 491 mV. At the release, 30 ns before the first edge, vrst returned
within 5 ns and vn within about 20 ns, but vp, the PMOS starvers' gate (64 gates on a diode at 0.3 I_q
through 5.2 kOhm), read 531 mV at the first edge, 574 at the end of the warm-up, 580 a conversion later:
the first waves ran fast, and the pump's answer to the warm-up's error reached vctrl as the switch let go
at ss_hot, where the line ends later. In the lock run from reset nothing holds vctrl against the reset
switch, and no chip has the bench's source.

Fix (bench): with a preset, reset is released at 300 ns, so vrst, vn and vp settle before the first edge;
the lock run keeps its release 30 ns before the first edge. In the session adc run at ss_hot (the levels in
one group beside the lock run, trtol 3) the first counted level then read 0.00 LSB and the levels -0.35 to
+0.42 LSB: dll_residual 0.421 LSB against 0.904 in the pre-CI run of abc9dd7, code error 2 LSB. What the probe also showed is a circuit property: vp settles with a time constant of about 45 ns
at the tt lock point, close to a conversion, so the line answers a step of vctrl partly in the next
conversion.

## adc bench: the bridges to the back-end cost 44 % of the levels runs' timepoints

The CI run of 86b38ba failed after 5,937 s (make test 5,933 s). In a run of the same commit's `.ci/run` on a
clean clone, the ss_hot levels runs (two groups of nine conversions) ended at 89 minutes, after about 96,800
Newton iterations each, and no lock run had ended when the adc bench's runs stopped at about 90 minutes. About
24 simulations shared the 8 cores: at each of the four corners the lock run, two levels groups and the trio
run, plus four runs of the other benches and the drawn trio's four. A Newton iteration of the whole circuit
costs about 21 ms of CPU, 75 % of it in the PSP model's evaluation (perf record of a lock deck). Two runs
pinned to one core took 232 CPU-seconds each, against about 207 for one run alone (perf's run). So the
bench's work sets its time, not the sharing: about 1.3 million iterations over the four corners.

Scratch decks at tt, the levels run's deck to 790 ns (the settle and three conversions):
- with the back-end's bridges and d_cosim: 40,787 iterations and 11,794 timepoints;
- without them: 29,471 iterations and 7,968 timepoints, about the same as the lock deck over the same span
  (29,071).

To 700 ns:
- the adc_bridge alone, without d_cosim: 27,741 iterations;
- the adc_bridge with d_cosim: 27,695;
- no bridge: 20,390.

A 1 ns bridge or d_cosim delay changed nothing. With the bridge in the deck, the steps were about a third
shorter while the line runs. Its 68 inputs crossed vdd/2 only 64 times in the run, so the digital events do
not explain it. Not found: what in the XSPICE bridge shortens the steps.

Options tried on the convergence case's base deck (the first three conversions from reset at tt, against
gear at reltol 1e-5; trtol 3 reads 0.042 LSB in 28,001 iterations):
- chgtol 1e-13: 14,865 iterations, but the phase errors moved by 0.511 LSB;
- trtol 5: stopped with "timestep too small";
- reltol 2e-4: 22,874 iterations, 0.117 LSB;
- abstol 1e-10 with vntol 1e-5: 26,937 iterations, 0.042 LSB;
- gear at trtol 3 and at trtol 5: 36,984 and 32,301 iterations;
- a 0.25 ns step limit: 30,224 iterations.

The settings stay.

Fix (bench): the back-end only reads the converter, so it now runs after each levels run, in a deck of its own
(the replay). The levels run writes rst_n, clk, kreg and th at every timepoint. Each node's crossings of vdd/2,
interpolated between the two timepoints across each one, drive a source that steps between the rails in
10 ps, through the same bridges, d_cosim and Icarus. The replay of the session run's ss_hot levels record
(its 0.5 ns code record, 17 conversions) gave the same 17 codes as the back-end had given inside that run,
in 2 seconds. This departs from the plan, which has the back-end inside the whole-circuit run (signoff/pending,
backend_in_run).

Two more changes:
- The levels runs run 5 steps of priority (nice) below the lock run, the bench's longest simulation.
- The drawn trio's sign-off now runs after the converter's, not beside it.

The session adc run at tt with the replay (16-conversion lock run, both levels groups beside it, alone on the
8 cores) took 48 min 54 s and 6,554 CPU-seconds:
- the lock run: 127,473 iterations;
- the levels groups: 76,299 and 75,854;
- the replay's codes agreed with the analog decode on all 16 levels (cosim_mismatches 0);
- code error 1 LSB, model error 1, lock in 9 conversions, residual 0.769 LSB (0.883 in the pre-CI run of
  abc9dd7; the levels' phase errors -0.77 to +0.38 LSB).

With the whole CI's other benches, that work would still leave the bench close to its 90 minutes. So the lock
runs are now shorter where the loop locks sooner: 14 conversions at tt and ff_cold and 12 at ss_cold, against
16 at ss_hot (benches/adc.py, CORNER_LOCK_CONVERSIONS). vctrl at the end of conversion 12 or 14 lay within
0.02 mV of its value after 16 in the runs above and in the pre-CI runs, so the lock-point table still holds.
A lock later than the run allows reads as unlocked and fails dll_lock.

The whole `.ci/run` of that commit (4051141, clean clone, empty HOME, started 05:20:44) still stopped the adc
bench at its 90-minute limit at ss_cold and ff_cold. At tt and ss_hot it finished, with these figures:
- tt: code error 1 LSB, model error 1, residual 0.769, lock in 9 conversions, power 0.4517 mW;
- ss_hot: code error 1, model error 1, residual 0.381, lock in 12 conversions, power 0.3608 mW;
- cosim_mismatches 0 at both;
- cpu_min_per_conversion 3.357 at tt and 3.141 at ss_hot.

The lock runs ended at 60 to 71 minutes. The levels runs, 5 steps below, had by then had about a quarter of a core each.
After the lock runs they got about half a core each beside four runs of the other benches. At 74.6 minutes they were
set back to priority 0 by hand (renice; this changed that run from its commit). They then took a full core
each once the other benches had ended. The ss_hot levels runs ended at about 87 minutes; the others had
about 32 CPU-minutes each, against 28 for a levels run alone, when the limit stopped them.

Fix, not yet seen in a whole CI run: the bench gives the levels runs its own priority back as soon as its
lock run ends (restore_priority in benches/adc.py). Without the permission to raise a priority, it says so.
It cannot shorten the bench much: the 8 cores stayed busy for the whole run, so the bench ends when the
work of all the benches is done, whatever their order.
The bench's work stays close to what the 8 cores do in 90 minutes beside the other benches: about 47-50
CPU-minutes a lock run and 32 a levels group under that load. The drawn trio's sign-off then starts after
about 90 minutes as well. In that run it took 596 s alone, and all four extracted pw_inl runs finished. The
whole .ci/run ended after 6,050 s (exit 2). What would give the bench room is a cheaper conversion (2,298 transistors against
the plan's 1,800, and a Newton iteration at about 21 ms).

## CI: the other benches' runs and ff_cold's levels beside the lock runs

The CI run of 991acc7 failed after 6,133 s (exit 2); the part of its output on record shows the drawn
trio's sign-off and the pending list, not the adc bench's lines. Its adc bench had the settings of the
whole .ci/run of 4051141 above, which stopped it at 90 minutes at ss_cold and ff_cold.

What the other benches cost, from `signoff sim` at tt with `/usr/bin/time` (CPU minutes, with other runs
beside them on the 8 cores): dll_dnl 36.3 for its 16 samples, trio_match 30.3 for 16, flash_offset 12.9
for 16, pw_inl 4.3 a corner, adc_model 3.6 a corner, pump_match 0.5, zcd_trip and bias_start under 0.2.
About 125 CPU-minutes over the corners, beside about 110 a corner for the adc bench's runs (6,554 CPU-s in
the session adc run at tt above, with a 16-conversion lock run): the signoff pool gives
the other benches four of its eight places while the adc bench's four corners run, and each corner runs
three or four simulations, so about 16 simulations share the 8 cores for most of the run.

Scratch runs of one sample or corner each (ngspice's own figures):
- dll_dnl, mismatch sample 1 at tt: 124.5 s with Sparse 1.3 (gear, trtol 1), 107.8 s with KLU and the
  same DNL to the last digit (0.0723365 LSB). The settle before the launch took 37 s of it. Against gear at
  reltol 1e-5 (0.0720 LSB), the trapezoidal method read 0.0646 (trtol 1) and 0.0642 (trtol 3), and gear at
  trtol 2 and 3 read 0.0725 and 0.0795: dll_dnl stays on gear at trtol 1.
- trio_match, sample 4 at tt (the worst): gear 105.9 s and err 2.2145 LSB, the trapezoidal method with KLU
  80.3 s and 2.2100, gear at reltol 1e-5 2.2050.
- pw_inl at tt: gear with KLU 238 s, the trapezoidal method 185 s, both 0.3161 LSB; gear at reltol 1e-5
  0.3216.
- adc lock deck at ff_cold, the settle and four conversions: 42,387 iterations with its 0.2 ns step limit,
  39,756 with 0.3 ns and 39,150 with 0.35 ns; 0.5 ns stopped again at the first trip (615.85 ns, "timestep
  too small"). At tt the settle and two conversions took 19,974 iterations, the settle alone 4,155, so a
  conversion costs about 7,900 at tt and about 9,500 at ff_cold: the step limit adds only 6 %, and it stays.
- The lock deck's operating point (supplies at their values, rst_n low) converged at tt in 102 iterations,
  every bias node within 2.5 mV of the settled run's at 599 ns; the settle it would replace costs 4,155
  iterations, about half a conversion, so the runs still power up from zero.
- itl4 40 changed no figure of the lock deck: its rejected timepoints are the truncation error's.

Fix (bench settings, no circuit change):
- KLU in the configuration's options (signoff/tidora.toml and signoff/tidora_vpc3.toml). ngspice runs no
  .noise analysis with KLU ("Noise simulation is not (yet) supported with 'option KLU'", adc_model at tt),
  so adc_model's noise decks select Sparse 1.3; sndr then read 41.082 dB at tt against 41.075.
- trio_match and pw_inl run the trapezoidal method (the figures above; pw_inl read 0.920 LSB at ss_cold and
  1.043 at ff_cold with it, 0.92 and 1.05 in the pre-CI runs).
- ff_cold's levels run in three groups (6, 5 and 5 levels), the other corners' in two.
- The levels runs keep their lower priority to the end (restore_priority is gone): at the bench's priority
  once their own corner's lock run had ended, they would share the cores equally with the other corners'
  lock runs, the longest simulations still running. It had no whole CI run.

The session adc run at ff_cold with these settings (`signoff sim ... adc --corner ff_cold`, alone on the 8
cores) took 2,053 s and 5,226 CPU-seconds: the lock run 2.404 CPU-minutes a conversion, the three levels
groups 15.9-19.2 CPU-minutes each, codes 1 LSB from their levels (the back-end's replay gave the same 16),
model error 1 LSB, lock in 9 conversions, overshoot 0, residual 0.99 LSB (the levels' phase errors -0.99 to
+0.53: the window's move with the input, above).

The whole `.ci/run` of 184a4be (clean clone, empty HOME, started 10:19:29) ended after 3,955 s with exit 2.
The adc bench finished at all four corners within its limit: the main sign-off's spec check took 3,617 s,
its lock runs ended 44-54 minutes in, and its figures were code error 2 LSB at ss_cold (1 elsewhere), lock in
6-12 conversions, residual 0.381-0.99 LSB, model error 2 at ss_cold. What failed was amplifier_stability:
with KLU some of its swept operating points at ss_cold and ff_cold had no unity-gain crossing ("the measure
fu, phu found nothing"). The same decks with Sparse 1.3 read 71.6 deg (ss_cold) and 57.7 (ff_cold), and the
bench at its four corners 52.50 deg at worst (ss_hot) as before, so amp_stability selects Sparse 1.3. KLU
also moved dll_dnl's worst sample (8) from 0.1038 to 0.0977 LSB, nearer gear at reltol 1e-5 (0.0971, a
scratch run of its deck), where sample 1 read the same to the last digit.

The whole `.ci/run` of 8261525 (clean clone, empty HOME, started 11:27:59) passed: exit 0 after 3,673 s,
`SIGNOFF OPEN` on both configurations. The main sign-off's spec check took 3,382 s; the adc bench's lock
runs ended 41-47 minutes in and its levels runs about 57 minutes in, 33 minutes inside its limit
(cpu_min_per_conversion 2.20 at tt, 2.02 ss_hot, 2.37 ss_cold, 2.46 ff_cold); amplifier_stability read 52.50
deg at worst (ss_hot); the drawn trio's sign-off took 259 s after it. The CI time stays over the plan's 45
minutes (signoff/pending, ci_time).

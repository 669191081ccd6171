#!/usr/bin/env python3
"""adc_model: the real-number model with parameters from block runs at the bench's corner, then its SNDR
near Nyquist and its DNL from a slow ramp.

Runs under signoff as a command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD).
1. Trio run (transistors): tidora_bias and tidora_vpc3 alone, 23 conversions (eight to settle, then five
   levels with each k), times against the ramp's start. Fitted per converter: t_off, A = (C + Cp)/I, the ramp's
   curvature B and the two switched units' shifts S1, S2 (model/tidora_model.sv has the equation); lo and
   mid get the in converter's A, B and S (one cell, no mismatch in this run) and their own t_off for each k
   of the in converter, and all three their own trip, the top plate's voltage at the pulse's fall.
2. Noise, from .noise runs of its own at this corner (ngspice's devices are silent in transient and it has no
   periodic noise analysis), each deck in the run folder on the same header and netlist, built from the
   netlist's own device lines: one converter's sink (output current density at mid-ramp, integrated over
   the pulse) and ZCD (at its trip, over its own bandwidth, through the ramp's slope) in noise_converter.sp,
   and one delay-line stage (tidora_dline from the netlist, at the bias where 64 stages span the trio's window)
   in noise_line_lock.sp and noise_line.sp; kT/C is a formula on the fitted A times the sink's current. A
   missing or garbled .noise result fails the bench. The architecture's budget figures are printed beside.
   Not simulated here, taken as labelled estimates: the flash (offset from the flash_offset row's 50 mV
   budget), the line's taps (ideal at lock, spread from the phase_dnl figure), the gate's tau (vpc_track's
   recorded figures) and the DLL's loop gain (the part of a common error that the loop follows).
3. Model and back-end (rtl/tidora_backend.sv) in Icarus: a -0.5 dBFS sine at 2039/4096 fs over 4096
   conversions gives sndr_db; a ramp from 8 LSB below the span to 8 LSB above it, 64 conversions an LSB,
   gives dnl_lsb (code density, codes 1..126).
Prints `name = number` figures; exits non-zero when a simulation or a measurement fails.
"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import spectrum, timing  # noqa: E402

PERIOD_NS = 62.5
FS_HZ = 16e6
LSB_V = 0.4 / 128
VREFP = 1.0
VREFN = 0.6
RECORD = 4096
CYCLES = 2039
AMPLITUDE_V = 0.2 * 10 ** (-0.5 / 20)
RAMP_PER_LSB = 64
RAMP_MARGIN_LSB = 8
BOLTZMANN = 1.380649e-23

# trio run: conversion n samples LEVELS[n] with shift SHIFTS[n]. The first WARMUP conversions are not
# fitted: from the operating point, t_lo still moved 0.9 ns over the first five conversions at tt while the
# sink reference and bias settled to their converting state, and 0.01 ns from the seventh on.
WARMUP = 8
LEVELS = ([0.70, 0.80, 0.90, 0.75, 0.85, 0.95, 0.65, 0.80]
          + [0.60, 0.65, 0.70, 0.75, 0.80, 0.70, 0.75, 0.80, 0.85, 0.90, 0.80, 0.85, 0.90, 0.95, 1.00])
SHIFTS = ([0, 1, 2, 0, 1, 2, 0, 1]
          + [0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 2, 2, 2, 2, 2])
# phases as in pw_inl: track 6-28 ns, sample at 28 ns, shifts (shm, and sh1 and sh2 for k) from 30.5 ns,
# ramp from 32.5 ns for 36 ns
TRK_NS = 6.0
TRK_LEN_NS = 22.0
SHIFT_NS = 30.5
RAMP_NS = 32.5
RAMP_LEN_NS = 36.0
DC_REPEATS = 4           # conversions a DC level in the model's comparison with transistor codes
LEVEL_NS = 40.0          # a new level 40 ns into the period before its conversion, while the gate is off

# NOISE (.noise runs of this bench, section 2 of the docstring)
# The architecture's SNDR budget, code-referred rms: printed beside the .noise figures, not used.
BUDGET_KTC_LSB = 0.05
BUDGET_SINK_LSB = 0.15
BUDGET_ZCD_LSB = 0.08
BUDGET_JITTER_LSB = 0.08
# .noise sweep: 20 points a decade from 1 kHz to 10 GHz; the densities are integrated from the sine record's
# lowest bin, fs/4096 (3.9 kHz): slower noise is an offset over the record, outside the SNDR's bins.
NOISE_SWEEP = "dec 20 1k 10g"
F_LOW_HZ = FS_HZ / RECORD
# mean top plate at the ramp's start: the in converter's shifted input spans 0.6-0.8 V
V_START_MEAN = 0.7
# the DLL follows a window error common to a conversion's three pulses below G fs / 2 pi; G = 0.5 is the
# middle of the plan's 0.3-0.7 loop gain a conversion (estimate: the loop is not simulated here)
LOOP_GAIN = 0.5
# delay-line lock: the reset point vctrl = vrst and 50 mV below it bracket the tt lock (first cut)
LOCK_TRIES_V = (0.0, -0.05)

# ESTIMATES (not simulated by this bench)
# C + Cp from the unit sizes: 2 x 489 fF + 2 x 614 fF of quarter units (spice/tidora_vpc.spice) plus about
# 0.22 pF of Cp (vpc_track, tt); the gate's tau below only. kT/C uses the fitted A times the sink's current.
C_TOTAL_F = 2.43e-12
# The flash: its row's 50 mV budget holds the static offset and the input's slope through the strobe. A
# -0.5 dBFS sine at 2039/4096 fs slews at most 9.45 mV/ns; with a strobe 1.0 ns after the sampling instant
# (estimate: the sequencer's two delay gates and an and2) the static offset is the remaining 40.5 mV, put
# on both thresholds upwards, where the fine count nears 64 just below each threshold.
T_STROBE_NS = 1.0
FLASH_OFFSET_V = 0.050 - 2 * math.pi * CYCLES / RECORD * FS_HZ * AMPLITUDE_V * T_STROBE_NS * 1e-9
# The line: ideal taps at lock; stage errors of the phase_dnl row's recorded worst figure (0.0528 LSB, tt,
# 16 mismatch samples, README) taken as their rms, which overstates them; static phase error and the
# samplers' d path against the launch path at their budgets (0.3 and 0.2 LSB, architecture).
TAP_SPREAD_LSB = 0.0528
PHASE_ERR_LSB = 0.3
APERTURE_LSB = 0.2
# The sampling gate: tau = R (C + Cp) with R and its spread over 0.6-1.0 V from vpc_track's recorded
# figures: about 100 Ohm and 0.03 ns at tt, 145 Ohm and 0.062 ns at ss_cold; ss_cold's for the other corners.
TAU = {"tt": (100 * C_TOTAL_F * 1e9, 0.03 / 0.4)}
TAU_WORST = (145 * C_TOTAL_F * 1e9, 0.062 / 0.4)


def trio_deck(header, netlist, vdd):
    """The trio alone with its bias, converting LEVELS with SHIFTS, one conversion a period."""
    n = len(LEVELS)
    vin = [(0.0, LEVELS[0])]
    for i in range(1, n):
        t = LEVEL_NS + PERIOD_NS * (i - 1)
        vin += [(t, LEVELS[i - 1]), (t + 0.1, LEVELS[i])]
    sh = {1: [(0.0, 0.0)], 2: [(0.0, 0.0)]}
    shift_len = RAMP_NS + RAMP_LEN_NS - SHIFT_NS
    for i, k in enumerate(SHIFTS):
        t = SHIFT_NS + PERIOD_NS * i
        for unit in (1, 2):
            if k >= unit:
                sh[unit] += [(t, 0.0), (t + 0.1, vdd), (t + shift_len, vdd), (t + shift_len + 0.1, 0.0)]

    def pwl(points):
        return " ".join(f"{t:.3f}n {v:.6f}" for t, v in points)

    stop = PERIOD_NS * (n - 1) + RAMP_NS + RAMP_LEN_NS + 2
    vectors = ("v(pin) v(plo) v(pmid) v(xtrio.xin.top) v(xtrio.xlo.top) v(xtrio.xmid.top)")
    return f"""* adc_model trio run: bias and converter trio alone, {n} conversions
.include {header}
.include {netlist}
.csparam vdd = {vdd}
Vdd vdd 0 {vdd}
Vvin vins 0 pwl({pwl(vin)})
Rvin vins vin 100
Vrp vrefps 0 {VREFP}
Rrp vrefps vrefp 50
Vrn vrefns 0 {VREFN}
Rrn vrefns vrefn 50
XCdp vrefp 0 cap_cmim w=116u l=116u
XCdn vrefn 0 cap_cmim w=116u l=116u
Vtrk trks 0 pulse(0 {vdd} {TRK_NS}n 100p 100p {TRK_LEN_NS}n {PERIOD_NS}n)
Rtrk trks trka 50
Xdt1 trkb trka vdd 0 sg13g2_inv_1
Xdt2 trk trkb vdd 0 sg13g2_inv_1
Vramp ramps 0 pulse(0 {vdd} {RAMP_NS}n 100p 100p {RAMP_LEN_NS}n {PERIOD_NS}n)
Rramp ramps rampa 50
Xdr1 rampn rampa vdd 0 sg13g2_inv_1
* two inv_1 in parallel for pw_inl's inv_2: the netlist carries only the kit cells that the trio uses
Xdr2a ramp rampn vdd 0 sg13g2_inv_1
Xdr2b ramp rampn vdd 0 sg13g2_inv_1
Vsh1 sh1s 0 pwl({pwl(sh[1])})
Rsh1 sh1s sh1a 50
Xds11 sh1n sh1a vdd 0 sg13g2_inv_1
Xds12 sh1 sh1n vdd 0 sg13g2_inv_1
Vsh2 sh2s 0 pwl({pwl(sh[2])})
Rsh2 sh2s sh2a 50
Xds21 sh2n sh2a vdd 0 sg13g2_inv_1
Xds22 sh2 sh2n vdd 0 sg13g2_inv_1
Vshm shms 0 pulse(0 {vdd} {SHIFT_NS}n 100p 100p {RAMP_NS + RAMP_LEN_NS - SHIFT_NS}n {PERIOD_NS}n)
Rshm shms shma 50
Xdm1 shmn shma vdd 0 sg13g2_inv_1
Xdm2a shm shmn vdd 0 sg13g2_inv_1
Xdm2b shm shmn vdd 0 sg13g2_inv_1
Xbias vdd 0 nbias ncas pbias istarve icp tidora_bias
XMdl istarve istarve 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMcp icp icp 0 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xwnb nbias 0 cparasitic c=20f
Xwnc ncas 0 cparasitic c=20f
Xwpb pbias 0 cparasitic c=20f
Xtrio vdd 0 vin vrefp vrefn trk trkb ramp sh1 sh2 shm nbias ncas pbias pin plo pmid tidora_vpc3
Xlin1 pinb1 pin vdd 0 sg13g2_inv_1
Xlin2 pinb2 pin vdd 0 sg13g2_inv_1
Xwin pin 0 cparasitic c=5f
Xllo1 plob1 plo vdd 0 sg13g2_inv_1
Xllo2 plob2 plo vdd 0 sg13g2_inv_1
Xwlo plo 0 cparasitic c=5f
Xlmid1 pmidb1 pmid vdd 0 sg13g2_inv_1
Xlmid2 pmidb2 pmid vdd 0 sg13g2_inv_1
Xwmid pmid 0 cparasitic c=5f
.save {vectors}
* the top plates float in hold, where the operating point is solved: a starting guess keeps it solvable
.nodeset v(xtrio.xin.top)=0.7 v(xtrio.xlo.top)=0.7 v(xtrio.xmid.top)=0.7
* pw_inl's step setting: a 0.25 ns limit with trtol=1 agreed with 20 ps within 0.004 LSB (tt)
.tran 0.25n {stop:.1f}n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata trio.txt {vectors}
quit
.endc
.end
"""


def run(cmd, cwd, log_name):
    """Run a command; a non-zero exit or a fatal message in its log is a failure. Returns CPU seconds."""
    log = Path(cwd) / log_name
    with open(log, "w") as out:
        process = subprocess.Popen(cmd, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    fatal = ("Timestep too small", "simulation(s) aborted", "Transient solution failed", "no such vector",
             "Error", "error:", "FATAL", "fatal")
    if code != 0 or any(word in text for word in fatal):
        raise RuntimeError(f"{cmd[0]} failed (exit {code}); see {log}")
    return usage.ru_utime + usage.ru_stime


def load(path):
    """Columns of a wrdata file with a header line of vector names."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise RuntimeError(f"{path}: no data")
    names = lines[0].split()
    data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    if data.ndim != 2 or data.shape[1] != len(names):
        raise RuntimeError(f"{path}: {data.shape[1] if data.ndim == 2 else 0} columns for {len(names)} names")
    return {name: data[:, i] for i, name in enumerate(names)}


def pulse_times(rec, vdd):
    """Fall time of each converter's pulse after each conversion's ramp start, and its top plate there."""
    t = rec["time"]
    out = {c: [] for c in ("in", "lo", "mid")}
    trips = {c: [] for c in out}
    for c, node in (("in", "pin"), ("lo", "plo"), ("mid", "pmid")):
        falls = timing.crossings(t, rec[f"v({node})"], vdd / 2, "fall")
        for n in range(len(LEVELS)):
            start = (RAMP_NS + PERIOD_NS * n) * 1e-9
            fall = timing.first_in(falls, start, start + RAMP_LEN_NS * 1e-9)
            if fall is None:
                raise RuntimeError(f"{c} pulse of conversion {n} did not fall within the ramp")
            out[c].append((fall - start) * 1e9)
            trips[c].append(float(np.interp(fall, t, rec[f"v(xtrio.x{c}.top)"])))
    return {c: np.array(v) for c, v in out.items()}, {c: np.array(v) for c, v in trips.items()}


def model_time(p, v, k, vtrip):
    """t = t_off + A u (1 + B u), u = v - vtrip - ([k>=1] S1 + [k>=2] S2)/A, as in the model."""
    t_off, a, b, s1, s2 = p
    u = v - vtrip - ((k >= 1) * s1 + (k >= 2) * s2) / a
    return t_off + a * u * (1 + b * u)


def fit_in(v, k, t, vtrip):
    """Fit (t_off, A, B, S1, S2) of the in converter.

    For given unit shifts in volts (S1/A, S2/A) the time is linear in t_off, A and A B, so those come from a
    least-squares solve, and the two shifts from Gauss-Newton steps on what that solve leaves.
    """
    if v.size < 6 or any(np.sum(k == kk) < 2 for kk in (0, 1, 2)):
        raise RuntimeError("the trio fit needs two levels or more at each k")

    def inner(shift):
        u = v - vtrip - (k >= 1) * shift[0] - (k >= 2) * shift[1]
        design = np.column_stack([np.ones_like(u), u, u * u])
        c, *_ = np.linalg.lstsq(design, t, rcond=None)
        return c, t - design @ c

    linear = np.column_stack([np.ones_like(v), v - vtrip, -(k >= 1).astype(float), -(k >= 2).astype(float)])
    c, *_ = np.linalg.lstsq(linear, t, rcond=None)
    shift = np.array([c[2] / c[1], c[3] / c[1]])
    for _ in range(50):
        _, r = inner(shift)
        jac = np.empty((v.size, 2))
        for j in range(2):
            d = np.zeros(2)
            d[j] = 1e-6
            jac[:, j] = (inner(shift + d)[1] - inner(shift - d)[1]) / 2e-6
        step, *_ = np.linalg.lstsq(jac, -r, rcond=None)
        shift = shift + step
        if np.max(np.abs(step)) < 1e-9:
            break
    else:
        raise RuntimeError("trio fit did not converge")
    c, r = inner(shift)
    a = c[1]
    return np.array([c[0], a, c[2] / a, shift[0] * a, shift[1] * a]), r


# NOISE RUNS
# ngspice's devices are silent in transient and it has no periodic noise analysis, so each term is a .noise run
# at a static operating point standing for the instant that matters, integrated by the functions below.

def density(path):
    """Frequency and noise density columns of a wrdata file of onoise_spectrum (V or A per root Hz).

    A missing file, too few rows, a non-rising frequency or a density that is not finite and positive fails.
    """
    path = Path(path)
    if not path.exists():
        raise RuntimeError(f"{path.name}: no .noise result")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 21 or lines[0][:2] != ["frequency", "onoise_spectrum"]:
        raise RuntimeError(f"{path.name}: not a .noise density (header {lines[0] if lines else 'none'})")
    try:
        data = np.array([[float(x) for x in row[:2]] for row in lines[1:]])
    except (ValueError, IndexError):
        raise RuntimeError(f"{path.name}: a row that is not two numbers")
    f, s = data[:, 0], data[:, 1]
    if np.any(np.diff(f) <= 0) or f[0] <= 0 or not np.all(np.isfinite(s)) or np.any(s <= 0):
        raise RuntimeError(f"{path.name}: frequencies not rising or a density not finite and positive")
    return f, s


def _loglog(f, s, grid):
    """Density at grid frequencies, interpolated in log-log between the tabulated points (held at the ends)."""
    return np.exp(np.interp(np.log(grid), np.log(f), np.log(s)))


def band_power(f, s, f_low, weight=None):
    """Integral of s^2 (times weight(f), if given) over f_low .. the last tabulated frequency."""
    grid = np.geomspace(f_low, f[-1], 4000)
    g = _loglog(f, s, grid) ** 2
    if weight is not None:
        g = g * weight(grid)
    return float(np.trapezoid(g, grid))


def window_power(f, s, t_s, f_low, weight=None):
    """Variance of the integral over t_s seconds of a noise of one-sided density s (per root Hz).

    The integral's transfer is |sin(pi f T) / (pi f)|^2, so white noise gives s^2 T / 2, and a slow noise
    (flicker below 1/T) counts as a constant over the window, s^2 T^2. Up to 40/T the transfer is sampled
    within each of its lobes; above, its mean 1 / (2 pi^2 f^2) is used, and past the last tabulated point the
    density is held white.
    """
    if t_s <= 0:
        raise RuntimeError(f"an integration time of {t_s} s")
    f_mid = max(40.0 / t_s, 2 * f_low)
    low = np.union1d(np.geomspace(f_low, f_mid, 2000), np.linspace(f_low, f_mid, 16000))
    h = (np.sin(np.pi * low * t_s) / (np.pi * low)) ** 2
    g = _loglog(f, s, low) ** 2 * h
    if weight is not None:
        g = g * weight(low)
    total = float(np.trapezoid(g, low))
    top = max(f[-1], 10 * f_mid)
    high = np.geomspace(f_mid, top, 2000)
    g = _loglog(f, s, high) ** 2 / (2 * np.pi ** 2 * high ** 2)
    if weight is not None:
        g = g * weight(high)
    total += float(np.trapezoid(g, high))
    tail = _loglog(f, s, np.array([top]))[0] ** 2
    return total + tail / (2 * np.pi ** 2 * top) * (1.0 if weight is None else float(weight(np.array([top]))[0]))


def loop_highpass(f_loop):
    """What a first-order loop of bandwidth f_loop leaves of a common error: f^2 / (f^2 + f_loop^2)."""
    return lambda f: f ** 2 / (f ** 2 + f_loop ** 2)


def values(log_path, names):
    """`value NAME NUMBER` lines that a deck echoed into its log; a missing or non-numeric one fails."""
    text = Path(log_path).read_text(errors="replace")
    found = {}
    for name in names:
        m = re.findall(rf"^value {re.escape(name)} (\S+)\s*$", text, re.M)
        try:
            found[name] = float(m[-1])
        except (IndexError, ValueError):
            raise RuntimeError(f"{Path(log_path).name}: no value of {name}")
        if not math.isfinite(found[name]):
            raise RuntimeError(f"{Path(log_path).name}: {name} is not finite")
    return found


def cell_lines(netlist_text, cell, names):
    """The device lines of these instances in a subcircuit of the netlist, comments cut off."""
    m = re.search(rf"^\.subckt {cell}\s.*?$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise RuntimeError(f"the netlist has no subcircuit {cell}")
    body = {}
    for line in m.group(1).splitlines():
        line = line.split(";")[0].strip()
        if line and not line.startswith("*"):
            body.setdefault(line.split()[0], line)
    missing = [n for n in names if n not in body]
    if missing:
        raise RuntimeError(f"{cell} has no {', '.join(missing)}: the noise decks name its devices")
    return "\n".join(body[n] for n in names)


# tidora_bias as the trio run has it; istarve ends on the line's bias or, in the converter deck, on a diode
BIAS_LINES = """Xbias vdd 0 nbias ncas pbias istarve icp tidora_bias
XMcp icp icp 0 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xwnb nbias 0 cparasitic c=20f
Xwnc ncas 0 cparasitic c=20f
Xwpb pbias 0 cparasitic c=20f"""


def converter_deck(header, netlist, vdd, v_ramp):
    """The sink and the ZCD of one converter, from the netlist's own device lines.

    Sink: both halves, the steering pair with the pulse high and the cascodes, on tidora_vpc3's local
    reference and tidora_bias, the three converters' sinks on it, their tops at v_ramp. Its current into an
    ideal top is read through a 1 Ohm transresistance. A copy on noiseless gate sources at the same voltages
    gives the converter's own share; the rest comes through nsink and ncas, common to the three converters.
    ZCD: with its gate on an ideal source at its static trip (z at vdd/2), its load's gates pbias and nlow on
    noiseless sources (their noise is common to the three and moves the trips alike), loaded by its latch.
    """
    text = Path(netlist).read_text()
    sink = cell_lines(text, "tidora_vpc", ["XMsb1", "XMsb2", "XMst", "XMsw", "XMsc1", "XMsc2", "XMsd",
                                           "Xwsx", "Xwst", "Xwsd"])
    zcd = cell_lines(text, "tidora_vpc", ["XMz", "XMzl", "XMzc", "XMzk", "Xnorqb", "Xwz", "Xwzl"])
    ref = cell_lines(text, "tidora_vpc3", ["XMlp", "XMlc", "XMld", "Xwns"])
    return f"""* adc_model noise: one converter's sink and ZCD (devices of tidora_vpc and tidora_vpc3)
.include {header}
.include {netlist}
* ngspice runs no .noise analysis with KLU, which the configuration's options select: Sparse 1.3 here
.option sparse
.subckt noise_sink vdd vss nsink ncas top pout poutb
{sink}
.ends noise_sink
.subckt noise_zcd vdd vss top pbias nlow z q qb
{zcd}
.ends noise_zcd
.subckt noise_ref vdd vss pbias ncas nsink nlx
{ref}
.ends noise_ref
Vdd vdd 0 {vdd}
{BIAS_LINES}
XMdl istarve istarve 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xref vdd 0 pbias ncas nsink nlx noise_ref
* the three sinks running, mid-ramp; the measured one's current through Vsen
Vtop vt 0 dc {v_ramp:.4f} ac 1
Vsen vt topm dc 0
Hsen isen 0 Vsen 1
Xsin vdd 0 nsink ncas topm vdd 0 noise_sink
Vtopo vto 0 dc {v_ramp:.4f}
Xslo vdd 0 nsink ncas vto vdd 0 noise_sink
Xsmid vdd 0 nsink ncas vto vdd 0 noise_sink
* the three ZCDs on pbias and nlx, not tripped
Xzin vdd 0 vto pbias nlx zin 0 qbin noise_zcd
Xzlo vdd 0 vto pbias nlx zlo 0 qblo noise_zcd
Xzmid vdd 0 vto pbias nlx zmid 0 qbmid noise_zcd
* the measured sink's copy on noiseless gate sources
Vnsl nsl 0 dc 0.5
Vncl ncl 0 dc 0.6
Vsenl vt topl dc 0
Hsenl isenl 0 Vsenl 1
Xsloc vdd 0 nsl ncl topl vdd 0 noise_sink
* the measured ZCD on an ideal gate and noiseless load gates
Vzg zg 0 dc 0.4 ac 1
Vpbl pbl 0 dc 0.7
Vnll nll 0 dc 0.25
Xzm vdd 0 zg pbl nll zm 0 qbm noise_zcd
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vns = v(nsink)
let vnc = v(ncas)
let vpb = v(pbias)
let vnl = v(nlx)
alter Vnsl dc = $&vns
alter Vncl dc = $&vnc
alter Vpbl dc = $&vpb
alter Vnll dc = $&vnl
dc Vzg 0.1 0.8 0.0005
meas dc vzt find v(zg) when v(zm)={vdd / 2:.4f}
echo "value zcd_trip_v $&vzt"
alter Vzg dc = $&vzt
op
let isink = i(vsen)
let iloc = i(vsenl)
let zop = v(zm)
echo "value i_sink $&isink"
echo "value i_local $&iloc"
echo "value zcd_z_v $&zop"
noise v(isen) Vtop {NOISE_SWEEP}
setplot previous
wrdata noise_sink.txt onoise_spectrum
noise v(isenl) Vtop {NOISE_SWEEP}
setplot previous
wrdata noise_sink_local.txt onoise_spectrum
noise v(zm) Vzg {NOISE_SWEEP}
setplot previous
wrdata noise_zcd.txt onoise_spectrum
let zgain = abs(onoise_spectrum[0] / inoise_spectrum[0])
echo "value zcd_gain $&zgain"
quit
.endc
.end
"""


def line_decks(header, netlist, vdd, dv_list, tran_only):
    """One stage of tidora_dline at its starving bias (tidora_dline_bias on tidora_bias's istarve, vctrl at
    vrst + dv), the bias lines loaded by 66 more stages.

    tran_only: a rising edge through two stages into the measured one (two inverters, the second loaded by
    the next stage, a sampler's clock and 2 fF like a tap), its delay at each dv in dv_list.
    Otherwise, at dv_list[0]: each inverter alone on an ideal input at its trip (output at vdd/2), .noise of
    its output with the line's own bias and again with vn, vp on noiseless sources, and the edge's slopes
    at vdd/2 from the same timing chain.
    """
    text = Path(netlist).read_text()
    names1 = ["XMps1", "XMp1", "XMn1", "XMnc", "XMns1", "XMpc"]
    names2 = ["XMps2", "XMp2", "XMn2", "XMns2"]
    inv1 = cell_lines(text, "tidora_dline_stage", names1)
    inv2 = cell_lines(text, "tidora_dline_stage", names2)
    dummies = "\n".join(f"Xd{i} vdd 0 vn vp vdd 0 yd{i} tidora_dline_stage" for i in range(66))
    half = vdd / 2
    if tran_only:
        runs = []
        for n, dv in enumerate(dv_list):
            runs.append(f"alter Vdv dc = {dv:.5f}\ntran 5p 4n\n"
                        f"meas tran tc{n} when v(c2)={half:.4f} rise=1\n"
                        f"meas tran ty{n} when v(cy)={half:.4f} rise=1\n"
                        f"let d{n} = ty{n} - tc{n}\necho \"value stage_delay_{n} $&d{n}\"")
        control = "\n".join(runs)
    else:
        control = f"""op
let vnv = v(vn)
let vpv = v(vp)
alter Vnl dc = $&vnv
alter Vpl dc = $&vpv
dc Va1 0.2 1.0 0.001
meas dc a1t find v(a1) when v(x1)={half:.4f}
alter Va1 dc = $&a1t
alter Va1l dc = $&a1t
dc Va2 0.2 1.0 0.001
meas dc a2t find v(a2) when v(y2)={half:.4f}
alter Va2 dc = $&a2t
alter Va2l dc = $&a2t
op
let x1v = v(x1)
let y2v = v(y2)
let x1l = v(x1l)
let y2l = v(y2l)
echo "value x_op $&x1v"
echo "value y_op $&y2v"
echo "value x_op_local $&x1l"
echo "value y_op_local $&y2l"
noise v(x1) Va1 {NOISE_SWEEP}
setplot previous
wrdata noise_line_x.txt onoise_spectrum
noise v(y2) Va2 {NOISE_SWEEP}
setplot previous
wrdata noise_line_y.txt onoise_spectrum
noise v(x1l) Va1l {NOISE_SWEEP}
setplot previous
wrdata noise_line_x_local.txt onoise_spectrum
noise v(y2l) Va2l {NOISE_SWEEP}
setplot previous
wrdata noise_line_y_local.txt onoise_spectrum
tran 5p 4n
meas tran tc2 when v(c2)={half:.4f} rise=1
meas tran tfx when v(cx)={half:.4f} fall=1
meas tran tfy when v(cy)={half:.4f} rise=1
let dx = deriv(v(cx))
let dy = deriv(v(cy))
meas tran sx find dx at=tfx
meas tran sy find dy at=tfy
let dly = tfy - tc2
echo "value stage_delay $&dly"
echo "value slope_x $&sx"
echo "value slope_y $&sy\""""
    return f"""* adc_model noise: one delay-line stage at its starving bias (devices of tidora_dline)
.include {header}
.include {netlist}
* ngspice runs no .noise analysis with KLU, which the configuration's options select: Sparse 1.3 here
.option sparse
.subckt noise_inv1 vdd vss vn vp clrb a x
{inv1}
.ends noise_inv1
.subckt noise_inv2 vdd vss vn vp x y
{inv2}
.ends noise_inv2
Vdd vdd 0 {vdd}
{BIAS_LINES}
Xlb vdd 0 istarve vctrl vrst vn vp tidora_dline_bias
Ectl vctrl dv vrst 0 1
Vdv dv 0 dc {dv_list[0]:.5f}
* the other stages' starver gates on vn and vp, idle
{dummies}
* timing chain: a 50 ps edge through two stages into the measured one, which drives a tap's load
Vp pa 0 pulse(0 {vdd} 1n 50p 50p 5n 20n)
Xc1 vdd 0 vn vp vdd pa c1 tidora_dline_stage
Xc2 vdd 0 vn vp vdd c1 c2 tidora_dline_stage
Xci1 vdd 0 vn vp vdd c2 cx noise_inv1
Xci2 vdd 0 vn vp cx cy noise_inv2
Xcn vdd 0 vn vp vdd cy cz tidora_dline_stage
Xct vdd 0 vdd cy cq tidora_tspc_tap
Xcw cy 0 cparasitic c=2f
* first inverter on an ideal input, loaded by the second
Va1 a1 0 dc 0.6 ac 1
Xm1 vdd 0 vn vp vdd a1 x1 noise_inv1
Xl1 vdd 0 vn vp x1 y1 noise_inv2
* second inverter on an ideal input, loaded like a tap
Va2 a2 0 dc 0.6 ac 1
Xm2 vdd 0 vn vp a2 y2 noise_inv2
Xl2n vdd 0 vn vp vdd y2 z2 tidora_dline_stage
Xl2t vdd 0 vdd y2 q2 tidora_tspc_tap
Xl2w y2 0 cparasitic c=2f
* the same two on noiseless starver gates
Vnl vnl 0 dc 0.7
Vpl vpl 0 dc 0.4
Va1l a1l 0 dc 0.6 ac 1
Xm1l vdd 0 vnl vpl vdd a1l x1l noise_inv1
Xl1l vdd 0 vnl vpl x1l y1l noise_inv2
Va2l a2l 0 dc 0.6 ac 1
Xm2l vdd 0 vnl vpl a2l y2l noise_inv2
Xl2nl vdd 0 vnl vpl vdd y2l z2l tidora_dline_stage
Xl2tl vdd 0 vdd y2l q2l tidora_tspc_tap
Xl2wl y2l 0 cparasitic c=2f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
quit
.endc
.end
"""


def run_deck(workdir, name, text, outputs=()):
    """Write a deck into the run folder and run ngspice on it (one thread), its outputs of an earlier run
    removed first; a failure raises."""
    (workdir / f"{name}.sp").write_text(text)
    for old in outputs:
        (workdir / old).unlink(missing_ok=True)
    cpu = run(["ngspice", "-b", f"{name}.sp"], workdir, f"{name}.log")
    return workdir / f"{name}.log", cpu


def sink_terms(f, s_total, s_local, i_sink, t_lo_s, t_in_s, t_lsb_s, f_loop):
    """Sink noise from its output-current densities (A per root Hz) and its current i_sink (A).

    The converter's own share (s_local) is independent between converters: a pulse of length T carries a
    time variance window_power(T) / I^2; the in-lo pair at mid-window gives the code-referred rms, and the
    model's SINK_RATE (s^2 of variance a second of pulse) is their sum over their lengths. The shared share
    (s_total^2 - s_local^2: the reference and the bias) is common to the three converters in a conversion: a
    relative current error g that stretches t_in - t_lo, g (t_in - t_lo), less what the loop follows
    (loop_highpass(f_loop)); rms over the fine codes 0-64, 64 g / sqrt(3) LSB.
    """
    var_in = window_power(f, s_local, t_in_s, F_LOW_HZ) / i_sink ** 2
    var_lo = window_power(f, s_local, t_lo_s, F_LOW_HZ) / i_sink ** 2
    shared = np.sqrt(np.clip(s_total ** 2 - s_local ** 2, 1e-60, None))
    g = math.sqrt(window_power(f, shared, t_in_s, F_LOW_HZ, loop_highpass(f_loop))) / (i_sink * t_in_s)
    g_open = math.sqrt(window_power(f, shared, t_in_s, F_LOW_HZ)) / (i_sink * t_in_s)
    return {"local_lsb": math.sqrt(var_in + var_lo) / t_lsb_s, "rate_s": (var_in + var_lo) / (t_in_s + t_lo_s),
            "gain": g, "shared_lsb": 64 * g / math.sqrt(3), "shared_open_lsb": 64 * g_open / math.sqrt(3)}


def zcd_terms(f, s_out, gain, a_s_per_v, t_lsb_s):
    """ZCD noise: its output density over its own bandwidth, referred to its gate by the low-frequency gain,
    then to time by the ramp's slope 1/A; the in and lo trips are independent (code rms sqrt 2 of one)."""
    if not gain > 1:
        raise RuntimeError(f"ZCD gain {gain} at its trip: not biased in its linear range")
    v_in = math.sqrt(band_power(f, s_out, F_LOW_HZ)) / gain
    t_rms = v_in * a_s_per_v
    return {"v_rms": v_in, "t_rms_s": t_rms, "lsb": t_rms * math.sqrt(2) / t_lsb_s}


def line_terms(spectra, slopes, t_lsb_s, f_loop):
    """Line jitter from each inverter's output density at its trip over its edge's slope (V/s).

    spectra: {(inverter, share): (f, s)} for inverters "x" and "y", shares "total" and "local". A stage's
    local variance adds over 64 stages (independent devices: a random walk); the rest, through vn and vp, is
    common to the stages and adds in amplitude, 64 times a stage's, less what the loop follows.
    """
    local = total = shared = 0.0
    for inv in ("x", "y"):
        f, s_tot = spectra[(inv, "total")]
        _, s_loc = spectra[(inv, "local")]
        slope = abs(slopes[inv])
        if not slope > 0:
            raise RuntimeError(f"line inverter {inv}: no edge slope")
        local += band_power(f, s_loc, F_LOW_HZ) / slope ** 2
        total += band_power(f, s_tot, F_LOW_HZ) / slope ** 2
        rest = np.sqrt(np.clip(s_tot ** 2 - s_loc ** 2, 1e-60, None))
        shared += band_power(f, rest, F_LOW_HZ, loop_highpass(f_loop)) / slope ** 2
    jit64 = math.sqrt(64 * local + 64 ** 2 * shared)
    # mean square over the taps: half the random walk's at tap 64, a third of the common part's
    code = math.sqrt(64 * local / 2 + 64 ** 2 * shared / 3) / t_lsb_s
    return {"stage_local_s": math.sqrt(local), "stage_total_s": math.sqrt(total), "stage_shared_s": math.sqrt(shared),
            "jit64_s": jit64, "lsb": code}


def noise_runs(fit, header, netlist, vdd, temp_k, workdir):
    """The .noise runs of this corner and the four terms; every figure in seconds, volts and amperes."""
    t_lsb = fit["ta"] / 64 * 1e-9
    a_s_per_v = fit["a"] * 1e-9
    t_lo = fit["t_lo_mean"] * 1e-9
    t_in = t_lo + fit["ta"] / 2 * 1e-9
    f_loop = LOOP_GAIN * FS_HZ / (2 * math.pi)
    v_ramp = (V_START_MEAN + fit["vtrip"]["in"]) / 2

    log, cpu = run_deck(workdir, "noise_converter", converter_deck(header, netlist, vdd, v_ramp),
                   ["noise_sink.txt", "noise_sink_local.txt", "noise_zcd.txt"])
    got = values(log, ["i_sink", "i_local", "zcd_trip_v", "zcd_z_v", "zcd_gain"])
    i_sink = got["i_sink"]
    if not 1e-6 < i_sink < 1e-3 or abs(got["i_local"] / i_sink - 1) > 0.01:
        raise RuntimeError(f"sink current {i_sink:.3e} A, its noiseless-gate copy {got['i_local']:.3e} A")
    if abs(got["zcd_z_v"] - vdd / 2) > 0.01:
        raise RuntimeError(f"ZCD not at its trip: z {got['zcd_z_v']:.3f} V")
    f, s_tot = density(workdir / "noise_sink.txt")
    f2, s_loc = density(workdir / "noise_sink_local.txt")
    if not np.array_equal(f, f2):
        raise RuntimeError("the sink's two .noise runs have different frequencies")
    sink = sink_terms(f, s_tot, s_loc, i_sink, t_lo, t_in, t_lsb, f_loop)
    fz, s_z = density(workdir / "noise_zcd.txt")
    zcd = zcd_terms(fz, s_z, got["zcd_gain"], a_s_per_v, t_lsb)

    # kT/C: no .noise; C + Cp from the trio's fitted A = (C + Cp)/I and the sink's current
    c_total = a_s_per_v * i_sink
    ktc_v = math.sqrt(BOLTZMANN * temp_k / c_total)

    # the line: find the starving bias where 64 stage delays span the trio's window, then its noise
    log, used = run_deck(workdir, "noise_line_lock", line_decks(header, netlist, vdd, LOCK_TRIES_V, True))
    cpu += used
    d = values(log, [f"stage_delay_{n}" for n in range(len(LOCK_TRIES_V))])
    rate = [1 / d[f"stage_delay_{n}"] for n in range(len(LOCK_TRIES_V))]
    if not all(r > 0 for r in rate) or rate[0] == rate[1]:
        raise RuntimeError(f"line stage delays {d} do not bracket a lock")
    target = 64 / (fit["ta"] * 1e-9)
    dv = LOCK_TRIES_V[0] + (target - rate[0]) * (LOCK_TRIES_V[1] - LOCK_TRIES_V[0]) / (rate[1] - rate[0])
    log, used = run_deck(workdir, "noise_line", line_decks(header, netlist, vdd, [dv], False),
                   [f"noise_line_{i}{x}.txt" for i in ("x", "y") for x in ("", "_local")])
    cpu += used
    got_line = values(log, ["x_op", "y_op", "x_op_local", "y_op_local", "stage_delay", "slope_x", "slope_y"])
    for key in ("x_op", "y_op", "x_op_local", "y_op_local"):
        if abs(got_line[key] - vdd / 2) > 0.02:
            raise RuntimeError(f"line inverter not at its trip: {key} {got_line[key]:.3f} V")
    spectra = {}
    for inv in ("x", "y"):
        spectra[(inv, "total")] = density(workdir / f"noise_line_{inv}.txt")
        spectra[(inv, "local")] = density(workdir / f"noise_line_{inv}_local.txt")
    line = line_terms(spectra, {"x": got_line["slope_x"], "y": got_line["slope_y"]}, t_lsb, f_loop)
    return {"t_lsb": t_lsb, "t_in": t_in, "t_lo": t_lo, "v_ramp": v_ramp, "i_sink": i_sink, "sink": sink,
            "zcd": zcd, "zcd_trip_v": got["zcd_trip_v"], "zcd_gain": got["zcd_gain"], "c_total": c_total,
            "ktc_v": ktc_v, "ktc_lsb": ktc_v * math.sqrt(2) / LSB_V, "line": line, "line_dv": dv,
            "line_delay": got_line["stage_delay"], "f_loop": f_loop, "cpu_s": cpu,
            "zcd_late_ns": (got["zcd_trip_v"] - fit["vtrip"]["in"]) * fit["a"]}


def print_noise(noise, temp_k):
    """The four noise terms, code-referred rms in LSB, each with its source and assumptions; the budget's
    figures beside them for comparison only."""
    t_lsb_ns = noise["t_lsb"] * 1e9
    sink, zcd, line = noise["sink"], noise["zcd"], noise["line"]
    print(f"# noise_ktc_lsb: formula, no .noise: kT/(C + Cp) at {temp_k:.0f} K on the in and lo converters, "
          f"independent; C + Cp = {noise['c_total'] * 1e12:.3f} pF = the trio's fitted A times the sink's "
          f"{noise['i_sink'] * 1e6:.2f} uA (noise_converter.sp op); budget {BUDGET_KTC_LSB}")
    print(f"noise_ktc_lsb = {noise['ktc_lsb']:.4f}")
    print(f"# noise_sink_lsb: .noise of one sink's output current (noise_converter.sp: both halves, steering and "
          f"cascodes, top at {noise['v_ramp']:.3f} V mid-ramp, on tidora_vpc3's reference and tidora_bias), "
          f"integrated over the pulse through |sin(pi f T)/(pi f)|^2 from {F_LOW_HZ / 1e3:.1f} kHz (white: "
          f"S T/2; flicker below 1/T counts as a constant current error over the pulse), T = "
          f"{noise['t_lo'] * 1e9:.2f} ns (lo) and {noise['t_in'] * 1e9:.2f} ns (in, mid-window), over "
          f"I = {noise['i_sink'] * 1e6:.2f} uA; own devices' share, independent between converters, in and lo "
          f"together: {sink['local_lsb']:.4f} LSB; the reference's and bias's share is common to the three: "
          f"a relative current error of {sink['gain'] * 1e2:.4f} % rms on t_in - t_lo, less what the loop "
          f"follows below {noise['f_loop'] / 1e6:.2f} MHz (G {LOOP_GAIN}, estimate), {sink['shared_lsb']:.4f} LSB "
          f"over the fine codes ({sink['shared_open_lsb']:.4f} LSB if the loop followed none); budget "
          f"{BUDGET_SINK_LSB}")
    print(f"noise_sink_local_lsb = {sink['local_lsb']:.4f}")
    print(f"noise_sink_shared_lsb = {sink['shared_lsb']:.4f}")
    print(f"noise_sink_lsb = {math.hypot(sink['local_lsb'], sink['shared_lsb']):.4f}")
    print(f"# noise_zcd_lsb: .noise of one ZCD's output at its static trip (noise_converter.sp: gate on an ideal "
          f"source at {noise['zcd_trip_v']:.4f} V, z at vdd/2, load gates on noiseless sources: their noise "
          f"moves the three trips alike and cancels), integrated from {F_LOW_HZ / 1e3:.1f} kHz over the ZCD's "
          f"own bandwidth and referred to its gate by its gain {noise['zcd_gain']:.1f}: {zcd['v_rms'] * 1e6:.1f} uV "
          f"rms, over the ramp's 1/A: {zcd['t_rms_s'] * 1e12:.2f} ps a trip; in and lo independent; the pulse "
          f"falls {noise['zcd_late_ns']:.1f} ns after the ramp passes this static trip, so the ZCD integrates "
          f"its noise over that time and this stationary figure may understate it; budget {BUDGET_ZCD_LSB}")
    print(f"noise_zcd_lsb = {zcd['lsb']:.4f}")
    print(f"# noise_jitter_lsb: .noise of one tidora_dline stage's two inverters, each on an ideal input at its "
          f"trip (noise_line.sp), output density from {F_LOW_HZ / 1e3:.1f} kHz over the edge's slope at vdd/2, "
          f"at vctrl = vrst {noise['line_dv'] * 1e3:+.1f} mV where a stage takes {noise['line_delay'] * 1e12:.1f} "
          f"ps against T_A/64 = {t_lsb_ns * 1e3:.1f} ps (noise_line_lock.sp); a stage "
          f"{line['stage_total_s'] * 1e12:.3f} ps rms, its own devices {line['stage_local_s'] * 1e12:.3f} ps "
          f"(independent: a random walk over 64 stages), through vn and vp {line['stage_shared_s'] * 1e12:.3f} ps "
          f"less what the loop follows (common to the stages: 64 times a stage's); at tap 64 "
          f"{line['jit64_s'] * 1e12:.2f} ps; a stationary figure at the trip, which counts the slow noise "
          f"through the inverter's gain; budget {BUDGET_JITTER_LSB}")
    print(f"noise_jitter_lsb = {line['lsb']:.4f}")


TESTBENCH = """`timescale 1ns / 1ps
module tb;
    localparam real PERIOD = {period};
    localparam real T0 = 100.0;             // first clock edge
    localparam real FINE_BEFORE = 1.0;      // fine input steps from 1 ns before an edge ...
    localparam real FINE_AFTER = {fine_after};  // ... to past the strobe
    localparam real FINE = 0.02;
    localparam real COARSE = 1.0;
    logic clk = 1'b0, rst_n = 1'b1;
    real vin = {vcm}, vrefp = {vrefp}, vrefn = {vrefn};
    logic [64:1] th;
    logic [1:0] kreg;
    logic [6:0] code;
    logic valid;
    integer mode = 0, samples = 0, fd, written = 0;
    real level = 0.0;
    string out;

    tidora_model #(
{params}
    ) u_model (.clk(clk), .vin(vin), .vrefp(vrefp), .vrefn(vrefn), .th(th), .kreg(kreg));
    tidora_backend u_backend (.clk(clk), .rst_n(rst_n), .th(th), .kreg(kreg), .code(code), .valid(valid));

    function automatic real stimulus(input real t);
        if (mode == 0)
            stimulus = {vcm} + {amplitude} * $sin(2.0 * 3.14159265358979 * {freq_ghz} * t + 0.3);
        else if (mode == 1)
            stimulus = {ramp_v0} + {ramp_rate} * t;
        else
            stimulus = level;
    endfunction

    initial begin
        if (!$value$plusargs("mode=%d", mode) || !$value$plusargs("samples=%d", samples)
            || !$value$plusargs("out=%s", out))
            $fatal(1, "tb: needs +mode, +samples and +out");
        if (mode == 2 && !$value$plusargs("level=%f", level))
            $fatal(1, "tb: mode 2 (a DC level) needs +level");
        fd = $fopen(out, "w");
        if (fd == 0)
            $fatal(1, "tb: cannot write %s", out);
        #1 rst_n = 1'b0;            // a falling edge: the back-end's reset is asynchronous on negedge
        #50 rst_n = 1'b1;
    end

    initial begin
        #(T0);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2.0) clk = 1'b0;
            #(PERIOD / 2.0);
        end
    end

    initial begin : driver
        real t, p, step;
        forever begin
            t = $realtime;
            vin = stimulus(t);
            p = t - T0 - PERIOD * $floor((t - T0) / PERIOD);
            if (t < T0 - FINE_BEFORE)
                step = T0 - FINE_BEFORE - t < COARSE ? T0 - FINE_BEFORE - t : COARSE;
            else if (p >= PERIOD - FINE_BEFORE - 1e-6 || p < FINE_AFTER)
                step = FINE;
            else
                step = PERIOD - FINE_BEFORE - p < COARSE ? PERIOD - FINE_BEFORE - p : COARSE;
            if (step < 0.001) step = 0.001;
            #(step);
        end
    end

    // the register takes conversion n at edge n + 1; codes are written once valid
    always @(posedge clk) begin
        #1;
        if (valid === 1'b1) begin
            if ($isunknown(code))
                $fatal(1, "tb: unknown code at %0.1f ns", $realtime);
            $fdisplay(fd, "%0d %0.9f", code, vin);
            written = written + 1;
            if (written == samples) begin
                $fclose(fd);
                $finish;
            end
        end
    end
endmodule
"""


def start_trio(header, netlist, vdd, workdir):
    """Write the trio deck and start ngspice on it; returns the running process."""
    (workdir / "trio.sp").write_text(trio_deck(header, netlist, vdd))
    (workdir / "trio.txt").unlink(missing_ok=True)
    log = open(workdir / "trio.log", "w")
    return subprocess.Popen(["ngspice", "-b", "trio.sp"], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)


def finish_trio(process, workdir, vdd):
    """Wait for the trio run and fit the model's converter parameters to its pulse times.

    Returns the fit (a dict) and the run's CPU seconds; a failed run or fit raises.
    """
    _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = (workdir / "trio.log").read_text(errors="replace")
    fatal = ("Timestep too small", "simulation(s) aborted", "Transient solution failed", "no such vector")
    if code != 0 or any(word in text for word in fatal):
        raise RuntimeError(f"ngspice failed in the trio run (exit {code}); see {workdir / 'trio.log'}")
    times, trips = pulse_times(load(workdir / "trio.txt"), vdd)
    v = np.array(LEVELS[WARMUP:])
    k = np.array(SHIFTS[WARMUP:])
    t_in, t_lo, t_mid = (times[c][WARMUP:] for c in ("in", "lo", "mid"))
    vtrip = {c: float(np.mean(trips[c][WARMUP:])) for c in trips}
    p_in, resid = fit_in(v, k, t_in, vtrip["in"])
    t_off, a, b, s1, s2 = p_in
    ta = float(np.mean(t_mid - t_lo))
    t_lsb = ta / 64
    off_lo, off_mid = {}, {}
    for kk in (0, 1, 2):
        sel = k == kk
        off_lo[kk] = float(np.mean(t_lo[sel] - model_time((0, a, b, s1, s2), VREFN, 0, vtrip["lo"])))
        off_mid[kk] = float(np.mean(t_mid[sel] - model_time((0, a, b, s1, s2), VREFP, 2, vtrip["mid"])))
    fit = {
        "rows": list(zip(v, k, t_in, t_lo, t_mid)), "ta": ta, "t_lo_mean": float(np.mean(t_lo)),
        "t_off": t_off, "a": a, "b": b, "s1": s1, "s2": s2, "vtrip": vtrip, "off_lo": off_lo, "off_mid": off_mid,
        "fit_lsb": float(np.max(np.abs(resid))) / t_lsb,
        "lo_spread_lsb": float(np.max([np.ptp(t_lo[k == kk]) for kk in (0, 1, 2)])) / t_lsb,
    }
    return fit, usage.ru_utime + usage.ru_stime


def print_fit(fit):
    print("trio run (transistors): level k t_in t_lo t_mid (ns from the ramp's start)")
    for level, kk, a1, a2, a3 in fit["rows"]:
        print(f"  {level:.3f} {kk} {a1:.4f} {a2:.4f} {a3:.4f}")
    print(f"trio_t_a_ns = {fit['ta']:.4f}")
    print(f"trio_a_ns_per_v = {fit['a']:.4f}")
    print(f"trio_curvature_per_v = {fit['b']:.4f}")
    print(f"trio_shift1_mv = {fit['s1'] / fit['a'] * 1e3:.3f}")
    print(f"trio_shift2_mv = {fit['s2'] / fit['a'] * 1e3:.3f}")
    print(f"trio_t_off_in_ns = {fit['t_off']:.4f}")
    for c in ("in", "lo", "mid"):
        print(f"trio_vtrip_{c}_v = {fit['vtrip'][c]:.4f}")
    print(f"trio_fit_residual_lsb = {fit['fit_lsb']:.4f}")
    print(f"trio_lo_spread_lsb = {fit['lo_spread_lsb']:.4f}")


def model_params(fit, corner, temp_k, line_error_lsb=PHASE_ERR_LSB, noise=False, flash_offset_v=FLASH_OFFSET_V):
    """The model's parameters: the trio's from its fit, the noise terms from noise_runs, the rest the labelled
    estimates above.

    line_error_lsb is the line against the window at lock (the model's PHASE_ERR_LSB); noise is the dict of
    noise_runs at this corner, or False for every noise term at zero; flash_offset_v=0 puts the flash at its
    nominal thresholds, for comparing with transistor runs, which are noiseless and have no mismatch.
    """
    ta = fit["ta"]
    t_lsb = ta / 64
    a, b, s1, s2, vtrip = fit["a"], fit["b"], fit["s1"], fit["s2"], fit["vtrip"]
    tau0, tau1 = TAU.get(corner, TAU_WORST)
    if noise is False:
        ktc_v = sink_rate = sink_gain = zcd_ns = jit64_ns = 0.0
    elif isinstance(noise, dict):
        ktc_v = noise["ktc_v"]
        sink_rate = noise["sink"]["rate_s"] * 1e9      # s^2 a second of pulse, as ns^2 a ns
        sink_gain = noise["sink"]["gain"]
        zcd_ns = noise["zcd"]["t_rms_s"] * 1e9
        jit64_ns = noise["line"]["jit64_s"] * 1e9
    else:
        raise RuntimeError("model_params: noise is the dict of noise_runs or False")
    params = {
        "A_IN": a, "A_LO": a, "A_MID": a, "B_IN": b, "B_LO": b, "B_MID": b,
        "VTRIP_IN": vtrip["in"], "VTRIP_LO": vtrip["lo"], "VTRIP_MID": vtrip["mid"], "T_OFF_IN": fit["t_off"],
        "T_OFF_LO_K0": fit["off_lo"][0], "T_OFF_LO_K1": fit["off_lo"][1], "T_OFF_LO_K2": fit["off_lo"][2],
        "T_OFF_MID_K0": fit["off_mid"][0], "T_OFF_MID_K1": fit["off_mid"][1], "T_OFF_MID_K2": fit["off_mid"][2],
        "S1_IN": s1, "S2_IN": s2, "S1_MID": s1, "S2_MID": s2, "TAU0": tau0, "TAU1": tau1,
        "FLASH_OFF_LO": flash_offset_v, "FLASH_OFF_HI": flash_offset_v, "T_STROBE": T_STROBE_NS,
        "PHASE_ERR_LSB": line_error_lsb, "TAP_SPREAD_LSB": TAP_SPREAD_LSB, "APERTURE_NS": APERTURE_LSB * t_lsb,
        "KTC_V": ktc_v, "SINK_RATE": sink_rate, "SINK_GAIN": sink_gain, "ZCD_NS": zcd_ns, "JIT64_NS": jit64_ns,
    }
    for name, value in params.items():
        if not math.isfinite(value):
            raise RuntimeError(f"model parameter {name} is not finite")
    return params


def compile_model(workdir, params, name):
    """Write the model's testbench with these parameters and compile it with the back-end; returns CPU s."""
    ramp_samples = (128 + 2 * RAMP_MARGIN_LSB) * RAMP_PER_LSB
    rate = LSB_V / RAMP_PER_LSB / PERIOD_NS
    lead = 140 * PERIOD_NS + 100.0      # reset, the back-end's valid delay and the first edge
    ramp_v0 = VREFN - RAMP_MARGIN_LSB * LSB_V - rate * lead
    text = TESTBENCH.format(
        period=PERIOD_NS, fine_after=T_STROBE_NS + 0.5, vcm=(VREFP + VREFN) / 2, vrefp=VREFP, vrefn=VREFN,
        amplitude=f"{AMPLITUDE_V:.9f}", freq_ghz=f"{CYCLES / RECORD * FS_HZ * 1e-9:.12f}",
        ramp_v0=f"{ramp_v0:.9f}", ramp_rate=f"{rate:.12e}",
        params=",\n".join(f"        .{n}({x:.9g})" for n, x in params.items()))
    (workdir / f"tb_{name}.sv").write_text(text)
    return run(["iverilog", "-g2012", "-o", f"{name}.vvp", str(ROOT / "model/tidora_model.sv"),
                str(ROOT / "rtl/tidora_backend.sv"), f"tb_{name}.sv"], workdir, f"iverilog_{name}.log")


def start_model(workdir, name, vvp, mode, samples, extra=()):
    """Start one model run in vvp; its codes go to NAME.txt, `code vin` a line."""
    (workdir / f"{name}.txt").unlink(missing_ok=True)
    log = open(workdir / f"{name}.log", "w")
    return subprocess.Popen(["vvp", "-n", f"{vvp}.vvp", f"+mode={mode}", f"+samples={samples}",
                             f"+out={name}.txt", *extra], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)


def finish_model(workdir, name, process, count):
    """Wait for a model run; returns its codes, inputs and CPU seconds. A failed or short run raises."""
    _, status, usage = os.wait4(process.pid, 0)
    text = (workdir / f"{name}.log").read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0 or re.search(r"fatal|error", text, re.I):
        raise RuntimeError(f"model run {name} failed; see {workdir / (name + '.log')}")
    path = workdir / f"{name}.txt"
    if not path.exists():
        raise RuntimeError(f"model run {name} wrote no {path.name}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != count or any(len(r) != 2 for r in rows):
        raise RuntimeError(f"{name}.txt: {len(rows)} rows, expected {count}")
    return (np.array([int(r[0]) for r in rows], dtype=float), np.array([float(r[1]) for r in rows]),
            usage.ru_utime + usage.ru_stime)


def model_dc_codes(workdir, params, levels_v, repeats=DC_REPEATS):
    """Codes of the model with these parameters for DC inputs, one run a level, all levels side by side.

    Each run holds its level for `repeats` conversions after valid; every one must give the same code (the
    parameters given here carry no noise), else the comparison would depend on which one is read.
    """
    cpu = compile_model(workdir, params, "model_dc")
    running = [(n, start_model(workdir, f"model_dc{n + 1}", "model_dc", 2, repeats, (f"+level={v:.9f}",)))
               for n, v in enumerate(levels_v)]
    result = []
    for n, process in running:
        got, vin, used = finish_model(workdir, f"model_dc{n + 1}", process, repeats)
        cpu += used
        if np.any(np.abs(vin - levels_v[n]) > 1e-9):
            raise RuntimeError(f"model_dc{n + 1}: the input was not held at {levels_v[n]:.6f} V")
        if np.ptp(got) != 0:
            raise RuntimeError(f"model_dc{n + 1}: codes {sorted(set(got.astype(int)))} for one DC level")
        result.append(int(got[0]))
    return result, cpu


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    temp_k = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    workdir.mkdir(parents=True, exist_ok=True)
    for tool in ("ngspice", "iverilog", "vvp"):
        if subprocess.run(["which", tool], capture_output=True).returncode != 0:
            raise RuntimeError(f"{tool} is not installed")
    wall = time.time()

    # 1. trio run
    fit, cpu_trio = finish_trio(start_trio(header, netlist, vdd, workdir), workdir, vdd)
    print_fit(fit)

    # 2. noise from .noise runs at this corner, then the estimates, in the model's units with this window
    noise = noise_runs(fit, header, netlist, vdd, temp_k, workdir)
    print_noise(noise, temp_k)
    params = model_params(fit, corner, temp_k, noise=noise)
    tau0, tau1 = params["TAU0"], params["TAU1"]
    print(f"# flash: not simulated; offset {FLASH_OFFSET_V * 1e3:.1f} mV on both thresholds plus the slope "
          f"through a {T_STROBE_NS} ns strobe (estimate) fill the flash_offset row's 50 mV")
    print(f"# line: not simulated; ideal taps at lock, stage spread {TAP_SPREAD_LSB} LSB rms (phase_dnl's "
          f"recorded worst), phase error {PHASE_ERR_LSB} LSB and aperture {APERTURE_LSB} LSB (budgets)")
    print(f"# gate: tau {tau0:.3f} ns + {tau1:.3f} ns/V (v - 0.8 V) from vpc_track's recorded figures (estimate)")
    (workdir / "model_params.txt").write_text("".join(f"{n} = {x:.9g}\n" for n, x in params.items()))

    # 3. model and back-end in Icarus
    ramp_samples = (128 + 2 * RAMP_MARGIN_LSB) * RAMP_PER_LSB
    cpu_model = compile_model(workdir, params, "adc_model")
    jobs = [("sine", RECORD, start_model(workdir, "sine", "adc_model", 0, RECORD)),
            ("ramp", ramp_samples, start_model(workdir, "ramp", "adc_model", 1, ramp_samples))]
    got = {}
    for name, count, process in jobs:
        codes, _, used = finish_model(workdir, name, process, count)
        got[name] = codes
        cpu_model += used
    sine_codes, ramp_codes = got["sine"], got["ramp"]
    sndr = spectrum.sndr_db(sine_codes, CYCLES)
    if not (np.any(ramp_codes == 0) and np.any(ramp_codes == 127)):
        raise RuntimeError("the ramp did not pass both ends of the span")
    dnl = spectrum.dnl_from_histogram(ramp_codes, 1, 126)
    dnl_worst, at = spectrum.worst(dnl)
    enob = (sndr - 1.76 + 0.5) / 6.02
    print(f"sine codes {int(sine_codes.min())}..{int(sine_codes.max())}; worst DNL at code {at + 1}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"enob_bits = {enob:.3f}")
    print(f"dnl_lsb = {dnl_worst:.4f}")
    print(f"missing_codes = {int(np.sum(dnl <= -1.0 + 1e-12))}")
    print(f"cpu_trio_s = {cpu_trio:.1f}")
    print(f"cpu_noise_s = {noise['cpu_s']:.1f}")
    print(f"cpu_model_s = {cpu_model:.1f}")
    print(f"wall_s = {time.time() - wall:.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:      # a bench that cannot finish fails, never passes
        print(f"adc_model: {error}", file=sys.stderr)
        sys.exit(1)

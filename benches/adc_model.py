#!/usr/bin/env python3
"""adc_model: the real-number model with parameters from block runs at the bench's corner, then its SNDR
near Nyquist and its DNL from a slow ramp.

Runs under signoff as a command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD).
1. Trio run (transistors): tidora_bias and tidora_vpc3 alone, 23 conversions (eight to settle, then five
   levels with each k), times against the ramp's start. Fitted per converter: t_off, A = (C + Cp)/I, the ramp's
   curvature B and the two switched units' shifts S1, S2 (model/tidora_model.sv has the equation); lo and
   mid get the in converter's A, B and S (one cell, no mismatch in this run) and their own t_off for each k
   of the in converter, and all three their own trip, the top plate's voltage at the pulse's fall.
2. Not simulated here, taken as labelled estimates: the flash (offset from the flash_offset row's 50 mV
   budget), the line's taps (ideal at lock, spread from the phase_dnl figure), the gate's tau (vpc_track's
   recorded figures), and the noise terms (the architecture's SNDR budget; kT/C from the trio's capacitance).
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
# phases as in pw_inl: track 4-28 ns, sample at 28 ns, ramp (and shift) from 30.5 ns for 36 ns
TRK_NS = 4.0
TRK_LEN_NS = 24.0
RAMP_NS = 30.5
RAMP_LEN_NS = 36.0
DC_REPEATS = 4           # conversions a DC level in the model's comparison with transistor codes
LEVEL_NS = 40.0          # a new level 40 ns into the period before its conversion, while the gate is off

# ESTIMATES (not simulated by this bench)
# Noise, code-referred rms from the architecture's SNDR budget: not .noise results.
BUDGET_SINK_LSB = 0.15
BUDGET_ZCD_LSB = 0.08
BUDGET_JITTER_LSB = 0.08
# kT/C on C + Cp: 2 x 489 fF + 2 x 614 fF of quarter units (spice/tidora_vpc.spice) plus about 0.22 pF of Cp
# (vpc_track, tt, recorded in the converter's comments)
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
    for i, k in enumerate(SHIFTS):
        t = RAMP_NS + PERIOD_NS * i
        for unit in (1, 2):
            if k >= unit:
                sh[unit] += [(t, 0.0), (t + 0.1, vdd), (t + RAMP_LEN_NS, vdd), (t + RAMP_LEN_NS + 0.1, 0.0)]

    def pwl(points):
        return " ".join(f"{t:.3f}n {v:.6f}" for t, v in points)

    stop = PERIOD_NS * n + 5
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
Xbias vdd 0 nbias ncas pbias istarve icp tidora_bias
XMdl istarve istarve 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMcp icp icp 0 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xwnb nbias 0 cparasitic c=20f
Xwnc ncas 0 cparasitic c=20f
Xwpb pbias 0 cparasitic c=20f
Xtrio vdd 0 vin vrefp vrefn trk trkb ramp sh1 sh2 nbias ncas pbias pin plo pmid tidora_vpc3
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


def model_params(fit, corner, temp_k, line_error_lsb=PHASE_ERR_LSB, noise=True, flash_offset_v=FLASH_OFFSET_V):
    """The model's parameters: the trio's from its fit, the rest the labelled estimates above.

    line_error_lsb is the line against the window at lock (the model's PHASE_ERR_LSB); noise=False sets every
    noise term to zero, and flash_offset_v=0 puts the flash at its nominal thresholds, for comparing with
    transistor runs, which are noiseless and have no mismatch.
    """
    ta = fit["ta"]
    t_lsb = ta / 64
    a, b, s1, s2, vtrip = fit["a"], fit["b"], fit["s1"], fit["s2"], fit["vtrip"]
    tau0, tau1 = TAU.get(corner, TAU_WORST)
    ktc_v = math.sqrt(BOLTZMANN * temp_k / C_TOTAL_F)
    # code variance (64/T_A)^2 rate (t_in + t_lo), t_in at mid-window t_lo + T_A/2; in and lo independent
    sink_rate = (BUDGET_SINK_LSB * t_lsb) ** 2 / (2 * fit["t_lo_mean"] + ta / 2)
    zcd_ns = BUDGET_ZCD_LSB * t_lsb / math.sqrt(2)
    # a random walk along the line: its mean square over the taps is half that at tap 64
    jit64_ns = BUDGET_JITTER_LSB * t_lsb * math.sqrt(2)
    params = {
        "A_IN": a, "A_LO": a, "A_MID": a, "B_IN": b, "B_LO": b, "B_MID": b,
        "VTRIP_IN": vtrip["in"], "VTRIP_LO": vtrip["lo"], "VTRIP_MID": vtrip["mid"], "T_OFF_IN": fit["t_off"],
        "T_OFF_LO_K0": fit["off_lo"][0], "T_OFF_LO_K1": fit["off_lo"][1], "T_OFF_LO_K2": fit["off_lo"][2],
        "T_OFF_MID_K0": fit["off_mid"][0], "T_OFF_MID_K1": fit["off_mid"][1], "T_OFF_MID_K2": fit["off_mid"][2],
        "S1_IN": s1, "S2_IN": s2, "S1_MID": s1, "S2_MID": s2, "TAU0": tau0, "TAU1": tau1,
        "FLASH_OFF_LO": flash_offset_v, "FLASH_OFF_HI": flash_offset_v, "T_STROBE": T_STROBE_NS,
        "PHASE_ERR_LSB": line_error_lsb, "TAP_SPREAD_LSB": TAP_SPREAD_LSB, "APERTURE_NS": APERTURE_LSB * t_lsb,
        "KTC_V": ktc_v if noise else 0.0, "SINK_RATE": sink_rate if noise else 0.0,
        "ZCD_NS": zcd_ns if noise else 0.0, "JIT64_NS": jit64_ns if noise else 0.0,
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

    # 2. estimates, converted to the model's units with this corner's window
    params = model_params(fit, corner, temp_k)
    tau0, tau1 = params["TAU0"], params["TAU1"]
    ktc_lsb = params["KTC_V"] * math.sqrt(2) / LSB_V
    print("# noise_ktc_lsb: estimate, kT/(C + Cp) on the in and lo converters, C + Cp = 2.43 pF from the unit "
          "sizes and vpc_track's Cp; not from .noise")
    print(f"noise_ktc_lsb = {ktc_lsb:.4f}")
    print("# noise_sink_lsb: estimate, the architecture's SNDR budget (0.15 LSB rms), integrated over each "
          "ramp; no .noise run")
    print(f"noise_sink_lsb = {BUDGET_SINK_LSB:.4f}")
    print("# noise_zcd_lsb: estimate, the architecture's SNDR budget (0.08 LSB rms); no .noise run")
    print(f"noise_zcd_lsb = {BUDGET_ZCD_LSB:.4f}")
    print("# noise_jitter_lsb: estimate, the architecture's SNDR budget (0.08 LSB rms over the taps); the line "
          "was not simulated")
    print(f"noise_jitter_lsb = {BUDGET_JITTER_LSB:.4f}")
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
    print(f"cpu_model_s = {cpu_model:.1f}")
    print(f"wall_s = {time.time() - wall:.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:      # a bench that cannot finish fails, never passes
        print(f"adc_model: {error}", file=sys.stderr)
        sys.exit(1)

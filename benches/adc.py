#!/usr/bin/env python3
"""adc: the whole converter on transistors, a lock run from reset and then 16 DC levels.

Runs under signoff as a command bench: $SIGNOFF_HEADER holds the corner's models and $SIGNOFF_NETLIST the
leaf blocks; spice/tidora.spice wires them. Prints the figures as `name = number`.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import codes, timing  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import adc_model  # noqa: E402

PERIOD_NS = 62.5
# The circuit powers up from zero (no operating point is solved), so the first edge waits until the bias
# has settled to 0.1 % at every corner (bias_start settle_ns: 433 ns at ss_hot; the trio's sink reference
# by 550 ns, docs/design-notes.md).
RAMP_NS = 10.0
STEP_NS = 0.2
FIRST_EDGE_NS = 600.0
RESET_RELEASE_NS = 570.0
# With a preset, reset is released at 300 ns. While rst_n is low, the loop filter's reset switch ties vctrl
# to vrst against the bench's preset source, which drags vrst down (634 mV against 699 at tt) and the line's
# starving bias with it; after the release vp, the PMOS starvers' gate, took about 200 ns to settle, so a
# release 30 ns before the first edge left the held warm-up conversion 6 LSB off and the first counted
# level up to 0.9 LSB (scratch levels deck at tt, docs/design-notes.md).
PRESET_RESET_RELEASE_NS = 300.0
# The lock run's 16 conversions hold lock from reset at the corner with the lowest loop gain (ss_hot: the
# phase error under 0.5 LSB from the 12th conversion) and four settled conversions after it. The levels
# runs start from the corner's lock point (LOCK_POINTS: the lock run's final vctrl, as an earlier run of the
# bench measured it) beside the lock run, in two groups of 8 levels (LEVEL_ORDER; three groups at ff_cold,
# below). Run after the lock run, the bench passed its time limit; in one group of 16 the levels run took
# 74 minutes at ss_hot, 49,000 timepoints in a row (docs/design-notes.md). The lock run checks the table:
# a corner whose lock point moved by more than LOCK_POINT_TOL_MV (0.2-0.4 LSB of phase error near lock, held
# through the warm-up conversion, after which the loop answers about half of it a conversion) reruns its
# levels from the lock run's end and says so, as does a corner that has no lock point in the table.
LOCK_CONVERSIONS = 16
# Corners whose loop locks sooner run shorter lock runs, the lock and four settled conversions with one or two
# to spare and never under the plan's 12 (lock_cycles: 9 at tt and ff_cold, 6 at ss_cold in the pre-CI runs of
# abc9dd7, 9 at tt in the session run of the replay; vctrl at the end of conversion 12 or 14 within 0.02 mV of
# its value after 16, so the lock-point table holds). A lock later than its run allows reads as unlocked.
CORNER_LOCK_CONVERSIONS = {"tt": 14, "ff_cold": 14, "ss_cold": 12}
SETTLED_CONVERSIONS = 4
LEVEL_GROUPS = 2
# ff_cold runs its levels in three groups (6, 5 and 5 levels): a conversion costs about 20 % more there
# (scratch lock decks: about 9,500 Newton iterations against 7,900 at tt), and its runs were among those that
# the bench's time limit stopped in the whole .ci/run of 4051141 (docs/design-notes.md).
CORNER_LEVEL_GROUPS = {"ff_cold": 3}
# The lock run is the bench's longest simulation, so the levels runs beside it run this many steps of
# priority below it, to its end: with the other benches' runs on the cores as well, they take what the lock
# runs leave. At the bench's priority once their own corner's lock run has ended, they would share the cores
# equally with the other corners' lock runs, still the longest simulations (docs/design-notes.md).
LEVELS_NICENESS = 5
LOCK_POINTS = ROOT / "benches" / "adc_lock_points.csv"
LOCK_POINT_TOL_MV = 0.5
LOCK_CODE = 64          # input of the lock run, mid-span
# Each levels run opens with one conversion at the lock run's input while the bench switch still holds the
# loop filter at its preset; it is not counted. The trio's first conversion after reset reads T_A long
# (0.38 % at tt, 0.95 % at ss_hot), and the loop would answer that error (docs/design-notes.md).
WARMUP_CONVERSIONS = 1
# scrambled order of the code centres 4 + 8 i
LEVEL_ORDER = [60, 4, 124, 36, 92, 12, 108, 68, 28, 84, 44, 116, 20, 100, 52, 76]
VREFP = 1.0
VREFN = 0.6
SAMPLE_STEP_NS = 0.5
# A 2 ns limit let the step grow along the quiet ramps, and the runs then stopped at a ZCD trip with
# "timestep too small"; with 0.5 ns the lock runs at tt and ss_cold stopped so in their first conversion
# once the samplers sat behind their tap buffers (620.5 ns at tt, 702.5 ns at ss_cold), where 0.2 ns ran
# through the same tt deck's first three conversions in 579 CPU-s (gear at 0.5 ns: 691 s; docs/design-notes.md)
MAX_STEP_NS = 0.2
SLOW_END_V = 0.0
# KLU and the trapezoidal method at reltol 1e-4: the convergence case (the first three conversions from
# reset at tt against gear at reltol 1e-5) read 0.014 LSB with trtol 1, 0.020 with trtol 2 and 0.042 with
# trtol 3 (bound 0.05), which takes 34 % fewer timepoints than trtol 1 (scratch runs of the case's decks,
# docs/design-notes.md); trtol 7 moved the first phase error by 0.2 LSB on an earlier circuit.
OPTIONS = "reltol=1e-4 trtol=3 klu method=trap"
# A corner named here runs its decks with its own options and step limit. None is: ff_cold, whose lock run
# stopped at its first trip with a 0.5 ns limit, had 0.2 ns of its own before every corner took it.
CORNER_SETTINGS = {}
# the convergence check's tighter setting, and its length
TIGHT_OPTIONS = "reltol=1e-5 trtol=1 klu method=gear"
CHECK_CONVERSIONS = 3

PORTS = ("vdd 0 vin vrefp vrefn clk rst_n "
         + " ".join(f"th{j}" for j in range(1, 65)) + " kreg0 kreg1 vmid vctrl")
EDGE_NODES = ["clk", "xdut.trk", "xdut.din", "xdut.xline.t0", "xdut.xline.xe0.ck", "xdut.t64", "xdut.ref", "xdut.plo",
              "xdut.pmid", "xdut.pin", "xdut.xbank.pin_a1", "vctrl",
              "vrefp", "vrefn", "vdd", "vrp_src", "vrn_src"]
EDGE_CURRENTS = ["vdd#branch", "vrp#branch", "vrn#branch"]
CODE_NODES = [f"th{j}" for j in range(1, 65)] + ["kreg0", "kreg1"]
# The levels runs convert through the back-end as well: rtl/tidora_backend.sv behind its d_cosim adapter,
# compiled by Icarus into each bench run's folder. The d_cosim pins go port by port, each port MSB first,
# in the adapter's order; the outputs come back through a dac_bridge as analog nodes be_*.
# The back-end only reads the converter, so it runs in a deck of its own after each levels run (the replay),
# on the levels run's rst_n, clk, kreg and th at every timepoint of that run: each node's crossings of vdd/2,
# where the bridges switch, drive a source that steps between the rails in REPLAY_EDGE_PS. With the bridges
# in the transistor run, its levels conversions took 44 % more timepoints (the adc_bridge alone did it; a
# 1 ns bridge or d_cosim delay changed nothing), 38 % more Newton iterations in the first three conversions
# at tt (scratch decks, docs/design-notes.md).
REPLAY_EDGE_PS = 10.0
COSIM_TOP = "tidora_backend_cosim"
COSIM_SOURCES = [ROOT / "tb" / "tidora_backend_cosim.sv", ROOT / "rtl" / "tidora_backend.sv"]
COSIM_INPUTS = ["rst_n", "clk", "kreg1", "kreg0"] + [f"th{j}" for j in range(64, 0, -1)]
COSIM_OUTPUTS = ["valid"] + [f"code{b}" for b in range(6, -1, -1)]
# The code registered at an edge is read this long after it: the bridges and d_cosim, 10 ps each and a
# 100 ps output ramp, put it on be_* about 0.2 ns after the edge. The run ends 0.5 ns later, on the grid.
COSIM_READ_NS = 1.5


def backend_lines(vdd, backend):
    """Deck lines that run the compiled back-end (a vvp file) on th, kreg, clk and rst_n through d_cosim and
    put its outputs on the analog nodes be_valid and be_code6 .. be_code0."""
    digital_in = " ".join(f"d_{n}" for n in COSIM_INPUTS)
    digital_out = " ".join(f"d_{n}" for n in COSIM_OUTPUTS)
    analog_out = " ".join(f"be_{n}" for n in COSIM_OUTPUTS)
    # the bridges switch at vdd/2, and an unknown output comes back at vdd/2, far from either level
    return [f"abe_in [{' '.join(COSIM_INPUTS)}] [{digital_in}] be_in",
            f".model be_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p",
            f"abe [{digital_in}] [{digital_out}] be",
            f'.model be d_cosim simulation="ivlng" sim_args=["{backend}"] delay=10p',
            f"abe_out [{digital_out}] [{analog_out}] be_out",
            f".model be_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p"]


def deck(name, vdd, levels_v, conversions, header, netlist, preset_vctrl=None, options=OPTIONS,
         digital=False, held=0, max_step_ns=MAX_STEP_NS):
    """One transient of the whole converter with vin stepping to levels_v[n] before conversion n.

    Reset holds the sampling gates, whose bootstrap capacitors charge meanwhile, and ties the loop filter to
    the trim's centre. Without a preset the supplies ramp up from zero and reset is released at
    RESET_RELEASE_NS. With a preset the supplies step up at once, the loop filter starts at preset_vctrl (a
    slow ramp would forward-bias the reset switch's drain and discharge it) and reset is released at
    PRESET_RESET_RELEASE_NS.
    With digital, the back-end's inputs (COSIM_INPUTS) are written at every timepoint to NAME.digital.txt
    for the back-end's replay, and the run goes on past the edge that registers the last code.
    With held = n, the preset holds the loop filter through the first n conversions as well.
    """
    if not digital:
        stop_ns = FIRST_EDGE_NS + PERIOD_NS * conversions - 1.0
    else:
        stop_ns = FIRST_EDGE_NS + PERIOD_NS * conversions + COSIM_READ_NS + 0.5
    ramp_ns = RAMP_NS if preset_vctrl is None else STEP_NS
    pwl = [(0.0, 0.0), (ramp_ns, levels_v[0])]
    for n in range(1, conversions):
        # a new level while conversion n-1 runs, after the flash has decided
        change = FIRST_EDGE_NS + PERIOD_NS * (n - 1) + 12.0
        pwl += [(change, levels_v[n - 1]), (change + 1.0, levels_v[n])]
    pwl_text = " ".join(f"{t:.3f}n {v:.6f}" for t, v in pwl)
    release_ns = RESET_RELEASE_NS if preset_vctrl is None else PRESET_RESET_RELEASE_NS
    rst = f"pwl(0 0 {release_ns}n 0 {release_ns + 0.1}n {vdd})"
    if preset_vctrl is None:
        ic = []
    else:
        # The loop filter is held at the preset through the vctrl test pin while the bias settles, and let
        # go before the first edge, 10 ns after reset's own switch to the trim's centre has opened. An
        # initial condition alone does not hold: the filter shares its charge with the gates on vctrl as
        # the circuit powers up, and started 0.25 V off.
        release = FIRST_EDGE_NS + PERIOD_NS * held - 20.0
        ic = [f"Vpre pre_src 0 {preset_vctrl:.6f}",
              f"Vhold hold 0 pwl(0 1 {release}n 1 {release + 0.1}n 0)",
              "Spre pre_src vctrl hold 0 preset_switch",
              ".model preset_switch sw vt=0.5 vh=0 ron=1k roff=1e15"]
    th_loads = "\n".join(f"Xl{j} th{j} 0 cparasitic c=3f" for j in range(1, 65))
    edge_vectors = " ".join(f"v({n})" for n in EDGE_NODES) + " " + " ".join(EDGE_CURRENTS)
    code_vectors = " ".join(f"v({n})" for n in CODE_NODES)
    digital_vectors = " ".join(f"v({n})" for n in COSIM_INPUTS)
    digital_lines = [f"wrdata {name}.digital.txt {digital_vectors}"] if digital else []
    saved = edge_vectors + " " + code_vectors + (" v(rst_n)" if digital else "")
    return f"""* adc {name} run
.include {header}
.include {netlist}
.include {ROOT}/spice/tidora.spice
.option {options}
Vdd vdd 0 pwl(0 0 {ramp_ns}n {vdd})
Vrp vrp_src 0 pwl(0 0 {ramp_ns}n {VREFP})
Rrp vrp_src vrefp 50
Vrn vrn_src 0 pwl(0 0 {ramp_ns}n {VREFN})
Rrn vrn_src vrefn 50
Vin vin_src 0 pwl({pwl_text})
Rin vin_src vin 100
Vclk clk_src 0 pulse(0 {vdd} {FIRST_EDGE_NS}n 100p 100p {PERIOD_NS / 2 - 0.1}n {PERIOD_NS}n)
Rclk clk_src clk 50
Vrst rst_src 0 {rst}
Rrst rst_src rst_n 50
Xdut {PORTS} tidora
{th_loads}
Xlk0 kreg0 0 cparasitic c=3f
Xlk1 kreg1 0 cparasitic c=3f
{chr(10).join(ic)}
.save {saved}
.tran {SAMPLE_STEP_NS}n {stop_ns:.3f}n 0 {max_step_ns}n uic
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata {name}.edges.txt {edge_vectors}
{chr(10).join(digital_lines)}
linearize {code_vectors}
wrdata {name}.codes.txt {code_vectors}
quit
.endc
.end
"""


def start(name, text, workdir, niceness=0):
    """Write the deck and start ngspice on it, niceness steps below this process's priority; returns the
    running process."""
    path = workdir / f"{name}.sp"
    path.write_text(text)
    for suffix in ("edges.txt", "codes.txt", "digital.txt"):
        (workdir / f"{name}.{suffix}").unlink(missing_ok=True)
    log = open(workdir / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", str(path)], cwd=workdir, stdout=log, stderr=subprocess.STDOUT,
                            preexec_fn=(lambda: os.nice(niceness)) if niceness else None)


# messages of an ngspice run that failed, whatever its exit code
FATAL_MESSAGES = ("Timestep too small", "simulation(s) aborted", "Transient solution failed", "no such vector",
                  "mismatched XSPICE/co-simulator")


def finish(name, process, workdir):
    """Wait for a run; a non-zero exit, a fatal message or a missing record is a failed simulation.

    Returns the two records and the run's CPU time in seconds.
    """
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = workdir / f"{name}.log"
    text = log.read_text(errors="replace")
    if process.returncode != 0 or any(word in text for word in FATAL_MESSAGES):
        raise RuntimeError(f"ngspice failed in {name}; see {log}")
    return load(workdir / f"{name}.edges.txt"), load(workdir / f"{name}.codes.txt"), usage.ru_utime + usage.ru_stime


def load(path):
    if not path.exists():
        raise RuntimeError(f"simulation wrote no {path.name}")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise RuntimeError(f"unreadable {path.name}")
    return {name: data[:, k] for k, name in enumerate(names)}


def lock_points(path):
    """The lock-point table (tools/lock_points.py writes it): {corner: vctrl in V}.

    A missing file, a line that is not `corner,number` or a corner listed twice raises RuntimeError.
    """
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no lock-point table {path}")
    points = {}
    lines = [line.strip() for line in path.read_text().splitlines()]
    body = [line for line in lines if line and not line.startswith("#")]
    if not body or body[0] != "corner,vctrl_v":
        raise RuntimeError(f"{path.name}: no 'corner,vctrl_v' header")
    for line in body[1:]:
        fields = line.split(",")
        try:
            if len(fields) != 2 or not fields[0]:
                raise ValueError
            value = float(fields[1])
        except ValueError:
            raise RuntimeError(f"{path.name}: unreadable line '{line}'") from None
        if not np.isfinite(value) or fields[0] in points:
            raise RuntimeError(f"{path.name}: bad or repeated line '{line}'")
        points[fields[0]] = value
    return points


def column(record, node):
    for key in (f"v({node})", node):
        if key in record:
            return record[key]
    raise RuntimeError(f"{node} missing from the simulation record")


def conversions(edges, count, vdd):
    """Per conversion: the edges that conversion_edges checks, in s, and the end of tracking (trk rise).

    A conversion whose edges are missing or out of order keeps only its start, stop and end.
    """
    t = edges["time"]
    half = vdd / 2
    cross = {
        "din": timing.crossings(t, column(edges, "xdut.din"), half, "rise"),
        "t0": timing.crossings(t, column(edges, "xdut.xline.t0"), half, "rise"),
        "ck0": timing.crossings(t, column(edges, "xdut.xline.xe0.ck"), half, "rise"),
        "t64": timing.crossings(t, column(edges, "xdut.t64"), half, "rise"),
        "ref": timing.crossings(t, column(edges, "xdut.ref"), half, "rise"),
        "lo": timing.crossings(t, column(edges, "xdut.plo"), half, "fall"),
        "mid": timing.crossings(t, column(edges, "xdut.pmid"), half, "fall"),
        "end": timing.crossings(t, column(edges, "xdut.trk"), half, "rise"),
        "pin": timing.crossings(t, column(edges, "xdut.pin"), half, "fall"),
        "d": timing.crossings(t, column(edges, "xdut.xbank.pin_a1"), half, "fall"),
    }
    result = []
    for n in range(count):
        start = (FIRST_EDGE_NS + PERIOD_NS * n) * 1e-9
        stop = start + PERIOD_NS * 1e-9
        found = {key: timing.first_in(cross[key], start, stop) for key in cross}
        row = timing.conversion_edges(found) or {}
        row.update(start=start, stop=stop, end=found["end"], pin=found["pin"], d=found["d"], ck0=found["ck0"])
        result.append(row)
    return result


def phase_errors(rows):
    """Phase error of each conversion at the detector's inputs, in LSB; nan for a failed conversion."""
    return [timing.phase_error_lsb(row["ref"], row["t64"], row["lo"], row["mid"]) if "ref" in row
            else float("nan") for row in rows]


def line_gains(rows):
    """The line against the window, 64 tau - T_A in LSB, of each conversion; nan for a failed one."""
    return [timing.line_gain_lsb(row["t0"], row["t64"], row["lo"], row["mid"]) if "t0" in row
            else float("nan") for row in rows]


def d_path_skews(rows):
    """The samplers' d path against the launch path (pin to a sampler's d, against plo to the clock of t0's
    sampler, behind its tap buffer), in LSB, of each conversion; nan for a failed one or one whose input
    pulse or t0's sampler clock was not seen."""
    return [timing.path_skew_lsb(row["pin"], row["d"], row["lo"], row["ck0"], row["lo"], row["mid"])
            if "t0" in row and row["ck0"] is not None and row["pin"] is not None and row["d"] is not None
            and row["d"] > row["pin"]
            else float("nan") for row in rows]


def windows_ns(rows):
    """T_A = t_mid - t_lo of each conversion in ns; nan for a failed one."""
    return [(row["mid"] - row["lo"]) * 1e9 if "mid" in row else float("nan") for row in rows]


def largest_finite(values):
    """Largest |value| over the finite ones; 1000, a failing figure, when a value is missing."""
    v = np.asarray(values, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        return 1000.0
    return float(np.max(np.abs(v)))


def sampled_codes(samples, count, vdd):
    """Code of each conversion, read from th and kreg just before the next clock edge."""
    t = samples["time"]
    result = []
    for n in range(count):
        read_at = (FIRST_EDGE_NS + PERIOD_NS * (n + 1) - 1.5) * 1e-9
        k = int(np.argmin(np.abs(t - read_at)))
        th = codes.digitize([column(samples, f"th{j}")[k] for j in range(1, 65)], vdd)
        kreg = codes.digitize([column(samples, "kreg0")[k], column(samples, "kreg1")[k]], vdd)
        fine = codes.fine_count(th)
        shift = codes.coarse_shift(int(kreg[0]), int(kreg[1]))
        result.append(codes.output_code(fine, shift))
    return result


def compile_backend(workdir):
    """Compile the back-end behind its d_cosim adapter in workdir; returns the vvp file's absolute path."""
    image = (workdir / f"{COSIM_TOP}.vvp").resolve()
    image.unlink(missing_ok=True)
    log = workdir / "iverilog_backend.log"
    with open(log, "w") as handle:
        result = subprocess.run(["iverilog", "-g2012", "-s", COSIM_TOP, "-o", str(image)]
                                + [str(source) for source in COSIM_SOURCES],
                                cwd=workdir, stdout=handle, stderr=subprocess.STDOUT)
    # d_cosim waits forever on a vvp file it cannot open, so a failed compile stops the bench here
    if result.returncode != 0 or not image.is_file():
        raise RuntimeError(f"iverilog failed on the back-end; see {log}")
    return image


def logic_level(v, vdd):
    """1 or 0 for a voltage within 0.1 vdd of a rail, else None (an unknown output sits at vdd/2)."""
    if not np.isfinite(v):
        return None
    if abs(v - vdd) <= 0.1 * vdd:
        return 1
    if abs(v) <= 0.1 * vdd:
        return 0
    return None


def backend_codes(samples, count, vdd):
    """The back-end's code of each conversion, read COSIM_READ_NS after the edge that registers it (edge n + 1
    for conversion n); None for a code whose outputs, valid included, are not all at a logic level.

    A missing output or a record that ends before the reading raises RuntimeError.
    """
    t = samples["time"]
    result = []
    for n in range(count):
        read_at = (FIRST_EDGE_NS + PERIOD_NS * (n + 1) + COSIM_READ_NS) * 1e-9
        k = int(np.argmin(np.abs(t - read_at)))
        if abs(t[k] - read_at) > 0.5 * SAMPLE_STEP_NS * 1e-9:
            raise RuntimeError(f"no back-end sample at {read_at * 1e9:.1f} ns (conversion {n})")
        bits = {name: logic_level(column(samples, f"be_{name}")[k], vdd) for name in COSIM_OUTPUTS}
        if None in bits.values():
            result.append(None)
        else:
            result.append(sum(bits[f"code{b}"] << b for b in range(7)))
    return result


def check_backend(targets, analog, backend):
    """Print cosim_mismatches, the conversions whose back-end code is unknown (None) or differs from the
    analog decode; raise RuntimeError naming each with both codes."""
    if not len(targets) == len(analog) == len(backend):
        raise RuntimeError("the back-end and the analog decode read different numbers of conversions")
    wrong = [f"conversion {n} (level {target}): analog {a}, back-end {'unknown' if b is None else b}"
             for n, (target, a, b) in enumerate(zip(targets, analog, backend)) if b != a]
    print(f"cosim_mismatches = {len(wrong)}")
    if wrong:
        raise RuntimeError("back-end code against the analog decode: " + "; ".join(wrong))


def recovery(vdd, header, netlist, workdir):
    """Listed case R4: the loop filter preset at the slow end with reset released; the loop must recover."""
    mid_v = codes.level_voltage(LOCK_CODE)
    text = deck("recovery", vdd, [mid_v] * LOCK_CONVERSIONS, LOCK_CONVERSIONS, header, netlist,
                preset_vctrl=SLOW_END_V)
    edges, _, _ = finish("recovery", start("recovery", text, workdir), workdir)
    rows = conversions(edges, LOCK_CONVERSIONS, vdd)
    aborted = sum(1 for row in rows if row["end"] is None)
    errors = phase_errors(rows)
    cycles = timing.lock_cycles(errors)
    print("recovery run phase errors (LSB): " + " ".join(f"{e:.2f}" for e in errors))
    print(f"aborted_conversions = {aborted}")
    print(f"recovery_cycles = {cycles if cycles is not None else 1000}")
    print(f"final_error_lsb = {abs(errors[-1]) if np.isfinite(errors[-1]) else 1000:.3f}")


def convergence(vdd, header, netlist, workdir):
    """Listed case: the step settings against a tighter setting, on the first conversions from reset.

    Prints the largest difference of the phase errors (LSB), which must stay within 0.05 LSB.
    """
    mid_v = codes.level_voltage(LOCK_CODE)
    running = []
    for name, options in (("base", OPTIONS), ("tight", TIGHT_OPTIONS)):
        text = deck(name, vdd, [mid_v] * CHECK_CONVERSIONS, CHECK_CONVERSIONS, header, netlist,
                    options=options)
        running.append((name, start(name, text, workdir)))
    errors, cpu = {}, {}
    for name, process in running:
        edges, _, cpu[name] = finish(name, process, workdir)
        errors[name] = phase_errors(conversions(edges, CHECK_CONVERSIONS, vdd))
        print(f"{name} phase errors (LSB): " + " ".join(f"{e:.3f}" for e in errors[name]))
    difference = largest_finite(np.asarray(errors["base"]) - np.asarray(errors["tight"]))
    print(f"step_error_lsb = {difference:.4f}")
    print(f"base_cpu_s = {cpu['base']:.1f}")
    print(f"tight_cpu_s = {cpu['tight']:.1f}")


def model_check(trio, workdir, vdd, targets, measured, level_gains):
    """The model against the transistors on the same levels: model codes and the largest difference.

    The model takes the trio's parameters from the trio run at this corner and the line against the window
    (line_gain_lsb, the mean over the levels run) from this run. Its noise terms are zero and its flash sits
    at its nominal thresholds, since the transistor runs are noiseless and have no mismatch (the worst-case
    flash offset of adc_model's SNDR run would move levels near 3/8 of the span to another k). A run or fit
    that fails prints why and gives 1000, which fails the row.
    """
    try:
        fit, _ = adc_model.finish_trio(trio, workdir, vdd)
        gains = np.asarray(level_gains, dtype=float)
        if gains.size == 0 or not np.all(np.isfinite(gains)):
            raise RuntimeError("a levels conversion has no line gain")
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        temp_k = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
        params = adc_model.model_params(fit, corner, temp_k, line_error_lsb=float(np.mean(gains)), noise=False,
                                          flash_offset_v=0.0)
        (workdir / "model_params.txt").write_text("".join(f"{n} = {x:.9g}\n" for n, x in params.items()))
        model_codes, _ = adc_model.model_dc_codes(workdir, params, [codes.level_voltage(n) for n in targets])
        return model_codes, codes.worst_code_error(measured, model_codes)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model comparison failed: {error}")
        return [None] * len(targets), 1000.0


def replay_source(node, t, v, vdd):
    """A source line for the replay: node held at a rail, stepping to the other in REPLAY_EDGE_PS centred on
    each crossing of vdd/2 (interpolated, timing.crossings; at vdd/2 counts as low, as the bridge reads it);
    it starts at the rail of the record's first sample. A garbled record raises ValueError."""
    half = REPLAY_EDGE_PS / 2 * 1e-12
    edges = sorted([(float(x), 1) for x in timing.crossings(t, v, vdd / 2, "rise")]
                   + [(float(x), 0) for x in timing.crossings(t, v, vdd / 2, "fall")])
    points = [(0.0, vdd if v[0] > vdd / 2 else 0.0)]
    for time, up in edges:
        begin = max(time - half, points[-1][0] + 1e-15)
        end = max(time + half, begin + 1e-15)
        points += [(begin, points[-1][1]), (end, vdd * up)]
    return f"V{node} {node} 0 pwl(" + " ".join(f"{x:.9e} {y:g}" for x, y in points) + ")"


def replay_deck(name, vdd, record, backend):
    """The back-end's replay of a levels run: the record's COSIM_INPUTS as sources (replay_source) through
    the bridges and d_cosim (backend_lines, backend the vvp file), to the record's last time; the outputs are
    written on the sample grid as NAME.backend.txt."""
    t = record["time"]
    lines = [f"* adc {name}: the back-end on the levels run's outputs (replay)"]
    lines += [replay_source(node, t, column(record, node), vdd) for node in COSIM_INPUTS]
    lines += backend_lines(vdd, backend)
    vectors = " ".join(f"v(be_{n})" for n in COSIM_OUTPUTS)
    stop_ns = np.floor(t[-1] * 1e12) / 1e3
    lines += [f".tran {SAMPLE_STEP_NS}n {stop_ns:.3f}n 0 {SAMPLE_STEP_NS}n", ".control", "set wr_singlescale",
              "set wr_vecnames", "run", f"linearize {vectors}", f"wrdata {name}.backend.txt {vectors}", "quit",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def replay_backend(name, vdd, workdir, backend):
    """Run the back-end's replay of levels run NAME (its NAME.digital.txt); returns the record of be_*.

    A failed run, a fatal message or a missing record raises RuntimeError."""
    deck_path = workdir / f"{name}_backend.sp"
    deck_path.write_text(replay_deck(name, vdd, load(workdir / f"{name}.digital.txt"), backend))
    out = workdir / f"{name}.backend.txt"
    out.unlink(missing_ok=True)
    log = workdir / f"{name}_backend.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or any(word in text for word in FATAL_MESSAGES):
        raise RuntimeError(f"ngspice failed in the back-end replay of {name}; see {log}")
    return load(out)


def lock_conversions(corner):
    """The lock run's conversions at corner (CORNER_LOCK_CONVERSIONS, else LOCK_CONVERSIONS)."""
    return CORNER_LOCK_CONVERSIONS.get(corner, LOCK_CONVERSIONS)


def level_groups(corner):
    """The levels runs at corner (CORNER_LEVEL_GROUPS, else LEVEL_GROUPS)."""
    return CORNER_LEVEL_GROUPS.get(corner, LEVEL_GROUPS)


def start_levels(vdd, preset_vctrl, header, netlist, workdir, options, max_step_ns, groups):
    """Start the levels runs (groups groups of LEVEL_ORDER) with the loop filter preset to preset_vctrl and
    the simulator options and step limit given, LEVELS_NICENESS below the lock run; returns
    (name, targets, process) of each."""
    mid_v = codes.level_voltage(LOCK_CODE)
    running = []
    for index, group in enumerate(np.array_split(np.array(LEVEL_ORDER), groups)):
        name = f"levels{index + 1}"
        targets = [int(n) for n in group]
        levels_v = [mid_v] * WARMUP_CONVERSIONS + [codes.level_voltage(n) for n in targets]
        text = deck(name, vdd, levels_v, len(levels_v), header, netlist, preset_vctrl=preset_vctrl,
                    options=options, max_step_ns=max_step_ns, digital=True, held=WARMUP_CONVERSIONS)
        running.append((name, targets, start(name, text, workdir, niceness=LEVELS_NICENESS)))
    return running


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    if sys.argv[1:] == ["recovery"]:
        recovery(vdd, header, netlist, workdir)
        return
    if sys.argv[1:] == ["convergence"]:
        convergence(vdd, header, netlist, workdir)
        return
    if sys.argv[1:]:
        raise SystemExit(f"unknown case {sys.argv[1:]}")

    # the back-end that the levels runs convert through, built first so that a broken build stops the bench
    # before its long runs
    backend = compile_backend(workdir)

    # the model's trio run (the trio alone with its bias, this corner) beside the lock run
    trio = adc_model.start_trio(header, netlist, vdd, workdir)

    # lock run from reset, input held mid-span; the levels beside it from the table's lock point
    mid_v = codes.level_voltage(LOCK_CODE)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    options, max_step_ns = CORNER_SETTINGS.get(corner, (OPTIONS, MAX_STEP_NS))
    table_vctrl = lock_points(LOCK_POINTS).get(corner)
    lock_count = lock_conversions(corner)
    lock_text = deck("lock", vdd, [mid_v] * lock_count, lock_count, header, netlist,
                     options=options, max_step_ns=max_step_ns)
    lock_process = start("lock", lock_text, workdir)
    groups = level_groups(corner)
    running = [] if table_vctrl is None else start_levels(vdd, table_vctrl, header, netlist, workdir, options,
                                                         max_step_ns, groups)
    lock_edges, _, lock_cpu = finish("lock", lock_process, workdir)
    lock_rows = conversions(lock_edges, lock_count, vdd)
    lock_errors = phase_errors(lock_rows)
    lock_windows = windows_ns(lock_rows)
    final_vctrl = float(column(lock_edges, "vctrl")[-1])
    if table_vctrl is None:
        print(f"no lock point for corner '{corner}' in {LOCK_POINTS.name}: the levels run after the lock run")
    else:
        # the lock run against the table's lock point
        print(f"lock_point_offset_mv = {abs(final_vctrl - table_vctrl) * 1e3:.4f}")
    if table_vctrl is not None and abs(final_vctrl - table_vctrl) * 1e3 > LOCK_POINT_TOL_MV:
        print(f"the lock run ends at vctrl {final_vctrl:.6f} V, {LOCK_POINTS.name} gives {table_vctrl:.6f} V: "
              "the levels run again from the lock run's end")
        for _, _, process in running:
            process.kill()
            process.wait()
        table_vctrl = None
    if table_vctrl is None:
        running = start_levels(vdd, final_vctrl, header, netlist, workdir, options, max_step_ns, groups)
    preset_vctrl = final_vctrl if table_vctrl is None else table_vctrl

    measured, expected, level_errors, level_gains, level_windows, backend_measured = [], [], [], [], [], []
    level_skews = []
    done, power, droop_mv = [], [], []
    for name, targets, process in running:
        edges, samples, _ = finish(name, process, workdir)
        count = WARMUP_CONVERSIONS + len(targets)
        first_counted = FIRST_EDGE_NS + PERIOD_NS * WARMUP_CONVERSIONS
        preset_error = abs(float(np.interp((first_counted - 21.0) * 1e-9, edges["time"],
                                           column(edges, "vctrl"))) - preset_vctrl)
        if preset_error > 0.02:
            raise RuntimeError(f"{name}: the loop filter was not held at its preset ({preset_error:.3f} V off)")
        rows = conversions(edges, count, vdd)[WARMUP_CONVERSIONS:]
        level_errors += phase_errors(rows)
        level_gains += line_gains(rows)
        level_windows += windows_ns(rows)
        level_skews += d_path_skews(rows)
        measured += sampled_codes(samples, count, vdd)[WARMUP_CONVERSIONS:]
        backend_measured += backend_codes(replay_backend(name, vdd, workdir, backend), count,
                                          vdd)[WARMUP_CONVERSIONS:]
        expected += targets
        done += [(row["end"] - row["start"]) * 1e9 if row["end"] is not None else 1000.0 for row in rows]

        # power and reference droop over the group's counted conversions
        t = edges["time"]
        begin = first_counted * 1e-9
        end = (FIRST_EDGE_NS + PERIOD_NS * count - 2.0) * 1e-9
        sources = [("vdd", "vdd#branch"), ("vrp_src", "vrp#branch"), ("vrn_src", "vrn#branch")]
        power.append(sum(abs(timing.mean_power(t, column(edges, node), edges[branch], begin, end))
                         for node, branch in sources))
        span = column(edges, "vrefp") - column(edges, "vrefn")
        sel = (t >= begin) & (t <= end)
        droop_mv.append(float(np.max(np.abs(span[sel] - (VREFP - VREFN)))) * 1e3)

    code_err = codes.worst_code_error(measured, expected)
    cycles, residual, overshoot = timing.lock_figures(lock_errors, level_errors, SETTLED_CONVERSIONS)
    gains = timing.loop_gains(lock_errors)
    static_error = timing.static_error_lsb(lock_errors, SETTLED_CONVERSIONS)
    lock_gains = line_gains(lock_rows)

    # T_A drift: over the lock run, and from the lock run's end to the levels (the preset's own state)
    window_end = lock_windows[-1]
    lock_drift = 100 * abs(lock_windows[0] - window_end) / window_end
    level_drift = 100 * largest_finite(np.asarray(level_windows) - window_end) / window_end
    line_gain = largest_finite(lock_gains[-SETTLED_CONVERSIONS:] + level_gains)

    model_codes, model_err = model_check(trio, workdir, vdd, expected, measured, level_gains)

    for target, code in zip(expected, measured):
        print(f"level: target {target} code {code}")
    print("model codes, same levels: " + " ".join(str(c) for c in model_codes))
    print("cosim codes, same levels: "
          + " ".join("unknown" if c is None else str(c) for c in backend_measured))
    print("lock run phase errors (LSB): " + " ".join(f"{e:.2f}" for e in lock_errors))
    print("levels run phase errors (LSB): " + " ".join(f"{e:.2f}" for e in level_errors))
    print("lock run T_A (ns): " + " ".join(f"{w:.3f}" for w in lock_windows))
    print("lock run loop gain a conversion: " + " ".join(f"{g:.2f}" for g in gains))
    print(f"lock run static error (LSB, mean of the last {SETTLED_CONVERSIONS}): "
          + ("failed" if static_error is None else f"{static_error:+.3f}"))
    print(f"code_err_lsb = {code_err:.3f}")
    print(f"model_err_lsb = {model_err:.3f}")
    print(f"power_mw = {np.mean(power) * 1e3:.4f}")
    # an unlocked or broken run prints a figure that fails its row, never a pass
    print(f"lock_cycles = {cycles if cycles is not None else 1000}")
    print(f"residual_lsb = {residual if residual is not None else 1000:.3f}")
    print(f"overshoot_lsb = {overshoot if overshoot is not None else 1000:.3f}")
    print(f"loop_gain_min = {min(gains) if gains else 0:.3f}")
    print(f"loop_gain_max = {max(gains) if gains else 1000:.3f}")
    print(f"line_gain_lsb = {line_gain:.3f}")
    print(f"static_error_lsb = {abs(static_error) if static_error is not None else 1000:.3f}")
    print("levels d path against launch path (LSB): " + " ".join(f"{x:.2f}" for x in level_skews))
    print(f"d_path_lsb = {largest_finite(level_skews):.3f}")
    print(f"lock_drift_pct = {lock_drift if np.isfinite(lock_drift) else 1000:.3f}")
    print(f"preset_drift_pct = {level_drift if np.isfinite(level_drift) else 1000:.3f}")
    print(f"done_ns = {max(done) if done else 1000:.3f}")
    print(f"trim = {final_vctrl:.4f}")
    print(f"ref_droop_mv = {max(droop_mv):.3f}")
    # CPU time of the lock run a conversion, its settling included
    print(f"cpu_min_per_conversion = {lock_cpu / 60 / lock_count:.3f}")
    check_backend(expected, measured, backend_measured)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""datasheet: the plots and the rows table of docs/datasheet.md from the records of `signoff sim` runs.

Reads run folders as `signoff sim` leaves them: spec/values.csv and spec/table.md, and spec/<bench>/<corner>/
(or <corner>_sample_N/) with the bench's own files. Writes PNG plots (matplotlib, Agg, 640 x 400 px) into
--out and rewrites the blocks between `<!-- NAME begin -->` and `<!-- NAME end -->` in --datasheet.

  adc (schematic)      command.log: `level: target T code C` (16 lines) and `lock run phase errors (LSB): ...`,
                       `name = number` figures; lock.edges.txt: time and v(vctrl) of the lock run
  dll_dnl (schematic)  <corner>_sample_N/run.log: 65 `tap = time` lines (t0, t1..t64) and `dnl_lsb = number`
  adc_model (model)    command.log figures; sine.txt and ramp.txt: `code vin` a line
  trio_match           <corner>_sample_N/run.log: `offset_lsb = number`, `gain_lsb = number`

A missing or garbled record raises RecordError (exit status 1), with one exception: a model run folder that
does not exist is reported absent on a printed line, and the datasheet says the model was not yet run.

Every PNG written here is generated: the caption in the datasheet and a footer in the image say so.

  python3 tools/datasheet.py --adc build/sim --dnl build/dnl --model build/model/sim --out docs/datasheet
"""

import argparse
import csv
import importlib.util
import io
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "tidora.limits.toml"
PROJECT = ROOT / "signoff" / "tidora.toml"
DATASHEET = ROOT / "docs" / "datasheet.md"
LSB_V = 0.4 / 128
DC_LEVELS = 16                   # the adc bench converts 16 DC levels
TAPS = 64                        # dll_dnl prints t0 and the 64 taps
TAP_RESOLUTION_LSB = 0.015       # taps are printed to 1 ps: a spacing of about 175 ps is known to +-1 ps each end
PNG_LIMIT_BYTES = 60_000
PLOT_NAMES = ["code_error.png", "lock.png", "phase_dnl.png", "model_spectrum.png", "model_transfer.png"]
LOCK_LEAD_S = 150e-9            # vctrl is plotted from this long before reset's release
FIGSIZE = (6.4, 4.0)             # inches at 100 dpi: 640 x 400 px
DPI = 100
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SOURCE_OF_BENCH = {"adc_model": "model", "logic_tb": "RTL", "logic_flow": "stock flow"}
SOURCE_OF_NETLIST = {"schematic": "schematic", "configured": "configured netlist", "layout": "extracted layout"}


class RecordError(RuntimeError):
    """A run's record is missing, incomplete or garbled."""


# ---------------------------------------------------------------------------------------------- parsing

def number(text, where):
    """A finite float, or nan where the bench printed nan for a failed conversion; anything else raises."""
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: not a number: {text!r}") from None
    if math.isinf(value):
        raise RecordError(f"{where}: infinite value {text!r}")
    return value


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"missing record {path}")
    return path.read_text(errors="replace")


def parse_levels(text, where="command.log"):
    """[(target, code)] from the adc bench's `level: target T code C` lines, in printed order.

    Raises RecordError for a `level:` line of another form, a code or target outside 0..127, a repeated target,
    or a count other than DC_LEVELS.
    """
    found = []
    for n, line in enumerate(text.splitlines(), 1):
        if not line.startswith("level:"):
            continue
        match = re.fullmatch(r"level: target (\d+) code (\d+)", line.strip())
        if not match:
            raise RecordError(f"{where}:{n}: garbled level line {line!r}")
        target, code = int(match[1]), int(match[2])
        if not (0 <= target <= 127 and 0 <= code <= 127):
            raise RecordError(f"{where}:{n}: target or code outside 0..127")
        found.append((target, code))
    if len(found) != DC_LEVELS:
        raise RecordError(f"{where}: {len(found)} level lines, expected {DC_LEVELS}")
    if len({t for t, _ in found}) != DC_LEVELS:
        raise RecordError(f"{where}: a level's target is repeated")
    return found


def parse_series(text, label, where="command.log"):
    """The numbers of the one line `label: a b c ...` (nan allowed for a failed conversion)."""
    lines = [line for line in text.splitlines() if line.startswith(label + ":")]
    if len(lines) != 1:
        raise RecordError(f"{where}: {len(lines)} lines '{label}:', expected one")
    fields = lines[0][len(label) + 1:].split()
    if not fields:
        raise RecordError(f"{where}: '{label}:' has no values")
    return [number(field, f"{where}: {label}") for field in fields]


def parse_figures(text, where="command.log", skip=(), only=None):
    """{name: value} of the `name = number` lines but those named in skip (or, with only, those named there
    alone); a repeated name or a value that is no number raises."""
    figures = {}
    for n, line in enumerate(text.splitlines(), 1):
        match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)", line.strip())
        if not match or line.lstrip().startswith("#"):
            continue
        name = match[1]
        if name in skip or (only is not None and name not in only):
            continue
        if name in figures:
            raise RecordError(f"{where}:{n}: {name} printed twice")
        figures[name] = number(match[2], f"{where}:{n}")
    return figures


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RecordError(f"{where}: no line for {', '.join(missing)}")
    return {name: figures[name] for name in names}


def read_rows(limits=LIMITS, project=PROJECT):
    """The rows of the locked limits file in order, then the project's own rows (signoff/tidora.toml)."""
    rows = []
    for path, own in ((limits, False), (project, True)):
        data = tomllib.loads(read_text(path))
        for spec in data.get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            rows.append({"name": spec["name"], "about": spec.get("about", spec["name"]), "unit": spec["unit"],
                         "min": spec.get("min"), "max": spec.get("max"), "stretch": spec.get("stretch", False),
                         "samples": spec.get("samples", 0), "bench": bench, "figure": figure, "own": own,
                         "corners": spec.get("corners")})
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise RecordError("a row is named twice in the limits and the project's configuration")
    return rows


def corner_order(limits=LIMITS):
    return [c["name"] for c in tomllib.loads(read_text(limits)).get("corner", [])]


def limit_text(row):
    parts = [f"at {word} {bar:g}" for word, bar in (("least", row["min"]), ("most", row["max"])) if bar is not None]
    return ", ".join(parts) or "no limit"


def margin(row, value):
    """As the sign-off tool judges: negative when a value is outside its limit."""
    sides = [sign * (value - bar) for sign, bar in ((1, row["min"]), (-1, row["max"])) if bar is not None]
    return min(sides, default=0.0)


def read_values(run, rows=None):
    """The values of one run folder's spec/values.csv: [{row, where, value, unit, netlist, run}].

    Both spec/values.csv and spec/table.md must exist. Raises RecordError for another header, a line of
    another width, a value that is not one finite number, a row that no configuration names, or a unit
    other than the row's.
    """
    run = Path(run)
    spec = run / "spec"
    if not (spec / "table.md").is_file():
        raise RecordError(f"missing record {spec / 'table.md'}: the run did not finish")
    text = read_text(spec / "values.csv")
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise RecordError(f"{spec / 'values.csv'}: header is not {','.join(VALUES_HEADER)}")
    known = {row["name"]: row for row in (rows if rows is not None else read_rows())}
    values = []
    for n, fields in enumerate(lines[1:], 2):
        where = f"{spec / 'values.csv'}:{n}"
        if len(fields) != len(VALUES_HEADER):
            raise RecordError(f"{where}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        name, at, value, unit, netlist = fields
        if name not in known:
            raise RecordError(f"{where}: no configuration names the row {name!r}")
        if unit != known[name]["unit"]:
            raise RecordError(f"{where}: unit {unit!r}, the row's is {known[name]['unit']!r}")
        if netlist not in SOURCE_OF_NETLIST:
            raise RecordError(f"{where}: netlist {netlist!r} is none of {', '.join(SOURCE_OF_NETLIST)}")
        value = number(value, where)
        if math.isnan(value) or not at:
            raise RecordError(f"{where}: no value or no corner")
        values.append({"row": name, "where": at, "value": value, "unit": unit, "netlist": netlist,
                       "run": display(run)})
    return values


def display(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def row_table(rows, values):
    """One line of the datasheet's table a row: worst figure, its corner, status, source and run folders."""
    lines = ["| Row | Limit | Worst | Unit | Where | Status | Source | Run |", "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        # a row with corners of its own is judged at those alone, as the sign-off tool judges it
        mine = [v for v in values if v["row"] == row["name"]
                and (not row.get("corners") or v["where"].partition(" sample")[0] in row["corners"])]
        about = row["about"].replace("|", r"\|") + (" (project row)" if row["own"] else "")
        if not mine:
            status = "not measured" + " (stretch)" * row["stretch"]
            lines.append(f"| {about} | {limit_text(row)} | | {row['unit']} | | {status} | | |")
            continue
        worst = min(mine, key=lambda v: margin(row, v["value"]))
        status = "met" if margin(row, worst["value"]) >= 0 else "missed"
        if limit_text(row) == "no limit":
            status = "measured"
        status += " (stretch)" * row["stretch"]
        source = SOURCE_OF_BENCH.get(row["bench"], SOURCE_OF_NETLIST[worst["netlist"]])
        runs = ", ".join(dict.fromkeys(v["run"] for v in mine))
        lines.append(f"| {about} | {limit_text(row)} | {worst['value']:.4g} | {row['unit']} | {worst['where']} "
                     f"| {status} | {source} | {runs} |")
    return "\n".join(lines)


# ------------------------------------------------------------------------------------------ run folders

def bench_module(name):
    """The bench's own script, for its constants (benches/<name>.py)."""
    path = ROOT / "benches" / f"{name}.py"
    if not path.is_file():
        raise RecordError(f"missing {path}")
    spec = importlib.util.spec_from_file_location(f"bench_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def corner_folders(run, bench, order=None):
    """{corner or corner_sample_N: folder} of a bench in a run folder, in the limits' corner order."""
    base = Path(run) / "spec" / bench
    if not base.is_dir():
        raise RecordError(f"missing record {base}: bench {bench} did not run in {run}")
    folders = {p.name: p for p in base.iterdir() if p.is_dir()}
    if not folders:
        raise RecordError(f"{base}: no corner folder")
    order = order or corner_order()

    def key(name):
        corner, _, sample = name.partition("_sample_")
        return (order.index(corner) if corner in order else len(order), corner, int(sample or 0))
    return {name: folders[name] for name in sorted(folders, key=key)}


def read_edges(path, names, stop_s):
    """Columns `names` of a wrdata record whose first line names its vectors; it must reach stop_s."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"missing record {path}")
    with open(path) as handle:
        header = handle.readline().split()
    missing = [n for n in names if n not in header]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.loadtxt(path, skiprows=1, usecols=[header.index(n) for n in names], ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path}: garbled ({error})") from None
    if data.shape[0] < 2 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise RecordError(f"{path}: garbled or too short")
    if data[-1, 0] < stop_s - 1e-12:
        raise RecordError(f"{path}: ends at {data[-1, 0] * 1e9:.1f} ns, before the run's end "
                          f"{stop_s * 1e9:.1f} ns: the run was stopped")
    return {n: data[:, k] for k, n in enumerate(names)}


def read_adc(run):
    """Per corner of an adc run: its levels, lock-run phase errors, figures and vctrl over the lock run."""
    adc = bench_module("adc")
    result = {}
    for corner, folder in corner_folders(run, "adc").items():
        log = folder / "command.log"
        text = read_text(log)
        errors = parse_series(text, "lock run phase errors (LSB)", log)
        figures = parse_figures(text, log)
        need(figures, ["code_err_lsb", "power_mw", "lock_cycles", "residual_lsb", "overshoot_lsb"], log)
        stop_s = (adc.FIRST_EDGE_NS + adc.PERIOD_NS * len(errors) - 1.0) * 1e-9
        edges = read_edges(folder / "lock.edges.txt", ["time", "v(vctrl)"], stop_s)
        result[corner] = {
            "levels": parse_levels(text, log),
            "errors": errors,
            "figures": figures,
            "time": edges["time"], "vctrl": edges["v(vctrl)"], "first_edge_s": adc.FIRST_EDGE_NS * 1e-9,
            "reset_release_s": adc.RESET_RELEASE_NS * 1e-9,
        }
    return result


def parse_taps(text, where="run.log"):
    """The 65 tap times (t0, t1..t64) in s and the printed dnl_lsb of a dll_dnl run log."""
    taps = [number(m[1], where) for m in re.finditer(r"^tap\s*=\s*(\S+)\s*$", text, re.M)]
    if len(taps) != TAPS + 1:
        raise RecordError(f"{where}: {len(taps)} tap lines, expected {TAPS + 1}")
    taps = np.array(taps)
    if not np.all(np.isfinite(taps)) or np.any(np.diff(taps) <= 0):
        raise RecordError(f"{where}: the taps are not in order")
    dnl = need(parse_figures(text, where, skip={"tap"}), ["dnl_lsb"], where)["dnl_lsb"]
    return taps, dnl


def spacing_dnl(taps):
    """DNL of each of the 64 spacings against their mean, in LSB (one LSB is a mean stage delay)."""
    spacing = np.diff(np.asarray(taps, dtype=float))
    return spacing / spacing.mean() - 1.0


def read_dnl(run, values):
    """Per sample folder of a dll_dnl run: the spacing DNL over the taps and the printed worst.

    Each sample's printed dnl_lsb must agree with the run's values.csv, and with the DNL recomputed from the
    printed taps within their 1 ps resolution.
    """
    recorded = {v["where"].replace(" ", "_"): v["value"] for v in values if v["row"] == "phase_dnl"}
    result = {}
    for name, folder in corner_folders(run, "dll_dnl").items():
        log = folder / "run.log"
        taps, dnl = parse_taps(read_text(log), log)
        curve = spacing_dnl(taps)
        if abs(float(np.max(np.abs(curve))) - dnl) > TAP_RESOLUTION_LSB:
            raise RecordError(f"{log}: dnl_lsb {dnl:g} does not follow from the printed taps")
        if name not in recorded:
            raise RecordError(f"{log}: no phase_dnl value for {name} in the run's values.csv")
        if not math.isclose(recorded[name], dnl, rel_tol=1e-4, abs_tol=1e-6):
            raise RecordError(f"{log}: dnl_lsb {dnl:g} against {recorded[name]:g} in values.csv")
        result[name] = {"dnl": curve, "worst": dnl, "span_ns": (taps[-1] - taps[0]) * 1e9}
    if len(result) != len(recorded):
        raise RecordError(f"{run}: {len(recorded)} phase_dnl values but {len(result)} sample folders")
    return result


def read_code_pairs(path, count):
    """(codes, vin) of a model record with `code vin` lines; exactly count lines."""
    rows = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if len(rows) != count or any(len(r) != 2 for r in rows):
        raise RecordError(f"{path}: {len(rows)} lines, expected {count} of `code vin`")
    codes = np.array([number(r[0], path) for r in rows])
    vin = np.array([number(r[1], path) for r in rows])
    if np.any(codes != np.round(codes)) or np.any((codes < 0) | (codes > 127)) or not np.all(np.isfinite(vin)):
        raise RecordError(f"{path}: a code is not an integer in 0..127")
    return codes, vin


def read_model(run):
    """Per corner of an adc_model run: sine and ramp records and the printed figures."""
    model = bench_module("adc_model")
    ramp_count = (128 + 2 * model.RAMP_MARGIN_LSB) * model.RAMP_PER_LSB
    result = {}
    for corner, folder in corner_folders(run, "adc_model").items():
        log = folder / "command.log"
        figures = parse_figures(read_text(log), log)
        need(figures, ["sndr_db", "dnl_lsb"], log)
        sine, _ = read_code_pairs(folder / "sine.txt", model.RECORD)
        ramp, vin = read_code_pairs(folder / "ramp.txt", ramp_count)
        if np.any(np.diff(vin) <= 0):
            raise RecordError(f"{folder / 'ramp.txt'}: the ramp's input does not rise")
        result[corner] = {"figures": figures, "sine": sine, "ramp": ramp, "vin": vin, "cycles": model.CYCLES,
                          "per_lsb": model.RAMP_PER_LSB}
    return result


def read_trio(run):
    """Per sample of a trio_match run: offset_lsb, gain_lsb and err_lsb."""
    result = {}
    for name, folder in corner_folders(run, "trio_match").items():
        log = folder / "run.log"
        # the deck's per-level measurements (t_in, t_lo, ...) repeat once a level; only the sample's figures count
        names = ["offset_lsb", "gain_lsb", "err_lsb"]
        result[name] = need(parse_figures(read_text(log), log, only=names), names, log)
    return result


# ------------------------------------------------------------------------------------------------ plots

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(fig, path, footer):
    fig.text(0.01, 0.01, footer, fontsize=6, color="0.4")
    path.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI, format="png")
    _pyplot().close(fig)
    # a palette of 64 colours keeps a line plot well under the size limit
    from PIL import Image
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True)
    size = path.stat().st_size
    if size > PNG_LIMIT_BYTES:
        raise RuntimeError(f"{path}: {size} bytes, over {PNG_LIMIT_BYTES}")
    return path


def plot_levels(adc, run, out):
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=FIGSIZE)
    for k, (corner, rec) in enumerate(adc.items()):
        pairs = sorted(rec["levels"])
        ax.plot([t for t, _ in pairs], [c - t for t, c in pairs], marker="os^v"[k % 4], ls="-", lw=0.8, ms=4,
                label=f"{corner} ({rec['figures']['code_err_lsb']:g} LSB)")
    ax.axhspan(-2, 2, color="0.92", zorder=0, label="limit +-2 LSB")
    ax.set_xlabel("level (centre code)")
    ax.set_ylabel("code - centre code (LSB)")
    ax.set_xlim(0, 128)
    largest = max(abs(c - t) for rec in adc.values() for t, c in rec["levels"])
    ax.set_ylim(-max(3, largest + 1), max(3, largest + 1))
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="best")
    ax.set_title("16 DC levels, loop filter preset at the lock point", fontsize=9)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return save(fig, out / "code_error.png", f"tools/datasheet.py; {display(run)}, bench adc, schematic")


def plot_lock(adc, run, out):
    plt = _pyplot()
    fig, (top, bottom) = plt.subplots(2, 1, figsize=FIGSIZE)
    for k, (corner, rec) in enumerate(adc.items()):
        e = np.array(rec["errors"])
        top.plot(np.arange(1, e.size + 1), e, marker="os^v"[k % 4], lw=0.8, ms=4, label=corner)
        # from shortly before reset's release: power-up is left out, the loop's steps show
        shown = rec["time"] >= rec["reset_release_s"] - LOCK_LEAD_S
        bottom.plot(rec["time"][shown] * 1e6, rec["vctrl"][shown], lw=0.8, label=corner)
    top.axhspan(-0.5, 0.5, color="0.92", zorder=0)
    top.set_xlabel("conversion from reset", fontsize=8)
    top.set_ylabel("phase error (LSB)", fontsize=8)
    top.grid(alpha=0.3)
    top.legend(fontsize=7, ncol=4)
    first = next(iter(adc.values()))
    bottom.axvline(first["reset_release_s"] * 1e6, color="0.5", ls=":", lw=0.8)
    for n in range(len(first["errors"]) + 1):
        bottom.axvline(first["first_edge_s"] * 1e6 + n * 0.0625, color="0.85", lw=0.5, zorder=0)
    bottom.set_xlabel("time (us); dotted: reset released; grey: clock edges", fontsize=8)
    bottom.set_ylabel("v(vctrl) (V)", fontsize=8)
    bottom.grid(alpha=0.3)
    for ax in (top, bottom):
        ax.tick_params(labelsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return save(fig, out / "lock.png", f"tools/datasheet.py; {display(run)}, bench adc lock run, schematic")


def plot_dnl(dnl, run, out):
    plt = _pyplot()
    fig, (left, right) = plt.subplots(1, 2, figsize=FIGSIZE, gridspec_kw={"width_ratios": [1, 2]})
    names = list(dnl)
    worst = max(names, key=lambda n: dnl[n]["worst"])
    samples = [int(n.rpartition("_")[2]) if "_sample_" in n else 0 for n in names]
    left.bar(samples, [dnl[n]["worst"] for n in names], color="tab:blue")
    left.axhline(0.4, color="tab:red", lw=0.8, label="limit 0.4")
    left.set_xlabel("sample", fontsize=8)
    left.set_ylabel("worst |DNL| (LSB)", fontsize=8)
    left.legend(fontsize=7)
    for n in names:
        right.plot(np.arange(1, TAPS + 1), dnl[n]["dnl"], color="0.75" if n != worst else "tab:blue", lw=0.7)
    right.set_xlabel(f"spacing j (t_j - t_(j-1)); blue: {worst.replace('_', ' ')}", fontsize=8)
    right.set_ylabel("DNL (LSB)", fontsize=8)
    right.grid(alpha=0.3)
    for ax in (left, right):
        ax.tick_params(labelsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return save(fig, out / "phase_dnl.png", f"tools/datasheet.py; {display(run)}, bench dll_dnl, schematic")


def spectrum_dbfs(codes):
    """One-sided power spectrum of a code record in dB against a full-scale (64 LSB) sine, no window."""
    x = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(x - x.mean())) ** 2 / (x.size / 2) ** 2
    return 10 * np.log10(np.maximum(power, 1e-30) / 64.0 ** 2)


def ramp_error(vin, codes, per_lsb):
    """Mean of code - ideal code over each run of per_lsb conversions (one LSB of a slow ramp), at its mean
    input. The ideal quantiser is floor((vin - 0.6 V) / LSB) limited to 0..127; noise averages out."""
    ideal = np.clip(np.floor((np.asarray(vin) - 0.6) / LSB_V), 0, 127)
    n = len(vin) // per_lsb * per_lsb
    if n == 0:
        raise RecordError("the ramp is shorter than one LSB")
    error = (np.asarray(codes)[:n] - ideal[:n]).reshape(-1, per_lsb).mean(axis=1)
    return np.asarray(vin)[:n].reshape(-1, per_lsb).mean(axis=1), error


def plot_model(model, run, out):
    plt = _pyplot()
    worst = min(model, key=lambda c: model[c]["figures"]["sndr_db"])
    rec = model[worst]
    fig, ax = plt.subplots(figsize=FIGSIZE)
    db = spectrum_dbfs(rec["sine"])
    freq = np.arange(db.size) / rec["sine"].size * 16.0
    ax.plot(freq[1:], db[1:], lw=0.6)
    ax.set_xlabel("frequency (MHz), fs = 16 MHz")
    ax.set_ylabel("dBFS")
    ax.set_ylim(-120, 5)
    ax.grid(alpha=0.3)
    ax.set_title(f"{worst}: SNDR {rec['figures']['sndr_db']:.1f} dB, {rec['sine'].size} conversions", fontsize=9)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    spectrum = save(fig, out / "model_spectrum.png",
                    f"tools/datasheet.py; {display(run)}, bench adc_model, {worst}, model")

    fig, (top, bottom) = plt.subplots(2, 1, figsize=FIGSIZE, sharex=True)
    for corner, rec in model.items():
        top.plot(rec["vin"], rec["ramp"], lw=0.7, label=corner)
        v, err = ramp_error(rec["vin"], rec["ramp"], rec["per_lsb"])
        bottom.plot(v, err, lw=0.8, label=corner)
    top.set_ylabel("code", fontsize=8)
    top.legend(fontsize=7, ncol=4)
    bottom.set_ylabel("mean code - ideal (LSB)", fontsize=8)
    bottom.set_xlabel("vin (V), slow ramp", fontsize=8)
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
        ax.tick_params(labelsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    transfer = save(fig, out / "model_transfer.png",
                    f"tools/datasheet.py; {display(run)}, bench adc_model, {', '.join(model)}, model")
    return spectrum, transfer, worst


# -------------------------------------------------------------------------------------------- datasheet

def replace_block(text, name, content):
    """Replace what stands between `<!-- name begin -->` and `<!-- name end -->`; each marker once."""
    begin, end = f"<!-- {name} begin -->", f"<!-- {name} end -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise RuntimeError(f"the datasheet needs one '{begin}' before one '{end}'")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{content.strip()}\n{end}{tail}"


def fmt(value, digits=4):
    return "" if value is None else "nan" if not math.isfinite(value) else f"{value:.{digits}g}"


def fmt_lock(value):
    """The adc bench prints 1000 for a loop that did not lock (or a figure it could not measure)."""
    return "not locked" if value is not None and value >= 1000 else fmt(value)


def power_block(adc, run):
    if adc is None:
        return "No adc run given: power not in these runs."
    lines = [f"From the adc bench in {run} (schematic, estimated wire loads): mean supply and reference power "
             "over the level runs' conversions, and the reference span's largest droop at the pins.", "",
             "| Corner | Power (mW) | Reference droop (mV) | Conversion done (ns) |", "|---|---|---|---|"]
    for corner, rec in adc.items():
        f = rec["figures"]
        lines.append(f"| {corner} | {fmt(f['power_mw'])} | {fmt(f.get('ref_droop_mv'))} | {fmt(f.get('done_ns'))} |")
    return "\n".join(lines)


def lock_block(adc, run):
    if adc is None:
        return "No adc run given: lock not in these runs."
    lines = [f"From the adc bench's lock run in {run} (schematic): conversions from reset until the phase error "
             "stays under 0.5 LSB, the residual and the overshoot past zero "
             "once settled, the loop gain a conversion and the control voltage at the run's end.", "",
             "| Corner | Lock (conversions) | Residual (LSB) | Overshoot (LSB) | Loop gain | vctrl at end (V) |",
             "|---|---|---|---|---|---|"]
    for corner, rec in adc.items():
        f = rec["figures"]
        gain = (f"{fmt(f['loop_gain_min'], 2)}-{fmt(f['loop_gain_max'], 2)}"
                if "loop_gain_min" in f and "loop_gain_max" in f else "")
        lines.append(f"| {corner} | {fmt_lock(f['lock_cycles'])} | {fmt_lock(f['residual_lsb'])} | "
                     f"{fmt_lock(f['overshoot_lsb'])} | {gain} | {fmt(f.get('trim'))} |")
    return "\n".join(lines)


NOISE_TERMS = [("noise_ktc_lsb", "kT/C on the in and lo converters"), ("noise_sink_lsb", "current sinks"),
               ("noise_zcd_lsb", "zero-crossing detectors"), ("noise_jitter_lsb", "delay-line jitter")]


def noise_block(model, run):
    if model is None:
        return "Model not yet run: no noise estimate in these runs."
    lines = [f"Estimates from the adc_model bench in {run}: the sink, detector and delay-line terms come from "
             "its own .noise runs at each corner (stationary analyses at the sink's mid-ramp bias, the detector's "
             "static trip and a line stage's trip; ngspice has no periodic noise analysis), kT/C is a formula on "
             "the trio's fitted capacitance, and the sink's shared part assumes the loop follows half of a "
             "common error (a loop gain of 0.5). Code-referred rms, in LSB; the total takes the terms as "
             "independent and adds them in power with 1/sqrt(12) LSB of quantisation.", "",
             "| Corner | " + " | ".join(label for _, label in NOISE_TERMS) + " | total | SNDR (dB) | ENOB |",
             "|---" * (len(NOISE_TERMS) + 4) + "|"]
    for corner, rec in model.items():
        f = rec["figures"]
        terms = [f.get(key) for key, _ in NOISE_TERMS]
        total = math.sqrt(sum(t * t for t in terms if t is not None) + 1 / 12)
        lines.append(f"| {corner} | " + " | ".join(fmt(t) for t in terms) + f" | {fmt(total)} | "
                     f"{fmt(f['sndr_db'], 4)} | {fmt(f.get('enob_bits'))} |")
    return "\n".join(lines)


def mismatch_block(dnl, dnl_run, trio, trio_run):
    lines = []
    if dnl is None:
        lines.append("Phase-spacing DNL: no dll_dnl run given, not in these runs.")
    else:
        worst = np.array([r["worst"] for r in dnl.values()])
        span = np.array([r["span_ns"] for r in dnl.values()])
        lines.append(f"Phase-spacing DNL ({dnl_run}, dll_dnl, schematic, {len(dnl)} samples, control voltage at "
                     f"the trim's reset point): worst {worst.max():.4f} LSB, mean {worst.mean():.4f}; "
                     f"64 tau {span.min():.2f}-{span.max():.2f} ns over the samples.")
    if trio is None:
        lines.append("")
        lines.append("Converter trio offset and gain under mismatch: not in these runs.")
    else:
        offset = np.array([r["offset_lsb"] for r in trio.values()])
        gain = np.array([r["gain_lsb"] for r in trio.values()])
        err = np.array([r["err_lsb"] for r in trio.values()])
        sd = (lambda x: float(np.std(x, ddof=1))) if len(trio) > 1 else (lambda x: float("nan"))
        lines.append("")
        lines.append(f"Converter trio ({trio_run}, trio_match, schematic, {len(trio)} samples): offset sigma "
                     f"{fmt(sd(offset))} LSB (mean {fmt(float(offset.mean()))}), gain sigma {fmt(sd(gain))} LSB "
                     f"(mean {fmt(float(gain.mean()))}), worst code-time error {fmt(float(err.max()))} LSB.")
    return "\n".join(lines)


def runs_block(given):
    lines = ["| Option | Run folder | Bench | Folders | Source |", "|---|---|---|---|---|"]
    for option, run, bench, names, source in given:
        lines.append(f"| {option} | {run} | {bench} | {names} | {source} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--adc", help="run folder of `signoff sim ... adc`")
    parser.add_argument("--dnl", help="run folder of `signoff sim ... dll_dnl`")
    parser.add_argument("--model", help="run folder of `signoff sim ... adc_model`; absent: reported, not run")
    parser.add_argument("--trio", help="run folder of `signoff sim ... trio_match`")
    parser.add_argument("--run", action="append", default=[], help="other run folders for the table only")
    parser.add_argument("--out", default=str(ROOT / "docs" / "datasheet"), help="folder of the PNG plots")
    parser.add_argument("--datasheet", default=str(DATASHEET), help="markdown file whose blocks are rewritten")
    args = parser.parse_args(argv)

    rows = read_rows()
    out = Path(args.out)
    folders = [f for f in (args.adc, args.dnl, args.trio, *args.run) if f]
    model_run = args.model
    if model_run and not Path(model_run).is_dir():
        print(f"model record absent: {model_run} does not exist; the datasheet says the model was not yet run")
        model_run = None
    elif not model_run:
        print("model record absent: no --model run folder; the datasheet says the model was not yet run")
    values = [v for run in folders + [model_run] * bool(model_run) for v in read_values(run, rows)]

    # every record is read before anything is written, so a garbled one leaves the datasheet as it was
    adc = read_adc(args.adc) if args.adc else None
    dnl = read_dnl(args.dnl, read_values(args.dnl, rows)) if args.dnl else None
    model = read_model(model_run) if model_run else None
    trio = read_trio(args.trio) if args.trio else None

    given, plots = [], []
    if adc:
        run = display(args.adc)
        corners = ", ".join(adc)
        given.append(("--adc", run, "adc", corners, "schematic"))
        plots.append((plot_levels(adc, args.adc, out),
                      f"Code error of the 16 DC levels (code minus the level's centre code) at {corners}: "
                      f"bench adc, run {run}, schematic."))
        plots.append((plot_lock(adc, args.adc, out),
                      f"Lock from reset at {corners}: the phase error of each conversion (grey: +-0.5 LSB) and "
                      f"v(vctrl) over the lock run: bench adc, run {run}, schematic."))
    else:
        plots.append((None, "Code error and lock from reset: no adc run given."))
    if dnl:
        run = display(args.dnl)
        corners = ", ".join(dict.fromkeys(name.partition("_sample_")[0] for name in dnl))
        given.append(("--dnl", run, "dll_dnl", f"{len(dnl)} samples", "schematic"))
        plots.append((plot_dnl(dnl, args.dnl, out),
                      f"Phase-spacing DNL of the 64 stages over {len(dnl)} mismatch samples, the worst of each "
                      f"sample and each spacing: bench dll_dnl, {corners}, run {run}, schematic."))
    else:
        plots.append((None, "Phase-spacing DNL: no dll_dnl run given."))
    if model:
        run = display(model_run)
        corners = ", ".join(model)
        given.append(("--model", run, "adc_model", corners, "model"))
        spectrum, transfer, worst = plot_model(model, model_run, out)
        plots.append((spectrum, f"Spectrum of the model's -0.5 dBFS sine near Nyquist at {worst}, the corner of "
                                f"lowest SNDR: bench adc_model, run {run}, model."))
        plots.append((transfer, f"Transfer of the model on a slow ramp, and its code against an ideal quantiser "
                                f"averaged over each LSB of the ramp, at {corners}: bench adc_model, run {run}, "
                                f"model."))
    else:
        plots.append((None, "Model spectrum and transfer: not yet run."))
    if trio:
        given.append(("--trio", display(args.trio), "trio_match", f"{len(trio)} samples", "schematic"))
    for run in args.run:
        benches = sorted(p.name for p in (Path(run) / "spec").iterdir() if p.is_dir())
        given.append(("--run", display(run), ", ".join(benches), "", "as in the table"))
    # a plot of an earlier run that this one did not make is removed, never left beside the new ones
    made = {Path(png).name for png, _ in plots if png is not None}
    for name in PLOT_NAMES:
        if name not in made and (out / name).is_file():
            (out / name).unlink()
            print(f"removed {out / name}: not in these runs")

    path = Path(args.datasheet)
    text = read_text(path)
    text = replace_block(text, "runs", runs_block(given) if given else "No run folder given.")
    text = replace_block(text, "rows", row_table(rows, values))
    text = replace_block(text, "power", power_block(adc, display(args.adc) if adc else None))
    text = replace_block(text, "lock", lock_block(adc, display(args.adc) if adc else None))
    text = replace_block(text, "noise", noise_block(model, display(model_run) if model else None))
    text = replace_block(text, "mismatch", mismatch_block(dnl, display(args.dnl) if dnl else None,
                                                          trio, display(args.trio) if trio else None))
    figures = []
    for png, caption in plots:
        if png is None:
            figures.append(f"- {caption}")
        else:
            rel = Path(png).resolve().relative_to(path.resolve().parent) if Path(png).resolve().is_relative_to(
                path.resolve().parent) else Path(png).resolve()
            figures += [f"![{png.stem}]({rel})", "", f"*{caption} Generated by tools/datasheet.py.*", ""]
    text = replace_block(text, "plots", "\n".join(figures) if plots else "No plot in these runs.")
    path.write_text(text)
    for png, _ in plots:
        if png is not None:
            print(f"wrote {png}")
    print(f"wrote {path}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)

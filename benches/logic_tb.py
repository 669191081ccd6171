#!/usr/bin/env python3
"""logic_tb: the back-end's self-checking bench and reset test in Icarus Verilog.

Compiles rtl/tidora_backend.sv with tb/tidora_backend_tb.sv once for each top module, in $SIGNOFF_DIR (a
temporary folder when unset), runs each with vvp and prints `failures = N` and `unknown_outputs = N`.
Exits non-zero when a tool is missing, a compile or a run fails or times out, or a result line is
missing or garbled.
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "tidora_backend.sv", ROOT / "tb" / "tidora_backend_tb.sv"]
# top module, the figure it prints, and a count it must print above zero (so a bench that ran nothing fails)
TOPS = [("tidora_backend_tb", "failures", "checks"), ("tidora_backend_reset_tb", "unknown_outputs", "samples")]
TIMEOUT_S = 300


def parse_count(log, name):
    """N from the one line `name = N` of a log (N a whole number); ValueError if it is missing, repeated or garbled."""
    values = [m.group(1) for m in re.finditer(rf"^{re.escape(name)}\s*=(.*)$", log, re.MULTILINE)]
    if len(values) != 1:
        raise ValueError(f"expected one line '{name} = N', found {len(values)}")
    if not re.fullmatch(r"\s*\d+\s*", values[0]):
        raise ValueError(f"garbled line '{name} ={values[0]}'")
    return int(values[0])


def run(cmd, log):
    with open(log, "w") as f:
        proc = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT_S)
        f.write(proc.stdout)
    if proc.returncode != 0:
        sys.stderr.write(proc.stdout)
        raise RuntimeError(f"{cmd[0]} exited with {proc.returncode} (log {log})")
    return proc.stdout


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} not found on PATH")
    for src in SOURCES:
        if not src.is_file():
            raise RuntimeError(f"missing source {src}")
    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_tb_"))
    work.mkdir(parents=True, exist_ok=True)
    figures = []
    for top, figure, count in TOPS:
        image = work / f"{top}.vvp"
        run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(s) for s in SOURCES],
            work / f"{top}.compile.log")
        log = run(["vvp", "-n", str(image)], work / f"{top}.log")
        for line in log.splitlines():
            if line.startswith(("FAIL", "UNKNOWN", "ERROR")):
                sys.stderr.write(line + "\n")
        if parse_count(log, count) == 0:
            raise RuntimeError(f"{top} made no {count}")
        figures.append((figure, parse_count(log, figure)))
    for figure, value in figures:
        print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as err:
        sys.exit(f"logic_tb: {err}")

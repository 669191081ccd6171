#!/usr/bin/env python3
"""Transistor count of a subcircuit, flattened through the project's blocks and the kit's standard cells."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}


def read_subcircuits(paths):
    subckts, name = {}, None
    for path in paths:
        lines = Path(path).read_text().splitlines()
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            words = line.split(";")[0].split()
            if not words:
                continue
            head = words[0].lower()
            if head == ".subckt":
                name = words[1].lower()
                subckts[name] = []
            elif head == ".ends":
                name = None
            elif name and head.startswith("x"):
                model = next((w.lower() for w in reversed(words) if "=" not in w), None)
                subckts[name].append(model)
    return subckts


def count(subckts, name, memo=None):
    memo = {} if memo is None else memo
    if name in memo:
        return memo[name]
    total = 0
    for model in subckts.get(name, []):
        if model in MOS:
            total += 1
        elif model in subckts:
            total += count(subckts, model, memo)
    memo[name] = total
    return total


def main():
    top = sys.argv[1] if len(sys.argv) > 1 else "tidora"
    subckts = read_subcircuits(sorted((ROOT / "spice").glob("*.spice")) + [STDCELLS])
    if top not in subckts:
        sys.exit(f"no subcircuit {top}")
    for name in sorted(n for n in subckts if n.startswith("tidora")):
        print(f"{name}: {count(subckts, name)}")


if __name__ == "__main__":
    main()

"""Writes values.json beside it: the constraint and pulse-width tables of three cells at
tt_025C_1v80 from the committed Liberty samples (lib/), one arc of each searched bench kind, as the
searches before the seeded ones wrote them. Run once from the project root at commit 561a5ac's
samples: python3 tests/cases/search/make_values.py. The test SearchValues.* reads the file."""
import json
import os
import re

CORNER = "tt_025C_1v80"
# cell -> [(pin, related_pin, timing_type, when)]: one arc of each bench kind of the cell
ARCS = {
    "sky130_fd_sc_hd__dlxtp_1": [("D", "GATE", "setup_falling", ""), ("D", "GATE", "hold_falling", ""),
                                 ("GATE", "GATE", "min_pulse_width", "")],
    "sky130_fd_sc_hd__dlclkp_1": [("GATE", "CLK", "setup_rising", ""), ("GATE", "CLK", "hold_rising", ""),
                                  ("CLK", "CLK", "min_pulse_width", "")],
    "sky130_fd_sc_hd__edfxtp_1": [("DE", "CLK", "setup_rising", "!D&Q"), ("D", "CLK", "hold_rising", "DE"),
                                  ("CLK", "CLK", "min_pulse_width", "")],
}


def numbers(text):
    return [float(x) for x in text.split(",")]


def groups(text):
    """(pin, related_pin, timing_type, when, table, index_1, index_2, values) of every constraint table"""
    out = []
    pin = None
    for m in re.finditer(r'pin \("(\w+)"\)|timing \(\)\s*\{(.*?)\n {12}\}', text, re.S):
        if m.group(1):
            pin = m.group(1)
            continue
        body = m.group(2)
        attr = dict(re.findall(r'(\w+) : "([^"]*)";', body))
        for t in re.finditer(r'(rise_constraint|fall_constraint) \("?\w*"?\) \{(.*?)\}', body, re.S):
            tb = t.group(2)
            i1 = re.search(r'index_1\s*\("([^"]*)"\)', tb)
            i2 = re.search(r'index_2\s*\("([^"]*)"\)', tb)
            vals = [numbers(v) for v in re.findall(r'"([^"]*)"', re.search(r'values\s*\((.*?)\);', tb, re.S).group(1))]
            out.append(dict(pin=pin, related_pin=attr.get("related_pin", ""), timing_type=attr.get("timing_type", ""),
                            when=attr.get("when", ""), table=t.group(1), index_1=numbers(i1.group(1)),
                            index_2=numbers(i2.group(1)) if i2 else [], values=vals))
    return out


def main():
    cells = {}
    for cell, arcs in ARCS.items():
        with open(os.path.join("lib", CORNER, cell + ".lib")) as f:
            gs = groups(f.read())
        cells[cell] = [g for g in gs if (g["pin"], g["related_pin"], g["timing_type"], g["when"]) in arcs]
        found = {(g["pin"], g["related_pin"], g["timing_type"], g["when"]) for g in cells[cell]}
        if found != set(arcs):
            raise SystemExit(f"{cell}: arcs not in the sample: {set(arcs) - found}")
    out = {"generated_by": "tests/cases/search/make_values.py", "corner": CORNER,
           "source": "lib/ at commit 561a5ac (make run 2026-12-21T12:31:57Z-9440e9667b1c-6cores)", "cells": cells}
    with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "values.json"), "w") as f:
        json.dump(out, f, indent=1)
        f.write("\n")


if __name__ == "__main__":
    main()

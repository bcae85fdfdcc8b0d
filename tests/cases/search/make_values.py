"""Writes values.json beside it: the constraint and pulse-width tables of three cells at
tt_025C_1v80, one arc of each searched bench kind, as searches without a seed give them. The test
SearchValues.* reads the file. Run from the project root with decor built (build/cmake/decor):
python3 tests/cases/search/make_values.py.

dlxtp_1 and dlclkp_1 are read from the Liberty samples of commit 561a5ac (make run
2026-12-21T12:31:57Z-9440e9667b1c-6cores), whose tables came from the searches before the seeded ones.
edfxtp_1 keeps the index values of its 561a5ac sample and takes every entry from one `decor point`
run of commit 8e46058, which searches each entry alone with no seed (run
2026-12-22T17:18:00Z-8e46058e6df2-8cores), to ten decimals as the Liberty writer prints them."""
import json
import os
import re
import subprocess
import tempfile

CORNER = "tt_025C_1v80"
SAMPLES = "561a5ac"
DECOR = "build/cmake/decor"
# cell -> [(pin, related_pin, timing_type, when)]: one arc of each bench kind of the cell
ARCS = {
    "sky130_fd_sc_hd__dlxtp_1": [("D", "GATE", "setup_falling", ""), ("D", "GATE", "hold_falling", ""),
                                 ("GATE", "GATE", "min_pulse_width", "")],
    "sky130_fd_sc_hd__dlclkp_1": [("GATE", "CLK", "setup_rising", ""), ("GATE", "CLK", "hold_rising", ""),
                                  ("CLK", "CLK", "min_pulse_width", "")],
    "sky130_fd_sc_hd__edfxtp_1": [("DE", "CLK", "setup_rising", "!D&Q"), ("D", "CLK", "hold_rising", "DE"),
                                  ("CLK", "CLK", "min_pulse_width", "")],
}
# cells whose entries come from `decor point` rather than the sample
SEARCHED = {"sky130_fd_sc_hd__edfxtp_1"}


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


def arc_name(g):
    name = "/".join((g["pin"], g["related_pin"], g["timing_type"]))
    return name + "/" + g["when"] if g["when"] else name


def points(cell, tables):
    """Every entry of the tables from one `decor point` run: (arc, index) -> table -> value, run id"""
    entries = []
    for g in tables:
        for x1 in g["index_1"]:
            for x2 in g["index_2"] or [None]:
                e = arc_name(g) + "@" + repr(x1) + ("" if x2 is None else "," + repr(x2))
                if e not in entries:
                    entries.append(e)
    with tempfile.TemporaryDirectory(prefix="decor-search-values-") as tmp:
        corners = os.path.join(tmp, "corners.toml")
        subprocess.run([DECOR, "corners", "--out", corners, "--report", os.path.join(tmp, "corners.md")],
                       check=True, stdout=subprocess.DEVNULL)
        args = [DECOR, "point", "--cell", cell, "--corner", CORNER, "--corners", corners,
                "--run-root", os.path.join(tmp, "run")]
        for e in entries:
            args += ["--entry", e]
        lines = subprocess.run(args, check=True, stdout=subprocess.PIPE, text=True).stdout.splitlines()
    out = {}
    runs = set()
    for line in lines:
        j = json.loads(line)
        out[(j["arc"], tuple(j["at"]))] = j["values"]
        runs.add(j["run_id"])
    if len(out) != len(entries) or len(runs) != 1:
        raise SystemExit(f"{cell}: decor point gave {len(out)} of {len(entries)} entries, runs {sorted(runs)}")
    return out, runs.pop()


def main():
    cells = {}
    sources = {}
    for cell, arcs in ARCS.items():
        text = subprocess.run(["git", "show", f"{SAMPLES}:lib/{CORNER}/{cell}.lib"], check=True,
                              stdout=subprocess.PIPE, text=True).stdout
        cells[cell] = [g for g in groups(text) if (g["pin"], g["related_pin"], g["timing_type"], g["when"]) in arcs]
        found = {(g["pin"], g["related_pin"], g["timing_type"], g["when"]) for g in cells[cell]}
        if found != set(arcs):
            raise SystemExit(f"{cell}: arcs not in the sample: {set(arcs) - found}")
        sources[cell] = f"lib/ at commit {SAMPLES} (make run 2026-12-21T12:31:57Z-9440e9667b1c-6cores)"
        if cell not in SEARCHED:
            continue

        # the sample's index values, every entry searched again without a seed
        found, run_id = points(cell, cells[cell])
        for g in cells[cell]:
            def value(*at):
                return float(f"{found[(arc_name(g), at)][g['table']]:.10f}")
            if g["index_2"]:
                g["values"] = [[value(x1, x2) for x2 in g["index_2"]] for x1 in g["index_1"]]
            else:
                g["values"] = [[value(x1) for x1 in g["index_1"]]]
        sources[cell] = (f"index values from lib/ at commit {SAMPLES}, entries from decor point without a seed "
                         f"(run {run_id})")

    out = {"generated_by": "tests/cases/search/make_values.py", "corner": CORNER, "source": sources, "cells": cells}
    with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "values.json"), "w") as f:
        json.dump(out, f, indent=1)
        f.write("\n")


if __name__ == "__main__":
    main()

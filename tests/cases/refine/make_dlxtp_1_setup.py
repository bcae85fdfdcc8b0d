"""Writes dlxtp_1_setup_falling.json beside it: dlxtp_1's D/GATE/setup_falling fall_constraint at
tt_085C_1v50 as commit 9440e96 wrote it on the kit's 3x3 grid (lib/tt_085C_1v50/), with the values
`decor point` simulates at the centre of every grid cell, the middle of every cell edge, and two
more points on the grid line GATE = 0.5 ns. Run from the project root after building:
python3 tests/cases/refine/make_dlxtp_1_setup.py. The test RefineCase.* reads the file."""
import json
import os
import re
import subprocess

COMMIT = "9440e96"
CORNER = "tt_085C_1v50"
CELL = "sky130_fd_sc_hd__dlxtp_1"
ARC = "D/GATE/setup_falling"


def numbers(text):
    return [float(x) for x in text.split(",")]


def written_table():
    text = subprocess.run(["git", "show", f"{COMMIT}:lib/{CORNER}/{CELL}.lib"], check=True,
                          capture_output=True, text=True).stdout
    for m in re.finditer(r'timing \(\)\s*\{(.*?)\n {12}\}', text, re.S):
        body = m.group(1)
        if 'related_pin : "GATE"' not in body or 'timing_type : "setup_falling"' not in body:
            continue
        t = re.search(r'fall_constraint \("?\w*"?\) \{(.*?)\}', body, re.S).group(1)
        i1 = numbers(re.search(r'index_1\s*\("([^"]*)"\)', t).group(1))
        i2 = numbers(re.search(r'index_2\s*\("([^"]*)"\)', t).group(1))
        rows = [numbers(v) for v in re.findall(r'"([^"]*)"', re.search(r'values\s*\((.*?)\);', t, re.S).group(1))]
        return i1, i2, rows
    raise SystemExit(f"{COMMIT}: no {ARC} group in {CELL} at {CORNER}")


def main():
    i1, i2, rows = written_table()
    mid = lambda ix: [0.5 * (a + b) for a, b in zip(ix, ix[1:])]
    points = [(x1, x2) for x1 in mid(i1) for x2 in mid(i2)]
    points += [(x1, g2) for x1 in mid(i1) for g2 in i2]
    points += [(g1, x2) for g1 in i1 for x2 in mid(i2)]
    points += [(0.5, 0.1325), (0.5, 0.3775)]
    cmd = ["build/cmake/decor", "point", "--cell", CELL, "--corner", CORNER, "--run-root", "build/case-refine"]
    for x1, x2 in points:
        cmd += ["--entry", f"{ARC}@{x1!r},{x2!r}"]
    out = subprocess.run(cmd, check=True, capture_output=True, text=True).stdout
    simulated = []
    run_id = None
    for line in out.splitlines():
        if not line.startswith("{"):
            continue
        r = json.loads(line)
        run_id = r["run_id"]
        simulated.append({"x1": r["at"][0], "x2": r["at"][1], "value": r["values"]["fall_constraint"]})
    if len(simulated) != len(points):
        raise SystemExit(f"decor point gave {len(simulated)} values for {len(points)} points")
    doc = {
        "note": f"Written by tests/cases/refine/make_dlxtp_1_setup.py: {CELL} {ARC} fall_constraint at {CORNER} "
                f"as commit {COMMIT} wrote it, and decor point's values (ns) of run {run_id}.",
        "index_1": i1, "index_2": i2, "values": rows, "simulated": simulated,
    }
    path = os.path.join(os.path.dirname(__file__), "dlxtp_1_setup_falling.json")
    with open(path, "w") as f:
        json.dump(doc, f, indent=1)
        f.write("\n")


if __name__ == "__main__":
    main()

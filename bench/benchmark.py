#!/usr/bin/env python3
"""DECOR benchmark: counted run tables of every listed cell from its char and verify runs, 2-core
runs of each bench kind's slowest point and of one fresh cell, and a projection for the
specification's cells. It writes reports/benchmark.md, opens results read only, and makes its
replays and fresh runs in a temporary folder that it removes afterwards."""

import argparse
import datetime
import json
import math
import os
import re
import shutil
import sqlite3
import statistics
import subprocess
import sys
import tempfile
import time

try:
    import tomllib
except ImportError:  # Python < 3.11
    tomllib = None

CHAR_KINDS = ["delay", "gate_delay", "setup_reference", "setup", "hold", "pulse_reference", "pulse",
              "gating_reference", "gating_setup", "gating_hold", "gating_pulse_reference", "gating_pulse",
              "flop_delay", "flop_reference", "flop_setup", "flop_hold", "flop_pulse_reference", "flop_pulse",
              "capacitance"]
# the flip-flops' kinds (src/bench/flop.cpp, base_point / p.bench)
FLOP_KINDS = ["flop_delay", "flop_reference", "flop_setup", "flop_hold", "flop_pulse_reference", "flop_pulse"]
KINDS = CHAR_KINDS + ["verify"]
# The specification's six cells (CI's fixed, named set; architecture section 7).
SPEC_CELLS = ["sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__sdlclkp_2", "sky130_fd_sc_hd__dlxtp_1",
              "sky130_fd_sc_hd__sdfxtp_1", "sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__dfrtp_4"]
BUDGET_MIN = 25.0        # the budget for the library on 2 cores
CI_BUDGET_MIN = 45.0     # all of .ci/run on 2 cores (architecture section 7)
SPEC_LIMIT_MIN = 60.0    # what the specification allows


# ------------------------------------------------------------------------------------------ helpers

def sh(cmd):
    try:
        return subprocess.run(cmd, capture_output=True, text=True, check=False).stdout.rstrip()
    except OSError:
        return ""


def utc_now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")


def loadavg():
    try:
        with open("/proc/loadavg") as f:
            return " ".join(f.read().split()[:3])
    except OSError:
        return "n/a"


def read_toml(path):
    with open(path, "rb") as f:
        data = f.read()
    if tomllib:
        return tomllib.loads(data.decode())
    raise SystemExit("benchmark: Python 3.11 or later is needed (tomllib)")


def fmt_s(x, nd=2):
    return "-" if x is None else f"{x:.{nd}f}"


def shown_args():
    """The command's options as run, without output paths (no machine path in the report)."""
    out, skip = [], False
    for x in sys.argv[1:]:
        if skip:
            skip = False
            continue
        if x in ("--json", "--report"):
            skip = True
            continue
        if x.startswith(("--json=", "--report=")):
            continue
        out.append(x)
    return (" " + " ".join(out)) if out else ""


def md_table(head, rows, align=None):
    align = align or ["l"] + ["r"] * (len(head) - 1)
    out = ["| " + " | ".join(head) + " |",
           "|" + "|".join(("---:" if a == "r" else ":---") for a in align) + "|"]
    for r in rows:
        out.append("| " + " | ".join(str(c) for c in r) + " |")
    return "\n".join(out)


# ---------------------------------------------------------------------- 1. counted run table

def load_rows(db, run_id=None):
    con = sqlite3.connect(f"file:{db}?mode=ro", uri=True)
    try:
        q = "SELECT key, bench, converged, sim_seconds, run_id FROM results"
        rows = con.execute(q).fetchall()
    finally:
        con.close()
    return [dict(key=r[0], bench=r[1], converged=r[2], sim=r[3] or 0.0, run_id=r[4]) for r in rows]


def run_ids(db):
    con = sqlite3.connect(f"file:{db}?mode=ro", uri=True)
    try:
        return {r[0] for r in con.execute("SELECT DISTINCT run_id FROM results")}
    finally:
        con.close()


def latest_run_id(run_root, cells, corners):
    """The newest run id stored for any listed (cell, corner): the make's (ids start with UTC time)."""
    ids = set()
    for cell in cells:
        for c in corners:
            db = os.path.join(run_root, c, cell, "results.sqlite")
            if os.path.exists(db):
                ids |= run_ids(db)
    return max(ids) if ids else None


def counted_run(run_root, cell, corner, run_id=None):
    """Rows of run run_id of (cell, corner) (None: the latest in the file) and its stats.json.

    A results file keeps rows of every run whose keys differ (another code hash, another deck); only
    the named run's rows are counted. None when the file holds no row of that run."""
    d = os.path.join(run_root, corner, cell)
    db, sj = os.path.join(d, "results.sqlite"), os.path.join(d, "stats.json")
    if not os.path.exists(db):
        return None
    stats = json.load(open(sj)) if os.path.exists(sj) else {}
    rows = load_rows(db)
    ids = sorted({r["run_id"] for r in rows})
    rid = run_id if run_id is not None else (ids[-1] if ids else None)
    used = [r for r in rows if r["run_id"] == rid]
    if not used:
        return None
    per = {}
    for k in KINDS + sorted({r["bench"] for r in used} - set(KINDS)):
        rs = [r for r in used if r["bench"] == k]
        if not rs:
            continue
        s = sum(r["sim"] for r in rs)
        slow = max(rs, key=lambda r: r["sim"])
        per[k] = dict(n=len(rs), sum=s, mean=s / len(rs), max=slow["sim"], slow_key=slow["key"],
                      failed=sum(1 for r in rs if not r["converged"]))
    stats_from_run = stats.get("run_id") == rid and stats.get("simulated", 0) > 0
    return dict(cell=cell, corner=corner, db=db, run_id=rid, rows=len(used), other_rows=len(rows) - len(used),
                other_ids=[i for i in ids if i != rid], per=per, stats=stats,
                stats_from_run=stats_from_run)


# ------------------------------------------------------------------ runs per constraint entry

# bench kinds (of an arc's declaration) whose entries are searched: setup, hold and pulse width
SEARCH_KINDS = ["setup", "hold", "pulse_width", "clock_gate_setup", "clock_gate_hold", "clock_gate_pulse",
                "flop_setup", "flop_hold", "flop_pulse"]


def nearest_rank(xs, q):
    """The q-th percentile (0 < q <= 100) by nearest rank: the least value with at least q% of the
    values at or below it. Fails on no values or a q outside (0, 100]."""
    if not xs:
        raise ValueError("percentile of no values")
    if not 0 < q <= 100:
        raise ValueError(f"percentile {q} outside (0, 100]")
    s = sorted(xs)
    return s[max(1, math.ceil(q / 100 * len(s))) - 1]


def load_entries(run_root, cell, corner, run_id):
    """The worker's entries.json (src/app/app.cpp) of run run_id, or the reason there is none."""
    path = os.path.join(run_root, corner, cell, "entries.json")
    if not os.path.exists(path):
        return None, "no entries.json"
    with open(path) as f:
        j = json.load(f)
    if j.get("run_id") != run_id:
        return None, f"entries.json of run {j.get('run_id')}"
    for e in j["entries"]:
        for k in ("bench", "role", "points", "repeats"):
            if k not in e:
                raise SystemExit(f"benchmark: {path}: an entry without {k}")
    return j["entries"], ""


def entry_counts(entries):
    """Per bench kind: the points of each searched entry (grid and refined) and of each checked
    point, and how many checked points their bracket at the bound settled."""
    out = {}
    for e in entries:
        if e["bench"] not in SEARCH_KINDS:
            continue
        k = out.setdefault(e["bench"], dict(entry=[], grid=[], refined=[], check=[], bracket=0))
        if e["role"] == "check":
            k["check"].append(e["points"])
            k["bracket"] += 1 if e.get("checked") else 0
        elif e["role"] in ("grid", "refined"):
            k["entry"].append(e["points"])
            k[e["role"]].append(e["points"])
        else:
            raise SystemExit(f"benchmark: entry role {e['role']} unknown")
    return out


# ------------------------------------------------------------------ process runs with rusage

def run_group(cmds, outdir, tag, env=None):
    """Starts every command at once, reaps each with os.wait4: wall, CPU seconds, peak RSS (the
    process and the children it waited for), stdout."""
    procs = {}
    for i, cmd in enumerate(cmds):
        out = open(os.path.join(outdir, f"{tag}-{i}.out"), "w")
        err = open(os.path.join(outdir, f"{tag}-{i}.err"), "w")
        t0 = time.monotonic()
        p = subprocess.Popen(cmd, stdout=out, stderr=err, env=env)
        procs[p.pid] = dict(i=i, p=p, t0=t0, out=out, err=err)
    res = [None] * len(cmds)
    while procs:
        pid, status, ru = os.wait4(-1, 0)
        if pid not in procs:
            continue
        e = procs.pop(pid)
        t1 = time.monotonic()
        e["p"].returncode = os.waitstatus_to_exitcode(status)
        e["out"].close()
        e["err"].close()
        text = open(e["out"].name).read()
        res[e["i"]] = dict(rc=e["p"].returncode, wall=t1 - e["t0"], cpu=ru.ru_utime + ru.ru_stime,
                           maxrss_kb=ru.ru_maxrss, stdout=text,
                           stderr=open(e["err"].name).read()[-2000:])
    return res


def pinned(cores, cmd):
    return ["taskset", "-c", cores] + cmd


# --------------------------------------------------------------- 2. slowest point per bench kind

def slowest_points(runs, cells, corner):
    """Each bench kind's row with the largest stored sim_seconds at corner, over the cells."""
    slow = {}
    for cell in cells:
        r = runs.get(cell, {}).get(corner)
        if not r:
            continue
        for k, v in r["per"].items():
            if k == "verify":   # verify's rows are in another file
                continue
            if k not in slow or v["max"] > slow[k]["max"]:
                slow[k] = dict(cell=cell, db=r["db"], key=v["slow_key"], max=v["max"])
    order = [k for k in KINDS if k in slow] + sorted(set(slow) - set(KINDS))
    return {k: slow[k] for k in order}


def copy_db(src, dst):
    """A copy of a results file read read-only (decor replay opens its file for writing)."""
    s = sqlite3.connect(f"file:{src}?mode=ro", uri=True)
    d = sqlite3.connect(dst)
    try:
        s.backup(d)
    finally:
        d.close()
        s.close()


def replay_slowest(decor, slow, cores, tmp):
    kinds = list(slow)
    copies = {}
    for k in kinds:
        src = slow[k]["db"]
        if src not in copies:
            copies[src] = os.path.join(tmp, f"replay-{len(copies)}.sqlite")
            copy_db(src, copies[src])
    jobs = {k: [decor, "replay", "--db", copies[slow[k]["db"]], "--key", slow[k]["key"]] for k in kinds}
    out = {k: {} for k in kinds}

    def parse(r):
        try:
            return json.loads(r["stdout"].strip().splitlines()[-1])
        except (ValueError, IndexError):
            return {}

    # Two at a time, both cores busy as in CI; an odd last kind runs beside the first kind again
    # (that partner's figures are not kept).
    for a in range(0, len(kinds), 2):
        pair = kinds[a:a + 2]
        cmds = [pinned(cores, jobs[k]) for k in pair]
        filler = len(pair) == 1 and len(kinds) > 1
        if filler:
            cmds.append(pinned(cores, jobs[kinds[0]]))
        rs = run_group(cmds, tmp, f"pair{a}")
        for k, r in zip(pair, rs):
            partner = [x for x in pair if x != k] or ([kinds[0]] if filler else [])
            out[k]["pair"] = dict(r, j=parse(r), partner=partner)
    # Once alone.
    for k in kinds:
        r = run_group([pinned(cores, jobs[k])], tmp, f"alone-{k}")[0]
        out[k]["alone"] = dict(r, j=parse(r))
    return out


# ------------------------------------------------------------------ 3. fresh whole-cell runs

def fresh_char(decor, cell, corners, corners_file, cores, tmp, tag, env):
    cmds, dirs = [], []
    for c in corners:
        root = os.path.join(tmp, f"{tag}-{c}")
        dirs.append(root)
        # one session, so that its stats.json holds the whole run (the projection adds a session's
        # start-up a restart_after points itself)
        cmds.append(pinned(cores, [decor, "char", "--cell", cell, "--corner", c, "--corners",
                                   corners_file, "--run-root", os.path.join(root, "run"),
                                   "--out-root", os.path.join(root, "cells"), "--restart-after", "1000000"]))
    rs = run_group(cmds, tmp, tag, env=env)
    out = []
    for c, root, r in zip(corners, dirs, rs):
        sj = os.path.join(root, "run", c, cell, "stats.json")
        db = os.path.join(root, "run", c, cell, "results.sqlite")
        stats = json.load(open(sj)) if os.path.exists(sj) else {}
        per = {}
        if os.path.exists(db):
            for row in load_rows(db):
                d = per.setdefault(row["bench"], dict(n=0, sum=0.0))
                d["n"] += 1
                d["sum"] += row["sim"]
        lib_ok = os.path.exists(os.path.join(root, "cells", c, cell + ".lib"))
        out.append(dict(r, corner=c, stats=stats, per=per, lib_written=lib_ok))
    return out


# --------------------------------------------------------------- 4. the kit's arc structure

TOK = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|\\\n|[{}();:,]|[^\s{}();:,"]+', re.S)


def cell_block(text, cell):
    m = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text)
    if not m:
        return None
    j, depth = m.end(), 1
    while depth:
        ch = text[j]
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
        elif ch == '"':
            j = text.index('"', j + 1)
        j += 1
    return text[m.start():j]


def parse_groups(text):
    """A small Liberty group reader: groups with simple and complex attributes."""
    toks = [t for t in TOK.findall(text) if not t.startswith("/*") and t != "\\\n"]
    root = dict(type="root", name="", attrs={}, kids=[])
    stack, i, n = [root], 0, len(toks)
    while i < n:
        t = toks[i]
        if t == "}":
            stack.pop()
            i += 1
        elif t == ";":
            i += 1
        elif i + 1 < n and toks[i + 1] == ":":
            k, vals = i + 2, []
            while toks[k] != ";":
                vals.append(toks[k].strip('"'))
                k += 1
            stack[-1]["attrs"][t] = " ".join(vals)
            i = k + 1
        elif i + 1 < n and toks[i + 1] == "(":
            k, args = i + 2, []
            while toks[k] != ")":
                if toks[k] != ",":
                    args.append(toks[k].strip('"'))
                k += 1
            k += 1
            if k < n and toks[k] == "{":
                g = dict(type=t, name=",".join(args), attrs={}, kids=[])
                stack[-1]["kids"].append(g)
                stack.append(g)
                i = k + 1
            else:
                stack[-1]["attrs"][t] = args
                i = k
        else:
            i += 1
    return root["kids"][0]


def dims(table):
    def n(a):
        v = table["attrs"].get(a)
        return len(v[0].split(",")) if v else 0
    return n("index_1"), n("index_2")


def arc_structure(cell_group):
    """Counts what the benches characterise, from the kit's groups (indices only, never values)."""
    s = dict(delay7=0, edge7=0, setup_tables=0, hold_tables=0, ref_tables=0, pulse_tables=0,
             input_pins=0, groups=[])
    setup_like = set()
    hold_like = []
    for pin in cell_group["kids"]:
        if pin["type"] != "pin":
            continue
        if pin["attrs"].get("direction") == "input":
            s["input_pins"] += 1
        for t in pin["kids"]:
            if t["type"] != "timing":
                continue
            tt = t["attrs"].get("timing_type", "combinational")
            rel = t["attrs"].get("related_pin", "")
            when = t["attrs"].get("when", "")
            tabs = [k for k in t["kids"] if k["type"].endswith(("_rise", "_fall", "_transition",
                                                                "_constraint"))]
            if any(k["type"] == "cell_rise" or k["type"] == "cell_fall" for k in tabs) and \
                    any(dims(k) == (7, 7) for k in tabs):
                if tt.startswith("combinational"):
                    s["delay7"] += 1
                    kind = "delay"
                else:
                    s["edge7"] += 1
                    kind = "gate_delay"
                s["groups"].append((pin["name"], rel, tt, kind, len(tabs)))
            elif tt.startswith(("setup", "recovery", "hold", "removal")):
                ct = [k for k in tabs if k["type"].endswith("_constraint") and dims(k) == (3, 3)]
                edge = tt.split("_", 1)[1] if "_" in tt else ""
                for k in ct:
                    sig = (pin["name"], rel, edge, when, k["type"])
                    if tt.startswith(("setup", "recovery")):
                        s["setup_tables"] += 1
                        setup_like.add(sig)
                    else:
                        s["hold_tables"] += 1
                        hold_like.append(sig)
                s["groups"].append((pin["name"], rel, tt, "setup" if tt.startswith(("setup", "recovery"))
                                    else "hold", len(ct)))
            elif tt == "min_pulse_width":
                pt = [k for k in tabs if k["type"].endswith("_constraint")]
                s["pulse_tables"] += len(pt)
                s["groups"].append((pin["name"], rel, tt, "pulse", len(pt)))
    # One reference table set per constrained (pin, related pin, edge, when, table); a hold table with
    # a setup twin shares its references (the same points, read from the cache).
    s["ref_tables"] = len(setup_like) + sum(1 for h in hold_like if h not in setup_like)
    return s


# units of each bench kind for a cell's structure; the clock gate's and the flops' searches count
# against the same kit tables as the latch's (setup_rising/hold_rising tables of the enable pins, or
# of the flop's data pins against CLK), the flops' CLK->Q against the kit's rising_edge groups
def units(s):
    return dict(delay=s["delay7"], gate_delay=s["edge7"], setup_reference=s["ref_tables"],
                setup=s["setup_tables"], hold=s["hold_tables"], pulse_reference=s["pulse_tables"],
                pulse=s["pulse_tables"], gating_reference=s["ref_tables"], gating_setup=s["setup_tables"],
                gating_hold=s["hold_tables"], gating_pulse_reference=s["pulse_tables"],
                gating_pulse=s["pulse_tables"], flop_delay=s["edge7"], flop_reference=s["ref_tables"],
                flop_setup=s["setup_tables"], flop_hold=s["hold_tables"], flop_pulse_reference=s["pulse_tables"],
                flop_pulse=s["pulse_tables"], capacitance=s["input_pins"],
                verify=s["delay7"] + s["edge7"] + s["setup_tables"] + s["hold_tables"] + s["pulse_tables"])


UNIT_NAME = dict(delay="7x7 group (combinational)", gate_delay="7x7 group (edge, clear, preset)",
                 setup_reference="reference table set", setup="3x3 setup/recovery table",
                 hold="3x3 hold/removal table", pulse_reference="pulse-width table",
                 pulse="pulse-width table", gating_reference="reference table set",
                 gating_setup="3x3 setup table (enable pin)", gating_hold="3x3 hold table (enable pin)",
                 gating_pulse_reference="pulse-width table", gating_pulse="pulse-width table",
                 flop_delay="7x7 group (edge, clear, preset)", flop_reference="reference table set",
                 flop_setup="3x3 setup/recovery table", flop_hold="3x3 hold/removal table",
                 flop_pulse_reference="pulse-width table", flop_pulse="pulse-width table",
                 capacitance="input pin",
                 verify="table group checked by decor verify (7x7 group, constraint table, pulse table)")


def lpt_makespan(jobs, cores):
    load = [0.0] * cores
    for j in sorted(jobs, reverse=True):
        load[load.index(min(load))] += j
    return max(load)


# ------------------------------------------------------------------------------------- main

# ------------------------------------------------------------------ CI runs: sign-off and faults

SECTION_RE = re.compile(r"^== (.*) \(at (\d+) s\)$")


def ci_run_figures(clone, log):
    """Figures of one `.ci/run`: section start times from its output, and each planted fault's
    parts from signoff's folder in the clone (file times, build.log's own lines)."""
    sections, total = [], None
    with open(log) as f:
        for line in f:
            line = line.rstrip("\n")
            m = SECTION_RE.match(line)
            if m:
                sections.append((m.group(1), int(m.group(2))))
            m = re.match(r"^CI: (\d+) s$", line)
            if m:
                total = int(m.group(1))
    if total is None:
        raise SystemExit(f"{log}: no 'CI: N s' line (the run did not end)")
    spans = {}
    for i, (name, at) in enumerate(sections):
        end = sections[i + 1][1] if i + 1 < len(sections) else total
        spans[name] = end - at
    out = os.path.join(clone, "build", "signoff", "decor")
    with open(os.path.join(out, "report.json")) as f:
        report = json.load(f)
    faults_s = report["checks"]["faults"]["seconds"]
    report_t = os.stat(os.path.join(out, "report.json")).st_mtime
    start = report_t - faults_s
    faults = []
    for name in sorted(os.listdir(os.path.join(out, "faults"))):
        d = os.path.join(out, "faults", name)
        if not os.path.isdir(d):
            continue
        # a fault with its own command ends with command.log, one that signoff checks with run.log
        last = "command.log" if os.path.exists(os.path.join(d, "command.log")) else "run.log"
        t = {k: os.stat(os.path.join(d, f)).st_mtime
             for k, f in (("patch.log.cmd", "patch.log.cmd"), ("patch.log", "patch.log"), ("build.log", "build.log"),
                          ("run.log", last))}
        build_text = open(os.path.join(d, "build.log")).read()
        fig = dict(name=name, copy=t["patch.log.cmd"] - start, patch=t["patch.log"] - t["patch.log.cmd"],
                   build=t["build.log"] - t["patch.log"], check=t["run.log"] - t["build.log"],
                   total=t["run.log"] - start, compile=None, cell=None, derived=False,
                   hits=None, misses=None, sim=None, load=None, runs=None)
        m = re.search(r"make (?:cell|arcs): compile (\d+) s, characterisation(?: and merge)? (\d+) s", build_text)
        if m:
            fig["compile"], fig["cell"] = int(m.group(1)), int(m.group(2))
        m = re.search(r": (\d+) simulated, \d+ cached, ([\d.]+) s simulator, ([\d.]+) s load", build_text)
        if m:
            fig["runs"], fig["sim"], fig["load"] = int(m.group(1)), float(m.group(2)), float(m.group(3))
            if fig["compile"] is None:
                fig["cell"] = fig["sim"] + fig["load"]
                fig["compile"] = fig["build"] - fig["cell"]
                fig["derived"] = True
        m = re.search(r"^  Hits:\s+(\d+) / (\d+)", build_text, re.M)
        if m:
            fig["hits"] = f"{m.group(1)} of {m.group(2)}"
        m = re.search(r"^  Misses:\s+(\d+) / (\d+)", build_text, re.M)
        if m:
            fig["misses"] = f"{m.group(1)} of {m.group(2)}"
        faults.append(fig)
    run_id = None
    libs = os.path.join(clone, "build", "lib")
    for f_ in sorted(os.listdir(libs)) if os.path.isdir(libs) else []:
        m = re.search(r"\*\s+Run (\S+)\.", open(os.path.join(libs, f_)).read())
        if m:
            run_id = m.group(1)
            break
    return dict(run_id=run_id, total=total, sections=spans, faults=faults, faults_check=faults_s)


def ci_section(runs):
    L = ["## 6. CI on 2 cores: the sign-off section and each planted fault's parts", ""]
    L.append("Each run is a clean clone's `.ci/run` with an empty HOME, pinned with `taskset` to the two "
             "cores its row gives (0,1 where none is given) on this 8-core machine while other work used "
             "the other cores. Section times are the spans between the section lines `.ci/run` prints; "
             "the library column is the section that characterises CI's cells afresh. A fault's parts "
             "come from signoff's folder in the clone (`build/signoff/decor/faults/NAME/`): copy is from "
             "the start of the faults check (report.json's time less its seconds) to the patch command, "
             "so it holds the wait for a free core where signoff runs two faults at a time; build is "
             "`make cell` (compile, then the cell at tt_025C_1v80 and the merge) or `make arcs` "
             "(compile, then CI's partial cells from the copied cache); check is signoff's own run in "
             "the copy, or the fault's own command. File times have a 1 s resolution. Recorded by "
             "`python3 bench/benchmark.py --ci-run LABEL=CLONE:LOG[:CORES]`, kept in "
             "reports/ci-runs.json.")
    L.append("")
    head = ["run", "commit run id", "cores", ".ci/run s", "build and tests s", "library s", "sign-off s"]
    rows = []
    for label, r in runs.items():
        sp = r["sections"]
        def sec(prefix):
            for k, v in sp.items():
                if k.startswith(prefix):
                    return str(v)
            return "not run"
        library = sec("the library")
        rows.append([label, f"`{r['run_id']}`", r.get("cores", "0,1"), str(r["total"]), sec("build and unit tests"),
                     library if library != "not run" else sec("CI's set"), sec("sign-off")])
    L.append(md_table(head, rows))
    L.append("")
    head = ["run", "fault", "total s", "copy s", "patch s", "build s", "of which compile s",
            "of which cell and merge s", "runs of the cell", "compile cache hits", "misses", "check s"]
    rows = []
    for label, r in runs.items():
        for f_ in r["faults"]:
            rows.append([label, f_["name"], f"{f_['total']:.0f}", f"{f_['copy']:.0f}", f"{f_['patch']:.0f}",
                         f"{f_['build']:.0f}",
                         (f"{f_['compile']:.0f}" + (" (derived)" if f_["derived"] else "")) if f_["compile"] is not None else "not recorded",
                         f"{f_['cell']:.0f}" if f_["cell"] is not None else "not recorded",
                         str(f_["runs"]) if f_["runs"] is not None else "not recorded",
                         f_["hits"] or "no compile cache", f_["misses"] or "-", f"{f_['check']:.0f}"])
    L.append(md_table(head, rows))
    L.append("")
    if any(f_["derived"] for r in runs.values() for f_ in r["faults"]):
        L.append("(derived): that build printed no compile time; it is the build span less the cell's "
                 "simulator and load seconds from its `decor char` line, so it also holds the worker's "
                 "start-up and the merge.")
        L.append("")
    return L


def side_state_counts(config_dir, cell):
    """Side states a delay arc measures per entry, from the cell's declaration."""
    try:
        decl = read_toml(os.path.join(config_dir, "cells", cell + ".toml"))
    except OSError:
        return []
    return [len(x.get("side_states", [])) or 1 for x in decl.get("arc", [])
            if x.get("bench") in ("delay", "flop_delay")]


def declared_flop_tables(config_dir, cell):
    """A flop's declared setup and hold tables: each flop_setup / flop_hold arc gives a
    rise_constraint and a fall_constraint table (one a data edge; src/bench/flop.cpp)."""
    try:
        decl = read_toml(os.path.join(config_dir, "cells", cell + ".toml"))
    except OSError:
        return None
    arcs = decl.get("arc", [])
    return dict(setup=2 * sum(1 for x in arcs if x.get("bench") == "flop_setup"),
                hold=2 * sum(1 for x in arcs if x.get("bench") == "flop_hold"))


def short(cell):
    return cell.replace("sky130_fd_sc_hd__", "")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--cell", default="sky130_fd_sc_hd__dlxtp_1", help="the cell of the fresh runs (section 3)")
    ap.add_argument("--rate-cell", default="sky130_fd_sc_hd__edfxtp_1",
                    help="the measured cell whose runs per kit table unit and seconds per run the projected "
                         "cells take (a flop: the projected dfrtp_4 is one)")
    ap.add_argument("--run-id", default=None, help="the make's run id (default: the newest stored)")
    ap.add_argument("--corners-file", default="build/corners.toml")
    ap.add_argument("--config-dir", default="config")
    ap.add_argument("--run-root", default="build/run")
    ap.add_argument("--verify-root", default="build/verify-run", help="decor verify's run folders")
    ap.add_argument("--verify-run-id", default=None,
                    help="decor verify's run (make verify) whose own rows are counted; rows it copied from "
                         "char's results keep char's run id and are not its cost (default: the newest run "
                         "id in the verify run folders that started after the make's)")
    ap.add_argument("--decor", default="build/cmake/decor")
    ap.add_argument("--slow-corner", default="ss_125C_1v60")
    ap.add_argument("--busy-corner", default="tt_085C_1v50",
                    help="the second worker of the both-cores-busy fresh run")
    ap.add_argument("--cores", default="0,1", help="taskset core list of the 2-core runs")
    ap.add_argument("--no-replay", action="store_true")
    ap.add_argument("--no-fresh", action="store_true")
    ap.add_argument("--no-busy", action="store_true", help="skip the both-cores-busy fresh run")
    ap.add_argument("--repeat", type=int, default=1,
                    help="fresh runs (alone, then both cores busy) repeated this many times")
    ap.add_argument("--keep", action="store_true", help="keep the temporary run folder")
    ap.add_argument("--report", default="reports/benchmark.md")
    ap.add_argument("--json", default=None, help="also write the raw figures as JSON here")
    ap.add_argument("--ci-run", action="append", default=[], metavar="LABEL=CLONE:LOG[:CORES]",
                    help="record a clean clone's .ci/run (its folder and saved output) in reports/ci-runs.json")
    ap.add_argument("--ci-runs", default="reports/ci-runs.json")
    ap.add_argument("--before-run-root", default=None,
                    help="run folders of an earlier make whose runs an entry and simulator minutes are shown beside")
    ap.add_argument("--before-run-id", default=None, help="that make's run id")
    ap.add_argument("--ci-section-only", action="store_true",
                    help="rewrite only section 6 of the report from reports/ci-runs.json")
    a = ap.parse_args()

    # recorded CI runs: section 6
    ci_runs = {}
    if os.path.exists(a.ci_runs):
        with open(a.ci_runs) as f:
            ci_runs = json.load(f)
    for spec in a.ci_run:
        label, _, where = spec.partition("=")
        clone, _, rest = where.partition(":")
        log, _, cores = rest.partition(":")
        if not (label and clone and log):
            raise SystemExit(f"--ci-run {spec}: not LABEL=CLONE:LOG[:CORES]")
        ci_runs[label] = ci_run_figures(clone, log)
        if cores:
            ci_runs[label]["cores"] = cores
    if a.ci_run:
        with open(a.ci_runs, "w") as f:
            json.dump(ci_runs, f, indent=1)
            f.write("\n")
    if a.ci_section_only:
        with open(a.report) as f:
            text = f.read()
        cut = text.find("## 6. CI on 2 cores")
        body = (text if cut < 0 else text[:cut]).rstrip("\n") + "\n\n"
        with open(a.report, "w") as f:
            f.write(body + "\n".join(ci_section(ci_runs)))
        print(f"wrote section 6 of {a.report}")
        return 0

    machine_cores = os.cpu_count()
    ncores = len(a.cores.split(","))
    commit = sh(["git", "rev-parse", "--short=12", "HEAD"]) or "no-git"
    dirty = [l for l in sh(["git", "status", "--porcelain"]).splitlines()
             if not l[3:].startswith(("bench/", "reports/"))]
    bench_run_id = f"{utc_now()}-{commit}-{machine_cores}cores"
    bin_time = datetime.datetime.fromtimestamp(os.path.getmtime(a.decor), datetime.timezone.utc) \
        .strftime("modified %Y-%m-%dT%H:%M:%SZ")
    load_before = loadavg()
    topo = []
    for c in a.cores.split(","):
        try:
            topo.append(open(f"/sys/devices/system/cpu/cpu{c}/topology/thread_siblings_list").read().strip())
        except OSError:
            topo.append("?")
    t_start = time.monotonic()

    corners = [c for c in read_toml(a.corners_file)["corner"]]
    corner_names = [c["name"] for c in corners]
    ccfg = read_toml(os.path.join(a.config_dir, "corners.toml"))
    cell_list = read_toml(os.path.join(a.config_dir, "cells.toml"))["cells"]
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("benchmark: PDK_ROOT is not set (the kit's Liberty gives the arc structure)")
    index_corner = corners[0].get("index_corner", "tt_025C_1v80")
    restart_after = 4000
    m = re.search(r"restart_after\s*=\s*(\d+)", open("src/app/app.cpp").read()) \
        if os.path.exists("src/app/app.cpp") else None
    if m:
        restart_after = int(m.group(1))

    # 1. counted run tables: every listed cell with rows of the make's run id
    make_id = a.run_id or latest_run_id(a.run_root, cell_list, corner_names)
    if make_id is None:
        raise SystemExit(f"benchmark: no results under {a.run_root}; run make first")
    # decor verify's run: a separate make, so a run id of its own. A point whose key char already
    # stored is copied from char's results file into verify's (src/bench/runner.cpp): the copy keeps
    # char's run id and sim_seconds, so only the rows of verify's own run id are verify's cost.
    verify_id = a.verify_run_id
    if verify_id is None:
        later = set()
        for cell in cell_list:
            for c in corner_names:
                db = os.path.join(a.verify_root, c, cell, "results.sqlite")
                if os.path.exists(db):
                    later |= {i for i in run_ids(db) if i and i > make_id}
        verify_id = max(later) if later else None
    runs = {}        # cell -> corner -> counted run
    for cell in cell_list:
        for c in corner_names:
            r = counted_run(a.run_root, cell, c, make_id)
            if not r:
                continue
            runs.setdefault(cell, {})[c] = r
            # decor verify's own runs of the written library, all of its benches as one kind
            v = counted_run(a.verify_root, cell, c, verify_id) if verify_id else None
            if v and v["per"]:
                n = sum(x["n"] for x in v["per"].values())
                tot = sum(x["sum"] for x in v["per"].values())
                slow = max(v["per"].values(), key=lambda x: x["max"])
                r["per"]["verify"] = dict(n=n, sum=tot, mean=tot / n, max=slow["max"], slow_key=slow["slow_key"],
                                          failed=sum(x["failed"] for x in v["per"].values()),
                                          run_id=v["run_id"],
                                          by_kind={k: (x["n"], x["sum"]) for k, x in v["per"].items()})
                vrows = load_rows(v["db"])
                r["verify_copied"] = sum(1 for x in vrows if x["run_id"] == make_id)
                r["verify_other"] = len(vrows) - v["rows"] - r["verify_copied"]
    measured = [c for c in cell_list if c in runs]
    unlisted = [c for c in cell_list if c not in runs]
    # runs per constraint entry of this make and, where named, of an earlier one (the before)
    if bool(a.before_run_root) != bool(a.before_run_id):
        raise SystemExit("benchmark: --before-run-root and --before-run-id go together")
    counts, counts_missing = {}, []          # run label -> (cell, corner) -> kind -> counts
    before_runs = {}
    for label, root, rid in [("after", a.run_root, make_id)] + \
            ([("before", a.before_run_root, a.before_run_id)] if a.before_run_root else []):
        for cell in cell_list:
            for c in corner_names:
                if label == "before":
                    br = counted_run(root, cell, c, rid)
                    if br:
                        before_runs.setdefault(cell, {})[c] = br
                ents, why = load_entries(root, cell, c, rid)
                if ents is None:
                    counts_missing.append(f"{label}: {short(cell)} at {c} ({why})")
                    continue
                counts.setdefault(label, {})[(cell, c)] = entry_counts(ents)
    if not a.no_fresh and (a.cell not in runs or a.slow_corner not in runs[a.cell]):
        raise SystemExit(f"benchmark: no results of run {make_id} for {a.cell} at {a.slow_corner} (the fresh "
                         f"run's stored twin); run make first, or --no-fresh")
    if a.rate_cell not in runs:
        raise SystemExit(f"benchmark: no results of run {make_id} for the rate cell {a.rate_cell} (--rate-cell)")
    print(f"benchmark {bench_run_id}: make run {make_id}: " +
          "; ".join(f"{short(x)} at {', '.join(runs[x])}" for x in measured), flush=True)

    tmp = tempfile.mkdtemp(prefix="decor-bench-")
    env = dict(os.environ, DECOR_RUN_ID=bench_run_id)
    replay = None
    slow_pts = slowest_points(runs, measured, a.slow_corner)
    alones, busies = [], []   # one entry a repetition; a busy entry is a list of workers
    try:
        # 2. slowest point of each kind at the slow corner, over the measured cells
        if not a.no_replay:
            print("replaying the slowest point of each bench kind (pairs, then alone)", flush=True)
            replay = replay_slowest(a.decor, slow_pts, a.cores, tmp)
        # 3. fresh whole-cell run(s)
        if not a.no_fresh:
            for rep_i in range(1, a.repeat + 1):
                print(f"[{rep_i}/{a.repeat}] fresh run of {a.cell} at {a.slow_corner}, alone on cores "
                      f"{a.cores}", flush=True)
                alones.append(fresh_char(a.decor, a.cell, [a.slow_corner], a.corners_file, a.cores,
                                         tmp, f"alone{rep_i}", env)[0])
                if not a.no_busy and a.busy_corner in corner_names:
                    print(f"[{rep_i}/{a.repeat}] fresh run at {a.slow_corner} and {a.busy_corner} "
                          f"together on cores {a.cores}", flush=True)
                    busies.append(fresh_char(a.decor, a.cell, [a.slow_corner, a.busy_corner],
                                             a.corners_file, a.cores, tmp, f"busy{rep_i}", env))
    finally:
        if a.keep:
            print(f"kept {tmp}")
        else:
            shutil.rmtree(tmp, ignore_errors=True)
    load_after = loadavg()
    bench_wall = time.monotonic() - t_start

    # 4. projection
    lib_path = os.path.join(pdk_root, ccfg["pdk"], "libs.ref", ccfg["library"], "lib",
                            f"{ccfg['library']}__{index_corner}.lib")
    lib_label = f"$PDK_ROOT/{ccfg['pdk']}/libs.ref/{ccfg['library']}/lib/{ccfg['library']}__{index_corner}.lib"
    text = open(lib_path).read()
    struct = {}
    for cell in SPEC_CELLS + [x for x in measured if x not in SPEC_CELLS]:
        blk = cell_block(text, cell)
        if blk is None:
            raise SystemExit(f"benchmark: {lib_label} has no cell {cell}")
        struct[cell] = arc_structure(parse_groups(blk))
    src = a.rate_cell
    fc = a.cell       # the fresh runs' cell
    src_units = units(struct[src])
    pcorners = list(runs[src])   # the projection's corners: where the rate source has a counted run

    def rates_of(cell, rr=None):
        """Runs per kit table unit and mean seconds per run of a measured cell, per corner and kind,
        from its counted runs (rr: another make's; default this one's); verify's from its own rows of
        verify's run (none: 0)."""
        u = units(struct[cell])
        rt, mn = {}, {}
        for c in pcorners:
            r = (rr or runs)[cell][c]
            rt[c], mn[c] = {}, {}
            for k in CHAR_KINDS + ["verify"]:
                n = r["per"].get(k, {}).get("n", 0)
                rt[c][k] = n / u[k] if u[k] else 0.0
                mn[c][k] = r["per"].get(k, {}).get("mean", 0.0)
        return rt, mn

    # Rates per unit and seconds per run of the rate source, per corner, from its counted runs.
    rate, mean = rates_of(src)
    # verify's rates: the source cell's own rows of verify's run
    vsrc = {c: runs[src][c]["per"]["verify"] for c in pcorners if "verify" in runs[src][c]["per"]}

    # Per-worker costs outside the simulator, from the fresh 2-core run when it exists.
    fresh_alone = alones[0] if alones else None
    fr_measured = [f for b in busies for f in b if f["stats"]] or [f for f in alones if f["stats"]]
    if fr_measured:
        # The costliest of the fresh runs, both cores busy when that run exists (as under make -j 2).
        per_run_over = max(max(0.0, f["stats"]["wall_seconds"] - f["stats"]["load_seconds"] -
                               f["stats"]["sim_seconds"]) / max(1, f["stats"]["simulated"]) for f in fr_measured)
        fixed = max(f["wall"] - (f["stats"]["wall_seconds"] - f["stats"]["load_seconds"]) for f in fr_measured)
        fixed_src = ("fresh 2-core runs with both cores busy" if busies else "fresh 2-core run alone") + \
            ": process wall minus the loop, the larger"
    else:
        # a stored worker of one session (its stats.json covers the whole run): the fresh runs'
        # cell first, then the rate source, then the others
        cand = [(x, c) for x in [fc, src] + measured if x in runs
                for c in [a.slow_corner] + list(runs[x]) if c in runs[x]]
        sx, sc = next(((x, c) for x, c in cand if runs[x][c]["stats_from_run"] and
                       runs[x][c]["stats"].get("simulated") == runs[x][c]["rows"]), (None, None))
        if sc is None:
            raise SystemExit(f"benchmark: no stats.json of run {make_id} of a whole worker and no fresh run")
        st = runs[sx][sc]["stats"]
        per_run_over = max(0.0, st["wall_seconds"] - st["load_seconds"] - st["sim_seconds"]) / max(1, st["simulated"])
        fixed = st["load_seconds"]
        fixed_src = f"stored run of {short(sx)} at {sc}: load seconds only (no process start)"

    def worker_secs(sim, nruns):
        return sim + nruns * per_run_over + fixed * max(1, math.ceil(nruns / restart_after))

    def project(rt, mn, rr=None):
        pr = {}   # (cell, corner) -> runs and simulator seconds per kind, worker seconds, source
        for cell in SPEC_CELLS:
            u = units(struct[cell])
            for c in pcorners:
                own = (rr or runs).get(cell, {}).get(c)
                if own:
                    rk = {k: v["n"] for k, v in own["per"].items() if k != "verify"}
                    sk = {k: v["sum"] for k, v in own["per"].items() if k != "verify"}
                else:
                    rk = {k: rt[c][k] * u[k] for k in CHAR_KINDS if rt[c][k] * u[k]}
                    sk = {k: rk[k] * mn[c][k] for k in rk}
                nruns = sum(rk.values())
                if own and "verify" in own["per"]:
                    vr, vs, vmeas = own["per"]["verify"]["n"], own["per"]["verify"]["sum"], True
                else:
                    vr = rt[c]["verify"] * u["verify"]
                    vs, vmeas = vr * mn[c]["verify"], False
                pr[(cell, c)] = dict(runs=rk, sim=sk, nruns=nruns, total=worker_secs(sum(sk.values()), nruns),
                                     measured=bool(own), vruns=vr, vsim=vs, vmeasured=vmeas)
        return pr

    def spans(pr):
        # make: one worker a (cell, corner); make verify: one `decor verify --cell` a (cell, corner),
        # after make
        vw = {(x, c): worker_secs(pr[(x, c)]["vsim"], pr[(x, c)]["vruns"])
              for x in SPEC_CELLS for c in pcorners if pr[(x, c)]["vruns"]}
        cm = lpt_makespan([v["total"] for v in pr.values()], ncores)
        vm = lpt_makespan(list(vw.values()), ncores) if vw else 0.0
        return vw, cm, vm

    proj = project(rate, mean)
    char_workers = [v["total"] for v in proj.values()]
    vworkers, char_make, ver_make = spans(proj)
    makespan = char_make + ver_make
    # the earlier make's char workers the same way (its rate source its own), verify as this one's
    before = None
    if before_runs:
        if any(c not in before_runs.get(src, {}) for c in pcorners):
            raise SystemExit(f"benchmark: the before run has no rows of {short(src)} at every corner")
        # the before run's counts at this run's mean seconds a run of each kind (cell and corner),
        # so that the machine's load during either make does not enter the comparison
        at_after = {}
        for x, per_c in before_runs.items():
            for c, br in per_c.items():
                per = {}
                for k, v in br["per"].items():
                    m = runs.get(x, {}).get(c, {}).get("per", {}).get(k, {}).get("mean", v["mean"])
                    per[k] = dict(v, sum=v["n"] * m, mean=m)
                at_after.setdefault(x, {})[c] = dict(br, per=per)
        bproj = project(*rates_of(src, at_after), at_after)
        bchar = lpt_makespan([v["total"] for v in bproj.values()], ncores)
        before = dict(proj=bproj, char_make=bchar, makespan=bchar + ver_make,
                      runs=sum(v["nruns"] for v in bproj.values()),
                      cpu=sum(v["total"] for v in bproj.values()))
    total_cpu = sum(char_workers) + sum(vworkers.values())
    ideal = total_cpu / ncores
    all_kinds = [k for k in CHAR_KINDS if any(k in v["runs"] for v in proj.values())] + \
        sorted({k for v in proj.values() for k in v["runs"]} - set(CHAR_KINDS))
    by_kind = {k: sum(v["sim"].get(k, 0.0) for v in proj.values()) for k in all_kinds}
    runs_by_kind = {k: sum(v["runs"].get(k, 0.0) for v in proj.values()) for k in all_kinds}
    by_kind["verify"] = sum(v["vsim"] for v in proj.values())
    runs_by_kind["verify"] = sum(v["vruns"] for v in proj.values())
    total_runs = sum(runs_by_kind.values())
    # 2-core factor: the same points, fresh with both cores busy, against stored.
    factors = []   # one a repetition
    for b in busies:
        fresh_sum = stored_sum = 0.0
        for fb in b:
            if fb["stats"].get("sim_seconds") and fb["corner"] in runs[fc]:
                fresh_sum += fb["stats"]["sim_seconds"]
                stored_sum += sum(v["sum"] for k, v in runs[fc][fb["corner"]]["per"].items() if k != "verify")
        if stored_sum:
            factors.append(fresh_sum / stored_sum)

    def scaled(fac):
        cm = lpt_makespan([v["total"] + (fac - 1) * sum(v["sim"].values()) for v in proj.values()], ncores)
        vm = lpt_makespan([t + (fac - 1) * proj[k]["vsim"] for k, t in vworkers.items()], ncores) if vworkers else 0.0
        return cm + vm

    def char_sum(cell, c):
        return sum(v["sum"] for k, v in runs[cell][c]["per"].items() if k != "verify")

    # ---------------------------------------------------------------------------- report
    L = []
    w = L.append
    w("# DECOR benchmark: run table, 2-core runs and projection (design review R8)")
    w("")
    w(f"Generated by `python3 bench/benchmark.py{shown_args()}`; not edited by hand. Benchmark run "
      f"`{bench_run_id}` (UTC time, commit, the machine's core count).")
    w(f"Machine: {machine_cores} cores; the 2-core runs are pinned with `taskset -c {a.cores}`. "
      f"Load average before / after: {load_before} / {load_after} (other work on the machine was "
      f"not stopped, so it may share cores {a.cores}). Thread siblings of the pinned cores as the "
      f"system shows them: {'; '.join(topo)} (no shared physical core visible; how the virtual "
      f"cores map to the host is not). Benchmark wall time {bench_wall / 60:.1f} min.")
    if dirty:
        w(f"The work tree differed from the commit in {len(dirty)} path(s) outside bench/ and reports/ "
          f"({', '.join(l[3:] for l in dirty[:4])}{', ...' if len(dirty) > 4 else ''}); the binary is "
          f"`{a.decor}` as built ({bin_time}).")
    w("")
    w(f"Counted runs: `make`'s run `{make_id}`" +
      (f"; `make verify`'s run `{verify_id}`" if verify_id else "; no verify run after it") +
      ". Measured cells (rows of the make's run): " +
      "; ".join(f"{x} at {', '.join(runs[x])}" for x in measured) + "." +
      (f" Listed in config/cells.toml without rows of that run: {', '.join(unlisted)}." if unlisted else ""))
    w("")
    w("## 1. Counted run tables")
    w("")
    vnote = [f"{short(x)} at {c}" for x in measured for c in runs[x] if "verify" in runs[x][c]["per"]]
    vmiss = [f"{short(x)} at {c}" for x in measured for c in runs[x] if "verify" not in runs[x][c]["per"]]
    vroot = a.verify_root.rstrip("/").split("/")[-1]
    w("Points (transient runs) and simulator seconds per bench kind, from each (cell, corner)'s "
      "results.sqlite, rows of the counted run only. Seconds are the wall time of each `tran` as the "
      "worker measured it under `make` (unpinned, beside the other workers). The constraint, gating, "
      "flop and pulse kinds hold the grid refinement's entries, its checks at the refinement points and "
      "the checks at the held-out points. The clock gates' "
      "kinds: gating_reference (the enable held high, the clock's whole GCLK pulse), gating_setup and "
      "gating_hold (the enable against CLK's rising edge, GCLK watched for a whole pulse or no glitch), "
      "gating_pulse_reference and gating_pulse (the narrowest CLK pulses). The flops' kinds: flop_delay "
      "(CLK->Q after an init edge, Q rising and falling in one run, each side state of the arc), "
      "flop_reference (the data edge far before or after CLK: the reference CLK->Q and Q slew of a CLK "
      "slew and data edge), flop_setup and flop_hold (the data pin against CLK's rising edge, Q judged "
      "for CLK->Q pushout within 1.10x the reference or for staying still), flop_pulse_reference and "
      "flop_pulse (CLK's narrowest high and low pulses, per data edge).")
    if verify_id:
        w(f"The row verify is `decor verify`'s run `{verify_id}` ({vroot}), counted apart from the all row: "
          f"only the points verify simulated itself, its rows of that run id. A point whose key char "
          f"had stored is copied from char's results file into verify's (src/bench/runner.cpp) with "
          f"char's run id and sim_seconds; those copies cost verify no simulation and are shown apart "
          f"(verify, read from char), not counted. Verify rows of this run: " +
          ("every measured (cell, corner)" if vnote and not vmiss else (", ".join(vnote) if vnote else "none")) +
          "." +
          (f" No verify rows of this run: {', '.join(vmiss)}." if vmiss else "") +
          (f" The verify run started before the make's run `{make_id}`: it checked an earlier library."
           if verify_id < make_id else ""))
    else:
        w(f"Verify was not run after this make ({vroot} holds no run id later than `{make_id}`; "
          f"--verify-run-id names one).")
    w("")
    for cell in measured:
        cr = runs[cell]
        cs = list(cr)
        kinds = [k for k in CHAR_KINDS if any(k in r["per"] for r in cr.values())] + \
            sorted({k for r in cr.values() for k in r["per"]} - set(KINDS))
        w(f"### {cell}")
        w("")
        head = ["bench kind"] + [f"{c} n" for c in cs] + [f"{c} sum s" for c in cs] + [f"{c} mean s" for c in cs]
        rows = []
        for k in kinds:
            rows.append([k] + [cr[c]["per"].get(k, {}).get("n", 0) for c in cs] +
                        [fmt_s(cr[c]["per"].get(k, {}).get("sum")) for c in cs] +
                        [fmt_s(cr[c]["per"].get(k, {}).get("mean"), 3) for c in cs])
        rows.append(["verify (own runs)"] + [cr[c]["per"]["verify"]["n"] if "verify" in cr[c]["per"]
                                             else "not run" for c in cs] +
                    [fmt_s(cr[c]["per"].get("verify", {}).get("sum")) for c in cs] +
                    [fmt_s(cr[c]["per"].get("verify", {}).get("mean"), 3) for c in cs])
        if any("verify" in cr[c]["per"] for c in cs):
            rows.append(["verify, read from char (not counted)"] +
                        [cr[c].get("verify_copied", "-") if "verify" in cr[c]["per"] else "-" for c in cs] +
                        ["-" for c in cs] + ["-" for c in cs])
        rows.append(["**all of char**"] + [cr[c]["rows"] for c in cs] + [fmt_s(char_sum(cell, c)) for c in cs] +
                    [fmt_s(char_sum(cell, c) / max(1, cr[c]["rows"]), 3) for c in cs])
        w(md_table(head, rows))
        w("")
        ss = side_state_counts(a.config_dir, cell)
        if any(n > 1 for n in ss):
            w(f"The delay (or CLK->Q) arc measures {', '.join(str(n) for n in ss)} side states an entry (its "
              f"declaration's side_states): a 7x7 group is {', '.join(str(49 * n) for n in ss)} points "
              f"before refinement.")
            w("")
    rows = []
    for cell in measured:
        for c, r in runs[cell].items():
            s = r["stats"]
            fail = sum(v["failed"] for k, v in r["per"].items() if k != "verify")
            if r["stats_from_run"]:
                last = "" if s.get("simulated") == r["rows"] else " (last session)"
                rows.append([short(cell), c, f"{s.get('simulated')}{last}", s.get("cached"),
                             fmt_s(s.get("load_seconds")), fmt_s(s.get("sim_seconds"), 1) + last,
                             fmt_s(s.get("wall_seconds"), 1) + last,
                             f"{s.get('peak_rss_kb', 0) / 1024:.0f}", fail, r["other_rows"]])
            else:
                rows.append([short(cell), c, "- (no stats.json of this run)", "-", "-", "-", "-", "-", fail,
                             r["other_rows"]])
    w("Each worker's stats.json (the same run id):")
    w("")
    w(md_table(["cell", "corner", "simulated", "cache hits", "load s", "sim s", "worker wall s", "peak RSS MB",
                "not converged", "rows of other runs (not counted)"], rows, ["l", "l"] + ["r"] * 8))
    w("")
    for cell in measured:
        for c, r in runs[cell].items():
            if r["stats"] and not r["stats_from_run"]:
                w(f"{short(cell)} at {c}: stats.json names run `{r['stats'].get('run_id')}`, not the counted one.")
            elif r["stats_from_run"] and r["stats"].get("simulated") != r["rows"]:
                w(f"{short(cell)} at {c}: the worker restarted its session after {restart_after} points; "
                  f"stats.json holds the last session only ({r['stats'].get('simulated')} simulated, its "
                  f"cache hits are the earlier sessions' points), the results file {r['rows']} rows of the "
                  f"run. The counted rows are the whole worker's.")
    vother = [f"{short(x)} at {c} {runs[x][c]['verify_other']}" for x in measured for c in runs[x]
              if runs[x][c].get("verify_other")]
    if vother:
        w("Rows of other runs in verify's results files (earlier verify runs or an earlier make's copies; "
          "not counted): " + "; ".join(vother) + ".")
    cells_root = os.path.join(os.path.dirname(a.run_root.rstrip("/")) or ".", "cells")
    left = []
    for cell in measured:
        for c in runs[cell]:
            lf = os.path.join(cells_root, c, cell + ".left-out")
            if os.path.exists(lf):
                left += [l.strip() for l in open(lf) if l.strip()]
    if left:
        w("Tables the workers left out of the library (their runs are counted above): " +
          "; ".join(f"`{l}`" for l in left) + ".")
    w("Mean simulator seconds a run over all kinds: " +
      "; ".join(f"{short(x)} " + ", ".join(f"{char_sum(x, c) / max(1, runs[x][c]['rows']):.3f} s at {c}"
                                           for c in runs[x]) for x in measured) +
      ". The architecture's cost model (section 7) set about 0.12 s a run as the target.")
    w("Cache hits inside a fresh run are repeated points: the hold tables read the setup tables' "
      "reference points.")
    w("")

    w("### Runs per constraint entry")
    w("")
    w("From each worker's entries.json (written by `decor char`): the points each searched entry and each "
      "checked point asked for that were new to its worker, which is what a fresh run simulates; a point "
      "asked for again (a reference shared by two tables or entries) counts once, at the first entry "
      "that asked. An entry is one grid point of one table (grid: the kit's grid; refined: a point a "
      "refinement round added), its reference included where it was new; a pulse-width entry holds "
      "its data edges. A checked point is one refinement or held-out point of a table's check; its "
      "bracket at the bound "
      "settles it, or it is searched to 1 ps. Median and 90th percentile (nearest rank) of each "
      "bench kind at each corner" + (f"; before: `make`'s run `{a.before_run_id}`." if before_runs else "."))
    w("")
    labels = ["before", "after"] if "before" in counts else ["after"]
    rows = []
    for k in SEARCH_KINDS:
        for c in corner_names:
            cells_row = []
            for lab in labels:
                xs = [p for (x, cc), kc in counts.get(lab, {}).items() if cc == c and k in kc for p in kc[k]["entry"]]
                cells_row += [str(len(xs)), f"{statistics.median(xs):g}" if xs else "-",
                              f"{nearest_rank(xs, 90):g}" if xs else "-"]
            if any(v not in ("0", "-") for v in cells_row):
                rows.append([k, c] + cells_row)
    w(md_table(["bench kind", "corner"] + [f"{lab} {h}" for lab in labels for h in ("entries", "median", "p90")],
               rows, ["l", "l"] + ["r"] * (3 * len(labels))))
    w("")
    rows = []
    for k in SEARCH_KINDS:
        for c in corner_names:
            cells_row = []
            for lab in labels:
                kcs = [kc[k] for (x, cc), kc in counts.get(lab, {}).items() if cc == c and k in kc]
                xs = [p for kc in kcs for p in kc["check"]]
                br = sum(kc["bracket"] for kc in kcs)
                cells_row += [str(len(xs)), f"{statistics.median(xs):g}" if xs else "-",
                              f"{sum(xs) / len(xs):.2f}" if xs else "-", str(br)]
            if any(v not in ("0", "-") for v in cells_row):
                rows.append([k, c] + cells_row)
    w("Checked points of the gate (a point settled by its bracket at the bound is 'bracket'; the rest "
      "were searched):")
    w("")
    w(md_table(["bench kind", "corner"] + [f"{lab} {h}" for lab in labels for h in ("points", "median", "mean",
                                                                                   "bracket")],
               rows, ["l", "l"] + ["r"] * (4 * len(labels))))
    w("")
    if counts_missing:
        w("Workers without counts of the named run (left out of the tables above): " + "; ".join(counts_missing) + ".")
        w("")

    w(f"## 2. Slowest point of each bench kind at {a.slow_corner}, 2 cores")
    w("")
    if replay:
        w(f"Each kind's row with the largest stored sim_seconds at {a.slow_corner} over the measured cells "
          f"({', '.join(short(x) for x in measured if a.slow_corner in runs[x])}), re-run by `decor replay` "
          f"(fresh process and session, no cache; from a copy of the results file) under "
          f"`taskset -c {a.cores}`: two at a time (both cores busy) and once alone. RSS is the process's "
          f"peak (ru_maxrss).")
        w("")
        rows = []
        for k, v in replay.items():
            p, al = v["pair"], v["alone"]
            rows.append([k, short(slow_pts[k]["cell"]), fmt_s(slow_pts[k]["max"], 3),
                         fmt_s(p["j"].get("sim_seconds"), 3), fmt_s(al["j"].get("sim_seconds"), 3),
                         fmt_s(p["j"].get("load_seconds")), fmt_s(al["j"].get("load_seconds")),
                         fmt_s(p["wall"], 1), fmt_s(al["wall"], 1),
                         f"{max(p['maxrss_kb'], al['maxrss_kb']) / 1024:.0f}",
                         al["j"].get("time_points", "-"),
                         "yes" if p["j"].get("converged") and al["j"].get("converged") else "NO"])
        w(md_table(["bench kind", "cell", "stored s", "sim s (pair)", "sim s (alone)", "load s (pair)",
                    "load s (alone)", "process wall s (pair)", "process wall s (alone)",
                    "peak RSS MB", "time points", "converged"], rows, ["l", "l"] + ["r"] * 10))
        w("")
        pairs = sorted({tuple(sorted([k] + v["pair"]["partner"])) for k, v in replay.items()})
        diffs = [v["pair"]["j"].get("sim_seconds", 0) / v["alone"]["j"]["sim_seconds"] - 1
                 for v in replay.values() if v["alone"]["j"].get("sim_seconds")]
        w("Pairs run together: " + "; ".join(" + ".join(p) for p in pairs) +
          (f" ({list(replay)[-1]} beside a second {list(replay)[0]}, whose figures are not kept)"
           if len(replay) % 2 and len(replay) > 1 else "") + ". One sample each, on a machine that was "
          f"not quiet: pair against alone ranged from {100 * min(diffs):+.0f}% to {100 * max(diffs):+.0f}%; "
          "single points do not resolve a 2-core effect, section 3 does, over whole workers.")
        bad = [k for k, v in replay.items() if v["alone"]["rc"] or v["pair"]["rc"]]
        if bad:
            w("Replays that failed (exit status not 0): " + ", ".join(bad) + ".")
    else:
        w("Not run (--no-replay).")
    w("")

    w(f"## 3. Fresh run of the whole cell, 2 cores, empty cache")
    w("")
    if fresh_alone:
        rows = []

        def frow(label, f):
            s = f["stats"]
            return [label, f["corner"], s.get("simulated", "-"), fmt_s(s.get("sim_seconds"), 1),
                    fmt_s(s.get("load_seconds")), fmt_s(s.get("wall_seconds"), 1), fmt_s(f["wall"], 1),
                    fmt_s(f["cpu"], 1), f"{s.get('peak_rss_kb', 0) / 1024:.0f}",
                    f"{f['maxrss_kb'] / 1024:.0f}",
                    "written" if f["lib_written"] and f["rc"] == 0 else f"rc {f['rc']}, left out"]
        for i, al in enumerate(alones):
            tag = f" #{i + 1}" if len(alones) > 1 else ""
            rows.append(frow("alone" + tag, al))
            for f in (busies[i] if i < len(busies) else []):
                rows.append(frow("both cores busy" + tag, f))
        w(f"`taskset -c {a.cores} {a.decor} char --cell {a.cell} --corner ...` into a temporary run "
          f"folder (removed afterwards), run id `{bench_run_id}`. Alone: one worker; both cores busy: "
          f"{a.slow_corner} and {a.busy_corner} started together on the same two cores. Only "
          f"{short(a.cell)} is run fresh; " + (", ".join(short(x) for x in measured if x != a.cell) or "no other cell") +
          " were not.")
        w("")
        w(md_table(["run", "corner", "simulated", "sim s", "load s", "loop wall s", "process wall s",
                    "process CPU s", "worker peak RSS MB", "process tree peak RSS MB", "Liberty"], rows))
        w("")
        stored = runs[fc][a.slow_corner]
        w(f"Stored run of {short(fc)} at {a.slow_corner}: {stored['rows']} points, "
          f"{char_sum(fc, a.slow_corner):.1f} s simulator. Process wall minus the characterisation loop "
          f"(model load plus start-up: reading the kit's Liberty, LEF and netlist) is {fixed:.1f} s a "
          f"worker; other loop overhead {per_run_over * 1000:.1f} ms a point.")
        mism = {k: (fresh_alone["per"].get(k, {}).get("n", 0), stored["per"].get(k, {}).get("n", 0))
                for k in CHAR_KINDS}
        mism = {k: v for k, v in mism.items() if v[0] != v[1]}
        if mism:
            w("Point counts of the fresh run differ from the stored run (the binary or declarations "
              "changed since): " + ", ".join(f"{k} {x} vs {y}" for k, (x, y) in mism.items()) + ".")
        else:
            w("The fresh run simulated the same number of points per kind as the stored run.")
        sims = [al["stats"].get("sim_seconds", 0) for al in alones]
        if len(sims) > 1:
            w(f"The same fresh worker alone took {min(sims):.1f} to {max(sims):.1f} s simulator over "
              f"{len(sims)} repetitions: run-to-run spread on this machine is "
              f"{100 * (max(sims) / min(sims) - 1):.0f}%.")
        ratios = []
        for al, b in zip(alones, busies):
            fb = [f for f in b if f["corner"] == al["corner"]]
            if fb and al["stats"].get("sim_seconds"):
                ratios.append(fb[0]["stats"]["sim_seconds"] / al["stats"]["sim_seconds"])
        if ratios:
            allb = [f for b in busies for f in b]
            w(f"Both cores busy against alone at {a.slow_corner}, simulator seconds: " +
              ", ".join(f"{r:.2f}x" for r in ratios) + ". CPU seconds over wall seconds of the busy "
              f"workers: {min(100 * f['cpu'] / f['wall'] for f in allb):.0f}% to "
              f"{max(100 * f['cpu'] / f['wall'] for f in allb):.0f}% (the rest is waiting: result-file "
              f"writes, or other work on the two cores).")
        if factors:
            w(f"Fresh with both cores busy against stored, the same points at "
              f"{' and '.join(f['corner'] for f in busies[0])}: " +
              ", ".join(f"{x:.2f}x" for x in factors) + " the simulator seconds.")
    else:
        w("Not run (--no-fresh).")
    w("")

    w("## 4. Projection: the specification's six cells at three corners on 2 cores")
    w("")
    w(f"Arc structure from the kit's {lib_label} (indices and group kinds only): 7x7 timing groups "
      f"(combinational -> delay bench; rising_edge, clear and the like -> the latch's gate_delay or the "
      f"flops' flop_delay bench), 3x3 "
      f"constraint tables (setup/recovery, hold/removal; a group holds one table an edge), reference "
      f"sets (one a setup-side table; a hold table with a setup twin shares it), min_pulse_width "
      f"tables, input pins (capacitance).")
    w("")
    rows = []
    for cell in SPEC_CELLS:
        s = struct[cell]
        rows.append([short(cell), s["delay7"], s["edge7"], s["setup_tables"], s["hold_tables"], s["ref_tables"],
                     s["pulse_tables"], s["input_pins"]])
    w(md_table(["cell", "7x7 comb.", "7x7 edge", "setup/recov. tables", "hold/remov. tables",
                "reference sets", "pulse tables", "input pins"], rows))
    w("")
    meas_spec = [x for x in SPEC_CELLS if x in runs]
    proj_spec = [x for x in SPEC_CELLS if x not in runs]
    part = [(x, c) for x in meas_spec for c in pcorners if not proj[(x, c)]["measured"]]

    def side_rate(cell, c, ks, unit):
        n = sum(runs[cell][c]["per"].get(k, {}).get("n", 0) for k in ks)
        u = units(struct[cell])[unit]
        return n / u if u else None

    def side_mean(cell, c, ks):
        n = sum(runs[cell][c]["per"].get(k, {}).get("n", 0) for k in ks)
        s = sum(runs[cell][c]["per"].get(k, {}).get("sum", 0.0) for k in ks)
        return s / n if n else None

    SETUP_K, HOLD_K = ["setup", "gating_setup", "flop_setup"], ["hold", "gating_hold", "flop_hold"]
    REF_K = ["setup_reference", "gating_reference", "flop_reference"]
    PULSE_K = ["pulse_reference", "pulse", "gating_pulse_reference", "gating_pulse", "flop_pulse_reference",
               "flop_pulse"]
    DELAY_K = ["delay", "gate_delay", "flop_delay"]
    flops = [x for x in measured if any(k in FLOP_KINDS for r in runs[x].values() for k in r["per"])]
    w(f"**Measured rows** ({', '.join(short(x) for x in meas_spec)}): each cell's own counted runs and "
      f"stored simulator seconds at each corner, run `{make_id}` (section 1); nothing is scaled from "
      f"another cell. **Projected rows** ({', '.join(short(x) for x in proj_spec) or 'none'}): no "
      f"declaration exists for {'it' if len(proj_spec) == 1 else 'them'} yet" +
      (", nor the reset benches (RESET_B->Q clear, recovery/removal, RESET_B's pulse width)"
       if "sky130_fd_sc_hd__dfrtp_4" in proj_spec else "") +
      f"; their runs are {short(src)}'s runs per kit table unit times the kit's arc structure above, at "
      f"{short(src)}'s mean seconds per run of each kind at each corner." +
      (" Corners of measured cells without rows of this run are projected the same way: " +
       ", ".join(f"{short(x)} at {c}" for x, c in part) + "." if part else ""))
    w("")
    rows = []
    for cell in measured:
        if cell not in struct:
            continue
        s = struct[cell]
        for c in runs[cell]:
            dn = sum(runs[cell][c]["per"].get(k, {}).get("n", 0) for k in DELAY_K)
            du = s["delay7"] + s["edge7"]
            pn = sum(runs[cell][c]["per"].get(k, {}).get("n", 0) for k in PULSE_K)
            rows.append([short(cell), c, fmt_s(dn / du if du else None, 1),
                         fmt_s(side_rate(cell, c, SETUP_K, "setup"), 1), fmt_s(side_rate(cell, c, HOLD_K, "hold"), 1),
                         fmt_s(side_rate(cell, c, REF_K, "setup_reference"), 1),
                         fmt_s(pn / s["pulse_tables"] if s["pulse_tables"] else None, 1),
                         fmt_s(side_mean(cell, c, SETUP_K), 3), fmt_s(side_mean(cell, c, HOLD_K), 3)])
    w("Runs per kit table unit of the measured cells (the latch's setup/hold kinds, the clock gates' "
      "gating kinds and the flops' flop kinds side by side):")
    w("")
    w(md_table(["cell", "corner", "delay runs / 7x7 group", "setup-side runs / table", "hold-side runs / table",
                "reference runs / set", "pulse runs / table (reference and search)", "mean s setup-side",
                "mean s hold-side"], rows, ["l", "l"] + ["r"] * 7))
    w("")
    c0 = a.slow_corner

    def con_rate(cell):
        if c0 not in runs[cell] or cell not in struct:
            return None
        n = sum(runs[cell][c0]["per"].get(k, {}).get("n", 0) for k in SETUP_K + HOLD_K)
        u = struct[cell]["setup_tables"] + struct[cell]["hold_tables"]
        return n / u if u else None
    src_rate = con_rate(src)
    others = [x for x in measured if x != src and con_rate(x) is not None]
    src_flop = src in flops
    other_flops = [x for x in flops if x != src]
    ss_of = {x: max(side_state_counts(a.config_dir, x) or [1]) for x in flops}
    why = []
    dfr = "sky130_fd_sc_hd__dfrtp_4" in proj_spec
    if not proj_spec:
        why.append(f"No cell is projected: {short(src)}'s rates below serve verify rows without a run only.")
    elif src_flop and dfr:
        why.append(f"Rate source for the projected cells ({', '.join(short(x) for x in proj_spec) or 'none'}): "
                   f"{short(src)}, a measured flop, not the latch. dfrtp_4 is a rising-edge flop: its CLK->Q, "
                   f"setup, hold and pulse-width tables are the flop benches' work (flop_delay: an init edge "
                   f"stores the start value, then both Q edges in one run; flop_setup and flop_hold: the data "
                   f"pin against CLK's rising edge, Q judged for CLK->Q pushout within 1.10x the reference at "
                   f"the capturing edge or for staying still; flop_pulse: CLK's high and low pulses), with "
                   f"their own windows, references and brackets; the latch's D-against-GATE benches and the "
                   f"clock gates' GCLK benches are not these.")
        for o in other_flops:
            if ss_of.get(src, 1) < ss_of.get(o, 1):
                why.append(f"{short(src)} rather than {short(o)}: {short(src)}'s CLK->Q arc measures "
                           f"{ss_of[src]} side state{'s' if ss_of[src] > 1 else ''} an entry, {short(o)}'s "
                           f"{ss_of[o]} (every state in which one "
                           f"input decides the next state), and dfrtp_4's D decides it alone with RESET_B high, "
                           f"one state as in {short(src)}.")
            else:
                why.append(f"{short(src)} is named by --rate-cell; {short(o)} is the other measured flop "
                           f"(CLK->Q side states an entry: {short(src)} {ss_of.get(src, 1)}, {short(o)} "
                           f"{ss_of.get(o, 1)}).")
        dec = []
        for x in [src] + other_flops:
            d = declared_flop_tables(a.config_dir, x)
            if d and struct.get(x) and struct[x]["setup_tables"] and struct[x]["hold_tables"]:
                dec.append(f"{short(x)} declares {d['setup']} setup and {d['hold']} hold tables for the kit's "
                           f"{struct[x]['setup_tables']} and {struct[x]['hold_tables']} "
                           f"({d['setup'] / struct[x]['setup_tables']:.2f}x and "
                           f"{d['hold'] / struct[x]['hold_tables']:.2f}x)")
        if dec:
            why.append("Per kit table unit a flop's rates carry the tables its declaration splits by `when` "
                       "(a select or enable pin decides the next state only in some states of the other pins, and "
                       "is declared once for each such state): " + "; ".join(dec) +
                       ". A dfrtp_4 declared one table a kit table would take fewer runs than these rates give.")
    elif src_flop:
        why.append(f"Rate source for the projected cells ({', '.join(short(x) for x in proj_spec)}): "
                   f"{short(src)}, a measured flop.")
    else:
        why.append(f"Rate source for the projected cells: {short(src)} (named by --rate-cell), not a flop: "
                   f"the projected cells' tables are other benches' work, so these rates stand in for benches "
                   f"{short(src)} does not run.")
    why.append(f"Constraint runs a kit 3x3 table at {c0}, setup and hold together: {short(src)} "
               f"{fmt_s(src_rate, 1)}" + "".join(f", {short(x)} {fmt_s(con_rate(x), 1)}" for x in others) + ".")
    w(" ".join(why))
    w("")
    w(f"The rate source's runs per unit at each corner (count / {short(src)}'s units), used for the "
      f"projected rows only:")
    w("")
    src_kinds = [k for k in CHAR_KINDS if src_units[k] and any(rate[c][k] for c in pcorners)] + \
        (["verify"] if vsrc else [])
    rows = [[k, UNIT_NAME[k]] + [fmt_s(rate[c][k], 1) for c in pcorners] + [fmt_s(mean[c][k], 3) for c in pcorners]
            for k in src_kinds]
    w(md_table(["bench kind", "unit"] + [f"runs/unit {c}" for c in pcorners] + [f"mean s {c}" for c in pcorners],
               rows, ["l", "l"] + ["r"] * (2 * len(pcorners))))
    w("")
    vmeas_cells = [x for x in meas_spec if all(proj[(x, c)]["vmeasured"] for c in pcorners)]
    if vsrc:
        w(f"The verify row's rates are {short(src)}'s own runs of verify's run `{verify_id}` (rows read from "
          f"char's results not counted), per table group verify checks; they serve the projected rows and "
          f"measured (cell, corner)s without verify rows of that run. Verify measured: "
          f"{', '.join(short(x) for x in vmeas_cells) or 'none'}." +
          (" Corners without a verify run of the rate source: " + ", ".join(c for c in pcorners if c not in vsrc) +
           "." if len(vsrc) < len(pcorners) else ""))
    else:
        w(f"The rate source has no verify rows of " + (f"verify's run `{verify_id}`" if verify_id else
          "a verify run after this make") + ": the projected rows' verify is left out, and verify is counted "
          f"only where measured ({', '.join(short(x) for x in vmeas_cells) or 'nowhere'}).")
    w("")
    rows = []
    for cell in SPEC_CELLS:
        m_ = [proj[(cell, c)]["measured"] for c in pcorners]
        label = "measured" if all(m_) else ("projected" if not any(m_) else "measured, partly projected")
        vm_ = [proj[(cell, c)]["vmeasured"] for c in pcorners]
        rows.append([short(cell), label] +
                    [f"{proj[(cell, c)]['nruns']:.0f}" + ("" if proj[(cell, c)]["measured"] or not any(m_) else " (proj.)")
                     for c in pcorners] +
                    [fmt_s(proj[(cell, c)]["total"] / 60, 1) for c in pcorners] +
                    [f"{sum(proj[(cell, c)]['vruns'] for c in pcorners):.0f}",
                     "measured" if all(vm_) else
                     ("-" if not any(proj[(cell, c)]["vruns"] for c in pcorners) else
                      ("projected" if not any(vm_) else "measured, partly projected"))])
    rows.append(["**all**", ""] + [f"{sum(proj[(x, c)]['nruns'] for x in SPEC_CELLS):.0f}" for c in pcorners] +
                [fmt_s(sum(proj[(x, c)]["total"] for x in SPEC_CELLS) / 60, 1) for c in pcorners] +
                [f"{sum(v['vruns'] for v in proj.values()):.0f}", ""])
    w(md_table(["cell", "char rows"] + [f"char runs {c}" for c in pcorners] +
               [f"worker min {c}" for c in pcorners] + ["verify runs (3 corners)", "verify rows"],
               rows, ["l", "l"] + ["r"] * (2 * len(pcorners) + 1) + ["l"]))
    w("")
    w(f"A worker's minutes are its runs' simulator seconds (measured rows: the stored sum; projected "
      f"rows: runs times {short(src)}'s mean seconds per kind at the corner), plus "
      f"{per_run_over * 1000:.1f} ms a run of loop overhead, plus {fixed:.1f} s a session ({fixed_src}); "
      f"a session restarts after {restart_after} points. `make verify` runs one `decor verify --cell` a "
      f"(cell, corner) after `make`: its own runs (points read from char's results are not simulated) are "
      f"costed as {len(vworkers)} workers of one session each.")
    cmp_ = []
    for cell in meas_spec:
        for c in pcorners:
            r = runs[cell].get(c)
            if r and r["stats_from_run"] and r["stats"].get("simulated") == r["rows"]:
                cmp_.append(f"{short(cell)} {c} {proj[(cell, c)]['total'] / 60:.1f} / "
                            f"{r['stats']['wall_seconds'] / 60:.1f}")
    if cmp_:
        w("Measured rows, modelled worker minutes against the stored worker's wall minutes (stats.json; "
          "no process start-up in it; workers that restarted their session are left out, their "
          "stats.json holds the last session only): " + "; ".join(cmp_) + ".")
    w("")
    kinds_shown = list(by_kind)
    rows = [[k, f"{runs_by_kind[k]:.0f}", fmt_s(by_kind[k] / 60, 1),
             f"{100 * by_kind[k] / max(1e-9, sum(by_kind.values())):.0f}%"] for k in kinds_shown]
    w(md_table(["bench kind", f"runs ({len(proj)} char workers, {len(vworkers)} verify)", "simulator min",
                "share"], rows))
    w("")
    verdict = "fits" if makespan / 60 <= BUDGET_MIN else "does NOT fit"
    top2 = sorted(by_kind, key=by_kind.get, reverse=True)[:2]
    w(f"**Total: {total_runs:.0f} runs, {total_cpu / 60:.1f} worker-minutes; on {ncores} cores "
      f"{ideal / 60:.1f} min if perfectly shared, {makespan / 60:.1f} min as {len(proj)} char workers under "
      f"`make -j {ncores}` ({char_make / 60:.1f} min, longest first)" +
      (f" then {len(vworkers)} verify workers under `make verify` ({ver_make / 60:.1f} min)" if vworkers else
       " (verify left out)") + f". Budget {BUDGET_MIN:.0f} min: {verdict}"
      + (f", over by {makespan / 60 - BUDGET_MIN:.1f} min ({100 * (makespan / 60 / BUDGET_MIN - 1):.0f}%)"
         if makespan / 60 > BUDGET_MIN else f", {BUDGET_MIN - makespan / 60:.1f} min to spare") + ".**")
    if before:
        flop_cells = [x for x in measured if any(k in FLOP_KINDS for r in runs[x].values() for k in r["per"])]

        def flop_min(rr):
            return sum(v["sum"] for x in flop_cells for r in rr.get(x, {}).values()
                       for k, v in r["per"].items() if k != "verify") / 60
        w(f"Before and after: `make`'s run `{a.before_run_id}` projected the same way (its own counts and "
          f"rate source at this run's mean seconds a run of each kind, cell and corner, the same per-run "
          f"and per-session costs, `make verify` as above) gives "
          f"{before['runs']:.0f} char runs, {before['cpu'] / 60:.1f} char worker-minutes and "
          f"{before['makespan'] / 60:.1f} min on {ncores} cores ({before['char_make'] / 60:.1f} min char); "
          f"this run: {sum(v['nruns'] for v in proj.values()):.0f} char runs, "
          f"{sum(char_workers) / 60:.1f} char worker-minutes, {makespan / 60:.1f} min "
          f"({char_make / 60:.1f} min char). The flop cells' ({', '.join(short(x) for x in flop_cells)}) "
          f"simulator minutes over the three corners, as each make measured them: {flop_min(before_runs):.1f} "
          f"before, {flop_min(runs):.1f} after; the before run's counts at this run's seconds a run: "
          f"{flop_min(at_after):.1f}.")
    w(f"Of the worker-minutes, the measured rows ({', '.join(short(x) for x in meas_spec)}) hold "
      f"{sum(proj[(x, c)]['total'] for x in meas_spec for c in pcorners) / 60:.1f} of char, the projected rows "
      f"{sum(proj[(x, c)]['total'] for x in proj_spec for c in pcorners) / 60:.1f}" +
      ((f", verify {sum(vworkers.values()) / 60:.1f} (measured "
        f"{sum(t for k, t in vworkers.items() if proj[k]['vmeasured']) / 60:.1f}, projected "
        f"{sum(t for k, t in vworkers.items() if not proj[k]['vmeasured']) / 60:.1f}).") if vworkers else
       "; verify is not in the total.") +
      f" Without verify (the library section of `.ci/run` alone) the 2-core span is {char_make / 60:.1f} min.")
    alt = []   # every other measured cell as the rate source: its runs per unit and seconds per run
    for g in other_flops + [x for x in measured if x not in flops and x != src]:
        if g in struct and all(c in runs[g] for c in pcorners):
            p2 = project(*rates_of(g))
            _, cm2, vm2 = spans(p2)
            alt.append((g, cm2 + vm2, sum(p2[(x, c)]["nruns"] for x in proj_spec for c in pcorners)))

    def role(g):
        return "the other flop" if g in flops else ("the latch" if any(
            k in ("setup", "hold") for r in runs[g].values() for k in r["per"]) else "a clock gate")
    if alt and proj_spec:
        w(f"Sensitivity to the rate source: {', '.join(short(x) for x in proj_spec)} at another measured "
          f"cell's runs per kit table unit and seconds per run (its verify rate too), everything else "
          f"kept: the 2-core span is " +
          "; ".join(f"{m / 60:.1f} min with {short(g)}'s ({role(g)}; {n:.0f} char runs of the projected rows)"
                    for g, m, n in alt) +
          f"; against {makespan / 60:.1f} min with {short(src)}'s "
          f"({sum(proj[(x, c)]['nruns'] for x in proj_spec for c in pcorners):.0f} char runs).")
    w(f"The architecture's count (section 7) was about 19,000 runs before unseen points; this "
      f"count is {total_runs:.0f}.")
    if len(top2) == 2:
        w(f"The costliest kinds: {top2[0]} ({100 * by_kind[top2[0]] / sum(by_kind.values()):.0f}% of "
          f"simulator time) and {top2[1]} ({100 * by_kind[top2[1]] / sum(by_kind.values()):.0f}%).")
    ent = []
    for cell in measured:
        if c0 not in runs[cell] or cell not in struct:
            continue
        s, p_ = struct[cell], runs[cell][c0]["per"]
        sn = sum(p_.get(k, {}).get("n", 0) for k in SETUP_K)
        hn = sum(p_.get(k, {}).get("n", 0) for k in HOLD_K)
        if s["setup_tables"] and s["hold_tables"]:
            ent.append(f"{short(cell)} {sn / (9 * s['setup_tables']):.1f} setup, {hn / (9 * s['hold_tables']):.1f} hold")
    if ent:
        w(f"Runs per entry of the kit's 3x3 grid (one edge), refinement entries and the checks at the "
          f"refinement and held-out points "
          f"included, at {c0}: " + "; ".join(ent) + ". A grid entry's search checks both bracket ends, "
          f"narrows the bracket to 1 ps by halving or by Brent's method on the measured margins, and ends "
          f"with a probe to the passing side; a setup or hold table's check points between grid points are "
          f"first checked against the 8 ps bound by two runs (the table value plus and minus 8 ps) and "
          f"searched to 1 ps only where that bracket fails.")
    if factors:
        lo, hi = scaled(min(factors)), scaled(max(factors))
        w(f"With the simulator seconds scaled by the fresh-versus-stored factor of section 3 "
          f"({min(factors):.2f}x to {max(factors):.2f}x, both cores busy; measured on {short(fc)}, applied to "
          f"every row): {lo / 60:.1f} to {hi / 60:.1f} min on {ncores} cores: "
          + ("fits in some repetitions and not in others, so the projection is within this "
             "machine's noise of the budget." if lo / 60 <= BUDGET_MIN < hi / 60 else
             ("over the budget in every repetition." if lo / 60 > BUDGET_MIN else
              "within the budget in every repetition" +
              ("; the stored means and these differ by more than the margin, so the verdict rests "
               "on which run's seconds are taken." if makespan / 60 > BUDGET_MIN else "."))))
    w("")
    w(f"CI context (architecture section 7): all of `.ci/run` must finish in {CI_BUDGET_MIN:.0f} min on "
      f"2 cores, under the {SPEC_LIMIT_MIN:.0f} the specification allows. CI characterises a fixed "
      f"sample (config/cells.toml, lists ci and ci_arcs), and the whole library is made by `make` "
      f"outside it; the {BUDGET_MIN:.0f} min here is the share of `make` and `make verify` that the "
      f"budget held when CI made the whole library, kept as the bound that would let the library "
      f"back into CI. The macro's combinational set (R11) is not in this projection.")
    w("")
    w("## 5. What was run and what was not; where the projection is weakest")
    w("")
    vmeas_any = any(v["vmeasured"] for v in proj.values())
    w(f"Run: the counted tables from the stored results of `make` run `{make_id}` "
      f"({', '.join(short(x) for x in measured)})" +
      (f" and of `make verify` run `{verify_id}` (verify's own runs)" if vmeas_any else "") + "; " +
      (f"the replays of section 2 ({len(replay)} kinds, pairs and alone); " if replay else "no replays; ") +
      (f"the fresh runs of section 3 ({short(a.cell)}: {len(alones)} alone, {len(busies)} with both cores "
       f"busy); " if alones else "no fresh run; ") +
      "the kit's Liberty read for arc structure. Not run: " +
      ("" if vmeas_any else "`decor verify` after this make (verify is " +
       ("projected from the rate source's verify rows); " if vsrc else "left out of the projection); ")) +
      f"fresh runs of {', '.join(short(x) for x in measured if x != a.cell) or 'no other cell'}; "
      f"{', '.join(short(x) for x in proj_spec) or 'no other cell'} (no declaration" +
      (", no reset benches" if "sky130_fd_sc_hd__dfrtp_4" in proj_spec else "") +
      "); the ring's sample, signoff, the compile.")
    w("")
    vproj = sorted({short(x) for (x, c), v in proj.items() if v["vruns"] and not v["vmeasured"]})
    w(f"- Measured: {', '.join(short(x) for x in meas_spec)} at {', '.join(pcorners)}, char" +
      (f" and verify ({', '.join(short(x) for x in vmeas_cells)})" if vmeas_cells else " only") +
      f". Projected: {', '.join(short(x) for x in proj_spec) or 'none'} at every corner" +
      ((f", and verify of {', '.join(vproj)}." if vproj else ".") if vworkers else "; verify is left out."))
    if "sky130_fd_sc_hd__dfrtp_4" in proj_spec:
        w(f"- dfrtp_4's CLK->Q, setup, hold and CLK pulse-width tables take {short(src)}'s flop bench rates; "
          f"its reset benches do not exist yet: the clear arc (RESET_B->Q) is costed as one more flop_delay "
          f"7x7 group (it has one output edge, the group two), recovery/removal tables as flop_setup / "
          f"flop_hold tables, RESET_B's pulse width as a flop_pulse table. Its output is the _4 drive: "
          f"CLK->Q windows at its loads may differ from the _1 flops'.")
    w("- Constraint searches dominate: a grid entry's runs are its bracket checks, the narrowing to 1 ps "
      "(halving or Brent's method on the measured margins) and the probe, plus widening where an end "
      "misbehaves; a cell whose brackets widen more (R3: dfrtp_4 recovery jumps) will take more. Gate "
      "points between grid points cost two runs where the table value plus and minus 8 ps brackets the "
      "threshold, a search where it does not.")
    if vworkers:
        w("- Verify counts only the points it simulated; the points it read from char's results (copied "
          "rows keep char's run id and seconds) cost it no simulation, so its runs depend on how many of "
          "its keys char had stored." +
          (f" The projected verify rows take {short(src)}'s rate per checked table group." if vproj else ""))
    w(f"- Per-run seconds were stored by workers under `make` on the {machine_cores}-core machine, "
      f"unpinned, beside other work; the fresh-versus-stored factor of section 3 is "
      f"{len(factors)} sample(s) of one cell, {short(fc)}.")
    for cell in measured:
        for c, r in runs[cell].items():
            if not r["stats_from_run"]:
                w(f"- {short(cell)} at {c}: the counted run (`{r['run_id']}`) has no stats.json of its own "
                  f"(the worker had not finished when this was read, or wrote none): its rows may be a part "
                  f"of the worker's, and its load seconds and RSS were not recorded.")
    w("")
    if ci_runs:
        L += ci_section(ci_runs)
    os.makedirs(os.path.dirname(a.report) or ".", exist_ok=True)
    with open(a.report, "w") as f:
        f.write("\n".join(L))
    print(f"wrote {a.report}")
    if a.json:
        raw = dict(run_id=bench_run_id, make_run_id=make_id, verify_run_id=verify_id, rate_cell=src,
                   runs={x: {c: {k: v for k, v in r.items() if k != "db"} for c, r in cr.items()}
                         for x, cr in runs.items()},
                   projection={f"{x}|{c}": v for (x, c), v in proj.items()},
                   verify_workers={f"{x}|{c}": v for (x, c), v in vworkers.items()},
                   makespan=makespan, char_makespan=char_make, verify_makespan=ver_make,
                   ideal=ideal, factors=factors,
                   replay={k: {m: {x: y for x, y in v[m].items() if x not in ("stdout", "stderr")}
                               for m in v} for k, v in (replay or {}).items()},
                   fresh=[{x: y for x, y in f.items() if x not in ("stdout", "stderr")}
                          for f in alones + [f for b in busies for f in b]])
        with open(a.json, "w") as f:
            json.dump(raw, f, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())

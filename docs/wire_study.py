"""The wire study: every bench with corners rerun at doubled wire loads, and its record.

    python3 docs/wire_study.py run [-j 8] [--wire1 build/signoff/pll] [--out build/wire-study]
                                   [--record docs/wire-study.md] [--benches B,B] [--corner C,C]
    python3 docs/wire_study.py write --wire1 DIR --wire2 DIR --out docs/wire-study.md
                                   [--benches B,B] [--corner C,C] [--commit1 SHA] [--commit2 SHA]

`run` reads the [[bench]] names of signoff/pll.toml, leaves out those with no_corners (they simulate
RTL and carry no wire load), runs
    signoff sim signoff/pll.toml BENCH... --at wire=2 -j J --out build/wire-study
(with no --corner: each row at its own corners, as signoff sim does), keeps its printout in
OUT/wire-study-sim.log and its command, commit, times and exit in OUT/wire-study-run.txt, then
`write`s the record. signoff sim exits 1 when a row misses: that is a result. Any other exit, a
missing bench folder, a run with no figures or a missing values.csv is a failure, written down in
the record, and makes the command exit non-zero.

`write` takes the folders of runs already made: WIRE1, a whole `signoff run` folder (its
spec/values.csv, report.json and each bench's command.log), and WIRE2, a `signoff sim ... --at
wire=2` folder. Its scope (benches, corners) comes from OUT/wire-study-run.txt when `run` made it,
else from --benches/--corner, else every bench with corners at each row's corners. Parsing is strict:
a values.csv line that doesn't parse, a figure line of a needed name that is not one number, or a
run that was not at the wire factor it is read as, stops the command (exit 2) with the file and line.
A value that is missing is written as missing, never as zero, and the command exits 1.
"""

import argparse
import csv
import datetime
import json
import math
import os
import re
import resource
import shlex
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
# The record's order of rows: the ring's coverage, the dividers' speed, spe, spur, model rows,
# power and lock; every other row follows in the configuration's order.
ORDER = ["range_low", "range_high", "band_overlap", "dr8_div2_speed", "static_phase_error", "ref_spur",
         "bandwidth_low", "bandwidth_high", "phase_margin", "relock", "random_jitter", "power",
         "lock_typical", "lock", "model_agreement", "det_jitter"]
DETECTOR = ["dead_ps", "reset_ps", "linear_max_ns", "gain_err_pct"]
MARGIN_MIN_PCT = 10.0
RUN_META = "wire-study-run.txt"
SIM_LOG = "wire-study-sim.log"


class ParseError(Exception):
    """A line or file that can't be read as signoff writes it: the record is not written."""


# ---------------------------------------------------------------------------------------- config

def load_config(path):
    path = ROOT / path
    with open(path, "rb") as stream:
        top = tomllib.load(stream)
    parts = [top]
    for name in ([top["include"]] if isinstance(top.get("include"), str) else top.get("include", [])):
        with open(ROOT / name, "rb") as stream:
            parts.insert(0, tomllib.load(stream))
    corners = [c["name"] for part in parts for c in part.get("corner", [])]
    rows = [dict(r) for part in parts for r in part.get("spec", [])]
    benches = {b["name"]: b for part in parts for b in part.get("bench", [])}
    if not corners or not rows or not benches:
        raise ParseError("%s: no corners, rows or benches read" % path)
    for r in rows:
        if "figure" not in r or "." not in r["figure"]:
            raise ParseError("%s: row %s has no figure BENCH.NAME" % (path, r.get("name")))
        r["bench"], r["quantity"] = r["figure"].rsplit(".", 1)
        r["quantity"] = r["quantity"].lower()
        r.setdefault("unit", "")
        r["corners"] = list(r.get("corners") or corners)
    order = {name: i for i, name in enumerate(ORDER)}
    rows.sort(key=lambda r: (order.get(r["name"], len(ORDER)), ))  # stable: the rest keep file order
    return corners, rows, benches


# ------------------------------------------------------------------------------------ run folders

def point_folder(corner, wire):
    """signoff's folder name for a run: the point 'tt' or 'tt wire=2.0' with [^\\w.+-] made '_'."""
    return re.sub(r"[^\w.+-]", "_", corner if wire is None else "%s wire=%s" % (corner, float(wire)))


def read_values(path, rows, corners, wire):
    """{row: {corner: [values]}} from spec/values.csv, and under None the lines of rows or units that the
    configuration no longer has (not read). wire None: a run on the corner grid."""
    known = {r["name"]: r for r in rows}
    out = {}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise ParseError("%s:1: header is not row,where,value,unit,netlist" % path)
    for n, fields in enumerate(lines[1:], 2):
        if len(fields) != 5:
            raise ParseError("%s:%d: %d fields, not 5: %r" % (path, n, len(fields), fields))
        name, where, value, unit, netlist = fields
        if name not in known:       # a row that the configuration no longer has: said, not read
            out.setdefault(None, []).append("%s:%d: row %r is not in the configuration" % (path, n, name))
            continue
        words = where.split()
        if not words or words[0] not in corners:
            raise ParseError("%s:%d: where %r names no corner of the configuration" % (path, n, where))
        changes = {}
        for word in words[1:]:
            m = re.fullmatch(r"(\w+)=(%s)" % NUMBER, word)
            if not m:
                raise ParseError("%s:%d: where %r: %r is not NAME=NUMBER" % (path, n, where, word))
            changes[m.group(1)] = float(m.group(2))
        wanted = {k: float(v) for k, v in known[name].get("at", {}).items()}   # a row's own passives
        if wire is not None:
            wanted["wire"] = float(wire)
        if changes != wanted:
            raise ParseError("%s:%d: where %r: this run is read as %s" % (
                path, n, where, "a corner-grid run" if wire is None else "wire=%g" % wire))
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise ParseError("%s:%d: value %r is not one finite number" % (path, n, value))
        if unit != known[name]["unit"]:
            out.setdefault(None, []).append("%s:%d: unit %r, the row's is now %r" % (path, n, unit, known[name]["unit"]))
            continue
        if netlist not in ("schematic", "configured", "layout"):
            raise ParseError("%s:%d: netlist %r" % (path, n, netlist))
        out.setdefault(name, {}).setdefault(words[0], []).append(float(value))
    return out


def read_figures(log, names):
    """{name: value or a text saying why there is none} of the lines 'name = number' of a command.log."""
    found, why = {}, {}
    for n, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        m = FIGURE.match(line)
        if not m or m.group(1).lower() not in names:
            continue
        name = m.group(1).lower()
        if not re.fullmatch(NUMBER, m.group(2)) or not math.isfinite(float(m.group(2))):
            why[name] = "unparsed: %s:%d %r" % (log, n, line.strip())
            continue
        found.setdefault(name, []).append(float(m.group(2)))
    out = {}
    for name in names:
        if name in why:
            out[name] = why[name]
        elif name not in found:
            out[name] = "not printed"
        elif len(set(found[name])) > 1:
            out[name] = "printed %d times with different values: %s" % (
                len(found[name]), ", ".join("%g" % v for v in found[name]))
        else:
            out[name] = found[name][0]
    return out


def count_figures(log):
    return sum(1 for line in log.read_text(errors="replace").splitlines()
               if (m := FIGURE.match(line)) and re.fullmatch(NUMBER, m.group(2)))


def run_files(folder, settings):
    """([logs], header) of one bench run: a command bench's command.log and header.spice; a deck
    bench's run.log then its post script's post.log, and its deck run.sp (the header inline)."""
    if settings.get("deck"):
        return [folder / "run.log"] + ([folder / "post.log"] if settings.get("post") else []), folder / "run.sp"
    return [folder / "command.log"], folder / "header.spice"


def header_wire(path):
    """The wire factor that signoff's header.spice (or a deck bench's run.sp) of a run sets."""
    m = re.findall(r"(?im)^\.param\s+wire\s*=\s*(%s)\s*$" % NUMBER, path.read_text(errors="replace"))
    # a deck bench's run.sp gives the corner's parameters twice, before and after its own lines
    if not m or len({float(x) for x in m}) != 1:
        raise ParseError("%s: lines '.param wire=NUMBER' %s, one value expected" % (path, m))
    return float(m[0])


def file_time(path):
    return datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)


def stamp(when):
    return when.strftime("%Y-%m-%d %H:%M:%S UTC")


def git_tree(folder):
    """(commit, words on the tree's uncommitted changes) of the git tree that holds a folder."""
    def git(*args):
        done = subprocess.run(["git", "-C", str(folder), *args], capture_output=True, text=True)
        if done.returncode:
            raise ParseError("git %s in %s: %s" % (" ".join(args), folder, done.stderr.strip()))
        return done.stdout.strip()
    commit = git("rev-parse", "HEAD")
    changed = git("diff", "--name-only", "HEAD").split()
    if not changed:
        return commit, "no uncommitted change to tracked files"
    return commit, "%d tracked files changed against it (%s%s)" % (
        len(changed), ", ".join(changed[:8]), ", ..." if len(changed) > 8 else "")


def read_meta(folder):
    path = folder / RUN_META
    if not path.is_file():
        return None
    meta = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        key, sep, value = line.partition(": ")
        if not sep:
            raise ParseError("%s:%d: not 'key: value'" % (path, n))
        meta[key] = value
    return meta


def sim_outcomes(folder):
    """From the printout of signoff sim: {(bench, point): summary} and {row: 'status: text'}."""
    path = folder / SIM_LOG
    runs, rows = {}, {}
    if not path.is_file():
        return runs, rows
    for line in path.read_text(errors="replace").splitlines():
        if m := re.match(r"^row (\w[\w.+-]*), ([^:]+): (.*)$", line):
            rows[m.group(1)] = "%s: %s" % (m.group(2), m.group(3))
        elif m := re.match(r"^(\w+) (\w+(?: \w+=\S+)*): (.*)$", line):
            runs[(m.group(1), m.group(2))] = m.group(3)
    return runs, rows


# ------------------------------------------------------------------------------------ the record

class Study:
    def __init__(self, args):
        self.corners, self.rows, self.benches = load_config(args.config)
        self.wire = float(args.wire)
        self.w1, self.w2 = Path(args.wire1), Path(args.wire2)
        self.failures = []          # (wire, what): each makes the command exit 1
        for folder in (self.w1, self.w2):
            if not folder.is_dir():
                raise ParseError("%s is not a folder" % folder)
        self.meta2 = read_meta(self.w2)
        self.sim_runs, self.sim_rows = sim_outcomes(self.w2)
        given_b = args.benches or (self.meta2 or {}).get("benches", "")
        given_c = args.corner or (self.meta2 or {}).get("corner", "")
        self.scope_benches = [b for b in given_b.split(",") if b] or [
            b for b, s in self.benches.items() if not s.get("no_corners")]
        self.scope_corners = [c for c in given_c.split(",") if c]
        for b in self.scope_benches:
            if b not in self.benches or self.benches[b].get("no_corners"):
                raise ParseError("bench %r is not a bench with corners of %s" % (b, args.config))
        for c in self.scope_corners:
            if c not in self.corners:
                raise ParseError("corner %r is not in %s" % (c, args.config))
        self.figures1, self.report_verdict = {}, ""
        self.report1 = self.read_report(self.w1 / "report.json")
        self.values1 = self.read_csv(self.w1, None)
        self.values2 = self.read_csv(self.w2, self.wire)
        self.logs = {}
        self.args = args

    # --- inputs
    def read_report(self, path):
        if not path.is_file():
            self.failures.append(("1", "no report.json in %s" % path.parent))
            return {}
        report = json.loads(path.read_text())
        self.figures1 = report.get("figures", {})
        self.report_verdict = report.get("verdict", "")
        items = report.get("checks", {}).get("spec", {}).get("items")
        if not isinstance(items, list):
            raise ParseError("%s: no checks.spec.items" % path)
        return {i["name"]: i for i in items}

    def read_csv(self, folder, wire):
        path = folder / "spec" / "values.csv"
        if not path.is_file():
            self.failures.append(("1" if wire is None else "%g" % wire, "no values.csv: %s" % path))
            return None
        table = read_values(path, self.rows, self.corners, wire)
        for words in table.pop(None, []):
            self.failures.append(("1" if wire is None else "%g" % wire, words))
        return table

    def row_corners(self, row, which):
        if which == 2 and self.scope_corners:
            return list(self.scope_corners)
        return list(row["corners"])

    def run_dir(self, which, bench, corner):
        base = self.w1 if which == 1 else self.w2
        return base / "spec" / bench / point_folder(corner, None if which == 1 else self.wire)

    def in_scope(self, which, bench):
        if bench not in self.benches:
            return False
        if which == 2:
            return bench in self.scope_benches
        return True

    def run_state(self, which, bench, corner):
        """(ok, words) of one bench run: folder, log, wire factor and figures."""
        key = (which, bench, corner)
        if key in self.logs:
            return self.logs[key]
        folder = self.run_dir(which, bench, corner)
        logs, header = run_files(folder, self.benches[bench])
        words, ok = "", False
        point = corner if which == 1 else "%s wire=%s" % (corner, self.wire)
        said = self.sim_runs.get((bench, point), "") if which == 2 else ""
        if not folder.is_dir():
            words = "no run folder %s" % folder
        elif not all(f.is_file() for f in logs):
            words = "no %s in %s" % (" or ".join(f.name for f in logs if not f.is_file()), folder)
        elif not header.is_file():
            words = "no %s in %s" % (header.name, folder)
        else:
            want = 1.0 if which == 1 else self.wire
            got = header_wire(header) if not self.benches[bench].get("no_corners") else want
            if got != want:
                raise ParseError("%s: header sets wire=%g, the run is read as wire=%g" % (folder, got, want))
            figures = sum(count_figures(f) for f in logs)
            log = logs[-1]
            if said and not re.match(r"\w+=", said):   # signoff sim's summary: figures, else the fault
                words = "failed: %s" % said
            elif not figures:
                words = "printed no figures (%s)" % ", ".join(str(f) for f in logs)
            else:
                seconds = (log.stat().st_mtime - header.stat().st_mtime)
                words, ok = "ok: %d figures, %.1f min" % (figures, seconds / 60), True
        if not ok:
            self.failures.append((str(which) if which == 1 else "%g" % self.wire, "%s at %s: %s" % (bench, point, words)))
        self.logs[key] = (ok, words)
        return ok, words

    def figures(self, which, bench, corner, names):
        ok, words = self.run_state(which, bench, corner)
        if not ok:
            return {n: "missing" for n in names}
        got = {}
        for f in run_files(self.run_dir(which, bench, corner), self.benches[bench])[0]:
            got.update({n: v for n, v in read_figures(f, names).items()
                        if not isinstance(v, str) or n not in got})
        for n, v in got.items():
            if isinstance(v, str):
                self.failures.append(("1" if which == 1 else "%g" % self.wire, "%s at %s: %s %s" % (bench, corner, n, v)))
                got[n] = "unparsed" if v.startswith("unparsed") else "missing"
        return got

    # --- rows
    def row_values(self, row, which):
        """({corner: worst value}, words on what is missing or None)."""
        table = self.values1 if which == 1 else self.values2
        wire = "1" if which == 1 else "%g" % self.wire
        if row["bench"] not in self.benches:
            return {}, "no bench yet (no [[bench]] named %s)" % row["bench"]
        if which == 2 and self.benches[row["bench"]].get("no_corners"):
            return {}, "not rerun (no_corners: %s)" % self.benches[row["bench"]]["no_corners"]
        if which == 2 and not self.in_scope(2, row["bench"]):
            return {}, "not in this run (benches %s)" % ", ".join(self.scope_benches)
        if table is None:
            return {}, "missing: no values.csv"
        got = table.get(row["name"], {})
        wanted = self.row_corners(row, which)
        lacking = [c for c in wanted if c not in got]
        extra = [c for c in got if c not in wanted]
        if extra:                   # corners the row no longer has (or that this run left out): not read
            self.failures.append((wire, "row %s has values at %s, outside the corners read (%s): not read" % (
                row["name"], ", ".join(extra), ", ".join(wanted))))
        out = {c: self.worst_of(row, got[c]) for c in wanted if c in got}
        if which == 1 and out and not lacking:
            # values.csv and report.json of one run must tell the same worst figure
            told = self.figures1.get("spec." + row["name"])
            mine = self.worst(row, out)[1]
            if told is None or not math.isclose(told, mine, rel_tol=1e-9, abs_tol=1e-12):
                raise ParseError("row %s: worst %g from values.csv, report.json's figure %s" % (row["name"], mine, told))
        if lacking:
            if which == 1:
                item = self.report1.get(row["name"])
                why = item.get("text", "its report.json item has no text") if item else (
                    "not in that run: no value in its values.csv and no item in its report.json")
            else:
                why = self.sim_rows.get(row["name"], "no line for the row in %s" % (self.w2 / SIM_LOG))
            for c in lacking:
                self.run_state(which, row["bench"], c)
            self.failures.append((wire, "row %s not measured at %s: %s" % (row["name"], ", ".join(lacking), why)))
            return out, "not measured at %s: %s" % (", ".join(lacking), why)
        return out, None

    def margin(self, row, value):
        """Margin in % of the limit (None for a limit of 0) and in the row's units."""
        pairs = []
        if row.get("max") is not None:
            pairs.append((row["max"] - value, row["max"]))
        if row.get("min") is not None:
            pairs.append((value - row["min"], row["min"]))
        units, limit = min(pairs)
        return (None if limit == 0 else 100.0 * units / abs(limit)), units

    def worst_of(self, row, values):
        return min(values, key=lambda v: self.margin(row, v)[1])

    def worst(self, row, by_corner):
        if not by_corner:
            return None
        corner = min(by_corner, key=lambda c: self.margin(row, by_corner[c])[1])
        return corner, by_corner[corner]

    def limit_words(self, row):
        words = []
        if row.get("min") is not None:
            words.append("at least %g" % row["min"])
        if row.get("max") is not None:
            words.append("at most %g" % row["max"])
        return ", ".join(words) + (" " + row["unit"] if row["unit"] else "")

    def is_flag(self, row):
        """A pass/fail row: at least 1, no unit, and every value it was given 0 or 1."""
        seen = [v for table in (self.values1, self.values2) if table for vs in table.get(row["name"], {}).values()
                for v in vs]
        return (row.get("min") == 1 and row.get("max") is None and not row["unit"] and bool(seen)
                and all(v in (0.0, 1.0) for v in seen))

    def margin_words(self, row, value):
        pct, units = self.margin(row, value)
        if self.is_flag(row):
            return "pass/fail: %s" % ("met" if units >= 0 else "fails")
        if pct is None:             # a limit of 0: the count, or the value itself where it has a unit
            return "%s%s, limit 0%s" % ("count " if not row["unit"] else "", fmt(value) + (" " + row["unit"]) * bool(row["unit"]),
                                        "" if units >= 0 else ", fails")
        return "%+.1f %%" % pct

    def mark(self, row, w2, why2):
        tail = " (stretch)" if row.get("stretch") else ""
        if why2 and why2.startswith(("no bench yet", "not rerun", "not in this run")):
            return ""
        if w2 is None:
            return "**MARKED: not measured**" + tail
        pct, units = self.margin(row, w2[1])
        if units < 0:
            return "**MARKED: fails**" + tail
        if pct is not None and pct < MARGIN_MIN_PCT and not self.is_flag(row):
            return "**MARKED: margin under 10 %**" + tail
        if why2 and not why2.startswith("only "):
            return "**MARKED: not measured at every corner**" + tail
        return ""

    def bench_corners(self, bench, which=2):
        if which == 2 and self.scope_corners:
            return list(self.scope_corners)
        used = [c for r in self.rows if r["bench"] == bench for c in r["corners"]]
        return [c for c in self.corners if c in used] or list(self.corners)

    def point_in_scope(self, row, corner):
        return self.in_scope(2, row["bench"]) and (not self.scope_corners or corner in self.scope_corners)

    def run_words(self, which, key):
        folder = self.w1 if which == 1 else self.w2
        meta = (self.meta2 or {}) if which == 2 else {}
        given = self.args.commit1 if which == 1 else self.args.commit2
        if key == "folder":
            return "`%s`" % folder
        if key == "command":
            if which == 1:
                return "`signoff run signoff/pll.toml` (a whole sign-off run)"
            return "`%s`" % meta["command"] if "command" in meta else "not recorded (no %s)" % RUN_META
        if key in ("commit", "tree"):
            if which == 2 and key in meta:
                return meta[key]
            if key == "commit" and given:
                return "%s (given)" % given
            if key == "tree" and given:
                return "not read (the commit was given)"
            try:
                commit, tree = git_tree(folder)
            except ParseError as error:
                return "not read: %s" % error
            return ("%s (HEAD of the git tree that holds the folder, read when the record was written)" % commit
                    if key == "commit" else tree + " (read when the record was written)")
        if key == "start":
            if "start" in meta:
                return meta["start"]
            mark = folder / ".signoff"
            return stamp(file_time(mark)) + " (time of the folder's .signoff mark)" if mark.is_file() else "not recorded"
        if key == "end":
            if "end" in meta:
                return meta["end"]
            last = folder / ("report.json" if which == 1 else "spec/values.csv")
            return stamp(file_time(last)) + " (time of %s)" % last.name if last.is_file() else "not recorded"
        if key == "exit":
            if which == 1:
                verdict = self.report_verdict
                return "verdict %s (report.json)" % verdict if verdict else "not recorded"
            return meta.get("exit", "not recorded")
        if key == "cpu":
            return meta.get("cpu", "not recorded")
        if key == "scope":
            if which == 1:
                return "every row at its corners"
            return "benches %s; %s" % (", ".join(self.scope_benches), "corners " + ", ".join(self.scope_corners)
                                       if self.scope_corners else "each row at its own corners")
        raise KeyError(key)


def fmt(value):
    return "%.5g" % value


def cell(study, row, worst, why):
    if worst is None:
        return why or "missing"
    text = "%s at %s" % (fmt(worst[1]), worst[0])
    return text + ("; " + why if why else "")


def render(study, command):
    out = []
    say = out.append
    say("Generated file: written by %s; do not edit, rerun it. Generator: docs/wire_study.py." % command)
    say("")
    say("# Wire study: every bench at doubled wire loads")
    say("")
    say("Wire loads are 0.15 fF x wire on every local net and 1 fF x wire on every net between blocks; wire = 1")
    say("is the corner grid, wire = %g the study. Rows and limits are those of signoff/pll.toml and" % study.wire)
    say("signoff/pll.limits.toml in the tree the record was written from. Margin is in % of the limit:")
    say("(limit - value)/|limit| for a max, (value - limit)/|limit| for a min. A row with a limit of 0 gives")
    say("its count (or its value, where it has a unit), and a pass/fail row (at least 1, no unit, every value")
    say("0 or 1: the loop's lock) says met or fails; neither has a margin in %. A row is marked where at")
    say("wire = %g it fails, is not measured, or keeps under %g %% of margin." % (study.wire, MARGIN_MIN_PCT))
    say("")
    say("## The two runs")
    say("")
    say("| | wire = 1 | wire = %g |" % study.wire)
    say("|---|---|---|")
    for label, key in (("folder", "folder"), ("command", "command"), ("commit", "commit"), ("tree", "tree"),
                       ("started", "start"), ("ended", "end"), ("exit", "exit"), ("wall, CPU", "cpu"),
                       ("scope", "scope")):
        say("| %s | %s | %s |" % (label, study.run_words(1, key), study.run_words(2, key)))
    say("")

    # Detector
    say("## Detector reset paths (bench pfdcp, command.log at each corner)")
    say("")
    say("As benches/pfdcp.py defines them: dead_ps, from the later input edge (phase +-1.9 ns) until the pump")
    say("has recovered and the detector accepts a new edge, the worse sign; reset_ps, the overlap at phase 0")
    say("(both up and dn currents at 90 % of full or more); linear_max_ns, the largest phase error within 10 %")
    say("of the mid-range slope; gain_err_pct, the worst gain error from 20 ps to 1.9 ns, both signs, the worse")
    say("of the lowest and highest pump code that the logic picks at the corner (code_lo, code_hi as printed).")
    say("")
    say("| corner | " + " | ".join("%s w1 | %s w%g" % (n, n, study.wire) for n in DETECTOR)
        + " | codes w1 | codes w%g |" % study.wire)
    say("|---|" + "---|" * (2 * len(DETECTOR) + 2))
    names = DETECTOR + ["code_lo", "code_hi"]
    for c in study.corners:
        parts = [c]
        got = {}
        for which in (1, 2):
            if which == 2 and not (study.in_scope(2, "pfdcp") and (not study.scope_corners or c in study.scope_corners)):
                got[which] = {n: "not in this run" for n in names}
            else:
                got[which] = study.figures(which, "pfdcp", c, names)
        for n in DETECTOR:
            for which in (1, 2):
                v = got[which][n]
                parts.append(fmt(v) if not isinstance(v, str) else v)
        for which in (1, 2):
            lo, hi = got[which]["code_lo"], got[which]["code_hi"]
            parts.append("%s, %s" % (fmt(lo), fmt(hi)) if not isinstance(lo, str) and not isinstance(hi, str)
                         else (lo if isinstance(lo, str) else hi))
        say("| " + " | ".join(parts) + " |")
    say("")

    # Lock window
    say("## Lock window: tau_ld - overlap (bench lockwin; bench model's detector and window stage)")
    say("")
    say("lockwin's tau_ld_margin_min_ps and _max_ps: the leading pulse's width where the window reads out,")
    say("less the detector's overlap, the smaller and larger of the two signs. model's tau_ld_ps (its own")
    say("lock-window bisection) and overlap_ps (its detector run at the corner's code and vctrl); their")
    say("difference is computed here.")
    say("")
    w = "w%g" % study.wire
    say("| corner | lockwin margin min w1 | %s | lockwin margin max w1 | %s | model tau_ld w1 | %s "
        "| model overlap w1 | %s | model tau_ld - overlap w1 | %s |" % (w, w, w, w, w))
    say("|---|" + "---|" * 10)
    for c in study.corners:
        parts = [c]
        got = {}
        for which in (1, 2):
            for bench, wanted in (("lockwin", ["tau_ld_margin_min_ps", "tau_ld_margin_max_ps"]),
                                  ("model", ["tau_ld_ps", "overlap_ps"])):
                if which == 2 and not (study.in_scope(2, bench) and (not study.scope_corners or c in study.scope_corners)):
                    got[(which, bench)] = {n: "not in this run" for n in wanted}
                else:
                    got[(which, bench)] = study.figures(which, bench, c, wanted)
        for bench, n in (("lockwin", "tau_ld_margin_min_ps"), ("lockwin", "tau_ld_margin_max_ps"),
                         ("model", "tau_ld_ps"), ("model", "overlap_ps")):
            for which in (1, 2):
                v = got[(which, bench)][n]
                parts.append(fmt(v) if not isinstance(v, str) else v)
        for which in (1, 2):
            t, o = got[(which, "model")]["tau_ld_ps"], got[(which, "model")]["overlap_ps"]
            parts.append(fmt(t - o) if not isinstance(t, str) and not isinstance(o, str) else "-")
        say("| " + " | ".join(parts) + " |")
    say("")

    # Rows
    say("## Every row: worst over its corners at wire = 1 and wire = %g" % study.wire)
    say("")
    say("| Row | Limit | wire 1: worst | margin | wire %g: worst | margin | move | margin's move | mark |" % study.wire)
    say("|---|---|---|---|---|---|---|---|---|")
    per_corner = []
    for row in study.rows:
        v1, why1 = study.row_values(row, 1)
        v2, why2 = study.row_values(row, 2)
        if v2 and not why2 and study.scope_corners and set(study.scope_corners) != set(row["corners"]):
            why2 = "only %s in this run" % ", ".join(study.scope_corners)
        worst1, worst2 = study.worst(row, v1), study.worst(row, v2)
        full1 = worst1 is not None and not why1
        full2 = worst2 is not None and (not why2 or why2.startswith("only "))
        m1 = study.margin_words(row, worst1[1]) if full1 else "-"
        m2 = study.margin_words(row, worst2[1]) if full2 else "-"
        move = mmove = "-"
        if full1 and full2:
            move = "%+.4g" % (worst2[1] - worst1[1])
            p1, p2 = study.margin(row, worst1[1])[0], study.margin(row, worst2[1])[0]
            mmove = ("-" if study.is_flag(row) else "%+.1f points" % (p2 - p1) if p1 is not None
                     else "count %+.4g" % (worst2[1] - worst1[1]))
        about = row.get("about") or row["name"]
        say("| %s (%s%s) | %s | %s | %s | %s | %s | %s | %s | %s |" % (
            about.replace("|", "\\|"), row["name"], ", stretch" if row.get("stretch") else "", study.limit_words(row),
            cell(study, row, worst1 if full1 else None, why1), m1,
            cell(study, row, worst2 if full2 else None, why2), m2, move, mmove,
            study.mark(row, worst2 if full2 else None, why2)))
        if study.benches.get(row["bench"]) and not study.benches[row["bench"]].get("no_corners"):
            per_corner.append((row, v1, v2, why1, why2))
    say("")

    say("## Each analog row at each of its corners")
    say("")
    for row, v1, v2, why1, why2 in per_corner:
        say("### %s (%s), %s" % (row["name"], row["figure"], study.limit_words(row)))
        say("")
        say("| corner | wire 1 | margin | wire %g | margin | move |" % study.wire)
        say("|---|---|---|---|---|---|")
        for c in row["corners"]:
            a, b = v1.get(c), v2.get(c)
            say("| %s | %s | %s | %s | %s | %s |" % (
                c, fmt(a) if a is not None else "missing", study.margin_words(row, a) if a is not None else "-",
                fmt(b) if b is not None else ("missing" if study.point_in_scope(row, c) else "not in this run"),
                study.margin_words(row, b) if b is not None else "-",
                "%+.4g" % (b - a) if a is not None and b is not None else "-"))
        notes = [w for w in (why1 and "wire 1: " + why1, why2 and "wire %g: " % study.wire + why2) if w]
        if notes:
            say("")
            say("; ".join(notes).replace("|", "\\|"))
        say("")

    say("## Bench runs at wire = %g" % study.wire)
    say("")
    say("Each run's figures (lines 'name = number' of its command.log) and its wall minutes from file times")
    say("(header.spice, written as the run starts, to the last write of command.log); '-' is outside the run.")
    say("")
    say("| bench | " + " | ".join(study.corners) + " |")
    say("|---|" + "---|" * len(study.corners))
    for b, settings in study.benches.items():
        if settings.get("no_corners"):
            say("| %s | " % b + " | ".join(["not rerun: %s" % settings["no_corners"]] + [""] * (len(study.corners) - 1)) + " |")
            continue
        parts = []
        wanted = study.bench_corners(b)
        for c in study.corners:
            if not study.in_scope(2, b) or c not in wanted:
                parts.append("-")
            else:
                ok, words = study.run_state(2, b, c)
                parts.append(words if ok else "**failed** (below)")
        say("| %s | %s |" % (b, " | ".join(parts)))
    say("")
    if study.failures:
        say("## What could not be read or run")
        say("")
        for wire, what in dict.fromkeys(study.failures):
            say("- wire = %s: %s" % (wire, what))
        say("")
    return "\n".join(out)


# -------------------------------------------------------------------------------------- commands

def write(args, command):
    study = Study(args)
    # Every bench run in scope is looked at first, so a missing folder is written down even where no
    # row names it.
    for b, settings in study.benches.items():
        if not settings.get("no_corners"):
            for c in study.bench_corners(b, 1):
                study.run_state(1, b, c)
    for b in study.scope_benches:
        for c in study.bench_corners(b, 2):
            study.run_state(2, b, c)
    text = render(study, command)
    for folder in (args.wire1, args.wire2):     # folders outside the project by their last parts
        full = Path(folder).resolve()
        if ROOT not in full.parents:
            text = text.replace(str(folder), "/".join(full.parts[-3:]) + " (outside the project)")
    Path(args.out).write_text(text.rstrip("\n") + "\n")
    print("wrote %s" % args.out)
    for wire, what in dict.fromkeys(study.failures):
        print("wire = %s: %s" % (wire, what), file=sys.stderr)
    return 1 if study.failures else 0


def run(args):
    corners, rows, benches = load_config(args.config)
    chosen = [b for b in (args.benches.split(",") if args.benches else benches) if b]
    for b in chosen:
        if b not in benches:
            raise ParseError("there is no bench %r in %s" % (b, args.config))
    chosen = [b for b in chosen if not benches[b].get("no_corners")]
    for name in ("report.json", "spec/values.csv"):     # the wire-1 run, before half an hour of runs
        if not (Path(args.wire1) / name).is_file():
            raise ParseError("the wire-1 run %s has no %s (give --wire1, make WIRE1=)" % (args.wire1, name))
    argv = ["signoff", "sim", args.config, *chosen, "--at", "wire=%g" % float(args.wire), "-j", str(args.j),
            "--out", args.out]
    if args.corner:
        argv += ["--corner", args.corner]
    commit, tree = git_tree(ROOT)
    start = datetime.datetime.now(datetime.timezone.utc)
    t0 = time.monotonic()
    print("wire study: %s" % shlex.join(argv), flush=True)
    lines = []
    process = subprocess.Popen(argv, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    for line in process.stdout:
        sys.stdout.write(line)
        sys.stdout.flush()
        lines.append(line)
    rc = process.wait()
    end = datetime.datetime.now(datetime.timezone.utc)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    out = ROOT / args.out
    if not out.is_dir():
        raise ParseError("signoff sim left no folder %s (exit %d)" % (out, rc))
    (out / SIM_LOG).write_text("".join(lines))
    meaning = {0: "0 (every row met)", 1: "1 (a row missed or a run failed: see the record)"}
    (out / RUN_META).write_text("\n".join([
        "command: %s" % shlex.join(argv),
        "commit: %s" % commit,
        "tree: %s" % tree,
        "start: %s" % stamp(start),
        "end: %s" % stamp(end),
        "exit: %s" % meaning.get(rc, "%d (signoff sim could not run)" % rc),
        "cpu: %.1f min wall, %.1f CPU-min (signoff sim and every run it started)" % (
            (time.monotonic() - t0) / 60, (usage.ru_utime + usage.ru_stime) / 60),
        "benches: %s" % ",".join(chosen),
        "corner: %s" % (args.corner or ""),
    ]) + "\n")
    args.wire2 = args.out
    args.out = args.record
    command = "`python3 docs/wire_study.py run %s`" % " ".join(shlex.quote(w) for w in sys.argv[2:])
    if os.environ.get("MAKELEVEL"):
        command = "`make wire-study` (%s)" % command
    status = write(args, command)
    if rc not in (0, 1):
        print("signoff sim exited %d: it could not run" % rc, file=sys.stderr)
        return 2
    return status


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="what", required=True)
    for name in ("run", "write"):
        p = sub.add_parser(name)
        p.add_argument("--config", default="signoff/pll.toml")
        p.add_argument("--wire", default="2", help="the wire factor of the study run")
        p.add_argument("--wire1", default="build/signoff/pll", help="a whole signoff run folder")
        p.add_argument("--benches", default="", help="benches of the study run, with commas (default: all with corners)")
        p.add_argument("--corner", default="", help="corners with commas in place of each row's (default: each row's)")
        p.add_argument("--commit1", default="", help="commit of the tree the wire-1 run was made from")
        p.add_argument("--commit2", default="", help="commit of the tree the wire-2 run was made from")
        if name == "run":
            p.add_argument("-j", type=int, default=8)
            p.add_argument("--out", default="build/wire-study", help="signoff sim's folder")
            p.add_argument("--record", default="docs/wire-study.md")
        else:
            p.add_argument("--wire2", required=True, help="a signoff sim --at wire=2 folder")
            p.add_argument("--out", required=True, help="the record to write")
    args = parser.parse_args()
    os.chdir(ROOT)
    try:
        if args.what == "run":
            return run(args)
        return write(args, "`python3 docs/wire_study.py write %s`" % " ".join(shlex.quote(w) for w in sys.argv[2:]))
    except (ParseError, OSError, json.JSONDecodeError, tomllib.TOMLDecodeError) as error:
        print("wire study: %s" % error, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

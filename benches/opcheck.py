"""The test of the operating point a deck's analysis starts from (docs/notes/76-op-false-point-benches.md).

ngspice can accept an operating point that is not a solution of the circuit and say nothing: in
docs/notes/75-noise-wrong-bias-point.md a held-ring deck's internal drain node sat at -9099 V after
"Source stepping completed". In DC the decks of benches pfdcp, spe and spur and bench loop's standby
state are transistors, capacitors and resistors fed by voltage sources, every one of them between 0 and
vdd, with some nodes fixed by .ic (spe's charge integrator qn, fed by a current-controlled source, at
0 V): no node, a device's internal node included, can sit outside the span of those voltages by more than
the solver's tolerance, and every value is a number. fault() is that
test; a bench never uses a point that fails it (the next solver aid runs, or the bench fails).

The point a transient (not 'uic') starts from is its first saved time point, every vector at t = 0. A
deck reads it without another solve: node_names() lists the deck's vectors from a 1 fs 'uic' transient of
the same circuit (no operating point, about 0.2 CPU-s), watch() prints each of them at t = 0 to a file
t0_TAG.txt after each transient of the deck, and deck_fault() tests every such file of a finished run.
"""

import math
import re
from pathlib import Path

import pllsim

# A few mV over the solver's tolerance (reltol 1e-3 of 0.7 V); note 75's false point had a node 9.1 kV out.
SPAN_TOL = 5e-3
# Vectors printed on one control line (ngspice's line length is not at stake at 25 names of ~25 chars).
PER_LINE = 25
_TRAN = re.compile(r"(?i)^\s*tran\s")
_PRINTED = re.compile(r"^\s*(\S+)\[0\]\s*=\s*(\S+)\s*$")


def fault(point, lo, hi, need=(), tol=SPAN_TOL):
    """None when `point` ({vector: value}: node voltages, internal nodes included, and '#branch' source
    currents) can be an operating point of a circuit fed only by voltage sources within lo..hi V; else
    what is wrong with it: no values, a vector of `need` missing, a value that is not finite, or nodes
    outside lo - tol .. hi + tol (how many, and the farthest)."""
    if not point:
        return "no operating point"
    missing = [n for n in need if n not in point]
    if missing:
        return "%d vectors missing, first %s" % (len(missing), missing[0])
    bad = [n for n, v in point.items() if not math.isfinite(v)]
    if bad:
        return "%d values not finite, first %s = %s" % (len(bad), bad[0], point[bad[0]])
    out = {n: v for n, v in point.items()
           if not n.endswith("#branch") and n != "time" and not lo - tol <= v <= hi + tol}
    if out:
        worst = max(out, key=lambda n: max(lo - out[n], out[n] - hi))
        supply = [v for n, v in point.items() if n.lower() == "vdd#branch"]
        return ("%d nodes outside the sources' span %.4f..%.4f V, the farthest %s at %.6g V%s"
                % (len(out), lo, hi, worst, out[worst],
                   " (supply current %.3g A)" % supply[0] if supply else ""))
    return None


def node_names(corner, name, body, netlist=None):
    """Every vector of the circuit of `body` (a deck body as pllsim.run takes it; its .control block is
    left out): a 1 fs 'uic' transient in folder NAME, which solves no operating point."""
    circuit = body.split("\n.control", 1)[0]
    deck = "\n".join([circuit, ".control", "set wr_vecnames", "set wr_singlescale",
                      "tran 1f 1f 0 1f uic", "wrdata names.txt all", ".endc"])
    _, folder = pllsim.run(corner, name, deck, netlist=netlist)
    names = [n for n in (folder / "names.txt").read_text().split("\n", 1)[0].split() if n != "time"]
    if not names:
        raise pllsim.SimError("%s: no vectors listed (%s)" % (name, folder / "names.txt"))
    return names


def t0_lines(names, tag):
    """Control lines that print every vector of `names` at t = 0 to t0_TAG.txt (after a transient)."""
    out = []
    for j in range(0, len(names), PER_LINE):
        out.append("print %s %s t0_%s.txt" % (" ".join(n + "[0]" for n in names[j:j + PER_LINE]),
                                              ">" if j == 0 else ">>", tag))
    return out


def watch(body, names):
    """`body` with t0_lines() after each of its transients, tagged 0, 1, ... in the order of the text."""
    out, k = [], 0
    for line in body.split("\n"):
        out.append(line)
        if _TRAN.match(line) and not re.search(r"(?i)\buic\b", line):
            out += t0_lines(names, str(k))
            k += 1
    return "\n".join(out)


def clear(folder):
    """Removes the t0 files of an earlier run in folder (a rerun with the next solver aid)."""
    for p in Path(folder).glob("t0_*.txt"):
        p.unlink()


def read_t0(path):
    """{vector: value} from a t0 file; a value ngspice printed that is not a number reads as nan."""
    point = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        m = _PRINTED.match(line)
        if m:
            try:
                point[m.group(1)] = float(m.group(2))
            except ValueError:
                point[m.group(1)] = math.nan
    return point


def read_op(path):
    """{vector: value} of an operating point put on file by `op` and `wrdata FILE all` (wr_vecnames,
    wr_singlescale: the names on the first line, one row of values); {} when there is none."""
    path = Path(path)
    if not path.exists():
        return {}
    names = path.read_text().split("\n", 1)[0].split()
    rows = [r.split() for r in path.read_text().splitlines()[1:] if r.strip()]
    if len(rows) != 1 or len(rows[0]) != len(names):
        return {}
    point = {}
    for n, v in zip(names, rows[0]):
        try:
            point[n] = float(v)
        except ValueError:
            point[n] = math.nan
    return point


def tag_fault(folder, tag, names, lo, hi):
    """fault() of the point in folder/t0_TAG.txt, every vector of `names` needed."""
    path = Path(folder) / ("t0_%s.txt" % tag)
    if not path.exists():
        return "no operating point on file (%s)" % path
    why = fault(read_t0(path), lo, hi, need=names)
    return None if why is None else "%s (%s)" % (why, path)


def deck_fault(folder, log_text, names, lo, hi):
    """None when every transient of a watch()ed run started from a point that passes fault(), else the
    first that did not. Each transient that solved its operating point prints ngspice's 'Initial Transient
    Solution' table: there must be as many t0 files as tables."""
    files = sorted(Path(folder).glob("t0_*.txt"), key=lambda p: int(p.stem[3:]))
    tables = log_text.count("Initial Transient Solution")
    if len(files) != tables:
        return "%d operating points on file for %d transients (%s)" % (len(files), tables, folder)
    for p in files:
        why = tag_fault(folder, p.stem[3:], names, lo, hi)
        if why:
            return why
    return None

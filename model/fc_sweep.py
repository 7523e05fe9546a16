"""DR-3's sweep: the phase margin of the sampled loop when the crossover f_c moves by -30 .. +30 %.

    python3 model/fc_sweep.py RUN [--out docs/fc-sweep.md] [--commit SHA]

RUN is a whole `signoff run` folder (build/signoff/pll). For each corner, bench model's command.log
(RUN/spec/model/CORNER/command.log) gives the filter (R, C1, C2), the loop delay tau and, for every
band the logic can lock (N, band, code), the pump current I_cp and the ring's gain K at the lock vctrl,
with the f_c and phase margin that the bench computed from them. For each such loop:

    1. the loop is rebuilt from the logged I_cp, K, N, R, C1, C2, tau (model/sampled.py, the bench's
       own equations) and its f_c and phase margin must agree with the logged ones to their rounding
       (f_c within 0.6 %, pm within 0.1 deg), or the command stops: the record is of that loop or none;
    2. the loop gain's scale g (I_cp x K, the product that sets f_c) is solved by bisection on log g
       so that the crossover is f_c x (1 + d), for d = -30, -15, 0, +15, +30 %, the filter, delay and
       hold unchanged; the phase margin and the closed loop's -3 dB bandwidth are read there.

This is the spread that a pump or gain error of the same size would cause; the filter's own spread
(rfac, cfac) is already in the corners. The record gives every loop's margins and, per step d, the
least margin over all corners and bands, against the 55 deg of the row phase_margin. Parsing is strict:
a corner folder with no log, a log without its filter, delay or loop lines, or a loop line that does
not parse stops the command (exit 2). The record is a generated file: rerun the command to renew it.
"""

import argparse
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import sampled  # noqa: E402

CORNERS = ["tt", "ss", "ss_cold", "ff", "ff_hot"]
STEPS = [-30, -15, 0, 15, 30]
PM_MIN = 55.0
NUM = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
FILTER = re.compile(r"^filter (\w+): R (%s) Ohm, C1 (%s) pF, C2 (%s) pF$" % (NUM, NUM, NUM))
DELAY = re.compile(r"^loop delay (\w+): divider (%s) ps \+ fdiv -> dn (%s) ps = (%s) ps$" % (NUM, NUM, NUM))
LOOP = re.compile(r"^sampled loop (\w+) N +(\d+) band +(\d+) code +(\d+): I_cp (%s) uA, K (%s) GHz/V at (%s) V: "
                  r"f_c (%s) MHz, bw (%s) MHz, pm (%s) deg, peaking (%s) dB(  \(pick\))?$"
                  % (NUM, NUM, NUM, NUM, NUM, NUM, NUM))


class ParseError(Exception):
    pass


def read_corner(log_path, corner):
    """The filter, delay and loops that bench model logged at one corner."""
    if not log_path.is_file():
        raise ParseError("%s: missing (bench model's log at %s)" % (log_path, corner))
    flt, tau, loops = None, None, []
    for i, line in enumerate(log_path.read_text().splitlines(), 1):
        line = line.rstrip()
        if line.startswith("filter %s:" % corner):
            m = FILTER.match(line)
            if not m:
                raise ParseError("%s:%d: filter line does not parse: %s" % (log_path, i, line))
            flt = (float(m.group(2)), float(m.group(3)) * 1e-12, float(m.group(4)) * 1e-12)
        elif line.startswith("loop delay %s:" % corner):
            m = DELAY.match(line)
            if not m:
                raise ParseError("%s:%d: loop delay line does not parse: %s" % (log_path, i, line))
            tau = float(m.group(4)) * 1e-12
        elif line.startswith("sampled loop %s " % corner):
            m = LOOP.match(line)
            if not m:
                raise ParseError("%s:%d: sampled loop line does not parse: %s" % (log_path, i, line))
            loops.append(dict(n=int(m.group(2)), band=int(m.group(3)), code=int(m.group(4)),
                              icp=float(m.group(5)) * 1e-6, kvco=float(m.group(6)) * 1e9,
                              v=float(m.group(7)), f_c=float(m.group(8)) * 1e6, bw=float(m.group(9)) * 1e6,
                              pm=float(m.group(10)), pick=bool(m.group(12)), line=i))
    for what, val in (("filter", flt), ("loop delay", tau)):
        if val is None:
            raise ParseError("%s: no %s line for %s" % (log_path, what, corner))
    if not loops:
        raise ParseError("%s: no sampled loop line for %s" % (log_path, corner))
    return flt, tau, loops


def crossover_scale(target_fc, lp, flt, tau):
    """The scale g of I_cp x K at which the crossover is target_fc (bisection on log g)."""
    r, c1, c2 = flt

    def fc(g):
        return sampled.analyse(lp["icp"] * g, lp["kvco"], lp["n"], r, c1, c2, tau)["f_c"]

    lo, hi = 0.05, 20.0
    if not fc(lo) < target_fc < fc(hi):
        raise ValueError("f_c %.3g Hz is not reached by scales %g .. %g" % (target_fc, lo, hi))
    for _ in range(80):
        mid = math.sqrt(lo * hi)
        if fc(mid) < target_fc:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def sweep(run):
    out = []
    for corner in CORNERS:
        log_path = Path(run) / "spec" / "model" / corner / "command.log"
        flt, tau, loops = read_corner(log_path, corner)
        r, c1, c2 = flt
        for lp in loops:
            nom = sampled.analyse(lp["icp"], lp["kvco"], lp["n"], r, c1, c2, tau)
            if abs(nom["f_c"] / lp["f_c"] - 1) > 0.006 or abs(nom["pm_deg"] - lp["pm"]) > 0.1:
                raise ParseError("%s:%d: the rebuilt loop reads f_c %.3f MHz, pm %.2f deg against the logged "
                                 "%.2f MHz, %.1f deg" % (log_path, lp["line"], nom["f_c"] / 1e6, nom["pm_deg"],
                                                         lp["f_c"] / 1e6, lp["pm"]))
            row = dict(corner=corner, **lp, steps={})
            for d in STEPS:
                g = crossover_scale(nom["f_c"] * (1 + d / 100.0), lp, flt, tau)
                res = sampled.analyse(lp["icp"] * g, lp["kvco"], lp["n"], r, c1, c2, tau)
                row["steps"][d] = dict(g=g, f_c=res["f_c"], pm=res["pm_deg"], bw=res["bw"])
            out.append(row)
    return out


def record(rows, run, commit):
    worst = {d: min(rows, key=lambda x: x["steps"][d]["pm"]) for d in STEPS}
    lines = [
        "# DR-3: phase margin with the crossover moved by -30 .. +30 %",
        "",
        "Generated by `python3 model/fc_sweep.py %s` (make fc-sweep) on %s from bench model's logs of "
        "that `signoff run` folder%s. Do not edit: rerun the command." % (
            run, datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            " (commit %s)" % commit if commit else ""),
        "",
        "Each loop is every band the logic can lock at the corner (N, band, code), rebuilt from the pump "
        "current, ring gain, filter and loop delay that the bench logged (its f_c and margin agree with "
        "the logged ones); the loop gain's scale g moves f_c by the step, filter, delay and hold kept. "
        "Row phase_margin: at least %.0f deg." % PM_MIN,
        "",
        "## Least margin over every corner and band, by step",
        "",
        "| f_c step | least pm (deg) | at | g | margin to %.0f deg |" % PM_MIN,
        "|---|---|---|---|---|",
    ]
    for d in STEPS:
        w = worst[d]
        s = w["steps"][d]
        lines.append("| %+d %% | %.1f | %s N %d band %d code %d | %.3f | %+.1f deg |"
                     % (d, s["pm"], w["corner"], w["n"], w["band"], w["code"], s["g"], s["pm"] - PM_MIN))
    lines += ["", "## Every loop", "",
              "| corner | N | band | code | pick | f_c (MHz) | " + " | ".join("pm %+d %%" % d for d in STEPS)
              + " | bw at -30 / +30 % (MHz) |",
              "|---|---|---|---|---|---|" + "---|" * len(STEPS) + "---|"]
    for x in rows:
        lines.append("| %s | %d | %d | %d | %s | %.2f | %s | %.2f / %.2f |"
                     % (x["corner"], x["n"], x["band"], x["code"], "yes" if x["pick"] else "", x["f_c"] / 1e6,
                        " | ".join("%.1f" % x["steps"][d]["pm"] for d in STEPS),
                        x["steps"][-30]["bw"] / 1e6, x["steps"][30]["bw"] / 1e6))
    low = min(worst[d]["steps"][d]["pm"] for d in STEPS)
    lines += ["", "Least margin over the whole sweep: %.1f deg (%s)." % (
        low, "above %.0f deg at every step" % PM_MIN if low >= PM_MIN else "BELOW %.0f deg" % PM_MIN), ""]
    return "\n".join(lines), low


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", help="a whole signoff run folder, e.g. build/signoff/pll")
    ap.add_argument("--out", help="write the record here (markdown)")
    ap.add_argument("--commit", help="the commit the run was made from")
    a = ap.parse_args()
    try:
        rows = sweep(a.run)
    except ParseError as e:
        print("fc_sweep: %s" % e, file=sys.stderr)
        return 2
    commit = a.commit
    if commit is None:
        try:
            commit = subprocess.run(["git", "-C", a.run, "rev-parse", "--short", "HEAD"], capture_output=True,
                                    text=True, check=True).stdout.strip()
        except (subprocess.CalledProcessError, OSError):
            commit = None
    shown = a.run
    full = Path(a.run).resolve()
    if Path(__file__).resolve().parent.parent not in full.parents:
        shown = "/".join(full.parts[-3:]) + " (outside the project)"      # no machine folder
    text, low = record(rows, shown, commit)
    if a.out:
        Path(a.out).write_text(text)
        print("fc_sweep: %s written; least phase margin %.1f deg" % (a.out, low))
    else:
        print(text)
    return 0 if low >= PM_MIN else 1


if __name__ == "__main__":
    sys.exit(main())

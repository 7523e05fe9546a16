"""make loop-timing: runs bench `loop` at tt, ss and ff in parallel (one ngspice thread each), records
the wall time, the CPU time (of signoff sim and everything it ran, from wait4) and the result of each,
failures too, in docs/loop-timing.md, and states from it which run serves at each corner (DR-9): the
full transistor loop, or the specification's two runs where a full one would exceed 30 minutes. The
time is measured, never used as a limit.
"""

import datetime
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff"]
LIMIT_MIN = 30.0
OUT = ROOT / "docs" / "loop-timing.md"


def main():
    procs = {}
    for c in CORNERS:
        log = open(ROOT / "build" / ("loop-timing-%s.log" % c), "w")
        procs[c] = (subprocess.Popen(["signoff", "sim", "signoff/pll.toml", "loop", "--corner", c,
                                      "--out", "build/signoff/pll.sim.loop_%s" % c],
                                     cwd=ROOT, stdout=log, stderr=subprocess.STDOUT),
                    time.monotonic(), log)
    rows, done = [], {}
    while len(done) < len(procs):          # each corner's wall and CPU time are taken when it ends
        for c, (p, t0, log) in procs.items():
            if c in done:
                continue
            pid, status, ru = os.wait4(p.pid, os.WNOHANG)
            if pid == p.pid:
                p.returncode = os.waitstatus_to_exitcode(status)
                done[c] = (p.returncode, (time.monotonic() - t0) / 60,
                           (ru.ru_utime + ru.ru_stime) / 60)
                log.close()
        time.sleep(5)
    for c in CORNERS:
        rc, minutes, cpu = done[c]
        text = (ROOT / "build" / ("loop-timing-%s.log" % c)).read_text(errors="replace")
        m = re.search(r"loop %s: (.*)" % c, text)
        figures = m.group(1).strip() if m else "no figures (see the log)"
        served = "full transistor loop" if minutes <= LIMIT_MIN else \
            "two runs (behavioural settling run and ten transistor cycles in lock)"
        rows.append("| %s | %.1f | %.1f | %d | %s | %s |" % (c, minutes, cpu, rc, figures, served))
        print("%s: %.1f min, %.1f CPU-min, exit %d, %s" % (c, minutes, cpu, rc, figures))
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() or "no commit"
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "cells", "spice", "model", "benches"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    tree = "commit %s%s" % (head, ", with uncommitted changes to cells/spice/model/benches" if dirty
                            else ", clean")
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    OUT.write_text(
        "# Timing of the closed transistor loop (DR-9)\n\n"
        "Written by `make loop-timing` (benches/loop_timing.py) on %s, on %s: bench `loop` run by\n"
        "`signoff sim signoff/pll.toml loop --corner C` at tt, ss and ff in parallel, one ngspice thread\n"
        "each, on this project's machine (%s cores). A corner whose full run took at most %.0f minutes\n"
        "is served by the full transistor loop; a longer one by the specification's two runs. The\n"
        "choice is made from this record, before and apart from any result. Exit 1 with figures is\n"
        "signoff sim's verdict on a row of the bench (locked, model_err_pct, djcc_pp_ps), not a failed\n"
        "run; a failed run prints no figures. CPU minutes are those of signoff sim and all it ran.\n\n"
        "| corner | minutes | CPU minutes | exit | figures printed | run that serves |\n"
        "|---|---|---|---|---|---|\n%s\n"
        % (stamp, tree, subprocess.run(["nproc"], capture_output=True, text=True).stdout.strip(),
           LIMIT_MIN, "\n".join(rows)))
    print("wrote %s" % OUT.relative_to(ROOT))


if __name__ == "__main__":
    sys.exit(main())

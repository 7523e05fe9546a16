"""Runs the behavioural loop (model/beh_loop.sp) and decides whether it locked.

The deck runs in its own folder (build/model/beh_loop by default) with one ngspice thread; its
Verilog-A oscillator and filter come from build/osdi (built here by `make osdi` when stale). The
deck writes the detector's digital edges (edges.vcd: ref, fdiv, up, dn) and vctrl (vctrl.txt).

Phase error of a reference cycle: the divided rising edge minus the reference rising edge nearest to
it, both as the detector sees them (after the bridges); positive when the feedback lags.

Lock, judged on the last 20 reference cycles of the run:
  - the divided clock has as many rising edges as the reference in the window that holds those
    20 reference edges (+-half a reference period around them), and
  - the phase error has settled: |phase error| below 5 ps in each of them and its spread
    (max - min) below 2 ps.
settle_ns is the time of the first reference edge from which |phase error| stays below 5 ps to the
end of the run (only printed meaningfully when locked; it is -1 otherwise).

Figures on standard output as `name = number`: locked, settle_ns, phase_err_ps (mean of the last
20 cycles), phase_spread_ps, phase_err0_ps (first cycle, the starting error); diagnostics on
standard error. A failed simulation exits non-zero.

Usage: python3 model/beh.py [--plot FILE] [--dir DIR] [--set NAME=VALUE ...]

step_response(params, phase0_s, vctrl0, t_ns, folder) runs the same deck from a preset vctrl and phase
error with parameters measured on transistors (model/blocks.py loop_params()): the model's side of
bench `loop`'s comparison.
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from pllsim import SimError, _BENIGN, _FATAL, figure, log  # noqa: E402

DECK = ROOT / "model" / "beh_loop.sp"
OSDI = ["vco", "lf"]
WINDOW = 20          # reference cycles judged for lock
PE_MAX_PS = 5.0      # largest |phase error| in the window
SPREAD_MAX_PS = 2.0  # largest max - min of the phase error in the window


def build_osdi():
    """Compiles model/*.va through the Makefile (only what is stale)."""
    proc = subprocess.run(["make", "-s", "osdi"], cwd=ROOT, stdout=sys.stderr, stderr=sys.stderr)
    if proc.returncode != 0:
        raise SimError("make osdi failed")
    for name in OSDI:
        if not (ROOT / "build" / "osdi" / (name + ".osdi")).is_file():
            raise SimError("build/osdi/%s.osdi missing" % name)


def write_deck(folder, overrides):
    """Copies the deck into folder, with .param overrides, and writes its .spiceinit."""
    text = DECK.read_text()
    for name, value in overrides.items():
        pat = re.compile(r"(?im)^(\.param\s+%s\s*=\s*)\S+\s*$" % re.escape(name))
        text, count = pat.subn(lambda m: m.group(1) + value, text)
        if count != 1:
            raise SystemExit("beh.py: no single '.param %s' in %s" % (name, DECK))
    deck = folder / "beh_loop.sp"
    deck.write_text(text)
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += ["osdi %s" % (ROOT / "build" / "osdi" / (n + ".osdi")) for n in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return deck


def run(folder, deck):
    """Runs ngspice on the deck in folder; raises SimError on an error or an aborted run."""
    for stale in ("edges.vcd", "vctrl.txt"):
        (folder / stale).unlink(missing_ok=True)
    logf = folder / "beh_loop.log"
    with open(logf, "w") as fh:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=fh,
                              stderr=subprocess.STDOUT)
    out = logf.read_text(errors="replace")
    bad = [m.group(0) for m in _FATAL.finditer(out) if not _BENIGN.search(m.group(0))]
    if proc.returncode != 0 or bad:
        raise SimError("beh_loop: ngspice exit %d: %s (log %s)"
                       % (proc.returncode, "; ".join(bad[:3]) or "failed", logf))
    for need in ("edges.vcd", "vctrl.txt"):
        if not (folder / need).is_file():
            raise SimError("beh_loop: %s not written (log %s)" % (need, logf))


def read_vcd(path):
    """Rising-edge times (s) of each signal in an ngspice eprvcd file."""
    unit = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    text = path.read_text()
    m = re.search(r"\$timescale\s+(\d+)\s*(\w+)\s+\$end", text)
    if not m:
        raise SimError("%s: no timescale" % path)
    scale = int(m.group(1)) * unit[m.group(2)]
    ids, rises, last, now = {}, {}, {}, 0.0
    for m in re.finditer(r"\$var\s+\w+\s+\d+\s+(\S+)\s+(\S+)\s+\$end", text):
        ids[m.group(1)] = m.group(2)
        rises[m.group(2)] = []
        last[m.group(2)] = "x"
    body = text.split("$enddefinitions $end", 1)[1]
    for line in body.split():
        if line.startswith("#"):
            now = int(line[1:]) * scale
        elif line[0] in "01xzXZ" and line[1:] in ids:
            name = ids[line[1:]]
            if line[0] == "1" and last[name] != "1" and now > 0:
                rises[name].append(now)
            last[name] = line[0]
    return {k: np.array(v) for k, v in rises.items()}


def phase_errors(ref, fdiv):
    """For each reference edge, the nearest divided edge minus it (s)."""
    if len(fdiv) == 0:
        return np.full(len(ref), np.nan)
    idx = np.clip(np.searchsorted(fdiv, ref), 1, len(fdiv) - 1)
    left, right = fdiv[idx - 1], fdiv[idx]
    near = np.where(np.abs(left - ref) <= np.abs(right - ref), left, right)
    return near - ref


def judge(ref, fdiv, tref, tstop):
    """Lock decision over the last WINDOW reference cycles; returns a dict of results."""
    ref = ref[ref <= tstop - tref / 2]  # each judged edge has half a period after it in the run
    if len(ref) < WINDOW + 1:
        raise SimError("beh_loop: only %d reference edges" % len(ref))
    pe = phase_errors(ref, fdiv) * 1e12
    last = ref[-WINDOW:]
    lo, hi = last[0] - tref / 2, last[-1] + tref / 2
    n_fdiv = int(np.sum((fdiv >= lo) & (fdiv < hi)))
    win = pe[-WINDOW:]
    count_ok = n_fdiv == WINDOW
    settled = bool(np.all(np.abs(win) < PE_MAX_PS) and np.ptp(win) < SPREAD_MAX_PS)
    locked = count_ok and settled
    inside = np.abs(pe) < PE_MAX_PS
    outside = np.where(~inside)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    settle = ref[first] if locked and first < len(ref) else float("nan")
    return dict(ref=ref, pe=pe, locked=locked, count_ok=count_ok, n_fdiv=n_fdiv,
                settled=settled, settle=settle, pe_last=float(np.mean(win)),
                spread=float(np.ptp(win)), pe0=float(pe[0]))


def plot(path, res, vctrl_t, vctrl_v):
    """Phase error and vctrl against time."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    a1.plot(res["ref"] * 1e9, res["pe"], ".-", ms=2, lw=0.7)
    a1.axhspan(-PE_MAX_PS, PE_MAX_PS, color="g", alpha=0.15, label="+-%g ps" % PE_MAX_PS)
    if res["locked"]:
        a1.axvline(res["settle"] * 1e9, color="k", ls="--", lw=0.8,
                   label="settled %.0f ns" % (res["settle"] * 1e9))
    a1.set_ylabel("phase error (ps)")
    a1.legend(loc="lower right", fontsize=8)
    a1.grid(alpha=0.3)
    a1.set_title("behavioural loop, 6 GHz, N = 12, tt: locked = %d" % res["locked"])
    a2.plot(vctrl_t * 1e9, vctrl_v * 1e3, lw=0.8)
    a2.set_ylabel("vctrl (mV)")
    a2.set_xlabel("time (ns)")
    a2.grid(alpha=0.3)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110)
    log("plot written: %s" % path)


def deck_param(text, name):
    """Value of a numeric .param in the deck text (with SPICE suffixes)."""
    m = re.search(r"(?im)^\.param\s+%s\s*=\s*(\S+)\s*$" % re.escape(name), text)
    if not m:
        raise SystemExit("beh.py: no '.param %s' in the deck" % name)
    sfx = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    v = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", m.group(1).lower())
    if not v:
        raise SystemExit("beh.py: .param %s = %s is not a plain number" % (name, m.group(1)))
    return float(v.group(1)) * sfx.get(v.group(2) or "", 1.0)


def step_response(params, phase0_s, vctrl0, t_ns, folder):
    """The behavioural loop's response to a phase step, from the same start as the transistor loop.

    params: a dict of model/blocks.py loop_params() (measured at the corner): n_div, kvco, v_lock,
    icp_up, icp_dn, r, c1, c2, t_ref_up, t_fb_dn, overlap, t_div, vdd. The oscillator is linear about
    the band's lock point, f = N f_ref + kvco (vctrl - v_lock); the detector's flip-flops take the
    measured ref -> up and fdiv -> dn delays, its reset the measured overlap; the divider the measured
    delay from the ring's edge to fdiv. Both filter capacitors start at vctrl0; the first divided edge
    comes phase0_s after the first reference edge (as the detector sees them; positive: fdiv lags).
    Runs t_ns of transient in folder. Returns (t_edges_s, phase_error_s): each reference edge and
    the nearest divided edge minus it, as numpy arrays."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    n = int(params["n_div"])
    tref = 2e-9
    tbr = 1e-12
    f_lock = n / tref
    f0 = f_lock + params["kvco"] * (vctrl0 - params["v_lock"])
    t_div = max(params["t_div"], 2 * tbr)
    # the oscillator's rise t_e = 1 ns makes the first divided edge (the divider fires on rise k <= N,
    # so no divided edge comes before it); the first reference edge t_r0 (detector side: t_r0 + tbr)
    # lies phase0_s before that divided edge
    # (the oscillator starts at phase 0.75, its output low, a quarter cycle before its first rise)
    k = int(math.floor(f0 * 1e-9)) + 1
    t_e = (k - 0.75) / f0
    ph0 = 0.75
    t_r0 = t_e - tbr - phase0_s + t_div
    if t_r0 < 0.1e-9 or f0 * t_e > n:
        raise SimError("step_response: phase0 %.3g s out of reach (first reference edge at %.3g s)"
                       % (phase0_s, t_r0))
    icount = (n - (k - 1)) % n
    overlap = max(params["overlap"], 3e-12)
    trr = 1e-12
    sets = {"n": "%d" % n, "tref": "%.6g" % tref, "fc": "%.9g" % f_lock, "kvco": "%.6g" % params["kvco"],
            "vc": "%.6g" % params["v_lock"], "vpre": "%.6g" % vctrl0, "vdd": "%.6g" % params["vdd"],
            "icp_up": "%.6g" % params["icp_up"], "icp_dn": "%.6g" % params["icp_dn"],
            "r": "%.6g" % params["r"], "c1": "%.6g" % params["c1"], "c2": "%.6g" % params["c2"],
            "tbr": "%.3g" % tbr, "tff_up": "%.4g" % max(params["t_ref_up"] - tbr, 1e-13),
            "tff_dn": "%.4g" % max(params["t_fb_dn"] - tbr, 1e-13), "trr": "%.3g" % trr,
            "treset": "%.4g" % (overlap - trr), "tdiv": "%.4g" % (t_div - tbr),
            "tlead": "%.6g" % (t_r0 - 125e-12), "ph0": "%.9f" % ph0, "icount": "%d" % icount,
            "tstop": "%.6g" % (t_ns * 1e-9), "tmax": "0.5p"}
    build_osdi()
    deck = write_deck(folder, sets)
    log("step_response: f0 %.6g Hz, first oscillator rise %d at %.4g s, ph0 %.4f, i_count %d (folder %s)"
        % (f0, k, t_e, ph0, icount, folder))
    run(folder, deck)
    edges = read_vcd(folder / "edges.vcd")
    ref = edges["ref"]
    ref = ref[ref <= t_ns * 1e-9 - tref / 2]
    pe = phase_errors(ref, edges["fdiv"])
    return ref, pe


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--plot", help="write a PNG of phase error and vctrl")
    ap.add_argument("--dir", default=str(ROOT / "build" / "model" / "beh_loop"),
                    help="folder the deck runs in")
    ap.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                    help="override a .param of the deck")
    args = ap.parse_args()
    overrides = dict(s.split("=", 1) for s in args.set)
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        build_osdi()
        deck = write_deck(folder, overrides)
        text = deck.read_text()
        tref, tstop = deck_param(text, "tref"), deck_param(text, "tstop")
        log("running %s in %s" % (deck.name, folder))
        run(folder, deck)
        edges = read_vcd(folder / "edges.vcd")
        res = judge(edges["ref"], edges["fdiv"], tref, tstop)
        vdata = np.loadtxt(folder / "vctrl.txt", ndmin=2)
        vt, vv = vdata[:, 0], vdata[:, 1]
    except SimError as err:
        log("beh.py failed: %s" % err)
        sys.exit(1)
    log("reference edges %d, divided edges %d; last %d cycles: divided count %d (%s), "
        "|pe| max %.3f ps, spread %.3f ps (%s)"
        % (len(res["ref"]), len(edges["fdiv"]), WINDOW, res["n_fdiv"],
           "equal" if res["count_ok"] else "NOT equal", np.max(np.abs(res["pe"][-WINDOW:])),
           res["spread"], "settled" if res["settled"] else "NOT settled"))
    # In lock the oscillator runs at N f_ref, so vctrl must sit where the oscillator's law puts it:
    # a check that the deck's oscillator parameters took effect.
    v_lock = deck_param(text, "vc") + (deck_param(text, "n") / tref - deck_param(text, "fc")) \
        / deck_param(text, "kvco")
    log("vctrl at the end %.4f V; the oscillator's law puts N f_ref at %.4f V" % (vv[-1], v_lock))
    figure("locked", int(res["locked"]), "%d")
    figure("settle_ns", res["settle"] * 1e9 if res["locked"] else -1, "%.2f")
    figure("phase_err_ps", res["pe_last"], "%.3f")
    figure("phase_spread_ps", res["spread"], "%.3f")
    figure("phase_err0_ps", res["pe0"], "%.2f")
    if args.plot:
        plot(args.plot, res, vt, vv)


if __name__ == "__main__":
    main()

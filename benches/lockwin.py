"""Lock window bench (pll_pfd, pll_lockwin): the two-sided window of DR-1 on the real detector.

ref and fb run at 500 MHz; fb is offset by phi (phi > 0: fb lags, the detector pulses up; phi < 0:
fb leads, it pulses dn). Each phase point is its own detector and lock window in one deck, all
driven by the one ref. The supply ramps up from 0 V (a trivial operating point), then the detector
leaves reset (en rises) while both inputs are low, before the first edge; the run lasts N_CYCLES reference cycles, and inwin is read half a period after each of
the last N_READ reference edges (it changes on a reference edge and holds for the cycle).

Figures (standard output):
  errors                count of wrong reads over phi = +-20, +-50, +-200, +-1000, +-1900 ps
                        (expected in, in, out, out, out on both signs), N_READ reads a point; a read
                        that is neither a clean high nor a clean low counts as wrong.
  tau_ld_margin_min_ps  tau_ld minus the detector's overlap, the smaller of the two signs.
  tau_ld_margin_max_ps  the same, the larger of the two signs.
  How the margin is measured: one search deck steps |phi| over SEARCH (both signs) and finds, for
  each sign, the last point that reads in and the first that reads out. tau_ld is the leading
  pulse's width (up for phi > 0, dn for phi < 0, at vdd/2) midway between those two points; the
  overlap is the time with both up and dn above vdd/2 in the same cycles. Both come from the same
  run, and the margin is their difference (to the first order it equals the phase threshold); its
  resolution is half the SEARCH step (7.5 ps), and the bracket is printed to standard error.
Diagnostics (standard error): every read, widths, overlap, thresholds, supply current.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pllsim  # noqa: E402
from pllsim import log, figure, SimError  # noqa: E402

T = 2e-9            # reference period
T0 = 2.2e-9         # first reference edge; fb's first edge is T0 + phi (>= 0.3 ns)
T_VDD = 50e-12      # supply ramp from 0
T_EN = 0.15e-9      # detector leaves reset, both inputs low
TR = 15e-12         # input edge time
N_CYCLES = 4        # reference cycles after T0 in the main run (the window settles in two)
N_READ = 2          # reads of inwin: at the last N_READ reference edges + T/2
PHIS = [20e-12, 50e-12, 200e-12, 1000e-12, 1900e-12]
IN_WINDOW = {20e-12: True, 50e-12: True, 200e-12: False, 1000e-12: False, 1900e-12: False}
SEARCH = [k * 15e-12 + 10e-12 for k in range(2, 8)]  # 40 .. 115 ps, both signs
T0_SEARCH = 0.4e-9                               # first reference edge of the search deck
N_SEARCH_CYCLES = 3


def pulse(t0, vdd):
    return "pulse(0 %g %g %g %g %g %g)" % (vdd, t0, TR, TR, T / 2 - TR, T)


def deck(c, phis, ncyc, t0):
    """One detector and one lock window per phase; ref shared. Saves up, dn, inwin of each."""
    vdd = c.vdd
    lines = [
        ".options method=trap",
        # supply ramps up from 0 (a trivial operating point), then the detector leaves reset
        "Vdd vdd 0 pwl(0 0 %g %g)" % (T_VDD, vdd),
        "Vss vss 0 0",
        "Vref ref 0 %s" % pulse(t0, vdd),
        "Ven en 0 pwl(0 0 %g 0 %g %g)" % (T_EN, T_EN + TR, vdd),
        "C_ref ref vss {1f*wire}",
        "C_en en vss {1f*wire}",
    ]
    vecs = []
    for k, phi in enumerate(phis):
        lines += [
            "Vfb%d fb%d 0 %s" % (k, k, pulse(t0 + phi, vdd)),
            "Xp%d vdd vss ref fb%d en up%d dn%d pll_pfd" % (k, k, k, k),
            "Xw%d vdd vss ref up%d dn%d inwin%d pll_lockwin" % (k, k, k, k),
            # nets between blocks: 1 fF x wire each
            "C_fb%d fb%d vss {1f*wire}" % (k, k),
            "C_up%d up%d vss {1f*wire}" % (k, k),
            "C_dn%d dn%d vss {1f*wire}" % (k, k),
            "C_iw%d inwin%d vss {1f*wire}" % (k, k),
        ]
        vecs += ["v(up%d)" % k, "v(dn%d)" % k, "v(inwin%d)" % k]
    tstop = t0 + ncyc * T
    lines += [
        ".control",
        "save i(Vdd) " + " ".join(vecs),
        "tran 0.5p %g 0 1p" % tstop,
        "wrdata waves.txt " + " ".join(vecs),
        "meas tran idd avg i(Vdd) from=%g to=%g" % (tstop - 2 * T, tstop),
        "print idd",
        ".endc",
    ]
    return "\n".join(lines), tstop


def high_time(t, a, b, level, t_from, t_to):
    """Time within [t_from, t_to] with both a and b above level (b may be None: a alone)."""
    m = a > level if b is None else (a > level) & (b > level)
    sel = (t >= t_from) & (t <= t_to)
    tt, mm = t[sel], m[sel]
    dt = np.diff(tt)
    return float(np.sum(dt * mm[:-1]))


def simulate(c, name, phis, ncyc, t0=T0):
    body, tstop = deck(c, phis, ncyc, t0)
    values, folder = pllsim.run(c, name, body, need=["idd"])
    t, cols = pllsim.read_wrdata(folder / "waves.txt")
    half = c.vdd / 2
    out = []
    for k, phi in enumerate(phis):
        up, dn, iw = cols[3 * k], cols[3 * k + 1], cols[3 * k + 2]
        reads = []
        for j in range(N_READ):
            tr = tstop - (N_READ - 1 - j) * T - T / 2      # half a period after a reference edge
            v = float(np.interp(tr, t, iw))
            reads.append(1 if v > 0.8 * c.vdd else 0 if v < 0.2 * c.vdd else -1)
        # widths over the last two periods, taken from the reference edge that precedes the
        # leading pulse (fb leads for phi < 0, so its window starts earlier)
        w0 = tstop - 2 * T + min(phi, 0.0) - T / 4
        lead = up if phi > 0 else dn
        width = high_time(t, lead, None, half, w0, w0 + 2 * T) / 2
        overlap = high_time(t, up, dn, half, w0, w0 + 2 * T) / 2
        out.append({"phi": phi, "reads": reads, "width": width, "overlap": overlap})
    return out, -values["idd"]


def reads_in(point):
    """True if every read is a clean in, False if every read is a clean out, None otherwise."""
    r = point["reads"]
    if all(x == 1 for x in r):
        return True
    if all(x == 0 for x in r):
        return False
    return None


def thresholds(c):
    """tau_ld - overlap for each sign, from one deck stepping |phi| over SEARCH."""
    phis = [s * m for s in (1, -1) for m in SEARCH]
    pts, _ = simulate(c, "search", phis, N_SEARCH_CYCLES, T0_SEARCH)
    margins = []
    for sign, tag in ((1, "pos"), (-1, "neg")):
        mine = [p for p in pts if p["phi"] * sign > 0]
        last_in = first_out = None
        for p in mine:
            state = reads_in(p)
            log("  search %s phi=%6.0f ps reads=%s width=%.1f ps overlap=%.1f ps"
                % (tag, p["phi"] * 1e12, p["reads"], p["width"] * 1e12, p["overlap"] * 1e12))
            if first_out is None:
                if state is True:
                    last_in = p
                else:
                    first_out = p
        if last_in is None or first_out is None:
            raise SimError("lockwin %s: no in/out bracket within %.0f..%.0f ps"
                           % (tag, SEARCH[0] * 1e12, SEARCH[-1] * 1e12))
        tau_ld = 0.5 * (last_in["width"] + first_out["width"])
        overlap = 0.5 * (last_in["overlap"] + first_out["overlap"])
        log("lockwin %s: last in at %.0f ps, first out at %.0f ps; tau_ld = %.1f ps, overlap = "
            "%.1f ps, margin = %.1f ps (+-%.1f)" % (tag, abs(last_in["phi"]) * 1e12,
                                                   abs(first_out["phi"]) * 1e12, tau_ld * 1e12,
                                                   overlap * 1e12, (tau_ld - overlap) * 1e12,
                                                   0.5 * (first_out["width"] - last_in["width"]) * 1e12))
        margins.append(tau_ld - overlap)
    return margins


def bench(c):
    log("lockwin at %s: vdd %g V, %g C, wire %g" % (c.name, c.vdd, c.temp, c.wire))
    phis = [s * m for m in PHIS for s in (1, -1)]
    pts, idd = simulate(c, "main", phis, N_CYCLES)
    errors = 0
    for p in pts:
        want = IN_WINDOW[abs(p["phi"])]
        wrong = sum(1 for r in p["reads"] if r != (1 if want else 0))
        errors += wrong
        log("phi=%7.0f ps want %s reads %s (1 in, 0 out, -1 unclear) wrong %d; lead width %.1f ps, "
            "overlap %.1f ps" % (p["phi"] * 1e12, "in " if want else "out", p["reads"], wrong,
                                 p["width"] * 1e12, p["overlap"] * 1e12))
    log("supply: %.3f mW for %d detector+window pairs (%.4f mW each)"
        % (idd * c.vdd * 1e3, len(phis), idd * c.vdd * 1e3 / len(phis)))
    margins = thresholds(c)
    figure("errors", errors, "%d")
    figure("tau_ld_margin_min_ps", min(margins) * 1e12, "%.1f")
    figure("tau_ld_margin_max_ps", max(margins) * 1e12, "%.1f")


if __name__ == "__main__":
    pllsim.main(bench)

"""Lock window bench (pll_pfd, pll_lockwin): the two-sided window of DR-1 on the real detector.

Two decks: one detector, one lock window, and pll_cp with pll_bias on up and dn at
the lowest code the logic can pick here (review L-4; the ring measured in the same bench). ref and fb
come through their drivers (review L-8, as benches/pfdcp.py), at 500 MHz, fb offset by
phi (phi > 0: fb lags, the detector pulses up; phi < 0: fb leads, it pulses dn). A .control block
runs one transient a phase point, changing the edge times with alterparam. The supply ramps up from
0 V (a trivial operating point) and the detector leaves reset (en rises) while both inputs are low;
the first edges of ref and fb come at T0 and T0 + phi (the later one shifted, so that the first
cycle is already a normal one). inwin changes on a reference edge and holds for the cycle; it is
read half a period after reference edges 2 and 3 (settled: the first verdict lands on edge 1).

Figures (standard output):
  errors                count of wrong reads over phi = +-20, +-50, +-200, +-1000, +-1900 ps
                        (expected in, in, out, out, out on both signs) and phi = 0 (in: the locked
                        state), N_READ reads a point; a read that is neither a clean high nor a
                        clean low counts as wrong.
  tau_ld_margin_min_ps  tau_ld minus the detector's overlap, the smaller of the two signs.
  tau_ld_margin_max_ps  the same, the larger of the two signs.
  How the margin is measured: for each sign, ngspice bisects |phi| between 10 ps (in) and 160 ps
  (out) in N_BISECT steps (one transient each, 3 cycles, inwin read after reference edge 2: in if
  above vdd/2, as a half level can persist at the threshold in the dynamic flops). From
  the largest |phi| read in and the smallest read out (a bracket of 150 ps / 2^N_BISECT, 2.3 ps),
  tau_ld is the leading pulse's width (up for phi > 0, dn for phi < 0, at vdd/2, cycle 1) and the
  overlap the time with both up and dn above vdd/2 in the same cycle, each the mean of the two runs;
  the margin is their difference (to the first order it equals the phase threshold). The bracket is
  printed to standard error.
  inwin_delay_ps        inwin's delay after ref's rise (review M-1): from ref's crossing of vdd/2 at the
                        lock window's input to inwin's next crossing of vdd/2, rising or falling, the
                        worst over every crossing after the first reference rise in the phase points'
                        runs (the eleven of errors, 4 cycles each); benches/inwin_delay.tcl measures it
                        and fails when inwin crosses nowhere or more than T/2 after a reference rise.
  inwin_delay_min_ps    the least of the same delays (for the hold side of pll_ctrl's inwin input).
Diagnostics (standard error): every read, widths, overlap, thresholds, supply current.
Run time: 23 transients in two processes, besides the ring's table: the first N_SHARED bisection steps
of each sign in one deck that bench model's lock window runs alike (pllsim.run_shared(): one run serves
both benches of a corner in a signoff run, note 156), the phase points and the last steps in the other.
"""

import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import pllsim  # noqa: E402
import ringtune  # noqa: E402
import rule  # noqa: E402
from pllsim import log, figure, SimError  # noqa: E402

T = 2e-9            # reference period
T0 = 0.4e-9         # first edge of the earlier input
T_VDD = 50e-12      # supply ramp from 0
T_EN = 0.15e-9      # detector leaves reset, both inputs low
TR = 15e-12         # input edge time
N_READ = 2          # reads of inwin, after reference edges 2 and 3 (+ T/2)
PHIS = [0.0] + [s * m for m in (20e-12, 50e-12, 200e-12, 1000e-12, 1900e-12) for s in (1, -1)]
IN_WINDOW = {0.0: True, 20e-12: True, 50e-12: True, 200e-12: False, 1000e-12: False,
             1900e-12: False}
BIS_LO, BIS_HI = 10e-12, 160e-12     # bisection bracket of |phi|: in at LO, out at HI
N_BISECT = 6
N_SHARED = 4        # the first steps a sign, one deck shared with bench model's lock window
# 2 ps maximum step: the edges move by less than 1 ps against a 1 ps step (note 31), and 1 ps
# met an ngspice abort (timestep too small at a source breakpoint) at one bisection phase
STEP = ("1p", "2p")


def edge_times(phi):
    """First reference edge and first fb edge: the earlier of the two at T0."""
    return T0 + max(0.0, -phi), T0 + max(0.0, phi)


def run_block(tag, edges, tstop, wfile, read_times, step):
    """ngspice control lines: one transient with the given edge times (literals or $&vectors of
    the const plot); prints 'LWRUN tag wfile idd read...' and frees the run's plot."""
    lines = ["setplot const", "alterparam tdref = %s" % edges[0], "alterparam tdfb = %s" % edges[1],
             "reset", "tran %s %g 0 %s" % (step[0], tstop, step[1]),
             "meas tran idd avg i(Vdd) from=%g to=%g" % (tstop - T, tstop),
             "set s_idd = \"$&idd\""]
    for j, tr in enumerate(read_times):
        lines += ["meas tran iw%d find v(inwin) at=%s" % (j, tr),
                  "set s_iw%d = \"$&iw%d\"" % (j, j)]
    lines.append("wrdata %s v(ref) v(up) v(dn) v(inwin)" % wfile)
    lines += ["setplot const", "destroy all"]
    reads = " ".join("$s_iw%d" % j for j in range(len(read_times)))
    lines.append("echo \"LWRUN %s %s $s_idd %s\"" % (tag, wfile, reads))
    return lines


def pump_code(c):
    """Lowest pump code the logic can pick at this corner (benches/pfdcp.py's code_lo), from the ring
    measured here; pll_cp's load on up and dn (its input inverters, dn's gate) is the same at any code."""
    f_of = ringtune.table(c, "lwring")
    cr = f_of.resolve(lambda f: rule.code_range(f, c.vdd))
    f_of.log_cost()
    if cr is None:
        raise SimError("no band can lock 4, 5 or 6 GHz at %s: no code for the logic to pick" % c.name)
    return cr[0]


def deck(c, code=None):
    vdd = c.vdd
    code = pump_code(c) if code is None else code
    d_ref, d_fb = pllsim.driver_delays(c)
    # sources ahead of the drivers, earlier by lead: the drivers' outputs cross vdd/2 at tdref + TR / 2
    # and tdfb + TR / 2, as the ideal sources' edges did
    lead_ref = d_ref + pllsim.REF_EDGE / 2 - TR / 2
    lead_fb = d_fb + pllsim.FB_EDGE / 2 - TR / 2
    if min(lead_ref, lead_fb) <= 0 or max(lead_ref, lead_fb) >= T0:
        raise SimError("lockwin: driver leads %.4g, %.4g s out of 0..T0" % (lead_ref, lead_fb))
    bits = ["vdd" if (code >> b) & 1 else "vss" for b in range(4)]
    log("lockwin at %s: pump code %d; drivers %.2f ps (ref), %.2f ps (fb)"
        % (c.name, code, d_ref * 1e12, d_fb * 1e12))
    lines = [
        ".options method=trap",
        ".param tdref=%g tdfb=%g" % edge_times(0.0),
        "Vdd vdd 0 pwl(0 0 %g %g)" % (T_VDD, vdd),
        "Vss vss 0 0",
        "Vref refin 0 pulse(0 %g {tdref - %.6g} %g %g %g %g)"
        % (vdd, lead_ref, pllsim.REF_EDGE, pllsim.REF_EDGE, T / 2 - pllsim.REF_EDGE, T),
        "Vfb fbin 0 pulse(0 %g {tdfb - %.6g} %g %g %g %g)"
        % (vdd, lead_fb, pllsim.FB_EDGE, pllsim.FB_EDGE, T / 2 - pllsim.FB_EDGE, T),
        "Ven en 0 pwl(0 0 %g 0 %g %g)" % (T_EN, T_EN + TR, vdd),
        "Xp vdd vss ref fb en up dn pll_pfd",
        "Xw vdd vss ref up dn inwin pll_lockwin",
        # the pump on up and dn as in the loop (review L-4), vctrl held mid-window
        "Xb vdd vss vdd ibias vlo vmid vhi pll_bias",
        "Xc vdd vss up dn %s en ibias iout pll_cp" % " ".join(bits),
        "R_io iout iouts 100",
        "Vout iouts 0 pwl(0 0 %g 0.35)" % T_VDD,
        # nets between blocks: 1 fF x wire each
        "C_ref ref vss {1f*wire}", "C_fb fb vss {1f*wire}", "C_en en vss {1f*wire}",
        "C_up up vss {1f*wire}", "C_dn dn vss {1f*wire}", "C_iw inwin vss {1f*wire}",
        "C_ib ibias vss {1f*wire}", "C_io iout vss {1f*wire}",
    ] + pllsim.driver_lines() + [
        ".save v(ref) v(up) v(dn) v(inwin) i(Vdd)",
        ".control",
    ]
    return "\n".join(lines)


def bisect_lines(vdd, sign, steps, lo=BIS_LO, hi=BIS_HI):
    """Control lines of bisection steps `steps` (indices) of |phi| for one sign, from the bracket lo..hi:
    3 cycles a run, inwin read after reference edge 2."""
    tag = "pos" if sign > 0 else "neg"
    ctl = ["setplot const", "let lo = %.6g" % lo, "let hi = %.6g" % hi]
    for i in steps:
        ctl += ["setplot const", "let mid = (lo + hi) / 2"]
        # phi = sign * mid: the earlier edge at T0, the later at T0 + mid
        if sign > 0:
            ctl += ["let tr = %g" % T0, "let tf = %g + mid" % T0]
        else:
            ctl += ["let tr = %g + mid" % T0, "let tf = %g" % T0]
        ctl += ["let trd = tr + %g" % (2 * T + T / 2), "set s_trd = \"$&trd\""]
        ctl += run_block("bis %s %d $&mid $&tr" % (tag, i), ("$&tr", "$&tf"),
                         T0 + BIS_HI + 2.5 * T + 20e-12, "w_%s_%d.txt" % (tag, i), ["$s_trd"], STEP)
        ctl += ["let iwv = $s_iw0", "if iwv > %g" % (0.5 * vdd), "let lo = mid", "else", "let hi = mid",
                "end"]
    return ctl


def bisect_deck(c, n_steps, code=None):
    """The first n_steps bisection steps of both signs in one deck, run by pllsim.run_shared(): bench
    model's lock window (model/blocks.py) runs the same deck at a corner, and one run serves both."""
    ctl = []
    for sign in (1, -1):
        ctl += bisect_lines(c.vdd, sign, range(n_steps))
    return "\n".join(deck(c, code).split("\n") + ctl + [".endc"])


def main_deck(c, code, brackets):
    """The listed phase points, 4 cycles each (reads after reference edges 2 and 3), then bisection steps
    N_SHARED..N_BISECT-1 of each sign from its bracket after the shared deck's steps."""
    ctl = []
    for k, phi in enumerate(PHIS):
        tref, tfb = edge_times(phi)
        reads = ["%g" % (tref + (2 + j) * T + T / 2) for j in range(N_READ)]
        ctl += run_block("main %d %g %g" % (k, phi, tref), ("%g" % tref, "%g" % tfb),
                         tref + 3.5 * T + 20e-12, "w_main_%d.txt" % k, reads, STEP)
    for sign in (1, -1):
        lo, hi = brackets[sign]
        ctl += bisect_lines(c.vdd, sign, range(N_SHARED, N_BISECT), lo, hi)
    return "\n".join(deck(c, code).split("\n") + ctl + [".endc"])


def lwruns(folder, name):
    """(LWRUN fields, folder) of a run's log."""
    text = (folder / (name + ".log")).read_text(errors="replace")
    return [(r.split(), folder) for r in re.findall(r"^LWRUN (.*)$", text, re.M)]


def high_time(t, a, b, level, t_from, t_to):
    """Time within [t_from, t_to] with both a and b above level (b may be None: a alone), on the
    waveforms interpolated to a 0.05 ps grid (the run's own points are up to 2 ps apart)."""
    tg = np.arange(t_from, t_to, 0.05e-12)
    m = np.interp(tg, t, a) > level
    if b is not None:
        m &= np.interp(tg, t, b) > level
    return float(np.count_nonzero(m)) * 0.05e-12


def widths(c, folder, wfile, phi, tref):
    """Leading pulse width and overlap in cycle 1 (between reference edges 1 and 2)."""
    t, (_ref, up, dn, _iw) = pllsim.read_wrdata(folder / wfile)
    half = c.vdd / 2
    w0 = tref + T + min(phi, 0.0) - 30e-12
    lead = up if phi >= 0 else dn
    return (high_time(t, lead, None, half, w0, w0 + T),
            high_time(t, up, dn, half, w0, w0 + T))


# inwin's delay after ref's rise: benches/inwin_delay.tcl (columns of run_block()'s wrdata)
DELAY_TCL = Path(__file__).resolve().parent / "inwin_delay.tcl"
REF_COLUMN, INWIN_COLUMN = 1, 7
DELAY_LIMIT = T / 2     # inwin moves on ref's rise; a crossing later than this fails


def inwin_delay(c, files, what):
    """(largest, least) delay (s) from ref's rise through vdd/2 to inwin's crossing of vdd/2 over the
    waveform files (either direction, each crossing against the last reference rise before it)."""
    proc = subprocess.run(["tclsh", str(DELAY_TCL), "%g" % c.vdd, "%g" % DELAY_LIMIT, str(REF_COLUMN),
                           str(INWIN_COLUMN)] + [str(f) for f in files],
                          capture_output=True, text=True)
    if proc.returncode != 0:
        raise SimError("lockwin %s: inwin delay: %s" % (what, proc.stderr.strip()[:300]))
    most = least = None
    n = {"rise": 0, "fall": 0}
    for line in proc.stdout.splitlines():
        w = line.split()
        if w[:1] == ["crossing"]:
            n[w[2]] += 1
            log("  inwin %s %s after ref's rise at %.4f ns: %.1f ps"
                % (Path(w[1]).name, w[2], float(w[3]) * 1e9, float(w[4]) * 1e12))
        elif w[:2] == ["inwin_delay", "="]:
            most = float(w[2])
        elif w[:2] == ["inwin_delay_min", "="]:
            least = float(w[2])
    if most is None or least is None:
        raise SimError("lockwin %s: inwin delay: no value printed" % what)
    log("lockwin %s: inwin delay after ref's rise %.1f to %.1f ps (%d rises, %d falls)"
        % (what, least * 1e12, most * 1e12, n["rise"], n["fall"]))
    return most, least


def classify(v, vdd):
    return 1 if v > 0.8 * vdd else 0 if v < 0.2 * vdd else -1


def bench(c):
    log("lockwin at %s: vdd %g V, %g C, wire %g" % (c.name, c.vdd, c.temp, c.wire))
    code = pump_code(c)
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    log("lockwin %s: ring table %.0f CPU-s" % (c.name, r.ru_utime + r.ru_stime))
    _, sfolder = pllsim.run_shared(c, "lockwin_bis", bisect_deck(c, N_SHARED, code), need=())
    shared = lwruns(sfolder, sfolder.name)
    if len(shared) != 2 * N_SHARED:
        raise SimError("lockwin: %d shared bisection runs reported, %d expected (%s)"
                       % (len(shared), 2 * N_SHARED, sfolder))
    brackets = {}
    for sign, tag in ((1, "pos"), (-1, "neg")):
        lo, hi = BIS_LO, BIS_HI
        for w, _f in shared:
            if w[1] == tag:
                mid = float(w[3])
                lo, hi = (mid, hi) if float(w[7]) > 0.5 * c.vdd else (lo, mid)
        brackets[sign] = (lo, hi)
    _, folder = pllsim.run(c, "lockwin", main_deck(c, code, brackets))
    runs = shared + lwruns(folder, "lockwin")
    if len(runs) != len(PHIS) + 2 * N_BISECT:
        raise SimError("lockwin: %d runs reported, %d expected (log %s)"
                       % (len(runs), len(PHIS) + 2 * N_BISECT, folder / "lockwin.log"))
    errors = 0
    bis = {"pos": [], "neg": []}
    powers = []
    main_files, bis_files = [], []
    for w, folder in runs:
        if w[0] == "main":
            _k, phi, tref, wfile, idd = int(w[1]), float(w[2]), float(w[3]), w[4], float(w[5])
            reads = [classify(float(x), c.vdd) for x in w[6:6 + N_READ]]
            want = IN_WINDOW[round(abs(phi), 13)]
            wrong = sum(1 for x in reads if x != (1 if want else 0))
            errors += wrong
            lw, ov = widths(c, folder, wfile, phi, tref)
            main_files.append(folder / wfile)
            powers.append(-idd * c.vdd)
            log("phi=%7.0f ps want %s reads %s (1 in, 0 out, -1 unclear) wrong %d; lead width "
                "%.1f ps, overlap %.1f ps" % (phi * 1e12, "in " if want else "out", reads, wrong,
                                              lw * 1e12, ov * 1e12))
        else:
            tag, _i, mid, tref, wfile = w[1], int(w[2]), float(w[3]), float(w[4]), w[5]
            # the bisection decided on inwin > vdd/2: a half level at the threshold (the dynamic
            # flops do not regenerate) is taken the same way here, and logged
            v = float(w[7])
            read = 1 if v > 0.5 * c.vdd else 0
            phi = mid if tag == "pos" else -mid
            lw, ov = widths(c, folder, wfile, phi, tref)
            bis_files.append(folder / wfile)
            bis[tag].append((mid, read, lw, ov))
            log("  bisect %s |phi|=%6.1f ps read %d (%.3f V%s); lead width %.1f ps, overlap %.1f ps"
                % (tag, mid * 1e12, read, v, "" if classify(v, c.vdd) >= 0 else ", half level",
                   lw * 1e12, ov * 1e12))
    log("supply (detector, window, pump, bias, drivers; last cycle): %.4f .. %.4f mW"
        % (min(powers) * 1e3, max(powers) * 1e3))
    margins = []
    for tag in ("pos", "neg"):
        pts = bis[tag]
        ins = [p for p in pts if p[1] == 1]
        outs = [p for p in pts if p[1] == 0]
        if not ins or not outs:
            raise SimError("lockwin %s: no in/out bracket within %.0f..%.0f ps"
                           % (tag, BIS_LO * 1e12, BIS_HI * 1e12))
        last_in = max(ins, key=lambda p: p[0])
        first_out = min(outs, key=lambda p: p[0])
        if last_in[0] > first_out[0]:
            raise SimError("lockwin %s: reads not monotonic in |phi|" % tag)
        tau_ld = 0.5 * (last_in[2] + first_out[2])
        overlap = 0.5 * (last_in[3] + first_out[3])
        log("lockwin %s: last in at %.1f ps, first out at %.1f ps; tau_ld = %.1f ps, overlap = "
            "%.1f ps, margin = %.1f ps (+-%.1f)"
            % (tag, last_in[0] * 1e12, first_out[0] * 1e12, tau_ld * 1e12, overlap * 1e12,
               (tau_ld - overlap) * 1e12, 0.5 * (first_out[2] - last_in[2]) * 1e12))
        margins.append(tau_ld - overlap)
    delay, delay_min = inwin_delay(c, main_files, "phase points")
    # the bisection runs sit at the window's edge, where the flops may settle slowly: logged only
    try:
        inwin_delay(c, bis_files, "bisection runs")
    except SimError as e:
        log("lockwin: bisection runs' inwin delay not read: %s" % e)
    figure("errors", errors, "%d")
    figure("tau_ld_margin_min_ps", min(margins) * 1e12, "%.1f")
    figure("tau_ld_margin_max_ps", max(margins) * 1e12, "%.1f")
    figure("inwin_delay_ps", delay * 1e12, "%.1f")
    figure("inwin_delay_min_ps", delay_min * 1e12, "%.1f")
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    log("lockwin %s: %.0f CPU-s in ngspice" % (c.name, r.ru_utime + r.ru_stime))


if __name__ == "__main__":
    pllsim.main(bench)

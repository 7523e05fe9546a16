"""Detector and pump bench (pll_pfd, pll_cp, pll_bias): gain against phase error with periodic inputs.

ref and fb run at 500 MHz, fb offset by phi (phi > 0: fb lags, up pulses); the leading input starts
at T0, after the detector has left reset with both inputs low, and runs six cycles. The net charge
per cycle is the integral of the current into the 0.35 V source on iout over the last N_MEAS whole
periods. Up rises are counted against reference edges and dn rises against feedback edges in that
window: a point with a lost or extra edge fails (it is not a data point).
All charge points run in one ngspice process (deck "gain": per point the .control block alters the
input delays, and the code for the q0 points, and runs the transient again; 2 ps maximum step); the
dead time and overlap run in a second deck after it ("edges", four cycles, 1 ps maximum step),
never both at once.

Figures (standard output):
  gain_err_pct   largest |gain/slope - 1| x 100 over 20 ps <= |phi| <= 1.9 ns, both signs, at code 3;
                 gain = (Q(phi) - Q(0)) / phi, slope = least-squares slope of Q over |phi| <= 500 ps;
                 a point that lost an edge counts as at least 100 %.
  linear_max_ns  largest |phi| up to which every point of both signs is valid and within 10 %.
  dead_ps        one dead time: from the later input edge (phi = +-1.9 ns) until both the pump has
                 recovered (up and dn currents each back under 10 % of the full current) and the
                 detector accepts a new edge (its reset signal back under vdd/2); the worse sign.
                 Pump currents are the mean over +-1 ps (from the integrated charge), so that a
                 step-to-step ringing of the holding source's current cannot count as current.
  reset_ps       overlap at phi = 0: time with both the up and the dn current at 90 % or more of
                 the full current, least of the measured cycles. The two currents are seen apart
                 by driving two pumps, one from up and one from dn, each from its own bias cell.
  q0_fc          magnitude of the net charge per cycle at phi = 0, worst of codes 0, 3, 7 (each, signed,
                 to standard error).
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pllsim  # noqa: E402
from pllsim import log, figure, SimError  # noqa: E402

T = 2e-9            # reference period
T0 = 0.5e-9         # first edge of the leading input
T_EN = 0.3e-9       # detector leaves reset (both inputs low)
T_END = T0 + 6 * T + 0.5e-9   # six reference cycles; the lagging input starts at most 2 ns late
T_END_EDGE = T0 + 4 * T + 0.5e-9   # edge deck: timing only, four cycles (the last two measured)
N_MEAS = 2          # last whole periods measured
# Solver aids for the operating point, tried in this order when one fails (nodes between two off
# devices make the kit's op fragile): rshunt (10 GOhm or 1 GOhm a node: 0.7 nA at most) and gmin steps.
OP_AIDS = ["rshunt=1e10 gminsteps=0", "rshunt=1e9 gminsteps=0", "rshunt=1e10 noopiter",
           "rshunt=1e9", "rshunt=1e10"]
TR = 10e-12         # input edge time
CODE = 3            # gain sweep code (about 20 uA)
VOUT = 0.35
# Maximum steps. Checked at tt (2026-12-21) on phi = 0, +-20, +-100, +-500, +-1900 ps: 2 ps moved Q by
# 0.005 fC at most against 1 ps (the gain at +-20 ps by 0.8 %); 4 ps moved it by 0.017 fC against 2 ps
# but ended 6 of 55 transients at ss with "timestep too small" at the stop time, and 10 ps aborts as
# en rises. So every charge point runs at 2 ps.
TMAX_GAIN = 2e-12
TMAX_EDGE = 1e-12   # dead time and overlap: 1 ps steps
# iout is held through R_HOLD: a voltage source straight on the pump's drain capacitance makes the
# trapezoidal rule ring (the source current flips sign every step, +-6 uA seen at ff); 100 Ohm damps it
# in one step and moves iout by 4 mV at 40 uA. The charge through the source is unchanged.
R_HOLD = 100

DR2 = [round(1.80e-9 + k * 10e-12, 15) for k in range(19)]          # 1.80 .. 1.98 ns
OTHER = [20e-12, 50e-12, 100e-12, 200e-12, 300e-12, 500e-12, 700e-12, 1000e-12, 1300e-12,
         1600e-12]
MAGS = sorted(OTHER + DR2)
PHIS = [0.0] + [s * m for m in MAGS for s in (1, -1)]


def code_bits(code, vdd):
    return [vdd if (code >> b) & 1 else 0.0 for b in range(3)]


def edges_at(phi):
    """First edges of ref and fb: the leading input starts at T0, the other phi later."""
    return (T0, T0 + phi) if phi >= 0 else (T0 - phi, T0)


def pulse_vec(td, vdd):
    return "0 %g %g %g %g %g %g" % (vdd, td, TR, TR, T / 2 - TR, T)


def sources(c, vout_lines):
    vdd = c.vdd
    return "\n".join([
        ".options method=trap %s" % OP_AIDS[0],
        "Vdd vdd 0 %g" % vdd,
        "Vss vss 0 0",
        "Vref ref 0 pulse(%s)" % pulse_vec(T0, vdd),
        "Vfb fb 0 pulse(%s)" % pulse_vec(T0, vdd),
        "Ven en 0 pwl(0 0 %g 0 %g %g)" % (T_EN, T_EN + TR, vdd),
        "Vpen pen 0 %g" % vdd,
        "C_up up vss {1f*wire}",
        "C_dn dn vss {1f*wire}",
        "C_ref ref vss {1f*wire}",
        "C_fb fb vss {1f*wire}",
    ] + vout_lines)


def point_cmds(c, tag, phi, tmax, vectors, code=None, t_end=T_END):
    """Control lines of one point: new input delays (and code), a transient from a fresh operating
    point (both inputs low, detector in reset), the waveforms to TAG.dat, then the plot freed."""
    tref, tfb = edges_at(phi)
    out = ["alter @vref[pulse] = [ %s ]" % pulse_vec(tref, c.vdd),
           "alter @vfb[pulse] = [ %s ]" % pulse_vec(tfb, c.vdd)]
    if code is not None:
        out += ["alter vc%d %g" % (k, v) for k, v in enumerate(code_bits(code, c.vdd))]
    out += ["tran 0.5p %g 0 %g" % (t_end, tmax),
            "wrdata %s.dat %s" % (tag, vectors),
            "echo %s_done = 1" % tag,
            "destroy all"]
    return out


def gain_deck(c, points):
    """One pump on iout, held at VOUT; one transient per (tag, phi, code) in a single process."""
    b = code_bits(CODE, c.vdd)
    lines = [
        sources(c, ["Vout iouts 0 %g" % VOUT, "R_io iouts iout %g" % R_HOLD,
                    "C_io iout vss {1f*wire}"]),
        "Vc0 icp0 0 %g" % b[0], "Vc1 icp1 0 %g" % b[1], "Vc2 icp2 0 %g" % b[2],
        "XB vdd vss pen ibias vlo vmid vhi pll_bias",
        "C_ib ibias vss {1f*wire}",
        "XP vdd vss ref fb en up dn pll_pfd",
        "XC vdd vss up dn icp0 icp1 icp2 pen ibias iout pll_cp",
        ".control", "set wr_singlescale", "set wr_vecnames"]
    for tag, phi, code in points:
        lines += point_cmds(c, tag, phi, TMAX_GAIN, "v(ref) v(fb) v(up) v(dn) i(Vout)", code)
    return "\n".join(lines + [".endc"])


def edge_deck(c, points):
    """Two pumps: XCU sees only up, XCD only dn, each with its own bias cell and 0.35 V source."""
    b = code_bits(CODE, c.vdd)
    lines = [
        sources(c, ["Vou ious 0 %g" % VOUT, "R_iou ious iou %g" % R_HOLD, "C_iou iou vss {1f*wire}",
                    "Vod iods 0 %g" % VOUT, "R_iod iods iod %g" % R_HOLD, "C_iod iod vss {1f*wire}"]),
        "Vc0 icp0 0 %g" % b[0], "Vc1 icp1 0 %g" % b[1], "Vc2 icp2 0 %g" % b[2],
        "XBU vdd vss pen ibu vlou vmidu vhiu pll_bias",
        "XBD vdd vss pen ibd vlod vmidd vhid pll_bias",
        "C_ibu ibu vss {1f*wire}", "C_ibd ibd vss {1f*wire}",
        "XP vdd vss ref fb en up dn pll_pfd",
        "XCU vdd vss up vss icp0 icp1 icp2 pen ibu iou pll_cp",
        "XCD vdd vss vss dn icp0 icp1 icp2 pen ibd iod pll_cp",
        ".control", "set wr_singlescale", "set wr_vecnames"]
    for tag, phi in points:
        lines += point_cmds(c, tag, phi, TMAX_EDGE,
                            "v(ref) v(fb) v(up) v(dn) i(Vou) i(Vod) v(xp.rst)", t_end=T_END_EDGE)
    return "\n".join(lines + [".endc"])


def run_deck(c, name, body, tags):
    """Runs one deck (one ngspice process, its points in turn); on a failed operating point the
    same deck is run again with the next solver aid. Returns its folder."""
    err = None
    for aid in OP_AIDS:
        try:
            return pllsim.run(c, name, body.replace(OP_AIDS[0], aid, 1),
                              tuple("%s_done" % t for t in tags))[1]
        except SimError as e:
            if "operating point" not in str(e) and "stepping failed" not in str(e) \
                    and "singular" not in str(e) and "no value printed" not in str(e):
                raise
            log("%s: failed with '%s' (%s), next solver aid" % (name, aid, str(e)[:200]))
            err = e
    raise err


def load(folder, tag):
    data = np.loadtxt(folder / (tag + ".dat"), skiprows=1, ndmin=2)
    if data.shape[0] < 100:
        raise SimError("%s: too few points" % tag)
    return data[:, 0], [data[:, i] for i in range(1, data.shape[1])]


def window(t_end=T_END):
    t2 = t_end - 0.3e-9
    return t2 - N_MEAS * T, t2


def integrate(t, y, t1, t2):
    m = (t >= t1) & (t <= t2)
    tt = np.concatenate(([t1], t[m], [t2]))
    yy = np.interp(tt, t, y)
    return np.trapezoid(yy, tt)


def analyse_gain(folder, tag, phi, vdd):
    """Net charge per cycle (C) and whether every edge was counted."""
    t, (vref, vfb, vup, vdn, iout) = load(folder, tag)
    t1, t2 = window()
    q = integrate(t, iout, t1, t2) / N_MEAS
    ok = True
    why = []
    for name, vin, vout in (("up/ref", vref, vup), ("dn/fb", vfb, vdn)):
        ein = pllsim.crossings(t, vin, vdd / 2, True)
        eout = pllsim.crossings(t, vout, vdd / 2, True)
        ein = ein[(ein >= t1) & (ein < t2)]
        # an output rise belongs to the input edge it follows by less than 300 ps
        for e in ein:
            hits = eout[(eout >= e) & (eout < e + 300e-12)]
            if len(hits) != 1:
                ok = False
                why.append("%s edge at %.3f ns: %d rises" % (name, e * 1e9, len(hits)))
        eo = eout[(eout >= t1 + 300e-12) & (eout < t2)]
        ei = pllsim.crossings(t, vin, vdd / 2, True)
        for e in eo:
            if not np.any((ei <= e) & (ei > e - 300e-12)):
                ok = False
                why.append("%s: rise at %.3f ns follows no input edge" % (name, e * 1e9))
    return q, ok, why


def smooth(t, i, w=1e-12):
    """Mean current over +-w around each point of a 0.25 ps grid (from the integrated charge), so that
    any step-to-step ringing of the source current left after R_HOLD does not count as current."""
    q = np.concatenate(([0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)))
    g = np.arange(t[0] + w, t[-1] - w, 0.25e-12)
    return g, (np.interp(g + w, t, q) - np.interp(g - w, t, q)) / (2 * w)


def load_edges(folder, tag):
    """Edge deck waveforms with the two pump currents smoothed, all on one 0.25 ps grid."""
    t, (vref, vfb, vup, vdn, iu, idn, vrst) = load(folder, tag)
    g, iu = smooth(t, np.abs(iu))
    _, idn = smooth(t, np.abs(idn))
    return g, [np.interp(g, t, v) for v in (vref, vfb, vup, vdn)] + [iu, idn, np.interp(g, t, vrst)]


def full_current(folder, tag, which, vdd):
    """Full current of one pump: the median over a long pulse (phi = +-1.9 ns), 0.5 to 1.5 ns in."""
    t, (vref, vfb, vup, vdn, iu, idn, vrst) = load_edges(folder, tag)
    cur = np.abs(iu if which == "up" else idn)
    vin = vref if which == "up" else vfb
    t1, t2 = window(T_END_EDGE)
    e = pllsim.crossings(t, vin, vdd / 2, True)
    e = e[(e >= t1) & (e < t2 - T)][0]
    return float(np.median(cur[(t > e + 0.5e-9) & (t < e + 1.5e-9)]))


def analyse_edges(folder, tag, phi, vdd, full_u, full_d):
    t, (vref, vfb, vup, vdn, iu, idn, vrst) = load_edges(folder, tag)
    t1, t2 = window(T_END_EDGE)
    iu = np.abs(iu)
    idn = np.abs(idn)
    eref = pllsim.crossings(t, vref, vdd / 2, True)
    efb = pllsim.crossings(t, vfb, vdd / 2, True)
    res = []
    for er in eref[(eref >= t1) & (eref < t2 - 0.3e-9)]:
        if phi >= 0:
            late = efb[(efb >= er - 1e-12) & (efb < er + T)][0]
        else:
            late = er
        if late + 0.3e-9 <= T_END_EDGE:   # the whole reset and recovery inside the run
            res.append(late)
    if not res:
        raise SimError("%s: no later edge to measure" % tag)
    overlaps, deads = [], []
    for late in res:
        # both currents on at 90 % or more, from 50 ps before to 300 ps after the later edge
        m = (t >= late - 50e-12) & (t <= late + 300e-12)
        both = (iu[m] >= 0.9 * full_u) & (idn[m] >= 0.9 * full_d)
        tm = t[m]
        dt = np.diff(tm)
        overlaps.append(float(np.sum(dt[both[:-1] & both[1:]])))
        # the pump has recovered when each current, after its 90 % point past the later edge,
        # has fallen under 10 % of its full value
        fall = []
        for cur, full in ((iu, full_u), (idn, full_d)):
            mm = (t >= late) & (t <= late + 0.5e-9)
            tt, cc = t[mm], cur[mm]
            hi = np.where(cc >= 0.9 * full)[0]
            if len(hi) == 0:
                raise SimError("%s: a pump current never reached 90 %% after %.3f ns"
                               % (tag, late * 1e9))
            lo = np.where((cc < 0.1 * full) & (np.arange(len(cc)) > hi[0]))[0]
            if len(lo) == 0:
                raise SimError("%s: a pump current did not recover within 500 ps" % tag)
            fall.append(tt[lo[0]])
        t_rec = max(fall)
        # the reset signal falls below vdd/2 after the later edge: the detector takes a new edge
        rf = pllsim.crossings(t, vrst, vdd / 2, False)
        rf = rf[(rf > late) & (rf < late + 0.5e-9)]
        if len(rf) == 0:
            raise SimError("%s: no reset after the later edge at %.3f ns" % (tag, late * 1e9))
        deads.append(max(t_rec, rf[0]) - late)
        log("%s: later edge %.4f ns: overlap %.1f ps, pump recovered %.1f ps, reset released %.1f ps"
            % (tag, late * 1e9, overlaps[-1] * 1e12, (t_rec - late) * 1e12, (rf[0] - late) * 1e12))
    return min(overlaps), max(deads)


def main(c):
    log("pfdcp at %s: vdd %.3f, temp %g, wire %g, rfac %g, cfac %g"
        % (c.name, c.vdd, c.temp, c.wire, c.rfac, c.cfac))
    tags = {}
    pts = []
    for i, phi in enumerate(PHIS):
        tag = "p%02d" % i
        tags[tag] = phi
        pts.append((tag, phi, None))
    pts += [("q0c0", 0.0, 0), ("q0c7", 0.0, 7)]
    gdir = run_deck(c, "gain", gain_deck(c, pts), [t for t, _, _ in pts])
    epts = [("e0", 0.0), ("ep", 1.9e-9), ("em", -1.9e-9)]
    edir = run_deck(c, "edges", edge_deck(c, epts), [t for t, _ in epts])
    q = {}
    valid = {}
    for tag, phi, code in pts:
        qq, ok, why = analyse_gain(gdir, tag, phi, c.vdd)
        q[tag] = qq
        valid[tag] = ok
        if not ok:
            log("point %s phi %+.0f ps code %s LOST EDGE: %s" % (tag, phi * 1e12, code or CODE,
                                                                "; ".join(why[:3])))
    q0 = q["p00"]
    q0s = {0: q["q0c0"], 3: q0, 7: q["q0c7"]}
    for k in (0, 3, 7):
        log("q0 at code %d: %+.4f fC per cycle" % (k, q0s[k] * 1e15))
    if not valid["p00"]:
        raise SimError("phi = 0 lost an edge")
    mid = [(tags[t], q[t]) for t in tags if abs(tags[t]) <= 500e-12 + 1e-15 and valid[t]]
    x = np.array([p for p, _ in mid])
    y = np.array([v for _, v in mid])
    slope = np.polyfit(x, y, 1)[0]
    log("mid-range slope %.4f uA (charge per cycle over phase), %d points" % (slope * 1e6, len(mid)))
    err = {}
    for t, phi in tags.items():
        if phi == 0:
            continue
        g = (q[t] - q0) / phi
        e = abs(g / slope - 1) * 100
        if not valid[t]:
            e = max(e, 100.0)
        err[t] = e
        log("phi %+8.1f ps: Q %+9.4f fC, gain %.4f uA, err %6.2f %%%s"
            % (phi * 1e12, q[t] * 1e15, g * 1e6, e, "" if valid[t] else "  (lost edge)"))
    in_range = [err[t] for t, phi in tags.items() if phi != 0 and 20e-12 - 1e-15 <= abs(phi) <= 1.9e-9 + 1e-15]
    gain_err = max(in_range)
    lin = 0.0
    for m in MAGS:
        ts = [t for t, phi in tags.items() if abs(abs(phi) - m) < 1e-15]
        if all(valid[t] and err[t] <= 10.0 for t in ts):
            lin = m
        else:
            break
    # dead time and overlap
    fu = full_current(edir, "ep", "up", c.vdd)
    fd = full_current(edir, "em", "dn", c.vdd)
    ov0, _ = analyse_edges(edir, "e0", 0.0, c.vdd, fu, fd)
    _, dp = analyse_edges(edir, "ep", 1.9e-9, c.vdd, fu, fd)
    _, dm = analyse_edges(edir, "em", -1.9e-9, c.vdd, fu, fd)
    log("full currents at code %d: up %.3f uA, dn %.3f uA (separate pumps)" % (CODE, fu * 1e6, fd * 1e6))
    figure("gain_err_pct", gain_err, "%.3f")
    figure("linear_max_ns", lin * 1e9, "%.3f")
    figure("dead_ps", max(dp, dm) * 1e12, "%.2f")
    figure("reset_ps", ov0 * 1e12, "%.2f")
    figure("q0_fc", max(abs(v) for v in q0s.values()) * 1e15, "%.4f")


if __name__ == "__main__":
    pllsim.main(main)

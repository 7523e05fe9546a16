"""Detector and pump bench (pll_pfd, pll_cp, pll_bias): gain against phase error with periodic inputs,
at the lowest and the highest pump code that the logic can pick at this corner (review R-1).

Codes. The ring's bands are measured here (benches/ringtune.py's table(): pll_vco loaded as in the loop
by pll_div2 and pll_obuf), and model/rule.py's code_range() gives the lowest and the highest code over
every band that can lock 4, 5 or 6 GHz (code_lo, code_hi; one code when they are equal).

Drive and loads (reviews L-4, L-8). ref comes through the kit's BUFx4 (spice/pll_refbuf.spice) and fb
through a copy of pll_div456's output stage carrying fdiv's whole load (spice/pll_fbdrv.spice: the
divider's MPOD and MNOD, pll_ctrl's clock root BUFx8; review W-2); each source is set earlier by its
driver's delay at this corner (pllsim.driver_delays()), so that the edges reach the detector's inputs
at the times given below. pll_lockwin loads ref, up and dn (pllsim.lockwin_load()).

Charge points. ref and fb run at 500 MHz, fb offset by phi (phi > 0: fb lags, up pulses); the leading
input starts at T0, after the detector has left reset with both inputs low, and runs six cycles (the
specification's steady state). iout sits on a 100 pF hold capacitor to the vctrl source, in parallel with
1 MOhm; the net charge per cycle is the integral of the source's current over the last N_MEAS whole
periods. Up rises are counted against reference edges and dn rises against feedback edges in that
window: a point with a lost or extra edge fails (it is not a data point). One ngspice process a code
("gain_cN", a .control loop over the points): phi = 0, +-20, +-500 ps and +-1.9 ns at vctrl 0.35 V, the
DR-2 points, then phi = 0 at vctrl 0.25 and 0.45 V. Each point stops once what is read of it has happened
(point_stop(): the window's end, or the rise window of its last input edge in it).
DR-2 points, on the grid +-1.80 .. +-1.98 ns in 10 ps steps, only where they decide linear_max_ns: with
+-1.9 ns within 10 % the deck searches 1.91-1.98 ns, else 1.80-1.89 ns, for the largest magnitude whose
both signs are valid and within 10 % (assuming every magnitude below the first that fails to pass, as
the lost edges past the dead time do). Below 1.9 ns the first code halves the interval; above it, its
first probe leaves K_GUESS dead times (the edge deck's) before the next leading edge, then its neighbour,
then halving, and -m runs only when +m passed (above 1.9 ns a probe enters no gain figure). The second
code starts at the first code's answer and walks down; above 1.9 ns it probes nothing above that answer,
as linear_max_ns is the lesser of the two. The deck's own test (the same least-squares slope and 10 %, and
an output that never falls or never rises for a lost edge) picks the next probe; this script recounts the
edges and fails the bench if it judges any probe otherwise (docs/notes/34-pfdcp-bench-time-cut.md).
The dead time and overlap run in a first deck ("edges", code_lo, four cycles, two pumps, each point up
to what it reads), never beside another.

Figures (standard output):
  gain_err_pct   largest |gain/slope - 1| x 100 over 20 ps <= |phi| <= 1.9 ns, both signs, the worse
                 of the two codes; gain = (Q(phi) - Q(0)) / phi, slope = least-squares slope of Q over
                 |phi| <= 500 ps; a point that lost an edge counts as at least 100 %.
  linear_max_ns  largest |phi| up to which every point run, both signs, is valid and within 10 %; the
                 lesser of the two codes.
  dead_ps        one dead time: from the later input edge (phi = +-1.9 ns) until both the pump has
                 recovered (up and dn currents each back under 10 % of the full current) and the
                 detector accepts a new edge (its reset signal back under vdd/2); the worse sign.
                 Pump currents are the mean over +-1 ps (from the integrated charge), so that a
                 step-to-step ringing of the holding source's current cannot count as current.
  reset_ps       overlap at phi = 0: time with both the up and the dn current at 90 % or more of
                 the full current, least of the measured cycles. The two currents are seen apart
                 by driving two pumps, one from up and one from dn, each from its own bias cell.
  q0_fc          magnitude of the net charge per cycle at phi = 0, worst of vctrl 0.25, 0.35, 0.45 V
                 at both codes (each, signed, to standard error); q0_lo_fc the same at code_lo alone.
  code_lo, code_hi  the codes run.
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import opcheck  # noqa: E402
import pllsim  # noqa: E402
import ringtune  # noqa: E402
import rule  # noqa: E402
from pllsim import log, figure, SimError  # noqa: E402

T = 2e-9            # reference period
T0 = 0.5e-9         # first edge of the leading input
T_EN = 0.3e-9       # detector leaves reset (both inputs low)
T_END = T0 + 6 * T + 0.5e-9   # six reference cycles; the lagging input starts at most 2 ns late
T_END_EDGE = T0 + 4 * T + 0.5e-9   # edge deck: timing only, four cycles (the last two measured)
# Each edge point stops once what is read of it has happened (on the 10 ps grid, note 10). The later
# edge measured at phi = 0 and -1.9 ns is the one at T0 + 3 T (the first in the window), read for
# 0.5 ns after it; -1.9 ns also gives the dn pump's full current, 0.5 to 1.5 ns after the fb edge at
# T0 + 3 T. +1.9 ns reads its later edge at T0 + 3 T + 1.9 ns for 0.5 ns, so it runs to T_END_EDGE.
# The time steps up to a stop are those of the whole run (docs/notes/34-pfdcp-bench-time-cut.md).
EDGE_STOP = {"e0": T0 + 3 * T + 0.6e-9, "em": T0 + 3 * T + 1.6e-9, "ep": T_END_EDGE}
N_MEAS = 2          # last whole periods measured
# Solver aids for the operating point, tried in this order when one fails (the detector's and the
# pump's nodes make the kit's op fragile at the cold corners: with rshunt 10 GOhm and no gmin steps,
# 4 of 5 ops failed at ss_cold and 2 of 5 at ff; rshunt 1 GOhm solved 35 of 35 over the five corners,
# docs/notes/27-pfdcp-cold-operating-point.md). rshunt 1 GOhm: 0.45 nA at most a node.
OP_AIDS = ["rshunt=1e9 gminsteps=0", "rshunt=1e10 gminsteps=0", "rshunt=1e9 noopiter", "rshunt=1e10"]
# Before a gain deck runs with an aid, its operating points are solved alone in the deck's order of
# vctrl (op_probe()): at ss_cold a second operating point at vctrl 0.40 V or more stalls in source
# stepping where the lock window's load and the reset detector's outputs fold (vdd near 0.163 V), so
# the deck would fail only on its last point. A probe costs 1-25 CPU-s, a deck minutes (note 172).
TR = 10e-12         # input edge time
VOUT = 0.35         # vctrl of the gain sweep
VQ0 = (0.25, 0.45)  # the other vctrl of the charge at phi = 0
# Charge points: 5 ps maximum step with the charge tolerance at 1e-18 C and trtol 2 (GAIN_OPTS). The
# kit's default chgtol (1e-14 C) leaves the step to the cap alone: with it, 2 ps gave the gain at +20 ps
# 6.6 % off and 5 ps 30-60 % off at code 0 (tt), against a reference at 1 ps, chgtol 1e-18, reltol
# 1e-4; this setting lands within 1.6 % of the reference at the same cost as 2 ps (note 26).
TMAX_GAIN = 5e-12
GAIN_OPTS = "chgtol=1e-18 trtol=2"
# Dead time and overlap: 2 ps with the same tolerances; at tt, code 5, every edge time came out as with
# 1 ps and the default tolerances (dead 66.50 ps, overlap 25.75 ps) in 45 s against 58 s.
TMAX_EDGE = 2e-12
# Gain deck: iout sits on C_HOLD to the vctrl source's node, in parallel with R_BIAS (time constant
# 100 us: the operating point sets vctrl, the 13 ns run moves it by 5 mV at most at 40 uA and phi = 1.9 ns).
# Every coulomb of the pump passes through the source, whose current is integrated; no ideal source
# sits on a bare capacitance, so the trapezoidal rule does not ring (note 23).
C_HOLD = 100e-12
R_BIAS = 1e6
# Edge deck: iout is held through R_HOLD (note 23): a voltage source straight on the pump's drain
# capacitance makes the trapezoidal rule ring; 100 Ohm damps it in one step.
R_HOLD = 100

MID = [20e-12, 500e-12]     # the mid-range slope's points besides phi = 0 (the charge is linear
                            # in between: +-100 ps sat within 0.1 % of that slope at code 0, tt)
TOP = 1.9e-9                          # end of the gain row's range
DR2_UP = [round(1.91e-9 + k * 10e-12, 15) for k in range(8)]     # 1.91 .. 1.98 ns
DR2_DOWN = [round(1.80e-9 + k * 10e-12, 15) for k in range(10)]  # 1.80 .. 1.89 ns
LIMIT = 0.10        # the gain row and linear_max_ns: within 10 % of the mid-range slope
RISE_WINDOW = 300e-12   # count_edges(): an output rise belongs to the input edge it follows by less than this
# The first code's DR-2 search above 1.9 ns starts at the largest magnitude that leaves K_GUESS dead
# times (dead_ps, from the edge deck, run first) before the next leading edge: at tt and ss the first
# failing probe left 0.58-0.59 and the last passing one 0.74-0.77 dead times (docs/notes/34). The guess
# orders the probes only: the search then halves what is left, and its answer is the same.
K_GUESS = 2.0 / 3.0


def code_bits(code, vdd):
    return [vdd if (code >> b) & 1 else 0.0 for b in range(4)]


def edges_at(phi):
    """First edges of ref and fb: the leading input starts at T0, the other phi later."""
    return (T0, T0 + phi) if phi >= 0 else (T0 - phi, T0)


def pulse_vec(td, vdd):
    return "0 %g %g %g %g %g %g" % (vdd, td, TR, TR, T / 2 - TR, T)


def ref_vec(c, td):
    """Source ahead of the reference driver: its output crosses vdd/2 where an ideal pulse_vec(td)
    edge would (td + TR / 2)."""
    return pllsim.clock_pulse(c, "ref", td + TR / 2, T)


def fb_vec(c, td):
    """The same for the feedback driver."""
    return pllsim.clock_pulse(c, "fb", td + TR / 2, T)


def sources(c, code, hold_lines, opts=""):
    vdd = c.vdd
    b = code_bits(code, vdd)
    return "\n".join([
        ".options method=trap %s %s" % (OP_AIDS[0], opts),
        "Vdd vdd 0 %g" % vdd,
        "Vss vss 0 0",
        "Vref refin 0 pulse(%s)" % ref_vec(c, T0),
        "Vfb fbin 0 pulse(%s)" % fb_vec(c, T0),
        "Ven en 0 pwl(0 0 %g 0 %g %g)" % (T_EN, T_EN + TR, vdd),
        "Vpen pen 0 %g" % vdd,
        "Vc0 icp0 0 %g" % b[0], "Vc1 icp1 0 %g" % b[1], "Vc2 icp2 0 %g" % b[2], "Vc3 icp3 0 %g" % b[3],
        "C_up up vss {1f*wire}",
        "C_dn dn vss {1f*wire}",
        "C_ref ref vss {1f*wire}",
        "C_fb fb vss {1f*wire}",
        "C_iw inwin vss {1f*wire}",
        # the lock window's load on ref, up and dn (review L-4; pllsim.lockwin_load(), note 149)
        "XW vdd vss ref up dn inwin pll_lockwin_load",
        pllsim.lockwin_load(c),
    ] + pllsim.driver_lines() + hold_lines)


def window(t_end=T_END):
    t2 = t_end - 0.3e-9
    return t2 - N_MEAS * T, t2


def point_stop(phi):
    """Stop time of a charge point: once what is read of it has happened, the end of the window or the
    end of the rise window of the last input edge inside it (count_edges()), whichever is later, on the
    10 ps grid (note 10) and never past T_END. The time steps up to a stop are those of a run to T_END."""
    t1, t2 = window()
    last = t2
    for td in edges_at(phi):
        x = td + TR / 2                          # the edge's crossing of vdd/2
        e = x + math.floor((t2 - x) / T) * T     # the last one before t2
        if e >= t1:
            last = max(last, e + RISE_WINDOW + 10e-12)
    return min(T_END, math.ceil(round(last / 1e-11, 6)) * 1e-11)


def point_cmds(c, tag, phi, vout=None):
    """Control lines of one charge point: new input delays (and vctrl), a transient from a fresh
    operating point (both inputs low, detector in reset), the net charge per cycle printed as q_TAG and
    kept in the variable s_TAG, the inputs and outputs to TAG.dat, then the plot freed."""
    tref, tfb = edges_at(phi)
    t1, t2 = window()
    out = ["alter @vref[pulse] = [ %s ]" % ref_vec(c, tref),
           "alter @vfb[pulse] = [ %s ]" % fb_vec(c, tfb)]
    if vout is not None:
        out.append("alter vout dc = %g" % vout)
    # the deck's own lost-edge test (this script's edge count decides): the longer output must fall
    # and the shorter must rise within the measured window
    lng, sht = ("up", "dn") if phi >= 0 else ("dn", "up")
    out += ["tran 0.5p %g 0 %g" % (point_stop(phi), TMAX_GAIN),
            "meas tran qi_%s integ i(vout) from=%g to=%g" % (tag, t1, t2),
            "meas tran lo_%s min v(%s) from=%g to=%g" % (tag, lng, t1, t2),
            "meas tran hi_%s max v(%s) from=%g to=%g" % (tag, sht, t1, t2),
            "let q_%s = qi_%s / %d" % (tag, tag, N_MEAS),
            "let lost_%s = (lo_%s gt %g) + (hi_%s lt %g)" % (tag, tag, c.vdd / 2, tag, c.vdd / 2),
            "print q_%s" % tag,
            "set l_%s = \"$&lost_%s\"" % (tag, tag),
            "set s_%s = \"$&q_%s\"" % (tag, tag),
            "wrdata %s.dat v(ref) v(fb) v(up) v(dn)" % tag,
            "destroy all"]
    return out


def tag_of(phi):
    return "p0" if phi == 0 else "%s%d" % ("a" if phi > 0 else "b", int(round(abs(phi) * 1e13)))


def gain_deck(c, code, hint=None, dead=None):
    """One pump on iout (C_HOLD from the vctrl source); every charge point of one code in one process.
    hint: linear_max of a code already run; the DR-2 search probes it and, below it, walks down.
    dead: dead time (s) of the edge deck, for the first code's first DR-2 probe above 1.9 ns."""
    lines = [
        sources(c, code, ["Vout iouts 0 %g" % VOUT, "R_io iouts iout %g" % R_BIAS,
                          "C_hold iout iouts %g" % C_HOLD, "C_io iout vss {1f*wire}"], GAIN_OPTS),
        "XB vdd vss pen ibias vlo vmid vhi pll_bias",
        "C_ib ibias vss {1f*wire}",
        "XP vdd vss ref fb en up dn pll_pfd",
        "XC vdd vss up dn icp0 icp1 icp2 icp3 pen ibias iout pll_cp",
        ".control", "set wr_singlescale", "set wr_vecnames"]
    base = [0.0] + [s * m for m in MID for s in (1, -1)]
    for phi in base + [TOP, -TOP]:
        lines += point_cmds(c, tag_of(phi), phi)
    # least-squares slope over |phi| <= 500 ps, from the kept charges
    n = len(base)
    sx = sum(base)
    sxx = sum(x * x for x in base)
    sy = " + ".join("($s_%s)" % tag_of(x) for x in base)
    sxy = " + ".join("%g * ($s_%s)" % (x, tag_of(x)) for x in base if x != 0)
    lines += ["let slope = (%d * (%s) - %g * (%s)) / (%g)" % (n, sxy, sx, sy, n * sxx - sx * sx),
              "set s_slope = \"$&slope\"", "print slope"]

    def sign_cmds(flag, phi):
        """flag = 1 when phi lost an edge (deck's test) or is beyond 10 % of the slope."""
        t = tag_of(phi)
        return ["let e_%s = abs((($s_%s) - ($s_p0)) / (%g) / ($s_slope) - 1)" % (t, t, phi),
                "if e_%s > %g" % (t, LIMIT), "set %s = 1" % flag, "end",
                "if $l_%s > 0" % t, "set %s = 1" % flag, "end"]

    def fail_cmds(flag, m):
        """flag = 1 when +m or -m lost an edge (deck's test) or is beyond 10 % of the slope."""
        return ["set %s = 0" % flag] + sign_cmds(flag, m) + sign_cmds(flag, -m) + \
            ["echo %s = $%s" % (flag, flag)]

    # +-1.9 ns decides where the DR-2 sweep runs: above it (1.91-1.98 ns) or below (1.80-1.89 ns)
    lines += fail_cmds("top_fail", TOP)

    def probe_cmds(m, one_sign):
        """Both signs of a DR-2 magnitude and its flag; one_sign: -m runs only when +m passed (above
        1.9 ns a probe enters no gain figure, and one failing sign decides it)."""
        flag = "f_%d" % int(round(m * 1e13))
        if not one_sign:
            return point_cmds(c, tag_of(m), m) + point_cmds(c, tag_of(-m), -m) + fail_cmds(flag, m)
        return point_cmds(c, tag_of(m), m) + ["set %s = 0" % flag] + sign_cmds(flag, m) + \
            ["if $%s = 0" % flag] + point_cmds(c, tag_of(-m), -m) + sign_cmds(flag, -m) + ["end"] + \
            ["echo %s = $%s" % (flag, flag)]

    def bisect(mags, lo, hi, guess=None, one_sign=False, steps=len(DR2_DOWN)):
        """Largest magnitude whose both signs pass, assuming every smaller one passes too: mags[lo]
        passes (or lo = -1), mags[hi] fails or needs no probe (or hi = len). A guess (an index) is
        probed first, then its neighbour on the side it points to, for `steps` more neighbours (by
        default a walk); without one, the search halves the interval."""
        if hi - lo <= 1:
            return []
        mid = guess if guess is not None and lo < guess < hi else (lo + hi) // 2
        g_up, g_dn = (mid + 1, mid - 1) if guess is not None and steps > 0 else (None, None)
        m = mags[mid]
        flag = "f_%d" % int(round(m * 1e13))
        out = probe_cmds(m, one_sign)
        up = bisect(mags, mid, hi, g_up, one_sign, steps - 1)
        down = bisect(mags, lo, mid, g_dn, one_sign, steps - 1)
        if not up and not down:
            return out
        # ngspice 45 runs an else whose if has an empty block: no block is left empty
        return out + ["if $%s = 0" % flag] + (up or ["set nop = 1"]) + ["else"] + \
            (down or ["set nop = 1"]) + ["end"]

    def guess(mags):
        if hint is None:
            return None
        below = [i for i, m in enumerate(mags) if m <= hint + 1e-15]
        return below[-1] if below else 0

    # Above 1.9 ns the second code's linear range only counts where it is less than the first code's
    # (linear_max_ns is the lesser of the two): its search ends at the hint, the magnitudes above it
    # need no probe; the first code's first probe leaves K_GUESS dead times before the next leading
    # edge, then its neighbour, then halving. Below 1.9 ns the probes enter gain_err_pct, and the
    # search is as it was: halving (first code) or a walk from the hint (second code).
    n_up = len(DR2_UP) if hint is None else len([m for m in DR2_UP if m <= hint + 1e-15])
    if hint is not None:
        up = bisect(DR2_UP, -1, n_up, guess(DR2_UP[:n_up]) if n_up else None, True)
    elif dead is not None:
        below = [i for i, m in enumerate(DR2_UP) if m <= T - K_GUESS * dead + 1e-15]
        up = bisect(DR2_UP, -1, n_up, below[-1] if below else 0, True, 1)
    else:
        up = bisect(DR2_UP, -1, n_up, None, True)
    lines += ["if $top_fail = 0"] + (up or ["set nop = 1"]) + \
        ["else"] + bisect(DR2_DOWN, -1, len(DR2_DOWN), guess(DR2_DOWN)) + ["end"]
    for v in VQ0:
        lines += point_cmds(c, "v%d" % int(round(v * 100)), 0.0, v)
    lines.append("alter vout dc = %g" % VOUT)
    return "\n".join(lines + [".endc"])


def edge_deck(c, code):
    """Two pumps: XCU sees only up, XCD only dn, each with its own bias cell and 0.35 V source."""
    lines = [
        sources(c, code, ["Vou ious 0 %g" % VOUT, "R_iou ious iou %g" % R_HOLD, "C_iou iou vss {1f*wire}",
                          "Vod iods 0 %g" % VOUT, "R_iod iods iod %g" % R_HOLD, "C_iod iod vss {1f*wire}"],
                GAIN_OPTS),
        "XBU vdd vss pen ibu vlou vmidu vhiu pll_bias",
        "XBD vdd vss pen ibd vlod vmidd vhid pll_bias",
        "C_ibu ibu vss {1f*wire}", "C_ibd ibd vss {1f*wire}",
        "XP vdd vss ref fb en up dn pll_pfd",
        "XCU vdd vss up vss icp0 icp1 icp2 icp3 pen ibu iou pll_cp",
        "XCD vdd vss vss dn icp0 icp1 icp2 icp3 pen ibd iod pll_cp",
        ".control", "set wr_singlescale", "set wr_vecnames"]
    for tag, phi in (("e0", 0.0), ("ep", TOP), ("em", -TOP)):
        tref, tfb = edges_at(phi)
        lines += ["alter @vref[pulse] = [ %s ]" % ref_vec(c, tref),
                  "alter @vfb[pulse] = [ %s ]" % fb_vec(c, tfb),
                  "tran 0.5p %g 0 %g" % (EDGE_STOP[tag], TMAX_EDGE),
                  "wrdata %s.dat v(ref) v(fb) v(up) v(dn) i(Vou) i(Vod) v(xp.rst)" % tag,
                  "echo %s_done = 1" % tag,
                  "destroy all"]
    return "\n".join(lines + [".endc"])


def solver_failure(e):
    """Whether a SimError is an operating point that did not solve (the next solver aid may)."""
    return any(w in str(e) for w in ("operating point", "stepping failed", "singular", "no value printed",
                                     "op failed", "initial timepoint"))


def op_probe(c, name, body, aid, vouts):
    """The deck's operating points alone, in its order of vctrl, with one solver aid: raises SimError
    when one fails. One ngspice process, a few CPU-s."""
    circuit = body.split("\n.control", 1)[0].replace(OP_AIDS[0], aid, 1)
    lines = [circuit, ".control"]
    for v in vouts:
        lines += ["alter vout dc = %g" % v, "op"]
    lines += ["let probe_done = 1", "print probe_done", ".endc"]
    pllsim.run(c, name + "_op", "\n".join(lines), ("probe_done",))


def run_deck(c, name, body, need, vouts=None):
    """Runs one deck (one ngspice process, its points in turn); on a failed operating point, or one
    that is not a true one (opcheck.fault(): a node outside 0..vdd, internal nodes included, or a value
    that is not a number, docs/notes/76-op-false-point-benches.md), the same deck is run again with the
    next solver aid. Each transient's own starting point is read at t = 0 (opcheck.watch()).
    vouts: the deck's vctrl values in its order; an aid runs the deck only when op_probe() solves
    them all. Returns (values, folder)."""
    names = opcheck.node_names(c, name + "_names", body)
    body = opcheck.watch(body, names)
    err = None
    # the aid that solved this corner's last deck first (ss_cold needed the third, note 149)
    first = getattr(c, "pfdcp_aid", 0)
    for aid in OP_AIDS[first:] + OP_AIDS[:first]:
        opcheck.clear(c.dir / name)
        if vouts:
            try:
                op_probe(c, name, body, aid, vouts)
            except SimError as e:
                if not solver_failure(e):
                    raise
                log("%s: operating points alone failed with '%s' (%s), next solver aid"
                    % (name, aid, str(e)[:200]))
                err = e
                continue
        try:
            values, folder = pllsim.run(c, name, body.replace(OP_AIDS[0], aid, 1), tuple(need))
        except SimError as e:
            if not solver_failure(e):
                raise
            log("%s: failed with '%s' (%s), next solver aid" % (name, aid, str(e)[:200]))
            err = e
            continue
        why = opcheck.deck_fault(folder, (folder / (name + ".log")).read_text(errors="replace"),
                                 names, 0.0, c.vdd)
        if why is None:
            c.pfdcp_aid = OP_AIDS.index(aid)
            return values, folder
        log("%s: false operating point with '%s', not used: %s; next solver aid" % (name, aid, why))
        err = SimError("%s: false operating point with '%s': %s" % (name, aid, why))
    raise err


def load(folder, tag):
    data = np.loadtxt(folder / (tag + ".dat"), skiprows=1, ndmin=2)
    if data.shape[0] < 100:
        raise SimError("%s: too few points" % tag)
    return data[:, 0], [data[:, i] for i in range(1, data.shape[1])]


def count_edges(folder, tag, vdd):
    """Whether every input edge in the measured window made exactly one output rise, and why not."""
    t, (vref, vfb, vup, vdn) = load(folder, tag)
    t1, t2 = window()
    ok = True
    why = []
    for name, vin, vout in (("up/ref", vref, vup), ("dn/fb", vfb, vdn)):
        ein = pllsim.crossings(t, vin, vdd / 2, True)
        eout = pllsim.crossings(t, vout, vdd / 2, True)
        ew = ein[(ein >= t1) & (ein < t2)]
        # an output rise belongs to the input edge it follows by less than 300 ps
        for e in ew:
            hits = eout[(eout >= e) & (eout < e + RISE_WINDOW)]
            if len(hits) != 1:
                ok = False
                why.append("%s edge at %.3f ns: %d rises" % (name, e * 1e9, len(hits)))
        for e in eout[(eout >= t1 + RISE_WINDOW) & (eout < t2)]:
            if not np.any((ein <= e) & (ein > e - RISE_WINDOW)):
                ok = False
                why.append("%s: rise at %.3f ns follows no input edge" % (name, e * 1e9))
    return ok, why


def gain_code(c, code, hint=None, dead=None):
    """Runs one code's deck and returns (gain_err, linear_max, {vctrl: q0}) with every check."""
    base = [0.0] + [s * m for m in MID for s in (1, -1)]
    fixed = base + [TOP, -TOP]
    need = ["q_%s" % tag_of(p) for p in fixed] + ["q_v%d" % int(round(v * 100)) for v in VQ0] + \
        ["slope", "top_fail"]
    values, folder = run_deck(c, "gain_c%d" % code, gain_deck(c, code, hint, dead), need,
                              [VOUT] + list(VQ0))
    phis = list(fixed)
    for m in DR2_UP + DR2_DOWN:
        for phi in (m, -m):
            if "q_%s" % tag_of(phi) in values:
                phis.append(phi)
    q, valid = {}, {}
    for phi in phis + ["v25", "v45"]:
        t = tag_of(phi) if not isinstance(phi, str) else phi
        q[phi] = values["q_%s" % t]
        valid[phi], why = count_edges(folder, t, c.vdd)
        if not valid[phi]:
            log("code %d point %s LOST EDGE: %s" % (code, t, "; ".join(why[:3])))
    for k in ("v25", "v45", 0.0):
        if not valid[k]:
            raise SimError("code %d: phi = 0 lost an edge (%s)" % (code, k))
    q0 = q[0.0]
    mid = [p for p in base if valid[p]]
    slope = np.polyfit(np.array(mid), np.array([q[p] for p in mid]), 1)[0]
    if len(mid) == len(base) and abs(slope / values["slope"] - 1) > 1e-4:
        raise SimError("code %d: slope %.6g here, %.6g in the deck" % (code, slope, values["slope"]))
    log("code %d: mid-range slope %.4f uA (charge per cycle over phase), %d points"
        % (code, slope * 1e6, len(mid)))
    err = {}
    for phi in sorted(p for p in phis if p != 0):
        e = abs((q[phi] - q0) / phi / slope - 1) * 100
        if not valid[phi]:
            e = max(e, 100.0)
        err[phi] = e
        log("code %d phi %+8.1f ps: Q %+9.4f fC, gain %.4f uA, err %6.2f %%%s"
            % (code, phi * 1e12, q[phi] * 1e15, (q[phi] - q0) / phi * 1e6, e,
               "" if valid[phi] else "  (lost edge)"))
    gain_err = max(e for p, e in err.items() if 20e-12 - 1e-15 <= abs(p) <= TOP + 1e-15)
    # linear range over the magnitudes run; the deck's sweep must have stopped where this analysis does
    mags = sorted(set(round(abs(p), 15) for p in phis if p != 0))
    # the deck chose its DR-2 probes on its own test; this analysis must agree with each of them
    def fails(m):
        """Either sign run lost an edge or is beyond 10 %; above 1.9 ns -m runs only when +m passed."""
        return any(not valid[p] or err[p] > LIMIT * 100 for p in (m, -m) if p in err)

    top_fail = fails(TOP)
    deck = {TOP: values["top_fail"]}
    for m in DR2_UP + DR2_DOWN:
        if m in mags:
            deck[m] = values["f_%d" % int(round(m * 1e13))]
    for m, f in deck.items():
        if m > TOP and (-m in err) == (not valid[m] or err[m] > LIMIT * 100):
            raise SimError("code %d: -%.2f ns %s though +%.2f ns %s" % (
                code, m * 1e9, "ran" if -m in err else "did not run", m * 1e9,
                "failed" if -m in err else "passed"))
        if bool(f) != fails(m):
            raise SimError("code %d: the deck judged +-%.2f ns %s, this analysis %s"
                           % (code, m * 1e9, "beyond" if f else "within",
                              "beyond" if fails(m) else "within"))
    probes = sorted(m for m in deck if m != TOP)
    log("code %d: DR-2 probes (bisection %s 1.9 ns): %s" % (code, "below" if top_fail else "above", ", ".join(
        "%.2f %s" % (m * 1e9, "beyond" if fails(m) else "within") for m in probes) or "none"))
    lin = 0.0
    for m in mags:
        if fails(m):
            break
        lin = m
    q0s = {VOUT: q0, 0.25: q["v25"], 0.45: q["v45"]}
    for v in sorted(q0s):
        log("code %d: q0 at vctrl %.2f V: %+.4f fC per cycle" % (code, v, q0s[v] * 1e15))
    return gain_err, lin, q0s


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


def codes_here(c):
    """(code_lo, code_hi) that the logic can pick at this corner, from the ring measured here."""
    f_of = ringtune.table(c, "ring")
    cr, lock = f_of.resolve(lambda f: (rule.code_range(f, c.vdd), rule.lockable(f, c.vdd)))
    f_of.log_cost()
    if cr is None:
        raise SimError("no band can lock 4, 5 or 6 GHz at %s: no code for the logic to pick" % c.name)
    for x in lock:
        log("lockable: N %d band %d code %d (dcount %d, K %.2f GHz/V)%s"
            % (x["n_div"], x["band"], x["code"], x["dcount"], x["kvco"] / 1e9,
               " picked" if x["picked"] else ""))
    return cr


def main(c):
    log("pfdcp at %s: vdd %.3f, temp %g, wire %g, rfac %g, cfac %g"
        % (c.name, c.vdd, c.temp, c.wire, c.rfac, c.cfac))
    code_lo, code_hi = codes_here(c)
    codes = sorted(set((code_lo, code_hi)))
    log("codes run: %s" % codes)
    # the edge deck first: its dead time places the first code's first DR-2 probe
    _, edir = run_deck(c, "edges", edge_deck(c, code_lo), ["e0_done", "ep_done", "em_done"])
    fu = full_current(edir, "ep", "up", c.vdd)
    fd = full_current(edir, "em", "dn", c.vdd)
    ov0, _ = analyse_edges(edir, "e0", 0.0, c.vdd, fu, fd)
    _, dp = analyse_edges(edir, "ep", TOP, c.vdd, fu, fd)
    _, dm = analyse_edges(edir, "em", -TOP, c.vdd, fu, fd)
    log("full currents at code %d: up %.3f uA, dn %.3f uA (separate pumps)" % (code_lo, fu * 1e6, fd * 1e6))
    res = {}
    for code in codes:
        res[code] = gain_code(c, code, res[codes[0]][1] if res else None, max(dp, dm))
    for code in codes:
        log("code %d: gain_err %.3f %%, linear to %.3f ns" % (code, res[code][0], res[code][1] * 1e9))
    figure("gain_err_pct", max(r[0] for r in res.values()), "%.3f")
    figure("linear_max_ns", min(r[1] for r in res.values()) * 1e9, "%.3f")
    figure("dead_ps", max(dp, dm) * 1e12, "%.2f")
    figure("reset_ps", ov0 * 1e12, "%.2f")
    figure("q0_fc", max(abs(v) for r in res.values() for v in r[2].values()) * 1e15, "%.4f")
    figure("q0_lo_fc", max(abs(v) for v in res[code_lo][2].values()) * 1e15, "%.4f")
    figure("code_lo", code_lo, "%d")
    figure("code_hi", code_hi, "%d")


if __name__ == "__main__":
    pllsim.main(main)

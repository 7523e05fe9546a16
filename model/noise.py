"""Random-jitter budget of the PLL at 6 GHz, 10 kHz to 250 MHz (review R-3), and its phase-noise plot.

    python3 model/noise.py bench              budget() at the signoff corner: finds the 6 GHz band, vctrl
                                              and gain itself (benches/ringtune.py), I_cp from the rule
    python3 model/noise.py plot RESULT.json PNG   phase noise by source of a saved result

API (the model bench calls it at the 6 GHz band and code that the logic picks):
    budget(corner, band, vctrl, kvco, icp, n_div=12, **estimates) -> dict
        rj_ps and rj_<source>_ps for ring, filter_r, pump, pfd_div, bias (sum of squares = rj_ps**2),
        the ring's impulse sensitivity and the spectra (for plot()). corner: pllsim.Corner. kvco in Hz/V,
        icp in A. Only the ring is measured here; the other sources come from the caller's figures or
        from the estimates named in ESTIMATES (override any by keyword).
    plot(result, png) -> None

Method (A. Hajimiri, S. Limotyrakis, T. Lee, "Jitter and Phase Noise in Ring Oscillators", IEEE JSSC,
June 1999, sections II-III):
  1. Impulse sensitivity. pll_vco at (band, vctrl), loaded as in the loop (ringtune.RING: divide-by-two,
     output buffer, 20 fF), runs N_PARTS transients side by side (trap, 200 steps a cycle), together
     N_KICK charge kicks of Q_KICK_FRAC x q_max, spread over the cycle and over the three ring nodes,
     KICK_CYCLES cycles apart, each kick at the phase it would have in one transient of them all.
     Each kick's phase shift is read from the rising zero crossings of r1 before and after it:
         h_k(x) = dphi / dq   (rad/C, charge into node k at phase x of the cycle)
     Gamma_k(x) = h_k(x) q_max, q_max = C_node vdd (C_node from a small-signal run at mid-swing).
  2. Sources. At N_BIAS instants x_j of one clean cycle the ring nodes are held at their voltages by DC
     sources (operating point by source stepping, docs/notes/71-noise-held-ring-operating-point.md; a
     point that is not a true one of the held cell is never used, docs/notes/75-noise-wrong-bias-point.md),
     and .noise (sparse solver) gives the noise of the weighted node current
         o_j = sum_k h_k(x_j) i_k      (rad/s; i_k = drain current noise of the devices on node k)
     device by device, white (at f0) and flicker (1/f) parts apart.
  3. Ring phase noise (one-sided S_phi; L = S_phi / 2):
         white:   S_phi(f) = mean_j S_o,j,white / (2 pi f)^2
                  (= Gamma_rms^2 i_n^2 / (q_max^2 (2 pi f)^2), the paper's eq. for L with 8 pi^2;
                  S_o at f0, its dc part (noise near the carrier) at f1 = 1 MHz where that is larger)
         flicker: S_phi(f) = sum_d (mean_j a_d,j)^2 / f / (2 pi f)^2,  a_d,j^2 = f S_o,j,d,1/f
                  (= Gamma_dc^2 i_1/f^2 / (q_max^2 (2 pi f)^2) per device; the mean of the amplitudes
                  takes each device's flicker as one sign over the cycle: an upper bound, exact when
                  a device only speeds or only slows the ring)
  4. The loop (continuous time; N, I_cp, K_vco, R = 7k rfac, C1 = 13.5p cfac, C2 = 0.45p cfac):
         Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))
         G(s) = I_cp Z(s) K_vco / (s N)          (K_vco in Hz/V; the 2 pi of the detector and ring cancel)
         ring      x |1 / (1 + G)|^2
         filter R  4 k T R  x |C1 / (C1 + C2 + s R C1 C2)|^2 (2 pi K_vco / w)^2 |1 / (1 + G)|^2
         pump      S_i,cp (2 pi N / I_cp)^2 |G / (1 + G)|^2
         bias      as the pump, S_i from the reference current's noise through the up/dn mismatch
         pfd, div  2 sigma_t^2 / f_ref (2 pi f_ref)^2 N^2 |G / (1 + G)|^2
  5. rj = sqrt(integral of S_phi over F_LO..F_HI) / (2 pi f0) = sqrt(2 integral of L) / (2 pi f0),
     each source alone and all together.
"""

import json
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import numpy as np  # noqa: E402

import pllsim  # noqa: E402
import ringtune  # noqa: E402
import rule  # noqa: E402

K_B = 1.380649e-23
F0 = 6e9                      # the row's output frequency
F_LO, F_HI = 10e3, 250e6      # the row's integration band
R_LF, C1_LF, C2_LF = 7e3, 13.5e-12, 0.45e-12   # filter at rfac = cfac = 1 (architecture, pll_lf)
RING_NODES = ("r1", "r2", "r3")
N_KICK = 48                   # kicks in all: 16 phases on each ring node
N_PARTS = 3                   # transients side by side, N_KICK / N_PARTS kicks each (docs/notes/134)
KICK_CYCLES = 10              # cycles from kick to kick: 5 to settle, 5 read
Q_KICK_FRAC = 0.02            # kick charge over q_max: the linear regime (note 70: 1 % and 3 % agree)
STEPS = 200                   # time steps a cycle (trap)
N_BIAS = 32                   # bias points across the cycle for .noise
T_START = 3e-9                # first kick: the ring has started (en at 200 ps) and settled
# Generators of a BSIM-CMG device (OSDI names) summed as its white noise. The gate-leakage shot noise
# (igs, igd, igb...) is left out: pA of gate current give about 1e-31 A^2/Hz, but the kit's model
# returned thousands of A^2/Hz at a bias point (docs/notes/72-noise-gate-leakage-generator.md).
WHITE_GENERATORS = ("id", "rd", "rs", "rg", "corl")
SOURCES = ("ring", "filter_r", "pump", "pfd_div", "bias")
# Ways to the held ring's operating point, tried in this order at each deck until one runs with no
# ngspice warning (docs/notes/71-noise-held-ring-operating-point.md) and gives a true operating point
# (op_fault, docs/notes/75-noise-wrong-bias-point.md): source stepping from the guess, gmin stepping from
# it, then ngspice's own order (a Newton step from the guess first).
OP_OPTIONS = ("noopiter gminsteps=0", "noopiter", "")
# The test of a held-cell operating point. In DC the cell is transistors, capacitors and resistors fed by
# sources at 0, vdd, vctrl and the three held voltages: no node of it, a device's internal node included,
# can sit outside the span of those voltages. SPAN_TOL is a few mV over the solver's tolerance (reltol
# 1e-3 of 0.7 V); the false point of note 75 had a node 9.1 kV out. The held nodes themselves must sit
# at their running-ring values (HELD_TOL). The weighted-current outputs (WEIGHT_NODES) are not the cell's.
SPAN_TOL = 5e-3
HELD_TOL = 1e-3
WEIGHT_NODES = ("s1", "s2", "out")
# Lines that put the deck's operating point on file before its analysis. 'reset' makes that analysis
# find its operating point afresh, by the same steps from the same start: the one on file.
OP_LINES = ("op", "wrdata op.txt all", "reset")
MEASURED = ("ring", "filter_r")   # the others stand on ESTIMATES unless the caller passes its figures

# Estimates for what noise.py does not measure (the caller passes its own figures by keyword).
ESTIMATES = {
    # pump on-time a locked cycle: the detector's overlap (architecture, static phase error: 60 ps)
    "t_on": 60e-12,
    # gm / I_D of the pump's mirror devices (moderate inversion) and excess noise factor
    "gm_over_id": 12.0,
    "gamma": 1.0,
    # up/dn mismatch through which the common reference current's noise reaches the filter
    "mismatch": 0.05,
    # edge jitter of the detector and dividers: sqrt(k T / C) / slew per gate, over n gates (each path)
    "c_gate": 1e-15, "t_edge": 10e-12, "n_gates": 12,
}


# ----------------------------------------------------------------------------------------------------
# The ring's cell with its three nodes brought out, so that kicks and holding sources reach them.

def ring_cell(corner):
    """pll_vco from the bench's cells file, renamed pll_vco_isf, with the ring nodes as extra ports."""
    text = corner.netlist.read_text()
    m = re.search(r"(?ims)^\.subckt\s+pll_vco\s+([^\n]*)\n(.*?)^\.ends", text)
    if not m:
        raise pllsim.SimError("noise: no pll_vco in %s" % corner.netlist)
    ports, body = m.group(1).split(), m.group(2)
    for n in RING_NODES:
        if not re.search(r"(?m)\s%s(\s|$)" % n, body):
            raise pllsim.SimError("noise: ring node %s not in pll_vco (%s)" % (n, corner.netlist))
    return ".subckt pll_vco_isf %s %s\n%s.ends\n" % (" ".join(ports), " ".join(RING_NODES), body)


def loaded_ring(corner):
    """ringtune.RING with the ring's nodes brought out (r1 r2 r3 at the top level)."""
    deck, n = re.subn(r"(?m)^(xvco\s.*)\spll_vco\s*$", r"\1 %s pll_vco_isf" % " ".join(RING_NODES),
                      ringtune.RING)
    if n != 1:
        raise pllsim.SimError("noise: ringtune.RING has no single 'xvco ... pll_vco' line")
    return ring_cell(corner) + deck


def held_ring(corner, band, vctrl, held=None, gains=(1, 1, 1), nodeset=None, op=None):
    """pll_vco alone, its ring nodes held by DC sources vh1..vh3 (at held, V), out = sum_k gain_k i(vhk).

    i(vhk) is the current that the cell drives into ring node k. nodeset: {cell node: V} (the node
    voltages of the running ring at that instant) as the operating point's first guess. op: options of
    the operating point's search (OP_OPTIONS[0] unless given)."""
    held = held or [corner.vdd / 2] * len(RING_NODES)
    bits = ["vb%d b%d 0 dc %g" % (b, b, corner.vdd if (band >> b) & 1 else 0.0) for b in range(4)]
    lines = [ring_cell(corner), ".options sparse rshunt=1e9 %s" % (OP_OPTIONS[0] if op is None else op),
             "vdd vdd 0 dc {vdd}", "vc vctrl 0 dc %.6g ac 1" % vctrl, *bits, "ven en 0 dc {vdd}",
             "xvco vdd 0 vctrl b0 b1 b2 b3 en vco %s pll_vco_isf" % " ".join(RING_NODES),
             "cw1 vco 0 {1f*wire}"]
    lines += ["vh%d %s 0 dc %.6g" % (k + 1, n, held[k]) for k, n in enumerate(RING_NODES)]
    lines += ["hs1 s1 0 vh1 %.6e" % gains[0], "hs2 s2 s1 vh2 %.6e" % gains[1],
              "hs3 out s2 vh3 %.6e" % gains[2]]
    if nodeset:
        lines += [".nodeset %s" % " ".join("v(%s)=%.6g" % (n, v) for n, v in sorted(nodeset.items()))]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------------------------------
# 1. Impulse sensitivity

def node_capacitance(corner, band, vctrl, name):
    """C_node (F) of each ring node, all three held at vdd / 2: Im(Y) / w at 1 GHz."""
    need = ["cn%d" % (k + 1) for k in range(len(RING_NODES))]

    def deck(op):
        lines = [held_ring(corner, band, vctrl, op=op).replace(" ac 1", ""), ".control", "set noaskquit",
                 "set wr_vecnames", "set wr_singlescale", *OP_LINES]
        for k in range(len(RING_NODES)):
            lines += ["alter vh%d ac = 1" % (k + 1), "ac lin 1 1e9 1e9",
                      "let cn%d = -imag(i(vh%d)) / (2 * pi * 1e9)" % (k + 1, k + 1),
                      "print cn%d" % (k + 1), "alter vh%d ac = 0" % (k + 1), "destroy all"]
        return "\n".join(lines + [".endc"])

    values, _, _ = run_held(corner, name, deck, vctrl, [corner.vdd / 2] * len(RING_NODES), need)
    return [abs(values[n]) for n in need]


def op_fault(path, corner, vctrl, held):
    """None when the operating point on file (wrdata of OP_LINES) is a true one of the held cell, else
    what is wrong with it: a node outside the span of the deck's source voltages (SPAN_TOL), a held node
    away from its value (HELD_TOL), a value that is not a number, or no operating point at all."""
    if not path.exists():
        return "no operating point on file (%s)" % path
    cols = path.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape != (1, len(cols)):
        return "operating point file of shape %s for %d names (%s)" % (data.shape, len(cols), path)
    vals = dict(zip(cols, data[0]))
    bad = [n for n, v in vals.items() if not math.isfinite(v)]
    if bad:
        return "%d values not finite, first %s" % (len(bad), bad[0])
    for n, v in zip(RING_NODES, held):
        if n not in vals or abs(vals[n] - v) > HELD_TOL:
            return "ring node %s at %s V, held at %.6g V" % (n, vals.get(n), v)
    lo = min(0.0, vctrl, *held) - SPAN_TOL
    hi = max(corner.vdd, vctrl, *held) + SPAN_TOL
    out = {n: v for n, v in vals.items()
           if "#branch" not in n and n not in WEIGHT_NODES and not lo <= v <= hi}
    if out:
        worst = max(out, key=lambda n: max(lo - out[n], out[n] - hi))
        return ("nodes outside the sources' span %.4f..%.4f V: %d, the farthest %s at %.6g V (supply "
                "current %.3g A)" % (lo, hi, len(out), worst, out[worst], vals.get("vdd#branch", math.nan)))
    return None


def run_held(corner, name, deck, vctrl, held, need=()):
    """pllsim.run of deck(op) for each op of OP_OPTIONS in turn, until one runs clean and its operating
    point passes op_fault: (values, folder, op). When none does, the bench fails (SimError): a held
    state with no true operating point has no noise figure."""
    why = []
    for i, op in enumerate(OP_OPTIONS):
        folder = corner.dir / name
        for stale in ("op.txt", "nz.txt"):
            (folder / stale).unlink(missing_ok=True)
        try:
            values, folder = pllsim.run(corner, name, deck(op), need=need)
        except pllsim.SimError as err:
            why.append("'%s': %s" % (op, str(err)[:160]))
            pllsim.log("noise: %s with '%s': %s; next options" % (name, op, str(err)[:160]))
            continue
        fault = op_fault(folder / "op.txt", corner, vctrl, held)
        if fault:
            why.append("'%s': false operating point: %s" % (op, fault))
            pllsim.log("noise: %s with '%s': false operating point, not used: %s; next options"
                       % (name, op, fault))
            continue
        if i:
            pllsim.log("noise: %s ran with the operating-point options '%s'" % (name, op))
        return values, folder, op
    raise pllsim.SimError("noise: %s: no true operating point with any of the options (%s)"
                          % (name, "; ".join(why)))


def kicks(t_nom, q, part=0):
    """Kick times, nodes and the PWL current source of each ring node (triangles of 2 ps, charge q) of
    part `part`: kicks i = part M .. part M + M - 1 (M = N_KICK / N_PARTS), each at the phase that it has
    in one run of all N_KICK, T_START + i (KICK_CYCLES + 1/N_KICK) t_nom, less the part M KICK_CYCLES whole
    cycles that the part's own run leaves out."""
    if N_KICK % N_PARTS:
        raise ValueError("noise: N_KICK %d is not a whole number of parts of N_PARTS %d" % (N_KICK, N_PARTS))
    m = N_KICK // N_PARTS
    times, nodes = [], []
    for i in range(part * m, (part + 1) * m):
        times.append(T_START + (i * (KICK_CYCLES + 1.0 / N_KICK) - part * m * KICK_CYCLES) * t_nom)
        nodes.append(i % len(RING_NODES))
    src = []
    for k, node in enumerate(RING_NODES):
        pts = ["0 0"]
        for t, n in zip(times, nodes):
            if n == k:
                pts.append("%.6e 0 %.6e %.6e %.6e 0" % (t - 1e-12, t, q / 1e-12, t + 1e-12))
        src.append("ik%d 0 %s pwl(%s)" % (k + 1, node, " ".join(pts)))
    return times, nodes, "\n".join(src)


def ring_start(corner, band, vctrl, name):
    """The loaded ring up to T_START (the kicked deck's start): its period over the last 6 cycles and
    every node of pll_vco at N_BIAS instants of the last whole cycle (from the rising r1 crossing)."""
    lines = [loaded_ring(corner), ".control", "set noaskquit", "set wr_vecnames", "set wr_singlescale"]
    for b in range(4):
        lines.append("alter vb%d dc = %g" % (b, corner.vdd if (band >> b) & 1 else 0.0))
    step = 1.0 / F0 / STEPS
    lines += ["alter vc dc = %.6g" % vctrl,
              "tran %.6e %.6e 0 %.6e uic" % (step, T_START, step),
              "wrdata start.txt all", ".endc"]
    _, folder = pllsim.run(corner, name, "\n".join(lines))
    p = folder / "start.txt"
    cols = p.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(p, skiprows=1, ndmin=2)
    t = data[:, 0]
    col = {c.lower(): i for i, c in enumerate(cols)}
    c = crossings_cubic(t, data[:, col[RING_NODES[0]]], corner.vdd / 2)
    if len(c) < 8:
        raise pllsim.SimError("noise: ring does not run at band %d, vctrl %.4f (%s)" % (band, vctrl, folder))
    period = float(np.mean(np.diff(c[-7:])))
    tj = c[-2] + np.arange(N_BIAS) * period / N_BIAS
    nodes = [n for n in col if n in RING_NODES or n.startswith("xvco.")]
    bias = [{n: float(np.interp(x, t, data[:, col[n]])) for n in nodes} for x in tj]
    return period, bias


def isf(corner, band, vctrl, q_max, name):
    """The kicked transients (N_PARTS side by side, each from the same start): h_k(x) samples per node,
    the period, the ring nodes over a clean cycle, the largest misfit of a crossing."""
    t_nom, bias = ring_start(corner, band, vctrl, name + "_start")
    q = Q_KICK_FRAC * q_max
    parts = pllsim.parallel([lambda p=p: isf_part(corner, band, vctrl, t_nom, q, "%s%d" % (name, p), p)
                             for p in range(N_PARTS)])
    h = [[] for _ in RING_NODES]
    for pts, _ in parts:
        for k, x, hk in pts:
            h[k].append((x, hk))
    resid = max(r for _, r in parts)
    return [sorted(p) for p in h], t_nom, bias, resid


def isf_part(corner, band, vctrl, t_nom, q, name, part):
    """One kicked transient of part `part`: [(node, x, h)] for its kicks, and its largest misfit (s)."""
    times, nodes, src = kicks(t_nom, q, part)
    t_stop = times[-1] + KICK_CYCLES * t_nom
    step = t_nom / STEPS
    lines = [loaded_ring(corner), src, ".control", "set noaskquit"]
    for b in range(4):
        lines.append("alter vb%d dc = %g" % (b, corner.vdd if (band >> b) & 1 else 0.0))
    lines += ["alter vc dc = %.6g" % vctrl, "save %s" % " ".join(RING_NODES),
              "tran %.6e %.6e 0 %.6e uic" % (step, t_stop, step),
              "wrdata isf.txt %s" % " ".join(RING_NODES), "print length(time)", ".endc"]
    _, folder = pllsim.run(corner, name, "\n".join(lines))
    t, (v1, v2, v3) = pllsim.read_wrdata(folder / "isf.txt")
    c = crossings_cubic(t, v1, corner.vdd / 2)
    out = []
    resid = 0.0                                 # largest misfit of a crossing to its line, s
    for ti, k in zip(times, nodes):
        pre = np.where((c > ti - 5.5 * t_nom) & (c < ti - 0.5 * t_nom))[0]
        post = np.where((c > ti + 4.5 * t_nom) & (c < ti + (KICK_CYCLES - 0.5) * t_nom))[0]
        if len(pre) < 4 or len(post) < 4:
            raise pllsim.SimError("noise: too few crossings around the kick at %.3f ns (log %s)"
                                  % (ti * 1e9, folder))
        # crossings on a line of cycle number m (with a slow drift of the period: the m^2 term),
        # shifted by `delay` after the kick
        idx = np.concatenate([pre, post])
        m = (idx - pre[-1]).astype(float)
        a = np.column_stack([np.ones(len(idx)), m, m * m, np.r_[np.zeros(len(pre)), np.ones(len(post))]])
        sol, *_ = np.linalg.lstsq(a, c[idx], rcond=None)
        a0, period, delay = sol[0], sol[1], sol[3]
        resid = max(resid, float(np.max(np.abs(c[idx] - a @ sol))))
        x = ((ti - a0) / period) % 1.0          # phase of the kick after the last rising r1 crossing
        out.append((k, x, -2 * math.pi * delay / period / q))
    return out, resid


def crossings_cubic(t, v, level):
    """Rising crossings of v through level, each from a cubic through the four nearest samples."""
    s = v - level
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    out = []
    for i in idx:
        if i < 1 or i + 2 >= len(t):
            continue
        tt = t[i - 1:i + 3] - t[i]
        p = np.polyfit(tt, s[i - 1:i + 3], 3)
        r = [z.real for z in np.roots(p) if abs(z.imag) < 1e-30 and tt[1] - 1e-18 <= z.real <= tt[2] + 1e-18]
        out.append(t[i] + (r[0] if r else -s[i] / (s[i + 1] - s[i]) * tt[2]))
    return np.array(out)


def h_at(samples, x):
    """h_k at phase x (cycles) by periodic linear interpolation of the kick samples."""
    xs = np.array([p[0] for p in samples])
    hs = np.array([p[1] for p in samples])
    return float(np.interp(x % 1.0, np.r_[xs - 1, xs, xs + 1], np.r_[hs, hs, hs]))


# ----------------------------------------------------------------------------------------------------
# 2. Sources: .noise at the cycle's bias points

def bias_noise(corner, band, vctrl, h, bias, name):
    """Per bias point and device: white (at F0) and flicker (at 1 Hz) PSD of o_j, (rad/s)^2/Hz.

    One small deck a bias point (run one after the other): the ring nodes held at the running ring's
    voltages, every other node of the cell given its running voltage as first guess."""
    scale = 1e-15                      # H gains in rad/fC: o_j = 1e15 v(out)
    f1 = 1e6
    files, ops = [], []
    for j in range(N_BIAS):
        x = j / N_BIAS
        held = [bias[j][n] for n in RING_NODES]
        guess = {n: v for n, v in bias[j].items() if n not in RING_NODES}
        gains = [h_at(h[k], x) * scale for k in range(len(RING_NODES))]

        def deck(op):
            return "\n".join([held_ring(corner, band, vctrl, held, gains, guess, op), ".control",
                              "set noaskquit", "set wr_vecnames", "set wr_singlescale", *OP_LINES,
                              "noise v(out) vc lin 2 %g %g 1" % (f1, F0), "setplot noise1",
                              "wrdata nz.txt all", ".endc"])

        _, folder, op = run_held(corner, "%s%02d" % (name, j), deck, vctrl, held)
        ops.append(op)
        files.append(folder / "nz.txt")
    white, white1, flick, gate = [], [], [], {}
    for j, p in enumerate(files):
        if not p.exists():
            raise pllsim.SimError("noise: bias point %d wrote no noise data (%s)" % (j, p))
        cols = p.read_text().split("\n", 1)[0].split()
        data = np.loadtxt(p, skiprows=1, ndmin=2)
        if data.shape[0] != 2:
            raise pllsim.SimError("noise: bias point %d: %d frequencies, not 2 (%s)" % (j, data.shape[0], p))
        devs = [c[len("onoise_"):-len("_1overf")] for c in cols
                if c.startswith("onoise_") and c.endswith("_1overf")]
        wj, w1j, fj = {}, {}, {}
        for dev in devs:
            # the device's channel, drain, source and gate resistance noise at F0 (one-sided, A^2/Hz
            # times the gain^2), and its flicker at 1 Hz from f1
            pre = "onoise_%s_" % dev
            gen = [(c[len(pre):], i) for i, c in enumerate(cols) if c.startswith(pre)]
            wj[dev] = sum(data[1, i] ** 2 for g, i in gen if g in WHITE_GENERATORS) / scale ** 2
            w1j[dev] = sum(data[0, i] ** 2 for g, i in gen if g in WHITE_GENERATORS) / scale ** 2
            fj[dev] = sum(data[0, i] ** 2 for g, i in gen if g == "1overf") * f1 / scale ** 2
            gate[dev] = max(gate.get(dev, 0.0),
                            sum(data[1, i] ** 2 for g, i in gen if g.startswith("ig")) / scale ** 2)
        if not wj:
            raise pllsim.SimError("noise: no device noise in %s" % p)
        white.append(wj)
        white1.append(w1j)
        flick.append(fj)
    return white, white1, flick, gate, ops


# ----------------------------------------------------------------------------------------------------
# 3.-5. The budget

def loop_gain(s, icp, kvco, n_div, r, c1, c2):
    """Open-loop gain G(s) = I_cp Z(s) K_vco / (s N) and the filter's impedance Z(s)."""
    z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return icp * z * kvco / (s * n_div), z


def budget(corner, band, vctrl, kvco, icp, n_div=12, **estimates):
    """Random jitter at 6 GHz over 10 kHz-250 MHz at this corner: dict with rj_ps and rj_<source>_ps.

    corner: pllsim.Corner (SIGNOFF_* of the bench). band, vctrl: the ring's 6 GHz operating point that
    the logic picks. kvco: Hz/V at that point. icp: A, the pump current of the code the logic gives it.
    estimates: override ESTIMATES (t_on, gm_over_id, gamma, mismatch, c_gate, t_edge, n_gates) with
    the caller's measured figures. Runs its ngspice decks under corner.dir/noise_*: node capacitance,
    the ring to the first kick, the N_PARTS kicked transients (side by side where the bench has the
    slots), one .noise deck a bias point (about 1.5 CPU-minutes a corner on the resized ring).
    """
    est = dict(ESTIMATES)
    unknown = set(estimates) - set(est)
    if unknown:
        raise TypeError("noise.budget: unknown estimates %s" % ", ".join(sorted(unknown)))
    est.update(estimates)
    temp_k = corner.temp + 273.15
    kt = K_B * temp_k

    # 1. impulse sensitivity
    cn = node_capacitance(corner, band, vctrl, "noise_cnode")
    q_max = float(np.mean(cn)) * corner.vdd
    h, period, bias, resid = isf(corner, band, vctrl, q_max, "noise_isf")
    f_ring = 1.0 / period
    xg = (np.arange(STEPS) + 0.5) / STEPS               # the kicks' ISF on a uniform grid of the cycle
    gam = [np.array([h_at(hk, x) for x in xg]) * q_max for hk in h]
    gamma_rms = [float(np.sqrt(np.mean(g ** 2))) for g in gam]
    gamma_dc = [float(np.mean(g)) for g in gam]

    # 2. sources at the bias points
    white, white1, flick, gate, ops = bias_noise(corner, band, vctrl, h, bias, "noise_bias")
    devs = sorted(set().union(*[set(fj) for fj in flick]))
    # white: Gamma_rms^2 i^2 from the noise at F0; its dc part (Gamma_dc^2 i^2, noise near the carrier
    # itself) from the noise at f1, where a node that filters the noise at F0 passes it
    s_white = float(np.mean([sum(wj.values()) for wj in white]))        # (rad/s)^2/Hz
    for d in devs:
        dc_f0 = np.mean([math.sqrt(wj.get(d, 0.0)) for wj in white]) ** 2
        dc_f1 = np.mean([math.sqrt(wj.get(d, 0.0)) for wj in white1]) ** 2
        s_white += max(0.0, dc_f1 - dc_f0)
    amp = {d: float(np.mean([math.sqrt(fj.get(d, 0.0)) for fj in flick])) for d in devs}
    k_flick = sum(a * a for a in amp.values())                          # (rad/s)^2 at 1 Hz
    top = sorted(devs, key=lambda d: -amp[d])[:6]
    w_dev = {d: float(np.mean([wj.get(d, 0.0) for wj in white])) for d in devs}
    top_w = sorted(w_dev, key=lambda d: -w_dev[d])[:6]

    # 3.-4. spectra over the band (one-sided S_phi, rad^2/Hz)
    f = np.logspace(math.log10(F_LO), math.log10(F_HI), 600)
    w = 2 * math.pi * f
    s = 1j * w
    r, c1, c2 = R_LF * corner.rfac, C1_LF * corner.cfac, C2_LF * corner.cfac
    g, _ = loop_gain(s, icp, kvco, n_div, r, c1, c2)
    hp = np.abs(1 / (1 + g)) ** 2
    lp = np.abs(g / (1 + g)) ** 2
    sphi = {}
    sphi["ring_open"] = (s_white + k_flick / f) / w ** 2
    sphi["ring"] = sphi["ring_open"] * hp
    v_r = 4 * kt * r * np.abs(c1 / (c1 + c2 + s * r * c1 * c2)) ** 2
    sphi["filter_r"] = v_r * (2 * math.pi * kvco / w) ** 2 * hp
    duty = est["t_on"] / (1 / rule.F_REF)
    # up and down legs on during t_on, each an output device and its mirror's reference
    s_cp = 4 * (4 * kt * est["gamma"] * est["gm_over_id"] * icp) * duty
    sphi["pump"] = s_cp * (2 * math.pi * n_div / icp) ** 2 * lp
    # reference current: two devices of relative noise 4kT gamma (gm/I) / I; only the up/dn mismatch
    # of it reaches the filter
    rel = 2 * 4 * kt * est["gamma"] * est["gm_over_id"] / icp
    s_b = (est["mismatch"] * icp) ** 2 * rel * duty
    sphi["bias"] = s_b * (2 * math.pi * n_div / icp) ** 2 * lp
    sigma_gate = math.sqrt(kt / est["c_gate"]) / (corner.vdd / est["t_edge"])
    sigma_t = math.sqrt(2 * est["n_gates"]) * sigma_gate       # reference and feedback paths
    f_ref = rule.F_REF
    sphi["pfd_div"] = 2 * sigma_t ** 2 / f_ref * (2 * math.pi * f_ref) ** 2 * n_div ** 2 * lp

    # 5. integrate
    def rj(sp):
        return math.sqrt(np.trapezoid(sp, f)) / (2 * math.pi * F0) * 1e12

    res = {"corner": corner.name, "band": band, "vctrl": vctrl, "kvco": kvco, "icp": icp,
           "n_div": n_div, "f_ring_ghz": f_ring / 1e9, "temp_c": corner.temp}
    for src in SOURCES:
        res["rj_%s_ps" % src] = rj(sphi[src])
    res["rj_ps"] = math.sqrt(sum(res["rj_%s_ps" % src] ** 2 for src in SOURCES))
    res["rj_ring_open_ps"] = rj(sphi["ring_open"])
    fc = f[np.argmin(np.abs(np.abs(g) - 1))]
    res.update({
        "f_c_mhz": float(fc / 1e6),
        "c_node_ff": [x * 1e15 for x in cn], "q_max_fc": q_max * 1e15,
        "q_kick_fc": Q_KICK_FRAC * q_max * 1e15,
        "gamma_rms": gamma_rms, "gamma_dc": gamma_dc, "isf_misfit_fs": resid * 1e15,
        "isf_shift_max_fs": float(max(abs(p[1]) for hk in h for p in hk) * Q_KICK_FRAC * q_max
                                  * period / (2 * math.pi) * 1e15),
        "isf": {n: [[p[0], p[1] * q_max] for p in hk] for n, hk in zip(RING_NODES, h)},
        "l_ring_1mhz_dbc": float(10 * np.log10(np.interp(1e6, f, sphi["ring_open"]) / 2)),
        "flicker_corner_hz": float(k_flick / s_white) if s_white > 0 else None,
        "s_white": s_white, "k_flicker": k_flick,
        "top_flicker": {d: amp[d] ** 2 / k_flick for d in top},
        "top_white": {d: float(w_dev[d] / s_white) for d in top_w},
        "gate_generators_left_out": {d: float(gate[d] / s_white)
                                     for d in sorted(gate, key=lambda d: -gate[d])[:3]},
        "op_options": {o: ops.count(o) for o in OP_OPTIONS if ops.count(o)},
        "estimates": est, "sigma_t_ps": sigma_t * 1e12,
        "f": f.tolist(), "l_dbc": {k: (10 * np.log10(v / 2)).tolist() for k, v in sphi.items()},
    })
    return res


# ----------------------------------------------------------------------------------------------------

def plot(result, png):
    """Phase noise L(f) by source (dBc/Hz) at the output, with the ring alone (open loop) dashed."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.array(result["f"])
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=85)
    ax.semilogx(f, result["l_dbc"]["ring_open"], "k--", lw=1, label="ring, open loop")
    total = 10 * np.log10(sum(10 ** (np.array(result["l_dbc"][s]) / 10) for s in SOURCES))
    ax.semilogx(f, total, "k", lw=2, label="total: %.2f ps rms" % result["rj_ps"])
    for src in SOURCES:
        ax.semilogx(f, result["l_dbc"][src], lw=1.2,
                    label="%s: %.2f ps%s" % (src.replace("_", " "), result["rj_%s_ps" % src],
                                             "" if src in MEASURED else " (estimate)"))
    ax.set_xlim(F_LO, F_HI)
    ax.set_ylim(total.min() - 40, total.max() + 30)
    ax.set_xlabel("offset from 6 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title("Phase noise by source, %s, band %d, vctrl %.3f V, %.1f uA"
                 % (result["corner"], result["band"], result["vctrl"], result["icp"] * 1e6), fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(png)


def bench(corner):
    """budget() at the bench's corner with its own 6 GHz band, vctrl, gain and the rule's nominal I_cp."""
    band, vctrl, kvco = ringtune.tune(corner, F0, name="noise_tune")
    vlo, vhi = rule.VLO_FRAC * corner.vdd, rule.VHI_FRAC * corner.vdd
    dcount = round(kvco * (vhi - vlo) * rule.W_FINE / (12 * rule.F_REF))
    code = rule.code_from_dcount(dcount)
    icp = (code + 1) * rule.I_UNIT
    pllsim.log("noise %s: band %d, vctrl %.4f V, K %.2f GHz/V, dcount %d, code %d, I_cp %.1f uA"
               % (corner.name, band, vctrl, kvco / 1e9, dcount, code, icp * 1e6))
    t0 = os.times()
    res = budget(corner, band, vctrl, kvco, icp, 12)
    t1 = os.times()
    pllsim.log("noise %s: budget() took %.0f CPU-s (ngspice and python), the band search before it %.0f"
               % (corner.name, sum(t1[:4]) - sum(t0[:4]), sum(t0[:4])))
    (corner.dir / "noise.json").write_text(json.dumps(res))
    plot(res, corner.dir / "phase_noise.png")
    for k in ("f_ring_ghz", "q_max_fc", "l_ring_1mhz_dbc", "f_c_mhz", "isf_misfit_fs", "isf_shift_max_fs",
              "flicker_corner_hz"):
        pllsim.log("noise %s: %s = %s" % (corner.name, k, res[k]))
    pllsim.log("noise %s: gamma_rms %s gamma_dc %s" % (corner.name, res["gamma_rms"], res["gamma_dc"]))
    pllsim.log("noise %s: flicker by device %s" % (corner.name, res["top_flicker"]))
    pllsim.log("noise %s: white by device %s" % (corner.name, res["top_white"]))
    pllsim.log("noise %s: ring alone, open loop, over the band: %.1f ps"
               % (corner.name, res["rj_ring_open_ps"]))
    pllsim.figure("rj_ps", res["rj_ps"])
    for src in SOURCES:
        pllsim.figure("rj_%s_ps" % src, res["rj_%s_ps" % src])
    pllsim.figure("code", code, "%d")
    pllsim.figure("band", band, "%d")


if __name__ == "__main__":
    if len(sys.argv) == 2 and sys.argv[1] == "bench":
        pllsim.main(bench)
    elif len(sys.argv) == 4 and sys.argv[1] == "plot":
        plot(json.loads(Path(sys.argv[2]).read_text()), sys.argv[3])
    else:
        raise SystemExit("usage: noise.py bench | noise.py plot RESULT.json PNG")

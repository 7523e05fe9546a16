"""Block stage of the model: the loop's blocks measured on transistors at the bench's corner.

Every function runs its own ngspice deck through benches/pllsim.py ($SIGNOFF_HEADER and
$SIGNOFF_NETLIST, one process, one thread, in its own folder) and returns what the model needs. The
ring's points and the divider decks are shared with the other benches at the corner
(pllsim.run_shared(), docs/notes/141 and 142). The ring table's batches and leakage()'s two runs go
side by side (pllsim.parallel(), within the bench's worker slots), logging in a fixed order.

  ring_table(corner, name)          f_of(band, vctrl): benches/ringtune.py's table() of the 16 bands
                                    (SplitTable: its batches in RING_SPLIT runs side by side)
  ring_points(corner, pts, name)    f at (band, vctrl) points, one run
  lock_point(f_of, band, f)         a band's lock vctrl and gain K_vco there, from the table
  pump(corner, codes, vctrl, name)  source and sink current of pll_cp (+ pll_bias) at each code, DC
                                    (pump_currents(); pump_points() at (code, vctrl) pairs), and
                                    leakage(): the current into vctrl in standby over the window
  detector(corner, code, vc, name)  pll_pfd + pll_cp + pll_bias, periodic inputs in lock: delays and overlap
  lockwin(corner, name)             pll_pfd + pll_lockwin: the phase threshold of the lock window
  wake(corner, ...)                 the whole core (spice/pll_core.spice), vctrl held, three reference
                                    cycles of wake from standby in the logic's order (R-5, DR-6)
  dividers_ops(corner, high, name)  benches/divider.py's decks: modulus of N = 8, 10, 12 at the operating
  dividers_max(corner, fmax, high)  points, and at the fastest ring (DR-5)
  filter_values(corner)             R, C1, C2 of pll_lf as the netlist under test gives them
  loop_params(corner, band, code, name)  the loop's parameters at one band and code, cheaply
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import numpy as np  # noqa: E402

import divider  # noqa: E402
import lockwin as lockwin_bench  # noqa: E402
import pllsim  # noqa: E402
import ringtune  # noqa: E402
import rule  # noqa: E402
from pllsim import SimError, log  # noqa: E402

T_REF = 1 / rule.F_REF
# Solver aids for an operating point, tried in turn (as bench pfdcp does): 1 GOhm or 10 GOhm from every
# node to ground, with or without gmin stepping and the first direct iteration. ss_cold's pump deck
# failed its source stepping with the first (docs/notes/59-model-standby-states.md).
OP_AIDS = ("rshunt=1e10 gminsteps=0", "rshunt=1e9 gminsteps=0", "rshunt=1e10 noopiter", "rshunt=1e9",
           "rshunt=1e9 noopiter gminsteps=0", "rshunt=1e10 noopiter gminsteps=0")


def run_op(corner, name, body, need=(), aids=OP_AIDS):
    """pllsim.run() of a deck whose '.options {aid}' line takes each of aids in turn until one runs;
    the last failure is raised."""
    err = None
    for aid in aids:
        try:
            return pllsim.run(corner, name, body.replace("{aid}", aid), need=need)
        except SimError as e:
            log("%s: '%s' failed (%s)" % (name, aid, str(e)[:160]))
            err = e
    raise err


def _integral(y, x):
    """Trapezoidal integral of y over x."""
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def vwin(vdd):
    """vlo, vmid, vhi: the clamp levels of pll_bias, fractions of vdd (model/rule.py)."""
    return rule.VLO_FRAC * vdd, rule.VMID_FRAC * vdd, rule.VHI_FRAC * vdd


def subckt_ports(corner, cell):
    """Port names of a cell in the netlist under test."""
    text = Path(corner.netlist).read_text()
    m = re.search(r"(?im)^\.subckt\s+%s\s+((?:.*\n\+.*)*.*)$" % re.escape(cell), text)
    if not m:
        raise SimError("%s not in %s" % (cell, corner.netlist))
    return m.group(1).replace("\n+", " ").split()


def code_bits(corner):
    """Number of pump code bits that pll_cp has (icp0, icp1, ...)."""
    return sum(1 for p in subckt_ports(corner, "pll_cp") if re.fullmatch(r"icp\d+", p))


def code_lines(corner, code, prefix="vc"):
    """Sources icp0.. for a pump code; a code that needs a bit the cell lacks is logged."""
    nb = code_bits(corner)
    if code >> nb:
        log("pump code %d needs %d bits; pll_cp has %d: the bench measures what the cell gives"
            % (code, code.bit_length(), nb))
    return ["%s%d icp%d 0 %g" % (prefix, b, b, corner.vdd if (code >> b) & 1 else 0.0)
            for b in range(nb)]


def cp_inst(corner, name, up, dn, en, ibias, iout):
    nb = code_bits(corner)
    return "%s vdd vss %s %s %s %s %s %s pll_cp" % (
        name, up, dn, " ".join("icp%d" % b for b in range(nb)), en, ibias, iout)


def filter_values(corner):
    """R, C1, C2 of pll_lf in the netlist under test, with the corner's rfac, cfac (Ohm, F)."""
    text = Path(corner.netlist).read_text()
    m = re.search(r"(?ims)^\.subckt\s+pll_lf\b(.*?)^\.ends", text)
    if not m:
        raise SimError("pll_lf not in %s" % corner.netlist)
    body = m.group(1)
    env = {"rfac": corner.rfac, "cfac": corner.cfac, "wire": corner.wire}
    sfx = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}

    def value(dev):
        mm = re.search(r"(?im)^%s\s+\S+\s+\S+\s+\{?([^}\s]+)\}?" % re.escape(dev), body)
        if not mm:
            raise SimError("pll_lf: no device %s" % dev)
        expr = mm.group(1)
        expr = re.sub(r"([0-9.]+)(meg|[fpnumk])\b",
                      lambda q: "(%s*%g)" % (q.group(1), sfx[q.group(2).lower()]), expr, flags=re.I)
        return float(eval(expr, {"__builtins__": {}}, env))

    return value("R1"), value("C1"), value("C2")


# ---------------------------------------------------------------- ring
N_SKIP, N_AVG = 4, 8     # cycles left for the ring's start from zero, cycles averaged


def _ring_deck(corner, points):
    """ringtune's loaded ring; one transient a point, each long enough for 4 + 8 + 1 cycles at 0.8
    of its guessed frequency, 55 steps a cycle at 1.2 times it. points: (band, vctrl, f_guess_hz)."""
    lines = [ringtune.RING, ".control", "set noaskquit"]
    for i, (band, vc, fg) in enumerate(points):
        for b in range(4):
            lines.append("alter vb%d dc = %g" % (b, corner.vdd if (band >> b) & 1 else 0.0))
        lines.append("alter vc dc = %g" % vc)
        tstop = 0.25e-9 + (N_SKIP + N_AVG + 1) / (0.8 * fg)
        step = min(2e-12, 1 / (55 * 1.2 * fg))
        lines.append("tran %.4g %.5g 0 %.4g uic" % (step, tstop, step))
        lines.append("meas tran tp%d trig v(vco) val=%g rise=%d targ v(vco) val=%g rise=%d"
                     % (i, corner.vdd / 2, N_SKIP, corner.vdd / 2, N_SKIP + N_AVG))
        lines.append("print tp%d" % i)
        lines.append("destroy all")
    lines.append(".endc")
    return "\n".join(lines)


def ring_points(corner, points, name):
    """Frequencies (Hz) at (band, vctrl, f_guess) points, one ngspice run."""
    need = ["tp%d" % i for i in range(len(points))]
    values, _ = pllsim.run(corner, name, _ring_deck(corner, points), need=need)
    return [N_AVG / values["tp%d" % i] for i in range(len(points))]


class Table:
    """f_of(band, vctrl) over measured points of each band: linear between them, the end slope outside."""

    def __init__(self, pts):
        self.pts = {}
        for (b, v), f in pts.items():
            self.pts.setdefault(b, []).append((v, f))
        for b in self.pts:
            self.pts[b].sort()

    def __call__(self, band, v):
        p = self.pts[band]
        vs = [a for a, _ in p]
        fs = [f for _, f in p]
        if v <= vs[0]:
            i = 0
        elif v >= vs[-1]:
            i = len(vs) - 2
        else:
            i = int(np.searchsorted(vs, v)) - 1
        v0, v1, f0, f1 = vs[i], vs[i + 1], fs[i], fs[i + 1]
        return f0 + (f1 - f0) * (v - v0) / (v1 - v0)

    def vlock(self, band, f):
        """vctrl at which the band runs at f, by the table's piecewise-linear law."""
        lo, hi = 0.0, 1.0
        for _ in range(60):
            mid = 0.5 * (lo + hi)
            if self(band, mid) < f:
                lo = mid
            else:
                hi = mid
        return 0.5 * (lo + hi)


# ngspice runs side by side for one batch of ring points (benches/pllsim.py's slots bound the processes)
RING_SPLIT = 3


class SplitTable(ringtune.LazyTable):
    """benches/ringtune.py's LazyTable whose batches after the vmid chain run as up to RING_SPLIT ngspice
    runs side by side (the batch's points dealt round in turn, bands up within each run; runs name_k,
    name_k+1, ...). Each point keeps the deck lines, step, length and $pmid of the one-run batch, and so
    its value to the last printed digit (checked at tt and ss against the one-run batch: docs/notes/133).
    The vmid chain stays one run: each band's step comes from the band below."""

    def _run(self, jobs):
        k = 1 if jobs[0][0] == "chain" else min(RING_SPLIT, len(jobs))
        first = self.runs
        parts = pllsim.parallel([lambda i=i: self._table_run(jobs[i::k], "%s_%d" % (self.name, first + i))
                                 for i in range(k)])
        self.runs += k
        for part in parts:
            for band, v, per in part:
                self.points += 1
                self.freq[(band, v)] = 1.0 / per
                if v == self.vmid:
                    self.per[band] = per


def ring_table(corner, name="ring_table"):
    """f_of(band, vctrl) of the 16 bands: benches/ringtune.py's table() (16 bands at 0.25 V, vlo, vmid,
    vhi and 0.45 V, each point measured when first read; f_of.resolve() batches what a caller reads),
    each batch after the vmid chain in RING_SPLIT runs side by side (SplitTable)."""
    return SplitTable(corner, name)


def log_ring(corner, f_of):
    """Every measured point of the table, a line a band, to standard error."""
    for b in range(16):
        pts = sorted((v, f) for (bb, v), f in f_of.freq.items() if bb == b)
        if pts:
            log("ring %s band %2d: %s" % (corner.name, b, "  ".join(
                "f(%.3f V) %.4f GHz" % (v, f / 1e9) for v, f in pts)))


def band_points(f_of, band):
    """The measured (vctrl, f) points of a band in a ring table, ascending in vctrl (a ringtune table:
    all five of its voltages, measured now where they are not yet)."""
    if hasattr(f_of, "band"):
        return f_of.band(band)
    if hasattr(f_of, "freq"):
        return sorted((v, f) for (b, v), f in f_of.freq.items() if b == band)
    return list(f_of.pts[band])


def lock_levels(f_of, band, f):
    """The three table voltages nearest a band's piecewise-linear lock vctrl for f, on a lazy ringtune
    table (f_of.vs, its five voltages): the voltages that lock_point() reads, ascending in distance.

    The piecewise-linear lock vctrl is the bisection between 0.25 - 0.05 V and 0.45 + 0.05 V that
    lock_point() made on all five voltages. Where f lies within f(vlo) .. f(vhi) of the band, the
    bisection reads the table only between vlo and vhi (the segments vlo-vmid, vmid-vhi); at its
    steps outside them, below vlo or above vhi, the five-voltage table lies below f(vlo) < f or
    above f(vhi) >= f (the ring is faster at a higher vctrl: every table measured), so each step
    goes the same way and the result is the same to the last bit without 0.25 V and 0.45 V.
    Elsewhere all five voltages are read, as before."""
    vs = list(f_of.vs)
    lo, hi = vs[0] - 0.05, vs[-1] + 0.05
    f_lo, f_mid, f_hi = f_of(band, vs[1]), f_of(band, vs[2]), f_of(band, vs[3])
    if f_lo < f <= f_hi and f_lo <= f_mid <= f_hi:
        def inner(b, v):
            if v < vs[1]:
                return -np.inf
            if v > vs[3]:
                return np.inf
            return f_of(b, v)
        v_lin = _vlock(inner, band, f, lo, hi)
    else:
        v_lin = _vlock(f_of, band, f, lo, hi)
    return v_lin, sorted(vs, key=lambda v: abs(v - v_lin))[:3]


def lock_point(f_of, band, f):
    """(v_lock, kvco) of a band for f from the measured table near the lock vctrl: the parabola
    through the three measured voltages nearest the table's own (piecewise-linear) lock vctrl,
    solved for f, and its slope there. On a lazy ringtune table only those three voltages (and
    what lock_levels() reads) are measured."""
    if hasattr(f_of, "fetch"):
        v_lin, levels = lock_levels(f_of, band, f)
        near = [(v, f_of(band, v)) for v in levels]
    else:
        pts = band_points(f_of, band)
        v_lin = _vlock(f_of, band, f, pts[0][0] - 0.05, pts[-1][0] + 0.05)
        near = sorted(pts, key=lambda p: abs(p[0] - v_lin))[:3]
    vs, fs = np.array([p[0] for p in near]), np.array([p[1] for p in near])
    a2, a1, a0 = np.polyfit(vs, fs, 2)
    v = v_lin
    for _ in range(20):
        v -= (a2 * v * v + a1 * v + a0 - f) / (2 * a2 * v + a1)
    k = 2 * a2 * v + a1
    if not k > 0 or abs(v - v_lin) > 0.05:
        raise SimError("ring band %d: no lock point for %.4g Hz near %.3f V (gain %.3g Hz/V)"
                       % (band, f, v_lin, k))
    return float(v), float(k)


def _vlock(f_of, band, f, lo=0.2, hi=0.7):
    """vctrl at which f_of gives f for the band, by bisection between lo and hi."""
    if hasattr(f_of, "vlock"):
        return f_of.vlock(band, f)
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if f_of(band, mid) < f else (lo, mid)
    return 0.5 * (lo + hi)


# ---------------------------------------------------------------- pump and leakage
def _pump_deck(corner, vctrl, en):
    vdd = corner.vdd
    lines = [".options {aid}",
             "Vdd vdd 0 %g" % vdd, "Vss vss 0 0",
             "Vup up 0 0", "Vdn dn 0 0", "Ven en 0 %g" % (vdd if en else 0.0), "Vbe ben 0 %g" % vdd,
             "Vk0 clamp0 0 0", "Vk1 clamp1 0 0", "Vre ren 0 0",
             "Vb0 b0 0 0", "Vb1 b1 0 0", "Vb2 b2 0 0", "Vb3 b3 0 0",
             "Vo vout 0 %g" % vctrl]
    lines += code_lines(corner, 0)
    lines += ["XB vdd vss ben ibias vlo vmid vhi pll_bias",
              cp_inst(corner, "XC", "up", "dn", "en", "ibias", "vout"),
              "XL vdd vss vout vlo vmid vhi clamp0 clamp1 pll_lf",
              "XV vdd vss vout b0 b1 b2 b3 ren vco pll_vco",
              "C_o vout vss {1f*wire}", "C_ib ibias vss {1f*wire}",
              ".control", "set noaskquit"]
    return lines


def pump(corner, codes, vctrl, name="pump", leak_points=(0.25, 0.30, 0.35, 0.40, 0.45)):
    """DC operating points. Pump on (en high, bias on), up or dn held high, iout held at vctrl by a
    source: source and sink current at each code (one process, pump_currents()). Standby (en low, up and
    dn low, pll_lf clamps off, pll_vco's gate on vctrl with the ring stopped, bias on): the current into
    vctrl, sign included (positive raises vctrl), over the window (blocks.leakage()). Returns
    ({code: (i_up, i_dn)}, [(v, i_leak)])."""
    return pump_currents(corner, codes, vctrl, name), leakage(corner, leak_points, name + "_leak")


def pump_currents(corner, codes, vctrl, name="pump"):
    """Source and sink current of the pump at each code, iout held at vctrl: {code: (i_up, i_dn)} (A)."""
    cur = pump_points(corner, [(c, vctrl) for c in codes], name)
    return {c: cur[(c, vctrl)] for c in codes}


def pump_points(corner, points, name="pump"):
    """Source and sink current of the pump at each (code, vctrl) of points, iout held at that vctrl,
    all in one run: {(code, vctrl): (i_up, i_dn)} (A)."""
    vdd = corner.vdd
    points = list(dict.fromkeys(points))
    lines = _pump_deck(corner, points[0][1], True)
    nb = code_bits(corner)
    for k, (c, v) in enumerate(points):
        lines.append("alter vo dc = %g" % v)
        for b in range(nb):
            lines.append("alter vc%d dc = %g" % (b, vdd if (c >> b) & 1 else 0.0))
        for tag, u, d in (("up", vdd, 0), ("dn", 0, vdd)):
            lines += ["alter vup dc = %g" % u, "alter vdn dc = %g" % d,
                      "op", "let i_%s%d = i(vo)" % (tag, k), "print i_%s%d" % (tag, k), "destroy all"]
    lines.append(".endc")
    need = ["i_up%d" % k for k in range(len(points))] + ["i_dn%d" % k for k in range(len(points))]
    values, _ = run_op(corner, name, "\n".join(lines), need=need)
    # i(vo) is the current into the source's + terminal from vout: what the blocks push into vctrl
    cur = {}
    for k, (c, v) in enumerate(points):
        cur[(c, v)] = (values["i_up%d" % k], -values["i_dn%d" % k])
        log("pump %s code %2d at %.3f V: source %.3f uA, sink %.3f uA" % (
            corner.name, c, v, cur[(c, v)][0] * 1e6, cur[(c, v)][1] * 1e6))
    return cur


def leakage(corner, points, name="leak"):
    """Standby current into vctrl at each voltage of points (A, positive raises vctrl). The standby
    operating point needs the solver's rshunt (without it, three attempts at ss_cold failed after
    5 CPU-minutes, and with 10 GOhm two solver aids failed in 2 CPU-minutes), which adds its own
    current into the vctrl source (at ss_cold and 0.25 V: -0.251 nA with 10 GOhm, -2.500 nA with 1 GOhm).
    The points run with rshunt 1e9 and 1e8 Ohm, and the current is taken at 1/rshunt = 0 on the
    straight line through the two: I = I(1e9) - (I(1e8) - I(1e9)) / 9. The two run side by side."""
    lines = _pump_deck(corner, points[0], False)
    for k, v in enumerate(points):
        lines += ["alter vo dc = %g" % v, "op", "let i_lk%d = i(vo)" % k, "print i_lk%d" % k,
                  "destroy all"]
    lines.append(".endc")
    body = "\n".join(lines)
    need = ["i_lk%d" % k for k in range(len(points))]
    def one(r):
        v_r, _ = run_op(corner, "%s_r%s" % (name, r), body, need=need,
                        aids=tuple("rshunt=%s%s" % (r, a) for a in (" gminsteps=0", " noopiter gminsteps=0",
                                                                    " noopiter", "")))
        return [v_r["i_lk%d" % k] for k in range(len(points))]

    vals = pllsim.parallel([lambda r=r: one(r) for r in ("1e9", "1e8")])
    leak = [(v, a - (b - a) / 9) for v, a, b in zip(points, vals[0], vals[1])]
    log("standby leakage into vctrl %s (at 1/rshunt = 0; with 1e9: %s; with 1e8: %s, nA): %s" % (
        corner.name, " ".join("%+.3f" % (x * 1e9) for x in vals[0]),
        " ".join("%+.3f" % (x * 1e9) for x in vals[1]),
        ", ".join("%.2f V %+.3f nA" % (v, i * 1e9) for v, i in leak)))
    return leak


# ---------------------------------------------------------------- detector
DET_T0 = 0.5e-9
DET_CYC = 4
# Each run stops DET_TAIL after its measured cycles (cycles 2 and 3 of DET_CYC = 4, to t2 below): the
# detector's pulses and reset of the last measured edges end within about 100 ps of them. The fourth
# cycle, run before and never read, is no longer simulated; what is read is the same transient to the
# last bit (the step cap and the first step do not depend on the stop time).
DET_TAIL = 0.3e-9


def detector(corner, code, vctrl, name="detector", phis=(0.0, 200e-12, -200e-12)):
    """pll_pfd + pll_cp + pll_bias, ref and fb periodic at 500 MHz, fb offset by phi, iout held at
    vctrl, the pump enabled throughout and the detector leaving reset at 0.3 ns with both inputs low,
    cycles 2 and 3 measured (each run stops DET_TAIL after them), 2 ps steps at most. ref and fb come
    through their drivers (review L-8; pllsim.driver_lines()), each source earlier by its driver's delay
    (pllsim.clock_pulse()), so that the driven ref and fb cross vdd/2 where the ideal 10 ps edges did.
    Returns delays in seconds, from the driven ref and fb (the detector's inputs, as the loop sees
    them): ref -> up rise, fb -> dn rise (vdd/2 crossings, phi = 0), overlap (both up and dn
    above vdd/2, phi = 0), and the net pump charge per cycle at each phi; rearm: from the later input
    edge until the detector's reset node (xp.rst) and both up and dn are back under vdd/2 (phi = 0):
    the detector's part of the dead time (bench pfdcp measures the whole dead time, pump recovery
    included, near a full period)."""
    vdd, tr = corner.vdd, 10e-12
    # the source ahead of a driver whose output crosses vdd/2 where an ideal edge from td would
    drive = lambda which, td: pllsim.clock_pulse(corner, which, td + tr / 2, T_REF)
    lines = [".options {aid}", ".options method=trap",
             "Vdd vdd 0 %g" % vdd, "Vss vss 0 0",
             "Vref refin 0 pulse(%s)" % drive("ref", DET_T0),
             "Vfb fbin 0 pulse(%s)" % drive("fb", DET_T0),
             "Ven en 0 pwl(0 0 0.3n 0 0.31n %g)" % vdd, "Vbe ben 0 %g" % vdd, "Vpe pen 0 %g" % vdd,
             "Vo vout 0 %g" % vctrl]
    lines += code_lines(corner, code)
    lines += ["XB vdd vss ben ibias vlo vmid vhi pll_bias",
              "XP vdd vss ref fb en up dn pll_pfd",
              cp_inst(corner, "XC", "up", "dn", "pen", "ibias", "vout"),
              "C_ref ref vss {1f*wire}", "C_fb fb vss {1f*wire}", "C_up up vss {1f*wire}",
              "C_dn dn vss {1f*wire}", "C_o vout vss {1f*wire}", "C_ib ibias vss {1f*wire}"]
    lines += pllsim.driver_lines() + [".control", "set noaskquit"]
    for k, phi in enumerate(phis):
        tref, tfb = DET_T0 + max(0.0, -phi), DET_T0 + max(0.0, phi)
        tstop = tref + (DET_CYC - 1) * T_REF - 0.25 * T_REF + DET_TAIL
        lines += ["alter @vref[pulse] = [ %s ]" % drive("ref", tref),
                  "alter @vfb[pulse] = [ %s ]" % drive("fb", tfb),
                  "tran 0.5p %g 0 2p" % tstop,
                  "wrdata det%d.txt v(ref) v(fb) v(up) v(dn) i(vo) v(xp.rst)" % k,
                  "echo det%d_done = 1" % k, "destroy all"]
    lines.append(".endc")
    _, folder = run_op(corner, name, "\n".join(lines), need=["det%d_done" % k for k in range(len(phis))])
    res = {"q": {}}
    for k, phi in enumerate(phis):
        t, (ref, fb, up, dn, io, rst) = pllsim.read_wrdata(folder / ("det%d.txt" % k))
        tref, tfb = DET_T0 + max(0.0, -phi), DET_T0 + max(0.0, phi)
        t1, t2 = tref + (DET_CYC - 3) * T_REF - 0.25 * T_REF, tref + (DET_CYC - 1) * T_REF - 0.25 * T_REF
        sel = (t >= t1) & (t <= t2)
        q = _integral(io[sel], t[sel]) / 2
        res["q"][phi] = q
        if phi == 0.0:
            h = vdd / 2
            rr = pllsim.crossings(t, ref, h)
            fr = pllsim.crossings(t, fb, h)
            ur = pllsim.crossings(t, up, h)
            uf = pllsim.crossings(t, up, h, rising=False)
            dr = pllsim.crossings(t, dn, h)
            df = pllsim.crossings(t, dn, h, rising=False)
            rr, fr = rr[(rr > t1) & (rr < t2)], fr[(fr > t1) & (fr < t2)]
            if len(rr) < 1 or len(fr) < 1:
                raise SimError("detector: no reference edge in the measured cycles")
            rf = pllsim.crossings(t, rst, h, rising=False)
            d_up, d_dn, ov, dead = [], [], [], []
            for a, b in zip(rr, fr):
                u0 = ur[ur > a - 10e-12][0]
                d0 = dr[dr > b - 10e-12][0]
                u1 = uf[uf > u0][0]
                d1 = df[df > d0][0]
                r1 = rf[rf > max(u0, d0)][0]
                d_up.append(u0 - a)
                d_dn.append(d0 - b)
                ov.append(min(u1, d1) - max(u0, d0))
                # re-armed: the detector's reset node and both pulses back under vdd/2
                dead.append(max(r1, u1, d1) - max(a, b))
            res.update(ref_up=float(np.mean(d_up)), fb_dn=float(np.mean(d_dn)),
                       overlap=float(np.mean(ov)), rearm=float(np.mean(dead)))
    log("detector %s code %d at %.3f V: ref->up %.1f ps, fb->dn %.1f ps, overlap %.1f ps, re-armed %.1f ps "
        "after the later edge; net charge a cycle %s"
        % (corner.name, code, vctrl, res["ref_up"] * 1e12, res["fb_dn"] * 1e12, res["overlap"] * 1e12,
           res["rearm"] * 1e12,
                        ", ".join("%+.0f ps: %+.3f fC" % (p * 1e12, q * 1e15) for p, q in res["q"].items())))
    return res


# ---------------------------------------------------------------- loop parameters
def loop_params(corner, band, code, name="loop_params", f_target=None, n_div=12):
    """The loop's parameters at one band and pump code, measured on transistors at the corner
    (about half a minute of CPU): the band's f at vlo, vmid, vhi, and its lock vctrl for f_target
    (N f_ref) and gain there (the parabola through the three), source and sink current at the code,
    the detector's delays, the dividers' delay (ideal clock at f_target), R, C1, C2.
    Returns a dict for beh.step_response() and the sampled loop (model/sampled.py):
      f_of_pts [(v, f)], v_lock, kvco (Hz/V), icp (A, mean of source and sink), icp_up, icp_dn,
      r, c1, c2, n_div, t_ref_up, t_fb_dn, overlap, t_div (s), vdd."""
    f_target = f_target or n_div * rule.F_REF
    vlo, vmid, vhi = vwin(corner.vdd)
    fs = ring_points(corner, [(band, v, f_target) for v in (vlo, vmid, vhi)], name + "_ring")
    tab = Table({(band, v): f for v, f in zip((vlo, vmid, vhi), fs)})
    v_lock, kvco = lock_point(tab, band, f_target)
    cur, _ = pump(corner, [code], v_lock, name + "_pump", leak_points=(v_lock,))
    det = detector(corner, code, v_lock, name + "_det", phis=(0.0,))
    r, c1, c2 = filter_values(corner)
    p = dict(corner=corner.name, vdd=corner.vdd, band=band, code=code, n_div=n_div,
             f_of_pts=list(zip((vlo, vmid, vhi), fs)), v_lock=v_lock, kvco=kvco,
             icp_up=cur[code][0], icp_dn=cur[code][1], icp=0.5 * (cur[code][0] + cur[code][1]),
             r=r, c1=c1, c2=c2, t_ref_up=det["ref_up"], t_fb_dn=det["fb_dn"], overlap=det["overlap"],
             t_div=divider_delay(corner, f_target, n_div, name + "_div"))
    log("loop_params %s: %s" % (corner.name, p))
    return p


# ---------------------------------------------------------------- dividers
def divider_delay(corner, f, n_div, name="div_delay"):
    """Delay of pll_div2 + pll_div456 at modulus n_div, driven by an ideal clock at f that starts
    from where the stopped ring rests (benches/divider.py's clock and chain): first fdiv rise minus
    the clock's first edge minus N periods (s)."""
    high = divider.stop_level(corner)
    nsel = {8: 0, 10: 1, 12: 2}[n_div]
    start = divider.T_RST + divider.WAIT_SHORT
    tstop = start + (n_div + 2) / f
    lines = [divider.HEAD_RAMP,
             "vrs rst_n 0 pwl(0 0 %.6g 0 %.6g {vdd})" % (divider.T_RST - 20e-12, divider.T_RST),
             divider.clock("vin0", "cin0", f, start, high), "Cwi0 cin0 vss {1f*wire}",
             divider.chain(0, "cin0", nsel),
             ".tran 1p %.6g 0 1p uic" % tstop, ".control", "run", "wrdata dd.txt v(cin0) v(fdiv_0)", ".endc"]
    _, folder = pllsim.run(corner, name, "\n".join(lines))
    t, (cin, fdiv) = pllsim.read_wrdata(folder / "dd.txt")
    ce = divider.first_edges(t, cin, corner.vdd, high)
    ce = ce[ce > start - divider.EDGE]
    fr = pllsim.crossings(t, fdiv, corner.vdd / 2)
    fr = fr[fr > divider.T_RST]
    if len(fr) == 0 or len(ce) == 0:
        raise SimError("%s: no fdiv rise" % name)
    d = float(fr[0] - ce[0] - n_div / f)
    log("divider delay %s N %d at %.3f GHz: %.1f ps" % (corner.name, n_div, f / 1e9, d * 1e12))
    return d


def dividers_ops(corner, high, name="div"):
    """DR-5 at the operating points (4, 5, 6 GHz), the clock starting from the stopped ring's level
    high (divider.stop_level()). Returns wrong moduli."""
    return _div_run(corner, "%s_ops" % name, list(divider.OPS), high)


def dividers_max(corner, fmax, high, name="div"):
    """DR-5 with the three chains at the fastest ring fmax (Hz). Returns wrong moduli."""
    return _div_run(corner, "%s_max" % name, [fmax] * 3, high)


def _div_run(corner, name, freqs, high):
    errs = 0
    res = divider.divider_deck(corner, name, freqs, high, divider.WAIT_SHORT)
    for (nsel, n, e, first_bad, _hi, counts), f in zip(res, freqs):
        errs += e
        log("dividers %s at %.3f GHz, N %d: %s, %d wrong" % (corner.name, f / 1e9, n, counts, e))
    return errs


# ---------------------------------------------------------------- lock window
def lockwin(corner, name="lockwin", n_bisect=lockwin_bench.N_SHARED):
    """Phase threshold of the lock window on pll_pfd + pll_lockwin, both signs: benches/lockwin.py's
    bisection (3 cycles a run, inwin read after reference edge 2), n_bisect steps a sign between its
    BIS_LO (in) and BIS_HI (out). Returns (phi_pos, phi_neg, tau_ld): the phase errors at which a cycle
    reads out of window (s) and the leading pulse's width there (s)."""
    vdd = corner.vdd
    # the same deck as bench lockwin's first steps: one run serves both at a corner
    _, folder = pllsim.run_shared(corner, name, lockwin_bench.bisect_deck(corner, n_bisect), need=())
    name = folder.name
    text = (folder / (name + ".log")).read_text(errors="replace")
    runs = re.findall(r"^LWRUN (.*)$", text, re.M)
    if len(runs) != 2 * n_bisect:
        raise SimError("%s: %d runs reported, %d expected" % (name, len(runs), 2 * n_bisect))
    out = {}
    for tag in ("pos", "neg"):
        ins, outs = [], []
        for r in runs:
            w = r.split()
            if w[1] != tag:
                continue
            mid, tref, wfile, v = float(w[3]), float(w[4]), w[5], float(w[7])
            lw, _ov = lockwin_bench.widths(corner, folder, wfile, mid if tag == "pos" else -mid, tref)
            (ins if v > 0.5 * vdd else outs).append((mid, lw))
        if not ins or not outs:
            raise SimError("%s %s: no in/out bracket" % (name, tag))
        a, b = max(ins), min(outs)
        out[tag] = (0.5 * (a[0] + b[0]), 0.5 * (a[1] + b[1]))
        log("lock window %s %s: in at %.1f ps, out at %.1f ps; leading pulse %.1f ps there"
            % (corner.name, tag, a[0] * 1e12, b[0] * 1e12, out[tag][1] * 1e12))
    return out["pos"][0], out["neg"][0], 0.5 * (out["pos"][1] + out["neg"][1])


# ---------------------------------------------------------------- wake
# The logic's wake (rtl/pll_seq.sv, rtl/pll_ctrl.sv; bench logic checks the order): div_rst_n on reference
# rising edge 1, ring_en on edge 2, pump_en on the falling edge after it, the clamp none throughout
# (review W-1). Each enable leaves pll_ctrl at the bound that flow/constraint.sdc puts on it after its
# edge, 320 ps for ring_en and 500 ps for pump_en (rows m5_ring_en_delay, m5_pump_en_delay), the latest
# that routed logic may give; bench flow read 289.9 and 348.0 ps at the slow library corner (design run
# of 2026-12-25 01:38-01:45 UTC, docs/notes/187). pll_ctrl's clock pin is taken to see the reference
# edge when pll_core's ref does.
WAKE_EDGE = 2
RING_EN_DELAY = 320e-12
PUMP_EN_DELAY = 500e-12
WAKE_CLAMP = 0               # clamp[1:0] none from standby to lock
ENABLE_EDGE = 10e-12         # 0-100 % ramp of the enables' sources, centred on vdd/2
# Reference cycles run from ring_en's edge. The model reads the first fdiv rise's offset, the divider's
# delay (both in the first cycle after ring_en) and the second cycle's pump charge; the checks need three
# fdiv rises. Three cycles hold all of them: the third rise comes about 3.25 cycles after ring_en's
# reference edge (wake offsets 456-463 ps at tt and ss with the enables' delays), the run stops at 3.5.
# Each is a prefix of the same transient as with four or ten cycles, whose later cycles were only
# logged (the step cap and the first step do not depend on the stop time).
WAKE_CYCLES = 3
WAKE_T0 = 0.5e-9             # first reference rising edge after the standby operating point
WAKE_STBY = 20e-9            # standby from zero before it, where no operating point is found
# solver aids for the whole core's standby operating point (tt and ff found it with the first two)
WAKE_OP_AIDS = ("rshunt=1e9 noopiter gminsteps=0", "rshunt=1e10 noopiter gminsteps=0",
                "rshunt=1e9 gminsteps=0")


def _wake_deck(corner, band, code, nsel, n_div, vctrl, t0, aid):
    """The wake deck: from the standby operating point (aid: its solver aid), or from zero (aid None)
    with vdd and the bias cell rising together; the reference's first edge at t0, at pll_core's ref
    (after the reference's driver, review L-8: the source earlier by the driver's delay)."""
    vdd = corner.vdd
    bits = lambda val, n: ["%g" % (vdd if (val >> i) & 1 else 0.0) for i in range(n)]
    b, c, s = bits(band, 4), bits(code, 4), bits(nsel, 2)
    t_rst = t0 + (WAKE_EDGE - 1) * T_REF
    t_ring = t0 + WAKE_EDGE * T_REF
    # each enable's source starts half its ramp before it crosses vdd/2
    t_ring_en = t_ring + RING_EN_DELAY - ENABLE_EDGE / 2
    t_pump_en = t_ring + T_REF / 2 + PUMP_EN_DELAY - ENABLE_EDGE / 2
    clamp = bits(WAKE_CLAMP, 2)
    tstop = t_ring + (WAKE_CYCLES + 0.5) * T_REF
    f_max = 1.4 * n_div * rule.F_REF
    supply = "dc {vdd}" if aid else "pwl(0 0 100p {vdd})"
    body = f"""
.include {ROOT / 'spice' / 'pll_core.spice'}
.include {ROOT / 'spice' / 'pll_clkroot.spice'}
.options method=trap {aid or ""}
* standby until the reference's first edge (bias on, pump and ring off, dividers in reset, vctrl held)
vdd vdd 0 {supply}
vref refin 0 pulse({pllsim.clock_pulse(corner, "ref", t0, T_REF)})
* ref reaches pll_core through its on-chip buffer of kit cells, as in bench loop (ref's 1 fF of wire is
* pll_core's); fb is pll_core's own fdiv, from pll_div456's output stage
.include {ROOT / 'spice' / 'pll_refbuf.spice'}
xrefbuf vdd 0 refin ref pll_refbuf
vbias bias_en 0 {supply}
vrst div_rst_n 0 pwl(0 0 {t_rst:.6g} 0 {t_rst + 10e-12:.6g} {{vdd}})
* ring_en and pump_en: their reference edges plus pll_ctrl's clock-to-output delays
vring ring_en 0 pwl(0 0 {t_ring_en:.6g} 0 {t_ring_en + ENABLE_EDGE:.6g} {{vdd}})
vpump pump_en 0 pwl(0 0 {t_pump_en:.6g} 0 {t_pump_en + ENABLE_EDGE:.6g} {{vdd}})
vob obuf_en 0 dc {{vdd}}
vb0 band0 0 dc {b[0]}
vb1 band1 0 dc {b[1]}
vb2 band2 0 dc {b[2]}
vb3 band3 0 dc {b[3]}
vc0 icp0 0 dc {c[0]}
vc1 icp1 0 dc {c[1]}
vc2 icp2 0 dc {c[2]}
vc3 icp3 0 dc {c[3]}
vn0 nsel0 0 dc {s[0]}
vn1 nsel1 0 dc {s[1]}
* clamp as the logic drives it from standby to lock
vk0 clamp0 0 dc {clamp[0]}
vk1 clamp1 0 dc {clamp[1]}
* vctrl held at the lock value: the source takes the pump's charge; C1 starts charged to it
vhold vctrl 0 dc {vctrl:.6g}
.ic v(xcore.xlf.vr)={vctrl:.6g}
xcore vdd 0 ref bias_en pump_en ring_en div_rst_n obuf_en band0 band1 band2 band3
+ icp0 icp1 icp2 icp3 nsel0 nsel1 clamp0 clamp1 vctrl up dn inwin fdiv vco clkout pll_core
cload clkout 0 20f
.control
set noaskquit
save v(ref) v(fdiv) v(vco) i(vhold)
tran 1p {tstop:.6g} 0 {1 / (50 * f_max):.4g} {"" if aid else "uic"}
wrdata wake.txt v(ref) v(fdiv) v(vco) i(vhold)
.endc
"""
    return body, t_ring


def wake(corner, band, code, nsel, n_div, vctrl, name="wake"):
    """The whole core (spice/pll_core.spice) with vctrl held by a source at the lock vctrl, woken from
    standby in the logic's order (architecture: div_rst_n first, ring_en on the next reference rising
    edge, pump_en on the following falling edge, each enable RING_EN_DELAY or PUMP_EN_DELAY after its
    edge; the clamp none), WAKE_CYCLES reference cycles. The standby is its operating
    point, found by source stepping (1 GOhm from every node to ground holds the dividers' dynamic
    nodes, which float in reset); where no aid finds it (ss_cold before the reference buffer went in;
    with it the third aid solves there, note 171), a run from zero with WAKE_STBY of standby: the wake offset is the same (tt: 206.8 ps after 20 and after 40 ns), but the first cycles'
    pump charge is high while the bias settles (tt, code 6, fdiv +207 ps: +6.2 fC after 20 ns, +4.7 fC
    after 40 ns) and a wake 4 ns after vdd read the wrong sign (note 59). Returns dict: offsets (first
    fdiv rise minus the reference edge after ring_en's, then each cycle's, s), q (pump charge into
    vctrl per reference cycle from ring_en's reference edge, C), t_div (ring edge -> fdiv, s),
    startup (ring_en's rise -> the ring's first edge, s), from_op."""
    folder, from_op = None, True
    for aid in WAKE_OP_AIDS:
        body, t_ring = _wake_deck(corner, band, code, nsel, n_div, vctrl, WAKE_T0, aid)
        try:
            _, folder = pllsim.run(corner, name, body)
            break
        except SimError as e:
            log("%s: standby operating point with '%s' failed (%s)" % (name, aid, str(e)[:120]))
    if folder is None:
        log("%s: no standby operating point; from zero with %.0f ns of standby" % (name, WAKE_STBY * 1e9))
        body, t_ring = _wake_deck(corner, band, code, nsel, n_div, vctrl, WAKE_STBY + WAKE_T0, None)
        _, folder = pllsim.run(corner, name, body)
        from_op = False
    vdd = corner.vdd
    t, (ref, fdiv, vco, ih) = pllsim.read_wrdata(folder / "wake.txt")
    h = vdd / 2
    rr = pllsim.crossings(t, ref, h)
    fr = pllsim.crossings(t, fdiv, h)
    fr = fr[fr > t_ring]
    ve = np.sort(np.concatenate([pllsim.crossings(t, vco, h), pllsim.crossings(t, vco, h, False)]))
    ve = ve[ve > t_ring]
    if len(fr) < 3 or len(ve) < 2 * n_div + 1:
        raise SimError("%s: the ring or the divider did not start (%d fdiv rises, %d ring edges)"
                       % (name, len(fr), len(ve)))
    edges_after = rr[rr > t_ring + 0.5 * T_REF]
    offsets = []
    for x in fr:
        j = int(np.argmin(np.abs(edges_after - x)))
        offsets.append(x - edges_after[j])
    # the first fdiv rise is N ring cycles (2 N edges) after the ring's first edge, plus the chain's delay
    t_div = fr[0] - ve[2 * n_div]
    startup = ve[0] - (t_ring + RING_EN_DELAY)
    # charge per cycle: the current that the blocks push into vctrl is i(vhold) (it enters the
    # source's + node)
    q = []
    for k in range(WAKE_CYCLES):
        a, b2 = t_ring + k * T_REF, t_ring + (k + 1) * T_REF
        sel = (t >= a) & (t <= b2)
        q.append(_integral(ih[sel], t[sel]))
    log("wake %s band %d code %d vctrl %.4f V (%s): ring_en %.1f ps and pump_en %.1f ps after their "
        "reference edges, clamp %d; ring's first edge %.1f ps after ring_en, divider "
        "delay %.1f ps; phase error of each cycle (ps) %s; pump charge per cycle (fC) %s"
        % (corner.name, band, code, vctrl, "from the standby operating point" if from_op else
           "from zero, %.0f ns of standby" % (WAKE_STBY * 1e9), RING_EN_DELAY * 1e12,
           PUMP_EN_DELAY * 1e12, WAKE_CLAMP, startup * 1e12, t_div * 1e12,
           " ".join("%+.1f" % (o * 1e12) for o in offsets), " ".join("%+.2f" % (x * 1e15) for x in q)))
    return {"offsets": offsets, "q": q, "t_div": float(t_div), "startup": float(startup), "from_op": from_op}

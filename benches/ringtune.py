"""The ring's frequency table and the logic's band choice, on transistors at the bench's corner.

Each bench that needs the ring at a target frequency (power, loop, model, pump, noise) reads it here
from pll_vco loaded as in the loop (the divide-by-two and the output buffer with its 20 fF). A point
measured by one bench at a corner is kept in the corner's store and read by the others (docs/notes/141).

    f_of = ringtune.table(corner, name)     # 16 bands x 5 control voltages, measured as read
    f_of(band, vctrl) -> Hz                 # exact at the five voltages, linear between them
    x = f_of.resolve(lambda f: rule.search(f, 12, vdd))   # the points fn reads, in batches
    band, vctrl, kvco = ringtune.tune(corner, 6e9, name)
    python3 benches/ringtune.py tune 6e9    # prints band = N, vctrl = V, f_ghz = F

The table's points are every band at vctrl = 0.25 V, 0.4 vdd (vlo), 0.5 vdd (vmid), 0.6 vdd (vhi) and
0.45 V: each point is a transient from a vdd ramp (uic), 50 steps a cycle or more and never above 2.5 ps,
the frequency averaged over T_AVG cycles after the first SKIP = 0.35 ns and T_SKIP_CYCLES more. The step
and length of a vmid point come from the vmid period of the band below (band 0: a slow first guess), those
of the band's other voltages from its own vmid period, so the same deck serves every corner. A point that
runs too short or too coarse stops the run (SimError), never a guess.
measure_table() runs all 80 points in one ngspice run (bands from 0 up, vmid first in each: the ring
bench). table() returns a LazyTable that measures a point when it is first read, with the very transient
that measure_table() gives it: the vmid points of all 16 bands in one run (the chain of steps), then
the other voltages that a caller reads, in batches (LazyTable.resolve(fn): fn runs on estimates, what it
read is measured in one run, and fn runs again until it reads only measured points). The logic's search
for one modulus reads 20 points in two runs, lockable() 48 (of 80). Each point's value is the one the
whole table gives it (same deck lines, same step, the band's vmid period passed in to 10 digits).
Cost of the whole table: 76-112 CPU-s a corner (tt 87, ss 102, ss_cold 112; the ring bench, 03:33-03:40
UTC). f_of() returns the measured value at those five voltages (to 1 uV) and interpolates linearly between
them; outside 0.25-0.6 vdd it extrapolates from the nearest two (a ValueError beyond 0.2 V and vdd). Pass
it to model/rule.py's search() and lockable(): those are the logic's band search and pump code.

tune() picks the band as the logic does (rule.search() over table()'s frequencies for N = 12, 10 or 8,
whichever gives f_target from the 500 MHz reference), solves vctrl for the target by the secant method on
measured frequencies, and returns (band, vctrl, kvco_hz_per_v), kvco being the code-relevant gain as the
logic counts it: dcount f_ref N / (W_FINE (vhi - vlo)) over the fine window, i.e. rule.search()'s "kvco".
The pump code that goes with it is rule.code_from_dcount(); tune_info() returns the whole search dict.

A module-level RING may be replaced by a bench that loads the ring otherwise: it must
keep the sources vc, vb0..vb3 and the ring's output net vco.
"""

import json
import math
import sys
from pathlib import Path

import pllsim

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import rule  # noqa: E402

# Ring loaded as in the loop; every port that stands for a net between blocks carries 1 fF x wire.
RING = """
.options method=trap
* vdd ramps from 0 and the run starts from zero (uic): no operating point to find at any corner
vdd vdd 0 pwl(0 0 100p {vdd})
vc vctrl 0 dc 0.35
vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vb3 b3 0 dc 0
* the divide-by-two's reset lifts once vdd is up, then the ring starts
vrst rst_n 0 pulse(0 {vdd} 150p 10p 10p 1 2)
ven en 0 pulse(0 {vdd} 200p 10p 10p 1 2)
xvco vdd 0 vctrl b0 b1 b2 b3 en vco pll_vco
xd2 vdd 0 vco rst_n d2 pll_div2
xob vdd 0 vco vdd clkout pll_obuf
cw1 vco 0 {1f*wire}
cw2 d2 0 {1f*wire}
cw3 vctrl 0 {1f*wire}
cw4 clkout 0 {1f*wire}
cl clkout 0 20f
"""

N_SKIP, N_AVG = 4, 12  # cycles left for start-up, cycles averaged


def measure(corner, points, name="ringtune", f_hint=None):
    """Frequency in Hz of each (band, vctrl) in points, from one ngspice run (a .control loop).

    Each point runs until its rise N_SKIP + N_AVG: 7 ns (16 cycles at the slowest plausible 2.5 GHz), or,
    with f_hint (Hz, the frequency the caller expects), 0.6 ns and N_SKIP + N_AVG + 1 cycles at 0.75
    f_hint (the same time steps up to that stop, so the same value); a point that then misses its rises
    runs again at 7 ns."""
    if f_hint:
        tstop = min(7e-9, math.ceil((0.6e-9 + (N_SKIP + N_AVG + 1) / (0.75 * f_hint)) / 1e-11) * 1e-11)
        try:
            return _measure(corner, points, name, tstop)
        except pllsim.SimError as err:
            if "no value printed" not in str(err):
                raise
            pllsim.log("%s: rise %d not reached in %.2f ns; again at 7 ns" % (name, N_SKIP + N_AVG, tstop * 1e9))
    return _measure(corner, points, name, 7e-9)


def _measure(corner, points, name, tstop):
    lines = [RING, ".control", "set noaskquit"]
    for i, (band, vc) in enumerate(points):
        for b in range(4):
            lines.append("alter vb%d dc = %g" % (b, corner.vdd if (band >> b) & 1 else 0.0))
        lines.append("alter vc dc = %g" % vc)
        # 2 ps steps at most (50+ a cycle to 10 GHz); the stop time on the 10 ps grid (note 10)
        lines.append("tran 2p %gp 0 2p uic" % round(tstop * 1e12))
        lines.append("meas tran tp%d trig v(vco) val=%g rise=%d targ v(vco) val=%g rise=%d"
                     % (i, corner.vdd / 2, N_SKIP, corner.vdd / 2, N_SKIP + N_AVG))
        lines.append("print tp%d" % i)
        lines.append("destroy all")
    lines += [".endc"]
    need = ["tp%d" % i for i in range(len(points))]
    values, _ = pllsim.run(corner, name, "\n".join(lines), need=need)
    return [N_AVG / values["tp%d" % i] for i in range(len(points))]


# table(): the start-up skipped (from t = 0; the ring's en rises at 0.2 ns), cycles skipped after it and
# cycles averaged; the first guess of band 0's period (slow: 1.5 GHz) and how much faster it may be.
SKIP, T_SKIP_CYCLES, T_AVG = 0.35e-9, 2, 5
P0_GUESS, P0_SPAN = 1 / 1.5e9, 4.0
STEPS_A_CYCLE = 50
K_MIN = 4          # largest step 10 ps / K_MIN = 2.5 ps


def levels(vdd):
    """The five control voltages of table(), ascending: 0.25 V, vlo, vmid, vhi, 0.45 V."""
    return [0.25, rule.VLO_FRAC * vdd, rule.VMID_FRAC * vdd, rule.VHI_FRAC * vdd, 0.45]


def _point_lines(corner, i, v, vmid, first, supply=None):
    """The .control lines of table point i at vctrl v: its step and length from $pref and $span (first:
    the band's vmid point) or from $pmid (the band's vmid period), then the transient and its period."""
    L = ["alter vc dc = %.6f" % v]
    if first:
        # from the band below: this band is at most `span` times faster, and not slower
        L += ["let pfast = $pref / $span", "let pslow = $pref"]
    else:
        fac = 1.1 + 1.6 * abs(v - vmid)
        L += ["let pfast = $pmid / %.4f" % fac, "let pslow = $pmid * %.4f" % fac]
    # step: 10 ps over a whole number, at most a 50th of the fastest period expected and at most
    # 10 ps / K_MIN (the kit's models stop on "timestep too small" at 5 ps, note 13); stop time:
    # a whole number of 10 ps (a stop time off the step grid aborts ngspice 45, note 10)
    L += ["let kk = ceil(1e-11 / (pfast / %d))" % STEPS_A_CYCLE,
          "if kk < %d" % K_MIN, "let kk = %d" % K_MIN, "end",
          "let ts%d = 1e-11 / kk" % i,
          "let tp = ceil((%g + %d * pslow) / 1e-11) * 1e-11" % (SKIP, T_SKIP_CYCLES + T_AVG + 1),
          "tran $&ts%d $&tp 0 $&ts%d uic" % (i, i),
          "meas tran ta%d when v(vco)=%g rise=%d td=%g" % (i, corner.vdd / 2, T_SKIP_CYCLES, SKIP),
          "meas tran tb%d when v(vco)=%g rise=%d td=%g" % (i, corner.vdd / 2, T_SKIP_CYCLES + T_AVG, SKIP),
          "let per%d = (tb%d - ta%d) / %d" % (i, i, i, T_AVG),
          "print per%d" % i, "print ts%d" % i]
    if supply:
        L += ["meas tran iq%d avg i(%s) from=$&ta%d to=$&tb%d" % (i, supply, i, i), "print iq%d" % i]
    L.append("set pv = $&per%d" % i)
    if first:
        L += ["set pmid = $pv", "set pref = $pv", "set span = 1.35"]
    L.append("destroy all")
    return L


def _band_lines(corner, band):
    return ["alter vb%d dc = %g" % (b, corner.vdd if (band >> b) & 1 else 0.0) for b in range(4)]


def table_deck(corner, ring, supply=None):
    """The .control loop of table(): vmid first in each band, then the other four voltages."""
    vs = levels(corner.vdd)
    vmid = vs[2]
    order = [vs[2], vs[1], vs[3], vs[0], vs[4]]
    L = [ring, ".control", "set noaskquit", "set pref = %g" % P0_GUESS, "set span = %g" % P0_SPAN]
    points = []
    for band in range(16):
        L += _band_lines(corner, band)
        for j, v in enumerate(order):
            L += _point_lines(corner, len(points), v, vmid, j == 0, supply)
            points.append((band, v))
    L.append(".endc")
    return "\n".join(L), points


def measure_table(corner, name, ring=None, supply=None):
    """One ngspice run over 16 bands x 5 voltages: ({(band, vctrl): Hz}, {(band, vctrl): supply A} or None).

    supply: a voltage source of the ring's own supply, whose mean current over the counted cycles is
    returned as well (positive into the ring)."""
    body, points = table_deck(corner, ring or RING, supply)
    need = ["per%d" % i for i in range(len(points))] + ["ts%d" % i for i in range(len(points))]
    if supply:
        need += ["iq%d" % i for i in range(len(points))]
    values, _ = pllsim.run(corner, name, body, need=need)
    freq, cur = {}, ({} if supply else None)
    for i, (band, v) in enumerate(points):
        per, ts = values["per%d" % i], values["ts%d" % i]
        if not per > 0:
            raise pllsim.SimError("%s: no period at band %d, vctrl %.4f" % (name, band, v))
        if per / ts < STEPS_A_CYCLE * 0.999:
            raise pllsim.SimError("%s: band %d, vctrl %.4f ran %.1f steps a cycle, fewer than %d"
                                  % (name, band, v, per / ts, STEPS_A_CYCLE))
        freq[(band, round(v, 6))] = 1.0 / per
        if supply:
            cur[(band, round(v, 6))] = -values["iq%d" % i]
    return freq, cur


def lookup(freq, vdd):
    """f_of(band, vctrl) over a table {(band, vctrl): Hz} measured at levels(vdd)."""
    vs = [round(v, 6) for v in levels(vdd)]

    def f_of(band, vctrl):
        if not (0.2 <= vctrl <= vdd):
            raise ValueError("f_of: vctrl %.4f V outside 0.2 V .. vdd" % vctrl)
        for v in vs:
            if abs(vctrl - v) < 1e-6:
                return freq[(band, v)]
        k = 0
        while k < len(vs) - 2 and vctrl > vs[k + 1]:
            k += 1
        v0, v1 = vs[k], vs[k + 1]
        f0, f1 = freq[(band, v0)], freq[(band, v1)]
        return f0 + (f1 - f0) * (vctrl - v0) / (v1 - v0)

    return f_of


def _checked(name, band, v, per, ts):
    if not per > 0:
        raise pllsim.SimError("%s: no period at band %d, vctrl %.4f" % (name, band, v))
    if per / ts < STEPS_A_CYCLE * 0.999:
        raise pllsim.SimError("%s: band %d, vctrl %.4f ran %.1f steps a cycle, fewer than %d"
                              % (name, band, v, per / ts, STEPS_A_CYCLE))
    return 1.0 / per


class LazyTable:
    """f_of(band, vctrl) -> Hz over table()'s points, each (band, level) measured when it is first read.

    Each point runs the very transient that measure_table() gives it (same step, same averaged cycles):
    a band's vmid point takes its step from the vmid period of the band below, so the first read runs
    the vmid points of all 16 bands in one ngspice run, bands 0 up, as the whole table does; the other
    levels of a band take theirs from that band's vmid period (passed into the deck as $pmid) and run in
    batches, one ngspice run a batch. resolve(fn) batches what fn reads: fn(f_of) runs on estimates for
    the points not yet measured, those points are measured in one run, and fn runs again until it reads
    measured points only; its last result is returned. f_of.freq holds the points measured so far,
    f_of.runs and f_of.points count the ngspice runs and the transients."""

    MAX_PASSES = 6

    def __init__(self, corner, name, ring=None):
        self.corner, self.name, self.ring = corner, name, ring
        self.vs = [round(v, 6) for v in levels(corner.vdd)]
        self.vmid = self.vs[2]
        self.freq, self.per = {}, {}
        self.runs = self.points = 0
        self._plan = None          # while resolve() estimates: the set of points read and not measured

    def _table_run(self, jobs, name):
        """One ngspice run named name: jobs are ("chain", band) for the vmid chain, or (band, v) at
        another level. Returns [(band, v, period)], each point checked."""
        L = [self.ring or RING, ".control", "set noaskquit", "set pref = %g" % P0_GUESS,
             "set span = %g" % P0_SPAN]
        pts = []
        cur = None
        for job in jobs:
            chain = job[0] == "chain"
            band, v = (job[1], self.vmid) if chain else job
            if band != cur:
                L += _band_lines(self.corner, band)
                if not chain:
                    L.append("set pmid = %.10e" % self.per[band])
                cur = band
            L += _point_lines(self.corner, len(pts), v, self.vmid, chain)
            pts.append((band, v))
        L.append(".endc")
        need = ["per%d" % i for i in range(len(pts))] + ["ts%d" % i for i in range(len(pts))]
        values, _ = pllsim.run_shared(self.corner, name, "\n".join(L), need)
        out = []
        for i, (band, v) in enumerate(pts):
            per, ts = values["per%d" % i], values["ts%d" % i]
            _checked(name, band, v, per, ts)
            out.append((band, v, per))
        return out

    def _run(self, jobs):
        """One ngspice run of jobs (see _table_run), its points kept."""
        pts = self._table_run(jobs, "%s_%d" % (self.name, self.runs))
        self.runs += 1
        self.points += len(pts)
        for band, v, per in pts:
            self.freq[(band, v)] = 1.0 / per
            if v == self.vmid:
                self.per[band] = per

    def fetch(self, points):
        """Measures the (band, level) points not measured yet: the vmid chain first, then the rest in
        one run, in the whole table's order (bands up; vlo, vhi, 0.25 V, 0.45 V)."""
        if not self.per:
            self._run([("chain", b) for b in range(16)])
        order = {v: k for k, v in enumerate([self.vs[1], self.vs[3], self.vs[0], self.vs[4]])}
        todo = sorted({(b, round(v, 6)) for b, v in points if (b, round(v, 6)) not in self.freq},
                      key=lambda p: (p[0], order[p[1]]))
        if todo:
            self._shared_run(todo)

    def _shared_run(self, todo):
        """_run(todo) for the points that no bench at this corner has measured yet; the rest taken from
        the corner's store (each point runs alike in any batch: uic, its step from $pmid)."""
        ring = self.ring or RING
        base = pllsim.shared_key(self.corner, ring)
        with pllsim.shared_lock(self.corner, base) as store:
            def path(band, v):
                return store / ("%s-%d-%.6f-%.10e.json" % (base, band, v, self.per[band]))
            rest = []
            for band, v in todo:
                f = path(band, v)
                if f.is_file():
                    per = json.loads(f.read_text())["per"]
                    self.freq[(band, v)] = 1.0 / per
                else:
                    rest.append((band, v))
            if len(rest) < len(todo):
                pllsim.log("%s: %d of %d points measured by another bench at this corner"
                           % (self.name, len(todo) - len(rest), len(todo)))
            if rest:
                self._run(rest)
                for band, v in rest:
                    path(band, v).write_text(json.dumps({"per": 1.0 / self.freq[(band, v)]}))

    def _level(self, band, v):
        key = (band, v)
        if key in self.freq:
            return self.freq[key]
        if self._plan is not None:
            # an estimate while resolve() collects what fn reads: the band's vmid point with a gain of
            # f(vmid) per volt, or a guess from the band's number
            self._plan.add(key)
            f_mid = self.freq.get((band, self.vmid), 3e9 * 1.1 ** band)
            return f_mid * (1.0 + (v - self.vmid))
        self.fetch([key])
        return self.freq[key]

    def __call__(self, band, vctrl):
        vdd = self.corner.vdd
        if not (0.2 <= vctrl <= vdd):
            raise ValueError("f_of: vctrl %.4f V outside 0.2 V .. vdd" % vctrl)
        vs = self.vs
        for v in vs:
            if abs(vctrl - v) < 1e-6:
                return self._level(band, v)
        k = 0
        while k < len(vs) - 2 and vctrl > vs[k + 1]:
            k += 1
        v0, v1 = vs[k], vs[k + 1]
        f0, f1 = self._level(band, v0), self._level(band, v1)
        return f0 + (f1 - f0) * (vctrl - v0) / (v1 - v0)

    def resolve(self, fn):
        """fn(self) with every point that it reads measured, in as few ngspice runs as it takes."""
        if not self.per:
            self.fetch([])          # the vmid chain: every read needs it
        for _ in range(self.MAX_PASSES):
            self._plan = set()
            try:
                out, err = fn(self), None
            except (pllsim.SimError, ValueError, ZeroDivisionError) as e:
                out, err = None, e
            finally:
                plan, self._plan = self._plan, None
            if not plan:
                if err is not None:
                    raise err
                return out
            self.fetch(plan)
        raise pllsim.SimError("%s: still reading new ring points after %d passes" % (self.name, self.MAX_PASSES))

    def band(self, band):
        """Every level of one band, measured: [(vctrl, Hz)] ascending."""
        self.fetch([(band, v) for v in self.vs])
        return [(v, self.freq[(band, v)]) for v in self.vs]

    def log_cost(self):
        pllsim.log("%s: %d of %d table points in %d ngspice runs" % (self.name, self.points, 16 * len(self.vs),
                                                                  self.runs))


def table(corner, name="ringtune_table", ring=None):
    """f_of(band, vctrl) -> Hz of pll_vco at this corner: a LazyTable (see the module's text).

    corner: pllsim.Corner(); name: the runs' folders under the bench's (name_0, name_1, ...); ring: the
    deck's lines in place of RING (same sources vc, vb0..vb3 and net vco). Each point is measured when
    first read (f_of.resolve(fn) batches what fn reads) with the transient that measure_table() gives
    it; f_of.freq holds the points measured ({(band, vctrl): Hz})."""
    return LazyTable(corner, name, ring)


def tune_info(corner, f_target, name="ringtune", f_of=None):
    """rule.search()'s dict for f_target (Hz) at this corner, on table() (or the given f_of)."""
    n_div = int(round(f_target / rule.F_REF))
    if n_div not in (8, 10, 12) or abs(n_div * rule.F_REF - f_target) > 1e3:
        raise pllsim.SimError("ringtune: %.4g Hz is not 8, 10 or 12 x %.0f MHz" % (f_target, rule.F_REF / 1e6))
    f_of = f_of or table(corner, name + "_table")
    if hasattr(f_of, "resolve"):
        pick = f_of.resolve(lambda f: rule.search(f, n_div, corner.vdd))
    else:
        pick = rule.search(f_of, n_div, corner.vdd)
    if pick is None:
        raise pllsim.SimError("ringtune: the band search fails for %.3f GHz at %s (no band accepted)"
                              % (f_target / 1e9, corner.name))
    pick["n_div"] = n_div
    return pick


def tune(corner, f_target, name="ringtune"):
    """(band, vctrl, kvco_hz_per_v) for f_target at this corner; SimError if the logic's search fails.

    The band is rule.search()'s over table(); vctrl is solved on transistors (secant, to 0.05 %);
    kvco is the counted gain the logic computes the pump code from (rule.search()'s "kvco")."""
    band, vctrl, kvco, _ = tune_point(corner, f_target, name)
    return band, vctrl, kvco


def tune_point(corner, f_target, name="ringtune"):
    """tune()'s (band, vctrl, kvco_hz_per_v) and the frequency measured at that vctrl (Hz)."""
    f_of = table(corner, name + "_table")
    pick = tune_info(corner, f_target, name, f_of)
    band = pick["band"]
    vs = levels(corner.vdd)

    def first_estimate(f):
        # vctrl of f_target on the band, from the table between its measured voltages
        lo, hi = vs[0], vs[4]
        for _ in range(40):
            mid = 0.5 * (lo + hi)
            lo, hi = (mid, hi) if f(band, mid) < f_target else (lo, mid)
        return 0.5 * (lo + hi)

    v0 = f_of.resolve(first_estimate)
    f_of.log_cost()
    pllsim.log("ringtune %s: band %d (accepted %s), f(vlo)=%.4f f(vmid)=%.4f f(vhi)=%.4f GHz, counted K "
               "%.3f GHz/V, dcount %d, pump code %d"
               % (corner.name, band, pick["accepted"], f_of(band, vs[1]) / 1e9, f_of(band, vs[2]) / 1e9,
                  f_of(band, vs[3]) / 1e9, pick["kvco"] / 1e9, pick["dcount"], pick["code"]))
    k = (f_of(band, vs[3]) - f_of(band, vs[1])) / (vs[3] - vs[1])
    f0 = measure(corner, [(band, v0)], name + "_s0", f_target)[0]
    v1 = v0 + (f_target - f0) / k
    # secant refinement to 0.05 % of the target: a bounded number of steps
    for step in range(4):
        f1 = measure(corner, [(band, v1)], name + "_s%d" % (step + 1), f_target)[0]
        if abs(f1 - f_target) < 5e-4 * f_target:
            break
        if f1 != f0:
            k = (f1 - f0) / (v1 - v0)
        v0, f0, v1 = v1, f1, v1 + (f_target - f1) / k
    else:
        raise pllsim.SimError("ringtune: vctrl for %.3f GHz not found in 4 secant steps at %s"
                              % (f_target / 1e9, corner.name))
    pllsim.log("ringtune %s: band %d, vctrl %.4f V gives %.4f GHz" % (corner.name, band, v1, f1 / 1e9))
    return band, v1, pick["kvco"], f1


def main(argv):
    """`ringtune.py tune F`: the band the logic picks for F (Hz) and the vctrl of F, as 'name = number'."""
    if len(argv) != 3 or argv[1] != "tune":
        raise SystemExit("usage: python3 benches/ringtune.py tune FREQUENCY_HZ (under signoff's SIGNOFF_* variables)")
    try:
        f_target = float(argv[2])
    except ValueError:
        raise SystemExit("ringtune: %r is not a frequency in Hz" % argv[2])

    def bench(corner):
        band, vctrl, _, f = tune_point(corner, f_target)
        pllsim.figure("band", band, "%d")
        pllsim.figure("vctrl", vctrl, "%.6f")
        pllsim.figure("f_ghz", f / 1e9, "%.6f")

    pllsim.main(bench)


if __name__ == "__main__":
    main(sys.argv)

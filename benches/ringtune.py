"""The ring's frequency table and the logic's band choice, on transistors at the bench's corner.

Benches share no results, so each bench that needs the ring at a target frequency (power, loop, model,
pump, noise) measures it here from pll_vco loaded as in the loop (the divide-by-two and the output
buffer with its 20 fF).

    f_of = ringtune.table(corner, name)     # one ngspice run: 16 bands x 5 control voltages
    f_of(band, vctrl) -> Hz                 # exact at the five voltages, linear between them
    band, vctrl, kvco = ringtune.tune(corner, 6e9, name)

table() measures every band at vctrl = 0.25 V, 0.4 vdd (vlo), 0.5 vdd (vmid), 0.6 vdd (vhi) and 0.45 V in
one ngspice run (a .control loop): each point is a transient from a vdd ramp (uic), 50 steps a cycle or
more and never above 2.5 ps, the frequency averaged over T_AVG cycles after the first SKIP = 0.35 ns and
one more cycle. Bands run from 0 up, vmid first in each; the step and length of each point come from the
period measured at vmid of the same band or the band below (band 0: a slow first guess), so one run
serves every corner. A point that runs too short or too coarse stops the run (SimError), never a guess.
Cost on the final cell: the ring bench, whose table is most of it, 76-112 CPU-s a corner (tt 87, ss 102,
ss_cold 112); tune() at tt 111 CPU-s, table and secant steps together. f_of() returns the measured value at those five
voltages (to 1 uV) and interpolates linearly between them; outside 0.25-0.6 vdd it extrapolates from the
nearest two (a ValueError beyond 0.2 V and vdd). Pass it to model/rule.py's search() and lockable():
those are the logic's band search and pump code.

tune() picks the band as the logic does (rule.search() over table()'s frequencies for N = 12, 10 or 8,
whichever gives f_target from the 500 MHz reference), solves vctrl for the target by the secant method on
measured frequencies, and returns (band, vctrl, kvco_hz_per_v), kvco being the code-relevant gain as the
logic counts it: dcount f_ref N / (W_FINE (vhi - vlo)) over the fine window, i.e. rule.search()'s "kvco".
The pump code that goes with it is rule.code_from_dcount(); tune_info() returns the whole search dict.

A module-level RING may be replaced by a bench that loads the ring otherwise (model/swap.py does): it must
keep the sources vc, vb0..vb3 and the ring's output net vco.
"""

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
cl clkout 0 20f
"""

N_SKIP, N_AVG = 4, 12  # cycles left for start-up, cycles averaged


def measure(corner, points, name="ringtune"):
    """Frequency in Hz of each (band, vctrl) in points, from one ngspice run (a .control loop)."""
    lines = [RING, ".control", "set noaskquit"]
    for i, (band, vc) in enumerate(points):
        for b in range(4):
            lines.append("alter vb%d dc = %g" % (b, corner.vdd if (band >> b) & 1 else 0.0))
        lines.append("alter vc dc = %g" % vc)
        # 16 cycles at the slowest plausible 2.5 GHz, 2 ps steps at most (50+ a cycle to 10 GHz).
        lines.append("tran 2p 7n 0 2p uic")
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


def table_deck(corner, ring, supply=None):
    """The .control loop of table(): vmid first in each band, then the other four voltages."""
    vs = levels(corner.vdd)
    vmid = vs[2]
    order = [vs[2], vs[1], vs[3], vs[0], vs[4]]
    L = [ring, ".control", "set noaskquit", "set pref = %g" % P0_GUESS, "set span = %g" % P0_SPAN]
    points = []
    for band in range(16):
        for b in range(4):
            L.append("alter vb%d dc = %g" % (b, corner.vdd if (band >> b) & 1 else 0.0))
        for j, v in enumerate(order):
            i = len(points)
            points.append((band, v))
            L.append("alter vc dc = %.6f" % v)
            if j == 0:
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
            if j == 0:
                L += ["set pmid = $pv", "set pref = $pv", "set span = 1.35"]
            L.append("destroy all")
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


def table(corner, name="ringtune_table", ring=None):
    """f_of(band, vctrl) -> Hz of pll_vco at this corner, from one ngspice run (see the module's text).

    corner: pllsim.Corner(); name: the run's folder under the bench's; ring: the deck's lines in place of
    RING (same sources vc, vb0..vb3 and net vco). The table itself is f_of.freq ({(band, vctrl): Hz})."""
    freq, _ = measure_table(corner, name, ring)
    f_of = lookup(freq, corner.vdd)
    f_of.freq = freq
    return f_of


def tune_info(corner, f_target, name="ringtune", f_of=None):
    """rule.search()'s dict for f_target (Hz) at this corner, on table() (or the given f_of)."""
    n_div = int(round(f_target / rule.F_REF))
    if n_div not in (8, 10, 12) or abs(n_div * rule.F_REF - f_target) > 1e3:
        raise pllsim.SimError("ringtune: %.4g Hz is not 8, 10 or 12 x %.0f MHz" % (f_target, rule.F_REF / 1e6))
    f_of = f_of or table(corner, name + "_table")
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
    f_of = table(corner, name + "_table")
    pick = tune_info(corner, f_target, name, f_of)
    band = pick["band"]
    vs = levels(corner.vdd)
    pllsim.log("ringtune %s: band %d (accepted %s), f(vlo)=%.4f f(vmid)=%.4f f(vhi)=%.4f GHz, counted K "
               "%.3f GHz/V, dcount %d, pump code %d"
               % (corner.name, band, pick["accepted"], f_of(band, vs[1]) / 1e9, f_of(band, vs[2]) / 1e9,
                  f_of(band, vs[3]) / 1e9, pick["kvco"] / 1e9, pick["dcount"], pick["code"]))
    # first estimate of vctrl from the table, between its measured voltages
    lo, hi = vs[0], vs[4]
    for _ in range(40):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if f_of(band, mid) < f_target else (lo, mid)
    v0 = 0.5 * (lo + hi)
    k = (f_of(band, vs[3]) - f_of(band, vs[1])) / (vs[3] - vs[1])
    f0 = measure(corner, [(band, v0)], name + "_s0")[0]
    v1 = v0 + (f_target - f0) / k
    # secant refinement to 0.05 % of the target: a bounded number of steps
    for step in range(4):
        f1 = measure(corner, [(band, v1)], name + "_s%d" % (step + 1))[0]
        if abs(f1 - f_target) < 5e-4 * f_target:
            break
        if f1 != f0:
            k = (f1 - f0) / (v1 - v0)
        v0, f0, v1 = v1, f1, v1 + (f_target - f1) / k
    else:
        raise pllsim.SimError("ringtune: vctrl for %.3f GHz not found in 4 secant steps at %s"
                              % (f_target / 1e9, corner.name))
    pllsim.log("ringtune %s: band %d, vctrl %.4f V gives %.4f GHz" % (corner.name, band, v1, f1 / 1e9))
    return band, v1, pick["kvco"]

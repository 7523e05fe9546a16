"""Divider bench: pll_div2 and pll_div456 from the slowest to the fastest ring frequency (DR-5, DR-6, DR-8).

Ring (pll_vco itself, loaded by the real pll_div2 (d2 by a stand-in for pll_div456's clocked gates), a stand-in
for the output buffer's first stage and 1 fF x wire on vco): the slowest frequency at band 0, vctrl = 0.2 V (0.05 V below the control
window, for margin) and the fastest at band 15, vctrl = vdd. Each is a transient from an enable step with
max step 1 ps; 0.6 ns and three cycles are skipped, the frequency is averaged over at least 10 cycles.

The stopped ring's level (pll_vco alone, en = 0, operating point) sets where the ideal clock rests: the
first edge of the bench's clock after a stop has the same sense as the ring's first edge on restart.

Dividers, driven by an ideal clock (15 ps edges), rst_n rising at 0.2 ns while the clock is stopped and the
clock starting 2 ns later in div_min (a whole reference period, the longest wait of a wake: the dividers hold
their reset state dynamically that long), 0.3 ns later in div_ops and div_max (to save time). Each net between blocks
carries 1 fF x wire; fdiv also drives a stand-in for the detector's input. Three decks of three chains
pll_div2 + pll_div456 (nsel = 0, 1, 2, so N = 8, 10, 12):
- div_min: one clock at f_ring_min for the three chains;
- div_ops: each chain at its operating point, N = 8 at 4 GHz, 10 at 5 GHz, 12 at 6 GHz (own clocks);
- div_max: one clock at f_ring_max for the three chains.
- Modulus: input edges (of the first edge's sense) are counted between successive fdiv rising edges over
  three reference periods (6 ns) from the first fdiv rise, or one fdiv period where that is longer (the
  slowest ring); each interval that is not N, and each interval missing from the window, is one error
  (div_errors, over the three decks).
- First edge (DR-6): the first fdiv rise must come N periods after the clock's first edge, plus the chain's
  own delay: first fdiv rise - first edge - N T must lie in [0, T/2), and the rise must follow d2 rising
  edge M = N/2 (0-based). The chain's delay is under half a period at the slowest ring frequency, so there
  a rise one cycle early or late, or one caused by the other sense of edge (half a period late), fails;
  first_edge_errors counts the runs that fail at f_ring_min. The other decks are logged only (at 6 GHz and
  above the chain's delay may exceed T/2).
- fdiv high time: fdiv_high_min_ps is the shortest high pulse of fdiv at the operating points (div_ops),
  which the 400 ps budget is about; fdiv_high_fmax_ps is the shortest at f_ring_max (div_max), where two d2
  periods are shorter than 400 ps by construction (reported, not budgeted).
- Divide-by-two speed (DR-8): four pll_div2, each loaded by a stand-in for pll_div456's clock input (an
  inverter with the same p and n fin counts as its clocked gates) and 1 fF x wire, driven at 1.0, 1.15, 1.3
  and 1.5 x f_ring_max for 16 input cycles after start-up; a ratio passes when every d2
  period holds exactly two input cycles. div2_speed_ratio is the highest ratio that passes with every
  lower ratio passing too (0 if 1.0 fails).

Figures: div_errors, first_edge_errors, div2_speed_ratio, fdiv_high_min_ps (operating points),
fdiv_high_fmax_ps (f_ring_max), f_ring_min_ghz, f_ring_max_ghz.

The seven runs go side by side, at most WORKERS ngspice processes at once (benches/pllsim.py's slots), each in
its own folder with one thread: ring_max, ring_min and stop first; div_min after ring_min and stop, div_ops
after stop, div_max and speed after ring_max and stop. Each run's log lines are printed in the order above
whatever finishes first, and every deck is the one the runs one at a time gave (docs/notes/133).
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pllsim  # noqa: E402
from pllsim import SimError, figure, log  # noqa: E402

SKIP = 0.6e-9           # ring start-up skipped before counting
SKIP_CYCLES = 3
MIN_CYCLES = 10
EDGE = 15e-12           # ideal clock edges
T_RST = 0.2e-9          # rst_n rises here
WAIT = 2.0e-9           # clock stopped this long after rst_n rises (div_min: the longest wait of a wake)
WAIT_SHORT = 0.3e-9     # the same in div_ops and div_max, to save time (the dynamic hold is shown in div_min)
WINDOW = 6.0e-9         # three reference periods
NSEL = ((0, 8), (1, 10), (2, 12))
FMAX_GUESS_GHZ = 6.0     # first run's guess of the fastest ring (band 15 at vdd)
OPS = (4e9, 5e9, 6e9)    # input to the divide-by-two at the operating points, N = 8, 10, 12
RATIOS = (1.0, 1.15, 1.3, 1.5)
# Stand-in for pll_div456's clock input in the speed deck: as many p and n fins as the four flops' clocked
# gates (a simulation of four whole counters at 16 GHz would cost a minute more).
D456_P, D456_N = 12, 16
# ngspice processes at once: a fixed count (the critical path ring_min -> div_min holds the wall time with 3)
WORKERS = 3

HEAD = """
vdd vdd 0 {vdd}
vss vss 0 0
.options method=trap
"""
# The divider decks start from zero (uic) with vdd ramped in 20 ps while rst_n holds the dividers: the
# stacks of a TSPC stage float in reset with the clock low, and the operating point does not converge at ff.
HEAD_RAMP = """
vdd vdd 0 pwl(0 0 20p {vdd})
vss vss 0 0
.options method=trap
"""

RING = HEAD + """
vc vctrl 0 %(vc).6g
vb0 band0 0 %(b0)s
vb1 band1 0 %(b1)s
vb2 band2 0 %(b2)s
vb3 band3 0 %(b3)s
ven en 0 pwl(0 0 50p 0 60p {vdd})
vrs rst_n 0 {vdd}
XV vdd vss vctrl band0 band1 band2 band3 en vco pll_vco
XD vdd vss vco rst_n d2 pll_div2
Cwv vco vss {1f*wire}
Cwd d2 vss {1f*wire}
* stand-in for the output buffer's first stage on vco; on d2, for pll_div456's clocked gates (its load on the
* ring goes through pll_div2's input inverter only, so the counter itself is left out to save time)
NLP1 ld1 vco vdd vdd pmos_rvt nfin=2 l=20n %(j2)s
NLN1 ld1 vco vss vss nmos_rvt nfin=2 l=20n %(j2)s
NLP2 ld2 d2 vdd vdd pmos_rvt nfin=%(d456p)d l=20n %(jp)s
NLN2 ld2 d2 vss vss nmos_rvt nfin=%(d456n)d l=20n %(jn)s
.tran 1p %(tstop).6g 0 1p uic
.control
run
wrdata ring.txt v(vco)
.endc
"""


STOP = HEAD + """
vc vctrl 0 0.35
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vb3 band3 0 0
ven en 0 0
XV vdd vss vctrl band0 band1 band2 band3 en vco pll_vco
Cwv vco vss {1f*wire}
.control
op
let vstop = v(vco)
print vstop
.endc
"""


def stop_level(corner):
    """True when the stopped ring (en = 0) holds vco high: its first edge on restart is then a falling one."""
    values, _ = pllsim.run_shared(corner, "stop", STOP, need=("vstop",))
    high = values["vstop"] > corner.vdd / 2
    log("stopped ring: vco = %.4f V, so its first edge on restart is %s" % (values["vstop"],
                                                                            "falling" if high else "rising"))
    return high


def clock(name, node, f, start, high):
    """Ideal clock that rests where the stopped ring rests (high or low) and starts at start."""
    period = 1.0 / f
    lo, hi = ("{vdd}", "0") if high else ("0", "{vdd}")
    return "%s %s 0 pulse(%s %s %.6g %.6g %.6g %.6g %.6g)" % (
        name, node, lo, hi, start, EDGE, EDGE, period / 2 - EDGE, period)


def chain(k, clk, nsel):
    n0, n1 = nsel & 1, nsel >> 1
    return "\n".join([
        "vn0_%d s0_%d 0 %s" % (k, k, "{vdd}" if n0 else "0"),
        "vn1_%d s1_%d 0 %s" % (k, k, "{vdd}" if n1 else "0"),
        "XD%d vdd vss %s rst_n d2_%d pll_div2" % (k, clk, k),
        "XF%d vdd vss d2_%d s0_%d s1_%d rst_n fdiv_%d pll_div456" % (k, k, k, k, k),
        "Cwd%d d2_%d vss {1f*wire}" % (k, k),
        "Cwf%d fdiv_%d vss {1f*wire}" % (k, k),
        "NLP%d fl%d fdiv_%d vdd vdd pmos_rvt nfin=2 l=20n %s" % (k, k, k, pllsim.junctions(2)),
        "NLN%d fl%d fdiv_%d vss vss nmos_rvt nfin=2 l=20n %s" % (k, k, k, pllsim.junctions(2))])


def ring_freq(corner, name, band, vc, guess_ghz):
    bits = ["{vdd}" if (band >> i) & 1 else "0" for i in range(4)]
    tstop = SKIP + (MIN_CYCLES + SKIP_CYCLES + 3) / (guess_ghz * 1e9)
    for attempt in range(3):
        body = RING % dict(vc=vc, b0=bits[0], b1=bits[1], b2=bits[2], b3=bits[3], tstop=tstop,
                            d456p=D456_P, d456n=D456_N, j2=pllsim.junctions(2),
                            jp=pllsim.junctions(D456_P), jn=pllsim.junctions(D456_N))
        _, folder = pllsim.run_shared(corner, name, body, need=())
        t, (v,) = pllsim.read_wrdata(folder / "ring.txt")
        tr = pllsim.crossings(t, v, corner.vdd / 2, rising=True)
        tr = tr[tr > SKIP][SKIP_CYCLES:]
        if len(tr) - 1 >= MIN_CYCLES:
            f = (len(tr) - 1) / (tr[-1] - tr[0])
            log("ring band %d, vctrl %.3f V: %.4f GHz over %d cycles" % (band, vc, f / 1e9, len(tr) - 1))
            return f
        log("ring band %d, vctrl %.3f V: %d cycles in %.2f ns; longer run" % (band, vc, len(tr) - 1, tstop * 1e9))
        tstop = 3 * tstop + 2e-9
    raise SimError("%s: no steady oscillation at band %d, vctrl %.3f V" % (name, band, vc))


def rises(t, v, vdd):
    return pllsim.crossings(t, v, vdd / 2, rising=True)


def falls(t, v, vdd):
    return pllsim.crossings(t, v, vdd / 2, rising=False)


def first_edges(t, v, vdd, high):
    """Input edges of the same sense as the first one after a stop (falling if the clock rests high)."""
    return pllsim.crossings(t, v, vdd / 2, rising=not high)


def divider_deck(corner, name, freqs, high, wait):
    """Three chains pll_div2 + pll_div456 (nsel 0, 1, 2), chain k driven by its own clock at freqs[k]."""
    start = T_RST + wait
    tstop = max(start + (n + 1) / f + max(WINDOW, n / f) + 1.5 / f for f, (_, n) in zip(freqs, NSEL)) + 0.1e-9
    lines = [HEAD_RAMP, "vrs rst_n 0 pwl(0 0 %.6g 0 %.6g {vdd})" % (T_RST - 20e-12, T_RST)]
    saves = []
    for k, (nsel, _) in enumerate(NSEL):
        lines += [clock("vin%d" % k, "cin%d" % k, freqs[k], start, high), "Cwi%d cin%d vss {1f*wire}" % (k, k),
                  chain(k, "cin%d" % k, nsel)]
        saves += ["v(cin%d)" % k, "v(d2_%d)" % k, "v(fdiv_%d)" % k]
    lines += [".tran 1p %.6g 0 1p uic" % tstop, ".control", "run", "wrdata div.txt %s" % " ".join(saves), ".endc"]
    _, folder = pllsim.run_shared(corner, name, "\n".join(lines), need=())
    t, waves = pllsim.read_wrdata(folder / "div.txt")
    vdd = corner.vdd
    out = []
    for k, (nsel, n) in enumerate(NSEL):
        f = freqs[k]
        period = 1.0 / f
        cin = first_edges(t, waves[3 * k], vdd, high)
        cin = cin[cin > start - EDGE]
        d2 = rises(t, waves[3 * k + 1], vdd)
        d2 = d2[d2 > T_RST]
        fr = rises(t, waves[3 * k + 2], vdd)
        fr = fr[fr > T_RST]
        ff = falls(t, waves[3 * k + 2], vdd)
        errs, first_bad, high_min = 0, 0, None
        if len(fr) == 0 or len(d2) < 2 or len(cin) < 2:
            errs, first_bad = max(1.0, WINDOW * f / n), 1
            log("%s nsel %d: no fdiv or d2 edge" % (name, nsel))
            out.append((nsel, n, int(np.ceil(errs)), first_bad, None, []))
            continue
        # first edge: input edge 0 is the clock's first edge after the stop; the first fdiv rise must come
        # N periods after it plus the chain's delay, which is under half a period at the slowest ring
        # frequency, where the figure is counted (a rise caused by the other sense of edge, or one cycle
        # early or late, then falls outside [0, T/2))
        m = n // 2
        late = fr[0] - cin[0] - n * period
        step1 = 0.0 <= late < 0.5 * period
        step2 = len(d2) > m + 1 and d2[m] < fr[0] < d2[m + 1]
        first_bad = 0 if (step1 and step2) else 1
        n_first = int(np.sum(cin < fr[0]))
        # modulus over the 6 ns window from the first fdiv rise
        win = fr[(fr >= fr[0]) & (fr <= fr[0] + max(WINDOW, n * period) + 0.5 * period)]
        counts = [int(np.sum((cin > a) & (cin <= b))) for a, b in zip(win, win[1:])]
        # the chain's delay is fixed, so each interval of fdiv rises holds exactly N input rising edges
        expect = max(1, int(np.floor(WINDOW * f / n + 1e-6)))
        errs = sum(1 for c in counts if c != n) + max(0, expect - len(counts))
        highs = []
        for a in win[:-1]:
            nxt = ff[ff > a]
            if len(nxt):
                highs.append(nxt[0] - a)
        high_min = min(highs) if highs else None
        log("%s f %.4f GHz nsel %d (N %d): first d2 rise %.1f ps after input edge 0; first fdiv rise %.1f ps "
            "after input edge 0 = N periods + %.1f ps (half a period %.1f ps: %s), %d input edges before it, "
            "after d2 edge M (%s); intervals %s; wrong %d; fdiv high min %s ps" % (
                name, f / 1e9, nsel, n, (d2[0] - cin[0]) * 1e12, (fr[0] - cin[0]) * 1e12, late * 1e12,
                0.5e12 * period, "ok" if step1 else "OUTSIDE", n_first, "ok" if step2 else "WRONG", counts, errs,
                "%.1f" % (high_min * 1e12) if high_min else "none"))
        out.append((nsel, n, errs, first_bad, high_min, counts))
    return out


def speed_deck(corner, name, fmax, high):
    start = T_RST + 0.3e-9
    cycles = 16
    tstop = start + (cycles + 2) / (RATIOS[0] * fmax)
    lines = [HEAD_RAMP, "vrs rst_n 0 pwl(0 0 %.6g 0 %.6g {vdd})" % (T_RST - 20e-12, T_RST)]
    saves = []
    for k, r in enumerate(RATIOS):
        lines += [clock("vs%d" % k, "cs%d" % k, r * fmax, start, high), "Cws%d cs%d vss {1f*wire}" % (k, k),
                  "XD%d vdd vss cs%d rst_n d2_%d pll_div2" % (k, k, k),
                  "NSP%d sl%d d2_%d vdd vdd pmos_rvt nfin=%d l=20n %s" % (k, k, k, D456_P, pllsim.junctions(D456_P)),
                  "NSN%d sl%d d2_%d vss vss nmos_rvt nfin=%d l=20n %s" % (k, k, k, D456_N, pllsim.junctions(D456_N)),
                  "Cwd%d d2_%d vss {1f*wire}" % (k, k)]
        saves += ["v(cs%d)" % k, "v(d2_%d)" % k]
    lines += [".tran 1p %.6g 0 1p uic" % tstop, ".control", "run", "wrdata spd.txt %s" % " ".join(saves), ".endc"]
    _, folder = pllsim.run(corner, name, "\n".join(lines))
    t, waves = pllsim.read_wrdata(folder / "spd.txt")
    ok = []
    for k, r in enumerate(RATIOS):
        c = first_edges(t, waves[2 * k], corner.vdd, high)
        d = rises(t, waves[2 * k + 1], corner.vdd)
        d = d[d > T_RST]
        counts = [int(np.sum((c > a) & (c <= b))) for a, b in zip(d, d[1:])]
        good = len(counts) >= cycles // 2 - 2 and all(x == 2 for x in counts)
        ok.append(good)
        log("div2 at %.2f x f_ring_max = %.3f GHz: input cycles per d2 period %s: %s"
            % (r, r * fmax / 1e9, counts, "divides" if good else "FAILS"))
    best = 0.0
    for r, good in zip(RATIOS, ok):
        if not good:
            break
        best = r
    return best


def main(corner):
    # WORKERS ngspice processes at once; a child process takes a free slot by priority (lower first): the
    # longest chain, ring_min -> div_min, first
    pllsim.set_workers(WORKERS)
    Task = pllsim.Task
    t_fmax = Task(ring_freq, corner, "ring_max", 15, corner.vdd, FMAX_GUESS_GHZ, prio=1)
    t_fmin = Task(ring_freq, corner, "ring_min", 0, 0.2, 1.2, prio=0)
    t_high = Task(stop_level, corner, prio=0)
    t_min = Task(lambda: divider_deck(corner, "div_min", [t_fmin.result()] * 3, t_high.result(), WAIT), prio=0)
    t_ops = Task(lambda: divider_deck(corner, "div_ops", list(OPS), t_high.result(), WAIT_SHORT), prio=2)
    t_max = Task(lambda: divider_deck(corner, "div_max", [t_fmax.result()] * 3, t_high.result(), WAIT_SHORT),
                 prio=1)
    t_speed = Task(lambda: speed_deck(corner, "speed", t_fmax.result(), t_high.result()), prio=3)
    # the log in the order of the runs one at a time
    t_fmax.emit()
    t_fmin.emit()
    fmax, fmin = t_fmax.result(), t_fmin.result()
    if not fmax > fmin:
        raise SimError("ring: fastest %.3g Hz not above slowest %.3g Hz" % (fmax, fmin))
    t_high.emit()
    t_high.result()
    results = []
    for t in (t_min, t_ops, t_max, t_speed):
        t.emit()
        results.append(t.result())
    div_min, div_ops, div_max, speed = results
    runs = (("ring_max", t_fmax), ("ring_min", t_fmin), ("stop", t_high), ("div_min", t_min), ("div_ops", t_ops),
            ("div_max", t_max), ("speed", t_speed))
    log("divider %s: %.0f CPU-s in ngspice (%s)" % (corner.name, sum(t.cpu for _, t in runs),
                                                   ", ".join("%s %.0f" % (n, t.cpu) for n, t in runs)))
    decks = [div_min, div_ops, div_max]
    div_errors = sum(r[2] for deck in decks for r in deck)
    first_errors = sum(r[3] for r in div_min)

    def high_min(deck):
        highs = [r[4] for r in deck if r[4] is not None]
        return min(highs) * 1e12 if len(highs) == len(deck) else 0.0

    for label, deck in (("f_ring_min", div_min), ("operating points", div_ops), ("f_ring_max", div_max)):
        log("fdiv high time at %s: %s" % (label, ", ".join(
            "N %d %s ps" % (r[1], "%.1f" % (r[4] * 1e12) if r[4] else "none") for r in deck)))
    figure("div_errors", div_errors, "%d")
    figure("first_edge_errors", first_errors, "%d")
    figure("div2_speed_ratio", speed, "%.2f")
    figure("fdiv_high_min_ps", high_min(div_ops), "%.1f")
    figure("fdiv_high_fmax_ps", high_min(div_max), "%.1f")
    figure("f_ring_min_ghz", fmin / 1e9, "%.4f")
    figure("f_ring_max_ghz", fmax / 1e9, "%.4f")


if __name__ == "__main__":
    pllsim.main(main)

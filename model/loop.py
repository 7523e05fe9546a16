"""The closed loop of the core clock PLL: bench `loop` of signoff/pll.toml, and its lock plot.

    python3 model/loop.py loop              bench: the whole transistor loop at the bench's corner
    python3 model/loop.py model             bench: block stage on transistors, then the model (modelbench.py)
    python3 model/loop.py plot RUN PNG      the lock transient of a finished run folder, as a PNG

Bench `loop` runs the corner's whole transistor deck (spice/pll_core.spice, every leaf cell on
transistors) at 6 GHz, N = 12, from preset codes and vctrl with a phase error:
  1. it finds the 6 GHz band and vctrl on transistors (benches/ringtune.py: the band whose
     [f(vlo), f(vhi)] holds 6 GHz nearest mid-window, vctrl by secant), and the pump code that the
     band search gives a band of that gain: I_cp = 2 pi N f_c / (R K_vco) for f_c = 9 MHz, rounded to
     the nearest of the eight 5 uA steps (I_cp R is free of the resistor spread, so R = 7 kOhm);
  2. it wakes the loop as the logic does, with the ring started PHASE_PS late on purpose: div_rst_n
     first, ring_en PHASE_PS after a reference rising edge, pump_en on the next falling edge (both
     detector inputs low); vctrl starts at the 6 GHz value on both filter capacitors (the node
     between pll_lf's R and C1 is xlf.vr). The first divided edge then lags its reference edge by
     PHASE_PS plus the ring's start-up and the dividers' delay; the bench fails if that initial
     phase error is under MIN_PHASE0_PS (figure phase0_ps);
  3. it runs RUN_NS of transient (trap, at most 1/50 of a 6 GHz cycle a step) and reads the
     reference and divided edges.
How lock is decided (figure `locked`): 1 only when, over the last 20 reference cycles, the divided
count equals the reference count, every divided edge pairs with a reference edge, and the phase error
has settled: its spread over those 20 cycles is at most SETTLED_PP_PS and the control voltage moved
by at most SETTLED_DV over them. `settle_ns` is the time from pump enable to the first reference edge
after which the phase error stays within SETTLE_BAND_PS of its final mean; `djcc_pp_ps` is the
peak-to-peak cycle-to-cycle jitter of clkout over the last 20 reference cycles of the noiseless loop.
The comparison with the model (`model_err_pct`) is not built yet (signoff/pending).
"""

import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import pllsim  # noqa: E402
import ringtune  # noqa: E402

F_REF = 500e6
T_REF = 1 / F_REF
N_DIV = 12
NSEL = 2               # pll_div456: 0 -> /4, 1 -> /5, 2 -> /6
F_TARGET = F_REF * N_DIV
F_C = 9e6              # open-loop crossover of the design point (architecture: f_c about 9 MHz)
R_NOM = 7e3            # filter R at rfac = 1; I_cp x R is free of the spread
I_UNIT = 5e-6          # pump step: I = (code + 1) x 5 uA
PHASE_PS = 100         # the ring starts this late after the wake edge, on top of its start-up delay
MIN_PHASE0_PS = 200    # the run must start with at least this phase error
RUN_NS = 500           # transient length: settling took 203 ns at tt and 285 ns at ss (5 ps band); ff runs
                       # at pump code 0 (f_c about 6 MHz, slower); plus 20 cycles and margin
T_REF0 = 0.5e-9        # the reference's first rising edge (mid-swing)
T_WAKE = T_REF0 + 4e-9  # reference rising edge at which ring_en rises (plus PHASE_PS)
SETTLED_PP_PS = 5.0
SETTLED_DV = 1e-3
SETTLE_BAND_PS = 5.0
LAST = 20


def pump_code(kvco):
    """The code that the band search gives a band of gain kvco (Hz/V) for N = 12."""
    i_cp = 2 * math.pi * N_DIV * F_C / (R_NOM * kvco)
    return min(7, max(0, int(round(i_cp / I_UNIT)) - 1))


def deck(corner, band, code, vc0):
    vdd = corner.vdd
    bits = lambda val, n: ["%g" % (vdd if (val >> i) & 1 else 0.0) for i in range(n)]
    b = bits(band, 4)
    c = bits(code, 4)
    s = bits(NSEL, 2)
    t_ring = T_WAKE + PHASE_PS * 1e-12
    t_pump = T_WAKE + T_REF / 2
    return f"""
.include {ROOT / 'spice' / 'pll_core.spice'}
.options method=trap
* vdd ramps from 0 in 100 ps and the run starts from zero (uic) but for vctrl on both filter
* capacitors (.ic): the bias starts up as on power-up
vdd vdd 0 pwl(0 0 100p {{vdd}})
* 500 MHz reference, 20 ps edges, first rising edge at 0.5 ns (mid-swing)
vref ref 0 pulse(0 {{vdd}} {T_REF0 - 10e-12:.6g} 20p 20p 0.98n 2n)
vbias bias_en 0 pwl(0 0 100p {{vdd}})
vrst div_rst_n 0 pulse(0 {{vdd}} 0.2n 10p 10p 1 2)
vring ring_en 0 pulse(0 {{vdd}} {t_ring:.6g} 10p 10p 1 2)
vpump pump_en 0 pulse(0 {{vdd}} {t_pump:.6g} 10p 10p 1 2)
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
vk0 clamp0 0 dc 0
vk1 clamp1 0 dc 0
xcore vdd 0 ref bias_en pump_en ring_en div_rst_n obuf_en band0 band1 band2 band3
+ icp0 icp1 icp2 icp3 nsel0 nsel1 clamp0 clamp1 vctrl up dn inwin fdiv vco clkout pll_core
cload clkout 0 20f
.ic v(vctrl)={vc0:.6g} v(xcore.xlf.vr)={vc0:.6g}
.control
set noaskquit
save v(ref) v(fdiv) v(vctrl) v(clkout) v(inwin)
tran 1p {RUN_NS}n 0 {1e12 / F_TARGET / 50:.4g}p uic
wrdata edges.txt v(ref) v(fdiv) v(vctrl) v(clkout) v(inwin)
.endc
"""


def analyse(folder, vdd, t_pump):
    t, (ref, fdiv, vctrl, clk, inwin) = pllsim.read_wrdata(folder / "edges.txt")
    tr = pllsim.crossings(t, ref, vdd / 2)
    tf = pllsim.crossings(t, fdiv, vdd / 2)
    tc = pllsim.crossings(t, clk, vdd / 2)
    t_end = t[-1]
    tr = tr[tr > t_pump]
    # pair each reference edge with the nearest divided edge
    phase, t_ph, vk = [], [], []
    for x in tr:
        if len(tf) == 0:
            break
        j = int(np.argmin(np.abs(tf - x)))
        phase.append(tf[j] - x)
        t_ph.append(x)
        vk.append(np.interp(x, t, vctrl))
    phase, t_ph, vk = np.array(phase), np.array(t_ph), np.array(vk)
    res = {"phase": phase, "t_ph": t_ph, "vk": vk}
    if len(phase) < LAST + 2:
        res["locked"] = 0
        return res
    # window of the last 20 reference cycles: their 20 reference edges, and the divided edges
    # within half a period of them
    w0, w1 = t_ph[-LAST], t_ph[-1]
    n_ref = int(np.sum((tr >= w0) & (tr <= w1)))
    n_div = int(np.sum((tf >= w0 - 0.5 * T_REF) & (tf < w1 + 0.5 * T_REF)))
    last = phase[-LAST:]
    pp = float(np.ptp(last)) * 1e12
    dv = float(np.ptp(vk[-LAST:]))
    final = float(np.mean(last))
    paired = bool(np.all(np.abs(last) < 0.5 * T_REF))
    res.update(n_ref=n_ref, n_div=n_div, pp_ps=pp, dv=dv, final_ps=final * 1e12,
               phase0_ps=float(phase[0]) * 1e12)
    res["locked"] = int(n_ref == LAST and n_div == LAST and paired and pp <= SETTLED_PP_PS
                        and dv <= SETTLED_DV)
    out = np.where(np.abs(phase - final) > SETTLE_BAND_PS * 1e-12)[0]
    k = out[-1] + 1 if len(out) else 0
    res["settle_ns"] = (t_ph[k] - t_pump) * 1e9 if k < len(t_ph) else (t_end - t_pump) * 1e9
    # cycle-to-cycle jitter of the output over the last 20 reference cycles
    per = np.diff(tc[tc > w0])
    res["djcc_pp_ps"] = float(np.ptp(np.diff(per))) * 1e12 if len(per) > 3 else float("nan")
    res["inwin_end"] = float(inwin[-1] > vdd / 2)
    return res


def bench_loop(corner):
    band, vc0, kvco = ringtune.tune(corner, F_TARGET, name="loop_tune")
    code = pump_code(kvco)
    pllsim.log("loop %s: band %d, code %d (%.0f uA), vctrl0 %.4f V, K %.2f GHz/V"
               % (corner.name, band, code, (code + 1) * 5, vc0, kvco / 1e9))
    _, folder = pllsim.run(corner, "loop", deck(corner, band, code, vc0))
    t_pump = T_WAKE + T_REF / 2
    r = analyse(folder, corner.vdd, t_pump)
    with open(folder / "phase.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["t_ns", "phase_ps", "vctrl_v"])
        for a, p, v in zip(r["t_ph"], r["phase"], r["vk"]):
            w.writerow(["%.4f" % (a * 1e9), "%.3f" % (p * 1e12), "%.5f" % v])
    pllsim.log("loop %s: %s" % (corner.name, {k: v for k, v in r.items()
                                               if k not in ("phase", "t_ph", "vk")}))
    if "phase0_ps" in r and abs(r["phase0_ps"]) < MIN_PHASE0_PS:
        raise pllsim.SimError("loop started with a phase error of %.1f ps, under %d ps"
                              % (r["phase0_ps"], MIN_PHASE0_PS))
    pllsim.figure("locked", r["locked"], "%d")
    if "settle_ns" in r:
        pllsim.figure("settle_ns", r["settle_ns"])
        pllsim.figure("phase0_ps", r["phase0_ps"])
        pllsim.figure("phase_final_ps", r["final_ps"])
        pllsim.figure("djcc_pp_ps", r["djcc_pp_ps"])
    pllsim.figure("band", band, "%d")
    pllsim.figure("pump_code", code, "%d")
    pllsim.figure("kvco_ghz_per_v", kvco / 1e9)


def plot(run, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = list(csv.DictReader(open(Path(run) / "phase.csv")))
    if not rows:
        raise SystemExit("plot: %s/phase.csv holds no cycle" % run)
    t = [float(r["t_ns"]) for r in rows]
    fig, ax = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    ax[0].plot(t, [float(r["phase_ps"]) for r in rows], ".-", ms=2, lw=0.6)
    ax[0].set_ylabel("phase error (ps)")
    ax[0].grid(alpha=0.3)
    ax[1].plot(t, [float(r["vctrl_v"]) * 1e3 for r in rows], lw=0.8)
    ax[1].set_ylabel("vctrl (mV)")
    ax[1].set_xlabel("time (ns), each point a reference edge")
    ax[1].grid(alpha=0.3)
    fig.suptitle("Closed transistor loop, 6 GHz (N = 12): lock transient", fontsize=9)
    fig.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=80)


def main(argv):
    if len(argv) >= 2 and argv[1] == "loop":
        pllsim.main(bench_loop)
    elif len(argv) >= 2 and argv[1] == "model":
        import modelbench  # the model bench: block stage on transistors, then the model (model/modelbench.py)
        pllsim.main(modelbench.bench_model)
    elif len(argv) == 4 and argv[1] == "plot":
        plot(argv[2], argv[3])
    else:
        raise SystemExit("usage: loop.py loop | loop.py model | loop.py plot RUN_FOLDER PNG")


if __name__ == "__main__":
    main(sys.argv)

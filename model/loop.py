"""The closed loop of the core clock PLL: bench `loop` of signoff/pll.toml, and its lock plot.

    python3 model/loop.py loop              bench: the whole transistor loop at the bench's corner
    python3 model/loop.py model             bench: block stage on transistors, then the model (modelbench.py)
    python3 model/loop.py plot RUN PNG      the lock transient of a finished run folder, as a PNG
    python3 model/loop.py main [CORNER]     `make lock-plot`: runs bench loop through `signoff sim` at
                                            CORNER (tt), plots the run to docs/plots/lock_CORNER.png and
                                            prints the verdict; exits non-zero only when the loop did
                                            not lock or its run failed (other rows: signoff's table)

Bench `loop` runs the corner's whole transistor deck (spice/pll_core.spice, every leaf cell on
transistors) at N f_ref, from preset codes and vctrl with a phase error. One modulus N runs through
the whole bench (ring band and code, the dividers' nsel, the model's parameters, the target N f_ref):
N = 12 (6 GHz), or N_DIV from `signoff sim ... --at n_div=8` (or 10; $SIGNOFF_N_DIV, review L-7);
`make loop-modes` runs N = 8 and 10 (model/loop_modes.py). CI runs N = 12.
  1. operating point (benches/spur.py lock_point(), measured here on the ring at this corner): the
     band and pump code from the logic's own rule, model/rule.py search(f_of, N, vdd), on the ring's
     frequencies (ringtune.table(): the 20 of its points that the search reads, in two runs);
     the 4-bit code (icp0..icp3, (code + 1) x 2.5 uA) comes from the counted gain over vlo..vhi, as
     the logic computes it (review R-4); vctrl0 is the N f_ref vctrl of that band, interpolated between
     ring points 15 mV apart; kvco_ghz_per_v is the ring's gain there;
  2. the run starts in standby (uic): vdd up, pll_bias and the pump's references at their standby
     operating point (bias_state(): an operating point of pll_bias and pll_cp alone, pump_en low,
     written into the deck as .ic; started from zero instead, the bias and the pump's mirrors took
     60-150 ns to settle and the pump gave no current in the first cycles: note 63), vctrl0 on both
     filter capacitors, the ring stopped, the dividers in reset, everything else from zero;
  3. it wakes the loop as the logic does, with the ring started RING_START_PS after the wake edge on
     purpose: div_rst_n first, ring_en RING_START_PS after a reference rising edge, pump_en on the
     next falling edge (both detector inputs low); vctrl starts at vctrl0 on both filter capacitors
     (the node between pll_lf's R and C1 is xlf.vr). The first divided edge then lags its reference
     edge by RING_START_PS plus the ring's start-up and the dividers' delay (PHASE_PS = 100 ps in CI);
     `--at ring_start_ps=-520` ($SIGNOFF_RING_START_PS) starts the ring before the wake edge, so that
     the divided edge leads (review L-2, at ss by about 300 ps); the bench fails if the initial phase
     error is under MIN_PHASE0_PS either way (figure phase0_ps);
  4. it runs RUN_NS of transient (trap, at most 1/50 of an N f_ref cycle a step) and reads the
     reference and divided edges and the lock window's output inwin.
RUN_NS: see its comment (settling time at the slowest of tt, ss, ff with margin; docs/notes/142).

Phase error of a reference cycle: the divided rising edge nearest a reference rising edge, less it
(both at vdd/2; positive when the divided clock lags), for each reference edge after pump enable.

How lock is decided (figure `locked`): 1 only when, over the last LAST = 20 reference cycles, the
divided count equals the reference count, every divided edge pairs with a reference edge within half a
period, the phase error has settled (its spread over those cycles is at most SETTLED_PP_PS, and vctrl
moved by at most SETTLED_DV over them), and the lock window reads in (inwin above vdd/2) in each of
the last K_LOCK = 16 reference cycles, as the RTL's lock detector needs K = 16 consecutive in-window
cycles: pll_lockwin sets inwin on a reference edge and holds it for the cycle, so it is read half a
period after each of the last 16 reference edges (the value the logic samples on the next edge).
`settle_ns` is the time from pump enable to the first reference edge after which the phase error
stays within SETTLE_BAND_PS of its final value (the mean of the last 20 cycles; phase_final_ps);
`djcc_pp_ps` is the peak-to-peak cycle-to-cycle jitter of clkout over the last 20 reference cycles of
the noiseless loop.

Model against transistors (figure `model_err_pct`, rows model_agreement): the behavioural loop
(model/beh.py step_response()) runs from the same start: the same preset vctrl0 on both filter
capacitors and the same initial phase error (the transistor loop's first cycle, phase0_ps), with its
parameters measured on transistors at this corner for this band and code (model/blocks.py
loop_params()), for as long as the transistor run lasts after pump enable. Cycle k = 0 is each run's
first reference edge after pump enable (its phase error the initial one). With e_tr(k) and e_beh(k) the
two phase-error trajectories, each less its own final value (the mean of its last 20 cycles):
    model_err_pct = 100 x max over k = 0 .. k_settle of |e_tr(k) - e_beh(k)| / |e_tr(0)|
where k_settle is the transistor loop's settling cycle (settle_ns above): the largest gap, cycle by
cycle, as a share of the initial step, until the transistor loop settles. Both trajectories go to
compare.csv in the run folder. The behavioural loop's own settling is logged.
"""

import csv
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import numpy as np  # noqa: E402

import opcheck  # noqa: E402
import pllsim  # noqa: E402
import spur  # noqa: E402  (lock_point: band, code and vctrl as the logic picks them, on the ring)

F_REF = 500e6
T_REF = 1 / F_REF
# the modulus: 12 unless signoff sim's --at n_div=8 or 10 sets it (review L-7)
N_DIV = int(float(os.environ.get("SIGNOFF_N_DIV", "12")))
NSEL_OF = {8: 0, 10: 1, 12: 2}   # pll_div456: 0 -> /4, 1 -> /5, 2 -> /6, after pll_div2
NSEL = NSEL_OF.get(N_DIV)
F_TARGET = F_REF * N_DIV
# step cap: 1/50 of the fastest target's cycle at every modulus (4 ps at N = 10 stopped, note 154)
T_STEP_PS = 1e12 / (F_REF * 12) / 50
PHASE_PS = 100         # the ring starts this late after the wake edge, on top of its start-up delay
# ring_en's delay after the wake edge (ps): PHASE_PS unless --at ring_start_ps=X sets it (review L-2)
RING_START_PS = float(os.environ.get("SIGNOFF_RING_START_PS", PHASE_PS))
MIN_PHASE0_PS = 200    # the run must start with at least this phase error
RUN_NS = 300           # transient length: settling (at most 195 ns) + 5.5 + 40 judged, note 142
T_REF0 = 0.5e-9        # the reference's first rising edge (mid-swing)
T_WAKE = T_REF0 + 4e-9  # reference rising edge at which ring_en rises (plus PHASE_PS)
T_PUMP = T_WAKE + T_REF / 2   # pump_en rises on the next falling edge
SETTLED_PP_PS = 5.0
SETTLED_DV = 1e-3
SETTLE_BAND_PS = 5.0
LAST = 20
K_LOCK = 16            # the RTL's lock detector: K consecutive in-window cycles


BIAS_AIDS = ["rshunt=1e10 gminsteps=0", "rshunt=1e9 gminsteps=0", "rshunt=1e10 noopiter"]


def bias_state(corner, code, vc0):
    """Node voltages of pll_bias and pll_cp in standby (bias on, pump_en low, detector in reset, the
    pump's output at vc0), from an operating point of those two cells alone: {node in pll_core: V}.
    The kit's operating point needs a shunt of 10 GOhm a node here (as in benches/pfdcp.py); the
    solver aids are tried in turn, and so they are when the point is not a true one (opcheck.fault():
    a node outside 0..vdd, internal nodes included, or a value that is not a number; the whole point
    is put on file, op.txt, docs/notes/76-op-false-point-benches.md)."""
    vdd = corner.vdd
    c = ["%g" % (vdd if (code >> i) & 1 else 0.0) for i in range(4)]
    body = f"""
.options AID
vdd vdd 0 {{vdd}}
vbe bias_en 0 {{vdd}}
vpe pump_en 0 0
vup up 0 0
vdn dn 0 0
vc0 icp0 0 {c[0]}
vc1 icp1 0 {c[1]}
vc2 icp2 0 {c[2]}
vc3 icp3 0 {c[3]}
xbias vdd 0 bias_en ibias vlo vmid vhi pll_bias
xcp vdd 0 up dn icp0 icp1 icp2 icp3 pump_en ibias vctrl pll_cp
cw_ibias ibias 0 {{1f*wire}}
vh vctrl 0 {vc0:.6g}
.control
op
print all
set wr_vecnames
set wr_singlescale
wrdata op.txt all
.endc
"""
    err = None
    for aid in BIAS_AIDS:
        (corner.dir / "loop_bias" / "op.txt").unlink(missing_ok=True)
        try:
            values, folder = pllsim.run(corner, "loop_bias", body.replace("AID", aid),
                                        need=("ibias", "vlo", "vhi"))
        except pllsim.SimError as e:
            pllsim.log("loop_bias: failed with '%s' (%s), next solver aid" % (aid, str(e)[:160]))
            err = e
            continue
        why = opcheck.fault(opcheck.read_op(folder / "op.txt"), 0.0, vdd)
        if why is None:
            break
        pllsim.log("loop_bias: false operating point with '%s', not used: %s; next solver aid"
                   % (aid, why))
        err = pllsim.SimError("loop_bias: false operating point with '%s': %s" % (aid, why))
    else:
        raise err
    state = {}
    for k, v in values.items():
        if k.startswith("xbias.") or k.startswith("xcp.") or k in ("ibias", "vlo", "vmid", "vhi"):
            if not np.isfinite(v):
                raise pllsim.SimError("loop_bias: %s = %g" % (k, v))
            state["xcore." + k] = v
    pllsim.log("loop %s: standby state of bias and pump: ibias %.4f V, vlo %.4f V, vhi %.4f V, %d nodes"
               % (corner.name, values["ibias"], values["vlo"], values["vhi"], len(state)))
    return state


def deck(corner, band, code, vc0, state):
    vdd = corner.vdd
    bits = lambda val, n: ["%g" % (vdd if (val >> i) & 1 else 0.0) for i in range(n)]
    b = bits(band, 4)
    c = bits(code, 4)
    s = bits(NSEL, 2)
    t_ring = T_WAKE + RING_START_PS * 1e-12
    t_pump = T_WAKE + T_REF / 2
    ics = "\n".join(".ic v(%s)=%.6g" % (k, v) for k, v in sorted(state.items()))
    # With uic a node without .ic starts at 0 V: vdd and every net held by a dc source are preset at
    # their level too, or each capacitor from a preset node to vdd kicks that node by vdd at the first
    # step (the pump's source gate was knocked off for three cycles at ss: docs/notes/65).
    held = {"vdd": vdd, "bias_en": vdd, "obuf_en": vdd, "clamp0": 0.0, "clamp1": 0.0}
    held.update({"band%d" % i: float(b[i]) for i in range(4)})
    held.update({"icp%d" % i: float(c[i]) for i in range(4)})
    held.update({"nsel%d" % i: float(s[i]) for i in range(2)})
    ics += "\n" + "\n".join(".ic v(%s)=%.6g" % (k, v) for k, v in held.items())
    t_chk = t_pump - 20e-12
    return f"""
.include {ROOT / 'spice' / 'pll_core.spice'}
.include {ROOT / 'spice' / 'pll_clkroot.spice'}
.options method=trap
* the run starts (uic) in standby: vdd up, the bias and the pump's references at their standby
* operating point (bias_state(), .ic below), vctrl on both filter capacitors, the rest from zero
vdd vdd 0 dc {{vdd}}
* 500 MHz reference, 20 ps edges, first rising edge at 0.5 ns (mid-swing)
vref refin 0 pulse({pllsim.clock_pulse(corner, "ref", T_REF0, T_REF)})
* review L-8: vref is the board's source; ref reaches pll_core through its on-chip buffer of kit cells
* (spice/pll_refbuf.spice; ref's 1 fF of wire is pll_core's), the source earlier by the buffer's delay
* at this corner (pllsim.driver_delays()), so ref still rises through vdd/2 at T_REF0
.include {ROOT / 'spice' / 'pll_refbuf.spice'}
xrefbuf vdd 0 refin ref pll_refbuf
.ic v(xrefbuf.an)={vdd:.6g}
vbias bias_en 0 dc {{vdd}}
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
{ics}
.control
set noaskquit
save v(ref) v(fdiv) v(vctrl) v(clkout) v(inwin) v(xcore.xcp.vp) v(xcore.ibias)
tran 1p {RUN_NS}n 0 {T_STEP_PS:.4g}p uic
meas tran vp_wake find v(xcore.xcp.vp) at={t_chk:.6g}
meas tran ibias_wake find v(xcore.ibias) at={t_chk:.6g}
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
    # the lock window, read half a period after each of the last K_LOCK reference edges that have
    # that half period inside the run
    tw = tr[tr + 0.5 * T_REF <= t_end][-K_LOCK:]
    win = np.interp(tw + 0.5 * T_REF, t, inwin) > vdd / 2
    n_in = int(np.sum(win)) if len(tw) == K_LOCK else 0
    res.update(n_ref=n_ref, n_div=n_div, pp_ps=pp, dv=dv, final_ps=final * 1e12,
               phase0_ps=float(phase[0]) * 1e12, inwin_last=n_in)
    res["locked"] = int(n_ref == LAST and n_div == LAST and paired and pp <= SETTLED_PP_PS
                        and dv <= SETTLED_DV and n_in == K_LOCK)
    out = np.where(np.abs(phase - final) > SETTLE_BAND_PS * 1e-12)[0]
    k = out[-1] + 1 if len(out) else 0
    res["k_settle"] = int(min(k, len(t_ph) - 1))
    res["settle_ns"] = (t_ph[k] - t_pump) * 1e9 if k < len(t_ph) else (t_end - t_pump) * 1e9
    # cycle-to-cycle jitter of the output over the last 20 reference cycles
    per = np.diff(tc[tc > w0])
    res["djcc_pp_ps"] = float(np.ptp(np.diff(per))) * 1e12 if len(per) > 3 else float("nan")
    return res


def compare_model(corner, lp, r, folder):
    """model_err_pct (see the module's docstring), or None when the model's functions are not there
    yet (said on standard error; the row then reads not measured)."""
    try:
        import blocks
        import beh
        loop_params, step_response = blocks.loop_params, beh.step_response
    except (ImportError, AttributeError) as err:
        pllsim.log("loop %s: model comparison not run: %s" % (corner.name, err))
        return None
    params = loop_params(corner, lp["band"], lp["code"], "loop_params", n_div=N_DIV)
    pllsim.log("loop %s: model parameters %s" % (corner.name, {k: v for k, v in params.items()
                                                               if not callable(v)}))
    t_ns = (r["t_ph"][-1] - r["t_ph"][0]) * 1e9 + 2 * T_REF * 1e9 + 1.0
    phase0 = float(r["phase"][0])
    tb, pb = step_response(params, phase0, lp["vctrl"], t_ns, folder / "beh_step")
    tb, pb = np.asarray(tb), np.asarray(pb)
    tr_ph = r["phase"]
    if len(pb) < LAST + 1 or not np.all(np.isfinite(pb)):
        raise pllsim.SimError("behavioural loop: %d cycles, or an unpaired edge" % len(pb))
    e_tr = tr_ph - np.mean(tr_ph[-LAST:])
    e_beh = pb - np.mean(pb[-LAST:])
    k1 = r["k_settle"]
    if len(e_beh) <= k1:
        raise pllsim.SimError("behavioural loop: %d cycles, the transistor loop settled at cycle %d"
                              % (len(e_beh), k1))
    gap = np.abs(e_tr[:k1 + 1] - e_beh[:k1 + 1])
    step = abs(e_tr[0])
    err = 100 * float(np.max(gap)) / step
    kb = np.where(np.abs(e_beh) > SETTLE_BAND_PS * 1e-12)[0]
    pllsim.log("loop %s: behavioural loop from %.2f ps (transistors %.2f ps): final %.2f ps, settled "
               "at cycle %d (transistors %d); largest gap %.2f ps at cycle %d, over a step of %.2f ps"
               % (corner.name, pb[0] * 1e12, phase0 * 1e12, np.mean(pb[-LAST:]) * 1e12,
                  (kb[-1] + 1) if len(kb) else 0, k1, np.max(gap) * 1e12, int(np.argmax(gap)),
                  step * 1e12))
    with open(folder / "compare.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["cycle", "t_ns", "phase_tr_ps", "phase_beh_ps"])
        for k in range(min(len(tr_ph), len(pb))):
            w.writerow([k, "%.4f" % (r["t_ph"][k] * 1e9), "%.3f" % (tr_ph[k] * 1e12),
                        "%.3f" % (pb[k] * 1e12)])
    return err


def bench_loop(corner):
    if NSEL is None:
        raise pllsim.SimError("loop: N = %d; the dividers give 8, 10 or 12" % N_DIV)
    pllsim.log("loop %s: N %d (nsel %d), target %.3f GHz, ring_en %+.0f ps after the wake edge"
               % (corner.name, N_DIV, NSEL, F_TARGET / 1e9, RING_START_PS))
    lp = spur.lock_point(corner, F_TARGET, N_DIV, name="loop_ring")
    band, code, vc0 = lp["band"], lp["code"], lp["vctrl"]
    pllsim.log("loop %s: band %d, code %d (%.1f uA at rfac 1), vctrl0 %.4f V, K at lock %.2f GHz/V, "
               "counted %.2f GHz/V" % (corner.name, band, code, (code + 1) * 2.5, vc0,
                                       lp["kvco_local"] / 1e9, lp["kvco"] / 1e9))
    state = bias_state(corner, code, vc0)
    vals, folder = pllsim.run(corner, "loop", deck(corner, band, code, vc0, state),
                              need=("vp_wake", "ibias_wake"))
    # The standby start must hold until the wake: the pump's source gate and ibias within 5 mV of
    # their operating point just before pump_en (docs/notes/65).
    for key, node in (("vp_wake", "xcore.xcp.vp"), ("ibias_wake", "xcore.ibias")):
        if node in state and abs(vals[key] - state[node]) > 5e-3:
            raise pllsim.SimError("loop: %s is %.4f V at the wake, %.4f V in the standby state"
                                  % (node, vals[key], state[node]))
    r = analyse(folder, corner.vdd, T_PUMP)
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
    pllsim.figure("kvco_ghz_per_v", lp["kvco_local"] / 1e9)
    if "settle_ns" in r:
        err = compare_model(corner, lp, r, folder)
        if err is not None:
            pllsim.figure("model_err_pct", err, "%.3f")


def plot(run, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    run = Path(run)
    rows = list(csv.DictReader(open(run / "phase.csv")))
    if not rows:
        raise SystemExit("plot: %s/phase.csv holds no cycle" % run)
    t = [float(r["t_ns"]) for r in rows]
    fig, ax = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    ax[0].plot(t, [float(r["phase_ps"]) for r in rows], ".-", ms=2, lw=0.6, label="transistors")
    if (run / "compare.csv").is_file():
        cmp_rows = list(csv.DictReader(open(run / "compare.csv")))
        ax[0].plot([float(r["t_ns"]) for r in cmp_rows], [float(r["phase_beh_ps"]) for r in cmp_rows],
                   "-", lw=0.8, label="behavioural model, same start")
        ax[0].legend(fontsize=7)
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


def run_main(corner="tt"):
    """`make lock-plot`: bench loop through signoff sim, the plot, the verdict. Exit 0 only when the
    transistor loop locked; signoff sim's own exit (1 also when another row of the bench misses) is
    reported, not passed on."""
    out = "build/signoff/pll.sim.loop"
    proc = subprocess.run(["signoff", "sim", "signoff/pll.toml", "loop", "--corner", corner],
                          cwd=ROOT)
    run_dir = ROOT / out / "spec" / "loop" / corner
    logf = run_dir / "command.log"
    text = logf.read_text(errors="replace") if logf.is_file() else ""
    figs = dict(re.findall(r"(?m)^([a-z_0-9]+) = ([-+0-9.eEnaif]+)\s*$", text))
    png = ROOT / "docs" / "plots" / ("lock_%s.png" % corner)
    if (run_dir / "loop" / "phase.csv").is_file():
        plot(run_dir / "loop", png)
        print("lock transient: %s" % png.relative_to(ROOT))
    print("signoff sim exit %d; figures: %s" % (proc.returncode,
                                                ", ".join("%s=%s" % kv for kv in figs.items())))
    if figs.get("locked") == "1":
        print("loop %s: LOCKED (settled in %s ns from %s ps)" % (corner, figs.get("settle_ns"),
                                                               figs.get("phase0_ps")))
        return 0
    print("loop %s: NOT LOCKED or the run failed (see %s)" % (corner, logf.relative_to(ROOT)))
    return 1


def main(argv):
    if len(argv) >= 2 and argv[1] == "loop":
        pllsim.main(bench_loop)
    elif len(argv) >= 2 and argv[1] == "model":
        import modelbench  # the model bench: block stage on transistors, then the model (model/modelbench.py)
        pllsim.main(modelbench.bench_model)
    elif len(argv) == 4 and argv[1] == "plot":
        plot(argv[2], argv[3])
    elif len(argv) in (2, 3) and argv[1] == "main":
        sys.exit(run_main(argv[2] if len(argv) == 3 else "tt"))
    else:
        raise SystemExit("usage: loop.py loop | loop.py model | loop.py plot RUN_FOLDER PNG | "
                         "loop.py main [CORNER]")


if __name__ == "__main__":
    main(sys.argv)

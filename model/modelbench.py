"""Bench `model` of signoff/pll.toml (`python3 model/loop.py model`): block stage, then the model.

1. Block stage, on transistors at the corner ($SIGNOFF_HEADER, $SIGNOFF_NETLIST; model/blocks.py):
   - ring: f of the 16 bands at 0.25 V, vlo, vmid, vhi, 0.45 V (benches/ringtune.py table(), each point
     measured when read); model/rule.py lockable() gives every (N, band, code) the logic can pick; each
     such band's lock vctrl and gain K_vco there from the table's three measured voltages nearest it
     (blocks.lock_point(); only those three of the band's outer points are measured);
   - pump: source and sink current at every (N, band, code) of lockable(), iout held at that band's
     own lock vctrl (blocks.pump_points(), one run: review L-5), and at the 6 GHz code and lock vctrl;
     the leakage on vctrl in standby (pump off, clamps off, ring stopped, bias on) at 0.25 ... 0.45 V;
   - detector (pll_pfd + pll_cp + pll_bias at the 6 GHz code and vctrl, periodic inputs at 0 and
     +-200 ps, ref and fb each through its driver, review L-8): ref -> up, fdiv -> dn from the driven
     inputs, overlap, re-arm time (the detector's part of the dead time; bench pfdcp holds the whole
     dead time near a full period), net charge per cycle;
   - wake (spice/pll_core.spice, ref through its buffer, vctrl held at the 6 GHz lock vctrl, N = 12):
     from the standby operating point, three reference cycles in the logic's order (the clamp none,
     ring_en and pump_en each at the bound of flow/constraint.sdc after its reference edge,
     blocks.RING_EN_DELAY and PUMP_EN_DELAY): wake_offset_ps (first fdiv rise minus its reference edge
     at pll_core's ref), pump charge per cycle, the divider's delay from the ring's edge to fdiv;
   - dividers (benches/divider.py's decks at its 1 ps step cap): N = 8, 10, 12 at the
     operating points (4, 5, 6 GHz) and at the fastest ring (band 15 at vdd), wrong moduli over three
     reference periods: div_errors (bench divider holds the slowest ring);
   - lock window (pll_pfd + pll_lockwin): the phase at which it reads out, both signs, and tau_ld.
   Block-stage checks, each failing a figure when it fails (never a silent pass):
     no band can lock a target -> bw_min_mhz = 0, bw_max_mhz = 999, pm_min_deg = 0;
     a pump current at a code used that is not positive, or source and sink apart by more than 20 %,
     or the detector-pump charge at +-200 ps (less that at 0) off I_cp x phi by more than 20 %
     -> pm_min_deg = 0 (the loop's gain is not what the model assumes);
     the first wake cycle's pump charge of the wrong sign for the first cycle's phase error
     -> relock_cycles = 999; div_errors > 0 -> relock_cycles = 999 (the relock model's divider is ideal).
2. The model:
   - for each (N, band, code) of lockable(): the sampled loop (model/sampled.py) with I_cp the mean of
     the measured source and sink current at that code and that band's lock vctrl, K_vco of that band
     near its lock vctrl,
     R, C1, C2 of pll_lf at the corner (rfac, cfac), tau = divider delay + fdiv -> dn, the hold over
     T_ref: bw_min_mhz, bw_max_mhz, pm_min_deg;
   - relock (model/relock.py) at the 6 GHz band and code the logic picks, after 10 us of standby with
     the measured leakage and with it of the other sign, the wake offset measured above, lock from the
     RTL's pll_lockdet (d_cosim, Icarus) on a lock window at the widths where pll_lockwin reads out:
     relock_cycles, the worse of the two; forced to +-2 nA (DR-7), logged with the phase error at the
     lock flag's rise;
   - rj_ps from model/noise.py budget() at the 6 GHz band and code (printed only where it exists).
Side by side (docs/notes/133-fault-phase-wall.md): each stage above is a task (benches/pllsim.py's Task) and
at most WORKERS = 8 ngspice (or Icarus) processes run at once, each in its own folder with one thread. The
lock window and the stopped ring's level need no ring table and start at once, beside the table's vmid
chain (docs/notes/134); the ring table's batches after the chain run as three runs side by side
(blocks.SplitTable); after the table every other stage starts and waits inside for what it needs (noise
for the pump's currents, its kicked transients side by side; each of the four relock cases for pump,
leakage, detector, wake and lock window). A free slot goes to the waiting run
of the lowest P_* priority: the ring table, then the longest chains after it. The decks are the ones the
stages gave one at a time, and the log is printed stage by stage in the order above whatever finishes
first; each stage's CPU-s line sums its own runs (wait4), the last line all child processes.
Figures: bw_min_mhz, bw_max_mhz, pm_min_deg, relock_cycles, rj_ps, l_ring_1mhz_dbc (the free ring's
phase noise at 1 MHz from the same budget), div_errors, wake_offset_ps,
dr1_fast_out_cycles and dr1_in_window_cycles (DR-1's model case, model/dr1case.py: the relock loop
woken 5 % fast, run until lock rises; the cycles counted toward lock while beyond the window, and the
cycles inside the window up to lock's rise), and for information kvco_min_ghz_per_v, kvco_max_ghz_per_v, icp_min_ua, icp_max_ua, leak_max_na, tau_ld_ps,
overlap_ps, rearm_ps, droop_max_mv, leak_lock_na (the standby leakage into vctrl at the 6 GHz lock vctrl,
signed: positive raises vctrl).
"""

import json
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import numpy as np  # noqa: E402

import blocks  # noqa: E402
import divider  # noqa: E402
import pllsim  # noqa: E402
import relock  # noqa: E402
import dr1case  # noqa: E402  (DR-1's model case)
import rule  # noqa: E402
import sampled  # noqa: E402
from pllsim import figure, log  # noqa: E402

NSEL = {8: 0, 10: 1, 12: 2}
LEAK_POINTS = (0.25, 0.30, 0.35, 0.40, 0.45)
FORCED_LEAK = 2e-9
MATCH_MAX = 0.20


# ngspice (and Icarus) processes at once: a fixed count (benches/pllsim.py's worker slots)
WORKERS = 8
# Priorities of the stages for a free slot, lower first: the ring table (and the lock window, which runs
# beside its first run), then the longest chains after the table (pump currents -> noise, about two
# thirds of the bench's wall time; wake -> relock), the dividers last.
P_RING, P_LOCKWIN, P_PUMP, P_NOISE, P_WAKE, P_DET, P_LEAK, P_RELOCK, P_DIV_MAX, P_DIV_OPS = range(10)


def cpu_s():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def bench_model(corner):
    vdd = corner.vdd
    t_start = cpu_s()
    Task = pllsim.Task
    pllsim.set_workers(WORKERS)

    def stage(tag, *tasks):
        """Prints the stage's log (its tasks' lines, in order) and the CPU-s of its ngspice (and Icarus)
        runs."""
        for t in tasks:
            t.emit()
        log("model %s: %s %.0f CPU-s" % (corner.name, tag, sum(t.cpu for t in tasks)))
    log("model %s: vdd %g V, %g C, rfac %g, cfac %g, wire %g"
        % (corner.name, vdd, corner.temp, corner.rfac, corner.cfac, corner.wire))
    r, c1, c2 = blocks.filter_values(corner)
    log("filter %s: R %.0f Ohm, C1 %.3f pF, C2 %.4f pF" % (corner.name, r, c1 * 1e12, c2 * 1e12))

    # ---- block stage: each stage a task, its runs side by side with the others' (WORKERS at once);
    # the log is printed stage by stage in the order below, whatever finishes first
    # the lock window needs no ring table and starts at once, beside the table's vmid chain (one run of
    # about the same length); the dividers at the operating points need none either but run for twice
    # as long, and started here they held a slot that the table's next batch waited for (docs/notes/133)
    t_lw = Task(blocks.lockwin, corner, prio=P_LOCKWIN)
    # the stopped ring's level (one short run, no table) takes a slot beside them
    t_high = Task(divider.stop_level, corner, prio=P_DIV_OPS)

    def ring_stage():
        f_of = blocks.ring_table(corner)
        lk, picks = f_of.resolve(lambda f: (rule.lockable(f, vdd),
                                            {n: rule.search(f, n, vdd) for n in (8, 10, 12)}))
        # the three voltages of each lockable band that its lock point's parabola reads (blocks.lock_levels()),
        # in one batch
        targets = sorted({(x["band"], x["n_div"] * rule.F_REF) for x in lk})
        levels = f_of.resolve(lambda t: [(b, v) for b, f in targets for v in blocks.lock_levels(t, b, f)[1]])
        f_of.fetch(levels)
        f_of.log_cost()
        blocks.log_ring(corner, f_of)
        for x in lk:
            log("lockable %s: N %d band %d code %d (counts %d..%d, dcount %d, counted K %.2f GHz/V)%s"
                % (corner.name, x["n_div"], x["band"], x["code"], x["clo"], x["chi"], x["dcount"],
                   x["kvco"] / 1e9, "  <- the logic's pick" if x["picked"] else ""))
        for n, p in picks.items():
            if p is None:
                log("CHECK FAILED %s: the band search fails for N = %d" % (corner.name, n))
        loc = {}
        for band, f in targets:
            loc[(band, f)] = blocks.lock_point(f_of, band, f)
            log("ring %s band %d: %.3f GHz at %.4f V, K %.3f GHz/V there (measured points %s)"
                % (corner.name, band, f / 1e9, loc[(band, f)][0], loc[(band, f)][1] / 1e9,
                   ", ".join("%.3f V %.4f GHz" % (v, x / 1e9) for (b, v), x in sorted(f_of.freq.items())
                             if b == band)))
        return f_of, lk, picks, loc

    t_ring = Task(ring_stage, prio=P_RING)
    stage("ring table", t_ring)
    f_of, lk, picks, loc = t_ring.result()
    p12 = picks[12]
    if p12 is not None:
        v6 = loc[(p12["band"], 12 * rule.F_REF)][0]
    else:
        v6 = rule.VMID_FRAC * vdd
    det_code = p12["code"] if p12 else 0
    # the pump at each lockable band's own code and lock vctrl, and at the 6 GHz code and vctrl (L-5)
    pump_at = [(x["code"], loc[(x["band"], x["n_div"] * rule.F_REF)][0]) for x in lk] + [(det_code, v6)]
    # every stage after the ring table starts now; each waits inside for what it needs
    t_cur = Task(blocks.pump_points, corner, pump_at, prio=P_PUMP)
    t_leak = Task(blocks.leakage, corner, LEAK_POINTS, "pump_leak", prio=P_LEAK)
    t_det = Task(blocks.detector, corner, det_code, v6, prio=P_DET)
    t_wake = Task(blocks.wake, corner, p12["band"], p12["code"], NSEL[12], 12, v6, prio=P_WAKE) if p12 else None
    t_dops = Task(lambda: blocks.dividers_ops(corner, t_high.result()), prio=P_DIV_OPS)
    t_dmax_f = Task(divider.ring_freq, corner, "div_ring_max", 15, corner.vdd, divider.FMAX_GUESS_GHZ,
                    prio=P_DIV_MAX)
    t_dmax = Task(lambda: blocks.dividers_max(corner, t_dmax_f.result(), t_high.result()), prio=P_DIV_MAX)

    # random jitter: model/noise.py budget() at the 6 GHz band and code, once the pump's currents are in
    try:
        import noise  # noqa: E402  (model/noise.py, the noise engineer's budget)
    except ImportError:
        noise = None
    t_noise = None
    if noise is not None and hasattr(noise, "budget") and p12 is not None:
        def noise_stage():
            band, code = p12["band"], p12["code"]
            v_l, kv = loc[(band, 12 * rule.F_REF)][:2]
            cur = t_cur.result()
            icp = 0.5 * (cur[(code, v_l)][0] + cur[(code, v_l)][1])
            res = noise.budget(corner, band, v_l, kv, icp, 12)
            (corner.dir / "noise.json").write_text(json.dumps(res))   # make plots
            return res
        t_noise = Task(noise_stage, prio=P_NOISE)

    # relock at the 6 GHz band and code, four leakage cases side by side, once their inputs are in
    t_relock, t_dr1 = [], None
    if p12 is not None:
        band, code = p12["band"], p12["code"]
        v_l, kv = loc[(band, 12 * rule.F_REF)][:2]

        def relock_inputs():
            cur, det, wk = t_cur.result(), t_det.result(), t_wake.result()
            phi_pos, phi_neg, _tau_ld = t_lw.result()
            params = dict(vdd=vdd, n_div=12, kvco=kv, v_lock=v_l, icp_up=cur[(code, v_l)][0],
                          icp_dn=cur[(code, v_l)][1],
                          r=r, c1=c1, c2=c2, t_ref_up=det["ref_up"], t_fb_dn=det["fb_dn"],
                          overlap=det["overlap"], t_div=wk["t_div"], pump_en_delay=blocks.PUMP_EN_DELAY)
            return params, wk["offsets"][0], phi_pos, phi_neg, phi_pos + det["overlap"], phi_neg + det["overlap"]

        def relock_case(k):
            params, offset, _pp, _pn, tau_up, tau_dn = relock_inputs()
            leak = t_leak.result()
            lki = [leak, [(v, -i) for v, i in leak], [(v, FORCED_LEAK) for v in LEAK_POINTS],
                   [(v, -FORCED_LEAK) for v in LEAK_POINTS]][k]
            return relock.relock(params, lki, offset, tau_up, tau_dn, corner.dir / ("relock%d" % k))
        t_relock = [Task(relock_case, k, prio=P_RELOCK) for k in range(4)]

        # DR-1's model case: the same loop woken 5 % fast keeps lock low while beyond the window
        def dr1_case():
            params, offset, phi_pos, phi_neg, tau_up, tau_dn = relock_inputs()
            return dr1case.fast_start(params, offset, tau_up, tau_dn, phi_pos, phi_neg, corner.dir / "dr1_fast",
                                      corner.name)
        t_dr1 = Task(dr1_case, prio=P_RELOCK)

    stage("pump and leakage", t_cur, t_leak)
    cur, leak = t_cur.result(), t_leak.result()
    stage("detector", t_det)
    det = t_det.result()
    wk = None
    if t_wake is not None:
        stage("wake", t_wake)
        wk = t_wake.result()
    else:
        log("model %s: wake 0 CPU-s" % corner.name)
    stage("dividers", t_high, t_dmax_f, t_dops, t_dmax)
    div_errors = t_dops.result() + t_dmax.result()
    stage("lock window", t_lw)
    phi_pos, phi_neg, tau_ld = t_lw.result()
    block = [t_ring, t_cur, t_leak, t_det, t_high, t_dmax_f, t_dops, t_dmax, t_lw] + ([t_wake] if t_wake else [])
    log("block stage %s: %.0f CPU-s" % (corner.name, sum(t.cpu for t in block)))

    # block-stage checks
    pump_ok = True
    for (c, v), (iu, idn) in sorted(cur.items()):
        if not (iu > 0 and idn > 0) or abs(iu - idn) > MATCH_MAX * 0.5 * (iu + idn):
            log("CHECK FAILED %s: pump code %d at %.3f V: source %.3f uA, sink %.3f uA"
                % (corner.name, c, v, iu * 1e6, idn * 1e6))
            pump_ok = False
    # the detector-pump gain at +-200 ps: the net charge less its value at 0 against I_cp x phi
    i_det = 0.5 * (cur[(det_code, v6)][0] + cur[(det_code, v6)][1])
    for phi, q in det["q"].items():
        if phi and abs((q - det["q"][0.0]) / (i_det * phi) - 1) > MATCH_MAX:
            log("CHECK FAILED %s: detector-pump charge %+.3f fC at %+.0f ps, code %d: I_cp x phi = %+.3f fC"
                % (corner.name, q * 1e15, phi * 1e12, det_code, i_det * phi * 1e15))
            pump_ok = False
    wake_ok = wk is not None
    if wk is not None:
        o0, q0 = wk["offsets"][0], wk["q"][1]
        # the first compare is in the cycle after ring_en's edge: fdiv late (o0 > 0) wants up (q > 0)
        if abs(o0) > 20e-12 and (o0 > 0) != (q0 > 0):
            log("CHECK FAILED %s: first wake compare: phase error %+.1f ps, pump charge %+.3f fC (wrong sign)"
                % (corner.name, o0 * 1e12, q0 * 1e15))
            wake_ok = False
    if div_errors:
        log("CHECK FAILED %s: %d wrong divider moduli" % (corner.name, div_errors))

    # ---- the sampled loop for every band the logic can lock
    t_div = wk["t_div"] if wk else blocks.divider_delay(corner, 12 * rule.F_REF, 12)
    tau = t_div + det["fb_dn"]
    log("loop delay %s: divider %.1f ps + fdiv -> dn %.1f ps = %.1f ps" % (corner.name, t_div * 1e12,
                                                                          det["fb_dn"] * 1e12, tau * 1e12))
    bws, pms, kvs, icps = [], [], [], []
    for x in lk:
        n, band, code = x["n_div"], x["band"], x["code"]
        v_l, kv = loc[(band, n * rule.F_REF)][:2]
        icp = 0.5 * (cur[(code, v_l)][0] + cur[(code, v_l)][1])
        res = sampled.analyse(icp, kv, n, r, c1, c2, tau)
        bws.append(res["bw"])
        pms.append(res["pm_deg"])
        kvs.append(kv)
        icps.append(icp)
        log("sampled loop %s N %2d band %2d code %2d: I_cp %.2f uA, K %.3f GHz/V at %.4f V: f_c %.2f MHz, "
            "bw %.2f MHz, pm %.1f deg, peaking %.2f dB%s"
            % (corner.name, n, band, code, icp * 1e6, kv / 1e9, v_l, res["f_c"] / 1e6, res["bw"] / 1e6,
               res["pm_deg"], res["peak_db"], "  (pick)" if x["picked"] else ""))

    # ---- relock at the 6 GHz band and code (the tasks started above), logged case by case
    relock_cycles = None
    droops = []
    if t_relock and wk is not None:
        tags = ["measured", "measured, other sign", "forced +2 nA", "forced -2 nA"]
        worst = 0
        for k, (tag, t) in enumerate(zip(tags, t_relock)):
            t.emit()
            res = t.result()
            droops.append(abs(res["dv"]))
            log("relock %s, %s leakage: %s cycles from the wake edge (droop %+.2f mV), phase error at "
                "the lock flag's rise %.1f ps" % (corner.name, tag, res["cycles"] if res["locked"] else
                                                   ">= %d" % res["cycles"], res["dv"] * 1e3,
                                                   res["pe_at_lock"] * 1e12))
            if k < 2:
                worst = max(worst, res["cycles"])
        relock_cycles = worst
    log("model %s: relock %.0f CPU-s" % (corner.name, sum(t.cpu for t in t_relock)))
    dr1_out = dr1_in = None
    if t_dr1 is not None and wk is not None:
        t_dr1.emit()
        dr1_out, dr1_in = t_dr1.result()
        log("model %s: dr1 case %.0f CPU-s" % (corner.name, t_dr1.cpu))

    # ---- random jitter
    rj = None
    if noise is None or not hasattr(noise, "budget"):
        log("rj_ps: model/noise.py budget() does not exist yet; no figure")
    elif t_noise is not None:
        t_noise.emit()
        nres = t_noise.result()
        rj = nres["rj_ps"]
        log("model %s: ring phase noise L(1 MHz) %.2f dBc/Hz at band %d, flicker corner %s"
            % (corner.name, nres["l_ring_1mhz_dbc"], nres["band"],
               "%.2f MHz" % (nres["flicker_corner_hz"] / 1e6) if nres["flicker_corner_hz"] else "none"))
    log("model %s: noise %.0f CPU-s" % (corner.name, t_noise.cpu if t_noise else 0.0))

    # ---- figures
    if bws and pump_ok:
        figure("bw_min_mhz", min(bws) / 1e6)
        figure("bw_max_mhz", max(bws) / 1e6)
        figure("pm_min_deg", min(pms))
    elif bws:
        figure("bw_min_mhz", min(bws) / 1e6)
        figure("bw_max_mhz", max(bws) / 1e6)
        figure("pm_min_deg", 0.0)
    else:
        log("CHECK FAILED %s: no band can lock 4, 5 or 6 GHz within the window" % corner.name)
        figure("bw_min_mhz", 0.0)
        figure("bw_max_mhz", 999.0)
        figure("pm_min_deg", 0.0)
    if relock_cycles is None or not wake_ok or div_errors:
        figure("relock_cycles", 999, "%d")
    else:
        figure("relock_cycles", relock_cycles, "%d")
    if rj is not None:
        figure("rj_ps", rj)
        figure("l_ring_1mhz_dbc", nres["l_ring_1mhz_dbc"], "%.2f")
    figure("div_errors", div_errors, "%d")
    if dr1_out is not None:
        figure("dr1_fast_out_cycles", dr1_out, "%d")
        figure("dr1_in_window_cycles", dr1_in, "%d")
    if wk is not None:
        figure("wake_offset_ps", wk["offsets"][0] * 1e12, "%.1f")
    if kvs:
        figure("kvco_min_ghz_per_v", min(kvs) / 1e9)
        figure("kvco_max_ghz_per_v", max(kvs) / 1e9)
        figure("icp_min_ua", min(icps) * 1e6)
        figure("icp_max_ua", max(icps) * 1e6)
    figure("leak_max_na", max(abs(i) for _, i in leak) * 1e9)
    figure("leak_lock_na", float(np.interp(v6, [v for v, _ in leak], [i for _, i in leak])) * 1e9)
    figure("tau_ld_ps", tau_ld * 1e12, "%.1f")
    figure("overlap_ps", det["overlap"] * 1e12, "%.1f")
    figure("rearm_ps", det["rearm"] * 1e12, "%.1f")
    if droops:
        figure("droop_max_mv", max(droops[:2]) * 1e3)
    log("model %s: %.0f CPU-s in ngspice" % (corner.name, cpu_s() - t_start))

"""Bench `model` of signoff/pll.toml (`python3 model/loop.py model`): block stage, then the model.

1. Block stage, on transistors at the corner ($SIGNOFF_HEADER, $SIGNOFF_NETLIST; model/blocks.py):
   - ring: f of the 16 bands at 0.25 V, vlo, vmid, vhi, 0.45 V (benches/ringtune.py table(), each point
     measured when read); model/rule.py lockable() gives every (N, band, code) the logic can pick; each
     such band's lock vctrl and gain K_vco there from the table's three measured voltages nearest it
     (blocks.lock_point(); only those three of the band's outer points are measured);
   - pump: source and sink current at every code used (iout held at the 6 GHz lock vctrl); the
     leakage on vctrl in standby (pump off, clamps off, ring stopped, bias on) at 0.25 ... 0.45 V;
   - detector (pll_pfd + pll_cp + pll_bias at the 6 GHz code and vctrl, periodic inputs at 0 and
     +-200 ps): ref -> up, fdiv -> dn, overlap, re-arm time (the detector's part of the dead time;
     bench pfdcp holds the whole dead time near a full period), net charge per cycle;
   - wake (spice/pll_core.spice, vctrl held at the 6 GHz lock vctrl, N = 12): from the standby
     operating point, three reference cycles in the logic's order: wake_offset_ps (first fdiv rise
     minus its reference edge), pump charge per cycle, the divider's delay from the ring's edge to fdiv;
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
     the measured source and sink current at that code, K_vco of that band near its lock vctrl,
     R, C1, C2 of pll_lf at the corner (rfac, cfac), tau = divider delay + fdiv -> dn, the hold over
     T_ref: bw_min_mhz, bw_max_mhz, pm_min_deg;
   - relock (model/relock.py) at the 6 GHz band and code the logic picks, after 10 us of standby with
     the measured leakage and with it of the other sign, the wake offset measured above, lock from the
     RTL's pll_lockdet (d_cosim, Icarus) on a lock window at the widths where pll_lockwin reads out:
     relock_cycles, the worse of the two; forced to +-2 nA (DR-7), logged with the phase error at the
     lock flag's rise;
   - rj_ps from model/noise.py budget() at the 6 GHz band and code (printed only where it exists).
Figures: bw_min_mhz, bw_max_mhz, pm_min_deg, relock_cycles, rj_ps, div_errors, wake_offset_ps, and
for information kvco_min_ghz_per_v, kvco_max_ghz_per_v, icp_min_ua, icp_max_ua, leak_max_na, tau_ld_ps,
overlap_ps, rearm_ps, droop_max_mv, leak_lock_na (the standby leakage into vctrl at the 6 GHz lock vctrl,
signed: positive raises vctrl).
"""

import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import numpy as np  # noqa: E402

import blocks  # noqa: E402
import pllsim  # noqa: E402
import relock  # noqa: E402
import rule  # noqa: E402
import sampled  # noqa: E402
from pllsim import figure, log  # noqa: E402

NSEL = {8: 0, 10: 1, 12: 2}
LEAK_POINTS = (0.25, 0.30, 0.35, 0.40, 0.45)
FORCED_LEAK = 2e-9
MATCH_MAX = 0.20


def cpu_s():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def bench_model(corner):
    vdd = corner.vdd
    t_start = cpu_s()
    t_last = [t_start]

    def stage(tag):
        """Logs the CPU-s of ngspice (and Icarus) since the last stage."""
        now = cpu_s()
        log("model %s: %s %.0f CPU-s" % (corner.name, tag, now - t_last[0]))
        t_last[0] = now
    log("model %s: vdd %g V, %g C, rfac %g, cfac %g, wire %g"
        % (corner.name, vdd, corner.temp, corner.rfac, corner.cfac, corner.wire))
    r, c1, c2 = blocks.filter_values(corner)
    log("filter %s: R %.0f Ohm, C1 %.3f pF, C2 %.4f pF" % (corner.name, r, c1 * 1e12, c2 * 1e12))

    # ---- block stage
    f_of = blocks.ring_table(corner)
    lk, picks = f_of.resolve(lambda f: (rule.lockable(f, vdd), {n: rule.search(f, n, vdd) for n in (8, 10, 12)}))
    # the three voltages of each lockable band that its lock point's parabola reads (blocks.lock_levels())
    # and band 15 at 0.45 V (the guess of the dividers' fastest ring), in one run
    targets = sorted({(x["band"], x["n_div"] * rule.F_REF) for x in lk})
    levels = f_of.resolve(lambda t: [(b, v) for b, f in targets for v in blocks.lock_levels(t, b, f)[1]])
    f_of.fetch(levels + [(15, f_of.vs[4])])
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
    stage("ring table")
    p12 = picks[12]
    if p12 is not None:
        v6 = loc[(p12["band"], 12 * rule.F_REF)][0]
    else:
        v6 = rule.VMID_FRAC * vdd
    codes = sorted({x["code"] for x in lk} | ({p12["code"]} if p12 else set()))
    cur, leak = blocks.pump(corner, codes or [0], v6, leak_points=LEAK_POINTS)
    stage("pump and leakage")
    det = blocks.detector(corner, p12["code"] if p12 else 0, v6)
    stage("detector")
    wk = None
    if p12 is not None:
        wk = blocks.wake(corner, p12["band"], p12["code"], NSEL[12], 12, v6)
    stage("wake")
    div_errors, fmax = blocks.dividers(corner, f_of)
    stage("dividers")
    phi_pos, phi_neg, tau_ld = blocks.lockwin(corner)
    stage("lock window")
    log("block stage %s: %.0f CPU-s" % (corner.name, cpu_s() - t_start))

    # block-stage checks
    pump_ok = True
    for c in codes:
        iu, idn = cur[c]
        if not (iu > 0 and idn > 0) or abs(iu - idn) > MATCH_MAX * 0.5 * (iu + idn):
            log("CHECK FAILED %s: pump code %d: source %.3f uA, sink %.3f uA" % (corner.name, c, iu * 1e6,
                                                                                  idn * 1e6))
            pump_ok = False
    # the detector-pump gain at +-200 ps: the net charge less its value at 0 against I_cp x phi
    det_code = p12["code"] if p12 else 0
    i_det = 0.5 * (cur[det_code][0] + cur[det_code][1])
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
        icp = 0.5 * (cur[code][0] + cur[code][1])
        res = sampled.analyse(icp, kv, n, r, c1, c2, tau)
        bws.append(res["bw"])
        pms.append(res["pm_deg"])
        kvs.append(kv)
        icps.append(icp)
        log("sampled loop %s N %2d band %2d code %2d: I_cp %.2f uA, K %.3f GHz/V at %.4f V: f_c %.2f MHz, "
            "bw %.2f MHz, pm %.1f deg, peaking %.2f dB%s"
            % (corner.name, n, band, code, icp * 1e6, kv / 1e9, v_l, res["f_c"] / 1e6, res["bw"] / 1e6,
               res["pm_deg"], res["peak_db"], "  (pick)" if x["picked"] else ""))

    # ---- relock at the 6 GHz band and code
    relock_cycles = None
    droops = []
    if p12 is not None and wk is not None:
        band, code = p12["band"], p12["code"]
        v_l, kv = loc[(band, 12 * rule.F_REF)][:2]
        params = dict(vdd=vdd, n_div=12, kvco=kv, v_lock=v_l, icp_up=cur[code][0], icp_dn=cur[code][1],
                      r=r, c1=c1, c2=c2, t_ref_up=det["ref_up"], t_fb_dn=det["fb_dn"],
                      overlap=det["overlap"], t_div=t_div)
        tau_up, tau_dn = phi_pos + det["overlap"], phi_neg + det["overlap"]
        cases = [("measured", leak), ("measured, other sign", [(v, -i) for v, i in leak]),
                 ("forced +2 nA", [(v, FORCED_LEAK) for v in LEAK_POINTS]),
                 ("forced -2 nA", [(v, -FORCED_LEAK) for v in LEAK_POINTS])]
        worst = 0
        for k, (tag, lki) in enumerate(cases):
            res = relock.relock(params, lki, wk["offsets"][0], tau_up, tau_dn,
                                corner.dir / ("relock%d" % k))
            droops.append(abs(res["dv"]))
            log("relock %s, %s leakage: %s cycles from the wake edge (droop %+.2f mV), phase error at "
                "the lock flag's rise %.1f ps" % (corner.name, tag, res["cycles"] if res["locked"] else
                                                   ">= %d" % res["cycles"], res["dv"] * 1e3,
                                                   res["pe_at_lock"] * 1e12))
            if k < 2:
                worst = max(worst, res["cycles"])
        relock_cycles = worst
    stage("relock")

    # ---- random jitter
    rj = None
    try:
        import noise  # noqa: E402  (model/noise.py, the noise engineer's budget)
    except ImportError:
        noise = None
    if noise is None or not hasattr(noise, "budget"):
        log("rj_ps: model/noise.py budget() does not exist yet; no figure")
    elif p12 is not None:
        band, code = p12["band"], p12["code"]
        v_l, kv = loc[(band, 12 * rule.F_REF)][:2]
        icp = 0.5 * (cur[code][0] + cur[code][1])
        rj = noise.budget(corner, band, v_l, kv, icp, 12)["rj_ps"]
    stage("noise")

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
    figure("div_errors", div_errors, "%d")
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

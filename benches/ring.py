"""Ring bench: the oscillator's bands over the control window as the logic uses them, the ring's power at
6 GHz, and the bias cell's current and start-up.

Oscillator (pll_vco, loaded as in the loop: pll_div2, pll_obuf with 20 fF, 1 fF x wire on each net between
blocks; benches/ringtune.py's RING with the ring on its own supply source): ringtune's table, one ngspice
run, every band 0..15 at vctrl = 0.25 V, vlo, vmid, vhi (0.4, 0.5, 0.6 vdd) and 0.45 V, 50 steps a cycle
or more. The logic's rule (model/rule.py) runs on that table: lockable() gives every band that can lock
4.0, 5.0 or 6.0 GHz and the pump code the logic gives it, search() the band it picks.
Two more runs: the top band at vctrl = vdd (DR-8), and the 6 GHz point: the band that search() picks
for N = 12 at the vctrl where it runs at 6 GHz (from the table, then one secant step on transistors),
where the ring's own supply current times vdd is the ring's power. clkout's duty cycle and edges
(review L-9) are bench obuf's (benches/obuf.tcl).

Bias (pll_bias): vdd ramps from 0 in 100 ns with en = 1; ibias feeds an nmos diode (the pump's) with
1 fF x wire; each clamp level carries 1 fF x wire. ibias_ua is the diode current at the end of the run,
bias_settle_ns the time from the start of the ramp until the current stays within 1 % of that value.

Figures: f_low_ghz, f_high_ghz (least and greatest frequency of the bands over vctrl 0.25-0.45 V),
overlap_min_pct (adjacent bands at 0.25 and 0.45 V, in % of the narrower), f_max_ghz (top band at vdd),
kvco_min_ghz_per_v, kvco_max_ghz_per_v (counted gain over vlo..vhi, as the logic counts it, over every
lockable band), code_min, code_max (their pump codes), band_spread (top band over bottom band at vmid),
targets_missed (targets 4, 5, 6 GHz that no band can lock), margin_min_pct (least distance of a target to
the window edge f(vlo), f(vhi) of the band the logic picks, in %), ring_power_mw, ibias_ua,
bias_settle_ns. Every band's frequencies go to standard error and to bands.csv (make plots).
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import pllsim  # noqa: E402
import ringtune  # noqa: E402
import rule  # noqa: E402
from pllsim import SimError, figure, log  # noqa: E402

BANDS = list(range(16))
TARGETS = (8, 10, 12)          # moduli: 4.0, 5.0, 6.0 GHz from the 500 MHz reference
F_POWER = 6.0e9

# ringtune's ring, with pll_vco on its own supply source vring (its current is the ring's alone).
RING = ringtune.RING.replace("xvco vdd 0 ", "xvco vddr 0 ") + "vring vddr vdd 0\n"
if "xvco vddr 0 " not in RING:
    raise SystemExit("ring.py: ringtune.RING no longer has 'xvco vdd 0 ...'")

POINT = """
.control
set noaskquit
alter vb0 dc = {b0}
alter vb1 dc = {b1}
alter vb2 dc = {b2}
alter vb3 dc = {b3}
alter vc dc = {vc:.6f}
tran {ts}p {tp}p 0 {ts}p uic
meas tran ta when v(vco)={vh} rise=3 td=0.35n
meas tran tb when v(vco)={vh} rise={rb} td=0.35n
let per = (tb - ta) / {navg}
meas tran iq avg i(vring) from=$&ta to=$&tb
print per
print iq
.endc
"""

BIAS_BODY = """
vdd vdd 0 pwl(0 0 100n {vdd})
vss vss 0 0
XB vdd vss vdd ibias vlo vmid vhi pll_bias
* the pump's nmos diode takes ibias; vm measures its current
vm ibias ibd 0
NDIO ibd ibd vss vss nmos_rvt nfin=2 l=40n asej={2 * 27n * 34n} adej={2 * 27n * 34n} psej={2 * 27n + 68n} pdej={2 * 27n + 68n}
Cwi ibias vss {1f*wire}
Cwl vlo vss {1f*wire}
Cwm vmid vss {1f*wire}
Cwh vhi vss {1f*wire}
.options method=trap
.tran 10p 400n 0 100p uic
.control
run
wrdata bias.txt i(vm) v(vlo) v(vmid) v(vhi) i(vdd)
.endc
"""


def point(corner, name, band, vc, f_fast, n_avg=8):
    """One (band, vctrl) on RING: (frequency Hz, ring supply current A). f_fast: an upper bound on the
    frequency, which sets the step (50 a cycle or more) and, with a lower bound of f_fast / 2, the length."""
    # ps: 10 ps over a whole number, at most 10 ps / ringtune.K_MIN (note 13)
    ts = 10.0 / max(np.ceil(10.0 / (1e12 / f_fast / ringtune.STEPS_A_CYCLE)), ringtune.K_MIN)
    tp = int(np.ceil((350.0 + (n_avg + 4) * 2e12 / f_fast) / 10.0) * 10)     # ps, whole 10 ps (note 10)
    bits = {"b%d" % b: (corner.vdd if (band >> b) & 1 else 0.0) for b in range(4)}
    body = RING + POINT.format(vc=vc, ts="%.6g" % ts, tp=tp, vh=corner.vdd / 2, rb=3 + n_avg, navg=n_avg,
                               **bits)
    values, _ = pllsim.run(corner, name, body, need=["per", "iq"])
    per = values["per"]
    if not per > 0:
        raise SimError("%s: no period" % name)
    if per / (ts * 1e-12) < ringtune.STEPS_A_CYCLE * 0.999:
        raise SimError("%s: %.1f steps a cycle, fewer than %d" % (name, per / (ts * 1e-12),
                                                                    ringtune.STEPS_A_CYCLE))
    return 1.0 / per, -values["iq"]


def bias(corner):
    values, folder = pllsim.run(corner, "bias", BIAS_BODY)
    t, (ib, vl, vm, vh, idd) = pllsim.read_wrdata(folder / "bias.txt")
    ib = -ib if np.mean(ib[-50:]) < 0 else ib
    final = np.mean(ib[t > t[-1] - 20e-9])
    if not final > 0:
        raise SimError("bias: no current into the diode")
    bad = np.where(np.abs(ib - final) > 0.01 * final)[0]
    settle = t[bad[-1] + 1] if len(bad) else 0.0
    if len(bad) and bad[-1] + 1 >= len(t):
        raise SimError("bias: ibias never settles to 1 %")
    pw = -np.mean(idd[t > t[-1] - 20e-9]) * corner.vdd
    log("bias: ibias %.3f uA, settles at %.1f ns from the ramp's start; vlo %.4f vmid %.4f vhi %.4f V "
        "(%.3f %.3f %.3f x vdd); bias power %.1f uW (with the diode's current)"
        % (final * 1e6, settle * 1e9, vl[-1], vm[-1], vh[-1], vl[-1] / corner.vdd, vm[-1] / corner.vdd,
           vh[-1] / corner.vdd, pw * 1e6))
    return final, settle


def main(corner):
    vdd = corner.vdd
    vs = ringtune.levels(vdd)
    v25, vlo, vmid, vhi, v45 = vs
    freq, cur = ringtune.measure_table(corner, "table", RING, supply="vring")
    f_of = ringtune.lookup(freq, vdd)
    g = lambda b, v: f_of(b, v) / 1e9  # noqa: E731
    log("corner %s: vdd %.3f, vlo %.4f, vmid %.4f, vhi %.4f V" % (corner.name, vdd, vlo, vmid, vhi))
    log("band  f(0.25)  f(vlo)   f(vmid)  f(vhi)   f(0.45) GHz   K(vlo..vhi) GHz/V  K/f(vmid) 1/V  "
        "P(vmid) mW")
    bands = []
    for b in BANDS:
        f1, f2, f3, f4, f5 = [g(b, v) for v in vs]
        k = (f4 - f2) / (vhi - vlo)
        bands.append(dict(band=b, lo=min(f1, f5), hi=max(f1, f5), ratio=f5 / f1))
        log("%4d  %7.3f  %7.3f  %7.3f  %7.3f  %7.3f      %6.2f             %.3f          %.3f"
            % (b, f1, f2, f3, f4, f5, k, k / f3, cur[(b, round(vmid, 6))] * vdd * 1e3))
    with open(corner.dir / "bands.csv", "w") as fh:   # for the tuning-curve plot (make plots)
        fh.write("band,f_025_ghz,f_vlo_ghz,f_vhi_ghz,f_045_ghz,f_vmid_ghz\n")
        for b in BANDS:
            fh.write("%d,%s\n" % (b, ",".join("%.5f" % g(b, v) for v in (v25, vlo, vhi, v45, vmid))))
    f_low = min(x["lo"] for x in bands)
    f_high = max(x["hi"] for x in bands)
    mono = all(g(b + 1, v) > g(b, v) for b in range(15) for v in vs)
    log("band order monotonic at every control voltage (higher code, higher frequency): %s" % mono)
    if not mono:
        raise SimError("bands not monotonic: the logic's binary search needs them so")
    overlaps = []
    for a, c in zip(bands, bands[1:]):
        common = min(a["hi"], c["hi"]) - max(a["lo"], c["lo"])
        narrow = min(a["hi"] - a["lo"], c["hi"] - c["lo"])
        overlaps.append(100.0 * common / narrow)
    log("overlap of adjacent bands, %% of the narrower: %s" % " ".join("%.0f" % o for o in overlaps))
    spread = g(15, vmid) / g(0, vmid)

    lock = rule.lockable(f_of, vdd, moduli=TARGETS)
    missed, margins = 0, []
    for n in TARGETS:
        ft = n * rule.F_REF / 1e9
        rows = [x for x in lock if x["n_div"] == n]
        if not any(x["picked"] for x in rows):
            # the nearest any band comes to holding the target: negative
            margins.append(max(min(ft / g(b, vlo) - 1.0, g(b, vhi) / ft - 1.0) for b in BANDS) * 100.0)
        if not rows:
            missed += 1
            log("target %.1f GHz: no band can lock it (count(vlo) <= %d <= count(vhi) nowhere)"
                % (ft, rule.W_FINE))
            continue
        for x in rows:
            b = x["band"]
            m = min(ft / g(b, vlo) - 1.0, g(b, vhi) / ft - 1.0) * 100.0
            if x["picked"]:
                margins.append(m)
            log("target %.1f GHz: band %2d counts %d..%d, dcount %d, K %.2f GHz/V, code %d, margin to the "
                "window edge %.1f %%%s" % (ft, b, x["clo"], x["chi"], x["dcount"], x["kvco"] / 1e9,
                                         x["code"], m, "  (picked)" if x["picked"] else ""))
        if not any(x["picked"] for x in rows):
            missed += 1
            log("target %.1f GHz: lockable bands but the search picks none" % ft)
    if not lock:
        raise SimError("no band can lock any target: no gain or code to report")
    ks = [x["kvco"] / 1e9 for x in lock]
    codes = [x["code"] for x in lock]

    # DR-8: the top band at vctrl = vdd
    fmax, _ = point(corner, "fmax", 15, vdd, 1.6 * 1e9 * g(15, v45))
    log("top band at vctrl = vdd: %.3f GHz" % (fmax / 1e9))

    # the ring's power at 6 GHz, at the band the logic picks and the vctrl where it runs at 6 GHz
    # no band for 6 GHz: the miss is counted in targets_missed, and no power figure is printed
    pick = rule.search(f_of, 12, vdd)
    p6 = None
    if pick is None:
        log("the band search fails for 6 GHz: no power point, ring_power_mw not printed")
    else:
        b6 = pick["band"]
        lo, hi = v25, v45
        for _ in range(40):
            mid = 0.5 * (lo + hi)
            lo, hi = (mid, hi) if f_of(b6, mid) < F_POWER else (lo, mid)
        v6 = 0.5 * (lo + hi)
        f6, i6 = point(corner, "p6a", b6, v6, 1.4 * F_POWER)
        k6 = (f_of(b6, vhi) - f_of(b6, vlo)) / (vhi - vlo)
        if abs(f6 / F_POWER - 1) > 0.005:
            v6 = v6 + (F_POWER - f6) / k6
            f6, i6 = point(corner, "p6b", b6, v6, 1.4 * F_POWER)
        p6 = i6 * vdd
        log("6 GHz point: band %d, vctrl %.4f V: %.4f GHz, ring supply current %.1f uA, %.3f mW"
            % (b6, v6, f6 / 1e9, i6 * 1e6, p6 * 1e3))
    ib, settle = bias(corner)

    figure("f_low_ghz", f_low)
    figure("f_high_ghz", f_high)
    figure("overlap_min_pct", min(overlaps))
    figure("f_max_ghz", fmax / 1e9)
    figure("kvco_min_ghz_per_v", min(ks))
    figure("kvco_max_ghz_per_v", max(ks))
    figure("code_min", min(codes), "%d")
    figure("code_max", max(codes), "%d")
    figure("band_spread", spread)
    figure("targets_missed", missed, "%d")
    figure("margin_min_pct", min(margins))
    if p6 is not None:
        figure("ring_power_mw", p6 * 1e3)
    figure("ibias_ua", ib * 1e6)
    figure("bias_settle_ns", settle * 1e9)


if __name__ == "__main__":
    pllsim.main(main)

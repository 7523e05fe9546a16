"""Ring bench: the oscillator's bands over the control window, and the bias cell's current and start-up.

Oscillator (pll_vco): every band 0..15 at vctrl = 0.25 V, vlo = 0.4 vdd, vhi = 0.6 vdd and 0.45 V, and the
top band at vctrl = vdd. Each point is a transient from a vdd step (trap, max step 1 ps: 50 steps a cycle
or more up to 20 GHz); the first 0.6 ns and three cycles are skipped, the frequency is averaged over at
least 10 cycles of vco. vco drives 1 fF x wire and two inverters that stand for the divide-by-two's clock
input and the output buffer's first stage.

Bias (pll_bias): vdd ramps from 0 in 100 ns with en = 1; ibias feeds an nmos diode (the pump's) with
1 fF x wire; each clamp level carries 1 fF x wire. ibias_ua is the diode current at the end of the run,
bias_settle_ns the time from the start of the ramp until the current stays within 1 % of that value.

Figures: f_low_ghz, f_high_ghz, overlap_min_pct, f_max_ghz, kvco_min_ghz_per_v, kvco_max_ghz_per_v,
ratio_min, targets_missed, ibias_ua, bias_settle_ns. Every band's frequencies go to standard error.
"""

import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pllsim  # noqa: E402
from pllsim import SimError, figure, log  # noqa: E402

BANDS = list(range(16))
TARGETS = (4.0, 5.0, 6.0)
SKIP = 0.6e-9            # start-up time skipped before counting
SKIP_CYCLES = 3          # and this many cycles after it
MIN_CYCLES = 10          # cycles averaged at least

VCO_BODY = """
.param vc=0.35 bc=15 tstop=3n
.param b0={floor(bc)-2*floor(bc/2)} b1={floor(bc/2)-2*floor(bc/4)}
.param b2={floor(bc/4)-2*floor(bc/8)} b3={floor(bc/8)}
vdd vdd 0 pwl(0 0 20p {vdd})
vss vss 0 0
vc vctrl 0 {vc}
vb0 band0 0 {b0*vdd}
vb1 band1 0 {b1*vdd}
vb2 band2 0 {b2*vdd}
vb3 band3 0 {b3*vdd}
ven en 0 pwl(0 0 50p 0 60p {vdd})
XV vdd vss vctrl band0 band1 band2 band3 en vco pll_vco
Cwv vco vss {1f*wire}
* stand-ins for the loads on vco: the divide-by-two's clock input and the output buffer's first stage
NLP1 ld1 vco vdd vdd pmos_rvt nfin=4 l=20n
NLN1 ld1 vco vss vss nmos_rvt nfin=3 l=20n
NLP2 ld2 vco vdd vdd pmos_rvt nfin=2 l=20n
NLN2 ld2 vco vss vss nmos_rvt nfin=2 l=20n
.options method=trap
"""

BIAS_BODY = """
vdd vdd 0 pwl(0 0 100n {vdd})
vss vss 0 0
XB vdd vss vdd ibias vlo vmid vhi pll_bias
* the pump's nmos diode takes ibias; vm measures its current
vm ibias ibd 0
NDIO ibd ibd vss vss nmos_rvt nfin=2 l=40n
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


def tstop_for(band, vc):
    """Run length (rounded up to 10 ps in the deck: a stop time off the step grid aborts ngspice 45 at
    its last point): start-up plus 16 cycles at a low guess of the frequency (the slowest corner's band)."""
    guess = 1.25 * 1.09 ** band * (1.0 + 1.0 * max(vc - 0.25, 0.0))
    return SKIP + 16.0 / (guess * 1e9)


def vco_deck(corner, name, points):
    lines = [VCO_BODY, ".control"]
    for i, (band, vc, tstop) in enumerate(points):
        lines += ["alterparam vc=%.6g" % vc, "alterparam bc=%d" % band, "reset",
                  "tran 1p %dp 0 1p uic" % int(np.ceil(tstop * 1e12 / 10.0) * 10),
                  "wrdata pt%03d.txt v(vco) i(vdd) i(vc)" % i]
    lines += [".endc"]
    values, folder = pllsim.run(corner, name, "\n".join(lines))
    out = []
    for i, (band, vc, tstop) in enumerate(points):
        path = folder / ("pt%03d.txt" % i)
        if not path.exists():
            raise SimError("%s: no data for band %d, vctrl %.3f" % (name, band, vc))
        t, (v, idd, ivc) = pllsim.read_wrdata(path)
        tr = pllsim.crossings(t, v, corner.vdd / 2, rising=True)
        tr = tr[tr > SKIP][SKIP_CYCLES:]
        ncyc = len(tr) - 1
        if ncyc < MIN_CYCLES:
            out.append((band, vc, None, ncyc, 0.0, 0.0))
            continue
        f = ncyc / (tr[-1] - tr[0])
        m = (t >= tr[0]) & (t <= tr[-1])
        p = -np.trapezoid(idd[m], t[m]) / (tr[-1] - tr[0]) * corner.vdd
        leak = abs(np.trapezoid(ivc[m], t[m]) / (tr[-1] - tr[0]))
        out.append((band, vc, f / 1e9, ncyc, p * 1e3, leak))
    return out


def run_points(corner, tag, points):
    """Runs the points in two decks at once (two ngspice processes, one thread each)."""
    halves = [points[0::2], points[1::2]]
    results = [None, None]
    errors = []

    def work(k):
        try:
            results[k] = vco_deck(corner, "%s%d" % (tag, k), halves[k])
        except Exception as err:  # noqa: BLE001  (re-raised below in the main thread)
            errors.append(err)

    threads = [threading.Thread(target=work, args=(k,)) for k in range(2)]
    for th in threads:
        th.start()
    for th in threads:
        th.join()
    if errors:
        raise errors[0]
    return results[0] + results[1]


def measure_vco(corner):
    vlo, vhi = 0.4 * corner.vdd, 0.6 * corner.vdd
    levels = [0.25, vlo, vhi, 0.45]
    points = [(b, v, tstop_for(b, v)) for b in BANDS for v in levels]
    points.append((15, corner.vdd, tstop_for(15, corner.vdd)))
    res = {}
    for attempt in range(3):
        got = run_points(corner, "vco%d_" % attempt, points)
        retry = []
        for band, vc, f, ncyc, p, leak in got:
            if f is None:
                retry.append((band, vc))
            else:
                res[(band, round(vc, 6))] = (f, p, leak)
        if not retry:
            break
        log("attempt %d: fewer than %d cycles at %s; longer runs" % (attempt, MIN_CYCLES, retry))
        points = [(b, v, tstop_for(b, v) * 3 ** (attempt + 1) + 2e-9) for b, v in retry]
    else:
        raise SimError("vco: no steady oscillation at %s" % retry)
    return res, levels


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
    res, levels = measure_vco(corner)
    v25, vlo, vhi, v45 = [round(v, 6) for v in levels]
    bands = []
    log("corner %s: vdd %.3f, vlo %.4f, vhi %.4f" % (corner.name, corner.vdd, vlo, vhi))
    log("band  f(0.25)  f(vlo)   f(vhi)   f(0.45) GHz   ratio  K(vlo..vhi) GHz/V  P(0.45) mW")
    for b in BANDS:
        f1, f2, f3, f4 = [res[(b, v)][0] for v in (v25, vlo, vhi, v45)]
        k = (f3 - f2) / (vhi - vlo)
        bands.append(dict(band=b, lo=min(f1, f4), hi=max(f1, f4), flo=f2, fhi=f3, ratio=f4 / f1, k=k))
        log("%4d  %7.3f  %7.3f  %7.3f  %7.3f      %6.3f  %6.2f             %.3f"
            % (b, f1, f2, f3, f4, f4 / f1, k, res[(b, v45)][1]))
    with open(corner.dir / "bands.csv", "w") as fh:   # for the tuning-curve plot (make plots)
        fh.write("band,f_025_ghz,f_vlo_ghz,f_vhi_ghz,f_045_ghz\n")
        for b in BANDS:
            fh.write("%d,%s\n" % (b, ",".join("%.5f" % res[(b, v)][0] for v in (v25, vlo, vhi, v45))))
    f_low = min(x["lo"] for x in bands)
    f_high = max(x["hi"] for x in bands)
    order = sorted(bands, key=lambda x: x["lo"] + x["hi"])
    overlaps = []
    for a, c in zip(order, order[1:]):
        common = min(a["hi"], c["hi"]) - max(a["lo"], c["lo"])
        narrow = min(a["hi"] - a["lo"], c["hi"] - c["lo"])
        overlaps.append(100.0 * common / narrow)
        log("overlap band %d / band %d: %.1f %%" % (a["band"], c["band"], overlaps[-1]))
    mono = all(bands[i + 1]["lo"] > bands[i]["lo"] for i in range(15))
    log("band order monotonic (higher code, higher frequency): %s" % mono)
    missed = 0
    ks = []
    for ft in TARGETS:
        ok = [x for x in bands if x["flo"] <= ft <= x["fhi"]]
        if not ok:
            missed += 1
            log("target %.1f GHz: in no band's [f(vlo), f(vhi)]" % ft)
            continue
        mid = lambda x: abs(ft - 0.5 * (x["flo"] + x["fhi"]))  # noqa: E731
        best = min(ok, key=mid)
        ks.append(best["k"])
        margin = min(ft / best["flo"] - 1.0, best["fhi"] / ft - 1.0) * 100.0
        log("target %.1f GHz: band %d (accepted: %s), K %.2f GHz/V, margin to the window edge %.1f %%"
            % (ft, best["band"], [x["band"] for x in ok], best["k"], margin))
    if not ks:
        ks = [x["k"] for x in bands]
        log("no target lockable: K over every band")
    top = res[(15, round(corner.vdd, 6))]
    f6 = min(res.items(), key=lambda kv: abs(kv[1][0] - 6.0))
    log("ring power nearest 6 GHz: band %d vctrl %.3f: %.3f GHz, %.3f mW (with the stand-in loads)"
        % (f6[0][0], f6[0][1], f6[1][0], f6[1][1]))
    log("largest mean current on vctrl (gate of the V-to-I) over a run's counted cycles: %.3g nA"
        % (max(v[2] for v in res.values()) * 1e9))
    ib, settle = bias(corner)
    figure("f_low_ghz", f_low)
    figure("f_high_ghz", f_high)
    figure("overlap_min_pct", min(overlaps))
    figure("f_max_ghz", top[0])
    figure("kvco_min_ghz_per_v", min(ks))
    figure("kvco_max_ghz_per_v", max(ks))
    figure("ratio_min", min(x["ratio"] for x in bands))
    figure("targets_missed", missed, "%d")
    figure("ibias_ua", ib * 1e6)
    figure("bias_settle_ns", settle * 1e9)


if __name__ == "__main__":
    pllsim.main(main)

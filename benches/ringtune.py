"""Finds, on transistors at the bench's corner, the band and control voltage of a target frequency.

Benches share no results, so each bench that needs a ring at a given frequency (power, loop) finds it
here from pll_vco loaded as in the loop (the divide-by-two and the output buffer with its 20 fF). The
choice follows the band search of the logic: of the bands whose [f(vlo), f(vhi)] holds the target,
the one with the target nearest mid-window wins (vlo, vmid, vhi = 0.4, 0.5, 0.6 vdd); then vctrl is
solved for the target by the secant method on measured frequencies.
"""

import pllsim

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


def tune(corner, f_target, name="ringtune"):
    """(band, vctrl, kvco_hz_per_v) for f_target at this corner; SimError if no band holds it."""
    vlo, vmid, vhi = 0.4 * corner.vdd, 0.5 * corner.vdd, 0.6 * corner.vdd
    # Binary search of the band at vmid, as the logic does it: the bands bracketing the target.
    mid, b = {}, 8
    for step in (4, 2, 1, 1):
        mid[b] = measure(corner, [(b, vmid)], name + "_mid%d" % b)[0]
        b = min(15, b + step) if mid[b] < f_target else max(0, b - step)
    if b not in mid:
        mid[b] = measure(corner, [(b, vmid)], name + "_mid%d" % b)[0]
    above = [x for x in mid if mid[x] >= f_target]
    below = [x for x in mid if mid[x] < f_target]
    cands = sorted(set(([min(above, key=lambda x: mid[x])] if above else []) +
                       ([max(below, key=lambda x: mid[x])] if below else [])))
    ends = measure(corner, [(b, v) for b in cands for v in (vlo, vhi)], name + "_ends")
    best = None
    for i, b in enumerate(cands):
        flo, fhi = ends[2 * i], ends[2 * i + 1]
        pllsim.log("ringtune %s: band %d f(vlo)=%.3f f(vmid)=%.3f f(vhi)=%.3f GHz"
                   % (corner.name, b, flo / 1e9, mid[b] / 1e9, fhi / 1e9))
        if flo <= f_target <= fhi:
            # nearest mid-window, by linear interpolation of the target's vctrl
            v_est = vlo + (f_target - flo) / (fhi - flo) * (vhi - vlo)
            if best is None or abs(v_est - vmid) < abs(best[1] - vmid):
                best = (b, v_est, (fhi - flo) / (vhi - vlo))
    if best is None:
        raise pllsim.SimError("ringtune: no band holds %.3f GHz within [vlo, vhi] at %s"
                              % (f_target / 1e9, corner.name))
    band, v, k = best
    # Secant refinement to 0.05 % of the target: a bounded number of steps.
    v0, f0 = v, measure(corner, [(band, v)], name + "_s0")[0]
    v1 = v0 + (f_target - f0) / k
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
    pllsim.log("ringtune %s: band %d, vctrl %.4f V gives %.4f GHz, K %.2f GHz/V"
               % (corner.name, band, v1, f1 / 1e9, k / 1e9))
    return band, v1, k

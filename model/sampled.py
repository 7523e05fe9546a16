"""The sampled loop: loop gain, phase margin and closed-loop bandwidth of the charge-pump PLL.

Loop gain, phase in radians at the detector, per the specification's definition (phase margin of the
sampled loop gain with the divider and pump delays and the hold of the pump's charge over the
reference period):

    L(s) = I_cp / (2 pi) * Z(s) * 2 pi K_vco / (s N) * exp(-s tau) * (1 - exp(-s T)) / (s T)

    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))     series R + C1, shunt C2
    tau  = divider delay (ring edge -> fdiv) + detector delay (fdiv -> dn)
    T    = 1 / f_ref; (1 - exp(-s T)) / (s T) is the hold of the pump's charge over the period,
           a lag of 180 deg f T at f.

Phase margin: 180 deg + arg L(j 2 pi f_c) at the crossover |L| = 1.
Loop bandwidth: the -3 dB frequency of the closed loop's jitter transfer, reference phase to output
phase over N, H(s) = L(s) / (1 + L(s)): the lowest f above the peak where |H| falls to 1/sqrt(2).
"""

import math

import numpy as np

F_REF = 500e6


def loop_gain(f, icp, kvco, n_div, r, c1, c2, tau, t_ref=1 / F_REF):
    """L(j 2 pi f) for an array of frequencies f (Hz)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    hold = (1 - np.exp(-s * t_ref)) / (s * t_ref)
    return icp / (2 * np.pi) * z * 2 * np.pi * kvco / (s * n_div) * np.exp(-s * tau) * hold


def analyse(icp, kvco, n_div, r, c1, c2, tau, t_ref=1 / F_REF):
    """dict: f_c (Hz), pm_deg, bw (Hz, -3 dB of L/(1+L)), peak_db (closed-loop peaking)."""
    args = (icp, kvco, n_div, r, c1, c2, tau, t_ref)
    # crossover: |L| falls through 1 once below f_ref / 2; bisection on log f
    lo, hi = 1e3, 0.5 / t_ref
    if abs(loop_gain(lo, *args)) < 1 or abs(loop_gain(hi, *args)) > 1:
        raise ValueError("loop gain has no crossover between %g and %g Hz" % (lo, hi))
    for _ in range(100):
        mid = math.sqrt(lo * hi)
        if abs(loop_gain(mid, *args)) > 1:
            lo = mid
        else:
            hi = mid
    f_c = math.sqrt(lo * hi)
    pm = 180.0 + math.degrees(np.angle(loop_gain(f_c, *args)))
    # closed loop on a fine log grid up to f_ref / 2
    f = np.logspace(4, math.log10(0.5 / t_ref), 4000)
    lg = loop_gain(f, *args)
    h = np.abs(lg / (1 + lg))
    k_peak = int(np.argmax(h))
    below = np.where(h[k_peak:] < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        raise ValueError("closed loop does not fall to -3 dB below f_ref / 2")
    k = k_peak + below[0]
    # interpolate in log f between the grid points around the crossing of 1/sqrt(2)
    x0, x1 = math.log10(f[k - 1]), math.log10(f[k])
    y0, y1 = h[k - 1], h[k]
    bw = 10 ** (x0 + (1 / math.sqrt(2) - y0) * (x1 - x0) / (y1 - y0))
    return {"f_c": f_c, "pm_deg": pm, "bw": bw, "peak_db": 20 * math.log10(h[k_peak])}


if __name__ == "__main__":
    # a design point: 20 uA, 5 GHz/V, N = 12, and pll_lf at rfac = cfac = 1: 7 k, 13.5 p, 0.45 p (note 66)
    r = analyse(20e-6, 5e9, 12, 7e3, 13.5e-12, 0.45e-12, 0.0)
    print("f_c %.2f MHz, pm %.1f deg, bw %.2f MHz, peaking %.2f dB"
          % (r["f_c"] / 1e6, r["pm_deg"], r["bw"] / 1e6, r["peak_db"]))

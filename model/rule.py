"""The control logic's calibration rule, in Python: the one source of the band search and pump code.

The RTL (rtl/pll_bandsearch.sv) does the same in hardware; its code table rtl/pll_codes.svh is
written from this file (`python3 model/rule.py svh > rtl/pll_codes.svh`), and the logic bench checks
that the two agree (review R-4). Every bench that needs "the band and code the logic picks" (pfdcp,
spe, spur, model, loop, power) calls search() with frequencies it measured itself at its corner.

Band search (architecture, pll_bandsearch; review DR-4):
  1. pump off, vctrl clamped to vmid = 0.5 vdd: successive approximation of band[3:0] on the count of
     fdiv edges over W_COARSE = 64 reference cycles. Bit by bit from the top, a trial band is kept when
     its count is at most W_COARSE (the ring is no faster than the target), so the result is the
     fastest band at or below the target at vmid (band 0 if every band is faster).
  2. the two bracketing bands, b and b + 1, are counted with vctrl clamped at vlo = 0.4 vdd and at
     vhi = 0.6 vdd over W_FINE = 256 cycles. A band is accepted when count(vlo) <= W_FINE <= count(vhi).
  3. of the accepted bands, the one whose mid-window count (count(vlo) + count(vhi)) / 2 is nearest
     W_FINE wins (the lower band on a tie); none accepted: the search failed.
  4. the pump code comes from the counted gain dcount = count(vhi) - count(vlo): the loop's crossover
     f_c = I_cp R K_vco / (2 pi N) with K_vco / N = dcount f_ref / (W_FINE dV), so
     I_cp = 2 pi F_C W_FINE dV / (R_NOM f_ref dcount), independent of N; code = I_cp / I_UNIT - 1,
     rounded, clipped to 0..15. dV is the nominal vhi - vlo (0.2 x 0.70 V): the logic does not know vdd.
"""

import math
import sys

F_REF = 500e6
W_COARSE = 64
W_FINE = 256
VLO_FRAC, VMID_FRAC, VHI_FRAC = 0.4, 0.5, 0.6   # pll_bias clamp levels, fractions of vdd
DV_NOM = (VHI_FRAC - VLO_FRAC) * 0.70           # nominal vhi - vlo, V
F_C = 9.5e6            # open-loop crossover of the design point (architecture: f_c about 9 MHz; 9.5 centres
                       # the bandwidths of the note 68 ring, whose local gain spreads more about the counted one)
R_NOM = 7e3            # filter R at rfac = 1; the pump current is R-referenced, so I_cp R is fixed
I_UNIT = 2.5e-6        # pump step: I_cp = (code + 1) x 2.5 uA, code 0..15
CODES = 16
# code = round(A / dcount) - 1, A in pump steps times counts
A_CODE = 2 * math.pi * F_C * W_FINE * DV_NOM / (R_NOM * F_REF * I_UNIT)


def count(f_vco, n_div, window):
    """fdiv edges counted over `window` reference cycles for a ring at f_vco (Hz) and modulus n_div."""
    return int(math.floor(f_vco / n_div * window / F_REF + 1e-9))


def code_from_dcount(dcount):
    """Pump code (0..15) the logic gives a band whose counted gain is dcount (fine-window counts)."""
    if dcount <= 0:
        return CODES - 1
    return min(CODES - 1, max(0, int(math.floor(A_CODE / dcount + 0.5)) - 1))


def code_thresholds():
    """Least dcount for each code: code(d) = c for thresholds[c] <= d < thresholds[c-1] (falling)."""
    th = []
    for c in range(CODES):
        d = 1
        while code_from_dcount(d) > c:
            d += 1
        th.append(d)
    return th


def search(f_of, n_div, vdd):
    """The logic's band search. f_of(band, vctrl) -> Hz, measured by the caller at its corner.

    Returns a dict: band, code, clo, chi (fine counts at vlo, vhi), dcount, kvco (Hz/V over the counted
    window, for information), accepted (list of accepted bands), or None when the search fails.
    """
    vlo, vmid, vhi = VLO_FRAC * vdd, VMID_FRAC * vdd, VHI_FRAC * vdd
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        if count(f_of(trial, vmid), n_div, W_COARSE) <= W_COARSE:
            band = trial
    cands = [b for b in (band, band + 1) if b < CODES]
    best = None
    accepted = []
    for b in cands:
        clo = count(f_of(b, vlo), n_div, W_FINE)
        chi = count(f_of(b, vhi), n_div, W_FINE)
        if clo <= W_FINE <= chi:
            accepted.append(b)
            dist = abs(clo + chi - 2 * W_FINE)
            if best is None or dist < best[0]:
                best = (dist, b, clo, chi)
    if best is None:
        return None
    _, b, clo, chi = best
    d = chi - clo
    return {"band": b, "code": code_from_dcount(d), "clo": clo, "chi": chi, "dcount": d,
            "kvco": d * n_div * F_REF / W_FINE / (vhi - vlo), "accepted": accepted}


def readings(f_vco, n_div, window):
    """Counts the RTL's counter can read (pll_fcount): floor or floor + 1, with the window's phase."""
    c = count(f_vco, n_div, window)
    return (c, c + 1)


def lockable(f_of, vdd, moduli=(8, 10, 12)):
    """Every band that the logic can accept for each target, with every code it can give it.

    f_of(band, vctrl) -> Hz as in search(). The RTL reads floor or floor + 1 at vlo and at vhi
    (readings(), review L-6), so a band is in the set when any of the four pairs of readings is
    accepted, count(vlo) <= W_FINE <= count(vhi), and each accepted pair that gives a new code adds an
    entry. Returns a list of dicts (n_div, band, code, clo, chi, dcount, kvco, picked, nominal): clo,
    chi, dcount and code are that pair's; nominal is True for the floor pair (rule.count(), as search()
    counts); kvco is the band's counted gain from the floor pair in each of its entries (for
    information); picked is True on the nominal entry of the band that search() chooses. The benches
    that must run "at the lowest and highest code the logic can pick" take the codes from this list.
    """
    vlo, vhi = VLO_FRAC * vdd, VHI_FRAC * vdd
    out = []
    for n in moduli:
        pick = search(f_of, n, vdd)
        for b in range(CODES):
            lo_r = readings(f_of(b, vlo), n, W_FINE)
            hi_r = readings(f_of(b, vhi), n, W_FINE)
            kvco = (hi_r[0] - lo_r[0]) * n * F_REF / W_FINE / (vhi - vlo)
            codes = set()
            for clo in lo_r:
                for chi in hi_r:
                    if not clo <= W_FINE <= chi:
                        continue
                    d = chi - clo
                    c = code_from_dcount(d)
                    nominal = (clo, chi) == (lo_r[0], hi_r[0])
                    if c in codes and not nominal:
                        continue
                    codes.add(c)
                    out.append({"n_div": n, "band": b, "code": c, "clo": clo, "chi": chi, "dcount": d,
                                "kvco": kvco, "nominal": nominal,
                                "picked": bool(nominal and pick and pick["band"] == b)})
    return out


def code_range(f_of, vdd):
    """(lowest, highest) pump code over lockable(), both readings included; None when no band can lock."""
    codes = [x["code"] for x in lockable(f_of, vdd)]
    return (min(codes), max(codes)) if codes else None


def svh():
    """The RTL's code table: the least dcount of each code, written as a SystemVerilog include."""
    th = code_thresholds()
    lines = ["// Generated by model/rule.py (python3 model/rule.py svh); do not edit.",
             "// Pump code from the counted gain dcount = count(vhi) - count(vlo) over %d cycles:" % W_FINE,
             "// code = round(A / dcount) - 1, A = %.4f (f_c %.1f MHz, R %.0f Ohm, step %.2f uA, dV %.3f V)."
             % (A_CODE, F_C / 1e6, R_NOM, I_UNIT * 1e6, DV_NOM),
             "// CODE_MIN_DCOUNT[c] is the least dcount that gets code c or lower.",
             "localparam int unsigned CODE_MIN_DCOUNT [0:%d] = '{" % (CODES - 1)]
    lines.append("  " + ", ".join("%d" % t for t in th))
    lines.append("};")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) == 2 and sys.argv[1] == "svh":
        sys.stdout.write(svh())
    elif len(sys.argv) == 2 and sys.argv[1] == "table":
        for d in range(1, 130):
            print(d, code_from_dcount(d))
    else:
        raise SystemExit("usage: rule.py svh | rule.py table")

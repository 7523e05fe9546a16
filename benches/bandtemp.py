"""Review case C-3: does the band and pump code that the logic picks at one temperature end hold each
target at the other end?

Run by signoff at corners ss and ff. The other end is the [[corner]] of signoff/pll.limits.toml with the
same process, vdd and parameters and another temperature (ss: ss_cold; ff: ff_hot). The ring runs at
both temperatures in this bench (benches share no results): the corner's own deck includes
$SIGNOFF_HEADER; the other end's includes a copy of that header with its one '.temp' line set to the
other end's temperature, and nothing else changed (wire, rfac, cfac, vdd stay the corner's, so
`--at wire=2` reaches both ends). A small deck at each end prints the simulator's temperature (a
B-source of `temper`) and the bench stops unless it is the one asked for; it stops too unless the
ring's frequencies move between the two ends.

At each end: benches/ringtune.py's table() (pll_vco loaded as in the loop), model/rule.py's search()
for N = 8, 10, 12 (band and pump code). Each pick is then held at the other end: the vctrl at which
the held band runs at N x 500 MHz there is solved on transistors (ringtune.measure(), secant to
0.05 % of the target, batched: one ngspice run a temperature a step, at most SOLVE_STEPS runs a
temperature), from the other end's table as the first estimate. A case misses when that vctrl lies
outside the control window 0.25-0.45 V, when the held band cannot reach the target for vctrl in
0.2 V .. vdd, or when the logic's search finds no band at the picking end.

Figures:
  c3_misses       cases (3 targets x 2 directions) that miss
  c3_vmargin_mv   least distance of a held band's needed vctrl from the window's nearer edge, mV,
                  negative outside; for a band that cannot reach its target in 0.2 V .. vdd, the
                  distance of the voltage bound reached (the true figure is lower still)
  kvco_ratio_max, kvco_ratio_min   the held band's counted gain at the other end (rule's kvco, counts
                  over vlo..vhi as the logic counts them) over the gain that its pump code was computed
                  for at the picking end: the loop bandwidth moves by this ratio with the code kept
  vctrl_nN_hot2cold, vctrl_nN_cold2hot   the needed vctrl of each case, V (picked at the hot end and
                  held cold, and the reverse)
  search_failures  targets for which the logic's search finds no band at one end (counted in c3_misses)
Each case's band, code, gains, vctrl at both ends and the ring's temperature coefficient at the held
band (change of f at vmid between the ends, in % per 100 C) go to standard error.
"""

import copy
import os
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import pllsim  # noqa: E402
import ringtune  # noqa: E402
import rule  # noqa: E402
from pllsim import SimError, figure, log  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pll.limits.toml"
TARGETS = (8, 10, 12)          # moduli: 4.0, 5.0, 6.0 GHz from the 500 MHz reference
WINDOW = (0.25, 0.45)          # control window, V (specification, oscillator range row)
V_MIN = 0.2                    # lowest vctrl the solve tries (ringtune's f_of stops there too)
TOL = 5e-4                     # relative frequency tolerance of the vctrl solve (as ringtune.tune())
SOLVE_STEPS = 6                # transistor runs a temperature in the solve, at most
MOVE_MIN = 0.005               # least relative move of the ring's vmid frequency between the ends

_TEMP_LINE = re.compile(r"(?im)^[ \t]*\.temp[ \t]+\S+[ \t]*$")

TEMP_CHECK = """
btk tk 0 v=temper
rtk tk 0 1k
.control
set noaskquit
op
let temp_c = v(tk)
print temp_c
.endc
"""


def other_end(corner):
    """The other temperature end of this corner: (name, temp) from the locked file's [[corner]] entries."""
    with open(LIMITS, "rb") as fh:
        corners = tomllib.load(fh).get("corner", [])
    own = [c for c in corners if c.get("name") == corner.name]
    if len(own) != 1:
        raise SimError("bandtemp: corner %s is not in %s" % (corner.name, LIMITS))
    own = own[0]
    keys = ("process", "vdd", "params")
    others = [c for c in corners if c.get("name") != own["name"] and c.get("temp") != own.get("temp")
              and all(c.get(k) == own.get(k) for k in keys)]
    if len(others) != 1:
        raise SimError("bandtemp: %d corners share %s's process, vdd and parameters at another "
                       "temperature (need exactly one)" % (len(others), corner.name))
    if abs(float(own["temp"]) - corner.temp) > 1e-9:
        log("bandtemp: note: the run's temperature %.6g C is not corner %s's %.6g C (--at temp?); "
            "the other end stays %s at %.6g C" % (corner.temp, corner.name, float(own["temp"]),
                                                   others[0]["name"], float(others[0]["temp"])))
    return others[0]["name"], float(others[0]["temp"])


def at_temperature(corner, name, temp):
    """A copy of corner whose header is $SIGNOFF_HEADER with its one .temp line set to temp."""
    text = corner.header.read_text()
    lines = _TEMP_LINE.findall(text)
    if len(lines) != 1 or re.search(r"(?i)\btemp\s*=", text):
        raise SimError("bandtemp: %s has %d '.temp' lines (or a temp= option): cannot set the other "
                       "end's temperature in a copy" % (corner.header, len(lines)))
    corner.dir.mkdir(parents=True, exist_ok=True)
    header = corner.dir / ("header_%s.spice" % name)
    text = _TEMP_LINE.sub(".temp %g" % temp, text)
    # title line named for the other end: its runs then share the other corner's (pllsim.run_shared())
    if text.startswith("* %s\n" % corner.name):
        text = "* %s\n" % name + text[len(corner.name) + 3:]
    header.write_text(text)
    other = copy.copy(corner)
    other.name, other.temp, other.header = name, temp, header
    return other


def check_temperature(corner, label):
    """The simulator's temperature in a deck on this corner's header; SimError unless it is corner.temp."""
    values, _ = pllsim.run(corner, "temp_" + label, TEMP_CHECK, need=["temp_c"])
    t = values["temp_c"]
    log("bandtemp: %s deck runs at %.3f C (%s)" % (label, t, corner.header))
    if abs(t - corner.temp) > 0.01:
        raise SimError("bandtemp: %s deck ran at %.3f C, not %.3f C" % (label, t, corner.temp))


def counted_kvco(f_of, band, n_div, vdd):
    """(dcount, kvco Hz/V) of band as the logic counts it over vlo..vhi (rule.count, rule.search's kvco)."""
    vlo, vhi = rule.VLO_FRAC * vdd, rule.VHI_FRAC * vdd
    d = (rule.count(f_of(band, vhi), n_div, rule.W_FINE) - rule.count(f_of(band, vlo), n_div, rule.W_FINE))
    return d, d * n_div * rule.F_REF / rule.W_FINE / (vhi - vlo)


def table_vctrl(f_of, band, f_t, vdd):
    """vctrl in V_MIN .. vdd at which the table (interpolated, extrapolated past 0.25 and 0.45 V) gives
    f_t for band; clipped to the bound when the table does not reach f_t there."""
    lo, hi = V_MIN, vdd
    if f_of(band, lo) >= f_t:
        return lo
    if f_of(band, hi) <= f_t:
        return hi
    for _ in range(50):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if f_of(band, mid) < f_t else (lo, mid)
    return 0.5 * (lo + hi)


def solve(ends, cases):
    """Needed vctrl of each case's held band at its holding end, on transistors (secant, batched).

    Sets case['v'], case['f'] (measured at v) and case['reach'] (False when the band stays beyond the
    target at a voltage bound)."""
    for c in cases:
        end = ends[c["hold"]]
        f_of, vdd = end["f_of"], end["corner"].vdd
        vlo, vhi = rule.VLO_FRAC * vdd, rule.VHI_FRAC * vdd
        c["k"] = (f_of(c["band"], vhi) - f_of(c["band"], vlo)) / (vhi - vlo)
        if not c["k"] > 0:
            raise SimError("bandtemp: band %d does not rise with vctrl at %s" % (c["band"], c["hold"]))
        c["v"] = table_vctrl(f_of, c["band"], c["f_t"], vdd)
        c["done"], c["reach"], c["prev"] = False, True, None
    for step in range(SOLVE_STEPS):
        for hold, end in ends.items():
            todo = [c for c in cases if c["hold"] == hold and not c["done"]]
            if not todo:
                continue
            corner = end["corner"]
            fs = ringtune.measure(corner, [(c["band"], c["v"]) for c in todo],
                                  "solve_%s_%d" % (end["label"], step))
            for c, f in zip(todo, fs):
                f_t, vdd = c["f_t"], corner.vdd
                log("bandtemp: solve %s: N %d band %d at %s, vctrl %.5f V: %.5f GHz (target %.3f)"
                    % (c["id"], c["n"], c["band"], hold, c["v"], f / 1e9, f_t / 1e9))
                if abs(f - f_t) < TOL * f_t:
                    c["f"], c["done"] = f, True
                    continue
                at_bound = (c["v"] <= V_MIN + 1e-9 and f > f_t) or (c["v"] >= vdd - 1e-9 and f < f_t)
                if at_bound:
                    c["f"], c["done"], c["reach"] = f, True, False
                    continue
                if c["prev"] is not None and f != c["prev"][1] and c["v"] != c["prev"][0]:
                    k = (f - c["prev"][1]) / (c["v"] - c["prev"][0])
                    if k > 0:
                        c["k"] = k
                c["prev"] = (c["v"], f)
                c["v"] = min(vdd, max(V_MIN, c["v"] + (f_t - f) / c["k"]))
    left = [c["id"] for c in cases if not c["done"]]
    if left:
        raise SimError("bandtemp: vctrl not found to %.2f %% in %d transistor steps for %s"
                       % (TOL * 100, SOLVE_STEPS, ", ".join(left)))


def main(corner):
    other_name, other_temp = other_end(corner)
    other = at_temperature(corner, other_name, other_temp)
    vdd = corner.vdd
    hot, cold = (corner, other) if corner.temp > other_temp else (other, corner)
    ends = {}
    for label, c in (("hot", hot), ("cold", cold)):
        check_temperature(c, label)
        f_of = ringtune.table(c, "table_" + label)
        ends[c.name] = {"corner": c, "f_of": f_of, "label": label}
        log("bandtemp: %s end: corner %s, %.6g C, vdd %.4f V, wire %g" % (label, c.name, c.temp, vdd, c.wire))
    vs = ringtune.levels(vdd)
    vmid = vs[2]
    fh, fc = ends[hot.name]["f_of"], ends[cold.name]["f_of"]
    log("band  f(vmid) hot  f(vmid) cold GHz   cold/hot - 1 %   % per 100 C (hot minus cold)")
    moves = []
    for b in range(16):
        a, z = fh(b, vmid), fc(b, vmid)
        moves.append(abs(z / a - 1.0))
        log("%4d  %10.4f  %10.4f        %7.2f        %7.2f"
            % (b, a / 1e9, z / 1e9, 100 * (z / a - 1), 100 * (a - z) / z / (hot.temp - cold.temp) * 100))
    if max(moves) < MOVE_MIN:
        raise SimError("bandtemp: the ring's frequency moves at most %.3f %% between %s and %s: the "
                       "temperature did not take" % (100 * max(moves), hot.name, cold.name))

    cases, failures = [], 0
    for n in TARGETS:
        for pick_end, hold_end, tag in ((hot, cold, "hot2cold"), (cold, hot, "cold2hot")):
            f_t = n * rule.F_REF
            pick = rule.search(ends[pick_end.name]["f_of"], n, vdd)
            cid = "n%d_%s" % (n, tag)
            if pick is None:
                failures += 1
                log("bandtemp: %s: the logic's search finds no band for %.1f GHz at %s: a miss"
                    % (cid, f_t / 1e9, pick_end.name))
                continue
            cases.append({"id": cid, "n": n, "f_t": f_t, "pick": pick_end.name, "hold": hold_end.name,
                          "band": pick["band"], "code": pick["code"], "kvco_pick": pick["kvco"],
                          "dcount_pick": pick["dcount"], "accepted": pick["accepted"]})
    solve(ends, cases)

    misses, margins, ratios = failures, [], []
    for c in cases:
        f_pick, f_hold = ends[c["pick"]]["f_of"], ends[c["hold"]]["f_of"]
        b, n = c["band"], c["n"]
        d_hold, k_hold = counted_kvco(f_hold, b, n, vdd)
        # rule.lockable() gives the same gain wherever the held band is accepted at the holding end
        for x in rule.lockable(f_hold, vdd, moduli=(n,)):
            if x["band"] == b and abs(x["kvco"] - k_hold) > 1e-6 * max(1.0, k_hold):
                raise SimError("bandtemp: counted gain %.6g differs from rule.lockable()'s %.6g"
                               % (k_hold, x["kvco"]))
        ratio = k_hold / c["kvco_pick"] if c["kvco_pick"] > 0 else float("inf")
        ratios.append(ratio)
        v = c["v"]
        margin = min(v - WINDOW[0], WINDOW[1] - v) * 1e3
        miss = (not c["reach"]) or margin < 0
        misses += miss
        margins.append(margin)
        v_pick = table_vctrl(f_pick, b, c["f_t"], vdd)
        tc = 100 * (fh(b, vmid) - fc(b, vmid)) / fc(b, vmid) / (hot.temp - cold.temp) * 100
        held = rule.search(f_hold, n, vdd)
        log("bandtemp: %s: %.1f GHz, band %d code %d picked at %s (accepted %s, vctrl there %.4f V by the "
            "table, counted K %.3f GHz/V, dcount %d); held at %s: vctrl %.4f V (%.4f GHz)%s, margin %.1f mV, "
            "counted K %.3f GHz/V (dcount %d, code due %d), ratio %.3f; ring at band %d moves %+.2f %% per "
            "100 C (vmid); the search at %s would pick %s%s"
            % (c["id"], c["f_t"] / 1e9, b, c["code"], c["pick"], c["accepted"], v_pick, c["kvco_pick"] / 1e9,
               c["dcount_pick"], c["hold"], v, c["f"] / 1e9,
               "" if c["reach"] else " (the band does not reach the target in %.2f V .. vdd: bound)" % V_MIN,
               margin, k_hold / 1e9, d_hold, rule.code_from_dcount(d_hold), ratio, b, tc, c["hold"],
               "band %d code %d" % (held["band"], held["code"]) if held else "nothing",
               "  MISS" if miss else ""))
    figure("c3_misses", misses, "%d")
    if margins:
        figure("c3_vmargin_mv", min(margins), "%.2f")
    if ratios:
        figure("kvco_ratio_max", max(ratios), "%.4f")
        figure("kvco_ratio_min", min(ratios), "%.4f")
    for c in cases:
        figure("vctrl_%s" % c["id"], c["v"], "%.4f")
    figure("search_failures", failures, "%d")
    if not margins:
        raise SimError("bandtemp: the search finds no band at either end for any target: no margin")
    t = os.times()
    log("bandtemp: CPU time %.1f s (ngspice children %.1f s, python %.1f s)"
        % (t.children_user + t.children_system + t.user + t.system, t.children_user + t.children_system,
           t.user + t.system))


if __name__ == "__main__":
    pllsim.main(main)

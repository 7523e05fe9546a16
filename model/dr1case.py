"""DR-1's model case: a loop that wakes 5 % fast keeps lock low until it has pulled in.

The review's case: after the band search the ring runs fast, the divided edge leads, and a lock
window blind to a leading edge reads every cycle in window, so lock rises after 16 cycles while the
phase error still grows. The case runs model/relock.py's deck (the behavioural loop woken in the
logic's order, the lock window's widths measured on transistors, the RTL's lock detector through
d_cosim) with the standby droop set so that the ring wakes FAST = 5 % above its lock frequency:

    dV = FAST f_lock / K_vco,   a constant standby current I = dV (C1 + C2) / T_STBY

(relock's droop integrates I / (C1 + C2) over T_STBY, so the loop wakes at v_lock + dV and
f0 = (1 + FAST) f_lock on the model's linear oscillator).

Figure dr1_fast_out_cycles: of the reference cycles that the lock detector counted before the lock
flag rose, how many had a phase error beyond the lock window's threshold for its sign (phi_pos when
the divided edge lags, phi_neg when it leads; blocks.lockwin() on transistors). A window blind to a
leading edge gives up to 16; the two-sided window gives 0. The lock detector counts the verdicts of
the 16 cycles before the edge that raises lock, registered one cycle late, and d_cosim hands lock to
ngspice up to half a period late (relock.py): so the count is taken over the 14 cycles that are
inside those 16 for any of these alignments. The case must exercise the leading side: if the phase
error never leads by more than phi_neg before lock, the case tested nothing and the figure is
VOID_FIGURE (a failure).

The loop runs until lock rises (review L-3: in 120 cycles the loop pulled in but never held the window
for 16 cycles at tt, ss and ss_cold, so lock stayed low and the figure read 0 without a counted cycle):
RUNS cycles after the wake edge, the longer run only when lock has not risen in the shorter. Lock
still low after the last run: the case was not tried, VOID_FIGURE.

Figure dr1_in_window_cycles: the reference cycles from the wake edge to lock's rise (the whole run when
lock stays low) whose phase error lies inside the window (phi_pos lagging, phi_neg leading): at least
COUNTED when lock rose on in-window cycles.
"""

from pathlib import Path

import relock
from pllsim import log

FAST = 0.05
COUNTED = 14          # cycles surely among the 16 the lock detector counted (one of slack each side)
VOID_FIGURE = 99
RUNS = (200, 480)     # run lengths (cycles); lock rose at cycle 128 at tt, 160 at ss (docs/notes/147)


def fast_start(params, wake_offset, tau_up, tau_dn, phi_pos, phi_neg, folder, tag):
    """Runs the 5 % fast wake; returns (dr1_fast_out_cycles, dr1_in_window_cycles) (module's text)."""
    n = int(params["n_div"])
    f_lock = n / relock.T_REF
    dv = FAST * f_lock / params["kvco"]
    i_stby = dv * (params["c1"] + params["c2"]) / relock.T_STBY
    leak = [(0.0, i_stby), (2.0 * params["vdd"], i_stby)]
    res = relock.relock(params, leak, wake_offset, tau_up, tau_dn, Path(folder), runs=RUNS)
    pe = res["pe"]
    f0 = f_lock + params["kvco"] * res["dv"]
    lead_max = float(-min(pe.min(), 0.0)) if len(pe) else 0.0
    inside = [not (x > phi_pos or -x > phi_neg) for x in pe]
    first_in = inside.index(True) + 1 if any(inside) else None
    if not res["locked"]:
        n_in = int(sum(inside))
        log("dr1 %s: woke %.2f %% fast (f0 %.4f GHz); lock stayed low over %d cycles, %d of them inside the "
            "window (%.1f ps leading, %.1f ps lagging), first at cycle %s; largest lead %.1f ps; last phase "
            "errors (ps) %s" % (tag, 100 * (f0 / f_lock - 1), f0 / 1e9, res["cycles"], n_in, phi_neg * 1e12,
                                phi_pos * 1e12, first_in, lead_max * 1e12,
                                " ".join("%.0f" % (x * 1e12) for x in pe[-8:])))
        log("CHECK FAILED dr1 %s: lock did not rise within %d cycles: the case was not tried"
            % (tag, res["cycles"]))
        return VOID_FIGURE, n_in
    last = res["cycles"]       # the reference edge (from the wake edge) at which lock rose
    # pe[j] belongs to the reference edge j + 1 after the wake edge; the counted cycles' phase errors
    # are those of edges last - 17 .. last - 2, of which edges last - 16 .. last - 3 are sure
    js = [j for j in range(last - 17, last - 3) if 0 <= j < len(pe)]
    before = pe[:max(0, last - 1)]
    lead_before = float(-min(before.min(), 0.0)) if len(before) else 0.0
    n_in = int(sum(inside[:max(0, last - 1)]))
    out = sum(1 for j in js if (pe[j] > phi_pos or -pe[j] > phi_neg))
    log("dr1 %s: woke %.2f %% fast (f0 %.4f GHz); lock rose %d cycles after the wake edge; largest lead "
        "before it %.1f ps (window %.1f ps leading, %.1f ps lagging); %d cycles inside the window before it, "
        "the first at cycle %s; of the %d counted cycles %d beyond the window; phase errors of those cycles "
        "(ps) %s" % (tag, 100 * (f0 / f_lock - 1), f0 / 1e9, last, lead_before * 1e12, phi_neg * 1e12,
                     phi_pos * 1e12, n_in, first_in, len(js), out,
                     " ".join("%.0f" % (pe[j] * 1e12) for j in js)))
    if lead_before <= phi_neg:
        log("CHECK FAILED dr1 %s: the fast start never led by more than the window (%.1f ps): the case "
            "tested nothing" % (tag, phi_neg * 1e12))
        return VOID_FIGURE, n_in
    if len(js) < COUNTED:
        log("CHECK FAILED dr1 %s: lock rose %d cycles after the wake edge, before %d counted cycles could "
            "have passed" % (tag, last, COUNTED))
        return VOID_FIGURE, n_in
    return out, n_in

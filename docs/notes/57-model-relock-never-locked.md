# 57: the relock model never asserted lock

**Seen.** First run of bench `model` at tt through signoff (`signoff sim signoff/pll.toml model --corner tt`,
02:30-02:36 UTC): in all four relock runs the phase error fell from +194 ps to under 1 ps within
about 40 cycles, yet the RTL's lock flag never rose in 150 cycles (`relock0/relock.vcd`: inwin fell at
9.5 ns and stayed low). A scratch run before it, with the window's widths set by hand, locked in 21 cycles.

**Cause.** The bench handed the lock-window model a dn threshold of -phi_neg + overlap, but
`blocks.lockwin()` returns both thresholds as magnitudes: the dn width limit came out at -25 ps, so
every cycle's dn pulse (the overlap, 39 ps) read out of window.

**Fix.** Both widths are the threshold's magnitude plus the detector's overlap (model/modelbench.py).
Seen on the way: d_cosim passes a change of the Icarus outputs to ngspice at the next input event
(inwin, registered on the reference's rising edge at 0.501 ns, showed at its falling edge, 1.501 ns);
the lock flag's rise is read up to 1 ns late, and relock_cycles rounds (t_lock - t_wake) / T_ref + 0.25
down, so that lag does not add a cycle.

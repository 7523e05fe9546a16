# 21: detector-pump dead time over its 70 ps budget (fixed at tt, open at ss)

**Failure.** `signoff sim signoff/pll.toml pfdcp --corner tt` (2026-12-21, real pll_bias, first
version): dead_ps = 75.5 (limit 70), reset_ps = 25.0, gain_err_pct = 1.75, linear_max_ns = 1.94.
Scratch runs of the same bench: ss (7nm_SS, 125 C, 0.665 V) dead 110.5 ps, overlap 31 ps; ff
(7nm_FF, -40 C, 0.735 V) dead 55.5 ps but overlap 20 ps (budget >= 25 ps at ff).

**Cause.** pll_cp switched its mirrors at their sources. When up or dn fell, a leg's current only
stopped once the mirror device had charged its own source node from iout: a tail of about 7 ps time
constant, 10 % reached 20-25 ps after the detector's output fell (pump recovered 66-76 ps at tt,
98-111 ps at ss, while the detector's reset was released at 57-61 and 75-79 ps). The same source
node also slowed the turn-on, so the overlap with the pump fully on was short at ff.

**Fix.** pll_cp switches at the drains: one up switch (pmos, 8 fins) between the source legs' common
drain and iout, one dn switch (nmos, 6 fins) between the sink legs' common drain and iout; the code
switches stay static at the sources (note 22 has the en = 0 pull devices). The current now stops with
the switch. In pll_pfd the reset pull-up (MPAE, MPAU, MPAD) went from 2 to 4 fins and the reset
inverter's nmos from 2 to 3 fins, which releases the reset sooner after up and dn fall and lengthens
the overlap slightly. Probe decks at one edge pair (phi = 0, a scratch folder outside the project): ss reset released
80.3 -> 78.6 ps, ff overlap 25.5 -> 27.2 ps. Faster first reset path (3-fin discharge pair) gave ss
76.0 ps but ff overlap 24.8 ps, so it was not kept.

**Result (bench pfdcp, final cells, `signoff sim signoff/pll.toml pfdcp --corner X`, 2026-12-21).**
tt: dead 63.75 ps (pump recovered 55.5-63.7 ps, reset released 55.6-58.3 ps), overlap 32.0 ps.
ss: dead 89.0 ps (pump recovered 72.2 ps at phi = 0, 84.7 at +1.9 ns, 89.0 at -1.9 ns; reset
released 72.0-75.8 ps), overlap 41.25 ps: still over budget, though 110.5 before. The pump's
turn-off after a long pulse (phi = +-1.9 ns) is 12-17 ps slower at ss than after the short phi = 0
pulse that the probe decks measured; not yet analysed.
ff: dead 50.25 ps, overlap 26.75 ps (budget >= 25 ps: met, it was 20).

**Still open at ss.** The dead time contains the input-to-output delay, the whole overlap and the
pump's turn-off, and all three scale with the corner (ss/ff about 1.6). With the overlap held at
>= 25 ps at ff, the detector's own reset release lands near 72-76 ps at ss with this topology. The second reset path (MPR2, gate rstb)
does not shorten the loop: it fights the evaluation pair until the first path has discharged the
armed node. Ways left: an evaluation stack cut by rstb as well (so that the second path acts one
gate earlier), or a reset delay whose spread over corners is smaller than a gate's.

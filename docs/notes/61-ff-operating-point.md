# 61: no operating point for the ring and the whole core at ff

**Seen.** `make loop-timing`, 21:26 UTC: bench `loop` at ff stopped in its first ring measurement
(benches/ringtune.py): "source stepping failed; Transient op failed, timestep too small". With the
divide-by-two held in reset at the operating point and vdd ramped from 0 (so that the operating point
was the trivial one), the same deck then stopped on "singular matrix: check node xvco.b33", run of
`signoff sim signoff/pll.toml power --corner ff` at 21:41 UTC. tt and ss had found their operating
points (tt only after gmin stepping failed and source stepping succeeded).

**Cause.** At -40 C on ff models an off FinFET leaks so little that the node between a band capacitor
and its off switch (b33) has no DC path the solver can use at vdd = 0, and with vdd up a TSPC stage
out of reset has no single DC solution. A ring deck that starts from an operating point is fragile
for both reasons.

**Fix.** The decks of ringtune, power and loop ramp vdd from 0 in 100 ps and start from zero (`uic`),
as the ring and divider benches already did; the loop keeps its preset vctrl on both filter
capacitors through `.ic`. The bias cell then starts up as on power-up (its start-up is part of the
run). Run that shows it: the note's follow-up in docs/loop-timing.md (ff).

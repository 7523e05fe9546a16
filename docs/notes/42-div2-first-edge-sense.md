# 42: pll_div2 counted the wrong sense of the ring's first edge

**Seen.** The first divider bench drove the dividers from an ideal clock resting low, so its first edge
after a stop was a rising one, and `pll_div2` toggled on vco rising edges: first_edge_errors = 0 at tt,
ff_hot, ff, ss_cold and ss. Reading `pll_vco` (its en = 0 state holds r1 high, so vco rests high) showed
that the ring's first edge on restart is a falling one. The divide-by-two would then have first toggled
on the ring's second edge, and the first fdiv rise would have come N + 1/2 ring periods after the ring's
first edge, not N (DR-6), without the bench noticing.

**Fix.** The bench now reads the stopped ring's level (pll_vco alone, en = 0, operating point) and rests
its ideal clock at that level, so the bench's first edge has the ring's sense. It checks the first fdiv
rise by time at the slowest ring frequency, where the chain's delay (about 105 ps at tt) is under half a
period: first rise - first edge - N T must lie in [0, T/2), which fails for a rise caused by the other
sense of edge. `pll_div2` gets an input inverter (4 + 3 fins) so that its flop toggles on vco falling
edges. Run `signoff sim signoff/pll.toml divider --corner tt`: the log reads "stopped ring: vco =
0.7000 V, so its first edge on restart is falling"; at f_ring_min = 1.827 GHz the first fdiv rise
comes N periods + 105 to 107 ps after the first edge for N = 8, 10, 12 (first_edge_errors = 0), and
div2_speed_ratio = 1.50.

**Interface.** If pll_vco is changed to rest low, pll_div2's input inverter must go, and the bench's
first_edge_errors will show it (3 at f_ring_min).

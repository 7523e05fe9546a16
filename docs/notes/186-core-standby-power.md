# 186: the core's standby power is mostly the ring's V-to-I (open)

**Bench.** Bench power (benches/power.py) runs the whole core at 6 GHz, as before. The same
transient then enters standby in pll_ctrl's order:
- pump_en and obuf_en fall with the standby request, at 41 ns (mid-cycle).
- ring_en and div_rst_n fall on the fourth reference edge after it, at 48.5 ns.

bias_en, band, code and nsel stay as they were, and the clamp stays off. The reference keeps running,
which is the case with the most switching in standby, since pll_lockwin's flop and the detector's
inputs still see ref.

standby_mw is vdd times the mean vdd current over 72.5-92.5 ns, from 12 reference cycles after the ring
stops. The pump's share (standby_cp_mw, and cp_mw while running) goes through a 0 V meter in the pump's
vdd pin. The meter sits in the bench's own copy of pll_core, which the bench writes from
spice/pll_core.spice. The bench fails if the ring still swings over the standby window.

**Seen** (commit 6326c9c; tt 00:10-00:14 UTC, ff_hot 00:15-00:19 UTC):

| corner | power_mw (6 GHz) | standby_mw | standby_cp_mw |
|---|---|---|---|
| tt | 2.244 | 0.818 | 0.040 |
| ff_hot | 3.570 | 1.287 | 0.059 |

With the pump of 0923b3a, whose buffer tail ran through standby, the same bench read standby_mw 0.932
at tt and 1.455 at ff_hot (docs/notes/185).

A scratch copy of the tt deck put a meter in each block's vdd pin (00:22-00:25 UTC). In standby it
read:

| block | standby (uA) | running at 6 GHz (uA) |
|---|---|---|
| pll_vco | 1056 | 2736 |
| pll_cp | 57.1 | 238 |
| pll_bias | 52.6 | 52.6 |
| pll_pfd | 2.0 | 6.9 |
| pll_lockwin | 0.45 | 4.9 |
| pll_div2, pll_div456, pll_obuf, pll_lf | under 0.003 each | 18.5, 8.3, 140, under 0.001 |

**Cause.** pll_vco's en works only on the ring's stop switch and the pull-up that parks r1. The V-to-I
stays on in standby: the devices on vctrl, the fixed share at 0.55 vdd, and the p and n diodes that
copy its current into the headers and footers. It draws 1.06 mA at tt, 90 % of the core's standby
current. The pump (M-4, docs/notes/185) and the bias are now 0.04 mW each.

**Open.** The plan sets no standby power budget for the core, and pll_vco was not changed here. Cutting
the V-to-I with ring_en would move the ring's start-up at a wake. The bias branches would then have to
settle before the first edge, and that edge sets the wake offset (wake_offset_ps). The change needs its
own runs of benches model and ring.

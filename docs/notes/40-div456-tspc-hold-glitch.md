# 40: pll_div456, TSPC stage-3 glitch on a held bit

**Seen.** First schematic of `pll_div456` (9-transistor TSPC flops, stage 2 `b -> n(a) -> n(clk) -> vss`,
stage 3 `y -> n(clk) -> n(b) -> n(rst_n) -> vss`), scratch deck with an ideal 6 GHz clock at tt
(a scratch file outside the project, not kept): at every d2 rising edge a flop that holds 0 (y high) glitched, its state
inverter's output rising to 0.63 V for about 20 ps; the arm bit and q1 glitched together, and fdiv crossed
mid-rail at 1.07 ns, at the first clock edge, instead of 12 cycles later. Doubling stage 2 (4 fins) in the
same order still let the held ya dip to 0.08 V.

That netlist also carried a slip of the schematic's writing: in each flop the node between the stage-1
pull-ups and the node inside stage 2 had the same name; it was fixed together with the reorder below, so
the old stack order was never simulated alone without it, and the glitch depth above is not the old
order's alone. The mechanism below is the expected one; it was not rerun without the slip.

**Cause.** At the clock's rising edge stage 3 starts pulling y down at once (its stack below the clocked
device sits at vss, discharged through n(b) and n(rst_n) while the clock was low), while b only starts to
fall after n(clk) of stage 2 has first discharged its internal node, which n(a) had charged towards b.
So y is pulled down for the time that b needs to fall: the classic TSPC hold glitch, made worse by a
slow d2 edge into four flops' clock gates.

**Fix.** Reorder both stacks so that the race goes the right way: stage 2 is `b -> n(clk) -> n(a) -> vss`
(its internal node sits at vss while the clock is low, so b falls as soon as the clock rises); stage 3
is `y -> n(b) -> n(clk) -> n(rst_n) -> vss` (its internal node is charged towards y through n(b) while
the clock is low, so y cannot start to fall before that node is discharged, by which time b has turned
n(b) off). The state inverters after each flop are skewed low (1 p fin, 2 n fins) so that a residual dip
on y does not reach the logic. With the final sizes (stage 3 of 2 fins) the same scratch deck at tt
shows the held ya still dipping to 0.24 V at a clock edge, but qa stays below 10 mV, fdiv below 1 mV
before its first rise, and fdiv first rises 2.11 ns after the first clock edge (12 cycles plus the
chain's delay). The bench `divider` shows no wrong modulus and no wrong first edge at tt, ff_hot, ff and
ss_cold (`signoff sim signoff/pll.toml divider --corner C`). The remaining dip is the cell's thinnest
margin: a wire study (wire = 2) or a slower d2 edge should be watched on this node first.

**Later.** Note 43 redrew the cell with 66 devices: the stack order of this note is kept (stage 2
`b -> n(clk) -> n(a)`, stage 3 `y -> n(b) -> n(clk)`), the reset foot n(rst_n) is gone, and fdiv now comes
from one flop's y through one inverter skewed low, so the held-high dip is watched on yo (note 43).

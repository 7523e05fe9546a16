# 58: a divider error from an extrapolated fastest ring

**Seen.** Bench `model` at tt (`signoff sim signoff/pll.toml model --corner tt`, 02:38-02:45 UTC), with
the dividers' fastest ring taken from the ring table (band 15, its 0.42-0.45 V slope carried on to
vdd): 11.727 GHz, and at that input the N = 8 chain counted one interval of 7: `div_errors = 1`. The
same chains at band 15's measured fastest frequency (11.13 GHz, `divider.ring_freq()` in the scratch
run of 02:27 UTC) counted no wrong interval.

**Cause.** The starved ring's frequency flattens towards vdd; a straight line from 0.45 V to vdd
overstates it by 5 %, and drove the dividers faster than any ring at that corner can.

**Fix.** `blocks.dividers()` measures the slowest and fastest ring on pll_vco itself
(`divider.ring_freq()`, band 0 at 0.2 V and band 15 at vdd, about 15 CPU-s), as bench `divider` does.

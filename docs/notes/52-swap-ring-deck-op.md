# 52: swap ladder's ring measurement had no operating point with pll_div456 out of reset

**Symptom.** Stage 4 of the swap ladder, `python3 model/swap.py --stage 4 --tstop 400n` (19:46 UTC),
stopped in its ring measurement (the 16 bands at vmid): gmin and source stepping failed, "Transient
op failed, timestep too small", node xvco.vp (build/model/logs/s4_try1.err,
build/model/swap_stage4/swap_tune_mid/swap_tune_mid.log).

**Cause.** model/swap.py's ring deck: benches/ringtune.py's ring (pll_vco, pll_div2, pll_obuf) with
pll_div456 added, so that the ring is loaded as in the loop, and rst_n held at vdd from t = 0, as
ringtune holds it. Out of reset at the operating point, the dynamic (TSPC) nodes of the counter have
no defined DC state. Without pll_div456 the same deck finds its operating point; with it and rst_n
low at t = 0 it finds it too (build/model/swap_stage4/optest, decks b, c, d). A fault of this deck,
not of the cell: the loop deck, the divider bench and model/loop.py all hold div_rst_n low at t = 0.

**Fix.** The ring deck of model/swap.py holds rst_n low at the operating point and releases it at
10 ps, before the ring's enable at 20 ps; the frequency is read after 6 ring cycles, as before.

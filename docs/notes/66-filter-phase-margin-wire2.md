# 66: phase margin under 10 % of its limit at ff_hot: the filter's zero and pole moved

**Seen.** RUN_CI (clean clone of c2fed8f): phase_margin 59.72 deg at ff_hot (limit 55: 8.6 % of
margin). `signoff sim signoff/pll.toml model --corner ff_hot --at wire=2 --out
build/signoff/lead-model-ff_hot-w2` (07:19-07:28 UTC): pm_min_deg 59.435 (8.1 %). The least margin is
the band with the slowest crossover: N = 12, band 9, code 7, I_cp 26.94 uA, K 3.586 GHz/V at 0.4386 V,
f_c 7.28 MHz, pm 59.4 deg, peaking 2.15 dB; the bands the logic picks read 60.8-61.1 deg. The loop
delay (divider 75.2 ps + fdiv -> dn 12.9 ps) takes under 1 deg.

**Cause.** With R 7k x 0.8 and C1 12p x 0.85 the zero sits at 2.8 MHz at ff_hot, only 2.6 times below
that band's crossover (atan 2.6 = 69 deg), and the pole of C2 = C1/21 at about 61 MHz takes 6.8 deg
more; the hold over the reference period takes 2.6 deg. The counted-gain rule puts every code's
crossover near 9 MHz, but the code's step (2.5 uA) leaves the slowest lockable bands near 7.3 MHz.

**Fix.** C1 12p -> 13.5p (zero to f_c/5.3 at the design point) and C2 0.571p -> 0.45p (C1/30, pole at
5.8 f_c). model/sampled.py on that band's figures: pm 59.0 -> 62.5 deg, bandwidth 11.1 -> 10.8 MHz,
peaking 2.17 -> 1.90 dB; at the picked bands 63.8-64.1 deg. The ripple at 500 MHz grows by C2's ratio
(1.27 x: the spur row reads -86 dBc against -35); the standby droop falls (2 nA over 10 us on
13.5p x 0.85: 1.7 mV). The model's own copies of the filter (model/lf.va and model/beh_loop.sp
defaults, model/noise.py's constants, the logic bench's loop model tb/pll_loop_model.sv) follow; the
model bench reads R, C1, C2 from the netlist.
Runs after the fix: see the wire study (docs/wire-study.md) and README's table.

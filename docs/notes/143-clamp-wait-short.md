# 143: the band search's clamp wait was 2.5 time constants, not 5 (review L-1)

**Seen.** Bench clamp (benches/clamp.sp: pll_bias, pll_lf and pll_cp with the pump off, joined as in
spice/pll_core.spice with their 1 fF wire loads; the clamp stepped from vlo to vhi), with the old
CLAMP_WAIT = 336 cycles (672 ns), `signoff sim signoff/pll.toml clamp --corner C`, about 02:24-02:26
UTC (the same values read at 672 ns from the waveforms of the runs of 02:37-02:39 UTC):

| corner | step (mV) | slow tau (ns) | wait / tau | vctrl short of its final value at the wait's end (mV) |
|---|---|---|---|---|
| ss | 133 | 265.7 | 2.53 | 5.39 |
| ss_cold | 133 | 262.4 | 2.56 | 5.16 |
| tt | 140 | 188.1 | 3.57 | 1.96 |
| ff | 147 | 126.0 | 5.33 | 0.34 |
| ff_hot | 147 | 127.8 | 5.26 | 0.38 |

The slow tau is read from the error's fall from 10 % to 1 % of the step (C2 charges first, through the
ladder and switch alone, so the 63 % point, 86 ns at ss, says nothing of the tail).

**Cause.** The wait's sum left out the clamp level's own source: vlo and vhi come from pll_bias's
resistor ladder, 9.6 k || 14.4 k = 5.76 kOhm x rfac (6.9 kOhm at ss), in series with pll_lf's switch
and R. The old comment also had C1 = 12 pF where the cell has 13.5 pF. At ss, tau = (8.4 + 6.9 +
about 1.8 kOhm) x 15.5 pF = 266 ns, as measured. 5.4 mV at 4.2 GHz/V (the counted gain at ss, N = 12)
is about 1 fine count at the count's start.

**Fix.** rtl/pll_bandsearch.sv: CLAMP_WAIT = 768 cycles (1536 ns, 5.8 tau at ss), its timer widened from
9 to 10 bits, the sum in the comment. The buffer on the clamp levels was not tried (cells/ is shared).
Bench clamp (new rows l1_clamp_settle, max 0.5 mV, and l1_clamp_wait_tau, min 5, at every corner),
03:07-03:08 UTC: 0.2085 mV, 5.78 at ss; 0.1913 mV, 5.85 at ss_cold; 0.01953 mV, 8.17 at tt; 0.0002157
mV, 12.19 at ff; 0.0004647 mV, 12.02 at ff_hot; at ss with wire = 2, 0.2086 mV, 5.78 (03:08 UTC). The
same figures came from the runs of 02:37-02:39 UTC. At ss the figure is the same to four digits with
reltol 1e-5 and 0.5 ns steps (scratch copy of the deck, 02:41 UTC). The 0.5 mV row: a quarter of a fine
count at N = 12 (5.86 MHz of the ring) at 11.7 GHz/V, above the steepest counted gain at N = 12 (8.45
GHz/V, ff, band 9, in bench ring's bands of the clean-clone CI run of 5a07375).

The deck needs rshunt = 1e10 (0.1 nS a node) for its operating point at -40 C (ss_cold, ff): direct
Newton, gmin and source stepping fail there, for pll_bias alone and for pll_lf alone; a start from a
vdd ramp (uic) stopped at "timestep too small" on vlo at every ramp tried (0.1, 1, 10 ns). On vctrl
the shunt is 2 ppm of the clamp path.

The search is 2160 cycles longer: 3214 -> 5374 cycles (6.4 -> 10.7 us), lock from cold at N = 12 on
the tt ring table 3440 -> 5598 cycles (logic bench, case cold_n12, and a scratch monitor of
pll_bandsearch's busy, 02:52 UTC). The logic bench's model (tb/pll_loop_model.sv) now clamps through
the ladder's resistance and the switch, 1.8 kOhm + 5.76 (vmid 6.0) kOhm x rfac, in place of 1.3 kOhm.

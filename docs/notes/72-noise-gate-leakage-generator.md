# 72: one bias point read 52 V/sqrt(Hz) of noise from a gate-leakage generator

**Seen.** In a trial of the bias-point decks on the first-cut ring at ss (02:18 UTC,
a scratch folder outside the project), the weighted node current of bias point 8 read 52 V/sqrt(Hz)
(that is 52 rad/fC x A/sqrt(Hz)), flat from 1 MHz to 6 GHz, against 2-4e-12 at the other 31 points.
The per-generator vectors put all of it on `onoise_n.xvco.nmo1p_igs` (52.1) and `_igd` (5.1): the gate
tunnelling shot noise of the output inverter's p device, with r3 held at 0.144 V, which leaves its drain
(o1) at vdd less the n device's leakage.

**Cause.** The kit's BSIM-CMG (OSDI) returns a meaningless gate-current noise at vds near 0 (the
same bias that made that point's operating point singular, note 71). Physically the gate leakage of
these devices is picoamperes: 2qI_g is about 1e-31 A^2/Hz, seven decades under the channel noise.

**Fix.** model/noise.py sums only the channel, drain, source and gate-resistance generators (`id`, `rd`,
`rs`, `rg`, `corl`) and the flicker generator (`1overf`) of each device; the gate-leakage generators
(`ig*`) are left out and their largest share is kept in the result (`gate_generators_left_out`): in
the run of note 70 it is 9e-7 of the white noise.

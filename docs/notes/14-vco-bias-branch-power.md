# 14: ring power the same in every band, half of it in the bias branches

**Seen.** Scratch runs at 16 times the first cut's fins (a scratch file outside the project, tt, 02:20 UTC): the cell drew
1.52 mW in band 8 (4.45 GHz) and 1.53 mW in band 15 (12.4 GHz), and the DC supply current with the ring
stopped was over half of that.

**Cause.** A starved ring takes the current its headers and footers allow whatever its load: the
frequency is current over capacitance and the power is current times vdd, so a band changes the
frequency and not the power. The first cut's mirror (p diode 6 fins, headers 8; n diode 4 fins,
footers 6) ran the V-to-I and the n diode at about the ring's own current, and that current buys no
phase noise.

**Fix.** Headers 4 times the p diode's fins, footers 4.5 times the n diode's: each diode branch carries a
quarter of what one header carries at the same gate voltage. The ring's power at 6 GHz is then set by the header current: the
final cell's headers have 336 fins (the first cut's 8), its band capacitors 10.4-83 fF; bench ring,
ring_power_mw at the band and vctrl of 6 GHz: 1.63 mW at tt, 1.11 at ss, 1.25 at ss_cold, 2.73 at ff,
2.53 at ff_hot (03:33-03:40 UTC).

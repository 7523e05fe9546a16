# 12: oscillator gain relative to frequency moves 1.8 times between hot and cold

**Seen.** Scratch runs of the ring (pll_vco as a plain-SPICE copy with the first cut's V-to-I, loaded by
a stand-in inverter; a scratch script outside the project, not kept), band 15, 02:12 UTC: K_vco/f over vlo..vhi was
1.30 /V at ss, 1.96 at ss_cold, 1.59 at ff, 1.10 at ff_hot and 1.49 at tt. The row needs K_vco 3-8 GHz/V
at every band that locks 4, 5 or 6 GHz, that is K/f within 0.75-1.33 /V if it were the same at 4 and
6 GHz: a ratio of 1.77 between the corners, and the first cut's 1.78 leaves no room.

**Cause.** The slvt device on vctrl runs at 0.27-0.44 V of gate drive, near threshold: its gm/I rises
as the temperature falls, while the fixed share (rvt, gate at vdd) changes little with temperature.
The ring's frequency follows its current with the same ratio at every corner (K/f of the frequency
over K/f of the current: 1.23-1.31), so the spread is the V-to-I's.

**Tried.** (1) An nmos pair on vctrl against vref = vdd/2 (two equal slvt diodes), tail and fixed
share at vdd: 1.15-1.88 /V over the corners at band 15 (ratio 1.63); its vref node then stopped the
transient at ss (note 13) and added a noise source on the control path. (2) Source degeneration of
the vctrl device by an nmos in triode (gate at vdd): DC currents in a scratch deck, 1.11-1.89 /V at
1 fin, worse with more: the degeneration is too weak at 0.35 V of gate drive.

**Fix.** One slvt device on vctrl beside a fixed share in slvt (gate at vdd), not rvt: the slvt fixed
share gives more current cold and less hot, against the vctrl device's gain. Ratio over the corners
1.54-1.61 in the same scratch runs; the fins of the two devices (22 and 15 in the final cell) set the
middle. Bench ring on the final cell (`signoff sim signoff/pll.toml ring --corner C`, 03:33-03:40 UTC):
K/f at vmid 0.73-0.83 /V at ss, 0.74-0.83 ff_hot, 0.91-1.04 tt, 1.06-1.22 ss_cold, 1.07-1.21 ff; the
counted K over every band that can lock 4, 5 or 6 GHz is 3.19 GHz/V (ff_hot) to 7.65 GHz/V (ff). The
spread still fills most of the 3-8 window: the lowest gain sits 6 % above 3 and the highest 4 % under 8.

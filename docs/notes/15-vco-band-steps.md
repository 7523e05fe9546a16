# 15: a target between two bands at the slow corners (binary capacitor bank)

**Seen.** benches/ringtune.py's table on the 36-fin-unit ring (one vctrl device, band unit 8.8 fF),
02:41-02:45 UTC: at ss_cold 6 GHz sat in no band's [f(vlo), f(vhi)] (band 13: 5.105-5.998 GHz, its count
at vhi 255 against 256; band 14: 6.134-7.175 GHz); at ss, with the logic's own choice, 4 GHz and 5 GHz
sat 1.0 % and 0.9 % inside the window of their band (02:48 UTC), against the plan's 5 %.

**Cause.** A binary bank makes the node capacitance linear in the code, so the frequency steps are
equal in capacitance, not in ratio: 12-15 % a band at the top of the bank and 4 % at the bottom for a
3.2 : 1 spread. At ss and ss_cold the targets sit in the top half of the bank (the ring is slowest
there), where a band's step (12.4 % from band 13 to 14 at ss) is as wide as its control window (vlo to
vhi at K/f = 0.8-0.9 /V: 11-12.5 %). At ff the same targets sit in the bottom half (4-6 % steps).

**Tried.** Band-switched V-to-I units (each band bit adding 2^b/19 of the V-to-I current besides
removing its capacitors, for equal-ratio steps), 02:53 UTC: at ss the power rose only 24 % from band 0
to band 15 where the current should have risen 80 %, and K/f fell from 1.05 to 0.57 /V: the ring does not
follow the extra current (its inverters, not the headers, set the top bands' speed). Not kept.

**Fix.** A larger fixed capacitance (ring inverters about 1.6 times the header's fins, 45 nm) and the
unit the five corners' tables allow (10.4 fF): the top step at ss is 13 %, the bands spread 2.1 : 1
(ff_hot) to 3.3 : 1 (ss_cold), and ff's lowest band still reaches under 4 GHz (3.72 GHz at 0.25 V).
Every target is lockable at every corner, but the margin depends on where each target falls between
two bands: bench ring on the final cell, margin_min_pct (least margin of the band the logic picks) 3.6 %
at tt, 1.8 % at ss, 0.5 % at ss_cold (6 GHz between bands 14 and 15), 2.4 % at ff, 4.1 % at ff_hot.
The plan's 5 % is not met at four corners: it needs equal-ratio steps (about 8 % for 16 bands over
3 : 1), which a binary capacitor bank alone cannot give, or a wider window, which the gain row caps.

# 19: a band picked at one temperature end does not hold its target at the other (review case C-3)

**Seen.** Bench bandtemp (benches/bandtemp.py) on the 03:41 ring cell, `signoff sim signoff/pll.toml
bandtemp --corner C --out build/signoff/c3-...`, 07:20-07:42 UTC. c3_misses 4 of 6 at ss (ss against
ss_cold, both ways), 2 of 6 at ff (ff against ff_hot), 3 of 6 at ss with wire = 2. The cases that miss:

| corner | target | picked at | band, code | needed vctrl at the other end |
|---|---|---|---|---|
| ss | 4 GHz | 125 C | 12, 7 | 0.2277 V at -40 C (-22.3 mV) |
| ss | 5 GHz | 125 C | 14, 8 | below 0.20 V at -40 C (5.016 GHz at 0.20 V) |
| ss | 5 GHz | -40 C | 13, 5 | 0.4579 V at 125 C (-7.9 mV) |
| ss | 6 GHz | -40 C | 14, 6 | beyond vdd at 125 C (5.892 GHz at 0.665 V) |
| ff | 5 GHz | -40 C | 4, 4 | 0.5413 V at 125 C (-91.3 mV) |
| ff | 6 GHz | -40 C | 8, 4 | 0.5424 V at 125 C (-92.4 mV) |

At ss with wire = 2 the 6 GHz pick at -40 C moves to band 15, which holds (0.3823 V at 125 C); the 4
and 5 GHz cases miss by -15.4, -37.2 and -22.4 mV. Kept across the ends, the pump code meets a counted
gain 0.60-1.67 times the one it was computed for (kvco_ratio), and the loop bandwidth moves with it.

**Cause.** The ring runs faster cold at a fixed vctrl: at vmid by 4.3-9.6 % at ss (-2.5 to -5.3 % per
100 C, the top bands the most) and by 11.4-14.6 % at ff (-6.2 to -7.7 % per 100 C); the shift is
smaller at 0.25 V (ss 1.7-7 %) than at 0.45 V (ss 9-13 %), as the slvt vctrl device's gm/I rises cold
(note 12). The search puts the target near mid-window at its own end, so a band picked cold must climb
that shift hot in the upper half of its window, and one picked hot must fall it cold in the lower half.
At ff_hot the tuning curve flattens above vmid (5.5-6 % from vmid to 0.45 V), against an 11-15 % shift.
At ss, a band's window over 0.25-0.45 V (14.5-16.6 % at 125 C) less the shift is narrower than the top
bands' step (about 13 %): taken over both ends, the common ranges [f(-40 C, 0.25 V), f(125 C, 0.45 V)]
of bands 13 and 14 leave 5 GHz in a gap (4.979 to 5.136 GHz; 4.950 to 5.101 at wire = 2). At ff two
bands hold each target at both ends (4 GHz: 0 and 1; 5 GHz: 5 and 6; 6 GHz: 9 and 10), but the
nearest-mid-window pick at -40 C takes a band whose target needs a vctrl that 125 C cannot give.

**Tried.** (1) The search's acceptance window alone, on the tables of those three runs (a scratch
script, a scratch file outside the project, not kept: model/rule.py's search() with its vlo/vmid/vhi fractions
set in the script, vmid midway, each from 0.35 to 0.70 vdd in steps of 0.005 vdd, the needed vctrl by
the tables' interpolation): the best window leaves -31.2 mV at ss (0.35-0.56 vdd), -3.4 mV at ff
(0.38-0.52 vdd) and -23.4 mV at ss with wire = 2; one window for all three, at best -72.7 mV (0.41-0.59
vdd). At ss no window can do it: 5 GHz has no band that holds both ends (the 3.1 % gap above).

**Fix.** Not made (the lead decides; model/rule.py and the ring are not this bench's). No pick rule
alone mends ss: 5 GHz has no band that holds both ends. A ring with a smaller temperature shift at a
fixed vctrl (about half: at most about 5-6 % at vmid over -40 to 125 C), or a wider window per band
with more room above vmid at the hot ends, would let adjacent bands' common ranges overlap; a rule that
re-searches on drift is a change of the logic. Until then rows c3_band_temp_misses and c3_band_temp_margin miss.

# 69: the note 68 ring spread the loop bandwidth: bandwidth_low at ff kept 9 %, the design f_c moved to 9.5 MHz

**Seen.** Bench model on the ring of note 68 (its V-to-I bends the tuning curve upward: the sram device
on vctrl is under threshold at the bottom of the window), F_C = 9 MHz in model/rule.py: at ff, bw 8.76-18.71
MHz and pm 60.84 deg, both at N 10 band 7 code 3, a band that locks 5 GHz at 0.294 V where its local gain
(4.85 GHz/V) is two thirds of its counted gain (7.17 GHz/V); at tt bw 9.18-15.74 MHz (helper runs of note
68, `signoff sim signoff/pll.toml model --corner C --out build/signoff/c3-model-C-w1`, 22:45-23:05 UTC).
At wire = 2 (ff, the same cells, `... model --corner ff --at wire=2`, 23:08-23:12 UTC): bw_min 8.86 MHz,
pm 60.98 deg. bandwidth_low kept 9.5 % of margin at wire = 1, under the wire study's aim of 10 %.

**Cause.** The pump code normalises the counted gain over vlo..vhi; the local gain at the lock vctrl
moves more about it on the bent curve (0.64-1.39 of it at ff), so the lowest bandwidth falls at the
bands that lock low in the window. The upper rows kept more room (bandwidth_high 18.7 against 25).

**Fix.** The rule's design crossover F_C = 9.5 MHz (9 before; rtl/pll_codes.svh rewritten by `make
codes`). First by arithmetic on the logged loops of the five model runs above (each band's dcount gives
its code at the new A_CODE; the sampled loop of model/sampled.py with that code's current): F_C 9.0 /
9.5 / 10.0 / 10.5 MHz gives bw 8.76-18.71 / 9.18-18.71 / 9.18-23.03 / 10.69-23.03 MHz and pm_min 60.8 /
62.4 / 62.4 / 63.1 deg; 9.5 keeps both bandwidth rows over 10 % with the code steps as they fall. Then on
transistors with the three cells of notes 67, 68 and 95 (`signoff sim signoff/pll.toml model --corner C
--out build/signoff/integ-fc95-model-C`, lead's integration worktree, 23:12-23:16 UTC): ff bw 10.665-18.686
MHz, pm 63.08 deg; tt bw 9.178-17.503 MHz, pm 65.08 deg; every model row met; bench logic at the new
table (`... logic --out build/signoff/integ-logic`, 23:09 UTC): 0 failures, 21 cases, 0 unknown outputs.

**Not run here.** The other corners and wire = 2 with F_C = 9.5 MHz: the CI run and the wire study of
the wire study's close give them.

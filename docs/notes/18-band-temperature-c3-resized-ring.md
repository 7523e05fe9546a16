# 18: review case C-3 on the ring resized for range margin (note 17): ss better, ff worse

**Seen.** Bench bandtemp on the note 17 cell, `signoff sim signoff/pll.toml bandtemp --corner C --out
build/signoff/bandtemp-C-w1-1648` (wire = 1), 16:48-16:52 UTC:

| corner | c3_misses | c3_vmargin_mv | kvco_ratio | cases that miss |
|---|---|---|---|---|
| ss (against ss_cold) | 1 of 6 (4 before, note 19) | -50.0, a bound (-215 before, a bound) | 0.68-1.57 | 6 GHz picked at 125 C (band 15, code 7, 0.2746 V): at -40 C band 15 runs 6.177 GHz at 0.20 V |
| ff (against ff_hot) | 3 of 6 (2 before) | -127.3 (-92.4 before) | 0.63-1.57 | every target picked at -40 C: needs 0.5256-0.5773 V at 125 C |

At ss the cases of 4 and 5 GHz now hold both ways (least margin 49.8 mV): the windows are wider
(K/f at ss 0.81-0.99 /V against 0.73-0.83) and the lower bands shift less with temperature at vmid
(bands 10-13: 3.2-5.4 %, note 19: 4.3 % and up), but band 15 still moves 9.5 % (-5.28 % per 100 C,
the bench's log). At ff the bands picked at -40 C sit at 0.371-0.381 V there (just above vmid,
0.3675 V), and the ring moves 10.5-15.2 % from 125 C to -40 C at vmid (bands 0, 8, 15; scratch check
below), so holding them at 125 C needs 76-127 mV above the window; the bands picked at 125 C hold at
-40 C with 35-45 mV to spare. At ss with wire = 2
(`--at wire=2 --out build/signoff/bandtemp-ss-w2-1716`, 17:16-17:21 UTC): c3_misses 1 (3 before),
c3_vmargin_mv -50 (a bound; -37.2 before), the same 6 GHz case (band 15 picked at 0.2852 V at 125 C).
bandtemp at ff with wire = 2 was not run.

**Cause.** As note 19: the ring is 3-15 % faster cold at a fixed vctrl; the fixed share MB (slvt, gate
at vdd) loses current hot, which is what keeps K/f within 0.81-1.35 /V over the corners (note 12).
At ff the higher K/f at -40 C (1.12-1.33 /V) did not widen the 125 C windows (0.82-0.95 /V)
enough to take the shift.

**Tried.** A scratch check of the temperature shift at vmid and K/f over vlo..vhi (a scratch file outside the project,
not kept; wire = 1, 16:55-16:58 UTC): MB rvt 28 fins in place of slvt 14 took K/f to 0.44-0.83 /V and
the shift to 6.3-12.5 % at ss and 15.0-18.8 % at ff (worse on both; the fixed share grew). Not kept.

**Fix.** Not made in this session: halving the shift needs a V-to-I whose current does not fall hot
(a fixed share nearer its zero-temperature-coefficient bias), which the range work left no time to
design and check; rows c3_band_temp_misses and c3_band_temp_margin still miss.

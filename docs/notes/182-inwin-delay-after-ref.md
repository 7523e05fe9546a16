# 182: inwin's delay after ref's rise, measured by bench lockwin (review M-1)

**Seen.** Review M-1: pll_lockwin's output flop fires on ref's rise, and pll_lockdet samples inwin on
the same rise. The flow constrains inwin with a 400 ps input delay (0.2 of the reference period,
flow/constraint.sdc), which no measurement supports, so its hold check means nothing.

**Measurement.** Bench lockwin now prints two figures:
- inwin_delay_ps: the largest delay from ref's crossing of vdd/2 at the lock window's input to inwin's
  next crossing of vdd/2, rising or falling;
- inwin_delay_min_ps: the least of the same delays, for the hold side.

How they are taken:
- Cases: the eleven phase points of figure errors (0, +-20, +-50, +-200, +-1000, +-1900 ps). Each runs
  4 reference cycles from the supplies' ramp, with the pump, the drivers and the wire loads as in the
  bench.
- Each crossing of inwin after the run's first reference rise is timed against the last reference
  rise before it.
- The deck's wrdata now writes v(ref) as well.
- benches/inwin_delay.tcl measures, called by benches/lockwin.py. It fails on:
  - a missing or garbled file;
  - a reference that never rises;
  - a crossing more than T/2 after a reference rise;
  - no crossing at all.
- tests/inwin_delay_test.tcl tests it (make tcl-tests):
  - a known rise (30 ps) and fall (55 ps);
  - two files in both orders (largest 80 ps, least 30 ps);
  - a crossing far from any reference rise;
  - a missing file, a flat reference, an inwin that never moves, a garbled line and no file, each of
    which must fail.
- The bisection runs, at the window's edge, are measured the same way and logged, not counted.

What the cases hold: in every run inwin falls at the first reference rise, from its power-up level, and
in the runs that read in (0, +-20, +-50 ps) it rises at the second. So the figure's falls are the
output flop's first clocking after power-up, the same path as a fall in lock. No run falls from a
settled in.

**Runs** (`signoff sim signoff/pll.toml lockwin --corner C -j 1`). The kept load of note 180 is
commit ef99514; the first load is f737b5a (tt, ss, before inwin_delay_min_ps, whose value there comes
from the log) and 418ea47 (ff, ss_cold). Figures in ps:

| corner | UTC, kept | inwin_delay_ps: rises, falls | inwin_delay_min_ps | bisection runs | first load | CPU-s, kept (first) |
|---|---|---|---|---|---|---|
| tt | 00:56-01:01 | 30.2: 19.9, 29.7-30.2 | 19.9 | 19.9-29.8 | 30.2, 19.9 | 280 (285) |
| ss | 01:01-01:06 | 41.4: 27.1, 41.0-41.4 | 27.1 | 27.1-41.1 | 41.4, 27.1 | 335 (304) |
| ss_cold | 01:12-01:17 | 36.2 | 24.0 | 24.0-35.7 | 36.2, 24.0 | 305 (311) |
| ff | 01:07-01:12 | 22.1 | 14.9 | 14.9-21.9 | 22.1, 14.9 | 303 (285) |
| ff_hot | 01:18-01:22 | 25.3 | 16.8 | 16.8-25.2 | not run | 273 |

The slowest is ss: 41.4 ps, a fall. The fastest is ff: 14.9 ps, a rise. The feedback net's load
moves neither.

**For the flow** (not changed here; flow/ is the logic's): inwin's input delay could be set from these
figures:
- a late delay of 41.4 ps (ss), with margin;
- an early delay of 14.9 ps (ff).

These are measured from ref at the lock window's input. pll_ctrl's clock tree on clk (depth 2-3 in
the run of note 180) delays its capture flops further. So with an early delay near 15 ps, the hold
check at pll_lockdet's flop may need hold buffers on inwin, or sampling on ref's fall (M-1's other
fix).

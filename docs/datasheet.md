# sutcoreclock datasheet

Core clock PLL on ASAP7 (predictive FinFET models), pre-layout, schematic netlists with wire loads
(0.15 fF x wire on local nets, 1 fF x wire between blocks). Every FinFET carries its junction area and
perimeter (architecture.md's rule: ASEJ = ADEJ = nfin x 27 nm x 34 nm, PSEJ = PDEJ = nfin x 27 nm + 68 nm;
docs/notes/136, review J-1). Every figure names the run that made it.
RUN_CI is the `.ci/run` on a clean clone of commit e019d28, 2026-12-25 01:53-02:32 UTC: exit 0, `SIGNOFF PASS`,
51 of 51 spec items, 38 min 3 s wall on 8 cores and 287.7 CPU-minutes, over CI's aim of 30 min and 240
(docs/run-details.md, signoff/pending `ci-time`). The wire study (ring and model only) is against it; the
corners' crossings (docs/crossings.md) of benches pfdcp, spe, spur, lockwin, cpdump, power and model are
runs of RUN_CI's commit; those of benches ring, divider, clamp and obuf are runs of commit a6c2764
(docs/crossings.md as of commit 0923b3a), whose ring, divider, filter and buffer cells are RUN_CI's. Every figure of each bench at each corner is in docs/figures.md. "Design run"
marks a `signoff sim` run of one bench at one corner while designing. Only `SIGNOFF PASS` is a sign-off:
RUN_CI ends in it, and signoff/pending lists what the project still holds open (budgets of the
architecture, DR-2 at wire = 2, CI's time, the finds made on the way).

## Operating conditions

| quantity | value |
|---|---|
| reference | 500 MHz |
| output | 4.0, 5.0, 6.0 GHz (N = 8, 10, 12: /2 then /4, /5, /6) |
| supply | 0.70 V +-5 %; a move after the band search is not covered (Band temperature) |
| temperature | -40 to 125 C |
| corners | tt (0.70 V, 25 C), ss (0.665 V, 125 C), ss_cold (0.665 V, -40 C), ff (0.735 V, -40 C), ff_hot (0.735 V, 125 C); R x 1.2 and C x 1.15 at ss and ss_cold, x 0.8 and x 0.85 at ff and ff_hot |
| load | clkout 20 fF |

## Ports of the analog core (`spice/pll_core.spice`)

| port | dir | from / to | meaning |
|---|---|---|---|
| vdd, vss | supply | | 0.70 V +-5 % |
| ref | in | board | 500 MHz reference |
| bias_en | in | pll_ctrl | bias on (stays on in standby) |
| pump_en | in | pll_ctrl | pump legs and the dump buffer's large tail on; low holds the detector in reset; falls with the standby pin |
| ring_en | in | pll_ctrl | ring runs; low stops it |
| div_rst_n | in | pll_ctrl | dividers out of reset |
| obuf_en | in | pll_ctrl | clkout on (retimed by the ring inside pll_obuf); only while locked; falls with the standby pin |
| band[3:0] | in | pll_ctrl | ring band (higher code faster) |
| icp[3:0] | in | pll_ctrl | pump current (code + 1) x 2.5 uA at rfac = 1 (R-referenced) |
| nsel[1:0] | in | pll_ctrl | 0 -> N = 8, 1 -> N = 10, 2 -> N = 12 |
| clamp[1:0] | in | pll_ctrl | vctrl clamp: 00 none, 01 vlo = 0.4 vdd, 10 vmid = 0.5 vdd, 11 vhi = 0.6 vdd |
| vctrl | out | bench, observation | control voltage |
| up, dn, inwin, fdiv | out | pll_ctrl | detector outputs, lock-window flag (retimed to ref), divided clock |
| vco, clkout | out | clock tree | ring output, buffered output (20 fF) |

## Control logic (`rtl/pll_ctrl.sv`), registers and reset values

Clocked from ref (500 MHz), asynchronous active-low rst_n, standby request synchronised in two flops.
Register interface: reg_we, reg_addr[3:0], reg_wdata[15:0], reg_rdata[15:0] (write at the rising edge).

| addr | name | bits | access | reset | meaning |
|---|---|---|---|---|---|
| 0 | NSEL | [1:0] | rw | 2 (N = 12) | divider select; 3 is ignored; a write while running restarts the band search, in standby it makes the wake search again |
| 1 | BAND | [3:0], [4] force | rw | 0, force 0 | band in use (found or written); force keeps the written band; the search counts it at vlo and vhi and writes its pump code from its counted gain (review M-3) |
| 2 | CODE_SEL | [3:0] | rw | 0 | table entry that CODE reads and writes |
| 3 | CODE | [3:0] | rw | per band: 5 for bands 7, 8, 9, 11; 6 for the others | pump code of band CODE_SEL; the band search writes its band's entry (from model/rule.py at tt, tests/cases/logic_bands.py) |
| 4 | K | [5:0] | rw | 16 | in-window cycles for lock |
| 5 | STATUS | [0] lock, [1] sticky loss (write 1 clears), [2] search done, [3] search failed, [7:4] state | ro | 0 | states: 0 BIAS, 1 DIVUP, 2 SEARCH, 3 TRACK, 4 LOCKED, 5 PARK, 6 STOPPUMP, 7 STANDBY |
| 6 | CLO | [11:0] | ro | 0 | fdiv count at vlo over 256 cycles, band found or forced |
| 7 | CHI | [11:0] | ro | 0 | fdiv count at vhi, same |
| 8 | SEARCHES | [15:0] | ro | 0 | band searches since reset |

Pump-code rule (model/rule.py, the one source; rtl/pll_codes.svh is generated from it): from the
counted gain dcount = count(vhi) - count(vlo) over 256 reference cycles, code = round(244.49 / dcount) - 1,
clipped to 0..15, for an open-loop crossover of 9.5 MHz with R = 7 kOhm (9 MHz before docs/notes/69) (I_cp R is free of the resistor
spread). The benches that need "the code the logic picks" call the same rule on the ring they measure.

## Start-up, standby and wake (reference cycles of 2 ns)

| step | what | cycles |
|---|---|---|
| reset release | BIAS: bias_en up, vctrl clamped at vmid | 128 (bias settles within 200 ns) |
| DIVUP | div_rst_n up; vctrl clamped at vmid only after the bias wait | 1 |
| SEARCH | ring_en on the next rising edge; pump off, vctrl clamped: successive approximation of band[3:0] at vmid over 64-cycle counts, then the two bracketing bands counted at vlo and vhi over 256 cycles each; accept when count(vlo) <= 256 <= count(vhi); nearest mid-window wins; code from the counted gain; waits of 768 cycles after each clamp change (5.8 time constants of C1 through R, the bias ladder and the clamp switch at ss: bench `clamp`, review L-1) and 8 after each band change | about 5400 |
| TRACK | clamp off, pump_en on the following falling edge | until lock; over 2048 cycles without lock returns to SEARCH |
| LOCKED | after K = 16 consecutive in-window cycles, counted from the first whole cycle with pump_en high; inwin sampled on the falling edge of ref (reviews M-1, M-2); loss after 4 consecutive out-of-window cycles or an fdiv count off by more than +-2 over 256 cycles (sticky flag), back to SEARCH | |
| standby | pump_en and obuf_en fall with the standby pin itself, with no reference edge; after the two-flop synchroniser, STOPPUMP (one cycle), then STANDBY: ring off, dividers in reset, clamp off (vctrl held on the filter), band and codes kept, lock cleared | 4 (5 edges, see below) |
| wake | div_rst_n first; ring_en on the next rising edge; pump_en on the following falling edge (both detector inputs low); clamp off from standby to lock (review W-1; a wake that must search is clamped by the search); TRACK, or SEARCH when N or band was written in standby or no search had completed (review C-1) | 1.5, then relock |

vctrl through standby and wake: from the standby pin to lock no clamp is driven and the pump is off
until pump_en, so vctrl stays on the filter (C1 and C2 through R), moved only by the standby leakage
(bench model's leak_max_na) and by about 0.4 fC that the dump buffer's large tail takes as pump_en
rises (docs/notes/185). ring_en leaves pll_ctrl at most 320 ps and pump_en at most 500 ps after their
launching edges (flow/constraint.sdc, rows m5_ring_en_delay and m5_pump_en_delay; review M-5).
A forced band (BAND with force) is counted at vlo and vhi after the 768-cycle clamp waits and gets the
code of its counted gain, accepted or not: a forced search takes 2875 cycles at N = 10 (bench logic,
case m3_forced_band_ss; docs/notes/179).

Cold start to lock at N = 12 on the tt ring table: 5598 cycles (11.2 us) in the logic bench's model
(bench `logic`, case cold_n12, RUN_CI; 3440 cycles with the 336-cycle wait). Each fdiv count is read 24 cycles after its window closes (the
counter's carries settle within four edges of the slowest fdiv, docs/notes/135).

## The output clock through every mode change

clkout is either whole pulses at the locked frequency or low. pll_ctrl raises obuf_en one reference
cycle after lock rises and drops it at the edge where lock falls, whatever the cause, so the core never
sees the ring while the loop searches or settles. Inside pll_obuf a two-latch flop clocked from the
ring retimes obuf_en: it is sampled as vco rises and the gate opens or closes only between pulses, so
the first and the last pulse of clkout are whole (bench `obuf`). clkout is high while vco is low.
After obuf_en rises the first rising edge of clkout follows within 0.9-2.2 ring cycles; after it falls
the last pulse ends within 0.34-1.6 cycles (design runs of bench obuf at the five corners, docs/notes/169).
With obuf_en low, and whenever the ring is stopped (vco = 1), clkout is low.

The table gives what clkout, lock and the sticky loss flag do at each event. The lock flag tells the
core's clock control that clkout runs at the target, and the sticky loss flag tells it that the clock
stopped because lock was lost rather than by a write or standby.

| event | clkout | lock | sticky loss (STATUS[1]) |
|---|---|---|---|
| power-up and reset release | low through BIAS, SEARCH and TRACK; first pulse one cycle after lock | rises after K = 16 consecutive in-window cycles | 0 |
| loss, lock detector (4 cycles out of window) | stops at the edge where lock falls, low through the new search, back one cycle after the next lock | falls | set 2 cycles after lock falls |
| loss, fdiv count off by more than +-2 over 256 cycles | stops one cycle before lock falls, then as above | falls | set when lock falls |
| write of NSEL or BAND while locked | stops 2 cycles after the write | falls 3 cycles after | not set |
| write during a search, the last cycles included | stays low; the search restarts for the new setting, a written forced band is kept | low | not set |
| failed search (PARK), track timeout | low | low | not set; search_failed is set on a failed search |
| standby, reference running | stops at once with the pin, with the pump; the ring stops at STANDBY, 2 or more edges later | cleared at the 5th rising edge after standby rises | unchanged |
| standby, reference stopped within 5 edges | stops at once with the pin, with the pump; the ring runs on until the reference returns | keeps its last value until the reference returns, cleared at the 5th edge (edges before the stop and after the restart count) | unchanged |
| wake (standby falls) | back one cycle after relock | div_rst_n at the 4th edge, ring_en at the 5th, pump_en half a cycle later; clamp none throughout; lock about 24 cycles after standby falls (bench logic's model, case w1_wake_no_clamp) | unchanged |

Standby must stay high for at least five rising reference edges before it falls (six when it rises
asynchronously, since the first flop can miss the first edge); edges before a stop of the reference
and after its restart both count, and once standby is high the reference may stop at any time. The
ring is stopped by the sequencer, never by the pin, so that pll_obuf's flop closes on a whole pulse
before the ring stops (docs/notes/168); with the reference stopped the ring's power is spent until it
returns (signoff/pending `standby-ring-no-ref`). Standby that falls before five edges leaves the
enables as they were and can pump vctrl away while the reference is stopped (bench logic, case
`l10_standby_ref_stops`, which reports that order; docs/notes/162). An asynchronous reset while running
stops the ring and obuf_en together and can cut the last pulse (signoff/pending `obuf-reset-running`).

## Cells

The cells of the analog core, with their device counts and design points:

| cell | devices | what it is | design point |
|---|---|---|---|
| pll_pfd | 40 | precharged dynamic PFD (Johansson), two reset paths (first path 3 fins, second path 2 fins, evaluation pair 6 fins; docs/notes/32, 139), slvt reset AND and output stages (output 8 and 5 fins slvt; docs/notes/137, 139), slvt evaluation devices (docs/notes/150: the real fb edge of review L-8) | overlap 18.50-31.25 ps over corners (RUN_CI); en = 0 holds reset |
| pll_cp | 80 | switched source and sink mirrors, binary legs 1, 2, 4, 8 on one drain node a side, steered to iout or to a branch held at vctrl by a unity-gain buffer (tail 128 fins, four times the top code's leg; pair 256 fins; 2 pF hold: docs/notes/145, review L-2); replica pair of four units (MNR 8, MPR 12 fins; docs/notes/95) and trim amplifier for up/dn match; en cuts only the legs | I = (code + 1) x 2.5 uA at rfac = 1 |
| pll_lf | 28 | R 7 kOhm, C1 13.5 pF, C2 0.45 pF (C1/C2 = 30, docs/notes/66); clamp to vlo, vmid, vhi | zero at f_c/5.6, pole at 5.5 f_c (design f_c 9.5 MHz) |
| pll_vco | 36 | 3-stage starved ring (530 rvt p and 396 lvt n fins at 36 nm, docs/notes/138), V-to-I of a vctrl device (16 fins slvt) and an under-threshold one (60 fins sram) whose current and gain rise hot, beside a fixed device (4 fins slvt, gate at vdd) and a fixed share set by a device (29 fins slvt, gate at 0.55 vdd from a ratio divider), so the ring's gain does not follow the resistors (docs/notes/68, 176), mirrors at 40 nm, 4-bit binary capacitor bank (14 fF x cfac unit, docs/notes/138; switches 22 fins a unit), stop switch (docs/notes/17) | about 1.9 mW at 6 GHz (tt) |
| pll_div2 | 19 | TSPC /2, reset, counts falling vco edges; stage 2 with its a-gated device above the clocked foot (docs/notes/67) | |
| pll_div456 | 66 | TSPC /4/5/6 counter, self-correcting, arm flop for the first edge | fdiv = q1 AND arm |
| pll_lockwin | 40 | two-sided window: reset-path copy as tau_ld, TSPC flops | tau_ld - overlap 40-100 ps |
| pll_bias | 16 | R-referenced mirror (0.6 vdd over R), start-up, clamp ladder 0.4, 0.5, 0.6 vdd | ibias = 5 uA x (vdd/0.7)/rfac |
| pll_obuf | 38 | input inverter on vco (the ring's old load, 1 p and 2 n fins), clock buffers, the enable retimed by a two-latch C2MOS flop clocked from the ring with en inverted ahead of it (docs/notes/165, 166), a NAND gating the inverted ring phase, three inverters (output 32 p, 27 n fins) | clkout high while vco is low; whole first and last pulses at any phase of en (bench `obuf`) |

## Figures at every corner (RUN_CI)

All figures of every bench are in docs/figures.md; the tables below are the ones the rows and budgets
read. Order of corners: tt, ss, ss_cold, ff, ff_hot.

### Oscillator and bias (bench `ring`)

The ring's 16 bands over the control window, the logic's band and code for 4, 5 and 6 GHz, and the bias:

| figure | tt | ss | ss_cold | ff | ff_hot | limit or budget |
|---|---|---|---|---|---|---|
| lowest frequency covered, vctrl 0.25-0.45 V (GHz) | 2.298 | 1.554 | 1.446 | 3.588 | 3.442 | <= 4.0 |
| highest frequency covered (GHz) | 9.115 | 7.030 | 7.364 | 11.750 | 10.530 | >= 6.0 |
| least band overlap (%) | 52.8 | 49.1 | 49.4 | 61.5 | 61.7 | >= 10 |
| top band at vctrl = vdd (GHz) | 10.847 | 7.937 | 9.035 | 14.621 | 12.178 | (DR-8) |
| counted K_vco over every band that can lock 4, 5, 6 GHz (GHz/V) | 4.80-7.37 | 4.82-6.17 | 5.52-7.75 | 5.74-8.45 | 5.00-7.49 | 3-8 (8.45 at ff is over it) |
| pump codes the logic gives them (both counter readings, review L-6) | 4-5 | 5-6 | 4-5 | 3-4 | 4-5 | mid-range |
| band spread, top over bottom band at vmid | 3.15 | 3.65 | 3.90 | 2.58 | 2.47 | about 2.5 (wider at tt, ss, ss_cold: range at wire = 2, docs/notes/17) |
| least margin of a picked band's target inside [f(vlo), f(vhi)] (%) | 6.9 | 2.7 | 2.9 | 6.9 | 7.1 | about 5 (not met at ss, ss_cold; 1.2 and 1.1 there at wire = 2 in the wire study, before the ring of docs/notes/176) |
| ring power at 6 GHz (mW) | 1.91 | 1.16 | 1.08 | 3.16 | 3.12 | about 1.5-2 at tt |
| free ring's phase noise at 1 MHz from 6 GHz (dBc/Hz; bench model's noise budget, review L-15) | -79.77 | -78.46 | -77.43 | -81.86 | -82.46 | (estimate from impulse sensitivity and .noise) |
| ibias (uA) | 5.02 | 3.87 | 3.90 | 6.65 | 6.74 | 5 x (vdd/0.7)/rfac |
| bias settled from a 100 ns vdd ramp (ns from ramp start) | 99.4 | 99.6 | 99.4 | 99.2 | 99.3 | <= 200 |

The ring of docs/notes/176 widens the overlaps (30.9 % at ss before) and raises the counted gain, so the
logic picks lower pump codes. Reviews X-1 and X-2 hold it with slow devices and fast passives (R -20 %,
C -15 %; RUN_CI's rows x1_ring_crossing_targets, x1_ring_crossing_overlap and x2_bandwidth_crossing):
bench ring at ss misses 0 of the targets 4, 5, 6 GHz with a least overlap of 54.9 %, and bench model at
ss_cold reads a least bandwidth of 11.89 MHz (>= 8); before that ring, 6 GHz had no band there and the
bandwidth was 7.78 MHz (docs/notes/176). `make crossings` ran every block's shortest bench at the seven
crossings with 0 rows missed: benches ring, divider, clamp and obuf on commit a6c2764 (2026-12-24
20:00-21:09 UTC), and the benches of the blocks that changed since, pfdcp, spe, spur, lockwin, cpdump,
power and model, on RUN_CI's commit e019d28 (2026-12-25 02:36-03:48 UTC, 49 runs, 0 failed; not in CI).
The tightest rows are DR-2's dead time, 69.22 ps at ss with R -20 %, C -15 % (limit 70), the linear
range, 1.94 ns (limit 1.9), and relock, 71 cycles at ss with R -20 %, C -15 % (limit 100; 59 at ff_hot at
0.665 V with R -20 %, C -15 %).

Tuning curves: docs/plots/tuning.png (bench ring's bands.csv of RUN_CI, `make plots`).

### Output buffer (bench `obuf`)

pll_vco with pll_div2 on vco drives pll_obuf into 20 fF and 1 fF x wire at the band and vctrl of 6 GHz
that the logic picks. The enable comes through the kit's BUFx2 on transistors and is switched on and
off 17 times each way: a steady stretch, then 16 bursts whose edges fall a sixteenth of a ring cycle
further along each time (the phases are measured in the run).

| figure | tt | ss | ss_cold | ff | ff_hot | limit |
|---|---|---|---|---|---|---|
| shortest high time of clkout over every pulse (ps) | 83.84 | 83.12 | 83.76 | 84.12 | 83.93 | >= 66.67 (review S-2) |
| shortest low time (ps) | 82.60 | 83.30 | 82.59 | 82.40 | 82.54 | >= 66.67 (review S-2) |
| partial pulses, pulses with en low | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | |
| largest gap between the measured phases of en's rises, falls (% of a cycle) | 6.51, 6.51 | 6.50, 6.50 | 6.52, 6.52 | 6.51, 6.51 | 6.50, 6.49 | (a sixteenth is 6.25) |
| clkout duty cycle, steady stretch (%) | 50.37 | 49.94 | 50.30 | 50.52 | 50.43 | 45-55 (review L-9) |
| clkout 20-80 % rise, fall (ps) | 13.24, 12.54 | 20.45, 18.15 | 16.24, 15.55 | 8.80, 8.86 | 10.97, 10.56 | <= 25 (review L-9) |
| first clkout rise after en rises (ring cycles) | 1.06-2.00 | 1.28-2.21 | 1.18-2.11 | 0.90-1.83 | 0.96-1.89 | |
| end of the last pulse after en falls (ring cycles) | 0.50-1.43 | 0.64-1.58 | 0.61-1.54 | 0.33-1.27 | 0.39-1.33 | |

Over the control window (vctrl 0.25 and 0.45 V at ss and ff on the 6 GHz band, design runs of
docs/notes/169 on the ring before docs/notes/176, not in CI) the shortest high and low times are
73.6-97.4 ps, duty 48.5-51.4 %, with no runt. At the seven crossings of `make crossings`
(docs/crossings.md as of commit 0923b3a, runs of commit a6c2764, not in CI) the buffer holds 82.02-84.45 ps with no runt, at ss with
R -20 %, C -15 % among them, where before the ring of docs/notes/176 the bench found no 6 GHz point
(review X-1, docs/notes/167).

### Detector and pump (bench `pfdcp`, at the lowest and highest code the logic can pick)

ref comes through the kit's BUFx4 on transistors (spice/pll_refbuf.spice) and fb through a copy of
pll_div456's output stage carrying fdiv's whole load (spice/pll_fbdrv.spice): the divider's MPOD and
MNOD in their own stacks and pll_ctrl's clock-tree root, the kit's BUFx8 on transistors
(spice/pll_clkroot.spice, which pll_core places on fdiv as well; review W-2, docs/notes/180), each net
with its wire. pll_lockwin, less its delay line's two MOS capacitors, loads ref, up and dn (reviews L-4,
L-8; docs/notes/149, 150, 181). Phase is taken at the detector's inputs.

| figure | tt | ss | ss_cold | ff | ff_hot | limit or budget |
|---|---|---|---|---|---|---|
| codes swept (lowest, highest) | 4, 5 | 5, 6 | 4, 5 | 3, 4 | 4, 5 |  |
| gain error, 20 ps to 1.9 ns, both signs, worse code (%) | 0.50 | 1.19 | 0.63 | 0.51 | 0.73 | <= 10 |
| linear range (ns) | 1.95 | 1.94 | 1.95 | 1.96 | 1.96 | >= 1.9 |
| dead time (ps) | 53.79 | 69.72 | 62.28 | 43.78 | 48.73 | <= 70 (82.97 at ss and 72.75 at ss_cold at wire = 2, not met) |
| overlap, both currents on (ps) | 24.25 | 31.00 | 24.75 | 18.25 | 23.75 | >= 25 at ff (not met) |
| net charge a cycle at phase 0, worst over vctrl 0.25-0.45 V and both codes (fC) | 0.076 | 0.060 | 0.085 | 0.074 | 0.076 | <= 0.35 |
| the same at the lowest code (fC) | 0.071 | 0.059 | 0.079 | 0.068 | 0.074 | <= 0.1 |

The codes follow the ring of docs/notes/176 (lower codes as its gain rises); the dead time at ss, 69.72 ps,
is 0.28 ps inside its limit, the same with fdiv's whole load: its worst sign at ss is ref as the later
edge, and fb's side reads 68.11 ps (docs/notes/180).

The pump's dump buffer under one-sided bursts (bench `cpdump`, review L-2: vctrl held at 0.25 and 0.45 V,
codes 10 and 15, fb leading and lagging by 600 ps for 10 cycles, then in phase): the first in-phase cycle's
charge off its steady value, as phase error at the leg current, 0.70 ps at ss and 0.53 ps at ff_hot (<= 1.5);
the dump node at most 6.1 mV (ss) and 13.5 mV (ff_hot) beyond 0.25-0.45 V (<= 20) (RUN_CI). The buffer's
tail is a 24-fin standby tail, always on, and a 120-fin tail switched by en (review M-4, docs/notes/185):
in standby it holds vbuf within 20 mV of vctrl, so the off switches put at most 0.12 nA into vctrl (ss,
0.45 V, design run); after en rises it settles within 1 mV in 2.6-2.9 ns at ss, and the en edge takes
about 0.4 fC from vctrl, which standby entry returns. Design runs
of docs/notes/145 at all five corners read 0.43-0.70 ps and 3.4-13.4 mV; the old buffer read 12.82 ps and
117 mV at ss.

### Static phase error and spur (benches `spe`, `spur`)

The locked loop's phase error with and without mismatch, and the spur and ripple at the 6 GHz point:

| figure | tt | ss | ss_cold | ff | ff_hot | limit |
|---|---|---|---|---|---|---|
| static phase error, 20 seeds, vctrl 0.25/0.35/0.45 V, both codes, worst (ps) | 9.0 | 10.7 | 12.9 | 10.9 | 7.0 | <= 30 |
| the same without mismatch (ps) | 4.5 | 5.1 | 7.2 | 4.0 | 3.6 |  |
| groups that needed a solver aid (aided_groups) | 0 | 0 | 1 | 0 | 0 | (docs/notes/140; 6 at ff in the run of 4fef3f8, signoff/pending `spe-solver-aids`) |
| reference spur at 6 GHz, ref and fb through their drivers (dBc) | -83.6 | -88.8 | -88.9 | -83.6 | -81.3 | <= -35 |
| vctrl ripple at 500 MHz (uV) | 8.9 | 6.7 | 5.2 | 8.1 | 10.9 | <= 1000 |
| 6 GHz band, code, vctrl (V) | 12, 5, 0.361 | 15, 6, 0.298 | 15, 5, 0.293 | 7, 4, 0.388 | 8, 4, 0.388 |  |

### Lock window and dividers (benches `lockwin`, `divider`)

The lock window's readings and the dividers' moduli, first edges and speed:

| figure | tt | ss | ss_cold | ff | ff_hot | limit or budget |
|---|---|---|---|---|---|---|
| lock window reads wrong at +-20, 50, 200, 1000, 1900 ps | 0 | 0 | 0 | 0 | 0 | 0 (DR-1) |
| tau_ld - overlap, with the pump and drivers on its inputs (ps) | 71.0 | 77.9 | 76.8 | 64.3 | 67.3 | 40-100 |
| inwin's delay after ref's rise, largest / least over the phase points (ps) | 30.2 / 19.9 | 41.4 / 27.1 | 36.2 / 24.0 | 22.1 / 14.9 | 25.3 / 16.8 | flow/constraint.sdc: 10-50 (review M-1) |
| wrong moduli, N = 8, 10, 12, slowest to fastest ring | 0 | 0 | 0 | 0 | 0 | 0 (DR-5) |
| first fdiv rise not N ring cycles after restart | 0 | 0 | 0 | 0 | 0 | 0 (DR-6) |
| divide-by-two works up to (x the ring's fastest) | 1.50 | 1.50 | 1.50 | 1.50 | 1.50 | >= 1.15 (DR-8; 1.5 is the top of the ladder tried) |
| fdiv high time at the operating points (ps) | 663 | 662 | 661 | 664 | 664 | >= 400 |
| fdiv high time at the ring's fastest frequency (ps) | 365 | 499 | 437 | 271 | 326 | (no operating point) |

### The model (bench `model`: block stage on transistors, then the sampled loop and relock)

The sampled loop over every band and code the logic can pick, relock, jitter and standby:

| figure | tt | ss | ss_cold | ff | ff_hot | limit |
|---|---|---|---|---|---|---|
| least loop bandwidth (-3 dB of the closed loop's jitter transfer) over every band and code the logic can pick, each at its own lock vctrl (MHz) | 10.13 | 11.67 | 10.24 | 10.19 | 11.95 | >= 8 |
| greatest loop bandwidth, the same -3 dB (MHz) | 20.42 | 16.61 | 17.63 | 19.57 | 18.35 | <= 25 |
| least phase margin, sampled loop (deg) | 63.9 | 64.0 | 63.4 | 62.6 | 63.9 | >= 55 |
| relock after 10 us standby, worst sign of the measured leakage (cycles) | 29 | 33 | 32 | 59 | 55 | <= 100 |
| random jitter at 6 GHz, 10 kHz-250 MHz (ps rms) | 1.60 | 2.14 | 2.08 | 1.24 | 1.45 | <= 5 |
| wake offset, first fdiv edge after wake, ref through its buffer, enables at their bounds (ps) | 489 | 497 | 511 | 473 | 484 | 100 (plan; signoff/pending `wake-offset`) |
| standby leakage on vctrl, largest over the window (nA) | 0.035 | 0.457 | 0.026 | 0.043 | 0.231 | <= 2 |
| droop in 10 us (mV) | 0.009 | 0.031 | 0.003 | 0.020 | 0.013 | <= 2.4 |
| DR-1 case woken 5 % fast: cycles in the window before lock, cycles beyond it counted | 18, 0 | 21, 0 | 18, 0 | 19, 0 | 19, 0 | >= 16, 0 (reviews DR-1, L-3) |
| pump current over the codes used, each at its band's lock vctrl (uA) | 12.3-15.2 | 11.7-13.7 | 9.6-11.7 | 13.1-16.7 | 16.8-20.6 |  |
| K_vco near lock, parabola through the ring table (GHz/V) | 4.73-7.67 | 5.17-7.16 | 5.40-8.85 | 4.69-9.84 | 4.33-8.00 | 3-8 (8.85 at ss_cold and 9.84 at ff are over it) |

The ring of docs/notes/176 moves the 6 GHz lock to band 15 at ss and ss_cold, near vlo, with lower pump
codes; random jitter at ss rises to 2.14 ps (1.58 before), most of it the ring's own noise.
Phase noise by source at ss_cold: docs/plots/phase_noise.png, drawn by `make plots` from bench model's
noise budget in RUN_CI (band 15, vctrl 0.294 V, 11.4 uA at the picked code, 2.08 ps; band 14, 1.46 ps
before the ring of docs/notes/176). The detector and
pump decks of bench model take ref and fb through their drivers (review L-8, docs/notes/170).
The wake deck and relock drive the clamp none from standby to lock and raise ring_en and pump_en at
their reference edges plus the flow's bounds, 320 and 500 ps (reviews W-1, M-5; docs/notes/187). From
an offset near 480 ps the loop overshoots; at ff and ff_hot it reaches the lock window's edge and the
in-window count starts again, so relock takes 59 and 55 cycles there (25 with ideal enables). For a
forced band the logic writes the code of its counted gain (review M-3): on ss's table band 13 at
N = 10 gets code 5, where bench model's sampled loop at ss reads bandwidth 13.90 MHz and phase
margin 65.4 deg (RUN_CI, the logic's pick N = 10, band 13, code 5).

### Band temperature (bench `bandtemp`, review C-3, RUN_CI)

The ring at both temperature ends of the process (ss against ss_cold, ff against ff_hot), the logic's
band search at each, and each band and code held at the other end (vctrl solved on transistors).

| figure | ss (with ss_cold) | ff (with ff_hot) | limit |
|---|---|---|---|
| cases of 6 whose band and code miss 0.25-0.45 V at the other end | 0 | 0 | 0 |
| least vctrl margin (mV) | 42.7 | 16.0 | >= 0 |

The margin at ff falls from 55.3 mV with the ring of docs/notes/176 (its Costs; still met). At wire = 2 (the wire study against the run of
ad1e263, before that ring): 0 cases missed at ss and at ff, least vctrl margin 51.4 mV (ss) and 54.4 mV (ff). The V-to-I of docs/notes/68 and 176 (an sram
device under threshold on vctrl, and a fixed share set by a slvt device whose gate sits at 0.55 vdd)
holds each band and code between the temperature ends (3-15 % of drift at vmid before, docs/notes/18, 19). C-3 is met for the three targets 4, 5, 6 GHz; for other frequencies
at ss it is out of reach with the binary bank (docs/notes/68, signoff/pending `c3-other-targets`).

Band and pump code are picked at the supply present during the search. They hold across temperature,
as above, but not across a later move of the supply within its range: on the slow die the 6 GHz band
picked at the low end of the supply runs above 6 GHz at every control voltage at the high end, so lock
is lost, clkout stops and the search runs again; on the fast die the 6 GHz band picked at the high end
needs a control voltage above the window at the low end. These cases come from runs outside the
project's benches, which hold band and code across temperature only; no row judges a supply move after
the search (review Y-3, not built).

### Power (bench `power`, tt, 6 GHz, analog cells and buffer into 20 fF)

2.246 mW at tt and 3.572 mW at ff_hot (RUN_CI), against 12 mW (2.245 mW before fdiv's whole load in pll_core, 2.196 mW before the ring of docs/notes/176, 2.185 mW before pll_obuf's flop, 2.048 mW before the pump's buffer of review L-2); ref through the kit's BUFx4 on its own supply, not counted; 2.207 mW at wire = 2 on the earlier buffer
(the wire study against the run of ad1e263). Of it the pump draws 0.167 mW at tt and 0.241 mW at ff_hot,
over the plan's 0.1 mW since the dump buffer of review L-2 (signoff/pending `cp-running-power`).

Standby (the same run continued into standby in pll_ctrl's order: pump and output buffer off, ring
stopped, dividers in reset, bias on, reference running): 0.818 mW at tt and 1.287 mW at ff_hot
(RUN_CI, `standby_mw`), most of it pll_vco's V-to-I, which stays on (docs/notes/186; the plan sets no
standby budget for the core, signoff/pending `core-standby-power`). The pump draws 0.040 and 0.059 mW
of it against the plan's 0.1 mW (row m4_pump_standby at ff_hot; 0.154 and 0.228 mW before review M-4,
design runs of docs/notes/185).

### Closed transistor loop (bench `loop`, 6 GHz, N = 12, RUN_CI)

The whole core on transistors, locking from the standby state (the run is described below the table):

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| locked (last 20 cycles: counts equal, phase error within 5 ps, vctrl within 1 mV; inwin in over the last 16) | 1 | 1 | 1 | 1 |
| band, pump code, K_vco at lock (GHz/V) | 12, 5, 7.46 | 15, 6, 5.41 | 7, 4, 8.13 |  |
| initial phase error (ps) | +286.0 | +318.9 | +260.9 | >= 200 |
| settled into 5 ps of the final phase, from pump enable (ns) | 179 | 119 | 185 | |
| final phase error, mean of the last 20 cycles (ps) | -4.6 | -2.4 | -1.5 | (the static phase error row is bench spe's) |
| model against transistors, largest gap of the phase-step trajectories (%) | 3.5 | 6.2 | 9.8 | <= 20 |
| cycle-to-cycle jitter of clkout, peak-to-peak, last 20 cycles (ps) | 0.393 | 0.069 | 0.047 | <= 1 at tt (stretch; 0.044 at tt before pll_obuf's flop, not analysed: signoff/pending `djcc-obuf`) |

At wire = 2 (the wire study against the run of ad1e263) the loop locks at tt, ss and ff: settled in 185, 107, 163 ns;
model against transistors 4.01, 4.31, 6.86 %; cycle-to-cycle jitter 0.152 ps at tt. Before docs/notes/67 the loop had lost lock at ff at wire = 2 on the pll_div2 (7.5 ps
peak-to-peak over the last 20 cycles).

Run: 300 ns of transient a corner, trap, at most 1/50 of a 6 GHz cycle a step, from the standby state
(bias and pump at their operating point, every held net preset) with the ring started 100 ps late; ref
through the kit's BUFx4 (review L-8); fdiv carries pll_ctrl's clock root (spice/pll_clkroot.spice,
review W-2). The loop's wake raises ring_en and pump_en on their edges, without the flow's delays that
bench model carries (signoff/pending `loop-enable-delays`).

Other moduli and a leading start (`make loop-modes`, docs/loop-modes.md, 2026-12-24 04:27-04:38 UTC, not
in CI, on the ring before docs/notes/176; reviews L-7, L-2): N = 8 at tt locked (settled 195 ns, model 3.4 %), N = 10 at ss_cold locked
(193 ns, 6.1 %), N = 12 at ss from fb leading by 302.6 ps locked (225 ns, 3.8 %). DR-9's planted lag pole
(`make dr9-lag-pole`, docs/dr9-lag-pole.md, 04:03-04:15 UTC) fails lock_typical: caught.

### Control logic (bench `logic`, RUN_CI)

31 cases, 0 failed checks, 0 outputs unknown after reset (Icarus), among them the two at a count of 255.5 (review L-6), the five of reviews S-1, S-2 and L-10 (a write at each of the last 16 cycles of a search for five pairs of N, a forced band at the same cycles, a write after a failed search, obuf_en through a loss, standby with the reference stopped) and the three of the corners repairs' review: `w1_wake_no_clamp` (clamp none on every edge from standby to lock, vctrl unchanged at the ring's start), `m2_compared_cycles` (16 verdicts counted at the cold and the wake lock, none from a cycle with pump_en low) and `m3_forced_band_ss` (band 13 forced at N = 10 on ss's table: counts 236 and 275, code 5 written over the reset code 6); a wake without a write relocks in 25 cycles in the logic's model (22 before the detector waited for the pump); the planted one-sided band accept
(tests/faults/logic_one_sided_accept.patch) is caught (`logic_failures` fails on the patched copy).
Yosys synthesises pll_ctrl with no latch (benches/logic.py).

### Routed logic (bench `flow`, RUN_CI)

pll_ctrl through the kit's stock OpenROAD flow (flow/config.mk, ORFS asap7, RVT cells): synthesis at the
slow corner (CORNER = WC), repair at the slow and fast library corners (CORNERS, hold margin 10 ps),
then sign-off timing of the routed block with its extracted parasitics, one library corner loaded a
session (flow/flow.py). Constraints (flow/constraint.sdc, ps): ref at 2000 ps; fdiv at 540 ps (the
ring's fastest, 14.62 GHz at ff, over 8 is 547 ps; docs/notes/188); the two domains asynchronous
(synchronisers); bus and reset inputs and every output at 400 ps of the reference; inwin 10 to 50 ps
after ref's rise (bench lockwin's inwin delays, 14.9-41.4 ps over the corners in design runs of
docs/notes/182), captured on ref's fall (review M-1); ring_en at most 320 ps after the reference's rise
and pump_en at most 500 ps after its fall, at pll_ctrl's clock pin (review M-5, docs/notes/187);
standby a false path (two-flop synchroniser); -early 0.95 and -late 1.05 on every cell and net.

| figure | slow | fast | limit |
|---|---|---|---|
| setup slack (ns) | 0.0301 | 0.1752 | >= 0 |
| hold slack (ns) | 0.0501 | 0.0216 | >= 0 |
| ring_en after the reference's rise at pll_ctrl's clock pin (ps) | 289.9 | 144.8 | <= 320 (project row `m5_ring_en_delay`) |
| pump_en after the reference's fall (ps) | 348.0 | 169.9 | <= 500 (project row `m5_pump_en_delay`) |
| derate measured on the worst register path (%) | 5.000 | 5.000 | >= 5 |
| endpoints that no check reaches | 1 | 1 | <= 1 (project row `flow_untimed`: stby_s1's D, standby's false path) |
| slew and load limits broken | 0 | 0 | 0 (project row `flow_drv`) |

Routing: 0 DRC violations and 0 antenna nets (the router's own report); 3290 instances (taps and fill
included) on 1144.5 um2 of core (utilisation 30 %, one free site each side of every cell in detailed
placement, note 142; the bench's `instances`, `core_area_um2`). The slip planted as a fault, the
derate left out of the constraints (tests/faults/flow_derate_dropped.patch), reads derate 0 % and is
caught by `flow_derate` (RUN_CI's fault run).

## Plots

- docs/plots/tuning.png: every band at vctrl 0.25 V to 0.45 V, five corners (bench ring's bands.csv of RUN_CI, `make plots`).
- docs/plots/lock_tt.png: the transistor loop's lock transient at tt with the model's (RUN_CI, `make plots`).
- docs/plots/phase_noise.png: phase noise by source at ss_cold, from bench model's noise budget in RUN_CI (`make plots`).
- docs/plots/beh_lock_tt.png: the behavioural loop alone at tt (`make beh-loop`, first cut's run).
- docs/plots/flow_routed.png: the routed logic (`make flow-plot` from the bench flow of the CI run of commit bb615a8; not redrawn from RUN_CI).

## Wire loads doubled (docs/wire-study.md)

docs/wire-study.md holds benches ring and model at wire = 2 against RUN_CI (`docs/wire_study.py run
--benches ring,model`, 2026-12-25 02:34-02:50 UTC, 15.3 min wall, 74.4 CPU-minutes; exit 0, every row
met): range_low 3.5863 GHz at ff (+10.3 %), range_high 6.9723 GHz at ss (+16.2 %), overlap 50.0 %,
bandwidth 10.22-20.52 MHz, phase margin 62.62 deg, relock 59 cycles at ff (as at wire = 1), rj 2.09 ps,
and at ss_cold with R -20 %, C -15 % a least bandwidth of 12.05 MHz. The other benches were not rerun at wire = 2 on the ring
of docs/notes/176; the last whole study (against the run of ad1e263, docs/wire-study.md as of commit
4b5f74b) failed DR-2's dead time at wire = 2 (82.97 ps at ss, 72.75 at ss_cold, against 70).

## Not met, open, or not built

signoff/pending holds each with its figure and reason. CI's time is over its aim (38 min 3 s and 287.7
CPU-minutes in RUN_CI, against 30 min and 240; about 144 minutes on 2 cores). The detector's dead time
failed at wire = 2 in the last whole wire study (DR-2, 82.97 ps at ss and 72.75 at ss_cold, against the run of
ad1e263, before the ring of docs/notes/176; not rerun since), and keeps 0.4 % of margin at wire = 1 (69.72 ps at ss, with fdiv's whole load). Budgets of the architecture are not
met for the band margin at ss and ss_cold, the band spread, the overlap at ff, K_vco at ff over 8 GHz/V,
the fdiv high time at the fastest ring, the running pump's power (0.167 mW against 0.1) and the wake
offset (473-511 ps against 100 with the enables at their bounds; relock 29-59 cycles against the row's
100). Also open are the
loop bench's step grid (docs/notes/67) and its wake without the enables' delays, the codes between the lowest and the highest in pfdcp and spe,
the lock window's two MOS capacitors in pfdcp and spe (docs/notes/181),
the pump buffer's offset, the lock window's load in bench spur and bench model's detector deck, the
false lock on an overshoot seen once in the logic bench's model (docs/notes/163), the asynchronous reset
while running (docs/notes/168), the ring left running in standby while the reference is stopped, the
lock detector's verdicts on the way into standby (docs/notes/178), the core's standby power, the
wake deck's start state (docs/notes/171) and the cycle-to-cycle jitter's move with pll_obuf's flop. The
items of the reviews are built, each with its test or run in docs/review.md: up to the junction
rework's, and of the corners repairs' review X-1 and X-2 (docs/notes/176, docs/crossings.md), W-1,
W-2 and M-1 to M-5 (docs/notes/177-188).

# 166: pll_obuf's flop came up enabled and passed one pulse with en low at power-up (review S-2)

**Seen.** Bench obuf starts from discharged nodes as a vdd ramp (uic), with the ring stopped until
0.2 ns and en low until about 1.06 ns. With the flop of commit d509222 (en straight into latch 1), every
corner passed one whole pulse on clkout while en was still low. The pulse came at 0.34-0.39 ns, on the
ring's first cycle, and was 81-85 ps high. Runs `signoff sim signoff/pll.toml obuf --corner C`,
2026-12-24 15:14-15:18 UTC, commits a4b2612 and 3e1309a (the same cell and bench files), read from each
run's obuf.txt. A scratch deck at tt and ss_cold saw the same pulse with a 10 ns ramp and the ring
started 2 ns after it with en low (15:23 UTC). Bench obuf now prints the count as `stray_pulses`. A
stray pulse is a clkout rise with en low over the three ring periods before it, and the retiming takes
at most about two.

**Cause.** While the ring is stopped (vco = 1, clock low), latch 1 holds and latch 2 is open. Latch 1's
node (store1, then the inverse of en) starts at 0 V, which read as enabled. With en low and clockn high
nothing in latch 1 could pull it up, so latch 2 passed "enabled" to the gate. The ring's first half
cycle then went out on clkout.

**Fix.** en is inverted ahead of latch 1 (MPE, MNE: 1 fin each, so en's load is unchanged). Latch 1's
node is now en itself, so 0 V means disabled. With en low, the gates of its only pull-ups (MPD1 on the
inverted en, MPF1 on the keeper output) follow vdd up, so store1 stays at 0 V from power-up. Latch 2's
node is now the inverse of en. The NAND takes latch 2's keeper output (back2, MPB2 and MNB2 now 2 fins),
so the clock path, the sizes and the duty cycle stay as before. Scratch power-up runs of the new cell
(ring stopped through the ramp, started 2 ns after it, en low, 15:23-15:28 UTC): no pulse at any of the
five corners with ramps of 0.1 and 10 ns, nor at tt with a 200 ns ramp. Before, there was one pulse at
tt and ss_cold with a 10 ns ramp.

Bench obuf on the new cell (commit feb9635, 15:27-15:31 UTC) reads stray_pulses = 0, runts = 0, and at
least 81.9 ps high and 81.9 ps low at every corner.

**Left.** The power-up state rests on en being low while vdd ramps, which the logic's reset gives. Latch
1 still holds whatever it took last while the ring is stopped. If the ring stops with en high and en
falls during the stop, the first half cycle after the restart passes one whole pulse. This was seen in a
scratch stop and restart run of the new cell (tt, 15:32 UTC). The same run shows that the ring stopped
with en high leaves clkout low, and that a standby with en low before the stop restarts with no
pulse. pll_seq avoids it: obuf_en falls in STOPPUMP, one reference cycle (12 ring cycles)
before ring_en, so latch 1 holds disabled through every standby. Within the cell's ports nothing can
tell a stopped ring from a slow one, so the cell cannot clear latch 1 on its own. A clear from
div_rst_n would need a new port. div_rst_n is low exactly while the ring is held stopped (BIAS,
STANDBY).

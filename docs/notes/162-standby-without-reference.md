# 162: standby needed reference edges to stop the pump, ring and buffer (review L-10)

**Seen.** Logic bench, new case l10_standby_ref_stops (15:13 UTC, commit ba33200). The loop was locked
at N = 10, and standby rose between edges. The reference stopped after its next rising edge and stayed
off for 10 us. pump_en, ring_en and obuf_en stayed high for the whole stop. The model's pump integrated
the missing reference edges, and vctrl went from 0.3823 V to 0 V. Relock after standby took 566
cycles.

**Cause.** Every enable came from a register clocked by the reference. Standby reached them only
through the two-flop synchroniser and STOPPUMP. That takes four rising edges for the buffer and the
pump and five for the ring.

**Fix.** pll_ctrl gates pump_en, ring_en and obuf_en with the inverse of the standby pin after their
registers, so standby stops them in the same time step. Paths from standby are false paths in
flow/constraint.sdc. The flow finds no timed path from standby to these outputs, and the registered
paths still meet the 400 ps output delay. At the slow library corner the setup slack is 0.276 ns for
pump_en (falling-edge register, half a cycle) and 1.296 ns for ring_en and obuf_en. The synchroniser,
STOPPUMP, STANDBY and the wake on a reference edge are as before.

**Runs.** Logic bench at 15:22 UTC, commit b44ba04. The case passes: all three enables fall at standby's
time step, and they stay low over 1000 samples in 10 us without reference. vctrl is 0.3823 V before
standby and after the reference returns. The sequencer passes through STANDBY with lock cleared, and
relock after standby falls takes 22 cycles with no search.

**Other order (reported, not checked).** The reference stopped after e rising edges with standby high,
standby fell 10 us later with the reference still off, and the reference returned 1 us after that:

| e | state at stop | pump, ring, obuf at fall | outcome after the reference returns |
|---|---------------|--------------------------|-------------------------------------|
| 0 | LOCKED   | on, on, on   | standby never seen, vctrl pumped to 0 V, loss, new search, lock after 5478 cycles |
| 1 | LOCKED   | on, on, on   | STANDBY pass, vctrl pumped to 0 V, lock after 394 cycles |
| 2 | LOCKED   | on, on, on   | STANDBY pass, vctrl pumped to 0 V, lock after 382 cycles |
| 3 | STOPPUMP | on, on, on   | STANDBY pass, vctrl pumped to 0 V, lock after 382 cycles |
| 4 | STANDBY  | off, on, off | ring restarts without the divider's start order, lock after 21 cycles |
| 5 | STANDBY  | off, off, off | normal wake, lock after 21 cycles |

Standby must therefore be high for five rising reference edges before it falls. Edges before a stop
and after a restart both count. The registered enables reach their standby values at the fifth edge,
because each passes the synchroniser's two flops, the sequencer's register and pll_ctrl's output
register. A rise of standby close to an edge can miss that edge, so six edges are safe. The model adds
a pump's charge only at reference edges, and it clips vctrl on C2 at the rail. The vctrl values for
e = 0 to 3 show the direction of the error, not its size on the transistors.

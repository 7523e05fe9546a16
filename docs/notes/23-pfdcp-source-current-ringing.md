# 23: pfdcp edge deck, pump current that never recovered (bench fault, fixed)

**Failure.** First ff run of the drain-switched pump (scratch copy of the bench, 7nm_FF at -40 C,
0.735 V, 2026-12-21): `bench failed: e0: a pump current did not recover within 500 ps`. With up and
dn low, the current of the source holding iou at 0.35 V read a steady 5.7 uA sampled every fourth
step, and +7.0 / -7.0 uA at other instants.

**Cause.** The trapezoidal rule rings on a capacitance driven straight by an ideal voltage source: with
no voltage change, the capacitor current repeats itself with the opposite sign at every step. The
drain-switched pump leaves only the switch drains on iout, so nothing damped the ringing that a
turn-on spike starts. The charge over whole steps is right (the gain figures were not touched); the
sampled current is not.

**Fix.** In benches/pfdcp.py every holding source drives iout through R_HOLD = 100 Ohm (the 1 fF wire
load sits on the pump side), which damps the ringing within a step and moves iout by 4 mV at 40 uA;
and the dead-time and overlap analysis reads each pump current as its mean over +-1 ps, taken from the
integrated charge. The final ff run of the bench (`signoff sim signoff/pll.toml pfdcp --corner ff`,
2026-12-21) measured every edge without this failure: overlap 26.75 ps, dead time 50.25 ps.

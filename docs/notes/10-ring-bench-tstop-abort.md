# 10 Ring bench: ngspice aborted at the last point of a run

Cause: the bench ran each oscillator point with `tran 1p T 0 1p uic` inside one `.control` loop, with T
computed from the band (for example 1.13735e-08 s). A stop time off the 1 ps step grid made ngspice 45
abort at exactly t = T ("Timestep too small; time = 1.13735e-08 ... trouble with node ven#branch"),
in the fifth run of the first deck at tt (band 2, vctrl 0.25 V). The same point alone, or with T
rounded, ran clean, so it was not the circuit.

Fix: `benches/ring.py` rounds every stop time up to a multiple of 10 ps (`tran 1p 11380p ...`).

Run that showed it: `signoff sim signoff/pll.toml ring --corner tt`, 2026-12-21 19:37 UTC, log
build/signoff/pll.sim.ring/spec/ring/tt/vco0_0/vco0_0.log; rerun clean at 19:41.

Also met while exploring: an operating point of the ring at ss_cold did not converge ("trouble with
node vp"); the bench starts each point from a 20 ps vdd ramp with `uic` instead of an operating point.

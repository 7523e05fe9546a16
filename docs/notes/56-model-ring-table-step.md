# 56: the model's ring table stopped at 0.35 ns with a 7 ps step

**Seen.** Scratch run of the model's own ring table (model/blocks.py `ring_table()`, tt, 02:16 UTC),
with each point's maximum step set to a 55th of the period just measured and no cap: `doAnalyses:
TRAN: Timestep too small; time = 3.48727e-10, timestep = 9.09091e-24: trouble with node "xvco.vp"`
on the first point (0.4 ns guessed period, 7.3 ps maximum step). Before that, a run whose control
vectors were read from the wrong plot ran every point 8 ns at 2 ps: 3 CPU-minutes for 48 points.

**Cause.** The ring starts from zero (uic, vdd ramped): through the start the kit's models need steps
of about 2 ps or less (known-here: "a step of 1 ps or less"), whatever the steady period allows.

**Fix.** The step is a 55th of the period, capped at 2 ps; each point runs 4 + 8 + 1 cycles at 1.3 times
the period just measured (the control loop passes it on through a string variable to the const
plot): 48 points in 102 CPU-s at tt. Since benches/ringtune.py has table() (80 points, 81 CPU-s at tt)
the bench takes the ring's table from it, and model/blocks.py keeps only the step rule for its few
points (`ring_points()`, bench `loop`'s loop_params()).

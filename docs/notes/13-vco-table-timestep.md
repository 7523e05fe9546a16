# 13: ring table stopped on "timestep too small" with steps of 5 ps

**Seen.** First runs of benches/ringtune.py's table() (one ngspice run, 80 points, the step of each
point a 50th of the period expected, rounded to 10 ps over a whole number): at tt it ran through with
steps of 3.3 and 5 ps; at ss it stopped twice: with the pair V-to-I of note 12, `doAnalyses: TRAN:
Timestep too small; time = 6.04118e-09, timestep = 1.25e-23: trouble with node "xvco.vref"`
(02:31 UTC), and with one vctrl device, `time = 4.58031e-09 ... trouble with node "xvco.vp"` (02:42 UTC),
both in points whose step was 5 ps (band 0, period about 0.55 ns), in steady oscillation, not at the
stop time. Before that, every point printed as `tran1.per0 = ...`, `const.ts0 = ...` (two vectors of two
plots in one `print`), which pllsim does not read as a figure: "no value printed for per0 ...".

**Cause.** The kit's models need small steps on the ring's starved nodes whatever the period allows
(model note 56 met the same on xvco.vp at 7 ps); a 5 ps step is too long at ss. `print a b` prefixes
each name with its plot when the plots differ.

**Fix.** The step is also capped at 10 ps / 4 = 2.5 ps (ringtune.K_MIN) and each vector is printed alone.
ss then ran all 80 points (122 CPU-s; tt 73 CPU-s, ff 77 CPU-s). With 5 cycles averaged (not 6) the
whole ring bench, table included, took 76-112 CPU-s a corner on the final cell (03:33-03:40 UTC).

# 30 Lock window read "in" at every phase: the delay NANDs were held off

**Seen.** First run of the lockwin bench at tt (scratch copy of the bench, pll_lockwin with 8 delay
pairs, real pll_pfd): all ten phase points, +-20 to +-1900 ps, read inwin = 1 on every read, while
the detector's up/dn pulses were 52 to 1935 ps wide (overlap 31 ps). A two-copy debug deck with ideal
up pulses (lockwin alone, in a scratch folder outside the project) showed the sample clock `ck` never rose.

**Cause.** The delay line copies the detector's reset NAND with its second input held high, as
during a reset. The generator tied the second NAND's p device gate to vss instead of vdd: that p
device was always on and held every NAND output high, so the chain never passed an edge and the
sampling flop F1 was never clocked; it kept its power-up state (in window).

**Fix.** The held p device's gate goes to vdd (off, as a high input). The same debug deck then read
out for a 220 ps pulse and in for a 40 ps pulse; a width sweep with ideal pulses at tt put tau_ld
between 70 and 80 ps with 8 pairs (overlap 31 ps: margin about 44 ps), so the line was lengthened to
10 pairs. With 10 pairs the bench (`signoff sim signoff/pll.toml lockwin --corner tt`, then
`--corner ss_cold`) read errors = 0 at both, with tau_ld - overlap = 47.5 +- 7.5 ps at tt (tau_ld
81 ps, overlap 34 ps) and 62.5 +- 7.5 ps at ss_cold (tau_ld 101 ps, overlap 38 ps). The overlap
moves little between corners while the line moves about 25 %, so ff_hot would sit near 40 ps; the
line now has 12 pairs (about 7.5 ps a pair at tt), for about 65 ps at tt, centred in 40..100 ps.

**Also met.** The bench's first deck failed on "Dynamic gmin stepping failed" in the operating
point (the window's static flops and the detector's dynamic nodes are bistable at full supply);
pllsim treats that line as fatal. The deck now ramps vdd from 0 V in 50 ps (a trivial operating
point) and releases the detector's reset at 150 ps, both inputs low.

**With 12 pairs** (`signoff sim signoff/pll.toml lockwin --corner ss_cold --out
build/signoff/pll.sim.lockwin_ss_cold`): errors = 0, tau_ld - overlap = 92.5 +- 7.5 ps (last in at
85 ps, first out at 100 ps; tau_ld 131 ps, overlap 38-39 ps). That is more than the 10-pair run
predicted (about 15 ps a pair at ss_cold, not 9.5), and its bracket touches the 100 ps limit.
At ff_hot (same command, `--corner ff_hot`, out build/signoff/pll.sim.lockwin_ff_hot): errors = 0,
margin 62.5 +- 7.5 ps (tau_ld 93 ps, overlap 30-31 ps).
Open: 11 pairs would centre ss_cold near 75-80 ps; tt has not been rerun with 12 pairs, and the
search grid (15 ps) is coarse next to the limits.

**Superseded.** The 124-device window described here was replaced by a 40-device one: note 31.

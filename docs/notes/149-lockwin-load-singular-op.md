# 149: pll_lockwin on up and dn made the benches' operating points singular

**Seen.** Review L-4 puts pll_lockwin on up, dn and ref in benches pfdcp and spe, as in the loop.
- Bench pfdcp with that change alone (ideal sources, a copy of 5a07375 outside the project, `signoff sim
  signoff/pll.toml pfdcp --corner ss --out build/pf_ss`, 2026-12-24 02:26-02:39 UTC) failed.
- With every solver aid, the gain deck's log read "Warning: singular matrix: check nodes
  n.xw.nmcd1#di and vss#branch" (also nmcd2#di and nmcd2#t). pllsim counts that line as fatal.
- The edge deck passed only on its third aid.
- The run took 755 CPU-s, against 275 for the whole bench on 5a07375: each of the four aids ran most
  of a deck.
- Its edge deck had run: dead 68.5 ps and overlap 30.2 ps, against 68.0 and 30.0 on 5a07375
  (02:20-02:25 UTC).
- With `.nodeset v(xw.db1)=vdd v(xw.db2)=vdd` added, bench spe at ss_cold (drivers of review L-8 too,
  02:47-02:52 UTC) still voided every deck: singular at n.xw.nmcd1#t, and at n.xdf.nmpod#di, a gate-load
  device of the first pll_fbdrv.

**Cause.** The singular nodes are inside FinFETs whose drain, source and bulk share one net.
- pll_lockwin has two of them: the delay line's capacitors MCD1 and MCD2 (nmos_lvt, 80 fins, all on
  vss, gates db1 and db2). The first pll_fbdrv had two more: its stand-ins for MPOD and MNOD.
- How this was found: scratch copies of the decks' circuits, each with six to ten `op` runs in a row
  (02:43-03:10 UTC).
- pfdcp's settings at ss: a warning at every `op`. pivtol 1e-20, pivrel 1e-6 and gmin 1e-11 changed
  nothing. Without MCD1 and MCD2 there was no warning. A nodeset on db1 and db2 cleared it at ss.
- spe's settings at ss_cold (gear, reltol 1e-4): the nodeset, .ic, a nodeset of the whole delay line,
  rshunt 100 MOhm and gminsteps 0 each still warned. Without those devices there was no warning, with
  any of these settings and with no nodeset.
- The lock window bench starts from vdd = 0 V and solves no operating point, so it never met this.

**Fix.**
- benches/pllsim.py lockwin_load() gives pfdcp and spe pll_lockwin_load. It is pll_lockwin from the
  bench's own netlist, less its FinFETs whose drain, source and bulk share one net.
- It fails unless it finds exactly two such FinFETs.
- The two left out sit two gates behind up, dn and ref (x drives the delay line through MND1A and
  MPD1A). They load none of those nets, so the load that L-4 asks for is whole.
- Bench lockwin, the drivers' delay run and the loop keep the whole cell.
- spice/pll_fbdrv.spice leaves out the gates of MPOD and MNOD: 3 fins, against fdiv's 1 fF of wire.

**Open: the operating point at ss_cold.** Bench pfdcp at ss_cold on the committed benches (03:38-03:54
UTC) solved every deck only on its third solver aid ('rshunt=1e9 noopiter'). With the first two aids
(gminsteps 0) each deck's log read "source stepping failed", and so the run took 945 CPU-s. Note 27's
first aid had solved 35 of 35 operating points over the five corners before.

Scratch `op` runs of the edge deck's circuit at ss_cold with the first aid (03:56-04:02 UTC):
- it failed as in the bench;
- it passed without the lock window's load, and it passed without the drivers;
- a nodeset of the drivers' and the delay line's states made the edge deck pass, but made gain_c6 fail,
  where it had passed;
- the edge and gain decks of tt, ss, ff and ff_hot passed with the first aid, with the nodeset or
  without it.

Nothing was changed for this: the order of the aids is bench pfdcp's, and a new order is untested.

# 181: the lock window's MOS capacitors still break the operating points of pfdcp and spe

**Seen.** Note 149 left MCD1 and MCD2 (pll_lockwin's delay-line capacitors, nmos_lvt, 80 fins, drain,
source and bulk on vss) off the lock window's load in benches pfdcp and spe (pllsim.lockwin_load()),
because every operating point then went singular. This note tries to put them back.

**How it was tried.** Scratch script outside the project (not kept), on the tree of a56904c (the
feedback net's first whole load of note 180, MPOC on):
- it builds bench pfdcp's edge deck and gain deck (pfdcp.edge_deck(), gain_deck()) at one corner and
  code, with the lock window's load replaced by a variant;
- it solves the deck's operating points alone with one solver aid, as op_probe() does (the gain deck's
  three vctrl values in the deck's order), and reads the log as pllsim.run() does;
- FAIL is any line that pllsim counts as fatal. In each of the 20 runs that failed on a "singular
  matrix" warning alone, the warning came inside a gmin or source stepping that then completed, and
  every op of the run printed its node voltages; 11 more runs also logged a failed stepping.
- Codes: 7 at ss and 6 at ss_cold for the first table (the codes of note 172's probes), then the
  corners' code_lo (tt 4, ff 3, ff_hot 4, ss_cold 4 for the split row).
- Aid 1 is 'rshunt=1e9 gminsteps=0' (the first of OP_AIDS), aid 3 'rshunt=1e9 noopiter' (the third).

Variants of the load:
- **load**: the bench's pll_lockwin_load, without MCD1 and MCD2 (reference).
- **whole**: the whole cell.
- **nodeset**: the whole cell with `.nodeset v(xw.db1)=vdd v(xw.db2)=vdd` (note 149's initial condition).
- **strap**: the whole cell, each capacitor's drain and source on a net of its own, tied to vss by 1 Ohm
  (the contacts and metal between the diffusion and vss); bulk on vss.
- **strapb**: as strap, with the bulk on the strap net too.
- **split8**: each capacitor as eight devices of 10 fins.

| variant | ss edge, aid 1 / aid 3 | ss gain, aid 1 / aid 3 | ss_cold edge, aid 1 / aid 3 | ss_cold gain, aid 1 / aid 3 | UTC |
|---|---|---|---|---|---|
| load | pass / pass | pass / pass | pass / pass | fail (source stepping) / pass | 23:58-00:00 |
| whole | fail (singular, mcd1#t) / pass | fail (singular, mcd2#t) / pass | fail (singular, mcd2#di) / pass | fail (singular) / fail (singular, mcd1#t) | 23:58-00:01 |
| nodeset | pass / pass | fail (singular, mpd1a#t) / pass | fail (singular, mcd2#di) / pass | fail (singular) / pass | 23:59-00:02 |
| strap | pass / pass | pass / pass | fail (singular, mcd2#di) / pass | fail (singular) / fail (singular, mcd1#t, mcd2#t) | 23:59-00:03 |
| strapb | pass / pass | pass / pass | fail (singular) / pass | fail (source stepping) / fail (singular) | 23:59-00:04 |
| split8 | not run | not run | not run | fail (singular, mcd2_2#di) / fail (singular, mcd3_2#di) | 00:30-00:31 |

Other solver settings on the whole cell, ss_cold gain deck (00:05-00:08 UTC), each failed:
- 'rshunt=1e10 gminsteps=0' (aid 2): source stepping failed;
- 'rshunt=1e10' (aid 4, gmin stepping): singular at mcd1#t;
- aid 1 and aid 3 with `.options sparse` (ngspice already used Sparse 1.3): singular;
- aid 1 and aid 3 with `.options klu`: singular at the pump's xc.upd and at mcd2#di;
- aid 3 with gminsteps 1 or 20, with gmin 1e-10, with rshunt 1e8: singular (gminsteps 20 also failed
  source stepping);
- aid 3 with srcsteps 20 and gminsteps 0: source stepping failed.

The whole cell with aid 1 at the other corners (00:31-00:32 UTC): tt passed both decks; ff and ff_hot
failed both decks (singular at mcd1#di, mcd2#t).

**Cause.** The singular pivots are the capacitors' inner nodes (di, t) in an intermediate step of gmin
or source stepping. In spe at ss_cold the same warning now also came at a device that is not a
capacitor, the lock window's MNXA (note 180). No setting tried solved every deck at every corner
without the warning:
- the nodeset and the strap solve ss on the first aid;
- nothing solves the ss_cold gain deck (code 6; the whole cell on aid 3 fails where the load without
  the capacitors passes);
- ff and ff_hot fail on the first aid.

**Kept.** pfdcp and spe keep pll_lockwin_load without MCD1 and MCD2 at every corner; the cell is not
changed. The capacitors sit two gates behind up, dn and ref and load none of those nets (note 149), so
the detector's and pump's figures do not depend on them.

**Open.** Two ways remain, neither tried in a bench:
- Count a "singular matrix" warning as fatal only outside a gmin or source stepping that completes,
  with the operating point then checked by opcheck as now. This changes what the benches count as a
  failed run, and so needs the reviewers' word first.
- Start each charge point from a transient of the supplies' ramp (as bench lockwin does) in place of
  an operating point. This changes how every charge point of pfdcp and spe starts.

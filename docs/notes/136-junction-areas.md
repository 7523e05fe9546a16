# 136: no FinFET carried its junctions (review J-1)

**Seen.** No FinFET line of build/cells carried ASEJ, ADEJ, PSEJ or PDEJ (335 of 335 lines). The kit's
model cards set no junction parameters and BSIM-CMG's areas and perimeters default to zero, so every
source and drain was simulated without junction capacitance and every figure before this note is
optimistic. With the rule below on the cells of commit d58dabe, bench ring at ss
(`signoff sim signoff/pll.toml ring --corner ss`, 2026-12-23 10:46-10:48 UTC) failed: band 15 reads
5.40 GHz at vlo and 5.88 at vhi (6.13 at 0.45 V), so no band can lock 6 GHz; 4 and 5 GHz kept 2.0 and
3.0 % of margin. At ss_cold, ff, ff_hot and tt every target stayed lockable (scratch runs of the same
bench, 11:49-11:52 UTC): f_high 6.51 GHz at ss_cold, f_low 3.31 at ff and 3.32 at ff_hot.

**Rule** (architecture.md, Blocks). Source and drain are each a drawn diffusion W = nfin x 27 nm (fin
pitch) by 34 nm (gate pitch 54 nm less the 20 nm gate):

    ASEJ = ADEJ = nfin x 27 nm x 34 nm        PSEJ = PDEJ = nfin x 27 nm + 68 nm

The gate edge is no junction perimeter (BSIM-CMG's CJSWGS covers it; the kit leaves it at zero). The
kit's cards set no junction parameters, so BSIM-CMG's own apply with BULKMOD = 1: CJS = 5e-4 F/m² on the
area, CJSWS = 5e-10 F/m on the perimeter (the drain's CJD, CJSWD follow the source's). A diffusion
carries about 0.0135 fF a fin from its perimeter along the fins, 0.034 fF for its two 34 nm ends and
0.00046 fF a fin of area: 0.075 fF on a 3-fin drain, 12.5 fF on a ring node of 926 drain fins.

**Where.** cells/nfet.sym and cells/pfet.sym write the four parameters from `nfin` as ngspice
expressions (`asej={16 * 27n * 34n}`), so no instance lacks them; cells/check_netlist.sh refuses a
netlist with a FinFET line short of any of the four, or with fewer FinFET lines than the schematic
places. The benches' own devices (benches/divider.py's loads, benches/ring.py's pump diode) take the
same rule from benches/pllsim.py's junctions().

**Moves.** Each row at its worst corner, RUN_CI of f36149b (no junctions) against this issue's RUN_CI:
see the table at the end.

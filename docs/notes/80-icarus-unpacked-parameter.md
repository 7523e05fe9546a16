# 80: Icarus 13 does not read the generated pump-code table

**Seen.** The first build of the logic bench (iverilog -g2012 on rtl/ with `rtl/pll_codes.svh`, as
`python3 model/rule.py svh` writes it) stopped at `pll_codes.svh:5: sorry: unpacked array parameters are
not supported yet`. A packed form (`localparam logic [0:15][7:0]`) gets `sorry: packed array parameters
are not supported yet`. Yosys (read_slang) reads the unpacked form without a warning.

**Cause.** Icarus Verilog 13 has no array parameters of either kind; the table's form is model/rule.py's,
the one source, and is not the logic's to change.

**Fix.** The table is read in one module only, `rtl/pll_codetab.sv` (dcount in, code out). The bench
simulates that module as Yosys translates it (read_slang; proc; opt; write_verilog), so the committed
file itself is what runs, and case `r4_code_table` runs the translation over every dcount 0..4095
against `code_from_dcount()` of model/rule.py (0 of 4096 differ). The bench also fails when
`rtl/pll_codes.svh` differs from what `python3 model/rule.py svh` writes. A planted `>=` for `>` in
pll_codetab.sv gave 15 of 4096 differing dcounts and 12 failures in all (scratch copy, 02:25 UTC).

**Also seen.** In the lock detector's own bench, `$isunknown({lock, loss})` read true while both were 0
(Icarus 13): the benches test each bit with `!== 1'b0 && !== 1'b1` or `^{...} === 1'bx` instead.

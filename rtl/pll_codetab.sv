`timescale 1ns / 1ps
// pll_codetab: pump code from the counted gain dcount = count(vhi) - count(vlo) over 256 cycles,
// through the table that model/rule.py writes (rtl/pll_codes.svh): code = the number of codes c
// whose least dcount CODE_MIN_DCOUNT[c] exceeds dcount, at most 15. This is rule.py's
// code_from_dcount() for every dcount >= 0 (a table entry falls with c); review R-4.
// The logic bench simulates this module in Icarus through a copy written from the same values
// (Icarus 13 does not take unpacked array parameters); see benches/logic.py.
module pll_codetab (
    input  logic [11:0] dcount,
    output logic [3:0]  code
);
`include "pll_codes.svh"

  logic [4:0] n;  // codes whose least dcount exceeds dcount, 0..16

  always_comb begin
    n = '0;
    for (int c = 0; c < 16; c++) begin
      if (CODE_MIN_DCOUNT[c] > {20'd0, dcount}) n = n + 5'd1;
    end
  end

  assign code = (n > 5'd15) ? 4'd15 : n[3:0];
endmodule

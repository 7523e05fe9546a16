`timescale 1ns / 1ps
// pll_codetab_tb: the code pll_codetab gives for every dcount 0..4095; benches/logic.py compares
// each with model/rule.py code_from_dcount() (review R-4). Prints "CODE <dcount> <code>", "END".
module pll_codetab_tb;
  logic [11:0] dcount;
  logic [3:0]  code;

  pll_codetab dut (.dcount, .code);

  initial begin
    for (int d = 0; d < 4096; d++) begin
      dcount = d[11:0];
      #1;
      $display("CODE %0d %0d", d, code);
    end
    $display("END");
    $finish;
  end
endmodule

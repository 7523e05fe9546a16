`timescale 1ns / 1ps
// ===========================================================================
// tb/pll_lockdet_tb.sv: pll_lockdet alone, inwin patterns
// ===========================================================================
module pll_lockdet_tb;
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       enable = 1'b0;
  logic       inwin = 1'b0;
  logic [5:0] k = 6'd16;
  logic       lock, loss;
  integer     losses = 0, xbits = 0;

  always #1.0 clk = ~clk;

  pll_lockdet dut (.clk, .rst_n, .enable, .inwin, .k, .lock, .loss);

  always @(posedge clk) if (loss === 1'b1) losses = losses + 1;
  logic       xmon = 1'b0;  // from 1 ns after reset assertion
  always @(negedge clk) if (xmon && (^{lock, loss} === 1'bx)) begin
    if (xbits == 0) $display("unknown at %t: lock %b loss %b", $realtime, lock, loss);
    xbits = xbits + 1;
  end

  task automatic check(input string name, input bit ok, input string detail);
    $display("CHECK lockdet %s %s %s", name, ok ? "PASS" : "FAIL", detail);
  endtask

  // One verdict: inwin changes 0.2 ns after a rising edge, as pll_lockwin's retiming flop drives it.
  task automatic verdict(input logic v);
    @(posedge clk);
    #0.2;
    inwin = v;
  endtask

  // In-window verdicts until lock rises (limit 100); n verdicts were given before lock was seen.
  task automatic cycles_to_lock(output integer n);
    n = 0;
    while (n < 100) begin
      @(posedge clk);
      #0.1;
      if (lock === 1'b1) break;
      #0.1;
      inwin = 1'b1;
      n = n + 1;
    end
  endtask

  // pump_en rises on a falling edge
  task automatic enable_at_fall();
    @(negedge clk);
    enable = 1'b1;
  endtask

  integer n_lock;

  initial begin
    #0.5 rst_n = 1'b0;
    #1 xmon = 1'b1;
    #3 rst_n = 1'b1;
    enable_at_fall();

    // Not yet locked: long out-of-window runs give no loss, and lock needs k consecutive cycles.
    repeat (40) verdict(1'b0);
    repeat (15) verdict(1'b1);
    repeat (11) verdict(1'b0);
    @(posedge clk);
    #0.1;
    check("no_loss_before_lock", losses == 0 && lock === 1'b0,
          $sformatf("loss pulses %0d, lock %b after 40 out, 15 in, 11 out", losses, lock));
    cycles_to_lock(n_lock);
    check("lock_after_k", n_lock == 16, $sformatf("lock after %0d in-window cycles, k = 16", n_lock));

    // Locked: 3 out-of-window cycles keep lock, the 4th consecutive one ends it with one loss pulse.
    repeat (3) verdict(1'b0);
    repeat (2) verdict(1'b1);
    @(posedge clk);
    #0.1;
    check("three_out_keep", lock === 1'b1 && losses == 0, $sformatf("lock %b, loss pulses %0d", lock, losses));
    repeat (4) verdict(1'b0);
    repeat (2) @(posedge clk);
    #0.1;
    check("four_out_lose", lock === 1'b0 && losses == 1, $sformatf("lock %b, loss pulses %0d", lock, losses));
    repeat (20) verdict(1'b0);
    #0.1;
    check("one_loss_pulse", losses == 1, $sformatf("loss pulses %0d after 20 more out-of-window cycles", losses));

    // k is a register: k = 5.
    k = 6'd5;
    cycles_to_lock(n_lock);
    check("lock_after_k5", n_lock == 5, $sformatf("lock after %0d in-window cycles, k = 5", n_lock));

    // enable low clears lock on the next rising edge, without a loss pulse.
    @(negedge clk); enable = 1'b0;
    @(posedge clk); #0.1;
    check("enable_clears", lock === 1'b0 && losses == 1, $sformatf("lock %b, loss pulses %0d", lock, losses));

    // M-2: enable rises on a falling edge; the verdict of the cycle it opens half-way is not
    // counted, so lock takes k + 1 in-window verdicts from there.
    verdict(1'b0);
    k = 6'd16;
    enable_at_fall();
    cycles_to_lock(n_lock);
    check("relock_k16_from_enable", n_lock == 17,
          $sformatf("lock after %0d in-window verdicts from enable's rise, k = 16 (first one from half a cycle)", n_lock));

    // M-1: inwin is taken on the falling edge. With k = 3, three verdicts in window only around
    // the falling edges give lock; three in window only around the rising edges give none.
    @(negedge clk); enable = 1'b0;
    verdict(1'b0);
    k = 6'd3;
    enable_at_fall();
    repeat (3) verdict(1'b0);
    repeat (3) begin
      @(posedge clk);
      #0.8 inwin = 1'b1;
      #0.4 inwin = 1'b0;
    end
    repeat (2) @(posedge clk);
    #0.1;
    check("sampled_at_fall", lock === 1'b1,
          $sformatf("lock %b after three verdicts in window from 0.2 ns before to 0.2 ns after the falling edge", lock));
    @(negedge clk); enable = 1'b0;
    verdict(1'b0);
    enable_at_fall();
    repeat (3) verdict(1'b0);
    repeat (3) begin
      @(negedge clk);
      #0.8 inwin = 1'b1;
      #0.4 inwin = 1'b0;
    end
    repeat (2) @(posedge clk);
    #0.1;
    check("not_sampled_at_rise", lock === 1'b0,
          $sformatf("lock %b after three verdicts in window from 0.2 ns before to 0.2 ns after the rising edge", lock));

    check("known_outputs", xbits == 0, $sformatf("%0d samples with lock or loss unknown", xbits));
    $display("XOUT %0d", xbits == 0 ? 0 : 1);
    $display("END");
    $finish;
  end
endmodule

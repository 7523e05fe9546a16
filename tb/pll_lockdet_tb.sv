`timescale 1ns / 1ps
// pll_lockdet_tb: pll_lockdet alone, as the loop model cosimulates it: inwin patterns driven one
// reference cycle at a time. Prints "CHECK lockdet <name> PASS|FAIL <detail>", "XOUT <n>", "END".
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

  integer n_lock;

  // cycles of in-window input until lock rises (limit 100)
  task automatic cycles_to_lock(output integer n);
    n = 0;
    while (lock !== 1'b1 && n < 100) begin
      @(negedge clk);
      inwin = 1'b1;
      @(posedge clk);
      #0.1;
      n = n + 1;
    end
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    #1 xmon = 1'b1;
    #3 rst_n = 1'b1;
    @(negedge clk);
    enable = 1'b1;

    // Not yet locked: long out-of-window runs give no loss, and lock needs k consecutive cycles.
    repeat (40) begin @(negedge clk); inwin = 1'b0; end
    repeat (15) begin @(negedge clk); inwin = 1'b1; end
    @(negedge clk); inwin = 1'b0;
    repeat (10) begin @(negedge clk); inwin = 1'b0; end
    #0.1;
    check("no_loss_before_lock", losses == 0 && lock === 1'b0,
          $sformatf("loss pulses %0d, lock %b after 40 out, 15 in, 11 out", losses, lock));
    cycles_to_lock(n_lock);
    check("lock_after_k", n_lock == 16, $sformatf("lock after %0d in-window cycles, k = 16", n_lock));

    // Locked: 3 out-of-window cycles keep lock, the 4th consecutive one ends it with one loss pulse.
    repeat (3) begin @(negedge clk); inwin = 1'b0; end
    @(negedge clk); inwin = 1'b1;
    @(negedge clk); inwin = 1'b1;
    #0.1;
    check("three_out_keep", lock === 1'b1 && losses == 0, $sformatf("lock %b, loss pulses %0d", lock, losses));
    repeat (4) begin @(negedge clk); inwin = 1'b0; end
    @(negedge clk); inwin = 1'b0;
    @(posedge clk);
    #0.1;
    check("four_out_lose", lock === 1'b0 && losses == 1, $sformatf("lock %b, loss pulses %0d", lock, losses));
    repeat (20) begin @(negedge clk); inwin = 1'b0; end
    #0.1;
    check("one_loss_pulse", losses == 1, $sformatf("loss pulses %0d after 20 more out-of-window cycles", losses));

    // k is a register: k = 5.
    k = 6'd5;
    cycles_to_lock(n_lock);
    check("lock_after_k5", n_lock == 5, $sformatf("lock after %0d in-window cycles, k = 5", n_lock));

    // enable low clears lock at once, without a loss pulse.
    @(negedge clk); enable = 1'b0;
    @(posedge clk); #0.1;
    check("enable_clears", lock === 1'b0 && losses == 1, $sformatf("lock %b, loss pulses %0d", lock, losses));
    @(negedge clk); inwin = 1'b0;
    @(negedge clk); enable = 1'b1; k = 6'd16;
    cycles_to_lock(n_lock);
    check("relock_k16", n_lock == 16, $sformatf("lock after %0d in-window cycles, k = 16", n_lock));

    check("known_outputs", xbits == 0, $sformatf("%0d samples with lock or loss unknown", xbits));
    $display("XOUT %0d", xbits == 0 ? 0 : 1);
    $display("END");
    $finish;
  end
endmodule

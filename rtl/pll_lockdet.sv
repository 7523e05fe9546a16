`timescale 1ns / 1ps
// pll_lockdet: lock after k consecutive in-window reference cycles; loss of lock after 4 consecutive
// out-of-window cycles, armed only once locked.
//
// Ports (standalone, so the loop model can cosimulate it through d_cosim with Icarus):
//   clk     reference clock (500 MHz), rising edge
//   rst_n   asynchronous reset, active low
//   enable  1 while the loop tracks (pump on); 0 clears lock and both run counters
//   inwin   from pll_lockwin, retimed to the reference: 1 = the last cycle was within the lock window
//   k[5:0]  cycles in window needed for lock (16 at reset in pll_regs; 0 and 1 both mean one cycle)
//   lock    1 while locked
//   loss    one-cycle pulse when lock is lost by 4 consecutive out-of-window cycles
// The fdiv-count rule of loss (a count off by more than +-2 over 256 cycles) is pll_seq's: it needs
// the fdiv counter, which this module leaves out to keep its ports simple.
module pll_lockdet (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       inwin,
    input  logic [5:0] k,
    output logic       lock,
    output logic       loss
);
  localparam int unsigned OUT_RUN = 4;  // out-of-window cycles that end lock

  logic [5:0] run_in;   // consecutive in-window cycles while not locked
  logic [2:0] run_out;  // consecutive out-of-window cycles while locked

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock    <= 1'b0;
      loss    <= 1'b0;
      run_in  <= '0;
      run_out <= '0;
    end else if (!enable) begin
      lock    <= 1'b0;
      loss    <= 1'b0;
      run_in  <= '0;
      run_out <= '0;
    end else if (!lock) begin
      // Acquiring: any out-of-window cycle restarts the run; loss is not armed before the first lock.
      loss    <= 1'b0;
      run_out <= '0;
      if (!inwin) begin
        run_in <= '0;
      end else if ({1'b0, run_in} + 7'd1 >= {1'b0, k}) begin
        lock   <= 1'b1;
        run_in <= '0;
      end else begin
        run_in <= run_in + 6'd1;
      end
    end else begin
      // Locked: an in-window cycle restarts the out-of-window run.
      run_in <= '0;
      if (inwin) begin
        loss    <= 1'b0;
        run_out <= '0;
      end else if ({29'd0, run_out} + 32'd1 >= OUT_RUN) begin
        lock    <= 1'b0;
        loss    <= 1'b1;
        run_out <= '0;
      end else begin
        loss    <= 1'b0;
        run_out <= run_out + 3'd1;
      end
    end
  end
endmodule

`timescale 1ns / 1ps
// ===========================================================================
// pll_lockdet.sv: lock and loss of lock from the lock window
// ===========================================================================
module pll_lockdet (
    input  logic       clk,      // reference
    input  logic       rst_n,
    input  logic       enable,   // pump_en, synchronous to clk
    input  logic       inwin,    // pll_lockwin, retimed on the reference's rise
    input  logic [5:0] k,        // in-window cycles for lock; 0 and 1 both mean one
    output logic       lock,
    output logic       loss      // one-cycle pulse
);
  localparam int unsigned OUT_RUN = 4;  // out-of-window cycles that end lock

  // The fdiv count's rule of loss is pll_seq's, beside the fdiv counter.

  logic       inwin_fall;  // inwin sampled on the falling edge
  logic [1:0] enable_run;  // enable on the last two rising edges
  logic       active;
  logic [5:0] run_in;      // consecutive in-window cycles while not locked
  logic [2:0] run_out;     // consecutive out-of-window cycles while locked

  // pll_lockwin's flop retimes inwin on the rising edge, so it is sampled half a period later,
  // once it has settled; the rising-edge logic below then takes the verdict of the cycle that
  // ended on the last rising edge, with the same latency as a rising-edge sample.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) inwin_fall <= 1'b0;
    else        inwin_fall <= inwin;
  end

  // Verdicts count from the first whole cycle with the pump on. pump_en rises on a falling edge,
  // so the cycle that ends on the next rising edge ran half without the pump; enable must have
  // been seen on two rising edges. Lock clears on the first rising edge with enable low.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) enable_run <= '0;
    else        enable_run <= {enable_run[0], enable};
  end
  assign active = enable && enable_run[1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock    <= 1'b0;
      loss    <= 1'b0;
      run_in  <= '0;
      run_out <= '0;
    end else if (!active) begin
      lock    <= 1'b0;
      loss    <= 1'b0;
      run_in  <= '0;
      run_out <= '0;
    end else if (!lock) begin
      // Acquiring: any out-of-window cycle restarts the run; loss is not armed before the first lock.
      loss    <= 1'b0;
      run_out <= '0;
      if (!inwin_fall) begin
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
      if (inwin_fall) begin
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

`timescale 1ns / 1ps
// pll_fcount: counts fdiv rising edges over a window of 64 or 256 reference cycles.
//
// The counter runs in the fdiv clock domain. The window's enable is a reference-domain register,
// synchronised into the fdiv domain by two flops; since the enable's rise and fall pass through the
// same two fdiv edges, the count is the number of fdiv edges inside the reference window (a window of
// W cycles holds floor or floor + 1 of W f_div / f_ref edges, with the phase). After the window the
// count is left to go still (DRAIN_CYCLES), then read through two reference-domain flops.
// The fdiv domain is held cleared (asynchronously, from a reference-domain flop) whenever no window
// is open: at reset, between counts and in standby, where fdiv stops. Its release comes one cycle
// before the enable rises, when every fdiv-domain flop already holds its reset value's next state.
//
//   start   one-cycle pulse: (re)start a count; it overrides a count in progress
//   stop    abandon any count and hold the fdiv domain cleared
//   wide    window select at start: 1 = 256 cycles, 0 = 64
//   done    one-cycle pulse with count valid
module pll_fcount (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fdiv,
    input  logic        start,
    input  logic        stop,
    input  logic        wide,
    output logic        busy,
    output logic        done,
    output logic [11:0] count
);
  // fdiv can be as slow as about 100 MHz in a valid band (band 0 at vlo, N = 12): the enable's two
  // flops and the two carries take four of its edges, 20 reference cycles; 24 leave margin.
  localparam int unsigned DRAIN_CYCLES = 24;

  typedef enum logic [1:0] {IDLE, ARM, RUN, DRAIN} st_t;
  st_t        st;
  logic [8:0] timer;
  logic       clr_q;    // 1: fdiv domain held cleared
  logic       en_q;     // window enable, reference domain
  logic [11:0] cnt_s1, cnt_s2;

  // fdiv domain: three 4-bit digits with registered carries (no carry through more than four
  // bits in one fdiv cycle: the 12-bit ripple missed 550 ps at the slow corner, docs/notes/135)
  logic        en_f1, en_f2;
  logic [3:0]  d0, d1, d2;
  logic        c0, c1;    // carry into d1, d2
  logic        sat;       // d2 full: a runaway ring reads at least 3840
  logic [11:0] cnt_f;

  assign sat   = &d2;
  assign cnt_f = {d2, d1, d0};

  always_ff @(posedge fdiv or posedge clr_q) begin
    if (clr_q) begin
      en_f1 <= 1'b0;
      en_f2 <= 1'b0;
      d0    <= '0;
      d1    <= '0;
      d2    <= '0;
      c0    <= 1'b0;
      c1    <= 1'b0;
    end else begin
      en_f1 <= en_q;
      en_f2 <= en_f1;
      c0    <= en_f2 && !sat && (d0 == 4'hf);
      c1    <= c0 && (d1 == 4'hf);
      if (en_f2 && !sat) d0 <= d0 + 4'd1;
      if (c0) d1 <= d1 + 4'd1;
      if (c1) d2 <= d2 + 4'd1;
    end
  end

  // reference domain
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st     <= IDLE;
      timer  <= '0;
      clr_q  <= 1'b1;
      en_q   <= 1'b0;
      done   <= 1'b0;
      count  <= '0;
      cnt_s1 <= '0;
      cnt_s2 <= '0;
    end else begin
      cnt_s1 <= cnt_f;  // read back only once still (DRAIN), so the bus is stable when used
      cnt_s2 <= cnt_s1;
      done   <= 1'b0;
      if (stop) begin
        st    <= IDLE;
        clr_q <= 1'b1;
        en_q  <= 1'b0;
      end else if (start) begin
        st    <= ARM;
        clr_q <= 1'b0;
        en_q  <= 1'b0;
        timer <= wide ? 9'd255 : 9'd63;
      end else begin
        case (st)
          IDLE: begin
            clr_q <= 1'b1;
            en_q  <= 1'b0;
          end
          ARM: begin
            st   <= RUN;
            en_q <= 1'b1;
          end
          RUN: begin
            if (timer == 9'd0) begin
              st    <= DRAIN;
              en_q  <= 1'b0;
              timer <= 9'(DRAIN_CYCLES - 1);
            end else begin
              timer <= timer - 9'd1;
            end
          end
          DRAIN: begin
            if (timer == 9'd0) begin
              st    <= IDLE;
              clr_q <= 1'b1;
              done  <= 1'b1;
              count <= cnt_s2;
            end else begin
              timer <= timer - 9'd1;
            end
          end
          default: st <= IDLE;
        endcase
      end
    end
  end

  assign busy = (st != IDLE);
endmodule

`timescale 1ns / 1ps
// ===========================================================================
// pll_seq.sv: start-up, search, lock and standby sequencer
// ===========================================================================
module pll_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        standby,      // synchronised standby request
    input  logic        nb_written,   // NSEL or BAND written
    input  logic        bs_done,
    input  logic        bs_ok,
    input  logic        ld_lock,
    input  logic        ld_loss,
    input  logic        fc_done,
    input  logic [11:0] fc_count,
    output logic [3:0]  state_o,
    output logic        found_we,     // the search's end is taken: store its band
    output logic        bias_en,
    output logic        div_rst_n,
    output logic        ring_en,
    output logic        pump_req,
    output logic        obuf_en,
    output logic        ld_enable,
    output logic        in_search,    // band and clamp come from pll_bandsearch
    output logic        clamp_mid,    // clamp at vmid (bias wait, first divider start, park)
    output logic        hold_outs,    // standby: band and code outputs kept as they were
    output logic        bs_start,
    output logic        bs_abort,
    output logic        mon_start,    // fdiv count while locked
    output logic        fc_stop,
    output logic        loss_set,
    output logic        search_done,
    output logic        search_failed
);
  // bias settles within 200 ns of bias_en (pll_bias, architecture); 128 cycles = 256 ns
  localparam int unsigned BIAS_WAIT = 128;
  // TRACK without lock: the transistor loop settled in 213-323 ns (107-162 cycles, README's CI run)
  // and lock needs K = 16 more; 2048 cycles (4.1 us) is over ten times that, so only a loop that
  // cannot lock times out.
  localparam int unsigned TRACK_TIMEOUT = 2048;
  localparam logic [11:0] W_MON = 12'd256;
  localparam logic [11:0] MON_TOL = 12'd2;

  typedef enum logic [3:0] {
    BIAS = 4'd0, DIVUP = 4'd1, SEARCH = 4'd2, TRACK = 4'd3, LOCKED = 4'd4, PARK = 4'd5,
    STOPPUMP = 4'd6, STANDBY = 4'd7
  } st_t;
  st_t         st, st_n;
  logic [11:0] timer;
  logic        valid;       // a search completed ok and neither N nor band was written since
  logic        restart;     // SEARCH re-entered (a write during search)
  logic        mon_wait;
  logic        cnt_bad;
  logic        bs_end;      // done of the search now running

  assign cnt_bad = fc_done && mon_wait && st == LOCKED &&
                   (fc_count > W_MON + MON_TOL || fc_count + MON_TOL < W_MON);

  // bs_start reaches pll_bandsearch one cycle after it is registered here, and its done comes back
  // one cycle late, so a done that arrives while a start is in flight ends the previous search.
  assign bs_end   = bs_done && !bs_start;
  assign found_we = (st == SEARCH) && bs_end && bs_ok && !standby && !nb_written;

  always_comb begin
    st_n    = st;
    restart = 1'b0;
    case (st)
      BIAS: begin
        if (timer == 12'd0 && standby)  st_n = STANDBY;
        else if (timer == 12'd0)        st_n = DIVUP;
      end
      DIVUP: begin
        if (standby)                    st_n = STOPPUMP;
        else if (valid && !nb_written)  st_n = TRACK;
        else                            st_n = SEARCH;
      end
      SEARCH: begin
        if (standby)          st_n = STOPPUMP;
        else if (nb_written)  restart = 1'b1;
        else if (bs_end && bs_ok) st_n = TRACK;
        else if (bs_end)      st_n = PARK;
      end
      TRACK: begin
        if (standby)          st_n = STOPPUMP;
        else if (nb_written)  st_n = SEARCH;
        else if (ld_lock)     st_n = LOCKED;
        else if (timer == 12'd0) st_n = SEARCH;
      end
      LOCKED: begin
        if (standby)          st_n = STOPPUMP;
        else if (nb_written || ld_loss || cnt_bad) st_n = SEARCH;
      end
      PARK: begin
        if (standby)          st_n = STOPPUMP;
        else if (nb_written)  st_n = SEARCH;
      end
      STOPPUMP:               st_n = STANDBY;
      STANDBY:                if (!standby) st_n = DIVUP;
      default:                st_n = BIAS;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st            <= BIAS;
      timer         <= 12'(BIAS_WAIT - 1);
      valid         <= 1'b0;
      mon_wait      <= 1'b0;
      bias_en       <= 1'b0;
      div_rst_n     <= 1'b0;
      ring_en       <= 1'b0;
      pump_req      <= 1'b0;
      obuf_en       <= 1'b0;
      ld_enable     <= 1'b0;
      in_search     <= 1'b0;
      clamp_mid     <= 1'b1;
      hold_outs     <= 1'b0;
      bs_start      <= 1'b0;
      bs_abort      <= 1'b0;
      mon_start     <= 1'b0;
      fc_stop       <= 1'b1;
      loss_set      <= 1'b0;
      search_done   <= 1'b0;
      search_failed <= 1'b0;
    end else begin
      st <= st_n;
      // timer: counts down in BIAS and TRACK, reloaded on entry
      if (st_n != st && st_n == TRACK) timer <= 12'(TRACK_TIMEOUT - 1);
      else if (timer != 12'd0) timer <= timer - 12'd1;

      if (nb_written) valid <= 1'b0;
      bs_start  <= (st_n == SEARCH) && (st != SEARCH || restart);
      bs_abort  <= (st_n != SEARCH);
      if ((st_n == SEARCH) && (st != SEARCH || restart)) begin
        valid         <= 1'b0;
        search_done   <= 1'b0;
        search_failed <= 1'b0;
      end else if (st == SEARCH && bs_end && !standby && !nb_written) begin
        search_done   <= 1'b1;
        search_failed <= !bs_ok;
        valid         <= bs_ok;
      end

      // Loss of lock, only from LOCKED.
      loss_set <= (st == LOCKED) && !standby && !nb_written && (ld_loss || cnt_bad);

      // fdiv count while locked: one window after another, each checked against 256 +- 2.
      fc_stop   <= (st_n != st) || restart || !(st_n == SEARCH || st_n == LOCKED);
      mon_start <= 1'b0;
      if (st_n != LOCKED || st != LOCKED) begin
        mon_wait <= 1'b0;
      end else if (!mon_wait) begin
        mon_start <= 1'b1;
        mon_wait  <= 1'b1;
      end else if (fc_done) begin
        mon_wait <= 1'b0;
      end

      bias_en   <= 1'b1;
      div_rst_n <= (st_n != BIAS) && (st_n != STANDBY);
      ring_en   <= (st_n == SEARCH) || (st_n == TRACK) || (st_n == LOCKED) || (st_n == PARK) ||
                   (st_n == STOPPUMP);
      pump_req  <= (st_n == TRACK) || (st_n == LOCKED);
      ld_enable <= (st_n == TRACK) || (st_n == LOCKED);
      obuf_en   <= (st_n == LOCKED);
      in_search <= (st_n == SEARCH);
      // A wake passes DIVUP unclamped, so vctrl keeps what the filter held through standby; a
      // search after it clamps for itself.
      clamp_mid <= (st_n == BIAS) || (st_n == DIVUP && st == BIAS) || (st_n == PARK);
      hold_outs <= (st_n == STOPPUMP) || (st_n == STANDBY);
    end
  end

  assign state_o = st;
endmodule

`timescale 1ns / 1ps
// pll_bandsearch: the band search of review DR-4, step for step model/rule.py search().
//   1. vctrl clamped to vmid (pump off: pll_seq holds pump_en low in search): successive
//      approximation of band[3:0] from the top bit; a trial band is kept when its fdiv count over
//      64 reference cycles is at most 64.
//   2. the bracketing bands b and b + 1 (b + 1 only if it exists) are counted over 256 cycles with
//      vctrl clamped at vlo and at vhi, in the order b@vlo, b@vhi, b+1@vhi, b+1@vlo (three clamp
//      changes, not four). A band is accepted when count(vlo) <= 256 <= count(vhi).
//   3. of the accepted bands the one with |count(vlo) + count(vhi) - 512| least wins, the lower band
//      on a tie; none accepted: the search failed.
//   4. the winner's code comes from dcount = count(vhi) - count(vlo) through pll_codetab and is
//      written into the winner's entry of the pump-code table (cal_we).
//   Then vctrl is clamped to vmid again, to start tracking from mid-window, and done pulses.
// With force = 1 (band forced by a register write) steps 1 and 3 are skipped: the forced band is
// counted at vlo and vhi as b in step 2 and gets its code as in step 4, accepted or not, so a forced
// band runs on the code of its own counted gain.
module pll_bandsearch (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,     // one-cycle pulse: begin (restarts a search in progress)
    input  logic        abort,     // stop, leave the outputs where they are
    input  logic        force_band,
    input  logic [3:0]  forced,
    // fdiv counter
    output logic        fc_start,
    output logic        fc_wide,
    input  logic        fc_done,
    input  logic [11:0] fc_count,
    // analog, through pll_ctrl's output registers
    output logic [3:0]  band,
    output logic [1:0]  clamp,
    // results
    output logic        busy,
    output logic        done,      // one-cycle pulse at the end of a search, ok or not
    output logic        ok,        // last search found a band (held until the next start)
    output logic [3:0]  found,     // the band found (or the forced band)
    output logic [11:0] clo,       // the found or forced band's counts at vlo and vhi (0 when failed)
    output logic [11:0] chi,
    output logic        cal_we,    // one-cycle pulse: write cal_code into table entry cal_band
    output logic [3:0]  cal_band,
    output logic [3:0]  cal_code
);
  localparam logic [1:0] CL_VLO = 2'b01, CL_VMID = 2'b10, CL_VHI = 2'b11;
  localparam logic [11:0] W_COARSE = 12'd64, W_FINE = 12'd256;
  // Wait after each clamp change: >= 5 tau, tau = (R + R_ladder + R_switch) C1 at ss: R = 7 kOhm x 1.2,
  // the clamp level's source in pll_bias's ladder 9.6 k || 14.4 k = 5.76 kOhm x 1.2, pll_lf's switch
  // about 1.8 kOhm, C1 = 13.5 pF x 1.15: 17.1 kOhm x 15.5 pF = 266 ns (bench clamp's tau at ss, review
  // L-1). 5 tau = 1329 ns = 665 reference cycles; 768 used (5.8 tau).
  localparam int unsigned CLAMP_WAIT = 768;
  // Wait after a band change at a fixed clamp: pll_ctrl's output register and a few fdiv periods in
  // the new band before the count starts; vctrl stays clamped. The bank's own switching time is not
  // benched yet.
  localparam int unsigned BAND_WAIT = 8;

  typedef enum logic [3:0] {
    S_IDLE, S_WAIT, S_SAR_COUNT, S_FINE_SET, S_FINE_COUNT, S_DECIDE, S_CAL, S_FINAL
  } st_t;
  st_t         st;
  logic [9:0]  timer;
  logic [1:0]  bitpos;      // SAR bit under trial, 3 down to 0
  logic [3:0]  base;        // SAR result b
  logic [1:0]  step;        // fine step: 0 b@vlo, 1 b@vhi, 2 b+1@vhi, 3 b+1@vlo
  logic [11:0] c_lo0, c_hi0, c_lo1, c_hi1;
  logic        waited_fc;   // a count has been started and its done is awaited
  logic        forced_run;  // this search counts the forced band alone
  logic        taken;       // a band is taken: the forced band, or an accepted one
  logic [3:0]  code_w;
  logic        accept0, accept1;
  logic [12:0] dist0, dist1;
  logic [3:0]  win_band;
  logic        win_any;
  logic [11:0] win_lo, win_hi;

  function automatic logic [12:0] absdiff(input logic [12:0] a, input logic [12:0] b);
    return (a >= b) ? a - b : b - a;
  endfunction

  // Step 3, combinational on the stored counts.
  assign accept0 = (c_lo0 <= W_FINE) && (W_FINE <= c_hi0);
  assign accept1 = (base != 4'd15) && (c_lo1 <= W_FINE) && (W_FINE <= c_hi1);
  assign dist0   = absdiff({1'b0, c_lo0} + {1'b0, c_hi0}, 13'd512);
  assign dist1   = absdiff({1'b0, c_lo1} + {1'b0, c_hi1}, 13'd512);
  always_comb begin
    win_any  = accept0 || accept1;
    win_band = base;
    win_lo   = c_lo0;
    win_hi   = c_hi0;
    if (accept1 && (!accept0 || dist1 < dist0)) begin
      win_band = base + 4'd1;
      win_lo   = c_lo1;
      win_hi   = c_hi1;
    end
  end

  assign taken = forced_run || win_any;

  // Code from the winner's counts as registered in S_DECIDE (one cycle before S_CAL uses it)
  pll_codetab u_codetab (.dcount(chi - clo), .code(code_w));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st        <= S_IDLE;
      timer     <= '0;
      bitpos    <= 2'd3;
      base      <= '0;
      step      <= '0;
      c_lo0     <= '0;
      c_hi0     <= '0;
      c_lo1     <= '0;
      c_hi1     <= '0;
      waited_fc <= 1'b0;
      forced_run <= 1'b0;
      band      <= '0;
      clamp     <= CL_VMID;
      fc_start  <= 1'b0;
      fc_wide   <= 1'b0;
      done      <= 1'b0;
      ok        <= 1'b0;
      found     <= '0;
      clo       <= '0;
      chi       <= '0;
      cal_we    <= 1'b0;
      cal_band  <= '0;
      cal_code  <= '0;
    end else begin
      fc_start <= 1'b0;
      done     <= 1'b0;
      cal_we   <= 1'b0;
      if (abort) begin
        st        <= S_IDLE;
        waited_fc <= 1'b0;
      end else if (start) begin
        // Step 1 begins: clamp to vmid and wait; the first trial band is 8. A forced band goes
        // straight to its two counts.
        timer      <= 10'(CLAMP_WAIT - 1);
        clamp      <= CL_VMID;
        bitpos     <= 2'd3;
        base       <= force_band ? forced : 4'd0;
        step       <= 2'd0;
        band       <= force_band ? forced : 4'b1000;
        ok         <= 1'b0;
        clo        <= '0;
        chi        <= '0;
        waited_fc  <= 1'b0;
        forced_run <= force_band;
        if (force_band) st <= S_FINE_SET;
        else            st <= S_WAIT;
      end else begin
        case (st)
          S_IDLE: ;
          S_WAIT: begin
            if (timer != 10'd0) begin
              timer <= timer - 10'd1;
            end else begin
              st        <= S_SAR_COUNT;
              fc_start  <= 1'b1;
              fc_wide   <= 1'b0;
              waited_fc <= 1'b1;
            end
          end
          S_SAR_COUNT: begin
            if (waited_fc && fc_done) begin
              waited_fc <= 1'b0;
              // Keep the trial bit when the ring is no faster than the target at vmid.
              if (fc_count > W_COARSE) band[bitpos] <= 1'b0;
              if (bitpos == 2'd0) begin
                st    <= S_FINE_SET;
                step  <= 2'd0;
                base  <= (fc_count > W_COARSE) ? band & 4'b1110 : band;
              end else begin
                // next trial: set the next lower bit, after the band settles
                band[bitpos - 2'd1] <= 1'b1;
                bitpos <= bitpos - 2'd1;
                st     <= S_WAIT;
                timer  <= 10'(BAND_WAIT - 1);
              end
            end
          end
          S_FINE_SET: begin
            // Set band and clamp for this step; the wait is long when the clamp level changes.
            case (step)
              2'd0: begin band <= base;        clamp <= CL_VLO; end
              2'd1: begin band <= base;        clamp <= CL_VHI; end
              2'd2: begin band <= base + 4'd1; clamp <= CL_VHI; end
              default: begin band <= base + 4'd1; clamp <= CL_VLO; end
            endcase
            timer <= (step == 2'd2) ? 10'(BAND_WAIT - 1) : 10'(CLAMP_WAIT - 1);
            st    <= S_FINE_COUNT;
          end
          S_FINE_COUNT: begin
            if (timer != 10'd0) begin
              timer <= timer - 10'd1;
            end else if (!waited_fc) begin
              fc_start  <= 1'b1;
              fc_wide   <= 1'b1;
              waited_fc <= 1'b1;
            end else if (fc_done) begin
              waited_fc <= 1'b0;
              case (step)
                2'd0: c_lo0 <= fc_count;
                2'd1: c_hi0 <= fc_count;
                2'd2: c_hi1 <= fc_count;
                default: c_lo1 <= fc_count;
              endcase
              // Band 15 has no upper neighbour, and a forced band is counted alone: stop after
              // its two counts.
              if (step == 2'd3 || (step == 2'd1 && (base == 4'd15 || forced_run))) begin
                st <= S_DECIDE;
              end else begin
                step <= step + 2'd1;
                st   <= S_FINE_SET;
              end
            end
          end
          S_DECIDE: begin
            // Counts are stored; the winner is combinational (win_*), registered here.
            if (forced_run) begin
              found <= base;
              band  <= base;
              clo   <= c_lo0;
              chi   <= c_hi0;
            end else begin
              found <= win_band;
              band  <= win_any ? win_band : band;
              clo   <= win_any ? win_lo : 12'd0;
              chi   <= win_any ? win_hi : 12'd0;
            end
            st    <= S_CAL;
          end
          S_CAL: begin
            if (taken) begin
              cal_we   <= 1'b1;
              cal_band <= found;
              cal_code <= code_w;
            end
            clamp <= CL_VMID;
            timer <= 10'(CLAMP_WAIT - 1);
            if (taken) st <= S_FINAL;
            else       st <= S_IDLE;
            // A failed search ends here: clamp at vmid, ok low.
            done  <= !taken;
          end
          S_FINAL: begin
            // vctrl back to vmid before the pump takes over.
            if (timer != 10'd0) begin
              timer <= timer - 10'd1;
            end else begin
              st   <= S_IDLE;
              ok   <= 1'b1;
              done <= 1'b1;
            end
          end
          default: st <= S_IDLE;
        endcase
      end
    end
  end

  assign busy = (st != S_IDLE);
endmodule

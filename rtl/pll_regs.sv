`timescale 1ns / 1ps
// pll_regs: the register block of pll_ctrl.
//
// Interface: synchronous to clk; reg_we writes reg_wdata to reg_addr at the rising edge; reg_rdata
// is the addressed register, combinational from registers.
//   addr  name      bits
//   0     NSEL      [1:0] rw  divider select: 0 -> N = 8, 1 -> 10, 2 -> 12 (reset 2); a write of 3
//                             is ignored. A write while running restarts the band search; in standby
//                             it makes the wake search again.
//   1     BAND      [3:0] rw  band in use (found by the search, or written); [4] rw force: the search
//                             then counts the written band alone and writes its table entry from its
//                             counted gain. A write acts as NSEL's.
//   2     CODE_SEL  [3:0] rw  table entry that CODE reads and writes
//   3     CODE      [3:0] rw  pump code of band CODE_SEL; a search writes its band's entry
//   4     K         [5:0] rw  in-window cycles for lock (reset 16)
//   5     STATUS    ro [0] lock, [1] loss of lock (sticky; write 1 to bit 1 to clear), [2] search
//                   done, [3] search failed, [7:4] sequencer state (pll_seq): 0 BIAS, 1 DIVUP,
//                   2 SEARCH, 3 TRACK, 4 LOCKED, 5 PARK, 6 STOPPUMP, 7 STANDBY
//   6     CLO       [11:0] ro count at vlo over 256 cycles of the band found or forced (0 if failed)
//   7     CHI       [11:0] ro count at vhi, same
//   8     SEARCHES  [15:0] ro searches started since reset (wraps)
// Pump-code table reset values: the codes model/rule.py gives each band from the ring bench's
// tt bands (tests/cases/bands_ring_tt.csv: band's counted gain at the modulus whose target it
// holds; bands that hold no target get the code of their nearest neighbour that does).
module pll_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    // to the sequencer and the outputs
    output logic [1:0]  nsel,
    output logic [3:0]  band,
    output logic        force_band,
    output logic [5:0]  k,
    output logic [3:0]  icp,        // table entry of icp_band
    input  logic [3:0]  icp_band,
    output logic        nb_written, // one-cycle pulse: NSEL or BAND written
    // from the band search
    input  logic        cal_we,
    input  logic [3:0]  cal_band,
    input  logic [3:0]  cal_code,
    input  logic        found_we,   // search ended with a band: take found, clo, chi
    input  logic [3:0]  found,
    input  logic [11:0] clo,
    input  logic [11:0] chi,
    input  logic        search_start,
    // status
    input  logic        lock,
    input  logic        loss_set,
    input  logic        done,
    input  logic        failed,
    input  logic [3:0]  state,
    output logic        loss_sticky
);
  logic [3:0]  codes [16];
  logic [3:0]  code_sel;
  logic [11:0] clo_q, chi_q;
  logic [15:0] searches;

  // Reset value of each entry (see header).
  function automatic logic [3:0] code_reset(input int b);
    // python3 tests/cases/logic_bands.py codes (ring bench at tt, 2026-12-22 03:48 UTC, commit 6d711b3)
    case (b)
      7, 8, 9, 11: return 4'd5;
      default:     return 4'd6;
    endcase
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      nsel        <= 2'd2;
      band        <= 4'd0;
      force_band  <= 1'b0;
      k           <= 6'd16;
      code_sel    <= '0;
      loss_sticky <= 1'b0;
      clo_q       <= '0;
      chi_q       <= '0;
      searches    <= '0;
      nb_written  <= 1'b0;
      for (int b = 0; b < 16; b++) codes[b] <= code_reset(b);
    end else begin
      nb_written <= 1'b0;
      if (loss_set) loss_sticky <= 1'b1;
      if (search_start) searches <= searches + 16'd1;
      if (found_we) begin
        band  <= found;
        clo_q <= clo;
        chi_q <= chi;
      end
      if (cal_we) codes[cal_band] <= cal_code;
      if (reg_we) begin
        case (reg_addr)
          4'd0: if (reg_wdata[1:0] != 2'd3) begin
                  nsel       <= reg_wdata[1:0];
                  nb_written <= 1'b1;
                end
          4'd1: begin
                  band       <= reg_wdata[3:0];
                  force_band <= reg_wdata[4];
                  nb_written <= 1'b1;
                end
          4'd2: code_sel <= reg_wdata[3:0];
          4'd3: codes[code_sel] <= reg_wdata[3:0];
          4'd4: k <= reg_wdata[5:0];
          4'd5: if (reg_wdata[1] && !loss_set) loss_sticky <= 1'b0;
          default: ;
        endcase
      end
    end
  end

  assign icp = codes[icp_band];

  always_comb begin
    case (reg_addr)
      4'd0:    reg_rdata = {14'd0, nsel};
      4'd1:    reg_rdata = {11'd0, force_band, band};
      4'd2:    reg_rdata = {12'd0, code_sel};
      4'd3:    reg_rdata = {12'd0, codes[code_sel]};
      4'd4:    reg_rdata = {10'd0, k};
      4'd5:    reg_rdata = {8'd0, state, failed, done, loss_sticky, lock};
      4'd6:    reg_rdata = {4'd0, clo_q};
      4'd7:    reg_rdata = {4'd0, chi_q};
      4'd8:    reg_rdata = searches;
      default: reg_rdata = 16'd0;
    endcase
  end
endmodule

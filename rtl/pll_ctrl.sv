`timescale 1ns / 1ps
// ===========================================================================
// pll_ctrl.sv: PLL control logic, clocked by the reference
// ===========================================================================
module pll_ctrl (
    input  logic        clk,          // reference, 500 MHz
    input  logic        rst_n,
    input  logic        standby,      // asynchronous to clk
    input  logic        fdiv,
    input  logic        inwin,        // pll_lockwin, retimed on the reference's rise
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic        bias_en,
    output logic        pump_en,
    output logic        ring_en,
    output logic        div_rst_n,
    output logic        obuf_en,
    output logic [3:0]  band,
    output logic [3:0]  icp,
    output logic [1:0]  nsel,         // 0, 1, 2: N = 8, 10, 12
    output logic [1:0]  clamp,        // 00 none, 01 vlo, 10 vmid, 11 vhi
    output logic        lock,
    output logic        loss,         // sticky
    output logic        search_done,
    output logic        search_failed
);
  localparam logic [1:0] CL_NONE = 2'b00, CL_VMID = 2'b10;

  logic        stby_s1, stby_s2;
  logic [1:0]  r_nsel;
  logic [3:0]  r_band, r_icp, bs_band;
  logic        r_force, nb_written;
  logic [5:0]  r_k;
  logic [1:0]  bs_clamp;
  logic        bs_fc_start, bs_fc_wide, bs_busy, bs_done, bs_ok;
  logic [3:0]  bs_found;
  logic [11:0] bs_clo, bs_chi;
  logic        cal_we;
  logic [3:0]  cal_band, cal_code;
  logic        fc_start, fc_wide, fc_stop, fc_busy, fc_done;
  logic [11:0] fc_count;
  logic        ld_enable, ld_pump, ld_lock, ld_loss;
  logic [3:0]  seq_state;
  logic        s_bias_en, s_div_rst_n, s_ring_en, s_pump_req, s_obuf_en, in_search, clamp_mid, hold_outs;
  logic        bs_start, bs_abort, mon_start, loss_set, s_done, s_failed, found_we;
  logic        pump_q, pump_fall_q, ring_q, obuf_q;
  logic        loss_sticky;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stby_s1 <= 1'b0;
      stby_s2 <= 1'b0;
    end else begin
      stby_s1 <= standby;
      stby_s2 <= stby_s1;
    end
  end

  pll_regs u_regs (
      .clk, .rst_n, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
      .nsel(r_nsel), .band(r_band), .force_band(r_force), .k(r_k), .icp(r_icp), .icp_band(r_band),
      .nb_written, .cal_we, .cal_band, .cal_code,
      .found_we, .found(bs_found), .clo(bs_clo), .chi(bs_chi),
      .search_start(bs_start),
      .lock(ld_lock), .loss_set, .done(s_done), .failed(s_failed), .state(seq_state),
      .loss_sticky
  );

  pll_seq u_seq (
      .clk, .rst_n, .standby(stby_s2), .nb_written, .bs_done, .bs_ok, .ld_lock, .ld_loss,
      .fc_done, .fc_count, .state_o(seq_state), .found_we,
      .bias_en(s_bias_en), .div_rst_n(s_div_rst_n), .ring_en(s_ring_en), .pump_req(s_pump_req),
      .obuf_en(s_obuf_en), .ld_enable, .in_search, .clamp_mid, .hold_outs, .bs_start, .bs_abort, .mon_start,
      .fc_stop, .loss_set, .search_done(s_done), .search_failed(s_failed)
  );

  pll_bandsearch u_bs (
      .clk, .rst_n, .start(bs_start), .abort(bs_abort), .force_band(r_force), .forced(r_band),
      .fc_start(bs_fc_start), .fc_wide(bs_fc_wide), .fc_done, .fc_count,
      .band(bs_band), .clamp(bs_clamp), .busy(bs_busy), .done(bs_done), .ok(bs_ok),
      .found(bs_found), .clo(bs_clo), .chi(bs_chi), .cal_we, .cal_band, .cal_code
  );

  // The fdiv counter serves the band search, and the lock monitor while locked.
  assign fc_start = in_search ? bs_fc_start : mon_start;
  assign fc_wide  = in_search ? bs_fc_wide : 1'b1;

  pll_fcount u_fc (
      .clk, .rst_n, .fdiv, .start(fc_start), .stop(fc_stop), .wide(fc_wide),
      .busy(fc_busy), .done(fc_done), .count(fc_count)
  );

  // The lock detector runs with the pump. pump_fall_q, pump_en's own flop, rises 1.5 cycles
  // after ld_enable; ld_enable falls first, with the sequencer's state, so lock clears as before.
  assign ld_pump = ld_enable && pump_fall_q;

  pll_lockdet u_ld (
      .clk, .rst_n, .enable(ld_pump), .inwin, .k(r_k), .lock(ld_lock), .loss(ld_loss)
  );

  // Output registers, rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en       <= 1'b0;
      ring_q        <= 1'b0;
      div_rst_n     <= 1'b0;
      obuf_q        <= 1'b0;
      pump_q        <= 1'b0;
      band          <= 4'd0;
      icp           <= 4'd0;
      nsel          <= 2'd2;
      clamp         <= CL_VMID;
      lock          <= 1'b0;
      loss          <= 1'b0;
      search_done   <= 1'b0;
      search_failed <= 1'b0;
    end else begin
      bias_en       <= s_bias_en;
      ring_q        <= s_ring_en;
      div_rst_n     <= s_div_rst_n;
      // ld_lock falls one cycle before the sequencer leaves LOCKED, so the buffer stops with lock.
      obuf_q        <= s_obuf_en && ld_lock;
      pump_q        <= s_pump_req;
      // Standby keeps band and code as they were, a trial band of an interrupted search included.
      if (!hold_outs) begin
        band <= in_search ? bs_band : r_band;
        icp  <= r_icp;
      end
      nsel          <= r_nsel;
      clamp         <= in_search ? bs_clamp : (clamp_mid ? CL_VMID : CL_NONE);
      lock          <= ld_lock;
      loss          <= loss_sticky;
      search_done   <= s_done;
      search_failed <= s_failed;
    end
  end

  // pump_en follows pump_q at the next falling edge, half a cycle after ring_en at a wake, so the
  // detector leaves reset while both its inputs are low.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) pump_fall_q <= 1'b0;
    else        pump_fall_q <= pump_q;
  end

  // Standby stops pump and buffer at once, with or without reference edges. ring_en keeps the
  // sequencer's order: pll_obuf's retiming flop needs ring edges after obuf_en falls, so the ring
  // stops two or more reference edges later (STANDBY), never on the pin.
  assign pump_en = pump_fall_q && !standby;
  assign ring_en = ring_q;
  assign obuf_en = obuf_q && !standby;
endmodule

`timescale 1ns / 1fs
// ===========================================================================
// tb/pll_tb.sv: pll_ctrl around pll_loop_model, one case a run
// ===========================================================================
module pll_tb;
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        standby = 1'b0;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic        fdiv, inwin;
  logic        bias_en, pump_en, ring_en, div_rst_n, obuf_en, lock, loss, search_done, search_failed;
  logic [3:0]  band, icp;
  logic [1:0]  nsel, clamp;

  logic        ref_run = 1'b1;
  // 500 MHz: rising edges at 1, 3, 5 ns ...; held low while ref_run is 0, restarted on the same grid
  always #1.0 ref_clk = ref_run ? ~ref_clk : 1'b0;

  pll_ctrl dut (
      .clk(ref_clk), .rst_n, .standby, .fdiv, .inwin, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
      .bias_en, .pump_en, .ring_en, .div_rst_n, .obuf_en, .band, .icp, .nsel, .clamp,
      .lock, .loss, .search_done, .search_failed
  );

  pll_loop_model m (
      .ref_clk, .pump_en, .ring_en, .div_rst_n, .band, .icp, .nsel, .clamp, .fdiv, .inwin
  );

  string  case_name, tab;
  integer nsel0, nsel2, exp_band, exp_band2, lead_ps, gfd, wband, fband;
  string  gainfile;
  real    gval;
  real    rfac, cfac, fstep;
  integer fails = 0;
  integer checks = 0;

  // ------------------------------------------------------------------ checks and register access
  task automatic check(input string name, input bit ok, input string detail);
    checks = checks + 1;
    if (!ok) fails = fails + 1;
    $display("CHECK %s %s %s %s", case_name, name, ok ? "PASS" : "FAIL", detail);
  endtask

  task automatic cycles(input integer n);
    repeat (n) @(posedge ref_clk);
  endtask

  task automatic reg_write(input logic [3:0] a, input logic [15:0] d);
    @(negedge ref_clk);
    reg_addr = a;
    reg_wdata = d;
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  task automatic reg_read(input logic [3:0] a, output logic [15:0] d);
    @(negedge ref_clk);
    reg_addr = a;
    #0.1;
    d = reg_rdata;
  endtask

  // Wake: standby falls, cycles to lock (at most 2000), then the search count
  task automatic wake_to_lock(output integer cycles, output integer searches);
    logic [15:0] d;
    standby = 1'b0;
    cycles = 0;
    while (cycles < 2000 && lock !== 1'b1) begin
      @(posedge ref_clk);
      cycles = cycles + 1;
    end
    reg_read(4'd8, d);
    searches = d;
  endtask

  // ------------------------------------------------------------------ monitors
  // Unknown outputs: a bit counts once if it is ever x or z from 1 ns after reset assertion on.
  logic [45:0] xseen = '0;
  logic        xmon = 1'b0;
  wire  [45:0] outs = {reg_rdata, bias_en, pump_en, ring_en, div_rst_n, obuf_en, band, icp, nsel,
                       clamp, lock, loss, search_done, search_failed};
  always @(negedge ref_clk) if (xmon) for (int i = 0; i < 46; i++) if (outs[i] !== 1'b0 && outs[i] !== 1'b1) xseen[i] = 1'b1;

  // Rising reference edges so far
  integer cyc = 0;
  always @(posedge ref_clk) cyc <= cyc + 1;

  // Lock history and sequencing rules, checked on every edge of every case.
  integer lock_rises = 0, wake_order_errs = 0, pump_edge_errs = 0, stop_order_errs = 0;
  integer obuf_lock_errs = 0;
  real    t_div_rise = -1.0, t_ring_rise = -1.0, t_pump_rise = -1.0;
  real    t_lock_rise = -1.0, t_obuf_rise = -1.0;
  real    t_pump_fall = -1.0, t_ring_fall = -1.0, t_obuf_fall = -1.0;
  always @(posedge lock) begin
    lock_rises = lock_rises + 1;
    t_lock_rise = $realtime;
  end
  always @(posedge obuf_en) t_obuf_rise = $realtime;
  always @(negedge pump_en) t_pump_fall = $realtime;
  always @(negedge ring_en) t_ring_fall = $realtime;
  always @(negedge obuf_en) t_obuf_fall = $realtime;

  // Output buffer only with lock, sampled once both have settled in their time step
  always @(obuf_en or lock) begin
    #0.001;
    if (obuf_en === 1'b1 && lock !== 1'b1) obuf_lock_errs = obuf_lock_errs + 1;
  end
  always @(posedge div_rst_n) t_div_rise = $realtime;
  always @(posedge ring_en) begin
    t_ring_rise = $realtime;
    // ring_en one reference period after div_rst_n
    if (div_rst_n !== 1'b1 || $realtime - t_div_rise < 1.99 || $realtime - t_div_rise > 2.01)
      wake_order_errs = wake_order_errs + 1;
  end
  always @(pump_en) begin
    if (pump_en === 1'b1) t_pump_rise = $realtime;
    // pump_en moves only on falling reference edges, or falls with standby
    if (ref_clk !== 1'b0 && !(pump_en === 1'b0 && standby === 1'b1)) pump_edge_errs = pump_edge_errs + 1;
    if (pump_en === 1'b1 && ring_en !== 1'b1) pump_edge_errs = pump_edge_errs + 1;
  end

  // Ring stop order: pump off, and obuf_en low for at least two cycles of the slowest ring (1.2 ns)
  always @(negedge ring_en) begin
    #0.001;
    if (pump_en !== 1'b0) stop_order_errs = stop_order_errs + 1;
    if (rst_n === 1'b1 && (obuf_en !== 1'b0 || (t_obuf_fall >= 0.0 && $realtime - t_obuf_fall < 1.2)))
      stop_order_errs = stop_order_errs + 1;
  end

  // W-1: clamp at each edge from standby's rise to lock, and the wake's edges after standby falls
  bit     clamp_watch = 1'b0;
  integer clamp_bad = 0;
  string  clamp_first = "";
  real    t_clamp_watch = -1.0;
  always @(ref_clk) begin
    #0.01;
    if (clamp_watch && clamp !== 2'b00) begin
      if (clamp_bad == 0)
        clamp_first = $sformatf("clamp %b at %.2f ns after standby's rise", clamp, $realtime - t_clamp_watch);
      clamp_bad = clamp_bad + 1;
    end
  end

  // M-2: the verdicts that the lock detector counts. The verdict that pll_lockwin retimes on rising
  // edge X covers the cycle (X-1, X]; a cycle has the pump when pump_en is high throughout it. The
  // detector counts the verdict of edge Y-1 at edge Y (its run grows, or lock rises).
  bit     pump_gap = 1'b1;    // pump_en low at some time since the last rising edge
  bit     pump_full_cur = 1'b0, pump_full_prev = 1'b0;
  integer counted = 0, counted_off = 0, counted_out = 0, ld_locks = 0;
  integer counted_at_lock[0:3], off_at_lock[0:3], out_at_lock[0:3];
  logic [5:0] run_in_last = '0;
  logic       ld_lock_last = 1'b0;
  always @(pump_en) if (pump_en !== 1'b1) pump_gap = 1'b1;
  always @(posedge ref_clk) begin
    pump_full_prev = pump_full_cur;
    pump_full_cur  = !pump_gap && pump_en === 1'b1;
    pump_gap       = (pump_en !== 1'b1);
    #0.05;
    if (ld_lock_last !== 1'b1) begin
      if (dut.u_ld.lock === 1'b1 || dut.u_ld.run_in == run_in_last + 6'd1) begin
        counted = counted + 1;
        if (!pump_full_prev) counted_off = counted_off + 1;
        if (m.inwin !== 1'b1) counted_out = counted_out + 1;
        if (dut.u_ld.lock === 1'b1) begin
          if (ld_locks < 4) begin
            counted_at_lock[ld_locks] = counted;
            off_at_lock[ld_locks] = counted_off;
            out_at_lock[ld_locks] = counted_out;
          end
          ld_locks = ld_locks + 1;
        end
      end else if (dut.u_ld.run_in == 6'd0) begin
        counted = 0;
        counted_off = 0;
        counted_out = 0;
      end
    end
    if (dut.u_ld.lock === 1'b1) begin
      counted = 0;
      counted_off = 0;
      counted_out = 0;
    end
    run_in_last  = dut.u_ld.run_in;
    ld_lock_last = dut.u_ld.lock;
  end

  // Phase error over the last 32 cycles, and the fdiv edges per cycle.
  real pe_hist[0:31];
  integer pe_i = 0;
  always @(posedge ref_clk) begin
    #0.3;
    pe_hist[pe_i] = (pump_en === 1'b1) ? m.pe : 1.0;
    pe_i = (pe_i + 1) % 32;
  end
  function automatic real pe_span();
    real lo, hi;
    lo = 1e9;
    hi = -1e9;
    for (int i = 0; i < 32; i++) begin
      if (pe_hist[i] < lo) lo = pe_hist[i];
      if (pe_hist[i] > hi) hi = pe_hist[i];
    end
    return (hi > -lo) ? hi : -lo;
  endfunction

  // ------------------------------------------------------------------ steps shared by cases
  task automatic do_reset();
    rst_n = 1'b1;
    #0.5 rst_n = 1'b0;
    #0.5 xmon = 1'b1;
    cycles(8);
    @(negedge ref_clk);
    rst_n = 1'b1;
  endtask

  // Wait for lock or a finished search that failed; returns the cycles waited (limit: count).
  task automatic wait_lock_or_fail(input integer limit, output integer n);
    n = 0;
    while (n < limit && lock !== 1'b1 && !(search_done === 1'b1 && search_failed === 1'b1)) begin
      @(posedge ref_clk);
      n = n + 1;
    end
  endtask

  task automatic wait_search_end(input integer limit, output integer n);
    logic [15:0] s;
    n = 0;
    cycles(4);
    while (n < limit && !(search_done === 1'b1 && dut.u_seq.st != 4'd2)) begin
      @(posedge ref_clk);
      n = n + 1;
    end
  endtask

  // After a search: report counts, band and the written code for the bench to compare with
  // model/rule.py, and check the band against the expected one.
  task automatic report_search(input string tag, input integer expb);
    logic [15:0] b, lo, hi, c, st;
    reg_read(4'd1, b);
    reg_read(4'd6, lo);
    reg_read(4'd7, hi);
    reg_write(4'd2, {12'd0, b[3:0]});
    reg_read(4'd3, c);
    reg_read(4'd5, st);
    $display("RESULT search %s failed=%0d band=%0d clo=%0d chi=%0d code=%0d", tag, st[3], b[3:0],
             lo, hi, c[3:0]);
    // the fine counts as read, failed searches too (L-6)
    $display("RESULT fine %s base=%0d lo0=%0d hi0=%0d hi1=%0d lo1=%0d", tag, dut.u_bs.base, dut.u_bs.c_lo0,
             dut.u_bs.c_hi0, dut.u_bs.c_hi1, dut.u_bs.c_lo1);
    if (expb == -2) begin
      // any outcome; a found band's code must reach the pump
      check({tag, "_icp_out"}, st[3] === 1'b1 || icp === c[3:0] || pump_en !== 1'b1,
            $sformatf("icp %0d, table entry %0d", icp, c[3:0]));
    end else if (expb < 0) begin
      check({tag, "_fails"}, st[2] === 1'b1 && st[3] === 1'b1,
            $sformatf("done %b failed %b (model/rule.py search() fails)", st[2], st[3]));
    end else begin
      check({tag, "_band"}, st[3] === 1'b0 && b[3:0] == expb,
            $sformatf("band %0d failed %b, model/rule.py search() %0d", b[3:0], st[3], expb));
      check({tag, "_icp_out"}, icp === c[3:0] || pump_en !== 1'b1,
            $sformatf("icp %0d, table entry %0d", icp, c[3:0]));
    end
  endtask

  // Locked and settled: lock up, vctrl inside 0.25-0.45 V, phase error within 20 ps over 32
  // cycles, fdiv at the reference frequency over 256 cycles, modulus on nsel.
  task automatic check_locked(input string tag, input integer ns_exp);
    integer e0, e1;
    real vc;
    cycles(300);
    e0 = m.fdiv_edges;
    cycles(256);
    e1 = m.fdiv_edges;
    vc = m.vc;
    check({tag, "_lock"}, lock === 1'b1 && search_failed === 1'b0,
          $sformatf("lock %b failed %b", lock, search_failed));
    check({tag, "_nsel"}, nsel === ns_exp[1:0], $sformatf("nsel %0d, expected %0d", nsel, ns_exp));
    check({tag, "_vctrl"}, vc >= 0.25 && vc <= 0.45, $sformatf("vctrl %.4f V", vc));
    check({tag, "_phase"}, pe_span() < 0.020, $sformatf("|phase error| %.1f ps over 32 cycles",
          pe_span() * 1e3));
    check({tag, "_fdiv"}, e1 - e0 >= 255 && e1 - e0 <= 257, $sformatf("%0d fdiv edges in 256 cycles",
          e1 - e0));
    check({tag, "_obuf"}, obuf_en === 1'b1, $sformatf("obuf_en %b", obuf_en));
    $display("RESULT locked %s vctrl=%.4f phase_ps=%.2f", tag, vc, m.pe * 1e3);
  endtask

  // Parked after a failed search: flag, pump off, clamp at vmid, no lock ever.
  task automatic check_parked(input string tag);
    cycles(500);
    check({tag, "_flag"}, search_done === 1'b1 && search_failed === 1'b1,
          $sformatf("done %b failed %b", search_done, search_failed));
    check({tag, "_parked"}, pump_en === 1'b0 && clamp === 2'b10 && obuf_en === 1'b0,
          $sformatf("pump_en %b clamp %b obuf_en %b", pump_en, clamp, obuf_en));
    check({tag, "_no_lock"}, lock_rises == 0 && lock === 1'b0,
          $sformatf("lock rose %0d times", lock_rises));
  endtask

  // Standby outputs, held for n cycles: pump, ring, divider off, clamp off, lock clear, band and
  // code as before.
  task automatic hold_standby(input string tag, input integer n);
    logic [3:0] b0, c0;
    integer bad;
    string what;
    bad = 0;
    what = "";
    b0 = band;
    c0 = icp;
    standby = 1'b1;
    cycles(8);
    repeat (n) begin
      @(negedge ref_clk);
      if (pump_en !== 1'b0 || ring_en !== 1'b0 || div_rst_n !== 1'b0 || clamp !== 2'b00 ||
          lock !== 1'b0 || band !== b0 || icp !== c0 || obuf_en !== 1'b0 || bias_en !== 1'b1) begin
        if (bad == 0)
          what = $sformatf("pump_en %b ring_en %b div_rst_n %b clamp %b lock %b band %0d (was %0d) icp %0d (was %0d) obuf_en %b bias_en %b",
                           pump_en, ring_en, div_rst_n, clamp, lock, band, b0, icp, c0, obuf_en, bias_en);
        bad = bad + 1;
      end
    end
    check({tag, "_standby_outputs"}, bad == 0,
          $sformatf("%0d cycles with an output out of standby; first: %s", bad, what));
  endtask

  // ------------------------------------------------------------------ writes at the end of a search
  function automatic integer n_of(input integer s);
    return (s == 0) ? 8 : (s == 1) ? 10 : 12;
  endfunction

  // Cycles from the next rising edge to the edge where the running band search registers done, read
  // at a falling edge; -1 where the state gives no count. A search known to fail ends in S_CAL, three
  // edges after the last count's done.
  function automatic integer to_done(input bit fails);
    logic last;
    last = (dut.u_bs.step == 2'd3) || (dut.u_bs.step == 2'd1 && dut.u_bs.base == 4'd15);
    if (!fails && dut.u_bs.st == 4'd7) return dut.u_bs.timer;
    if (fails && dut.u_bs.st == 4'd6) return 0;
    if (fails && dut.u_bs.st == 4'd5) return 1;
    if (fails && dut.u_bs.st == 4'd4 && last && dut.u_fc.st == 2'd3) return dut.u_fc.timer + 3;
    return -1;
  endfunction

  // Write register a so that it lands at the edge d cycles from the edge where the running search
  // registers done (d < 0: before it). w_edge is the write's edge; done_seen the edge of a done seen
  // from one cycle before the write to two after (0: none).
  integer w_edge, done_seen;
  task automatic write_at_done(input integer d, input logic [3:0] a, input logic [15:0] v, input bit fails,
                               output bit found);
    integer n;
    n = 0;
    @(negedge ref_clk);
    while (n < 40000 && to_done(fails) != 20) begin
      @(negedge ref_clk);
      n = n + 1;
    end
    found = (to_done(fails) == 20);
    if (!found) return;
    repeat (20 + d) @(negedge ref_clk);
    reg_addr = a;
    reg_wdata = v;
    reg_we = 1'b1;
    w_edge = cyc + 1;
    done_seen = 0;
    for (int i = 0; i < 3; i++) begin
      if (dut.u_bs.done === 1'b1 && done_seen == 0) done_seen = cyc;
      @(negedge ref_clk);
      reg_we = 1'b0;
    end
    if (dut.u_bs.done === 1'b1 && done_seen == 0) done_seen = cyc;
  endtask

  // From reset to the first search's start
  task automatic wait_first_search();
    integer n;
    n = 0;
    while (n < 1000 && dut.u_seq.st != 4'd2) begin
      @(posedge ref_clk);
      n = n + 1;
    end
  endtask

  // One run of a write sweep: a write of (a0, v0) starts a search, a write of (a1, v1) lands d cycles
  // from its done, then the loop locks in band expb (-1: parks) after one search; fb: band forced.
  task automatic s1_run(input string tag, input logic [3:0] a0, input logic [15:0] v0,
                        input logic [3:0] a1, input logic [15:0] v1, input integer d, input bit fails,
                        input integer expb, input integer ns_exp, input bit fb);
    bit found;
    integer s0, s1, r0, n, want_done;
    logic [15:0] rd;
    reg_write(a0, v0);
    cycles(20);
    reg_read(4'd8, rd);
    s0 = rd;
    r0 = lock_rises;
    write_at_done(d, a1, v1, fails, found);
    want_done = (d >= -1 && d <= 1) ? w_edge - d : 0;
    check({tag, "_position"}, found && done_seen == want_done,
          $sformatf("write at edge %0d, old done at edge %0d (expected %0d)", w_edge, done_seen, want_done));
    wait_lock_or_fail(8000, n);
    if (expb < 0) wait_search_end(8000, n);
    reg_read(4'd8, rd);
    s1 = rd;
    check({tag, "_one_search"}, s1 == s0 + 1, $sformatf("searches %0d -> %0d", s0, s1));
    if (fb) begin
      reg_read(4'd1, rd);
      check({tag, "_forced_band"}, band === expb[3:0] && rd[4:0] == {1'b1, expb[3:0]},
            $sformatf("band %0d, BAND %0d force %b, written %0d", band, rd[3:0], rd[4], expb));
    end else begin
      report_search(tag, expb);
    end
    if (expb >= 0) begin
      check({tag, "_lock_time"}, lock === 1'b1 && lock_rises == r0 + 1,
            $sformatf("lock %b %0d cycles after the write, lock rose %0d times", lock, n, lock_rises - r0));
      check_locked(tag, ns_exp);
    end else begin
      cycles(200);
      check({tag, "_parked"}, search_failed === 1'b1 && pump_en === 1'b0 && lock === 1'b0 &&
            lock_rises == r0, $sformatf("failed %b pump_en %b lock %b", search_failed, pump_en, lock));
    end
  endtask

  // ------------------------------------------------------------------ cases
  integer n, n2, searches0, searches1, k, scen, exp_n[0:2];
  logic [15:0] rd;
  real pe_lo, pe_hi;
  integer pair_from[0:4] = '{1, 1, 2, 0, 2};
  integer pair_to[0:4]   = '{0, 2, 1, 2, 0};
  integer obuf_on, search_cycles, stop_bad, rules0[0:3], rules_gated[0:3];
  bit     seen_standby, seen_search;
  real    vc0, vc1, dv, t_sb;
  logic [2:0] enables;
  logic   lock_stop;
  integer state_stop;
  integer e_div, e_ring, e_pump;
  string  clamp_seq;

  initial begin
    // Plusargs from benches/logic.py. Expected bands come from model/rule.py search(): -1 means
    // the search fails, -2 any outcome, which the bench checks against rule.py lockable().
    if (!$value$plusargs("case=%s", case_name)) case_name = "none";
    if (!$value$plusargs("tab=%s", tab)) tab = "";
    if (!$value$plusargs("nsel=%d", nsel0)) nsel0 = 2;
    if (!$value$plusargs("nsel2=%d", nsel2)) nsel2 = 2;
    if (!$value$plusargs("exp_band=%d", exp_band)) exp_band = -1;
    if (!$value$plusargs("exp_band2=%d", exp_band2)) exp_band2 = -1;
    if (!$value$plusargs("gains=%s", gainfile)) gainfile = "";
    if (!$value$plusargs("lead_ps=%d", lead_ps)) lead_ps = 0;
    if (!$value$plusargs("wband=%d", wband)) wband = -1;
    if (!$value$plusargs("fband=%d", fband)) fband = -1;
    if (!$value$plusargs("rfac=%f", rfac)) rfac = 1.0;
    if (!$value$plusargs("cfac=%f", cfac)) cfac = 1.0;
    if (!$value$plusargs("fstep=%f", fstep)) fstep = 1.0;
    if (!$value$plusargs("exp_n8=%d", k)) k = -1;
    exp_n[0] = k;
    if (!$value$plusargs("exp_n10=%d", k)) k = -1;
    exp_n[1] = k;
    if (!$value$plusargs("exp_n12=%d", k)) k = -1;
    exp_n[2] = k;
    if (tab != "") m.load_table(tab);
    else begin
      m.vdd = 0.7;
      m.vpt[0] = 0.25; m.vpt[1] = 0.28; m.vpt[2] = 0.42; m.vpt[3] = 0.45;
      for (int b = 0; b < 16; b++) for (int j = 0; j < 4; j++) m.ftab[b][j] = 4.0 + 0.25 * b + 2.0 * (m.vpt[j] - 0.35);
    end
    m.rfac = rfac;
    m.cfac = cfac;
    m.init_filter(0.5 * m.vdd);

    do_reset();
    if (nsel0 != 2) reg_write(4'd0, nsel0[15:0]);

    scen = -1;
    if (case_name == "cold") scen = 0;
    if (case_name == "reset_x") scen = 1;
    if (case_name == "c1") scen = 2;
    if (case_name == "wake") scen = 3;
    if (case_name == "standby_mid") scen = 4;
    if (case_name == "write_n") scen = 5;
    if (case_name == "lead") scen = 6;
    if (case_name == "loss_step") scen = 7;
    if (case_name == "count_loss") scen = 8;
    if (case_name == "r4_sweep") scen = 9;
    if (case_name == "force") scen = 10;
    if (case_name == "s1_n_sweep") scen = 11;
    if (case_name == "s1_band_sweep") scen = 12;
    if (case_name == "s1_fail_write") scen = 13;
    if (case_name == "s2_loss") scen = 14;
    if (case_name == "l10_standby") scen = 15;
    if (case_name == "w1_wake") scen = 16;
    if (case_name == "m2_compare") scen = 17;
    if (case_name == "m3_forced") scen = 18;
    case (scen)
      // Cold start: lock at the expected band, or a failed search that parks the loop.
      0: begin  // cold
        wait_lock_or_fail(40000, n);
        if (exp_band == -1 || (exp_band == -2 && lock !== 1'b1)) wait_search_end(20000, n2);
        report_search("search", exp_band);
        if (exp_band >= 0 || (exp_band == -2 && search_failed !== 1'b1)) begin
          check("lock_time", lock === 1'b1, $sformatf("lock after %0d cycles (limit 40000)", n));
          check_locked("cold", nsel0);
          cycles(2000);
          check("stays_locked", lock === 1'b1 && loss === 1'b0 && lock_rises == 1,
                $sformatf("lock %b loss %b lock rose %0d times", lock, loss, lock_rises));
        end else begin
          check_parked("fail");
          cycles(20000);
          check("still_parked", lock_rises == 0 && pump_en === 1'b0 && search_failed === 1'b1,
                $sformatf("lock rose %0d times, pump_en %b, failed %b", lock_rises, pump_en,
                          search_failed));
        end
      end

      // Reset test: every output known from 1 ns after reset assertion, through a cold start.
      1: begin  // reset_x
        cycles(3000);
      end

      // C-1: lock at nsel0, standby, write N = nsel2 in standby, wake: searches again and locks.
      2: begin  // c1
        wait_lock_or_fail(40000, n);
        report_search("first", exp_band);
        check_locked("first", nsel0);
        reg_read(4'd8, rd);
        searches0 = rd;
        hold_standby("c1", 100);
        if (wband >= 0) reg_write(4'd1, wband[15:0]);  // a band written in standby
        else reg_write(4'd0, nsel2[15:0]);
        cycles(2000);
        standby = 1'b0;
        cycles(20);
        reg_read(4'd8, rd);
        searches1 = rd;
        check("wake_searches", searches1 == searches0 + 1 && dut.u_seq.st == 4'd2,
              $sformatf("searches %0d -> %0d, state %0d", searches0, searches1, dut.u_seq.st));
        wait_lock_or_fail(40000, n);
        report_search("second", exp_band2);
        check_locked("second", nsel2);
      end

      // Wake with nothing written: no search, pump_en half a cycle after ring_en, relock.
      3: begin  // wake
        wait_lock_or_fail(40000, n);
        report_search("first", exp_band);
        check_locked("first", nsel0);
        reg_read(4'd8, rd);
        searches0 = rd;
        hold_standby("wake", 5000);
        wake_to_lock(n, searches1);
        check("no_search", searches1 == searches0, $sformatf("searches %0d -> %0d", searches0, searches1));
        check("pump_after_ring", t_pump_rise - t_ring_rise > 0.99 && t_pump_rise - t_ring_rise < 1.01,
              $sformatf("pump_en %.3f ns after ring_en", t_pump_rise - t_ring_rise));
        check("relock", lock === 1'b1 && n <= 100, $sformatf("lock %0d cycles after standby falls", n));
        $display("RESULT relock_cycles %0d", n);
        check_locked("relock", nsel0);
      end

      // Standby entered mid-search (during the fine counts): standby outputs hold, band kept;
      // the wake searches again (no search had completed) and locks.
      4: begin  // standby_mid
        n = 0;
        while (n < 40000 && !(dut.u_bs.st == 4'd4 && dut.u_bs.step == 2'd1)) begin
          @(posedge ref_clk);
          n = n + 1;
        end
        check("in_fine_count", dut.u_bs.st == 4'd4, $sformatf("band search state %0d at cycle %0d",
              dut.u_bs.st, n));
        reg_read(4'd8, rd);
        searches0 = rd;
        hold_standby("mid", 2000);
        check("no_done_in_standby", search_done === 1'b0 && lock_rises == 0,
              $sformatf("search_done %b, lock rose %0d times", search_done, lock_rises));
        standby = 1'b0;
        cycles(20);
        reg_read(4'd8, rd);
        searches1 = rd;
        check("wake_searches", searches1 == searches0 + 1, $sformatf("searches %0d -> %0d",
              searches0, searches1));
        wait_lock_or_fail(40000, n);
        report_search("after_wake", exp_band);
        check_locked("after_wake", nsel0);
      end

      // A write of N while locked returns to search and locks at the new modulus.
      5: begin  // write_n
        wait_lock_or_fail(40000, n);
        report_search("first", exp_band);
        check_locked("first", nsel0);
        reg_write(4'd0, nsel2[15:0]);
        cycles(4);
        check("to_search", dut.u_seq.st == 4'd2 && lock === 1'b0,
              $sformatf("state %0d lock %b", dut.u_seq.st, lock));
        wait_lock_or_fail(40000, n);
        report_search("second", exp_band2);
        check_locked("second", nsel2);
      end

      // DR-1: a pump offset holds fb leading by lead_ps in track; lock must never rise, and the
      // track timeout must send the loop back to search.
      6: begin  // lead
        m.leak_frac = lead_ps * 1e-3 / 2.0;
        pe_lo = 1e9;
        pe_hi = -1e9;
        n = 0;
        k = 0;
        while (n < 30000) begin
          @(posedge ref_clk);
          n = n + 1;
          if (dut.u_seq.st == 4'd3) k = k + 1; else k = 0;
          if (k > 1000) begin
            #0.3;
            if (m.pe < pe_lo) pe_lo = m.pe;
            if (m.pe > pe_hi) pe_hi = m.pe;
          end
        end
        reg_read(4'd8, rd);
        check("premise_lead", pe_lo > -(lead_ps + 30) * 1e-3 && pe_hi < -(lead_ps - 30) * 1e-3,
              $sformatf("phase error in track %.1f to %.1f ps (fb leads: negative)", pe_lo * 1e3,
                        pe_hi * 1e3));
        check("never_locks", lock_rises == 0, $sformatf("lock rose %0d times in 30000 cycles", lock_rises));
        check("timeout_searches", rd >= 2, $sformatf("%0d searches in 30000 cycles", rd));
      end

      // Loss of lock after a frequency step: sticky flag, search again, relock; flag cleared by
      // a write of 1 only.
      7: begin  // loss_step
        wait_lock_or_fail(40000, n);
        report_search("first", exp_band);
        check_locked("first", nsel0);
        check("no_loss_before", loss === 1'b0, $sformatf("loss %b", loss));
        m.fscale = fstep;
        n = 0;
        while (n < 1000 && loss !== 1'b1) begin
          @(posedge ref_clk);
          n = n + 1;
        end
        check("loss_seen", loss === 1'b1 && lock === 1'b0, $sformatf("loss %b lock %b %0d cycles after the step",
              loss, lock, n));
        wait_lock_or_fail(40000, n);
        report_search("after_step", exp_band2);
        check_locked("after_step", nsel0);
        check("loss_sticky", loss === 1'b1, $sformatf("loss %b after relock", loss));
        reg_write(4'd5, 16'h0002);
        cycles(2);
        check("loss_cleared", loss === 1'b0, $sformatf("loss %b after a write of 1", loss));
      end

      // Loss by the fdiv count: the lock window stuck at in-window and the pump delivering nothing,
      // then a frequency step the loop can't correct: only the count over 256 cycles can see it.
      8: begin  // count_loss
        wait_lock_or_fail(40000, n);
        report_search("first", exp_band);
        check_locked("first", nsel0);
        m.inwin_force_en = 1'b1;
        m.inwin_force_val = 1'b1;
        m.pump_gain = 0.0;
        cycles(10);
        m.fscale = fstep;
        n = 0;
        while (n < 1000 && loss !== 1'b1) begin
          @(posedge ref_clk);
          n = n + 1;
        end
        cycles(2);
        check("count_loss_seen", loss === 1'b1 && n <= 600 && lock === 1'b0 && dut.u_seq.st == 4'd2,
              $sformatf("loss %b lock %b state %0d, %0d cycles after the step (two 256-cycle windows: 600)",
                        loss, lock, dut.u_seq.st, n));
      end

      // R-4: the code written for the band found, over a sweep of the ring's gain (dcount).
      9: begin  // r4_sweep
        gfd = $fopen(gainfile, "r");
        if (gfd == 0) begin
          $display("ERROR cannot open gain file %s", gainfile);
          $finish(2);
        end
        for (int g = 0; $fscanf(gfd, "%f", gval) == 1; g++) begin
          m.gscale = gval;
          reg_write(4'd0, nsel0[15:0]);  // a write of N restarts the search
          wait_search_end(20000, n);
          $display("RESULT gain %0d %.5f", g, m.gscale);
          report_search($sformatf("g%0d", g), exp_band);
        end
      end

      // A band forced by a register write (BAND with bit 4): the search keeps it, counts it at vlo
      // and vhi, writes its table entry from its counted gain (M-3), and the loop locks in it.
      10: begin  // force
        wait_lock_or_fail(40000, n);
        report_search("first", exp_band);
        check_locked("first", nsel0);
        reg_read(4'd8, rd);
        searches0 = rd;
        reg_write(4'd2, fband[15:0]);
        reg_read(4'd3, rd);
        k = rd;
        reg_write(4'd1, 16'h0010 | fband[15:0]);
        cycles(4);
        check("to_search", dut.u_seq.st == 4'd2, $sformatf("state %0d", dut.u_seq.st));
        wait_lock_or_fail(40000, n);
        reg_read(4'd8, rd);
        searches1 = rd;
        reg_read(4'd6, rd);
        n2 = rd;
        reg_read(4'd7, rd);
        n2 = n2 + rd;
        check("forced_band", band === fband[3:0] && searches1 == searches0 + 1 && n2 != 0,
              $sformatf("band %0d icp %0d (entry before %0d), searches %0d -> %0d, counts %0d", band, icp, k,
                        searches0, searches1, n2));
        report_search("forced", fband);
        check_locked("forced", nsel0);
      end

      // A write of N at each of the last 16 cycles of a search, for five pairs of moduli.
      11: begin  // s1_n_sweep
        wait_first_search();
        for (int p = 0; p < 5; p++)
          for (int d = -14; d <= 1; d++)
            s1_run($sformatf("n%0d_from%0d_d%0d", n_of(pair_to[p]), n_of(pair_from[p]), d),
                   4'd0, pair_from[p], 4'd0, pair_to[p], d, 1'b0, exp_n[pair_to[p]], pair_to[p], 1'b0);
      end

      // A forced band written at the same cycles is kept.
      12: begin  // s1_band_sweep
        check("premise_band_differs", fband != exp_band, $sformatf("forced band %0d, search's band %0d",
              fband, exp_band));
        wait_first_search();
        for (int d = -14; d <= 1; d++)
          s1_run($sformatf("b%0d_d%0d", fband, d), 4'd1, 16'h0000, 4'd1, 16'h0010 | fband[15:0], d, 1'b0,
                 fband, nsel0, 1'b1);
      end

      // A write of a lockable N at the last cycles of a failed search.
      13: begin  // s1_fail_write
        wait_first_search();
        for (int d = -14; d <= 1; d++)
          s1_run($sformatf("n%0d_from%0d_d%0d", n_of(nsel2), n_of(nsel0), d), 4'd0, nsel0[15:0], 4'd0,
                 nsel2[15:0], d, 1'b1, exp_band2, nsel2, 1'b0);
      end

      // After a loss of lock the output buffer stays off through the search until the next lock.
      14: begin  // s2_loss
        wait_lock_or_fail(40000, n);
        report_search("first", exp_band);
        check_locked("first", nsel0);
        m.fscale = fstep;
        n = 0;
        while (n < 1000 && lock === 1'b1) begin
          @(negedge ref_clk);
          n = n + 1;
        end
        check("lock_lost", lock === 1'b0, $sformatf("lock %b %0d cycles after the step", lock, n));
        obuf_on = 0;
        search_cycles = 0;
        n = 0;
        while (n < 40000 && lock !== 1'b1) begin
          if (obuf_en !== 1'b0) obuf_on = obuf_on + 1;
          if (dut.u_seq.st == 4'd2) search_cycles = search_cycles + 1;
          @(negedge ref_clk);
          n = n + 1;
        end
        check("obuf_off_to_lock", obuf_on == 0 && search_cycles > 0,
              $sformatf("obuf_en high %0d of %0d cycles from the loss to the next lock, %0d cycles in search",
                        obuf_on, n, search_cycles));
        cycles(4);
        check("obuf_up_with_lock", t_obuf_rise >= t_lock_rise && t_obuf_rise - t_lock_rise < 2.01,
              $sformatf("obuf_en up %.3f ns after lock", t_obuf_rise - t_lock_rise));
        report_search("after_step", exp_band2);
        check_locked("after_step", nsel0);
        check("loss_flag", loss === 1'b1, $sformatf("loss %b", loss));
      end

      // Standby with the reference stopped one edge after it rose, 10 us, back for 8 edges and
      // more while standby is high, then wake; then, reported only, standby falls before the reference
      // returns, after 0 to 5 edges.
      15: begin  // l10_standby
        wait_lock_or_fail(40000, n);
        report_search("first", exp_band);
        check_locked("first", nsel0);
        reg_read(4'd8, rd);
        searches0 = rd;
        vc0 = m.vc;
        @(posedge ref_clk);
        #0.5;
        standby = 1'b1;
        t_sb = $realtime;
        @(posedge ref_clk);
        ref_run = 1'b0;
        stop_bad = 0;
        repeat (1000) begin
          #10;
          if (pump_en !== 1'b0 || obuf_en !== 1'b0) stop_bad = stop_bad + 1;
        end
        lock_stop = lock;
        ref_run = 1'b1;
        seen_standby = 0;
        repeat (12) begin
          @(negedge ref_clk);
          if (dut.u_seq.st == 4'd7) seen_standby = 1;
        end
        vc1 = m.vc;
        check("enables_with_standby", t_pump_fall == t_sb && t_obuf_fall == t_sb && t_ring_fall > t_sb + 10000.0,
              $sformatf("standby at %.3f ns; pump_en, ring_en, obuf_en fell at %.3f, %.3f, %.3f ns (ring after the reference returns)",
                        t_sb, t_pump_fall, t_ring_fall, t_obuf_fall));
        check("off_without_ref", stop_bad == 0,
              $sformatf("%0d of 1000 samples in 10 us without reference with pump_en or obuf_en high", stop_bad));
        check("vctrl_held", vc1 - vc0 < 1e-3 && vc0 - vc1 < 1e-3,
              $sformatf("vctrl %.4f V before standby, %.4f V after the reference returned", vc0, vc1));
        check("standby_state", seen_standby && lock === 1'b0,
              $sformatf("STANDBY seen %0d, lock %b (lock %b while the reference was stopped)", seen_standby,
                        lock, lock_stop));
        wake_to_lock(n, searches1);
        check("relock", lock === 1'b1 && n <= 100 && searches1 == searches0,
              $sformatf("lock %0d cycles after standby falls, searches %0d -> %0d", n, searches0, searches1));
        $display("RESULT relock_cycles %0d", n);
        check_locked("wake", nsel0);

        // The other order, reported only: its rule breaks are counted apart from the case's own.
        rules_gated[0] = wake_order_errs;
        rules_gated[1] = pump_edge_errs;
        rules_gated[2] = stop_order_errs;
        rules_gated[3] = obuf_lock_errs;
        rules0[0] = wake_order_errs;
        rules0[1] = pump_edge_errs;
        rules0[2] = stop_order_errs;
        rules0[3] = obuf_lock_errs;
        for (int e = 0; e <= 5; e++) begin
          n = 0;
          while (n < 40000 && !(lock === 1'b1 && dut.u_seq.st == 4'd4)) begin
            @(posedge ref_clk);
            n = n + 1;
          end
          cycles(300);
          vc0 = m.vc;
          reg_read(4'd8, rd);
          searches0 = rd;
          @(posedge ref_clk);
          #0.5;
          standby = 1'b1;
          repeat (e) @(posedge ref_clk);
          ref_run = 1'b0;
          #1;
          state_stop = dut.u_seq.st;
          #9999;
          standby = 1'b0;
          #0.01;
          enables = {pump_en, ring_en, obuf_en};
          lock_stop = lock;
          #1000;
          ref_run = 1'b1;
          seen_standby = 0;
          seen_search = 0;
          dv = 0.0;
          n = 0;
          k = 0;
          while (n < 20000 && !(n > 8 && lock === 1'b1 && dut.u_seq.st == 4'd4)) begin
            @(negedge ref_clk);
            n = n + 1;
            if (dut.u_seq.st == 4'd7) seen_standby = 1;
            if (dut.u_seq.st == 4'd2) seen_search = 1;
            if (lock !== 1'b1) k = k + 1;
            if (m.vc - vc0 > dv) dv = m.vc - vc0;
            if (vc0 - m.vc > dv) dv = vc0 - m.vc;
          end
          reg_read(4'd8, rd);
          $display({"RESULT l10_order edges=%0d state_at_stop=%0d lock_at_fall=%b pump_ring_obuf_at_fall=%b",
                    " standby_state=%0d search=%0d searches=%0d lock_low_cycles=%0d relock_cycles=%0d",
                    " vctrl_max_step_mv=%.1f"},
                   e, state_stop, lock_stop, enables, seen_standby, seen_search, rd - searches0, k, n, dv * 1e3);
          $display({"RESULT l10_order_rules edges=%0d wake_order=%0d pump_edges=%0d stop_order=%0d",
                    " obuf_lock=%0d"}, e, wake_order_errs - rules0[0], pump_edge_errs - rules0[1],
                   stop_order_errs - rules0[2], obuf_lock_errs - rules0[3]);
          rules0[0] = wake_order_errs;
          rules0[1] = pump_edge_errs;
          rules0[2] = stop_order_errs;
          rules0[3] = obuf_lock_errs;
        end
        wake_order_errs = rules_gated[0];
        pump_edge_errs  = rules_gated[1];
        stop_order_errs = rules_gated[2];
        obuf_lock_errs  = rules_gated[3];
      end

      // W-1: lock, standby for 10 us, wake with a valid search: the clamp stays off on every edge
      // from standby's rise to lock and vctrl is as standby held it when the ring starts. The
      // wake's edges are reported in rising edges after standby falls (x.5: the falling edge after
      // rising edge x).
      16: begin  // w1_wake
        wait_lock_or_fail(40000, n);
        report_search("first", exp_band);
        check_locked("first", nsel0);
        reg_read(4'd8, rd);
        searches0 = rd;
        @(posedge ref_clk);
        #0.5;
        vc0 = m.vc;
        standby = 1'b1;
        t_clamp_watch = $realtime;
        clamp_watch = 1'b1;
        cycles(5000);
        @(posedge ref_clk);
        #0.5;
        standby = 1'b0;
        n = 0;
        e_div = -1;
        e_ring = -1;
        e_pump = -1;
        vc1 = -1.0;
        clamp_seq = "";
        while (n < 400 && lock !== 1'b1) begin
          @(ref_clk);
          #0.01;
          n = n + 1;
          if (div_rst_n === 1'b1 && e_div < 0) e_div = n;
          if (ring_en === 1'b1 && e_ring < 0) begin
            e_ring = n;
            vc1 = m.vc;
          end
          if (pump_en === 1'b1 && e_pump < 0) e_pump = n;
          if (n % 2 == 0 && n <= 16) clamp_seq = {clamp_seq, $sformatf(" %b", clamp)};
        end
        clamp_watch = 1'b0;
        reg_read(4'd8, rd);
        check("clamp_none_to_lock", clamp_bad == 0 && lock === 1'b1,
              $sformatf("%0d edges with a clamp from standby's rise to lock (lock %b); first: %s", clamp_bad,
                        lock, clamp_first));
        check("vctrl_at_ring_start", vc1 - vc0 < 1e-4 && vc0 - vc1 < 1e-4,
              $sformatf("vctrl %.5f V at standby, %.5f V when ring_en rose", vc0, vc1));
        check("no_search", rd == searches0, $sformatf("searches %0d -> %0d", searches0, rd));
        check("relock", lock === 1'b1 && n / 2 <= 100, $sformatf("lock %0d cycles after standby falls", n / 2));
        $display("RESULT relock_cycles %0d", n / 2);
        $display("RESULT w1_wake div_rst_n=%.1f ring_en=%.1f pump_en=%.1f lock=%.1f clamp_edges_1_8=%s clamp_bad=%0d",
                 e_div / 2.0, e_ring / 2.0, e_pump / 2.0, n / 2.0, clamp_seq, clamp_bad);
        check_locked("wake", nsel0);
      end

      // M-2: the verdicts that the lock detector counts toward lock, at a cold start and at a wake:
      // exactly K, each from a cycle with the pump on throughout and in window.
      17: begin  // m2_compare
        wait_lock_or_fail(40000, n);
        report_search("first", exp_band);
        check_locked("first", nsel0);
        hold_standby("m2", 2000);
        wake_to_lock(n, searches1);
        $display("RESULT relock_cycles %0d", n);
        check_locked("wake", nsel0);
        reg_read(4'd4, rd);
        check("two_locks", ld_locks == 2, $sformatf("the lock detector locked %0d times", ld_locks));
        for (int i = 0; i < 2 && i < ld_locks; i++) begin
          check($sformatf("lock%0d_compared", i),
                counted_at_lock[i] == rd[5:0] && off_at_lock[i] == 0 && out_at_lock[i] == 0,
                $sformatf("%0d verdicts counted to lock (K = %0d), %0d from cycles with pump_en low, %0d out of window",
                          counted_at_lock[i], rd[5:0], off_at_lock[i], out_at_lock[i]));
          $display("RESULT m2_compared lock=%0d compared=%0d k=%0d pump_off=%0d out=%0d", i, counted_at_lock[i],
                   rd[5:0], off_at_lock[i], out_at_lock[i]);
        end
      end

      // M-3: a band forced from reset, so that no search has calibrated it: the forced search counts
      // it and writes the code of its counted gain over the table's reset code.
      18: begin  // m3_forced
        reg_write(4'd2, fband[15:0]);
        reg_read(4'd3, rd);
        k = rd;
        reg_write(4'd1, 16'h0010 | fband[15:0]);
        wait_lock_or_fail(40000, n);
        reg_read(4'd8, rd);
        check("one_search", rd == 1 && lock === 1'b1 && band === fband[3:0],
              $sformatf("searches %0d, lock %b, band %0d (forced %0d)", rd, lock, band, fband));
        report_search("forced", fband);
        reg_read(4'd3, rd);
        $display("RESULT m3_forced band=%0d reset_code=%0d code=%0d icp=%0d", band, k, rd[3:0], icp);
        check_locked("forced", nsel0);
      end

      default: begin
        check("known_case", 1'b0, {"no case ", case_name});
      end
    endcase

    // Rules that hold in every case; benches/logic.py reads the CHECK, RESULT, XOUT and END lines.
    check("wake_order", wake_order_errs == 0,
          $sformatf("%0d ring_en rises not one cycle after div_rst_n", wake_order_errs));
    check("pump_edges", pump_edge_errs == 0,
          $sformatf("%0d pump_en changes off the falling edge or with the ring off", pump_edge_errs));
    check("stop_order", stop_order_errs == 0,
          $sformatf("%0d ring stops with the pump on or obuf_en not low for 1.2 ns", stop_order_errs));
    check("obuf_with_lock", obuf_lock_errs == 0,
          $sformatf("%0d changes that left obuf_en high with lock low", obuf_lock_errs));
    k = 0;
    for (int i = 0; i < 46; i++) if (xseen[i]) k = k + 1;
    check("known_outputs", k == 0, $sformatf("%0d output bits unknown after reset", k));
    $display("XOUT %0d", k);
    $display("RESULT checks %0d fails %0d cycles %0d", checks, fails, m.ref_cycles);
    $display("END");
    $finish;
  end
endmodule

`timescale 1ns / 1fs
// pll_tb: self-checking bench of pll_ctrl with its loops closed around pll_loop_model.
// One case a run, chosen by plusargs (benches/logic.py writes them):
//   +case=NAME +tab=FILE (band table, as benches/logic.py writes it) +nsel=S (first modulus)
//   +nsel2=S (modulus written later, where the case writes one) +exp_band=B +exp_band2=B
//   (band expected from model/rule.py search(), -1 = search fails, -2 = any outcome: the bench checks
//   it against model/rule.py lockable(), review L-6) +rfac=R +cfac=C +lead_ps=P
//   +fstep=F (frequency step factor) +gains=FILE (R-4 sweep: one gain factor a line)
//   +wband=B (case c1: write band B in standby, not N) +fband=B (case force: the band forced)
// Prints "CHECK <case> <name> PASS|FAIL <detail>", "RESULT <key> <values>", "XOUT <n>", "END".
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

  always #1.0 ref_clk = ~ref_clk;  // 500 MHz: rising edges at 1, 3, 5 ns ...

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

  // ------------------------------------------------------------------ monitors
  // Unknown outputs: a bit counts once if it is ever x or z from 1 ns after reset assertion on.
  logic [45:0] xseen = '0;
  logic        xmon = 1'b0;
  wire  [45:0] outs = {reg_rdata, bias_en, pump_en, ring_en, div_rst_n, obuf_en, band, icp, nsel,
                       clamp, lock, loss, search_done, search_failed};
  always @(negedge ref_clk) if (xmon) for (int i = 0; i < 46; i++) if (outs[i] !== 1'b0 && outs[i] !== 1'b1) xseen[i] = 1'b1;

  // Lock history and sequencing rules, checked on every edge of every case.
  integer lock_rises = 0, wake_order_errs = 0, pump_edge_errs = 0, stop_order_errs = 0;
  real    t_div_rise = -1.0, t_ring_rise = -1.0, t_pump_rise = -1.0;
  always @(posedge lock) lock_rises = lock_rises + 1;
  always @(posedge div_rst_n) t_div_rise = $realtime;
  always @(posedge ring_en) begin
    t_ring_rise = $realtime;
    // ring_en one reference period after div_rst_n
    if (div_rst_n !== 1'b1 || $realtime - t_div_rise < 1.99 || $realtime - t_div_rise > 2.01)
      wake_order_errs = wake_order_errs + 1;
  end
  always @(pump_en) begin
    if (pump_en === 1'b1) t_pump_rise = $realtime;
    // pump_en moves only on falling reference edges
    if (ref_clk !== 1'b0) pump_edge_errs = pump_edge_errs + 1;
    if (pump_en === 1'b1 && ring_en !== 1'b1) pump_edge_errs = pump_edge_errs + 1;
  end
  always @(negedge ring_en) if (pump_en !== 1'b0) stop_order_errs = stop_order_errs + 1;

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

  // ------------------------------------------------------------------ cases
  integer n, n2, searches0, searches1, k, scen;
  logic [15:0] rd;
  real pe_lo, pe_hi;

  initial begin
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
        standby = 1'b0;
        n = 0;
        while (n < 2000 && lock !== 1'b1) begin
          @(posedge ref_clk);
          n = n + 1;
        end
        reg_read(4'd8, rd);
        searches1 = rd;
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

      // A band forced by a register write (BAND with bit 4): the search keeps it and its table
      // entry, takes no counts, and the loop locks in it.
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
        check("forced_band", band === fband[3:0] && icp === k[3:0] && searches1 == searches0 + 1 && n2 == 0,
              $sformatf("band %0d icp %0d (entry %0d), searches %0d -> %0d, counts %0d", band, icp, k,
                        searches0, searches1, n2));
        check_locked("forced", nsel0);
      end

      default: begin
        check("known_case", 1'b0, {"no case ", case_name});
      end
    endcase

    // Rules that hold in every case.
    check("wake_order", wake_order_errs == 0,
          $sformatf("%0d ring_en rises not one cycle after div_rst_n", wake_order_errs));
    check("pump_edges", pump_edge_errs == 0,
          $sformatf("%0d pump_en changes off the falling edge or with the ring off", pump_edge_errs));
    check("stop_order", stop_order_errs == 0,
          $sformatf("%0d ring stops with the pump on", stop_order_errs));
    k = 0;
    for (int i = 0; i < 46; i++) if (xseen[i]) k = k + 1;
    check("known_outputs", k == 0, $sformatf("%0d output bits unknown after reset", k));
    $display("XOUT %0d", k);
    $display("RESULT checks %0d fails %0d cycles %0d", checks, fails, m.ref_cycles);
    $display("END");
    $finish;
  end
endmodule

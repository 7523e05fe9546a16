`timescale 1ns / 1fs
// pll_loop_model: the loop around pll_ctrl in the logic bench, from the model's equations (not
// synthesisable; bench only).
//   ring    f(band, vctrl) from a band table: frequencies at four vctrl points (0.25 V, vlo, vhi,
//           0.45 V), linear between points and beyond the end points along the end segments;
//           times fscale (a frequency step) and with the gain about vmid times gscale
//   divider fdiv rises N ring cycles after the ring starts with div_rst_n high (DR-6), then every
//           N cycles, high for half of them; N = 8, 10, 12 for nsel 0, 1, 2
//   detector tri-state phase-frequency detector on the rising edges of ref and fdiv, held in reset
//           while pump_en is low
//   pump    (icp + 1) x 2.5 uA x pump_gain, plus an optional constant current into vctrl (leak_frac x I_cp)
//   filter  R = 7 kOhm x rfac in series with C1 = 13.5 pF x cfac, C2 = C1 / 30 on vctrl; updated once
//           a reference cycle from that cycle's pump charge (exact RC relaxation over the cycle)
//   clamp   01/10/11 pull vctrl to 0.4/0.5/0.6 vdd through R_clamp: the bias ladder's source
//           resistance (5.76 kOhm x rfac at vlo and vhi, 6.0 kOhm x rfac at vmid) plus the clamp
//           switch's 1.8 kOhm (bench clamp's time constant at ss, review L-1): C1 through R + R_clamp
//   lockwin inwin for the last reference cycle: 1 unless an up or dn pulse outlasted tau_ld = 70 ps;
//           set 0.2 ns after the reference edge (retimed, as pll_lockwin's output)
module pll_loop_model (
    input  logic       ref_clk,
    input  logic       pump_en,
    input  logic       ring_en,
    input  logic       div_rst_n,
    input  logic [3:0] band,
    input  logic [3:0] icp,
    input  logic [1:0] nsel,
    input  logic [1:0] clamp,
    output logic       fdiv,
    output logic       inwin
);
  localparam real T_REF = 2.0;        // ns
  localparam real TAU_LD = 0.070;     // ns
  localparam real R_SW = 1.8e3;                    // clamp switch
  localparam real R_LAD_END = 9.6e3 * 14.4e3 / 24e3; // ladder at vlo, vhi (rfac 1)
  localparam real R_LAD_MID = 12e3 / 2.0;            // ladder at vmid (rfac 1)

  real vdd, vpt[0:3], ftab[0:15][0:3];
  real rfac, cfac, r_f, c1, c2;
  real fscale, gscale, leak_frac, pump_gain;  // pump_gain 0: a pump that delivers nothing
  real vc, v1;                // vctrl (on C2) and the voltage on C1
  real q;                     // pump charge this reference cycle, C
  integer pfd;                // 0 idle, 1 up, -1 dn
  real t_acc, t_pbeg;         // accounting start and pulse start, ns
  real wmax;                  // widest pulse ended this cycle, ns
  real pe;                    // last pulse, signed: + up (fb lags), - dn (fb leads), ns
  logic inwin_force_en, inwin_force_val;
  integer ref_cycles;
  integer fdiv_edges;

  function automatic real f_raw(input integer b, input real v);
    real f;
    integer i;
    i = (v < vpt[1]) ? 0 : (v < vpt[2]) ? 1 : 2;
    f = ftab[b][i] + (ftab[b][i+1] - ftab[b][i]) * (v - vpt[i]) / (vpt[i+1] - vpt[i]);
    return f;
  endfunction

  // GHz
  function automatic real f_ring(input integer b, input real v);
    real fm, f;
    fm = f_raw(b, 0.5 * vdd);
    f = (fm + gscale * (f_raw(b, v) - fm)) * fscale;
    return (f < 0.05) ? 0.05 : f;
  endfunction

  function automatic integer n_div(input logic [1:0] s);
    return (s == 2'd0) ? 8 : (s == 2'd1) ? 10 : 12;
  endfunction

  function automatic real i_cp();
    return pump_gain * (icp + 1) * 2.5e-6;
  endfunction

  task automatic load_table(input string fname);
    integer fd, r, b;
    real a0, a1, a2, a3;
    fd = $fopen(fname, "r");
    if (fd == 0) begin
      $display("ERROR cannot open band table %s", fname);
      $finish(2);
    end
    r = $fscanf(fd, "%f %f %f %f %f", vdd, a0, a1, a2, a3);
    vpt[0] = a0; vpt[1] = a1; vpt[2] = a2; vpt[3] = a3;
    if (r != 5) begin
      $display("ERROR band table %s: bad first line", fname);
      $finish(2);
    end
    for (b = 0; b < 16; b++) begin
      r = $fscanf(fd, "%f %f %f %f", a0, a1, a2, a3);
      ftab[b][0] = a0; ftab[b][1] = a1; ftab[b][2] = a2; ftab[b][3] = a3;
      if (r != 4) begin
        $display("ERROR band table %s: bad band %0d", fname, b);
        $finish(2);
      end
    end
    $fclose(fd);
  endtask

  initial begin
    fscale = 1.0;
    gscale = 1.0;
    leak_frac = 0.0;
    pump_gain = 1.0;
    rfac = 1.0;
    cfac = 1.0;
    pfd = 0;
    q = 0.0;
    wmax = 0.0;
    pe = 0.0;
    inwin = 1'b1;
    inwin_force_en = 1'b0;
    inwin_force_val = 1'b1;
    ref_cycles = 0;
    fdiv_edges = 0;
    fdiv = 1'b0;
  end

  // Set by the bench after load_table and the corner's rfac, cfac.
  task automatic init_filter(input real v0);
    r_f = 7e3 * rfac;
    c1 = 13.5e-12 * cfac;
    c2 = c1 / 30.0;
    vc = v0;
    v1 = v0;
  endtask

  // Detector: fb edge.
  task automatic fb_edge();
    real now;
    now = $realtime;
    if (pump_en !== 1'b1) return;
    if (pfd == 1) begin
      q = q + i_cp() * (now - t_acc) * 1e-9;
      if (now - t_pbeg > wmax) wmax = now - t_pbeg;
      pe = now - t_pbeg;
      pfd = 0;
    end else if (pfd == 0) begin
      pfd = -1;
      t_acc = now;
      t_pbeg = now;
    end
  endtask

  // Divider output.
  real per;
  always begin
    if (!(ring_en === 1'b1 && div_rst_n === 1'b1)) begin
      fdiv = 1'b0;
      @(ring_en or div_rst_n);
    end else begin
      // restart: first rise after N ring cycles
      per = n_div(nsel) / f_ring(band, vc);
      #(per);
      while (ring_en === 1'b1 && div_rst_n === 1'b1) begin
        fdiv = 1'b1;
        fdiv_edges = fdiv_edges + 1;
        fb_edge();
        per = n_div(nsel) / f_ring(band, vc);
        #(per / 2.0);
        fdiv = 1'b0;
        if (!(ring_en === 1'b1 && div_rst_n === 1'b1)) break;
        per = n_div(nsel) / f_ring(band, vc);
        #(per / 2.0);
      end
    end
  end

  // Reference edge: detector, lock window, filter.
  always @(posedge ref_clk) begin : ref_edge
    real now, lvl, r_cl, d, qt, vbar, a, dt_run;
    logic out;
    now = $realtime;
    ref_cycles = ref_cycles + 1;
    out = 1'b0;
    if (pump_en === 1'b1) begin
      if (pfd == -1) begin
        q = q - i_cp() * (now - t_acc) * 1e-9;
        if (now - t_pbeg > wmax) wmax = now - t_pbeg;
        pe = -(now - t_pbeg);
        pfd = 0;
      end else if (pfd == 0) begin
        pfd = 1;
        t_acc = now;
        t_pbeg = now;
      end else begin
        // up pulse still on from an earlier edge: charge so far goes into this cycle
        q = q + i_cp() * (now - t_acc) * 1e-9;
        t_acc = now;
        if (now - t_pbeg > TAU_LD) out = 1'b1;
      end
    end else begin
      pfd = 0;
    end
    if (wmax > TAU_LD) out = 1'b1;
    wmax = 0.0;
    // filter over the cycle just ended
    if (clamp != 2'b00) begin
      lvl = (clamp == 2'b01) ? 0.4 * vdd : (clamp == 2'b10) ? 0.5 * vdd : 0.6 * vdd;
      r_cl = R_SW + rfac * ((clamp == 2'b10) ? R_LAD_MID : R_LAD_END);
      v1 = lvl + (v1 - lvl) * $exp(-T_REF * 1e-9 / ((r_f + r_cl) * c1));
      vc = lvl + (v1 - lvl) * r_cl / (r_f + r_cl);
      q = 0.0;
    end else begin
      if (pump_en === 1'b1) q = q + leak_frac * i_cp() * T_REF * 1e-9;
      vc = vc + q / c2;
      q = 0.0;
      qt = c1 * v1 + c2 * vc;
      vbar = qt / (c1 + c2);
      d = (vc - v1) * $exp(-T_REF * 1e-9 / (r_f * c1 * c2 / (c1 + c2)));
      vc = vbar + d * c1 / (c1 + c2);
      v1 = vbar - d * c2 / (c1 + c2);
    end
    if (vc < 0.0) vc = 0.0;
    if (vc > vdd) vc = vdd;
    #0.2;
    inwin = inwin_force_en ? inwin_force_val : !out;
  end
endmodule

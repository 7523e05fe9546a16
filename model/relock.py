"""Relock after standby: the behavioural loop woken in the logic's order, lock flagged by the RTL.

The deck (written into the run's folder) is the behavioural loop of model/beh_loop.sp with the wake
of the architecture and the RTL's own lock detector, rtl/pll_lockdet.sv, cosimulated through
d_cosim (Icarus):
  - standby: the pump is off and the ring stopped for T_STBY = 10 us; the filter's two capacitors
    move together under the leakage on vctrl, dV/dt = I_leak(V) / (C1 + C2) (the R C1 C2 / (C1 + C2)
    time constant, a few ns, is short beside 10 us), so the loop wakes at v_lock + dV;
  - the clamp stays none from standby to lock, as the logic drives it (review W-1): the filter keeps its
    charge;
  - wake edge t_wake: the reference rising edge on which the logic raises ring_en; the ring's first
    divided edge comes T_ref + wake_offset after it (wake_offset measured on transistors at the lock
    vctrl, blocks.wake(), with ring_en its clock-to-output delay after the edge), scaled for the drooped
    frequency: t_fdiv1 = t_wake + (wake_offset + T_ref - N / f_lock) + N / f0;
  - pump_en rises on the following falling reference edge plus its clock-to-output delay
    (params["pump_en_delay"], blocks.PUMP_EN_DELAY): until then the detector is held in reset;
  - lock window (pll_lockwin, modelled in the wrapper relock_top): a cycle is out of window when its
    up pulse outlasts TAU_UP or its dn pulse outlasts TAU_DN, the widths at which pll_lockwin reads out
    on transistors (blocks.lockwin(): the phase threshold plus the detector's overlap); the verdict is
    registered on the next reference rising edge, as pll_lockwin retimes it;
  - pll_lockdet: clk = reference, enable = pump_en, k = 16, inwin from the window.
relock_cycles = reference cycles from the wake edge to the rise of lock (the specification's count):
floor((t_lock - t_wake) / T_ref + 0.25), since d_cosim hands a change of the Icarus outputs to ngspice
at the next input event (up to half a reference period after the edge that registered it; note 57).
"""

import math
import re
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import numpy as np  # noqa: E402

import beh  # noqa: E402
import pllsim  # noqa: E402
from pllsim import SimError, log  # noqa: E402

T_STBY = 10e-6
K_LOCK = 16
T_REF = 2e-9
T_WAKE = 4.5e-9        # reference rising edges at 0.5, 2.5, 4.5 ns, ...: ring_en on the third
RUN_CYCLES = 120       # cycles after the wake edge; no lock by then: RUN_CYCLES (over the row's 100)
# First run length: the lock flag rose 25-31 cycles after the wake edge at every corner (DR-7, the four
# leakage cases). A run that has not locked by FIRST_CYCLES runs again for RUN_CYCLES; the longer run
# repeats the shorter one step for step up to its end (the same step cap, and the same first step:
# ngspice's is min(tstop / 100, 50 ps) / 10, 5 ps in both), so every figure and logged value is the one
# the 120-cycle run gives (checked at tt and ss, docs/notes/132-model-bench-time.md).
FIRST_CYCLES = 48
TBR = 1e-12
LOCKDET = ROOT / "rtl" / "pll_lockdet.sv"
# relock() runs side by side in bench model (one folder each): one `make osdi` at a time
_OSDI_LOCK = threading.Lock()

WRAPPER = r"""`timescale 1ps / 1fs
// Lock window of pll_lockwin (widths at which it reads out on transistors) around the RTL's
// pll_lockdet, for the relock deck of model/relock.py.
module relock_top (input clk_ref, input up, input dn, input pen, input rst_n, output lock, output inwin);
  parameter integer TAU_UP_FS = 100000;
  parameter integer TAU_DN_FS = 100000;
  parameter integer K = 16;
  realtime t_up, t_dn;
  reg bad = 1'b0;
  reg inwin_r = 1'b0;
  wire loss;
  always @(posedge up) t_up = $realtime;
  always @(posedge dn) t_dn = $realtime;
  always @(negedge up) if (($realtime - t_up) * 1000.0 > TAU_UP_FS) bad = 1'b1;
  always @(negedge dn) if (($realtime - t_dn) * 1000.0 > TAU_DN_FS) bad = 1'b1;
  // the verdict of the cycle just ended, registered on the reference edge
  always @(posedge clk_ref) begin
    inwin_r <= !bad;
    bad = 1'b0;
  end
  assign inwin = inwin_r;
  pll_lockdet u_lockdet (.clk(clk_ref), .rst_n(rst_n), .enable(pen), .inwin(inwin_r), .k(K[5:0]),
                         .lock(lock), .loss(loss));
endmodule
"""

DECK = """* Relock after standby: behavioural loop, wake in the logic's order, RTL lock detector (d_cosim)
.param vdd = {vdd}
.param n = {n}
.param tref = {tref}
* oscillator, linear about the band's lock point: f = fc + kvco (vctrl - vc)
.model vcom vco f_c={fc} K={kvco} v_c={vc} vdd={vdd} k_edge=8 phase0={ph0}
.model lfm lf R={r} C1={c1} C2={c2}
Nvco vctrl osc vcom
Nlf vctrl 0 lfm
* both capacitors at the drooped standby voltage
.ic v(vctrl)={v0}

* reference; ring gate (the divider counts the ring's edges from its restart); pump_en; reset release
Vref refa 0 PULSE(0 {vdd} {tref0} 1p 1p {thalf} {tref})
Vgate gatea 0 PWL(0 0 {tgate} 0 {tgate1} {vdd})
Vpen pena 0 PWL(0 0 {tpen} 0 {tpen1} {vdd})
Vrst rsta 0 PWL(0 0 1n 0 1.001n {vdd})
.model adcm adc_bridge(in_low={vh} in_high={vh} rise_delay={tbr} fall_delay={tbr})
aadc [osc refa gatea pena rsta] [oscd ref gate pen rstn] adcm

* divider: counts ring edges after the restart; fires on the N-th (i_count = 1)
.model andg d_and(rise_delay=1e-13 fall_delay=1e-13 input_load=0)
agate [oscd gate] oscg andg
.model divm d_fdiv(div_factor={n} high_cycles={nhalf} i_count=1 rise_delay={tdiv} fall_delay={tdiv})
adiv oscg fdiv divm

* detector: flip-flops with data high, reset by up AND dn after treset, held in reset while pump_en is low
.model pum d_pullup(load=0)
aone one pum
.model dffu d_dff(clk_delay={tffu} set_delay={trr} reset_delay={trr} rise_delay={tbr} fall_delay={tbr}
+ ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0)
.model dffd d_dff(clk_delay={tffd} set_delay={trr} reset_delay={trr} rise_delay={tbr} fall_delay={tbr}
+ ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0)
aup one ref NULL rst up upb dffu
adn one fdiv NULL rst dn dnb dffd
.model andm d_and(rise_delay={treset} fall_delay={tbr} input_load=0)
arsta [up dn] rsta_d andm
.model invm d_inverter(rise_delay=1e-13 fall_delay=1e-13 input_load=0)
apenn pen penn invm
.model orm d_or(rise_delay=1e-13 fall_delay=1e-13 input_load=0)
arst [rsta_d penn] rst orm

* pump: measured source and sink currents
.model dacm dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise={tpump} t_fall={tpump} input_load=0)
adac [up dn] [upa dna] dacm
Bcp 0 vctrl I={icpu}*v(upa)-{icpd}*v(dna)

* lock window and the RTL lock detector (Icarus through d_cosim)
.model lockm d_cosim(simulation="ivlng" sim_args=["relock.vvp"])
alock [ref up dn pen rstn] [lock inwin] lockm

.options method=trap
.tran 50p {tstop} 0 {tmax}
.control
run
eprvcd ref fdiv up dn pen lock inwin > relock.vcd
.endc
.end
"""


def droop(leak, c_total, v_lock, t=T_STBY, steps=200):
    """vctrl after t of standby from v_lock: dV/dt = I(V) / (C1 + C2), I(V) interpolated from
    leak [(v, i)] (i > 0 raises vctrl)."""
    vs = np.array([a for a, _ in leak])
    cs = np.array([b for _, b in leak])
    v = v_lock
    for _ in range(steps):
        v += float(np.interp(v, vs, cs)) * (t / steps) / c_total
    return v


def compile_rtl(folder, tau_up, tau_dn, k=K_LOCK):
    """Icarus: the wrapper and rtl/pll_lockdet.sv into folder/relock.vvp."""
    if not LOCKDET.is_file():
        raise SimError("relock: %s missing (the RTL lock detector)" % LOCKDET)
    (folder / "relock_top.v").write_text(WRAPPER)
    cmd = ["iverilog", "-g2012", "-s", "relock_top",
           "-Prelock_top.TAU_UP_FS=%d" % round(tau_up * 1e15),
           "-Prelock_top.TAU_DN_FS=%d" % round(tau_dn * 1e15), "-Prelock_top.K=%d" % k,
           "-o", "relock.vvp", "relock_top.v", str(LOCKDET)]
    code = pllsim.call(cmd, folder, folder / "iverilog.log")
    if code != 0 or not (folder / "relock.vvp").is_file():
        raise SimError("relock: iverilog failed: %s" % (folder / "iverilog.log").read_text(errors="replace")[:500])


def _run(folder, vals):
    """Writes the relock deck with vals into folder, runs it, returns the edges of its VCD."""
    deck = DECK
    for k, v in vals.items():
        deck = deck.replace("{%s}" % k, str(v))
    left = re.findall(r"\{[a-z0-9_]+\}", deck)
    if left:
        raise SimError("relock deck: unset %s" % ", ".join(sorted(set(left))))
    (folder / "relock.sp").write_text(deck)
    vcd = folder / "relock.vcd"
    if vcd.exists():
        vcd.unlink()
    logf = folder / "relock.log"
    code = pllsim.call(["ngspice", "-b", "relock.sp"], folder, logf)
    out = logf.read_text(errors="replace")
    bad = [m.group(0) for m in beh._FATAL.finditer(out) if not beh._BENIGN.search(m.group(0))]
    if "Unable to open" in out:
        bad.append("d_cosim could not open relock.vvp")
    if code != 0 or bad or not vcd.is_file():
        raise SimError("relock: ngspice exit %d: %s (log %s)" % (code, "; ".join(bad[:3]) or
                                                                 "no relock.vcd", logf))
    return beh.read_vcd(vcd)


def relock(params, leak_i, wake_offset, tau_up, tau_dn, folder, tmax="2p", runs=(FIRST_CYCLES, RUN_CYCLES)):
    """One relock run. params: blocks.loop_params()-style dict (n_div, kvco, v_lock, icp_up, icp_dn,
    r, c1, c2, t_ref_up, t_fb_dn, overlap, t_div, vdd, pump_en_delay); leak_i: [(v, i)] standby
    leakage into vctrl;
    wake_offset (s); tau_up, tau_dn: widths of up and dn at which the lock window reads out (s);
    runs: run lengths in cycles after the wake edge, each tried in turn until lock rises.
    Returns dict: cycles (the last run's length when no lock), v0, dv, phase errors per cycle, t_lock."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    n = int(params["n_div"])
    f_lock = n / T_REF
    c_tot = params["c1"] + params["c2"]
    v0 = droop(leak_i, c_tot, params["v_lock"])
    f0 = f_lock + params["kvco"] * (v0 - params["v_lock"])
    t_div = max(params["t_div"], 2 * TBR)
    t_fdiv1 = T_WAKE + (wake_offset + T_REF - n / f_lock) + n / f0
    # the ring's first counted edge (oscillator side): the N-th rise, after the divider's delay, is fdiv
    t_s = t_fdiv1 - t_div - (n - 1) / f0
    if t_s < 0.5e-9:
        raise SimError("relock: the ring's first edge would come before the run starts")
    ph0 = math.ceil(f0 * t_s) - f0 * t_s
    t_gate = t_s - 0.5 / f0
    t_pen = T_WAKE + T_REF / 2 + params["pump_en_delay"]
    overlap = max(params["overlap"], 3e-12)
    trr = 1e-12
    vals = dict(vdd="%.6g" % params["vdd"], vh="%.6g" % (params["vdd"] / 2), n=n, nhalf=n // 2,
                tref="%.6g" % T_REF, thalf="%.6g" % (T_REF / 2 - 1e-12), tref0="%.6g" % (0.5e-9 - 0.5e-12),
                fc="%.9g" % f_lock, kvco="%.6g" % params["kvco"], vc="%.6g" % params["v_lock"],
                ph0="%.9f" % ph0, r="%.6g" % params["r"], c1="%.6g" % params["c1"], c2="%.6g" % params["c2"],
                v0="%.6g" % v0, tgate="%.6g" % t_gate, tgate1="%.6g" % (t_gate + 1e-12),
                tpen="%.6g" % t_pen, tpen1="%.6g" % (t_pen + 1e-12), tbr="%.3g" % TBR,
                tdiv="%.4g" % (t_div - TBR), tffu="%.4g" % max(params["t_ref_up"] - TBR, 1e-13),
                tffd="%.4g" % max(params["t_fb_dn"] - TBR, 1e-13), trr="%.3g" % trr,
                treset="%.4g" % (overlap - trr), tpump="5p", icpu="%.6g" % params["icp_up"],
                icpd="%.6g" % params["icp_dn"], tmax=tmax)
    compile_rtl(folder, tau_up, tau_dn)
    with _OSDI_LOCK:
        beh.build_osdi()
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += ["osdi %s" % (ROOT / "build" / "osdi" / (x + ".osdi")) for x in beh.OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    for k, run_cycles in enumerate(runs):
        vals["tstop"] = "%.6g" % (T_WAKE + (run_cycles + 0.5) * T_REF)
        e = _run(folder, vals)
        if len(e["lock"][e["lock"] > T_WAKE]):
            break
        if k + 1 < len(runs):
            log("relock: no lock within %d cycles; again for %d" % (run_cycles, runs[k + 1]))
    ref, fdiv, lock = e["ref"], e["fdiv"], e["lock"]
    ref_w = ref[ref > T_WAKE + 0.5 * T_REF]
    pe = beh.phase_errors(ref_w, fdiv)
    lock = lock[lock > T_WAKE]
    if len(lock):
        cycles = int(math.floor((lock[0] - T_WAKE) / T_REF + 0.25))
    else:
        cycles = run_cycles
    first_fdiv = fdiv[fdiv > T_WAKE][0] if len(fdiv[fdiv > T_WAKE]) else float("nan")
    log("relock: leakage %s, droop %+.3f mV (v %.4f -> %.4f V, f0 %.4f GHz); first fdiv %.1f ps after the "
        "reference edge after wake (wake offset %.1f ps); lock %s; phase error of the first cycles (ps) %s"
        % (", ".join("%.2f V %+.3f nA" % (a, b * 1e9) for a, b in leak_i), (v0 - params["v_lock"]) * 1e3,
           params["v_lock"], v0, f0 / 1e9, (first_fdiv - T_WAKE - T_REF) * 1e12, wake_offset * 1e12,
           "after %d cycles" % cycles if len(lock) else "NOT within %d cycles" % run_cycles,
           " ".join("%.0f" % (x * 1e12) for x in pe[:12])))
    k_lock = min(len(pe) - 1, cycles) if len(pe) else 0
    return {"cycles": cycles, "locked": bool(len(lock)), "v0": v0, "dv": v0 - params["v_lock"],
            "pe": pe, "pe_at_lock": float(pe[k_lock]) if len(pe) else float("nan"),
            "t_lock": float(lock[0]) if len(lock) else float("nan")}

"""Swap ladder: the behavioural loop at 6 GHz, tt, with a chosen set of blocks on transistors.

A design tool, not a bench: it builds its own tt header ($PDK_ROOT/asap7/models/ngspice/7nm_TT.pm,
.temp 25, vdd = 0.7, rfac = cfac = wire = 1) and includes build/cells/*.spice of the cells it swaps in
(each brought up to date by `make build/cells/NAME.spice`). Each block is either behavioural (as in
model/beh_loop.sp: Verilog-A oscillator and filter, XSPICE detector, divider and bridges, a B-source
pump) or its transistor cell; bridges are put only where a behavioural block meets a transistor one.

Stages (--stage), each a superset of the one before:
  0  all behavioural (this tool's own deck, for reference)
  1  pll_pfd + pll_cp + pll_bias on transistors
  2  + pll_lf (clamp = 00: the clamp switches off)
  3  + pll_div2 + pll_div456 (nsel = 2, N = 12), driven by the behavioural oscillator
  4  + pll_vco (band and vctrl from a quick ring measurement, benches/ringtune.py's rule), and the
     loads of model/loop.py's deck: pll_lockwin on ref/up/dn, pll_obuf on vco with 20 fF
Or any set by --blocks pfd,cp,bias,lf,div,vco,loads (bias is added whenever cp or lf is on
transistors).

How a run starts (the same for every stage):
  - t = 0: bias_en rises at 10 ps; div_rst_n at 0.2 ns; ring_en at 0.4 ns; the behavioural oscillator
    runs from t = 0. vctrl starts 10 MHz fast: K_vco x 2 mV above the 6 GHz value (both filter
    capacitors preset). The detector and the pump are held off (pump_en low, the detector's en).
  - a pre-run of PRE_NS with the pump off gives the divided edges. From them: pump_en rises mid-way
    in the first gap after T_EN_MIN where the divided clock and the reference are both low; the
    reference is placed so that its first rising edge after pump_en comes LEAD_PS after the divided
    edge (feedback leads: phase_err0_ps about -250, as in model/beh_loop.sp). With the pump off the
    reference drives nothing but the held detector, so the pre-run's divided edges are the main run's.
  - the main run: tstop of transient, trap, max step --tmax (0.5 ps while the behavioural XSPICE
    divider is in the loop, else 1 ps; its adc bridge puts the divided edge on a time step).
Phase error of a reference cycle: the divided clock's rising edge minus the reference's, as the
detector sees them (a transistor detector: crossings of vdd/2 of the analog nets; the behavioural
detector: its digital inputs, after the bridges, as model/beh.py reads them), nearest edge, after
pump_en; positive when the feedback lags. The lock rule is model/beh.py's (judge): the last 20 reference cycles hold as
many divided edges, every |phase error| < 5 ps and the spread < 2 ps; settle_ns is counted from
pump_en to the first reference edge after which |phase error| stays below 5 ps.

Figures (standard output): stage, locked, settle_ns, phase_err_ps, phase_spread_ps, phase_err0_ps,
vctrl_end_v, run_s (wall time of the main run); at stage 4 also band, pump_code, kvco_ghz_per_v.
Diagnostics on standard error. A failed simulation exits 1; a missing or unbuildable cell exits 2.

Usage: python3 model/swap.py --stage N [--tstop 600n] [--tmax 0.5p] [--dir DIR] [--plot PNG]
"""

import argparse
import math
import os
import subprocess
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import pllsim  # noqa: E402
from pllsim import SimError, figure, log  # noqa: E402
import beh  # noqa: E402

VDD = 0.7
T_REF = 2e-9
N_DIV = 12
NSEL = 2
F_TARGET = N_DIV / T_REF
F_FAST = 10e6            # oscillator starts this much fast
REF_SHARP = 32           # reference vdd/2 (1 + tanh(REF_SHARP sin(2 pi t / T_REF))): 22 ps 10-90 %
LEAD_PS = 250            # feedback leads the reference by this at the first cycle
PRE_NS = 12              # pre-run length
T_EN_MIN = 6e-9          # pump_en not before this (bias settled, ring running)
F_C = 9e6                # open-loop crossover of the design point
R_NOM = 7e3
I_UNIT = 5e-6
# behavioural oscillator (model/beh_loop.sp)
FC, KVCO, VC = 6e9, 5e9, 0.35
# behavioural detector and bridges (model/beh_loop.sp)
TRESET, TFF, TBR, TPUMP = 30e-12, 5e-12, 1e-12, 5e-12

BLOCKS = ("pfd", "cp", "bias", "lf", "div", "vco", "loads")
CELLS = {"pfd": ["pll_pfd"], "cp": ["pll_cp"], "bias": ["pll_bias"], "lf": ["pll_lf"],
         "div": ["pll_div2", "pll_div456"], "vco": ["pll_vco"],
         "loads": ["pll_lockwin", "pll_obuf"]}
STAGES = {0: [], 1: ["pfd", "cp", "bias"]}
STAGES[2] = STAGES[1] + ["lf"]
STAGES[3] = STAGES[2] + ["div"]
STAGES[4] = STAGES[3] + ["vco", "loads"]

HEADER = """* tt, built by model/swap.py
.include {pdk}/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7
.param rfac=1
.param cfac=1
.param wire=1
"""


class CellMissing(RuntimeError):
    """A cell that the stage needs has no schematic, or its netlist does not build."""


def pump_code(kvco):
    """Pump code for f_c = 9 MHz at N = 12 (model/loop.py's rule)."""
    i_cp = 2 * math.pi * N_DIV * F_C / (R_NOM * kvco)
    return min(7, max(0, int(round(i_cp / I_UNIT)) - 1))


def build_cells(cells, folder):
    """Netlists each cell (make) and writes their concatenation to folder/cells.spice."""
    texts = []
    for c in cells:
        if not (ROOT / "cells" / (c + ".sch")).is_file():
            raise CellMissing("%s: cells/%s.sch does not exist" % (c, c))
        proc = subprocess.run(["make", "-s", "build/cells/%s.spice" % c], cwd=ROOT,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if proc.returncode != 0:
            raise CellMissing("%s: make build/cells/%s.spice failed: %s"
                              % (c, c, proc.stdout.strip()[-400:]))
        texts.append((ROOT / "build" / "cells" / (c + ".spice")).read_text())
    path = folder / "cells.spice"
    text = "\n".join(texts) + "\n"
    if REUSE and path.is_file() and path.read_text() != text:
        raise SimError("--reuse: the cells changed since the run in %s; run it again" % folder)
    path.write_text(text)
    return path


def lf_c1_node(cells_file):
    """Internal node of C1 in pll_lf (the capacitor of 12p x cfac), to preset it with vctrl."""
    inside = False
    for line in cells_file.read_text().splitlines():
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            inside = len(w) > 1 and w[1] == "pll_lf"
        elif w[0].lower() == ".ends":
            inside = False
        elif inside and w[0][0] in "Cc" and len(w) >= 4 and "12p" in w[3]:
            node = [n for n in w[1:3] if n not in ("vss", "vctrl")]
            if node:
                return node[0]
    return None


def deck(sw, p):
    """Deck body. sw: set of blocks on transistors; p: run parameters (SimpleNamespace)."""
    t = sw.__contains__
    vdd = VDD
    L = [".options method=trap",
         "vdd vdd 0 {vdd}",
         # smooth reference: a pulse source's breakpoints stopped the transient (docs/notes/51)
         "Bref refa 0 V={vdd}/2*(1+tanh(%g*sin(%.15g*(time-%.6gp)/2n)))"
         % (REF_SHARP, 2 * math.pi, p.ref_td * 1e12),
         "vbias bias_en 0 pulse(0 {vdd} 10p 10p 10p 1 2)",
         "vrst div_rst_n 0 pulse(0 {vdd} 0.2n 10p 10p 1 2)",
         "vring ring_en 0 pulse(0 {vdd} 0.4n 10p 10p 1 2)",
         # smooth too (no breakpoint): about 20 ps 10-90 %
         ("Bpump pump_en 0 V={vdd}/2*(1+tanh((time-%.6gp)/10p))" % (p.t_en * 1e12)
          if p.t_en is not None else "vpump pump_en 0 dc 0")]
    bits = lambda val, n: ["%g" % (vdd if (val >> i) & 1 else 0.0) for i in range(n)]
    c = bits(p.code, 3)
    b = bits(p.band, 4)
    s = bits(NSEL, 2)
    L += ["vc%d icp%d 0 dc %s" % (i, i, c[i]) for i in range(3)]
    L += ["vb%d band%d 0 dc %s" % (i, i, b[i]) for i in range(4)]
    L += ["vn%d nsel%d 0 dc %s" % (i, i, s[i]) for i in range(2)]
    L += ["vk0 clamp0 0 dc 0", "vk1 clamp1 0 dc 0", "vob obuf_en 0 dc {vdd}"]
    digital = []     # XSPICE lines
    wires = ["refa", "vctrl", "osc", "fdiv", "up", "dn", "pump_en"]
    # oscillator: analog osc
    if t("vco"):
        L.append("xvco vdd 0 vctrl band0 band1 band2 band3 ring_en osc pll_vco")
    else:
        L += [".model vcom vco f_c=%g K=%g v_c=%g vdd=%g k_edge=8 phase0=0.25"
              % (FC, KVCO, VC, vdd), "Nvco vctrl osc vcom"]
    # bias and filter
    if t("bias"):
        L.append("xbias vdd 0 bias_en ibias vlo vmid vhi pll_bias")
        wires += ["ibias", "vlo", "vmid", "vhi"]
    if t("lf"):
        L.append("xlf vdd 0 vctrl vlo vmid vhi clamp0 clamp1 pll_lf")
    else:
        L += [".model lfm lf R=7e3 C1=12e-12 C2=0.571e-12", "Nlf vctrl 0 lfm"]
    # bridges
    adc = "adc_bridge(in_low=%g in_high=%g rise_delay=%g fall_delay=%g)" % (vdd / 2, vdd / 2, TBR, TBR)
    digital.append(".model adcm " + adc)
    digital.append(".model dacv dac_bridge(out_low=0 out_high=%g out_undef=0 t_rise=10p "
                   "t_fall=10p input_load=0)" % vdd)
    # divider: analog fdiv always (measured); digital fdivd where a behavioural detector needs it
    if t("div"):
        L.append("xdiv2 vdd 0 osc div_rst_n d2 pll_div2")
        L.append("xdiv vdd 0 d2 nsel0 nsel1 div_rst_n fdiv pll_div456")
        wires.append("d2")
        if not t("pfd"):
            digital.append("aadf [fdiv] [fdivd] adcm")
    else:
        digital += ["aadc [osc] [oscd] adcm",
                    ".model divm d_fdiv(div_factor=%d high_cycles=%d i_count=0 rise_delay=%g "
                    "fall_delay=%g)" % (N_DIV, N_DIV // 2, TBR, TBR),
                    "adiv oscd fdivd divm",
                    "adaf [fdivd] [fdiv] dacv"]
    # detector: analog up, dn (0..vdd) for either pump
    if t("pfd"):
        L.append("xpfd vdd 0 refa fdiv pump_en up dn pll_pfd")
    else:
        digital += [
            "aadr [refa pump_en] [ref pend] adcm",
            ".model pum d_pullup(load=0)", "aone one pum",
            ".model dffm d_dff(clk_delay=%g set_delay=%g reset_delay=%g rise_delay=%g "
            "fall_delay=%g ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0)"
            % (TFF, TFF, TFF, TBR, TBR),
            "aup one ref NULL rst upd upb dffm",
            "adn one fdivd NULL rst dnd dnb dffm",
            ".model andm d_and(rise_delay=%g fall_delay=%g input_load=0)" % (TRESET, TBR),
            "arsa [upd dnd] rsta andm",
            ".model invm d_inverter(rise_delay=%g fall_delay=%g input_load=0)" % (TBR, TBR),
            "ainv pend pendb invm",
            ".model orm d_or(rise_delay=%g fall_delay=%g input_load=0)" % (TBR, TBR),
            "aor [rsta pendb] rst orm",
            ".model dacp dac_bridge(out_low=0 out_high=%g out_undef=0 t_rise=%g t_fall=%g "
            "input_load=0)" % (vdd, TPUMP, TPUMP),
            "adac [upd dnd] [up dn] dacp"]
    # pump
    if t("cp"):
        L.append("xcp vdd 0 up dn icp0 icp1 icp2 pump_en ibias vctrl pll_cp")
    else:
        L.append("Bcp 0 vctrl I=%g*(v(up)-v(dn))/%g" % ((p.code + 1) * I_UNIT, vdd))
    # loads of the whole core's deck
    if t("loads"):
        L += ["xlw vdd 0 refa up dn inwin pll_lockwin",
              "xob vdd 0 osc obuf_en clkout pll_obuf", "cload clkout 0 20f"]
        wires += ["inwin", "clkout"]
    L += ["cw_%s %s 0 {1f*wire}" % (n, n) for n in wires]
    ic = "v(vctrl)=%.6g" % p.vpre
    if t("lf") and p.c1_node:
        ic += " v(xlf.%s)=%.6g" % (p.c1_node, p.vpre)
    L.append(".ic " + ic)
    L += digital
    L += [".save v(refa) v(fdiv) v(vctrl)",
          ".control", "set noaskquit", "set filetype=binary",
          "tran 1p %.6gn 0 %.6gp" % (p.tstop * 1e9, p.tmax * 1e12),
          "write out.raw v(refa) v(fdiv) v(vctrl)"]
    if not t("pfd"):
        L.append("eprvcd ref fdivd > edges.vcd")
    L.append(".endc")
    return "\n".join(L)


def read_raw(path):
    """ngspice binary raw file (real, one plot) -> dict of name -> array."""
    data = path.read_bytes()
    key = b"Binary:\n"
    i = data.find(key)
    if i < 0:
        raise SimError("%s: not a binary raw file" % path)
    head = data[:i].decode(errors="replace").splitlines()
    nvar = npts = None
    names = []
    for k, line in enumerate(head):
        if line.startswith("No. Variables:"):
            nvar = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [head[k + 1 + j].split()[1] for j in range(nvar)]
    arr = np.frombuffer(data[i + len(key):], dtype="<f8")
    npts = min(npts, arr.size // nvar)
    arr = arr[:npts * nvar].reshape(npts, nvar)
    return {n.lower(): arr[:, j] for j, n in enumerate(names)}


REUSE = False   # --reuse: a finished run of the same deck is read, not run again


def sim(corner, name, body):
    """Runs one deck as pllsim.run does (own folder, one thread, the log read for errors) and
    returns its waveforms. One difference: an operating point that gmin stepping could not find
    and source stepping then found is accepted (the whole-transistor deck needs source stepping);
    pllsim.run refuses the gmin warnings. Any other error line, or a missing raw file, fails."""
    folder = corner.dir / name
    folder.mkdir(parents=True, exist_ok=True)
    pllsim._spiceinit(folder)
    deck_file = folder / (name + ".sp")
    logf = folder / (name + ".log")
    text = "\n".join(["* %s at %s" % (name, corner.name), ".include %s" % corner.header,
                      ".include %s" % corner.netlist, body.strip(), ".end", ""])
    raw = folder / "out.raw"
    if REUSE and deck_file.is_file() and deck_file.read_text() == text and raw.is_file() \
            and logf.is_file() and raw.stat().st_mtime > deck_file.stat().st_mtime:
        log("%s: --reuse: reading the finished run in %s (deck unchanged); it ran %.0f s"
            % (name, folder, raw.stat().st_mtime - deck_file.stat().st_mtime))
        proc = SimpleNamespace(returncode=0)
    else:
        raw.unlink(missing_ok=True)
        deck_file.write_text(text)
        with open(logf, "w") as fh:
            proc = subprocess.run(["ngspice", "-b", deck_file.name], cwd=folder, stdout=fh,
                                  stderr=subprocess.STDOUT)
    out = logf.read_text(errors="replace")
    source_ok = "Source stepping completed" in out
    bad = [m.group(0) for m in pllsim._FATAL.finditer(out)
           if not pllsim._BENIGN.search(m.group(0))
           and not (source_ok and "gmin stepping failed" in m.group(0))]
    if proc.returncode != 0 or bad or not (folder / "out.raw").is_file():
        raise SimError("%s: ngspice exit %d: %s (log %s)" % (name, proc.returncode,
                       "; ".join(bad[:3]) or "no out.raw", logf))
    if source_ok:
        log("%s: operating point found by source stepping (gmin stepping failed)" % name)
    return read_raw(folder / "out.raw"), folder


def edges(w, name, rising=True):
    return pllsim.crossings(w["time"], w[name], VDD / 2, rising)


def plan_start(w):
    """pump_en time and the reference delay from the pre-run's divided clock."""
    fr, ff = edges(w, "v(fdiv)"), edges(w, "v(fdiv)", False)
    for k in range(len(fr) - 1):
        if fr[k] < T_EN_MIN:
            continue
        fall = ff[ff > fr[k]]
        if len(fall) == 0 or fall[0] > fr[k + 1]:
            raise SimError("pre-run: divided clock has no falling edge after %.3f ns" % (fr[k] * 1e9))
        t_ref = fr[k + 1] + LEAD_PS * 1e-12          # first judged reference crossing
        ref_fall_prev = t_ref - T_REF + T_REF / 2     # the reference falls 1 ns after it rises
        lo = max(fall[0], ref_fall_prev)
        if lo > fr[k + 1] - 100e-12:
            raise SimError("pre-run: no gap with both detector inputs low before %.3f ns"
                           % (fr[k + 1] * 1e9))
        t_en = 0.5 * (lo + fr[k + 1])
        td = t_ref % T_REF                           # rising crossing of vdd/2 at td + k T_REF
        return t_en, td, fr[k + 1], t_ref
    raise SimError("pre-run: fewer than two divided edges after %.1f ns (edges: %s)"
                   % (T_EN_MIN * 1e9, np.round(fr * 1e9, 3).tolist()))


def tune_ring(corner, sw):
    """6 GHz band and vctrl on transistors, ring loaded as in this deck (ringtune's rule)."""
    import ringtune
    ring = """
.options method=trap
vdd vdd 0 {vdd}
vc vctrl 0 dc 0.35
vb0 b0 0 dc 0
vb1 b1 0 dc 0
vb2 b2 0 dc 0
vb3 b3 0 dc 0
ven en 0 pulse(0 {vdd} 20p 10p 10p 1 2)
* dividers held in reset at the operating point (their dynamic nodes are then defined)
vrst rst_n 0 pulse(0 {vdd} 10p 10p 10p 1 2)
xvco vdd 0 vctrl b0 b1 b2 b3 en vco pll_vco
xd2 vdd 0 vco rst_n d2 pll_div2
vn0 nsel0 0 dc 0
vn1 nsel1 0 dc {vdd}
xdiv vdd 0 d2 nsel0 nsel1 rst_n fdiv pll_div456
cw1 vco 0 {1f*wire}
cw2 d2 0 {1f*wire}
cw3 vctrl 0 {1f*wire}
cw4 fdiv 0 {1f*wire}
"""
    if "loads" in sw:
        ring += "xob vdd 0 vco vdd clkout pll_obuf\ncl clkout 0 20f\ncw5 clkout 0 {1f*wire}\n"
    ringtune.RING = ring   # ringtune's measurement, with this deck's loading of the ring
    return ringtune.tune(corner, F_TARGET, name="swap_tune")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--stage", type=int, choices=sorted(STAGES))
    ap.add_argument("--blocks", help="comma list of blocks on transistors: " + ",".join(BLOCKS))
    ap.add_argument("--tstop", default="600n")
    ap.add_argument("--tmax", default=None, help="max step (default 0.5p with the XSPICE divider in "
                    "the loop, else 1p)")
    ap.add_argument("--dir", default=None)
    ap.add_argument("--plot")
    ap.add_argument("--ring", metavar="BAND,VCTRL,K_GHZ_PER_V",
                    help="stage 4: take band, 6 GHz vctrl and gain from an earlier run's ring "
                    "measurement (its log) instead of measuring again")
    ap.add_argument("--reuse", action="store_true",
                    help="read a finished run whose deck is unchanged instead of running it again")
    args = ap.parse_args()
    global REUSE
    REUSE = args.reuse
    if (args.stage is None) == (args.blocks is None):
        ap.error("give --stage or --blocks")
    if args.blocks is not None:
        sw = set(b for b in args.blocks.split(",") if b)
        bad = sw - set(BLOCKS)
        if bad:
            ap.error("unknown blocks: %s" % ", ".join(sorted(bad)))
        tag = "b_" + "_".join(b for b in BLOCKS if b in sw)
    else:
        sw = set(STAGES[args.stage])
        tag = "stage%d" % args.stage
    if sw & {"cp", "lf"}:
        sw.add("bias")
    sfx = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    num = lambda s: float(s[:-1]) * sfx[s[-1]] if s[-1] in sfx else float(s)
    tstop = num(args.tstop)
    # 0.5 ps while the XSPICE divider is in the loop (with 1 ps a stage-1 run stopped at its last
    # breakpoint: docs/notes/51), else 1 ps (common.md's bound for transistor decks)
    tmax = num(args.tmax) if args.tmax else (1e-12 if "div" in sw else 0.5e-12)
    folder = Path(args.dir).resolve() if args.dir else ROOT / "build" / "model" / ("swap_" + tag)
    folder.mkdir(parents=True, exist_ok=True)
    log("swap %s: transistors for %s; tstop %.0f ns, max step %.2f ps"
        % (tag, ", ".join(b for b in BLOCKS if b in sw) or "none", tstop * 1e9, tmax * 1e12))
    cells = [c for b in BLOCKS if b in sw for c in CELLS[b]]
    try:
        beh.build_osdi()
        cells_file = build_cells(cells, folder)
    except CellMissing as err:
        log("swap %s: NOT RUN: %s" % (tag, err))
        sys.exit(2)
    except SimError as err:
        log("swap %s failed: %s" % (tag, err))
        sys.exit(1)
    header = folder / "header.spice"
    header.write_text(HEADER.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk")))
    corner = SimpleNamespace(name="tt", vdd=VDD, header=header, netlist=cells_file, dir=folder)
    p = SimpleNamespace(band=0, code=pump_code(KVCO), vpre=VC + F_FAST / KVCO, ref_td=0.0,
                        t_en=None, tstop=PRE_NS * 1e-9, tmax=tmax,
                        c1_node=lf_c1_node(cells_file) if "lf" in sw else None)
    if "lf" in sw:
        log("pll_lf: C1 node %s preset with vctrl" % p.c1_node)
    try:
        if "vco" in sw:
            if args.ring:
                rb, rv, rk = args.ring.split(",")
                band, v6, k = int(rb), float(rv), float(rk) * 1e9
                log("ring: taken from --ring (an earlier run's measurement), not measured here")
            else:
                band, v6, k = tune_ring(corner, sw)
            p.band, p.code, p.vpre = band, pump_code(k), v6 + F_FAST / k
            log("ring: band %d, 6 GHz at vctrl %.4f V, K %.2f GHz/V; pump code %d (%d uA); "
                "vctrl preset %.4f V (10 MHz fast)"
                % (band, v6, k / 1e9, p.code, (p.code + 1) * 5, p.vpre))
        w, _ = sim(corner, "pre", deck(sw, p))
        p.t_en, p.ref_td, t_fb1, t_ref1 = plan_start(w)
        log("pre-run: pump_en at %.4f ns; first judged divided edge %.4f ns, reference %.4f ns "
            "(reference delay %.4f ns)" % (p.t_en * 1e9, t_fb1 * 1e9, t_ref1 * 1e9, p.ref_td * 1e9))
        p.tstop = tstop
        t0 = time.time()
        w, run_dir = sim(corner, "loop", deck(sw, p))
        run_s = time.time() - t0
        if REUSE:
            run_s = (run_dir / "out.raw").stat().st_mtime - (run_dir / "loop.sp").stat().st_mtime
    except SimError as err:
        log("swap %s failed: %s" % (tag, err))
        sys.exit(1)
    if "pfd" in sw:
        ref, fdiv = edges(w, "v(refa)"), edges(w, "v(fdiv)")
    else:   # the behavioural detector's own digital inputs, as model/beh.py reads them
        vcd = beh.read_vcd(run_dir / "edges.vcd")
        ref, fdiv = vcd["ref"], vcd["fdivd"]
    ref, fdiv = ref[ref > p.t_en], fdiv[fdiv > p.t_en]
    try:
        res = beh.judge(ref, fdiv, T_REF, tstop)
    except SimError as err:
        log("swap %s: %s" % (tag, err))
        sys.exit(1)
    vv = w["v(vctrl)"]
    log("swap %s: run %s, %.0f s; reference edges %d, divided edges %d; last %d cycles: divided "
        "count %d (%s), |pe| max %.3f ps, mean %.3f ps, spread %.3f ps (%s); vctrl at the end %.4f V"
        % (tag, run_dir, run_s, len(res["ref"]), len(fdiv), beh.WINDOW, res["n_fdiv"],
           "equal" if res["count_ok"] else "NOT equal", np.max(np.abs(res["pe"][-beh.WINDOW:])),
           res["pe_last"], res["spread"], "settled" if res["settled"] else "NOT settled", vv[-1]))
    # phase error every 25 cycles, for the record
    for i in range(0, len(res["pe"]), 25):
        log("  t %7.1f ns  pe %9.3f ps" % (res["ref"][i] * 1e9, res["pe"][i]))
    figure("stage", args.stage if args.stage is not None else -1, "%d")
    figure("locked", int(res["locked"]), "%d")
    figure("settle_ns", (res["settle"] - p.t_en) * 1e9 if res["locked"] else -1, "%.2f")
    figure("phase_err_ps", res["pe_last"], "%.3f")
    figure("phase_spread_ps", res["spread"], "%.3f")
    figure("phase_err0_ps", res["pe0"], "%.2f")
    figure("vctrl_end_v", vv[-1], "%.4f")
    figure("run_s", run_s, "%.0f")
    if "vco" in sw:
        figure("band", p.band, "%d")
        figure("pump_code", p.code, "%d")
    if args.plot:
        t = w["time"]
        beh.plot(args.plot, res, t, vv)


if __name__ == "__main__":
    main()

"""Static phase error bench (pll_pfd, pll_cp, pll_bias; the ring for the codes): review R-2 and case C-2.

Static phase error (specification) is the phase error at which the net pump charge per reference cycle
is zero, with vctrl held at each point of the window, for each of the fixed mismatch seeds.

Codes. The ring's bands are measured at this corner (benches/ringtune.py, pll_vco as in the loop) and
model/rule.py's code_range() gives the lowest and the highest pump code that the logic can pick over
every band that can lock 4, 5 or 6 GHz. Both codes are run.

Mismatch (architecture, "Mismatch on ASAP7"). For each seed 1..mc_seeds the bench writes its own copy
of $SIGNOFF_NETLIST in which every FinFET of pll_pfd, pll_cp and pll_bias carries the kit's BSIM-CMG
instance parameter delvtrand, drawn in netlist order from numpy's default_rng(seed) with sigma =
vt_sigma_1fin / sqrt(fins) (fins = nfin, times nf and m where given). In this kit a positive delvtrand
lowers |Vth| of both device types (scratch DC run at tt, nmos_rvt and pmos_rvt 2 fins, +-10 mV: |Vth|
moved by -+10.0 mV, |Id| at |vgs| = |vds| = 0.35 V by +23/-20 % (nmos), +19/-17 % (pmos)); the draw
is symmetric, so the sign convention does not matter. Seed 0 is the netlist as given (no mismatch).

Drive. As benches/pfdcp.py (drivers of ref and fb, pll_lockwin's load on ref, up and dn; reviews L-4,
L-8): ref and fb at 500 MHz, phases taken at the detector's inputs, fb offset by phi (phi > 0: fb lags, up pulses,
charge into vctrl), the detector leaves reset at T_EN with both inputs low, the leading input starts at
T0. vctrl is held by a source through R_HOLD at 0.25, 0.35 and 0.45 V. Six reference cycles at
phi = 0; the net charge of the sixth (the last whole period before the stop) is the charge per cycle.
The transient then stops, the phase steps to the second point while both inputs are low, and it
resumes for two cycles, the second measured (docs/notes/156). The charge
is the integral of the current out of the pump's pin (a 0 V source, Vsense), taken by a
current-controlled current source into 1 pF (node qn): the simulator's own integration, not an
integral of saved points (docs/notes/90-spe-charge-integration.md). The ring is loaded as in the loop
(pll_div2, pll_obuf: benches/ringtune.py), so the bench's cells include them.

Points. Per (vctrl, code): phi = 0, then phi = -PHI_STEP when that charge is positive (the zero lies
where fb leads) and +PHI_STEP otherwise; the zero crossing is interpolated linearly between the two
(extrapolated when it lies beyond PHI_STEP: such a point fails the row anyway, and the value is still
the linear estimate). Both pulses must fire in the measured cycle (up and dn each above vdd/2), or the
bench fails. One ngspice process a seed runs all its points in a .control loop; the (vctrl, code)
groups whose operating point or transient failed run again in a second deck with the next solver aid
(AIDS), and a group that fails with every aid fails the bench. A deck whose log shows a singular
matrix (ngspice warns and goes on to source stepping, which may solve it) keeps none of its values:
all its groups run again with the next aid. So does a group whose transient started from a point
that is not a true one (benches/opcheck.py; docs/notes/76-op-false-point-benches.md).

Figures (standard output):
  spe_max_ps      largest |phase error at zero net charge| over seeds 1..mc_seeds, the three vctrl
                  points and both codes.
  spe_nominal_ps  the same without mismatch.
  code_lo, code_hi  the codes run; seeds  the number of seeds run.
  aided_groups    (vctrl, code) groups, nominal and seeds, that needed a solver aid.
Every point, the worst seed/vctrl/code and the steady-state check (change of the charge between the
fifth and sixth cycles) go to standard error.
"""

import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import opcheck  # noqa: E402
import pllsim  # noqa: E402
import pfdcp  # noqa: E402
import ringtune  # noqa: E402
import rule  # noqa: E402
from pllsim import SimError, figure, log  # noqa: E402

VCTRL = (0.25, 0.35, 0.45)   # the control window's ends and middle (specification)
PHI_STEP = 30e-12            # second phase point, on the side of the zero crossing; the row's limit
T = pfdcp.T
T0 = pfdcp.T0
T_EN = pfdcp.T_EN
TR = pfdcp.TR
R_HOLD = pfdcp.R_HOLD
N_CYC = 6                    # reference cycles a point; the last is measured
T_END = T0 + N_CYC * T - 0.3e-9   # the measured cycle ends 0.3 ns before the seventh edge
N_CYC_B = 2                  # cycles of the second phase point after the step; the last is measured
T_END_B = T_END + N_CYC_B * T
T_RUN = T_END_B + 10e-12     # a transient's end: a measure at its very last point can fail
C_Q = 1e-12                  # charge integrator, Q = C_Q x v(qn)
# Solver: gear, trtol = 2, reltol = 1e-4, a 200 ps cap (steps are set by the edges). Scratch runs at tt
# on the 4-bit pump (2026-12-22), zero crossings against trap with a 1 ps cap: nominal, codes 0 and 15,
# vctrl 0.25/0.35/0.45 V: within 2.3 ps at code 0 (1.6 ps with trtol = 1) and 0.4 ps at code 15; seed 3,
# code 5: within 0.3 ps (1.0 ps with trtol = 3; trtol = 5 stopped at the first reset). About 1.5 s of
# CPU a transient against 15 s. With the default reltol (1e-3) any cap above 5 ps ended runs with
# "timestep too small" at the first reset (node up). rshunt on every node (the op with reltol 1e-4
# failed at 10 GOhm in seed 3's deck at tt): the shunt on the pump's pin draws vctrl / rshunt ahead of
# Vsense, and run_seed() adds that charge (vctrl T / rshunt: 0.9 aC at 1 GOhm, 9 aC at 100 MOhm) back.
SOLVER = "method=gear reltol=1e-4 trtol=2"
TMAX = 200e-12
# First setting with ngspice's gmin stepping: direct Newton fails on these cells (note 140).
# Fallback: groups that failed rerun with the next aid.
AIDS = [(SOLVER + " rshunt=1e9", TMAX), (SOLVER + " rshunt=1e8", TMAX),
        (SOLVER + " rshunt=1e8 gmin=1e-10", TMAX), ("method=gear rshunt=1e8", 3e-12)]


def rshunt_of(options):
    m = re.search(r"rshunt=(\S+)", options)
    if not m:
        raise SimError("solver aid without rshunt: %s" % options)
    return float(m.group(1))


def join_continuations(text):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] = out[-1] + " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _num(s, what):
    try:
        return float(s)
    except ValueError:
        raise SimError("mismatch copy: %s = %r is not a number" % (what, s)) from None


def mismatch_netlist(text, seed, sigma_1fin, cells=("pll_pfd", "pll_cp", "pll_bias")):
    """The netlist text with delvtrand on every FinFET of `cells`, drawn from default_rng(seed).
    Returns (text, draws): draws lists (cell, device, fins, delvtrand)."""
    rng = np.random.default_rng(seed)
    out, draws, sub = [], [], None
    for line in join_continuations(text):
        s = line.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            sub = s.split()[1].lower()
        elif low.startswith(".ends"):
            sub = None
        elif sub in cells and s[:1] in "Nn":
            if re.search(r"(?i)\bdelvtrand\s*=", s):
                raise SimError("mismatch copy: %s already carries delvtrand" % s.split()[0])
            m = re.search(r"(?i)\bnfin\s*=\s*(\S+)", s)
            if not m:
                raise SimError("mismatch copy: FinFET %s in %s has no nfin" % (s.split()[0], sub))
            fins = _num(m.group(1), "nfin")
            for key in ("nf", "m"):
                mm = re.search(r"(?i)(?<![\w.])%s\s*=\s*(\S+)" % key, s)
                if mm:
                    fins *= _num(mm.group(1), key)
            d = rng.normal(0.0, sigma_1fin / math.sqrt(fins))
            draws.append((sub, s.split()[0], fins, d))
            line = line.rstrip() + " delvtrand=%.6e" % d
        out.append(line)
    got = {c for c, _, _, _ in draws}
    if got != set(cells):
        raise SimError("mismatch copy: no FinFET found in %s" % ", ".join(sorted(set(cells) - got)))
    return "\n".join(out) + "\n", draws


def pump_code_ports(text):
    """Number of code inputs icpN of pll_cp in the netlist."""
    for line in join_continuations(text):
        w = line.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1].lower() == "pll_cp":
            return len([p for p in w[2:] if re.fullmatch(r"(?i)icp\d", p)]), w[2:]
    raise SimError("pll_cp not in the netlist")


def code_bits(code, nbits, vdd):
    if code >> nbits:
        raise SimError("code %d needs more than the pump's %d code inputs" % (code, nbits))
    return [vdd if (code >> b) & 1 else 0.0 for b in range(nbits)]




def deck(c, nbits, groups, tmax, options, names=None):
    """One seed's deck: the three cells, and a .control block over its (vctrl index, code) groups, two
    phase points each. names: the deck's vectors (opcheck.node_names()); each transient then prints its
    operating point (every vector at t = 0) to t0_TAG.txt."""
    vdd = c.vdd
    bits0 = code_bits(groups[0][1], nbits, vdd)
    lines = [
        ".options %s" % options,
        "Vdd vdd 0 %g" % vdd,
        "Vss vss 0 0",
        "* ref and fb through their drivers (review L-8), edges placed at the detector's inputs",
        "Vref refin 0 pulse(%s)" % pfdcp.ref_vec(c, T0),
        "Vfb fbin 0 pulse(%s)" % pfdcp.fb_vec(c, T0),
        "Ven en 0 pwl(0 0 %g 0 %g %g)" % (T_EN, T_EN + TR, vdd),
        "Vpen pen 0 %g" % vdd,
        "* ports that stand for nets between blocks: 1 fF x wire",
        "C_up up vss {1f*wire}", "C_dn dn vss {1f*wire}",
        "C_ref ref vss {1f*wire}", "C_fb fb vss {1f*wire}",
        "C_ib ibias vss {1f*wire}", "C_iw inwin vss {1f*wire}",
        "* vctrl held through R_HOLD as in pfdcp; Vsense at the pump's pin takes its current",
        "C_io iout vss {1f*wire}",
        "Vsense iout ioutr 0",
        "R_io ioutr iouts %g" % R_HOLD,
        "Vout iouts 0 %g" % VCTRL[groups[0][0]],
        "* charge integrator: v(qn) = (charge out of the pump through Vsense) / C_Q",
        "Fq 0 qn Vsense 1",
        "Cq qn 0 %g" % C_Q,
        ".ic v(qn)=0",
    ]
    lines += ["Vc%d icp%d 0 %g" % (k, k, bits0[k]) for k in range(nbits)]
    ports = " ".join("icp%d" % k for k in range(nbits))
    lines += [
        "XB vdd vss pen ibias vlo vmid vhi pll_bias",
        "XP vdd vss ref fb en up dn pll_pfd",
        "XC vdd vss up dn %s pen ibias iout pll_cp" % ports,
        "* the lock window's load on ref, up and dn (review L-4; pllsim.lockwin_load(), note 149)",
        "XW vdd vss ref up dn inwin pll_lockwin_load",
        pllsim.lockwin_load(c),
    ] + pllsim.driver_lines() + [
        ".control",
        "set noaskquit",
    ]
    # one transient a group: phi = 0 to T_END, stopped; the second phase point continues from there
    tran = ["delete all", "stop when time = %.6g" % T_END,
            "tran 1p %dp 0 %dp" % (round(T_RUN * 1e12), round(tmax * 1e12))]

    def measure(tag, t2):
        t1, t0 = t2 - T, t2 - 2 * T
        return [
            "meas tran qa_%s find v(qn) at=%.6g" % (tag, t1),
            "meas tran qb_%s find v(qn) at=%.6g" % (tag, t2),
            "meas tran qz_%s find v(qn) at=%.6g" % (tag, t0),
            "meas tran up_%s max v(up) from=%.6g to=%.6g" % (tag, t1, t2),
            "meas tran dn_%s max v(dn) from=%.6g to=%.6g" % (tag, t1, t2),
            "let q_%s = (qb_%s - qa_%s) * %g" % (tag, tag, tag, C_Q),
            "let qp_%s = (qa_%s - qz_%s) * %g" % (tag, tag, tag, C_Q),
            "print q_%s qp_%s up_%s dn_%s" % (tag, tag, tag, tag)]

    def phase(phi):
        tref, tfb = pfdcp.edges_at(phi)
        return ["alter @vref[pulse] = [ %s ]" % pfdcp.ref_vec(c, tref),
                "alter @vfb[pulse] = [ %s ]" % pfdcp.fb_vec(c, tfb)]

    for iv, code in groups:
        tag = group_tag(iv, code)
        lines += ["alter vout dc = %g" % VCTRL[iv]]
        lines += ["alter vc%d dc = %g" % (k, b) for k, b in enumerate(code_bits(code, nbits, vdd))]
        lines += phase(0.0) + tran + (opcheck.t0_lines(names, tag + "a") if names else [])
        lines += measure(tag + "a", T_END)
        # second point on the side of the zero crossing, both inputs low at the step; a first point
        # that failed leaves q_..a undefined, the `if` then fails and so does the group (next aid)
        lines += ["if q_%sa > 0" % tag, "echo phi_%sb = %g" % (tag, -PHI_STEP)]
        lines += phase(-PHI_STEP)
        lines += ["else", "echo phi_%sb = %g" % (tag, PHI_STEP)]
        lines += phase(PHI_STEP)
        lines += ["end", "resume"]
        lines += measure(tag + "b", T_END_B) + ["destroy all"]
    lines += [".endc"]
    return "\n".join(lines)


def group_tag(iv, code):
    return "v%dc%d" % (iv, code)


def group_names(iv, code):
    tag = group_tag(iv, code)
    return ["q_%sa" % tag, "q_%sb" % tag, "phi_%sb" % tag, "up_%sa" % tag, "dn_%sa" % tag,
            "up_%sb" % tag, "dn_%sb" % tag, "qp_%sa" % tag, "qp_%sb" % tag]


# Lines that a point whose operating point or transient failed leaves in the log (with their follow-on
# lines in the .control block); such a point prints no charge and is run again with the next aid. Any
# other fatal line (pllsim's list) voids the whole run, except a singular matrix (_SINGULAR): the deck's
# values are then not kept, and every group runs again with the next aid (seen at tt, seed 14, on the note 17
# ring: 'singular matrix: check node xc.enb' with rshunt 1 GOhm, before source stepping completed).
_SINGULAR = re.compile(r"(?i)singular matrix")
_STOP_MET = re.compile(r"(?im)^.*condition met: stop\s+when time")
_STOPPED = re.compile(r"(?im)^\s*tran simulation interrupted\s*$")
_POINT_FAIL = re.compile(
    r"(?i)(timestep too small|op failed|could not be simulated|stepping failed|simulation\(s\) aborted|"
    r"dc solution failed|transient solution failed|^\s*error: measure|meas\w* .* failed|out of interval|"
    r"not available or has zero length|rhs .* invalid|no such vector|incomplete or empty netlist|"
    r"no simulations run|conditional expression|scale vector time, frequency or .* has no data)")


def run_deck(c, name, netlist, nbits, groups, options, tmax, vectors):
    """Runs one deck in its own folder (as pllsim.run, whose start-up file and error list it uses).
    Returns {group: values} for the groups that printed every value and whose two transients started
    from a true operating point (opcheck.fault(): no node outside 0..vdd, internal nodes included, every
    value a number; docs/notes/76-op-false-point-benches.md); raises SimError on any fatal line that is
    not a failed point's."""
    folder = c.dir / name
    folder.mkdir(parents=True, exist_ok=True)
    opcheck.clear(folder)
    pllsim._spiceinit(folder)
    deckf = folder / (name + ".sp")
    deckf.write_text("\n".join(["* spe %s at %s: %s, %g ps cap" % (name, c.name, options, tmax * 1e12),
                                ".include %s" % c.header, ".include %s" % (netlist or c.netlist),
                                deck(c, nbits, groups, tmax, options, vectors), ".end", ""]))
    logf = folder / (name + ".log")
    with open(logf, "w") as fh:
        proc = subprocess.run(["ngspice", "-b", deckf.name], cwd=folder, stdout=fh,
                              stderr=subprocess.STDOUT)
    out = logf.read_text(errors="replace")
    # each group's stop at T_END prints one 'simulation interrupted'; no more may appear
    stops = len(_STOP_MET.findall(out))
    bad = [m.group(0) for m in pllsim._FATAL.finditer(out)
           if not pllsim._BENIGN.search(m.group(0)) and not _POINT_FAIL.search(m.group(0))
           and not _STOPPED.search(m.group(0))]
    if len(_STOPPED.findall(out)) > stops:
        bad.append("simulation interrupted without its stop (%d stops)" % stops)
    if bad and all(_SINGULAR.search(b) for b in bad):
        log("%s: %s; none of this deck's values kept (log %s)" % (name, bad[0].strip(), logf))
        return {}
    if bad:
        raise SimError("%s: ngspice exit %d: %s (log %s)" % (name, proc.returncode, "; ".join(bad[:3]),
                                                             logf))
    values = {}
    for line in out.splitlines():
        m = pllsim._VALUE.match(line)
        if m:
            try:
                values[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    done = {}
    for g in groups:
        names = group_names(*g)
        if all(k in values for k in names):
            why = [w for w in [opcheck.tag_fault(folder, group_tag(*g) + "a", vectors, 0.0, c.vdd)]
                   if w]
            if why:
                log("%s: vctrl %.2f V code %d: false operating point, not used: %s"
                    % (name, VCTRL[g[0]], g[1], why[0]))
                continue
            done[g] = {k: values[k] for k in names}
    if proc.returncode != 0 and len(done) == len(groups):
        raise SimError("%s: ngspice exit %d with every point printed (log %s)"
                       % (name, proc.returncode, logf))
    return done


def run_seed(c, name, netlist, nbits, codes):
    """Runs one seed's points, the groups that failed again with the next solver aid; returns
    ({(vctrl, code): point}, groups that needed an aid)."""
    todo = [(iv, code) for iv in range(len(VCTRL)) for code in codes]
    vectors = opcheck.node_names(c, name + "_names", deck(c, nbits, todo, AIDS[0][1], AIDS[0][0]),
                                 netlist)
    values, shunt, aided = {}, {}, 0
    for k, (options, tmax) in enumerate(AIDS):
        got = run_deck(c, name if k == 0 else "%s_aid%d" % (name, k), netlist, nbits, todo,
                       options, tmax, vectors)
        for g, v in got.items():
            values.update(v)
            shunt[g] = rshunt_of(options)
        todo = [g for g in todo if g not in got]
        if k == 0:
            aided = len(todo)
        if not todo:
            break
        log("%s: %d of its (vctrl, code) groups failed with '%s', %g ps cap: %s; next solver aid"
            % (name, len(todo), options, tmax * 1e12,
               ", ".join("%.2f V code %d" % (VCTRL[iv], cd) for iv, cd in todo)))
    else:
        raise SimError("%s: groups %s failed with every solver aid (logs in %s)"
                       % (name, todo, c.dir))
    out = {}
    for iv, vc in enumerate(VCTRL):
        for code in codes:
            tag = group_tag(iv, code)
            # the solver's rshunt on the pump's pin (iout, held at vc) draws vc / rshunt ahead of Vsense
            dq = vc * T / shunt[(iv, code)]
            qa, qb = values["q_%sa" % tag] + dq, values["q_%sb" % tag] + dq
            phb = values["phi_%sb" % tag]
            for s in "ab":
                for p in ("up", "dn"):
                    if values["%s_%s%s" % (p, tag, s)] < c.vdd / 2:
                        raise SimError("%s: vctrl %.2f code %d phi %s: no %s pulse in the measured cycle"
                                       % (name, vc, code, "0" if s == "a" else "%+g ps" % (phb * 1e12), p))
            if qb == qa:
                raise SimError("%s: vctrl %.2f code %d: equal charge at 0 and %+g ps"
                               % (name, vc, code, phb * 1e12))
            phi0 = -qa * phb / (qb - qa)
            settle = abs(qa - dq - values["qp_%sa" % tag])
            step = abs(qb - dq - values["qp_%sb" % tag])
            out[(vc, code)] = dict(q0=qa, q1=qb, phi1=phb, phi0=phi0, settle=settle, step=step,
                                   slope=(qb - qa) / phb)
    return out, aided


def ring_f_of(c):
    """f_of(band, vctrl) of the ring at this corner, measured here (benches share no results)."""
    return ringtune.table(c, "ring")


def main(c):
    log("spe at %s: vdd %.3f, temp %g, wire %g, rfac %g, cfac %g, vt_sigma_1fin %g V, %d seeds"
        % (c.name, c.vdd, c.temp, c.wire, c.rfac, c.cfac, c.vt_sigma_1fin, c.mc_seeds))
    text = c.netlist.read_text()
    nbits, ports = pump_code_ports(text)
    log("pll_cp ports: %s (%d code inputs)" % (" ".join(ports), nbits))
    f_of = ring_f_of(c)
    cr, lock = f_of.resolve(lambda f: (rule.code_range(f, c.vdd), rule.lockable(f, c.vdd)))
    f_of.log_cost()
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    log("spe %s: ring table %.0f CPU-s" % (c.name, r.ru_utime + r.ru_stime))
    if cr is None:
        raise SimError("no band can lock 4, 5 or 6 GHz at %s: no code for the logic to pick" % c.name)
    for x in lock:
        log("lockable: N %d band %d code %d (dcount %d, K %.2f GHz/V)%s"
            % (x["n_div"], x["band"], x["code"], x["dcount"], x["kvco"] / 1e9,
               " picked" if x["picked"] else ""))
    codes = sorted(set(cr))
    log("codes run: %s" % codes)
    if c.mc_seeds < 1:
        raise SimError("mc_seeds = %d: no mismatch seed to run" % c.mc_seeds)
    results = {}
    results[0], aided = run_seed(c, "nominal", None, nbits, codes)
    for seed in range(1, c.mc_seeds + 1):
        mtext, draws = mismatch_netlist(text, seed, c.vt_sigma_1fin)
        path = c.dir / ("cells_seed%02d.spice" % seed)
        path.write_text("* %s with delvtrand, seed %d, sigma %g V / sqrt(fins), %d devices\n"
                        % (c.netlist.name, seed, c.vt_sigma_1fin, len(draws)) + mtext)
        results[seed], n = run_seed(c, "seed%02d" % seed, path, nbits, codes)
        aided += n
    worst = None
    settle = step = 0.0
    for seed, pts in results.items():
        for (vc, code), p in sorted(pts.items()):
            settle = max(settle, p["settle"])
            step = max(step, p["step"])
            log("seed %2d vctrl %.2f code %2d: Q(0) %+.4f fC, Q(%+.0f ps) %+.4f fC, slope %.3f uA, "
                "zero at %+.2f ps" % (seed, vc, code, p["q0"] * 1e15, p["phi1"] * 1e12,
                                      p["q1"] * 1e15, p["slope"] * 1e6, p["phi0"] * 1e12))
            if seed and (worst is None or abs(p["phi0"]) > abs(worst[3])):
                worst = (seed, vc, code, p["phi0"])
    log("steady state: largest change of the charge from the fifth to the sixth cycle at phi = 0 %.4f fC;"
        " from the first to the second cycle after the step to the second point %.4f fC"
        % (settle * 1e15, step * 1e15))
    nominal = max(abs(p["phi0"]) for p in results[0].values())
    log("worst: seed %d, vctrl %.2f V, code %d: %+.2f ps" % (worst[0], worst[1], worst[2],
                                                          worst[3] * 1e12))
    figure("spe_max_ps", abs(worst[3]) * 1e12, "%.3f")
    figure("spe_nominal_ps", nominal * 1e12, "%.3f")
    figure("code_lo", codes[0], "%d")
    figure("code_hi", codes[-1], "%d")
    figure("seeds", c.mc_seeds, "%d")
    figure("aided_groups", aided, "%d")
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    log("spe %s: %.0f CPU-s in ngspice" % (c.name, r.ru_utime + r.ru_stime))


if __name__ == "__main__":
    pllsim.main(main)

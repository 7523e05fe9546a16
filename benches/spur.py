"""Bench spur: the reference spur at 6 GHz (N = 12), in dBc, on transistors at the bench's corner.

Blocks: pll_pfd, pll_cp, pll_lf and pll_bias on transistors for the ripple on vctrl; pll_vco for the
ring's gain (loaded as in the loop by pll_div2 and pll_obuf: benches/ringtune.py's ring deck).

  1. Operating point (lock_point()): the ring's bands measured here (ringtune.table(): the points that
     model/rule.py search() reads, each with the whole table's own transient: the vmid of the 16 bands,
     then vlo and vhi of the two bands it brackets), then the band and pump code that the logic picks for
     6 GHz (rule.search(f_of, 12, vdd)). The lock vctrl of that band is found on the ring: three points
     (v_est - 15 mV, v_est, v_est + 15 mV) in one run, v_lock by linear interpolation between the pair
     that brackets 6 GHz (the bracket moves, at most MAX_VC_RUNS runs); K_vco at lock is the slope of
     that bracketing pair (30 mV wide, about 2 mV from v_lock at worst after interpolation).
  2. Static phase error (deck "charge"): detector, pump (at the code) and filter, with vctrl held at
     v_lock by a source through R_HOLD, periodic ref and fb at 500 MHz (fb lagging by phi; each through
     its driver, below), N_CYC cycles
     from an operating point with the detector in reset; the net charge per cycle is the charge through
     the holding source over the last N_MEAS whole periods (the pump's, and the filter's clamp leakage).
     Points at PHIS (-40 and +40 ps, within the detector's overlap, where Q is a straight line), one
     transient each in one ngspice process; spe_ps is the zero of the line through them (a second deck
     of three points around it when it falls outside them).
  3. Ripple (deck "ripple"): the same circuit with vctrl free on the filter (both capacitors start at
     v_lock), inputs at phi = spe, N_RIP cycles. Over the last M_RIP whole reference periods vctrl, less
     its least-squares line (the residual drift of a phase error known to a fraction of a picosecond),
     is resampled on a uniform grid and its Fourier component at f_ref taken: V_ripple, its amplitude.
  4. spur_dbc = 20 log10(K_vco V_ripple / (2 f_ref)): narrow-band FM, sideband over carrier.

Drive (review L-8). ref comes through the kit's BUFx4 (spice/pll_refbuf.spice) and fb through a copy
of pll_div456's output stage (spice/pll_fbdrv.spice), as in benches pfdcp and spe (pllsim.driver_lines());
each source is set earlier by its driver's delay at this corner (pllsim.clock_pulse()), so that the
driven ref and fb, the detector's inputs, cross vdd/2 where the ideal edges did, and phi is taken there.

The ring's own gate on vctrl is not on the ripple deck (architecture, benches: the ring enters the spur
by its gain only). lock_point() also serves bench loop (model/loop.py), which imports it.

Figures: spur_dbc, ripple_mv (amplitude of the 500 MHz component, mV), kvco_ghz_per_v (at v_lock),
spe_ps (static phase error without mismatch, fb lagging positive; the row static_phase_error is bench
spe's, with mismatch); band, pump_code, vctrl_v to standard output too.
Diagnostics on standard error. Budget: at most 3 CPU-minutes a corner; runs of 04:17-04:31 UTC took
1.8 (ff) to 2.6 (ss) CPU-minutes, 1.1-1.8 of them in ringtune.table().
"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import opcheck  # noqa: E402
import pllsim  # noqa: E402
from pllsim import SimError, figure, log  # noqa: E402
import ringtune  # noqa: E402
import rule  # noqa: E402

F_REF = 500e6
T = 1 / F_REF
N_DIV = 12
F_TARGET = F_REF * N_DIV
DV_VC = 15e-3          # half width of the three ring points around the estimated lock vctrl
MAX_VC_RUNS = 3        # ring runs that may move the bracket
T0 = 0.5e-9            # first edge of the leading input
T_EN = 0.3e-9          # detector leaves reset, both inputs low
TR = 10e-12            # input edge time
N_CYC = 6              # charge points: six reference cycles (steady state, as the specification defines)
N_MEAS = 2             # last whole periods measured for the charge
N_RIP = 10             # ripple run: ten cycles (R C2 = 4 ns; the filter settles in the first few)
M_RIP = 4              # last whole periods Fourier-analysed
TMAX = 2e-12           # maximum step (benches/pfdcp.py: 2 ps moved Q by 0.005 fC against 1 ps)
R_HOLD = 100           # vctrl held through 100 Ohm: a bare source on the pump's drain rings (pfdcp)
PHIS = [-40e-12, 40e-12]   # Q(phi) is straight here (tt, 02:35 UTC: 14.65 and 14.50 uA either side of 0)
# Solver aids for the operating point, in turn (benches/pfdcp.py's, 1 GOhm first: at ss_cold and ff the
# 10 GOhm shunt failed first, 03:55 UTC); 1 GOhm a node moves the charge per cycle by under 0.001 fC
OP_AIDS = ["rshunt=1e9 gminsteps=0", "rshunt=1e10 gminsteps=0", "rshunt=1e10 noopiter",
           "rshunt=1e9", "rshunt=1e10"]


# ---------------------------------------------------------------- operating point (also bench loop)

def ring_table(corner, name):
    """f_of(band, vctrl) in Hz: ringtune.table(), each point measured when first read (its resolve()
    batches the points that the logic's search reads)."""
    return ringtune.table(corner, name)


def lock_point(corner, f_target=F_TARGET, n_div=N_DIV, name="lockpt"):
    """The band and code the logic picks for f_target at this corner, the vctrl of f_target on that
    band, and K_vco there, all measured on the ring. Returns a dict (rule.search()'s keys, plus
    vctrl, kvco_local in Hz/V, f_of)."""
    vdd = corner.vdd
    f_of = ring_table(corner, name + "_table")
    pick = f_of.resolve(lambda f: rule.search(f, n_div, vdd))
    f_of.log_cost()
    if pick is None:
        raise SimError("%s: the logic's band search finds no band for %.3f GHz at %s"
                       % (name, f_target / 1e9, corner.name))
    band = pick["band"]
    vlo, vhi = rule.VLO_FRAC * vdd, rule.VHI_FRAC * vdd
    flo, fhi = f_of(band, vlo), f_of(band, vhi)
    v_est = vlo + (f_target - flo) / (fhi - flo) * (vhi - vlo)
    for run in range(MAX_VC_RUNS):
        vs = [v_est - DV_VC, v_est, v_est + DV_VC]
        fs = ringtune.measure(corner, [(band, v) for v in vs], "%s_vc%d" % (name, run), f_target)
        log("%s %s: band %d: %s" % (name, corner.name, band,
                                    ", ".join("%.4f V %.4f GHz" % (v, f / 1e9) for v, f in zip(vs, fs))))
        if fs[0] <= f_target <= fs[2]:
            i = 0 if f_target <= fs[1] else 1
            k = (fs[i + 1] - fs[i]) / (vs[i + 1] - vs[i])
            v_lock = vs[i] + (f_target - fs[i]) / k
            break
        k = (fs[2] - fs[0]) / (vs[2] - vs[0])
        if k <= 0:
            raise SimError("%s: the ring's frequency does not rise with vctrl on band %d" % (name, band))
        v_est = vs[1] + (f_target - fs[1]) / k
    else:
        raise SimError("%s: %.3f GHz not bracketed on band %d in %d ring runs at %s"
                       % (name, f_target / 1e9, band, MAX_VC_RUNS, corner.name))
    log("%s %s: band %d, code %d (counts %d..%d, counted gain %.3f GHz/V), vctrl %.4f V, "
        "K_vco at lock %.3f GHz/V" % (name, corner.name, band, pick["code"], pick["clo"], pick["chi"],
                                      pick["kvco"] / 1e9, v_lock, k / 1e9))
    out = dict(pick)
    out.update(vctrl=v_lock, kvco_local=k, f_of=f_of)
    return out


# ---------------------------------------------------------------- decks

def ports(corner, cell):
    """Port names of a cell in the bench's netlist ($SIGNOFF_NETLIST)."""
    text = corner.netlist.read_text(errors="replace").replace("\n+", " ")
    m = re.search(r"(?im)^\.subckt\s+%s\s+(.*)$" % re.escape(cell), text)
    if not m:
        raise SimError("%s is not in %s" % (cell, corner.netlist))
    return m.group(1).split()


def instance(corner, name, cell, nodes):
    """An instance line from a port -> node map; every port of the cell must be given."""
    p = ports(corner, cell)
    missing = [x for x in p if x not in nodes]
    if missing:
        raise SimError("%s: no node for port(s) %s of %s" % (name, ", ".join(missing), cell))
    return "%s %s %s" % (name, " ".join(nodes[x] for x in p), cell)


def ref_vec(corner, td):
    """Source ahead of the reference driver: the driven ref crosses vdd/2 where an ideal pulse with
    TR edges from td would (td + TR / 2)."""
    return pllsim.clock_pulse(corner, "ref", td + TR / 2, T)


def fb_vec(corner, td):
    """The same for the feedback driver."""
    return pllsim.clock_pulse(corner, "fb", td + TR / 2, T)


def edges_at(phi):
    """First edges of ref and fb: the leading input at T0, the other phi later (fb lags for phi > 0)."""
    return (T0, T0 + phi) if phi >= 0 else (T0 - phi, T0)


def circuit(corner, code, v_lock, held):
    """Detector, pump, filter and bias; vctrl held through R_HOLD (held) or free (both capacitors at
    v_lock at the operating point, through .ic)."""
    vdd = corner.vdd
    nodes = {"vdd": "vdd", "vss": "0", "ref": "ref", "fb": "fb", "en": "en", "up": "up", "dn": "dn",
             "ibias": "ibias", "iout": "vctrl", "vctrl": "vctrl", "vlo": "vlo", "vmid": "vmid",
             "vhi": "vhi", "clamp0": "0", "clamp1": "0"}
    cp_ports = ports(corner, "pll_cp")
    for b in range(4):
        nodes["icp%d" % b] = "icp%d" % b
    lines = [".options method=trap %s" % OP_AIDS[0],
             "vdd vdd 0 %g" % vdd,
             "vss vss 0 0",
             "vref refin 0 pulse(%s)" % ref_vec(corner, T0),
             "vfb fbin 0 pulse(%s)" % fb_vec(corner, T0),
             "ven en 0 pwl(0 0 %g 0 %g %g)" % (T_EN, T_EN + TR, vdd),
             "vpen pen 0 %g" % vdd]
    ncode = sum(1 for x in cp_ports if re.fullmatch(r"icp\d", x))
    if code >= (1 << ncode):
        raise SimError("pump code %d needs more than the %d code bits of pll_cp" % (code, ncode))
    for b in range(ncode):
        lines.append("vc%d icp%d 0 %g" % (b, b, vdd if (code >> b) & 1 else 0.0))
    cp_nodes = dict(nodes, en="pen")
    lines += [instance(corner, "xb", "pll_bias", dict(nodes, en="pen")),
              instance(corner, "xpfd", "pll_pfd", nodes),
              instance(corner, "xcp", "pll_cp", cp_nodes),
              instance(corner, "xlf", "pll_lf", nodes)]
    # ref and fb through their drivers (review L-8)
    lines += pllsim.driver_lines()
    # nets between blocks: 1 fF x wire each
    for n in ("ref", "fb", "up", "dn", "ibias", "vctrl", "vlo", "vmid", "vhi"):
        lines.append("cw_%s %s 0 {1f*wire}" % (n, n))
    if held:
        lines += ["vhold vhs 0 %g" % v_lock, "rhold vhs vctrl %g" % R_HOLD]
    lines.append(".ic v(vctrl)=%g v(xlf.vr)=%g" % (v_lock, v_lock))
    return lines


def point(corner, tag, phi, n_cyc, vectors):
    tref, tfb = edges_at(phi)
    return ["alter @vref[pulse] = [ %s ]" % ref_vec(corner, tref),
            "alter @vfb[pulse] = [ %s ]" % fb_vec(corner, tfb),
            "tran 0.5p %g 0 %g" % (T0 + n_cyc * T + 0.5e-9, TMAX),
            "wrdata %s.dat %s" % (tag, vectors),
            "echo %s_done = 1" % tag,
            "destroy all"]


def run_deck(corner, name, lines, tags):
    """One ngspice process; on a failed operating point, or one that is not a true one (opcheck.fault():
    a node outside 0..vdd, internal nodes included, or a value that is not a number; each transient's own
    starting point read at t = 0, docs/notes/76-op-false-point-benches.md), the deck runs again with the
    next aid."""
    body0 = "\n".join(lines)
    names = opcheck.node_names(corner, name + "_names", body0)
    body0 = opcheck.watch(body0, names)
    err = None
    for aid in OP_AIDS:
        opcheck.clear(corner.dir / name)
        try:
            folder = pllsim.run(corner, name, body0.replace(OP_AIDS[0], aid, 1),
                                tuple("%s_done" % t for t in tags))[1]
        except SimError as e:
            text = str(e)
            if not any(s in text for s in ("operating point", "stepping failed", "singular",
                                           "no value printed")):
                raise
            log("%s: failed with '%s' (%s), next solver aid" % (name, aid, text[:200]))
            err = e
            continue
        why = opcheck.deck_fault(folder, (folder / (name + ".log")).read_text(errors="replace"),
                                 names, 0.0, corner.vdd)
        if why is None:
            return folder
        log("%s: false operating point with '%s', not used: %s; next solver aid" % (name, aid, why))
        err = SimError("%s: false operating point with '%s': %s" % (name, aid, why))
    raise err


def load(folder, tag):
    data = np.loadtxt(folder / (tag + ".dat"), skiprows=1, ndmin=2)
    if data.shape[0] < 100:
        raise SimError("%s: too few points" % tag)
    return data[:, 0], [data[:, i] for i in range(1, data.shape[1])]


def integrate(t, y, t1, t2):
    m = (t >= t1) & (t <= t2)
    tt = np.concatenate(([t1], t[m], [t2]))
    return float(np.trapezoid(np.interp(tt, t, y), tt))


def check_edges(t, vref, vfb, vup, vdn, t1, t2, vdd, tag):
    """Each reference edge in [t1, t2) is followed by one up rise within 300 ps, each fb edge by
    one dn rise: a lost edge voids the point."""
    for what, vin, vout in (("up/ref", vref, vup), ("dn/fb", vfb, vdn)):
        ein = pllsim.crossings(t, vin, vdd / 2)
        eout = pllsim.crossings(t, vout, vdd / 2)
        for e in ein[(ein >= t1) & (ein < t2)]:
            n = int(np.sum((eout >= e) & (eout < e + 300e-12)))
            if n != 1:
                raise SimError("%s: %s edge at %.3f ns has %d output rises" % (tag, what, e * 1e9, n))


def at_inputs(t, vref, vfb, t1, t2, vdd):
    """Mean phase (s) of fb's rises against the nearest ref rise in [t1, t2), at vdd/2 on the driven
    nets: the drivers' delays were measured under pll_lockwin's load, which this deck leaves off ref."""
    er, ef = pllsim.crossings(t, vref, vdd / 2), pllsim.crossings(t, vfb, vdd / 2)
    er = er[(er >= t1) & (er < t2)]
    if len(er) == 0 or len(ef) == 0:
        raise SimError("no ref or fb rise in the measured window")
    return float(np.mean([ef[np.argmin(np.abs(ef - e))] - e for e in er]))


def charges(corner, code, v_lock, phis, name):
    """Net charge per cycle (C, into vctrl) at each phi, vctrl held at v_lock."""
    tags = ["q%d" % i for i in range(len(phis))]
    lines = circuit(corner, code, v_lock, held=True) + [".control", "set wr_singlescale",
                                                        "set wr_vecnames"]
    for tag, phi in zip(tags, phis):
        lines += point(corner, tag, phi, N_CYC, "v(ref) v(fb) v(up) v(dn) i(vhold)")
    lines.append(".endc")
    folder = run_deck(corner, name, lines, tags)
    t_end = T0 + N_CYC * T + 0.5e-9
    t2 = t_end - 0.3e-9
    t1 = t2 - N_MEAS * T
    out = []
    for tag, phi in zip(tags, phis):
        t, (vref, vfb, vup, vdn, ih) = load(folder, tag)
        check_edges(t, vref, vfb, vup, vdn, t1, t2, corner.vdd, tag)
        # i(vhold) is the current into the source's + node (vhs): what the circuit drives into
        # vctrl leaves through rhold into the source, so the net charge into vctrl is its integral
        q = integrate(t, ih, t1, t2) / N_MEAS
        out.append(q)
        got = at_inputs(t, vref, vfb, t1, t2, corner.vdd)
        log("%s: phi %+7.2f ps (%+7.2f ps at the detector's inputs): net charge into vctrl %+.4f fC a cycle"
            % (name, phi * 1e12, got * 1e12, q * 1e15))
    return out


def static_phase(corner, code, v_lock):
    """Phase error (s) at which the net charge per cycle is zero."""
    q = charges(corner, code, v_lock, PHIS, "charge")
    slope, q0 = np.polyfit(PHIS, q, 1)
    if slope <= 0:
        raise SimError("charge: net charge does not rise with phase error (slope %.3g A)" % slope)
    phi = -q0 / slope
    log("charge: slope %.3f uA, zero at %+.2f ps" % (slope * 1e6, phi * 1e12))
    if not min(PHIS) <= phi <= max(PHIS):
        phis2 = [phi - 15e-12, phi, phi + 15e-12]
        q2 = charges(corner, code, v_lock, phis2, "charge2")
        slope, q0 = np.polyfit(phis2, q2, 1)
        if slope <= 0:
            raise SimError("charge2: net charge does not rise with phase error")
        phi = -q0 / slope
        log("charge2: slope %.3f uA, zero at %+.2f ps" % (slope * 1e6, phi * 1e12))
    return phi, slope


def ripple(corner, code, v_lock, phi):
    """Amplitude (V) of vctrl's component at f_ref over the last M_RIP whole periods, and the
    residual drift (V per cycle) that was taken out."""
    lines = circuit(corner, code, v_lock, held=False) + [".control", "set wr_singlescale",
                                                         "set wr_vecnames"]
    lines += point(corner, "rip", phi, N_RIP, "v(ref) v(fb) v(up) v(dn) v(vctrl)")
    lines.append(".endc")
    folder = run_deck(corner, "ripple", lines, ["rip"])
    t, (vref, vfb, vup, vdn, vc) = load(folder, "rip")
    t_end = T0 + N_RIP * T + 0.5e-9
    t2 = t_end - 0.3e-9
    t1 = t2 - M_RIP * T
    check_edges(t, vref, vfb, vup, vdn, t1, t2, corner.vdd, "ripple")
    g = np.linspace(t1, t2, int(round(M_RIP * T / 0.25e-12)), endpoint=False)
    v = np.interp(g, t, vc)
    a, b = np.polyfit(g - t1, v, 1)
    r = v - (a * (g - t1) + b)
    c = 2 * np.mean(r * np.exp(-2j * np.pi * F_REF * (g - t1)))
    amp = float(abs(c))
    # the harmonics, for the log
    h = [float(abs(2 * np.mean(r * np.exp(-2j * np.pi * k * F_REF * (g - t1))))) for k in (2, 3)]
    log("ripple: vctrl mean %.5f V (start %.5f), drift %+.4f mV a cycle, peak-to-peak %.4f mV, "
        "500 MHz %.4f mV, 1 GHz %.4f mV, 1.5 GHz %.4f mV"
        % (b, v_lock, a * T * 1e3, float(np.ptp(r)) * 1e3, amp * 1e3, h[0] * 1e3, h[1] * 1e3))
    return amp, a * T


def bench(corner):
    log("spur at %s: vdd %.3f, temp %g, wire %g, rfac %g, cfac %g"
        % (corner.name, corner.vdd, corner.temp, corner.wire, corner.rfac, corner.cfac))
    lp = lock_point(corner, name="spur_ring")
    code, v_lock, kvco = lp["code"], lp["vctrl"], lp["kvco_local"]
    phi, slope = static_phase(corner, code, v_lock)
    amp, drift = ripple(corner, code, v_lock, phi)
    if amp <= 0:
        raise SimError("ripple: no 500 MHz component")
    spur = 20 * np.log10(kvco * amp / (2 * F_REF))
    figure("spur_dbc", spur, "%.3f")
    figure("ripple_mv", amp * 1e3, "%.5f")
    figure("kvco_ghz_per_v", kvco / 1e9, "%.4f")
    figure("spe_ps", phi * 1e12, "%.3f")
    figure("band", lp["band"], "%d")
    figure("pump_code", code, "%d")
    figure("vctrl_v", v_lock, "%.5f")


if __name__ == "__main__":
    pllsim.main(bench)

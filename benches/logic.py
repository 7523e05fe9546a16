# ===========================================================================
# benches/logic.py: control logic in Icarus, loops closed around the model
# ===========================================================================

import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import rule  # noqa: E402
import logic_bands  # noqa: E402

RTL = ["pll_ctrl.sv", "pll_seq.sv", "pll_regs.sv", "pll_bandsearch.sv", "pll_fcount.sv", "pll_lockdet.sv"]
TB = ["tb/pll_loop_model.sv", "tb/pll_tb.sv"]
NSEL_N = {0: 8, 1: 10, 2: 12}

# name, scenario, band table, first nsel, options
CASES = [
    ("cold_n8", "cold", "ring_tt", 0, {}),
    ("cold_n10", "cold", "ring_tt", 1, {}),
    ("cold_n12", "cold", "ring_tt", 2, {}),
    ("cal_no_band", "cold", "gap", 1, {}),
    ("dr4_ss_two_bands", "cold", "dr4_ss", 2, {"rfac": 1.2, "cfac": 1.15}),
    ("top_band_5p9", "cold", "top_5p9", 2, {}),
    ("top_band_5p7_6p3", "cold", "top_5p7_6p3", 2, {}),
    # L-6: the top band counts 255.5 at vhi; the window's phase decides 255 (fails) or 256 (accepted);
    # with C x 1.15 the filter's settling moves the phase (read 256 in the run of note 144)
    ("l6_top_count_255p5", "cold", "top_255p5", 2, {"any_in_set": True}),
    ("l6_top_count_255p5_c115", "cold", "top_255p5", 2, {"any_in_set": True, "cfac": 1.15}),
    ("bands_not_monotonic", "cold", "nonmono", 1, {}),
    ("c1_standby_write_n", "c1", "ring_tt", 0, {"nsel2": 2}),
    ("c1_standby_write_band", "c1", "ring_tt", 1, {"nsel2": 1, "wband": 3}),
    ("wake_no_write", "wake", "ring_tt", 1, {}),
    ("standby_mid_search", "standby_mid", "ring_tt", 2, {}),
    ("write_n_locked", "write_n", "ring_tt", 0, {"nsel2": 1}),
    ("band_forced", "force", "ring_tt", 2, {"fband": 13}),
    ("dr1_fb_leads_300ps", "lead", "ring_tt", 2, {"lead_ps": 300}),
    ("loss_freq_step", "loss_step", "ring_tt", 1, {"fstep": 1.03}),
    ("loss_by_count", "count_loss", "ring_tt", 0, {"fstep": 1.02}),
    ("r4_code_sweep", "r4_sweep", "r4", 0, {}),
    ("reset_x", "reset_x", "ring_tt", 2, {}),
    # Writes at the end of a search, the output buffer after a loss, standby without a reference
    ("s1_write_n_sweep", "s1_n_sweep", "ring_tt", 1, {"exp_n": True}),
    ("s1_write_band_sweep", "s1_band_sweep", "ring_tt", 2, {"fband": 12}),
    ("s1_write_after_fail", "s1_fail_write", "gap", 1, {"nsel2": 0}),
    ("s2_loss_output_off", "s2_loss", "ring_tt", 1, {"fstep": 1.03}),
    ("l10_standby_ref_stops", "l10_standby", "ring_tt", 1, {}),
    # No clamp from standby to lock (W-1), verdicts counted with the pump (M-2), a forced band's
    # code at ss (M-3): the band the search finds for 5 GHz, forced from reset, with ss's passives;
    # at N = 10 its reset code (6) differs from the rule's (5) on ss's table
    ("w1_wake_no_clamp", "w1_wake", "ring_tt", 1, {}),
    ("m2_compared_cycles", "m2_compare", "ring_tt", 1, {}),
    ("m3_forced_band_ss", "m3_forced", "ring_ss", 1, {"fband": "search", "rfac": 1.2, "cfac": 1.15}),
    ("lockdet_alone", "lockdet", None, 2, {}),
    ("r4_code_table", "codetab", None, 2, {}),
]


def log(msg):
    sys.stderr.write(msg + "\n")


def die(msg):
    log("logic bench: " + msg)
    sys.exit(2)


def run(cmd, cwd, what):
    try:
        p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as e:
        die("%s can't run: %s" % (what, e))
    return p.returncode, p.stdout


def svh_values(path):
    text = open(path).read()
    m = re.search(r"CODE_MIN_DCOUNT\s*\[0:(\d+)\]\s*=\s*'\{([^}]*)\}", text)
    if not m:
        die("can't read CODE_MIN_DCOUNT in %s" % path)
    vals = [int(x) for x in m.group(2).replace("\n", " ").split(",")]
    if len(vals) != int(m.group(1)) + 1:
        die("%s: %d values for [0:%s]" % (path, len(vals), m.group(1)))
    return vals


def f_of_table(vdd, vp, rows, fscale=1.0, gscale=1.0):
    """Ring frequency (Hz) as tb/pll_loop_model.sv computes it."""
    def f_of(b, v):
        fm = logic_bands.f_interp(vp, rows[b], 0.5 * vdd)
        f = (fm + gscale * (logic_bands.f_interp(vp, rows[b], v) - fm)) * fscale
        return max(f, 0.05) * 1e9
    return f_of


def expected_band(vdd, vp, rows, n, fscale=1.0, gscale=1.0):
    r = rule.search(f_of_table(vdd, vp, rows, fscale, gscale), n, vdd)
    return (-1, None) if r is None else (r["band"], r)


def tab_file(name, wdir):
    vdd, vp, rows = logic_bands.read(os.path.join(ROOT, "tests", "cases", "bands_%s.csv" % name))
    path = os.path.join(wdir, "bands_%s.tab" % name)
    with open(path, "w") as fh:
        fh.write("%.6f %s\n" % (vdd, " ".join("%.6f" % v for v in vp)))
        for r in rows:
            fh.write(" ".join("%.8f" % f for f in r) + "\n")
    return path, (vdd, vp, rows)


def r4_gains(table, wdir):
    """Gain factors for the R-4 sweep: dcount of band 8 from 8 to 40 in steps of one count, then
    in steps of about 8 % to 170 (past the code-0 threshold, 155)."""
    vdd, vp, rows = table
    f_of = f_of_table(vdd, vp, rows)
    n = 8
    d1 = (f_of(8, 0.6 * vdd) - f_of(8, 0.4 * vdd)) / n * rule.W_FINE / rule.F_REF
    targets = list(range(8, 41))
    d = 40.0
    while d < 170:
        d *= 1.08
        targets.append(d)
    path = os.path.join(wdir, "r4_gains.txt")
    with open(path, "w") as fh:
        for t in targets:
            fh.write("%.6f\n" % ((t + 0.5) / d1))
    return path, [(t + 0.5) / d1 for t in targets]


class Case:
    def __init__(self, name):
        self.name = name
        self.fails = []
        self.checks = 0

    def check(self, what, ok, detail):
        self.checks += 1
        if not ok:
            self.fails.append("%s: %s" % (what, detail))


def l6_check(c, name, f_of, n, vdd, failed, band, clo, chi, code, fine):
    """L-6: the RTL's outcome within rule.lockable(); a failure only where no band is accepted under
    every pair of readings."""
    lk = rule.lockable(f_of, vdd, moduli=(n,))
    vlo, vhi = rule.VLO_FRAC * vdd, rule.VHI_FRAC * vdd
    exact = {b: (f_of(b, vlo) / n * rule.W_FINE / rule.F_REF, f_of(b, vhi) / n * rule.W_FINE / rule.F_REF)
             for b in sorted({x["band"] for x in lk})}
    log("case %s: rule.lockable() at N = %d: %s; nominal search(): %s" % (
        name, n, "; ".join("band %d code %d (counts %d, %d; exact %.4f, %.4f)%s"
                           % (x["band"], x["code"], x["clo"], x["chi"], exact[x["band"]][0],
                              exact[x["band"]][1], " nominal" if x["nominal"] else "") for x in lk) or "empty",
        "fails" if rule.search(f_of, n, vdd) is None else "band %d" % rule.search(f_of, n, vdd)["band"]))
    if failed:
        sure = [b for b in exact if all(a <= rule.W_FINE <= h
                                        for a in rule.readings(f_of(b, vlo), n, rule.W_FINE)
                                        for h in rule.readings(f_of(b, vhi), n, rule.W_FINE))]
        log("case %s: the search failed; fine counts read %s" % (name, fine))
        c.check("l6_fail_allowed", not sure, "bands accepted under every reading: %s" % sure)
    else:
        # an accepted pair of possible readings, and its code, among the set's
        ok = (any(x["band"] == band and x["code"] == code for x in lk)
              and clo in rule.readings(f_of(band, vlo), n, rule.W_FINE)
              and chi in rule.readings(f_of(band, vhi), n, rule.W_FINE)
              and clo <= rule.W_FINE <= chi and code == rule.code_from_dcount(chi - clo))
        log("case %s: the RTL read %d, %d and picked band %d code %d; fine counts read %s"
            % (name, clo, chi, band, code, fine))
        c.check("l6_in_lockable", ok, "band %d code %d (counts %d, %d) not in rule.lockable()"
                % (band, code, clo, chi))


def main():
    t0 = time.process_time()
    wdir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    wdir = os.path.abspath(wdir)
    os.makedirs(wdir, exist_ok=True)
    for tool in ("iverilog", "vvp", "yosys"):
        if shutil.which(tool) is None:
            die("%s not on PATH" % tool)

    failures = 0
    misses = []

    # 1. The code table: generated by model/rule.py, unchanged.
    svh = os.path.join(ROOT, "rtl", "pll_codes.svh")
    want = rule.svh()
    have = open(svh).read()
    vals = svh_values(svh)
    ok_svh = (have == want) and vals == rule.code_thresholds()
    if not ok_svh:
        failures += 1
        misses.append("code_table: rtl/pll_codes.svh differs from `python3 model/rule.py svh`")
    env = dict(os.environ, TMPDIR="/tmp")

    # Icarus 13 can't take the unpacked array parameter of rtl/pll_codes.svh, so the simulation
    # reads pll_codetab as Yosys writes it.
    codetab = os.path.join(wdir, "pll_codetab_yosys.v")
    rc, out = run(["yosys", "-q", "-p", "read_slang -I %s %s --top pll_codetab; proc; opt; write_verilog -noattr %s"
                   % (os.path.join(ROOT, "rtl"), os.path.join(ROOT, "rtl", "pll_codetab.sv"), codetab)],
                  wdir, "yosys")
    if rc != 0 or not os.path.exists(codetab):
        log(out)
        die("yosys could not write pll_codetab for Icarus (rc %d)" % rc)

    # 2. Build.
    vvp_file = os.path.join(wdir, "pll_tb.vvp")
    srcs = [os.path.join(ROOT, "rtl", f) for f in RTL] + [codetab] + [os.path.join(ROOT, f) for f in TB]
    rc, out = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", os.path.join(ROOT, "rtl"),
                   "-o", vvp_file] + srcs, wdir, "iverilog")
    if rc != 0:
        log(out)
        die("iverilog failed (rc %d)" % rc)
    for line in out.splitlines():
        log("iverilog: " + line)

    ct_vvp = os.path.join(wdir, "pll_codetab_tb.vvp")
    rc, out = run(["iverilog", "-g2012", "-o", ct_vvp, codetab, os.path.join(ROOT, "tb", "pll_codetab_tb.sv")],
                  wdir, "iverilog")
    if rc != 0:
        log(out)
        die("iverilog failed on pll_codetab_tb (rc %d)" % rc)
    ld_vvp = os.path.join(wdir, "pll_lockdet_tb.vvp")
    rc, out = run(["iverilog", "-g2012", "-Wall", "-o", ld_vvp, os.path.join(ROOT, "rtl", "pll_lockdet.sv"),
                   os.path.join(ROOT, "tb", "pll_lockdet_tb.sv")], wdir, "iverilog")
    if rc != 0:
        log(out)
        die("iverilog failed on pll_lockdet_tb (rc %d)" % rc)

    # 3. Synthesis of pll_ctrl with Yosys.
    ys_log = os.path.join(wdir, "yosys.log")
    rtl_all = [os.path.join(ROOT, "rtl", f) for f in RTL + ["pll_codetab.sv"]]
    script = ("read_slang -I %s %s --top pll_ctrl; synth -top pll_ctrl; stat; check -assert"
              % (os.path.join(ROOT, "rtl"), " ".join(rtl_all)))
    try:
        p = subprocess.run(["yosys", "-l", ys_log, "-p", script], cwd=wdir, env=env,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as e:
        die("yosys can't run: %s" % e)
    ylog = open(ys_log).read() if os.path.exists(ys_log) else p.stdout
    latches = len(re.findall(r"^\s+\d+\s+\$_?DLATCH", ylog, re.M))
    warns = [w for w in re.findall(r"^.*[Ww]arning:.*$", ylog, re.M)
             if "The network is combinational" not in w]  # abc on a purely combinational piece
    synth_ok = p.returncode == 0 and latches == 0 and not warns and "Printing statistics" in ylog
    if not synth_ok:
        failures += 1
        misses.append("synth_pll_ctrl: yosys rc %d, %d latch kinds, %d warnings (%s)"
                      % (p.returncode, latches, len(warns), "; ".join(warns[:3])))
    m = re.search(r"(\d+)\s+cells\n", ylog)
    log("yosys: pll_ctrl synthesised, rc %d, %s cells, %d latch kinds, %d warnings that matter"
        % (p.returncode, m.group(1) if m else "?", latches, len(warns)))

    # 4. Cases.
    cases = 0
    x_outputs = 0
    tabs = {}
    for name, scen, tabname, nsel, opt in CASES:
        if scen == "lockdet":
            # pll_lockdet alone, as the loop model cosimulates it
            log("case %s: pll_lockdet alone, inwin patterns" % name)
            rc, out = run(["vvp", "-n", ld_vvp], wdir, "vvp")
            with open(os.path.join(wdir, "%s.log" % name), "w") as fh:
                fh.write(out)
            if rc != 0 or not re.search(r"^END$", out, re.M) or not re.search(r"^XOUT \d+$", out, re.M):
                log(out[-2000:])
                die("case %s: vvp rc %d, no END or XOUT line: the run can't be read" % (name, rc))
            c = Case(name)
            cases += 1
            x_outputs += int(re.search(r"^XOUT (\d+)$", out, re.M).group(1))
            for mm in re.finditer(r"^CHECK (\S+) (\S+) (PASS|FAIL) ?(.*)$", out, re.M):
                c.check(mm.group(2), mm.group(3) == "PASS", mm.group(4))
            failures += len(c.fails)
            log("case %s: %d checks, %d failed" % (name, c.checks, len(c.fails)))
            if c.fails:
                misses.append("%s: %s" % (name, "; ".join(c.fails)))
            continue
        if scen == "codetab":
            # pll_codetab (through Yosys) for every dcount against model/rule.py
            log("case %s: pll_codetab over dcount 0..4095" % name)
            rc, out = run(["vvp", "-n", ct_vvp], wdir, "vvp")
            with open(os.path.join(wdir, "%s.log" % name), "w") as fh:
                fh.write(out)
            got = {int(a): int(b) for a, b in re.findall(r"^CODE (\d+) (\d+)$", out, re.M)}
            if rc != 0 or not re.search(r"^END$", out, re.M) or len(got) != 4096:
                log(out[-2000:])
                die("case %s: vvp rc %d, %d codes read: the run can't be read" % (name, rc, len(got)))
            c = Case(name)
            cases += 1
            bad = [d for d in range(4096) if got[d] != rule.code_from_dcount(d)]
            c.check("all_dcount", not bad, "%d of 4096 dcounts differ from model/rule.py, first %s"
                    % (len(bad), ", ".join("%d: %d not %d" % (d, got[d], rule.code_from_dcount(d))
                                           for d in bad[:3])))
            failures += len(c.fails)
            log("case %s: %d checks, %d failed" % (name, c.checks, len(c.fails)))
            if c.fails:
                misses.append("%s: %s" % (name, "; ".join(c.fails)))
            continue
        if tabname not in tabs:
            tabs[tabname] = tab_file(tabname, wdir)
        tpath, table = tabs[tabname]
        vdd, vp, rows = table
        n1 = NSEL_N[nsel]
        b1, r1 = expected_band(vdd, vp, rows, n1)
        if opt.get("any_in_set"):
            b1 = -2   # any outcome, checked against rule.lockable() below (L-6)
        if opt.get("fband") == "search":
            if b1 < 0:
                die("case %s: model/rule.py search() finds no band to force on bands_%s" % (name, tabname))
            opt = dict(opt, fband=b1)
        args = ["+case=%s" % scen, "+tab=%s" % tpath, "+nsel=%d" % nsel, "+exp_band=%d" % b1]
        b2 = None
        if "nsel2" in opt:
            b2, _ = expected_band(vdd, vp, rows, NSEL_N[opt["nsel2"]])
            args += ["+nsel2=%d" % opt["nsel2"], "+exp_band2=%d" % b2]
        if "fstep" in opt:
            b2, _ = expected_band(vdd, vp, rows, n1, fscale=opt["fstep"])
            args += ["+fstep=%g" % opt["fstep"], "+exp_band2=%d" % b2]
        if opt.get("exp_n"):
            args += ["+exp_n%d=%d" % (nn, expected_band(vdd, vp, rows, nn)[0]) for nn in (8, 10, 12)]
        for k in ("rfac", "cfac", "lead_ps", "wband", "fband"):
            if k in opt:
                args.append("+%s=%g" % (k, opt[k]))
        gains = None
        if scen == "r4_sweep":
            gpath, gains = r4_gains(table, wdir)
            args.append("+gains=%s" % gpath)
            b1, _ = expected_band(vdd, vp, rows, n1, gscale=gains[0])
            args[3] = "+exp_band=%d" % b1
        log("case %s: %s, bands_%s, N = %d, expected band %d%s" % (
            name, scen, tabname, n1, b1, "" if b2 is None else ", then %d" % b2))
        rc, out = run(["vvp", "-n", vvp_file] + args, wdir, "vvp")
        with open(os.path.join(wdir, "%s.log" % name), "w") as fh:
            fh.write(out)
        if rc != 0 or not re.search(r"^END$", out, re.M):
            log(out[-2000:])
            die("case %s: vvp rc %d, no END line: the run can't be read" % (name, rc))
        c = Case(name)
        cases += 1
        xm = re.search(r"^XOUT (\d+)$", out, re.M)
        if not xm:
            die("case %s: no XOUT line" % name)
        x_outputs += int(xm.group(1))
        for line in out.splitlines():
            mm = re.match(r"^CHECK (\S+) (\S+) (PASS|FAIL) ?(.*)$", line)
            if mm:
                c.check(mm.group(2), mm.group(3) == "PASS", mm.group(4))
            elif (line.startswith("ERROR") or "VVP ERROR" in line or "error" in line.split(":")[0]
                  or (line.startswith("RESULT") and "nan" in line)):
                die("case %s: %s" % (name, line))
        # each search that found a band wrote rule.py's code for its own counts; the counts
        # are those of the model's ring within one edge (the window's phase).
        gain_now = {}
        for mm in re.finditer(r"^RESULT gain (\d+) (\S+)$", out, re.M):
            gain_now[int(mm.group(1))] = float(mm.group(2))
        codes_seen = set()
        for mm in re.finditer(r"^RESULT search (\S+) failed=(\d) band=(\d+) clo=(\d+) chi=(\d+) code=(\d+)$",
                              out, re.M):
            tag, failed, band, clo, chi, code = mm.group(1), int(mm.group(2)), int(mm.group(3)), \
                int(mm.group(4)), int(mm.group(5)), int(mm.group(6))
            if opt.get("any_in_set"):
                fm = re.search(r"^RESULT fine %s (.*)$" % re.escape(tag), out, re.M)
                l6_check(c, name, f_of_table(vdd, vp, rows), n1, vdd, failed, band, clo, chi, code,
                         fm.group(1) if fm else "(no RESULT fine line)")
            if failed:
                continue
            want_code = rule.code_from_dcount(chi - clo)
            c.check("%s_code" % tag, code == want_code,
                    "code %d for dcount %d, model/rule.py %d" % (code, chi - clo, want_code))
            codes_seen.add(code)
            g = gain_now.get(int(tag[1:]), 1.0) if scen == "r4_sweep" else 1.0
            fs = opt.get("fstep", 1.0) if tag == "after_step" else 1.0
            nn = NSEL_N[opt["nsel2"]] if tag == "second" else n1
            mn = re.match(r"n(\d+)_from\d+_", tag)
            if mn:
                nn = int(mn.group(1))
            f_of = f_of_table(vdd, vp, rows, fscale=fs, gscale=g)
            mlo = rule.count(f_of(band, rule.VLO_FRAC * vdd), nn, rule.W_FINE)
            mhi = rule.count(f_of(band, rule.VHI_FRAC * vdd), nn, rule.W_FINE)
            c.check("%s_counts" % tag, abs(clo - mlo) <= 1 and abs(chi - mhi) <= 1,
                    "RTL counts %d, %d; model %d, %d" % (clo, chi, mlo, mhi))
            if tag == "forced":
                log("case %s: forced band %d, RTL counts %d, %d (code %d); model counts %d, %d, code %d"
                    % (name, band, clo, chi, code, mlo, mhi, rule.code_from_dcount(mhi - mlo)))
            if scen == "r4_sweep":
                eb, _ = expected_band(vdd, vp, rows, nn, gscale=g)
                c.check("%s_band_rule" % tag, band == eb, "band %d, model/rule.py %d" % (band, eb))
        if scen == "r4_sweep":
            log("case %s: %d searches, codes written %s" % (name, len(gains), sorted(codes_seen)))
            c.check("sweep_length", len(gain_now) == len(gains),
                    "%d of %d gains run" % (len(gain_now), len(gains)))
        for mm in re.finditer(r"^RESULT (locked|relock_cycles|l10_order\S*|w1_wake|m2_compared|m3_forced) (.*)$",
                              out, re.M):
            log("case %s: %s %s" % (name, mm.group(1), mm.group(2)))
        failures += len(c.fails)
        log("case %s: %d checks, %d failed" % (name, c.checks, len(c.fails)))
        if c.fails:
            misses.append("%s: %s" % (name, "; ".join(c.fails)))

    # Figures: checks failed over every case, the code table and the synthesis; simulation cases
    # run; output bits of pll_ctrl unknown after reset. Each case with a failed check is a miss.
    for mline in misses:
        log("miss: " + mline)
    log("CPU time of the bench and its children: %.1f s" % (
        time.process_time() - t0 + sum(os.times()[2:4])))
    print("failures = %d" % failures)
    print("cases = %d" % cases)
    print("x_outputs = %d" % x_outputs)


if __name__ == "__main__":
    main()

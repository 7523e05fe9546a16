# ===========================================================================
# flow/flow.py: pll_ctrl through ORFS asap7, then sign-off timing
# ===========================================================================
import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
CONFIG = os.path.join(ROOT, "flow", "config.mk")
CORES = 6            # threads of the router (note 156)
BASE = "asap7/pll_ctrl/base"

# One corner loaded a session
STA = r"""
read_db {odb}
foreach f {{{libs}}} {{ read_liberty $f }}
read_spef {spef}
read_sdc {sdc}
proc worst {{kind}} {{
  set w ""
  foreach pe [find_timing_paths -path_delay $kind -group_path_count 1 -sort_by_slack] {{
    set s [$pe slack]
    if {{$w eq "" || $s < $w}} {{ set w $s }}
  }}
  return $w
}}
source {proc}
puts "STA setup_s [worst max]"
puts "STA hold_s [worst min]"
# Endpoints that no check times (the tool prints a count only when there are some)
check_setup -verbose -unconstrained_endpoints
puts "STA checked 1"
# Wake enables: ring_en's flop fires on the rise, pump_en's on the fall
puts "STA ring_en_s [clock_to_output ring_en rise]"
puts "STA pump_en_s [clock_to_output pump_en fall]"
# Slew and load limits (no fanout limit in the kit)
puts "STA drv [expr {{[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]}}]"
# Derate as applied: the worst register path, with and without
set pe [lindex [find_timing_paths -path_delay max -group_path_count 1 -sort_by_slack \
  -from [all_registers -clock_pins] -to [all_registers -data_pins]] 0]
set sp [get_property $pe startpoint]
set ep [get_property $pe endpoint]
set late1 [$pe data_arrival_time]
set early1 [$pe target_clk_delay]
unset_timing_derate
set pe [lindex [find_timing_paths -path_delay max -through $sp -to $ep] 0]
puts "STA late_ratio [expr {{$late1 / [$pe data_arrival_time]}}]"
puts "STA early_ratio [expr {{$early1 / [$pe target_clk_delay]}}]"
"""


def die(msg):
    sys.stderr.write("flow: " + msg + "\n")
    sys.exit(2)


def make(work, args, log):
    cmd = ["make", "-f", os.path.join(FLOW_HOME, "Makefile"), "DESIGN_CONFIG=" + CONFIG,
           "WORK_HOME=" + work, "PLL_ROOT=" + ROOT, "NUM_CORES=%d" % CORES] + args
    with open(log, "w") as f:
        try:
            p = subprocess.run(cmd, cwd=work, stdout=f, stderr=subprocess.STDOUT)
        except OSError as e:
            die("make can't run: %s" % e)
    return p.returncode


def lib_files(work):
    log = os.path.join(work, "libs.log")
    if make(work, ["-s", "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"], log) != 0:
        die("the platform's library lists can't be read (%s)" % log)
    libs = {}
    for line in open(log):
        m = re.match(r"^(SLOW|FAST)_LIB_FILES: (.+)$", line.strip())
        if m:
            libs[m.group(1).lower()] = m.group(2).split()
    if set(libs) != {"slow", "fast"} or not all(libs.values()):
        die("no slow or fast library list in %s" % log)
    return libs


def sta(work, corner, libs):
    res = os.path.join(work, "results", BASE)
    files = {k: os.path.join(res, "6_final." + k) for k in ("odb", "spef", "sdc")}
    for k, f in files.items():
        if not os.path.isfile(f):
            die("the flow wrote no %s" % f)
    tcl = os.path.join(work, "sta_%s.tcl" % corner)
    with open(tcl, "w") as f:
        f.write(STA.format(libs=" ".join(libs), proc=os.path.join(ROOT, "flow", "clock_to_output.tcl"),
                           **files))
    log = os.path.join(work, "sta_%s.log" % corner)
    with open(log, "w") as f:
        p = subprocess.run(["openroad", "-no_init", "-exit", tcl], cwd=work, stdout=f,
                           stderr=subprocess.STDOUT)
    text = open(log).read()
    if p.returncode != 0 or re.search(r"^Error", text, re.M):
        die("sign-off timing at %s failed (%s)" % (corner, log))
    got = dict(re.findall(r"^STA (\w+) (\S+)$", text, re.M))
    if got.get("checked") != "1":
        die("sign-off timing at %s did not check its endpoints (%s)" % (corner, log))
    m = re.search(r"^Warning: There (?:is|are) (\d+) unconstrained endpoints?\.$", text, re.M)
    got["unconstrained"] = m.group(1) if m else "0"
    if m:
        for pin in re.findall(r"^  (\S+)$", text[m.end():text.index("STA checked")], re.M):
            sys.stderr.write("flow: untimed at %s: %s\n" % (corner, pin))
    try:
        return {k: float(got[k]) for k in ("setup_s", "hold_s", "late_ratio", "early_ratio",
                                           "unconstrained", "drv", "ring_en_s", "pump_en_s")}
    except (KeyError, ValueError):
        die("sign-off timing at %s printed no figure it can read (%s)" % (corner, log))


def later(corners, key):
    """The larger of a delay over the library corners: the later edge binds the wake."""
    return max(r[key] for r in corners.values())


def violations(work):
    # Router's DRC and antenna counts
    js = os.path.join(work, "logs", BASE, "5_2_route.json")
    try:
        d = json.load(open(js))
        drc = int(d["detailedroute__route__drc_errors"])
        ant = int(d["detailedroute__antenna__violating__nets"])
    except (OSError, ValueError, KeyError, TypeError):
        die("the router's report %s is missing or lacks its DRC or antenna count" % js)
    rpt = os.path.join(work, "reports", BASE, "5_route_drc.rpt")
    if not os.path.isfile(rpt):
        die("the router wrote no %s" % rpt)
    listed = sum(1 for line in open(rpt) if line.startswith("violation type"))
    return max(drc, listed), ant


def plot(run, out):
    # Routed block, small, for the datasheet
    from PIL import Image
    src = os.path.join(run, "orfs", "reports", BASE, "final_all.webp.png")
    if not os.path.isfile(src):
        die("no routed image in %s" % src)
    im = Image.open(src).convert("RGB").resize((440, 440), Image.LANCZOS).quantize(colors=24)
    im.save(out, optimize=True)


def size(work):
    # Instances and core area, the flow's final report
    js = os.path.join(work, "logs", BASE, "6_report.json")
    try:
        d = json.load(open(js))
        return int(d["finish__design__instance__count"]), float(d["finish__design__core__area"])
    except (OSError, ValueError, KeyError, TypeError):
        die("the final report %s is missing or lacks its instance count or core area" % js)


def main():
    if sys.argv[1:2] == ["plot"]:
        if len(sys.argv) != 4:
            die("usage: flow.py plot RUN_FOLDER OUT.png")
        return plot(sys.argv[2], sys.argv[3])
    work = os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"), "orfs")
    os.makedirs(work, exist_ok=True)
    log = os.path.join(work, "flow.log")
    if make(work, [], log) != 0:
        die("the ORFS flow failed (%s)" % log)
    libs = lib_files(work)
    corners = {c: sta(work, c, libs[c]) for c in ("slow", "fast")}
    drc, ant = violations(work)
    inst, core = size(work)
    for c, r in corners.items():
        print("setup_%s_ns = %.4f" % (c, r["setup_s"] * 1e9))
        print("hold_%s_ns = %.4f" % (c, r["hold_s"] * 1e9))
        print("ring_en_delay_%s_ps = %.1f" % (c, r["ring_en_s"] * 1e12))
        print("pump_en_delay_%s_ps = %.1f" % (c, r["pump_en_s"] * 1e12))
    # STA keeps delays in single precision: 1.0499999 reads 5.000
    derate = min(min((r["late_ratio"] - 1.0) * 100.0, (1.0 - r["early_ratio"]) * 100.0)
                 for r in corners.values())
    print("setup_slack_ns = %.4f" % (min(r["setup_s"] for r in corners.values()) * 1e9))
    print("hold_slack_ns = %.4f" % (min(r["hold_s"] for r in corners.values()) * 1e9))
    print("ring_en_delay_ps = %.1f" % (later(corners, "ring_en_s") * 1e12))
    print("pump_en_delay_ps = %.1f" % (later(corners, "pump_en_s") * 1e12))
    print("unconstrained_endpoints = %d" % max(r["unconstrained"] for r in corners.values()))
    print("drv_violations = %d" % max(r["drv"] for r in corners.values()))
    print("instances = %d" % inst)
    print("core_area_um2 = %.1f" % core)
    print("route_drc = %d" % drc)
    print("antenna_nets = %d" % ant)
    print("violations = %d" % (drc + ant))
    print("derate_pct = %.3f" % derate)


if __name__ == "__main__":
    main()

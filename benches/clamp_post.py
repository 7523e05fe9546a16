# ------------------------------------------------------------
# clamp_post.py: vctrl error when the RTL's clamp wait ends
# ------------------------------------------------------------
import math
import os
import re
import sys

T_REF_NS = 2.0
T0_NS = 2.0      # clamp step in benches/clamp.sp (t0)


def clamp_wait():
    text = open(os.path.join("rtl", "pll_bandsearch.sv")).read()
    m = re.search(r"localparam\s+int\s+unsigned\s+CLAMP_WAIT\s*=\s*(\d+)\s*;", text)
    if not m:
        sys.exit("clamp_post: no CLAMP_WAIT in rtl/pll_bandsearch.sv")
    return int(m.group(1))


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(d, "clamp.txt")
    if not os.path.exists(path):
        sys.exit("clamp_post: %s missing" % path)
    pts = []
    for line in open(path):
        f = line.split()
        if len(f) >= 2:
            try:
                pts.append((float(f[0]) * 1e9, float(f[1])))
            except ValueError:
                continue
    if len(pts) < 10:
        sys.exit("clamp_post: %d points in %s" % (len(pts), path))
    wait_ns = clamp_wait() * T_REF_NS
    t_read = T0_NS + wait_ns
    v0 = [v for t, v in pts if t <= T0_NS][-1]
    vend = pts[-1][1]
    if pts[-1][0] < t_read:
        sys.exit("clamp_post: the run ends at %.1f ns, before the wait's end %.1f ns" % (pts[-1][0], t_read))
    v_read = None
    for (ta, va), (tb, vb) in zip(pts, pts[1:]):
        if ta <= t_read <= tb:
            v_read = va + (vb - va) * (t_read - ta) / (tb - ta) if tb > ta else vb
            break
    # slow time constant (C1 through R, the ladder and the switch): from the error's fall from 10 %
    # to 1 % of the step, after C2's fast part
    def t_err(frac):
        lim = frac * abs(vend - v0)
        for (ta, va), (tb, vb) in zip(pts, pts[1:]):
            if ta >= T0_NS and abs(vend - va) > lim >= abs(vend - vb):
                ea, eb = abs(vend - va), abs(vend - vb)
                return ta + (tb - ta) * (ea - lim) / (ea - eb)
        return None
    t10, t1 = t_err(0.1), t_err(0.01)
    if v_read is None or t10 is None or t1 is None:
        sys.exit("clamp_post: can't read vctrl at %.1f ns or its time constant" % t_read)
    tau = (t1 - t10) / math.log(10.0)
    print("l1_clamp_tau_ns = %.1f" % tau)
    print("l1_clamp_wait_ns = %.1f" % wait_ns)
    print("l1_clamp_settle_mv = %.4g" % (abs(vend - v_read) * 1e3))
    print("l1_clamp_wait_tau = %.3f" % (wait_ns / tau))


if __name__ == "__main__":
    main()

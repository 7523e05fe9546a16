# ---------------------------------------------------------------------------------------------------
# cpdump_post.py: worst cases of the dump-buffer burst deck
# ---------------------------------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

BURST_PS = 600.0    # the deck's phase step
CASES = ["v%dc%d%s" % (v, c, s) for v in (25, 45) for c in (10, 15) for s in "fr"]
NAMES = ["q_ss", "q_b1", "q_b10", "q_a1", "q_a2", "exc_mv", "above_mv", "below_mv"]

text = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text(errors="replace")
val = {}
for m in re.finditer(r"(?m)^(\w+) = (\S+)\s*$", text):
    try:
        val[m.group(1)] = float(m.group(2))
    except ValueError:
        pass
missing = ["%s_%s" % (n, c) for c in CASES for n in NAMES if "%s_%s" % (n, c) not in val]
if missing:
    sys.exit("cpdump_post: the deck printed no %s" % ", ".join(missing[:4]))

rec, rec2, droop, exc, out = [], [], [], [], []
for c in CASES:
    g = {n: val["%s_%s" % (n, c)] for n in NAMES}
    # leg current x 600 ps: the burst's first cycle less the steady charge
    step = abs(g["q_b1"] - g["q_ss"])
    if step <= 0:
        sys.exit("cpdump_post: %s: no burst charge" % c)
    # charge off its steady value, as phase error at this leg current (ps)
    rec.append(abs(g["q_a1"] - g["q_ss"]) / step * BURST_PS)
    rec2.append(abs(g["q_a2"] - g["q_ss"]) / step * BURST_PS)
    droop.append(abs((g["q_b10"] - g["q_ss"]) / (g["q_b1"] - g["q_ss"]) - 1) * 100)
    exc.append(g["exc_mv"])
    out.append(max(g["above_mv"], g["below_mv"]))

# the legs' currents: code 15 is 16 units, code 10 is 11 (a bias cell or pump off its state fails here)
for v in (25, 45):
    for s in "fr":
        r = (val["q_b1_v%dc15%s" % (v, s)] - val["q_ss_v%dc15%s" % (v, s)]) / \
            (val["q_b1_v%dc10%s" % (v, s)] - val["q_ss_v%dc10%s" % (v, s)])
        if abs(r / (16 / 11) - 1) > 0.1:
            sys.exit("cpdump_post: v%d %s: burst charge of code 15 over code 10 is %.3f, not 16/11" % (v, s, r))

print("recover_ps = %.4f" % max(rec))
print("recover2_ps = %.4f" % max(rec2))
print("burst_droop_pct = %.3f" % max(droop))
print("dump_exc_mv = %.2f" % max(exc))
print("dump_out_mv = %.2f" % max(out))

# ------------------------------------------------------------
# power_test.py: tests of bench power's pump meter
# ------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pllsim  # noqa: E402
import power  # noqa: E402

failures = 0


def check(name, ok):
    global failures
    print("%s %s" % ("ok  " if ok else "FAIL", name))
    failures += 0 if ok else 1


def raises(text):
    try:
        power.metered_core(text)
    except pllsim.SimError:
        return True
    return False


# the project's core: one pump, its vdd pin on the meter, nothing else moved
core = (ROOT / "spice" / "pll_core.spice").read_text()
out = power.metered_core(core)
lines = out.splitlines()
pump = [k for k, line in enumerate(lines) if line.startswith("xcp ")]
check("one pump instance", len(pump) == 1)
check("pump on vdd_cp", lines[pump[0]].split()[:3] == ["xcp", "vdd_cp", "vss"])
check("meter follows it", lines[pump[0] + 1] == "vcp_meter vdd vdd_cp 0")
check("other blocks stay on vdd",
      all(line.split()[1] == "vdd" for line in lines if line[:1] == "x" and not line.startswith("xcp ")))
check("one line more", len(lines) == len(core.splitlines()) + 1)

# a core without the pump, with two, or with the pump's pins swapped must fail
no_pump = "\n".join(line for line in core.splitlines() if not line.startswith("xcp "))
check("missing pump fails", raises(no_pump))
two = core.replace("xcp vdd vss", "xcp vdd vss up dn icp0 icp1 icp2 icp3 pump_en ibias vctrl pll_cp\nxcp vdd vss", 1)
check("two pumps fail", raises(two))
check("garbled pump line fails", raises(core.replace("xcp vdd vss", "xcp vss vdd", 1)))

sys.exit(1 if failures else 0)

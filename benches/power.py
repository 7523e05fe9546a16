"""Bench power: supply power of the analog core at 6 GHz, the output buffer loaded with 20 fF.

It finds its own 6 GHz band and vctrl on transistors (benches/ringtune.py; benches share no
results), then runs the whole core (spice/pll_core.spice) with the reference at 500 MHz, N = 12, the
pump enabled and vctrl held by an ideal source at the 6 GHz value (the loop in lock, less the
filter's ripple). power_mw is vdd times the mean vdd current over 10 reference cycles of that
operating point; the ideal vctrl source, the bench's sources and the reference's buffer (the kit's
BUFx4 on its own supply) are not counted (they are not on vdd).

The same run then enters standby as pll_ctrl drives it: pump_en and obuf_en fall at once, ring_en and
div_rst_n four reference edges later; bias_en, band, code and nsel stay, the clamp stays off and the
reference keeps running. standby_mw is the same mean over 10 reference cycles from 12 cycles after
the ring stops. The pump's own share (cp_mw, standby_cp_mw) is read through a 0 V meter in its vdd
pin, in the bench's own copy of pll_core.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pllsim  # noqa: E402
import ringtune  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_TARGET = 6e9
T_MEAS0, T_MEAS1 = 20e-9, 40e-9    # after wake and start-up; 10 reference cycles
T_STANDBY = 41e-9                  # standby request, mid-cycle: pump_en and obuf_en fall
T_STOP = 48.5e-9                   # ring_en and div_rst_n fall on the fourth reference edge after it
T_STBY0, T_STBY1 = 72.5e-9, 92.5e-9


def metered_core(text):
    """pll_core's text with the pump's vdd pin on its own net through a 0 V meter (vcp_meter)."""
    lines = text.splitlines()
    hits = [k for k, line in enumerate(lines) if line.split()[:3] == ["xcp", "vdd", "vss"]]
    if len(hits) != 1:
        raise pllsim.SimError("power: %d pump instances 'xcp vdd vss' in pll_core, not 1" % len(hits))
    k = hits[0]
    lines[k] = lines[k].replace("xcp vdd vss", "xcp vdd_cp vss", 1)
    lines.insert(k + 1, "vcp_meter vdd vdd_cp 0")
    return "\n".join(lines) + "\n"


def bench(corner):
    band, vc, kvco = ringtune.tune(corner, F_TARGET, name="power_tune")
    vdd = corner.vdd
    b = ["%g" % (vdd if (band >> i) & 1 else 0.0) for i in range(4)]
    core = metered_core((ROOT / "spice" / "pll_core.spice").read_text())
    ns = lambda t: "%gn" % (t * 1e9)
    body = f"""
{core}
.options method=trap
* vdd ramps from 0 in 100 ps and the run starts from zero (uic): the bias starts up as on power-up
vdd vdd 0 pwl(0 0 100p {{vdd}})
* ref through the kit's BUFx4 on its own supply (the board's buffer is not the IP's power)
.include {ROOT / 'spice' / 'pll_refbuf.spice'}
vddref vddref 0 pwl(0 0 100p {{vdd}})
vref refin 0 pulse(0 {{vdd}} 0.465n 50p 50p 0.95n 2n)
xrefbuf vddref 0 refin ref pll_refbuf
vbias bias_en 0 pwl(0 0 100p {{vdd}})
* wake, then standby in pll_ctrl's order
vrst div_rst_n 0 pwl(0 0 0.2n 0 0.21n {{vdd}} {ns(T_STOP)} {{vdd}} {ns(T_STOP + 10e-12)} 0)
vring ring_en 0 pwl(0 0 2.5n 0 2.51n {{vdd}} {ns(T_STOP)} {{vdd}} {ns(T_STOP + 10e-12)} 0)
vpump pump_en 0 pwl(0 0 3.5n 0 3.51n {{vdd}} {ns(T_STANDBY)} {{vdd}} {ns(T_STANDBY + 10e-12)} 0)
vob obuf_en 0 pwl(0 {{vdd}} {ns(T_STANDBY)} {{vdd}} {ns(T_STANDBY + 10e-12)} 0)
vb0 band0 0 dc {b[0]}
vb1 band1 0 dc {b[1]}
vb2 band2 0 dc {b[2]}
vb3 band3 0 dc {b[3]}
* pump code 3 (20 uA), the design point's code
vc0 icp0 0 dc {{vdd}}
vc1 icp1 0 dc {{vdd}}
vc2 icp2 0 dc 0
vc3 icp3 0 dc 0
vn0 nsel0 0 dc 0
vn1 nsel1 0 dc {{vdd}}
vk0 clamp0 0 dc 0
vk1 clamp1 0 dc 0
vhold vctrl 0 dc {vc:.6g}
xcore vdd 0 ref bias_en pump_en ring_en div_rst_n obuf_en band0 band1 band2 band3
+ icp0 icp1 icp2 icp3 nsel0 nsel1 clamp0 clamp1 vctrl up dn inwin fdiv vco clkout pll_core
cload clkout 0 20f
.control
set noaskquit
tran 1p {ns(T_STBY1)} 0 3.3p uic
meas tran iavg avg i(vdd) from={ns(T_MEAS0)} to={ns(T_MEAS1)}
meas tran icp avg i(v.xcore.vcp_meter) from={ns(T_MEAS0)} to={ns(T_MEAS1)}
meas tran fdr trig v(fdiv) val={vdd / 2:g} rise=5 targ v(fdiv) val={vdd / 2:g} rise=15
meas tran fvco trig v(vco) val={vdd / 2:g} rise=60 targ v(vco) val={vdd / 2:g} rise=180
meas tran istby avg i(vdd) from={ns(T_STBY0)} to={ns(T_STBY1)}
meas tran icp_stby avg i(v.xcore.vcp_meter) from={ns(T_STBY0)} to={ns(T_STBY1)}
meas tran vco_pp_stby pp v(vco) from={ns(T_STBY0)} to={ns(T_STBY1)}
print iavg icp fdr fvco istby icp_stby vco_pp_stby
.endc
"""
    v, _ = pllsim.run(corner, "power", body,
                      need=["iavg", "icp", "fdr", "fvco", "istby", "icp_stby", "vco_pp_stby"])
    f_vco = 120 / v["fvco"]
    pllsim.log("power %s: band %d vctrl %.4f V, ring %.4f GHz in the core, fdiv period %.4f ns"
               % (corner.name, band, vc, f_vco / 1e9, v["fdr"] / 10 * 1e9))
    pllsim.log("power %s: the ring node swings %.4f V over the standby window" % (corner.name, v["vco_pp_stby"]))
    if v["vco_pp_stby"] > 0.1 * vdd:
        raise pllsim.SimError("power: the ring still runs in standby (%.3f V peak to peak)" % v["vco_pp_stby"])
    # i(vdd) is the current into the source's + node: the supply delivers -i(vdd).
    pllsim.figure("power_mw", -v["iavg"] * vdd * 1e3)
    pllsim.figure("f_vco_ghz", f_vco / 1e9)
    pllsim.figure("cp_mw", v["icp"] * vdd * 1e3)
    pllsim.figure("standby_mw", -v["istby"] * vdd * 1e3)
    pllsim.figure("standby_cp_mw", v["icp_stby"] * vdd * 1e3)


if __name__ == "__main__":
    pllsim.main(bench)

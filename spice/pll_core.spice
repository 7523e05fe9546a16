* pll_core: the analog core of the core clock PLL, every leaf cell as transistors (cells/*.sch).
* Ports: rails; the 500 MHz reference; the controls that the logic (pll_ctrl) drives, registered on the
* reference; and the nets the logic and the benches read (up, dn, inwin, fdiv, vctrl, clkout).
* Every net between blocks carries 1 fF x wire of wire load, here, in the level that owns it.
.subckt pll_core vdd vss ref bias_en pump_en ring_en div_rst_n obuf_en
+ band0 band1 band2 band3 icp0 icp1 icp2 icp3 nsel0 nsel1 clamp0 clamp1
+ vctrl up dn inwin fdiv vco clkout
xbias vdd vss bias_en ibias vlo vmid vhi pll_bias
xpfd vdd vss ref fdiv pump_en up dn pll_pfd
xcp vdd vss up dn icp0 icp1 icp2 icp3 pump_en ibias vctrl pll_cp
xlf vdd vss vctrl vlo vmid vhi clamp0 clamp1 pll_lf
xvco vdd vss vctrl band0 band1 band2 band3 ring_en vco pll_vco
xdiv2 vdd vss vco div_rst_n d2 pll_div2
xdiv vdd vss d2 nsel0 nsel1 div_rst_n fdiv pll_div456
xlw vdd vss ref up dn inwin pll_lockwin
xob vdd vss vco obuf_en clkout pll_obuf
* pll_ctrl's clock root on fdiv (spice/pll_clkroot.spice)
xclkroot vdd vss fdiv pll_clkroot
* wire loads of the nets between blocks (clkout's 20 fF load belongs to the bench)
cw_ref ref vss {1f*wire}
cw_ibias ibias vss {1f*wire}
cw_vlo vlo vss {1f*wire}
cw_vmid vmid vss {1f*wire}
cw_vhi vhi vss {1f*wire}
cw_up up vss {1f*wire}
cw_dn dn vss {1f*wire}
cw_vctrl vctrl vss {1f*wire}
cw_vco vco vss {1f*wire}
cw_d2 d2 vss {1f*wire}
cw_fdiv fdiv vss {1f*wire}
cw_inwin inwin vss {1f*wire}
cw_clkout clkout vss {1f*wire}
* the logic's controls are nets between blocks too
cw_bias_en bias_en vss {1f*wire}
cw_pump_en pump_en vss {1f*wire}
cw_ring_en ring_en vss {1f*wire}
cw_div_rst_n div_rst_n vss {1f*wire}
cw_obuf_en obuf_en vss {1f*wire}
cw_band0 band0 vss {1f*wire}
cw_band1 band1 vss {1f*wire}
cw_band2 band2 vss {1f*wire}
cw_band3 band3 vss {1f*wire}
cw_icp0 icp0 vss {1f*wire}
cw_icp1 icp1 vss {1f*wire}
cw_icp2 icp2 vss {1f*wire}
cw_icp3 icp3 vss {1f*wire}
cw_nsel0 nsel0 vss {1f*wire}
cw_nsel1 nsel1 vss {1f*wire}
cw_clamp0 clamp0 vss {1f*wire}
cw_clamp1 clamp1 vss {1f*wire}
.ends pll_core

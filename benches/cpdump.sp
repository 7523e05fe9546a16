* ------------------------------------------------------------
* cpdump.sp: pump dump buffer under one-sided pulse bursts
* ------------------------------------------------------------
* Review L-2 (docs/notes/145); blocks and wire loads as in spice/pll_core.spice
* codes fixed: 10 (highest any corner picks, ss), 15 (top code)
* fb: 3 cycles in phase, 10 shifted by -lead x 600 ps, then in phase
* cycle k: t0 + k tper - 0.9 ns, one period long

.param vc = 0.45 lead = 1 b0 = 0 b2 = 0
.param tper = 2n t0 = 1n ten = 0.3n tr = 10p

.options method=trap rshunt=1e9 gminsteps=0 chgtol=1e-18 trtol=2

Vdd vdd 0 {vdd}
Vss vss 0 0
* ref, and fb as three sources in series (each a train that ends before the next starts)
Vref ref 0 pulse(0 {vdd} {t0} {tr} {tr} {tper/2 - tr} {tper})
Vfa fb fb1 pulse(0 {vdd} {t0} {tr} {tr} {tper/2 - tr} {tper} 3)
Vfb fb1 fb2 pulse(0 {vdd} {t0 + 3*tper - lead*0.6n} {tr} {tr} {tper/2 - tr} {tper} 10)
Vfc fb2 0 pulse(0 {vdd} {t0 + 13*tper} {tr} {tr} {tper/2 - tr} {tper})
* detector out of reset, inputs low; pump and bias always on
Ven pen 0 pwl(0 0 {ten} 0 {ten + tr} {vdd})
Vpump pump_en 0 {vdd}
Vbias bias_en 0 {vdd}
* pump code: bits 1 and 3 set (10), bits 0 and 2 by parameter (15)
Vc0 icp0 0 {vdd*b0}
Vc1 icp1 0 {vdd}
Vc2 icp2 0 {vdd*b2}
Vc3 icp3 0 {vdd}
* vctrl held: 100 pF to the source (as pfdcp)
Vout iouts 0 {vc}
R_io iouts vctrl 1meg
C_hold vctrl iouts 100p

xbias vdd vss bias_en ibias vlo vmid vhi pll_bias
xpfd vdd vss ref fb pen up dn pll_pfd
xcp vdd vss up dn icp0 icp1 icp2 icp3 pump_en ibias vctrl pll_cp

* wire loads of the nets between blocks
cw_ref ref vss {1f*wire}
cw_fb fb vss {1f*wire}
cw_ibias ibias vss {1f*wire}
cw_vlo vlo vss {1f*wire}
cw_vmid vmid vss {1f*wire}
cw_vhi vhi vss {1f*wire}
cw_up up vss {1f*wire}
cw_dn dn vss {1f*wire}
cw_vctrl vctrl vss {1f*wire}
cw_pen pen vss {1f*wire}
cw_pump_en pump_en vss {1f*wire}
cw_bias_en bias_en vss {1f*wire}
cw_icp0 icp0 vss {1f*wire}
cw_icp1 icp1 vss {1f*wire}
cw_icp2 icp2 vss {1f*wire}
cw_icp3 icp3 vss {1f*wire}

.control
set wr_singlescale
* cycle borders: T0 + k T - 0.9 ns
let t0 = 1e-9
let tp = 2e-9
let tb = t0 - 0.9e-9
let tstop = tb + 16 * tp
foreach vcase 25 45
  foreach ccase 10 15
    foreach scase 1 -1
      if $vcase = 25
        alterparam vc = 0.25
      else
        alterparam vc = 0.45
      end
      if $ccase = 10
        alterparam b0 = 0
        alterparam b2 = 0
      else
        alterparam b0 = 1
        alterparam b2 = 1
      end
      alterparam lead = $scase
      if $scase = 1
        set sg = f
      else
        set sg = r
      end
      reset
      tran 0.5p $&tstop 0 5p
      * the dump node: its largest distance from vctrl, and beyond each end of the window
      let dv = v(xcp.vbuf) - v(vctrl)
      let exc = 1e3 * vecmax(abs(dv))
      meas tran vbmax max v(xcp.vbuf)
      meas tran vbmin min v(xcp.vbuf)
      let hi = 1e3 * (vbmax - 0.45)
      let lo = 1e3 * (0.25 - vbmin)
      * charge per cycle into the pump's output (fC, up positive): k = 2 steady, 3 and 12 the burst's
      * first and last, 13 and 14 the first two after it
      foreach k 2 3 12 13 14
        let ta = tb + $k * tp
        let tz = ta + tp
        meas tran qi integ i(Vout) from=$&ta to=$&tz
        let q{$k} = 1e15 * qi
      end
      set tag = v{$vcase}c{$ccase}{$sg}
      echo q_ss_{$tag} = $&q2
      echo q_b1_{$tag} = $&q3
      echo q_b10_{$tag} = $&q12
      echo q_a1_{$tag} = $&q13
      echo q_a2_{$tag} = $&q14
      echo exc_mv_{$tag} = $&exc
      echo above_mv_{$tag} = $&hi
      echo below_mv_{$tag} = $&lo
      wrdata cpdump_{$tag}.dat dv i(Vout)
      destroy all
    end
  end
end
.endc

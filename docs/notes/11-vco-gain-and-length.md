# 11 Oscillator: V-to-I gain too high, ring too slow at ss with L = 40 nm

First sizing (3 fins slvt on vctrl, 1 fin rvt fixed current) gave at tt f(0.45)/f(0.25) = 1.40 to 1.47
and K_vco at the bands that lock 5 and 6 GHz of 10.2 and 11.1 GHz/V (target 3 to 8), from the first run of
the ring bench at tt (about 19:25 UTC; that sizing is no longer in the tree). Cause: the slvt device on vctrl
works near threshold at 0.25 V, so its current grows about 8 times across the window and dominates
the fixed part. Fix: 2 fins. The ratio then holds at ss (least 1.29) and K falls to 7.4 to 10.5 GHz/V
at tt (run of 19:45 UTC): still above 8 at tt, ff and ss_cold; fewer fins would take the ss
ratio under 1.2, since the slvt gain shrinks at 125 C and grows at -40 C.

Earlier exploration with all ring and mirror devices at L = 40 nm (2 x minimum) put the top band at ss
at 4.7 to 5.9 GHz: 6 GHz was out of reach. Ring, header, footer and mirror devices are at 30 nm;
the vctrl device and the fixed-current device stay at 40 nm.

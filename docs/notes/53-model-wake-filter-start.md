# 53: the transistor wake drew 47 uA from the held vctrl in standby

**Seen.** First run of the model's wake stage (model/blocks.py `wake()`, the whole core at tt, band 12,
pump code 7, vctrl held at 0.345 V by a source; scratch run 02:25 UTC): the charge into vctrl read
+88 fC in every one of the ten reference cycles, before pump_en as well as after it, falling slowly
(-50 uA in the first 2 ns, -44 uA at 28 ns) with +-80 uA ripple once the ring ran.

**Cause.** Two faults of the deck. The run starts from zero (uic, vdd ramped) and only vctrl was held,
so pll_lf's C1 started at 0 V and charged through R from the source (0.345 V / 7 kOhm = 49 uA,
R C1 = 84 ns): the source fed the filter, not the pump. And the charge was taken as -i(vhold), the
wrong sign: ngspice's current of a source enters its + node, so the current that the blocks push into
vctrl is +i(vhold) (as in the pump's DC stage, where up gives +20 uA).

**Fix.** The wake deck sets `.ic v(xcore.xlf.vr)` to the held vctrl (as bench `loop` does), and the
charge per cycle is the integral of +i(vhold). The ripple that starts with the ring, before pump_en,
stays in each cycle's sum; the wake stage logs every cycle's charge, held cycles included.

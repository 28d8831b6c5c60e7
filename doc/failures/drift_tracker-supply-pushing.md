# Supply pushing at ss_hot with the rebuilt tracker

## Cause
The blocks bench at ss_hot on commit c148df0 measured supply_pushing at 0.666 %/% (band 0, low tap, -0.666 %/%), against the specification's 0.25 %/% and 0.168 %/% for the earlier tracker. The pushing is negative and largest at the low bands, where isum is smallest, so a fixed current that rises with vdd is taken out of isum. A scratch DC deck at ss_hot with vdd raised by 1 % and vdd - vdrift held, as the oscillator bench's pushing points hold it, shows the path: the net correction falls by 7.4 µA per 1 % of supply, because I_sink rises by 1.14 %/%. Half of that is the reference, whose core copies are single 42 nm devices with their drains one PMOS Vsg below vdd, so they follow it (+0.56 %/%). The rest is the feed, whose drain sits on the sink diodes with only 90 mV of Vsd at ss_hot, so that it runs at the edge of saturation in weak inversion, and the sink, whose drain sits on isum and moves with it.

## Fix
Each group of core copies (six for the reference, four for gm1's bias) shares one cascode at vbn, at the density of bias_gen's Nncascode2, so the copies' drains sit at bias_gen's middle node (0.143 V at ss_hot) instead of following vdd. The cascode needs headroom under the reference diodes, so they are eight times wider (96 fins) with 73 mV on their resistors at tt instead of 0.15 V, which lifts ref_diode from 0.16 to 0.40 V at ss_hot. The lower Vsg also gives the feed its headroom. With the sink diodes at half their former density, the feed keeps 0.19 V of Vsd at ss_hot and 0.25 V at ss_cold. The feed then carries twice its former current (five times a reference diode), and the sink is ten times its diodes, so that the sink filter's 5 pF charges twice as fast at start-up and the reference reaches the sink at half the former gain. gm1's tail resistors are 4.6 MOhm instead of 5.3 MOhm, because the cascoded copies carry about 8 % less than the plain ones did.

A longer sink or feed (168 nm at the same density) was tried first and changed the sink's share by under 0.02 %/%, so the lengths stay at 84 nm. A filter capacitor of 2 pF, with the feed at its former current, brought the start-up at ss_hot to 197 ns, but it raised the tracker's noise share at tt from 0.492 to 0.633 ps, so the capacitor stays at 5 pF.

| Corner | Net correction per 1 % of vdd, before (µA) | After (µA) | I_sink per 1 % of vdd, after |
|---|---|---|---|
| tt | -1.77 | -0.37 | +0.135 % |
| ss_hot | -7.37 | -0.59 | +0.203 % |
| ss_cold | -0.98 | -0.27 | +0.142 % |
| ff_cold | -0.97 | -0.56 | +0.141 % |
| ff_hot | -4.77 | -0.54 | +0.137 % |

At ss_hot what is left comes from bias_gen's own core current (+0.06 %/%), the feed (+0.09 %/%) and the sink (+0.06 %/%).

## Runs
`signoff sim signoff/txclk.toml blocks --corner ss_hot` on commit c148df0 for the failure, and the same bench at tt, where supply_pushing was met at 0.117 %/% (band 0). The supply steps come from a scratch DC deck of the tracker on its bias chain at band 0 (`build/s3/push.py`, not committed) at every corner, on the netlists of commits 1601dd6 and 89df344. The blocks bench was not run again on the fix, so supply_pushing itself is not yet measured with it.

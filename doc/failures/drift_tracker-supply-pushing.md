# Supply pushing at ss_hot with the rebuilt tracker

## Cause
The blocks bench at ss_hot on commit c148df0 measured supply_pushing at 0.666 %/% (band 0, low tap, -0.666 %/%), against the specification's 0.25 %/% and 0.168 %/% for the earlier tracker. The pushing is negative and largest at the low bands, where isum is smallest, so a fixed current that rises with vdd is taken out of isum. A scratch DC deck at ss_hot with vdd raised by 1 % and vdd - vdrift held, as the oscillator bench's pushing points hold it, shows the path: the net correction falls by 7.4 µA per 1 % of supply, because I_sink rises by 1.14 %/%. Half of that is the reference, whose core copies are single 42 nm devices with their drains one PMOS Vsg below vdd, so they follow it (+0.56 %/%), and the rest is the feed and the sink, whose drain sits on isum and moves with it. bias_gen's own core device has a cascode against exactly this, and the earlier tracker had self-cascodes for the same reason (failure note on the sink current following the supply).

## Fix
Not done. A cascode on the core copies' drains, like bias_gen's Nncascode2 with its gate on vbn, shared by each group of copies, and a cascode or a longer device for the sink would hold their currents still. The tracking, blocks and loop figures in the plan changes are from the netlist without it, and supply_pushing must be run again at every corner after it.

## Runs
`signoff sim signoff/txclk.toml blocks --corner ss_hot` on commit c148df0, and the same bench at tt, where supply_pushing was met at 0.117 %/% (band 0). `build/scratch/push.py` (not committed) on the same netlist for the supply step.

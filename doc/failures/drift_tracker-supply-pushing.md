# Supply pushing at ss_hot with the rebuilt tracker

## Cause
The blocks bench at ss_hot on commit c148df0 measured supply_pushing at 0.666 %/% (band 0, low tap, -0.666 %/%), against the specification's 0.25 %/% and 0.168 %/% for the earlier tracker. The pushing is negative and largest at the low bands, where isum is smallest, so a fixed current that rises with vdd is taken out of isum. The likely path is the sink's reference: the core copies are single 42 nm devices whose drains sit one PMOS Vsg below vdd and follow it, so their current, and I_sink with it, rises with the supply. bias_gen's own core device has a cascode against exactly this, and the earlier tracker had self-cascodes for the same reason (failure note on the sink current following the supply). This path was not isolated in a separate run.

## Fix
Not done. A cascode on the core copies' drains, like bias_gen's Nncascode2 with its gate on vbn, shared by each group of copies (two devices), would hold their drains still. The tracking, blocks and loop figures in the plan changes are from the netlist without it, and supply_pushing must be run again at every corner after it.

## Runs
`signoff sim signoff/txclk.toml blocks --corner ss_hot` on commit c148df0, and the same bench at tt, where supply_pushing was met at 0.117 %/% (band 0).

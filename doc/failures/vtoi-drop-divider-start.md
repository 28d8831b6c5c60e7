# vtoi's drain reference delays the start by hundreds of ns

## Cause
vtoi's regulated pass drain first took its reference from a vbn copy through a 4.7 kOhm resistor, and the chain part of the blocks bench put bias_gen at 1.0 ps of the estimate at tt, because vbn's noise reached isum through that reference and the pass device's output conductance. A divider of vdd with 10 pF to vdd replaced it, but its 37 kOhm and 10 pF made a 370 ns time constant. The start-up run from a supply ramp began with the drop at vdd and the pass device out of saturation, so the ring ran 9 % fast at 100 ns and was still 3 % fast at 290 ns, and the run never settled.

## Fix
The divider is 4.7 kOhm over 17.3 kOhm with 2 pF to vdd, about 7 ns. Its 7.8 nV/rtHz reaches isum through the pass device's output conductance at about 1e-9 of isum, and the ring then settles at the band's frequency about 85 ns after pll_en at tt.

## Runs
The blocks bench at tt, and the bench's own start-up deck from that run with its control cut to one transient of 200 to 300 ns on the first and the fixed cells.

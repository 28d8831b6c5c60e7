# First divider period short after reset

## Cause
In the first in-lock run on transistors at tt, the divider gave two edges 1 ns apart after div_rst fell, and vctrl then fell 85 mV in ten reference cycles. prog_div clears its count synchronously and needs at least five clock edges while rst is high, but div_rst also held div2_tspc, which stopped prog_div's clock for the whole reset. The count was left where the operating point put it.

## Fix
div2_tspc's rst is tied to vss in `spice/txclk_pll.sp`, so the half-rate clock runs through the reset and prog_div's clear takes effect. In the open-loop run at tt the edges after the release then came every 4 ns from the first. The in-lock check now counts exactly one feedback edge in each reference period.

## Runs
Shown by `make loop` at tt at commit 81d16be. The open-loop check of the fix was a hand-edited deck of that commit, and the fix is in commit 5c6d32d, whose in-lock run at tt counted one edge in every period.

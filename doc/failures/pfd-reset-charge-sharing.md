# Reset release lifts the floating flip-flop node

## Cause
In the first cut the reset PMOS sat between the clock PMOS and up_x. While the clock was high the middle node up_m stayed at vdd, and when reset ended it shared its charge with the floating up_x, which then sat at about 170 mV at tt and 177 mV at ss_hot for the rest of the high clock phase. The output held, but up_n3 was left partly on against up_p3, and that margin shrinks at slow corners.

## Fix
The reset PMOS now connects to vdd and the clock PMOS connects to up_x, so the clock device isolates up_x from the middle node when reset ends. In the pfd transient bench (250 MHz aligned inputs, 1 ps step), which showed the fault at tt, ff_hot, ff_cold and ss_hot, up_x now stays within 45 mV of vss at all five corners.

## Runs
Shown and fixed in the block's own bench deck, run by hand on the working tree before commit b54c2fc, which holds the fixed block. That deck is not in the repository.

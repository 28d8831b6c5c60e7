# Force amplifier offset at the low level

## Cause
With a 2-fin NMOS mirror under the PMOS input pair, the mirror drains sat about 0.25 V above ground while the pair source followed the low tap (0.142 V at tt) up by only one Vsg. At ff_hot the pair was left with about 50 mV across it and fell out of saturation, and the DC force bench put vctrl 2.8 mV above 0.29 of vdd. With that fixed, the corner run still showed 1.05 mV at ss_hot on the low level, because the output PMOS runs at a larger Vsd than its diode there and sources more than its ratio.

## Fix
The mirror was widened to 6 fins per side, which drops its gate voltage by about 40 mV, and the output NMOS was scaled with it. The output NMOS was then set 4 % above the 40 times mirror ratio (250 fins), which centers the systematic offset over the window. The DC force bench then gave 0.58 mV at ss_hot and 0.10 mV at tt on the low level.

## Runs
Shown and fixed in the block's own bench deck, run by hand on the working tree before commit b54c2fc, which holds the fixed block. That deck is not in the repository.

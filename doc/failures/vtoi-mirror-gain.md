# vtoi output mirror gain rises with vctrl

## Cause
The pass device drain sits at vctrl while the output device drain sits at the isum node (about 0.34 V at tt), so the output mirror ratio grows as vctrl rises. The first sizing (pass and output devices at 64 fins and l=84n, R of 6.25k) gave 168 uS at the window middle, a 171 uS chord with a -2.8 uA intercept and 1.9 % bow in the tt DC sweep. Longer channels at 64 fins (126n and 168n) made it worse in the same sweep, because the devices then run closer to Vdsat at the window top.

## Fix
The pass and output devices were widened to 128 fins at l=84n, which lowers the current density and brings the bow to 1.3 % at tt. The sense resistor was raised to 6.54k so that gv at the window middle comes back to 160 uS. The intercept of about -2.3 uA remains and is a property of the topology.

## Runs
Shown and fixed in the block's own bench deck, run by hand on the working tree before commit b54c2fc, which holds the fixed block. That deck is not in the repository.

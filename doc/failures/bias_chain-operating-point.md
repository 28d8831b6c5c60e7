# Bias chain operating point lost at ss_cold

## Cause
With the regulated drains, a fresh operating point at ss_cold, band 7, isum held at 0.43 V and vctrl at 0.45 V failed after gmin and source stepping, although the deck's DC sweep of vctrl from 0.20 V now reaches the same point at every step. The same fresh operating point also failed at the start of a sweep (vctrl 0.20 V, vdd at 1.01 times nominal) once abstol was tightened to 1e-14. Separately, the default reltol of 1e-3 left about 0.1 % of step-to-step noise on a swept isum, which is twice the sensitivity that the deck measures, and one tt point (band 0, isum following from 0.43 V, vctrl 0.33 V) read 0.10 %/% where the tightened deck gives 0.015 %/%.

## Fix
The deck measures each case with a DC sweep of vctrl from 0.20 to 0.45 V and reads the three taps from it, and it runs with reltol 1e-6, vntol 1e-9 and abstol 1e-12. The swept isum is then smooth. Adding 0 V step sources in series with the band and vctrl sources, for the deck's transient steps, lost the operating point again at three ff_cold cases, and a `.nodeset` of vbn at 0.28 V brought every point at all five corners back. Benches that find their operating point from scratch with this chain in place (the oscillator bench and the start-up run) can meet the same loss at ss_cold, and a sweep or a nearby starting point is the workaround.

## Runs
`bench/oscillator/bias_chain.sp` at ss_cold and tt. The failed operating point came from the deck's first form (commit 479e688, one operating point per tap) run on the regulated blocks in the working tree before commit 2b94457. The noisy sweep came from the swept deck without tolerance options, also in the working tree before commit 2b94457, at tt. The abstol failure came from the deck of commit 8e7fe15 with the vbn probe added, in the working tree before commit 3705b0a. The ff_cold losses came from the deck with the step sources in the working tree after commit 228eda8. Every point at every corner converged with the deck of commit f18fec0 and with the deck of commit cb9ccbf, which adds the steps and the nodeset.

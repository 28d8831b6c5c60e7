# Oscillator point finds no operating point by source stepping

## Cause
The oscillator points find their operating point by source stepping alone (`gminsteps=0 noopiter`), because it takes a third of the iterations of gmin stepping. At ss_cold, band 11 at the high tap and 1.01 of vdd, source stepping fails, and the transient operating point that ngspice tries last stops with "Transient op failed, timestep too small". The error line failed the whole blocks bench at ss_cold. The point fails the same way when it runs alone, so it does not depend on the points before it.

## Fix
A point whose operating point fails is reported without a period. The retry reruns it, with the other supply point of its bias, at half the step and with ngspice's whole operating point sequence, gmin stepping included. Every other error line, and any error line in the retry run, still fails the bench. In the retry the point counted 4.7242 GHz and its nominal partner 4.7166 GHz, which is 0.05 % above the 4.7141 GHz that the nominal point counted at 3 ps in the failed run.

## Runs
The blocks bench at ss_cold on commit 148d4cd stopped on the error line. The two points alone, through `Oscillator.measure` at ss_cold on commit c84a6d0's oscillator code with a 4 ps step cap, lost the 1.01 vdd point in the first run and counted both in the retry. The driver of that run is a scratch file and is not in the repository. The oscillator part of the blocks bench at ss_cold on commit bff34fc, run by the same driver, lost the same point in its first run and counted it in the retry, so all 96 points were measured (fmin_ghz 1.1715, fmax_ghz 5.5591, supply_pushing 0.2036).

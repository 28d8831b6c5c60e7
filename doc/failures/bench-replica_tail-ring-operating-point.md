# Replica tail part finds no operating point with the ring's mismatch

## Cause
The replica tail part reads operating points of the whole oscillator over 20 mismatch seeds. With the closed ring, ss_cold seed 6 found no operating point at band 15 and the low tap with either solver, with source or gmin stepping, and a DC sweep of vctrl from the high tap stopped at 0.377 V. The same run with the delay cell's mismatch set to zero converged, so the failure lies in the ring's balanced point, an equilibrium of a loop gain near a thousand whose offsets the mismatch sets. Opening the ring after its fourth stage, with the first stage at the common level of the fourth stage's outputs, failed at seed 2 and the low tap of band 0 instead. KLU with source stepping missed most seeds at ss_cold as well, and every miss cost about 15 s of CPU, so the part's first version took 394 s at ss_cold.

## Fix
The part's deck redefines the ring so that each stage takes the common level of its own outputs at both inputs. Every tail still sits on vtail and every load on vbp, and the amplifier's inputs sit at sense whichever state the ring is in, so the amplifier's operating point is that of the closed ring (the two gave the same vtail, isum, vbp and amplifier tail node to 0.1 uV at ss_cold seed 2, band 0, both taps). Each run tries source stepping on the default solver first and gmin stepping on KLU second. Every seed at every corner then converged on the first attempt, in 16 to 25 s of CPU a corner, with the bias chain of that commit. With the drift tracker in the chain some seeds at ss_cold miss a point on the first attempt again (note Replica tail part spends its CPU on failed operating point attempts).

## Runs
The part's deck at ss_cold with the closed ring, the opened ring and the self-biased stages, and single-point copies of the seed 2 and seed 6 runs, on the working tree before the commit that adds the part. The copies are not in the repository.

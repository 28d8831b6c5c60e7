# Ring silent for tens of ns after a supply ramp

## Cause
In a 20 ns run that ramped vdd from zero in 10 ns, the ring did not oscillate and vbp sat at 0.51 to 0.55 V. The follower that drives vbp slews its 1 pF decoupling capacitor to vdd with only isum/16 (about 14 uA at tt), so vbp comes down at about 6 mV/ns. Until it reaches the replica's low level, the loads are nearly pure diodes and the stage gain is under one.

## Fix
No circuit change: vbp reaches its level within about 35 ns, well inside the sequencer's 64-cycle bias wait of 256 ns. The loop benches start from the DC operating point, where vbp is already settled. A start-up run of the whole loop from a supply ramp is left for the blocks bench.

## Runs
Shown by a ring deck with an ideal isum at tt, run by hand on the working tree before commit b54c2fc. That deck is not in the repository.

# band_dac steps go backwards when each bit is one device

## Cause
The first cut built each band bit as a single mirror of 16, 32, 64 and 128 fins. Each instance draws one Vth offset of 10 mV sigma whatever its size, and the unit mirror runs at gm/Id of 24 /V at the vbn density, so the bit 3 device alone carries a current error of about 24 % of 128 uA. The step from band 7 to band 8 went negative in 5 of 10 seeds (2, 3, 6, 9 and 10), and only 4 seeds were monotonic over all 16 codes.

## Fix
Every unit of bits 1 to 3 is now its own 16-fin instance on the shared bit drain, so the offsets within a bit average and the error at the band 7 to 8 step falls by a factor of about 2.4. The step from band 7 to band 8 is now positive in all 10 seeds at tt and at ss_cold (smallest 4.7 uA at tt), and 9 of 10 seeds are monotonic over all codes. Seed 2 still steps back at band 3 to 4 by 9 % of a step at tt, which the averaging alone cannot remove at this mismatch level.

## Run
The mismatch loop ran at tt with mismatch=1 and seeds 1 to 10, sweeping all 16 codes by DC operating points with the bench of 4 uA into a 4-fin reference diode and the 64-fin replica diode with 50 uA on isum.

## Runs
Shown and fixed in the block's own bench deck, run by hand on the working tree before commit b54c2fc, which holds the fixed block. That deck is not in the repository.

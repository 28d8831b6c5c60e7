# Start-up run took a half-started ring for a settled one

## Cause
At ff_cold the ring runs steadily at about 0.77 GHz for the first 35 ns after pll_en rises, while the bias chain is still coming up, and only then climbs to band 7's 4.24 GHz. The start-up criterion asked only that the last 20 periods lie within 1 % of their own mean, so the run stopped at once with a start-up time of 0 ns, stepped the band at 30 ns into a bias that was still starting, and measured 36.8 ns for the band step, which failed the bench against the sequencer's 32 ns wait.

## Fix
Every phase of the run must also settle within 3 % of the frequency that the oscillator points measured for its band and tap. The 20-period window then cannot close on the slow steady state, and a ring that settles at the wrong frequency fails the bench.

## Runs
Blocks bench at ff_cold, commit 148d4cd: bias_startup_ns 0.00 and band_settle_ns 36.79, bench failed. The start-up run alone at ff_cold with the fix, on that run's tuning table: start-up 63.2 ns (4.2402 GHz against 4.212 GHz from the points, 0.7 % apart), band 7 to 8 in 10.9 ns.

# Start-up run settles on the disabled ring's wiggle

## Cause
Before the bias starts, clkp - clkn carries a steady wiggle of a few millivolts that crosses zero (±4 mV at 0.77 GHz at ff_cold, ±6 mV at 0.59 GHz at tt). At ff_cold its periods stayed within 1 % for 20 periods, so the start-up phase reported 0.00 ns at 0.7663 GHz and stepped the band at 30 ns, while the ring started near 45 ns. The band step then carried the whole start-up, took 36.8 ns against the sequencer's 32 ns, and failed the bench.

## Fix
The start-up run counts a rising crossing only after clkp - clkn has been below -0.1 V since the last counted one. The control block's scan and the Python check of the settling time use the same rule. The running ring swings about ±0.35 V, so every one of its crossings counts. The oscillator points keep the plain crossings, because they start at full swing. Every phase must also settle within 3 % of the frequency that the oscillator points measured for its band and tap, so a ring that settles steadily at any other frequency fails the bench instead of passing as started.

## Runs
The blocks bench at ff_cold on commit 148d4cd printed bias_startup_ns 0.00 and band_settle_ns 36.79 and failed. The start-up run alone at ff_cold on commit bff34fc, with the tuning table of that failed run, gave a start-up of 63.13 ns and a band step of 10.43 ns. The oscillator part at ss_cold on the same commit gave 93.15 ns and 7.48 ns, and the blocks bench at tt gave 69.67 ns and 6.17 ns. The driver of the ff_cold and ss_cold runs is a scratch file and is not in the repository. The frequency rule alone, on commit 551a218 at ff_cold with the same tuning table, gave 63.2 ns at 4.2402 GHz against 4.212 GHz from the points, 0.7 % apart, and a band step of 10.9 ns.

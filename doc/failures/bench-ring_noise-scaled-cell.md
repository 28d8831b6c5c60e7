# Ring noise part fails on a scaled delay cell

## Cause
Three settings of the ring noise part hold for the first delay cell and not for one scaled by k.

The period run takes Newton's default reltol, and the kick run 1e-5. For the first cell the two periods agree to 0.14 % (249.33 ps against 249.68 ps at band 8 and 0.3286 V, over 20 ns). At k = 4 they differ by 0.7 % (249.42 ps against 251.20 ps at 0.3136 V), so the kicks, planned from the period run, slip by about 0.007 of a period each period. At k = 8 a kick's window lost its crossings ("kick 0 at 2.4179 ns has 3 settled crossings before it and 1 after it").

The kicks start after 9 periods, while the bias still relaxes from the operating point. The capacitors on vbp and vtail and the replica_bias follower keep their size, so the charge that the ring's gate-drain capacitances move into them at the start grows with k. Over the first 40 periods vbp rises 1.3 mV at k = 8 and 0.18 mV for the first cell, and the period still drifts by 0.005 ps a period at the 30th. With the period taken at 1e-5, the timing residual rose from 0.035 mrad (first cell) to 0.133 mrad at k = 4 and 8, and the first doubled kick came out 8.7 % and 8.4 % from linear against the 5 % limit.

The kick charges are fixed (0.06 fC at outp, 0.04 fC at the tail), so at k = 4 they move the phase a quarter as far against the same residual. With the fixed charges and both other settings unchanged, k = 4 came out 17.7 % from linear.

## Fix
The part now runs its period run at the kick run's options, lets the ring settle for 20 periods before the kicks, and scales both kick charges by the delay cell's tail fins against the first cell's 160 (`kick_charges`). On the fourfold cell at tt (band 7, 0.375 V) the largest doubled kick then came out 1.29 % from linear, and the part took 64 s of CPU against 77 s for the first cell in the last CI run, because the larger cell's runs take fewer steps. With the fixed charges, the same cell stopped with the tail's largest shift at 9.1 times the run's timing residual, and with the scaled charges alone at 7.9 % from linear.

Note that the oscillator bench also runs at the default reltol, so its tuning table reads the eightfold ring higher than a run at 1e-5 would. At k = 4 that is 0.7 % at band 8.

## Runs
The first runs: `bench/noise/ring_noise.py 8 0.3286` and the scratch driver at tt, in the corner folder of the last blocks run with cells.spice pointed at scratch copies of the delay cell, and 20 ns period runs of the part's own period deck at both reltol values. None of the scratch files is in the repository.

The fix: the part through a scratch driver at tt on the fourfold cell, and then the blocks bench at tt (`signoff sim signoff/txclk.toml blocks --corner tt`).

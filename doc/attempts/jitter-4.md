# Jitter, attempt 4: replica_bias's tail resistor

## Change
replica_bias's Rtail, between the regulated reference gate and vtail, went from 2 kOhm to 250 Ohm, and Ctail on vtail from 0.5 pF to 4 pF, and in a second trial to 125 Ohm and 8 pF. The pole that keeps the ring's kickback off the reference gate stays at 1 ns (about 160 MHz at res_scale and cap_scale 1), and no DC current flows in Rtail, so vtail and every tuning point are unchanged. The chain part's ring gain points injected 0.8 uA into vtail instead of 0.2 uA, because vtail then moves a quarter as far for the same current.

## Reason
The jitter budget of the blocks bench at tt (N = 16, band 8, vctrl 0.3286 V, trim 4) gave 18.34 ps in all, and replica_bias was its largest source at 12.81 ps. Its per-device shares at 1 MHz, referred to isum, put Rtail's thermal noise first (14.4 pA/rtHz of the replica's total), ahead of each regulation amplifier device (about 12 pA/rtHz). Rtail's noise voltage, sqrt(4kTR) = 5.8 nV/rtHz at 2 kOhm, sits on vtail below the pole and moves every tail at once, at 40.7 GHz/V of ring gain in vtail.

## Result
The chain part of the blocks bench (bench/noise/chain_noise.py) at each corner's lock point, through that corner's own loop after trim, from the schematic with the corner's earlier model parameters. The figures are estimates.

| Corner | Lock point | replica_bias before | replica_bias after | Chain before | Chain after |
|---|---|---|---|---|---|
| tt | band 8, 0.3286 V | 12.81 ps | 6.93 ps | 17.80 ps | 14.12 ps |
| ss_hot | band 9, 0.3005 V | 11.34 ps | 6.62 ps | 16.58 ps | 13.60 ps |
| ff_cold | band 6, 0.3490 V | 13.98 ps | 6.74 ps | 18.11 ps | 12.62 ps |

The before column of ss_hot and ff_cold is through the tt loop and the after column through each corner's own loop, so only the tt row compares like with like. The ring's gains came out as before (40.65 GHz/V in vtail and -15.36 GHz/V in vbp at tt), and the isum path through them agrees with Kvco / G within 2.6 % at the three corners. On the figures alone the whole budget at tt would fall from 18.3 ps to about 14.8 ps, still far above the specification's 4 ps.

Not kept, because the blocks bench's start-up run fails with either filter:

| Filter | Disabled operating point of the start-up run | Start-up at band 7, middle tap |
|---|---|---|
| 2 kOhm, 0.5 pF (the design) | converges at all five corners | 69.7 ns at tt |
| 250 Ohm, 4 pF | fails at tt (gmin and source stepping), converges at the other four | not reached at tt |
| 125 Ohm, 8 pF | converges at all five corners, at wire_scale 1 and 2 | no crossing within 210 ns at tt and ss_cold, 18 at ff_hot |
| 500 Ohm, 2 pF | converges at all five corners | not run |
| 1 kOhm, 1 pF | converges at tt | not run |

With the stiffer vtail the ring, started from the balanced bias point with the PLL's enable, did not build up its swing within the start-up run's 210 ns, which the eightfold delay cell of attempt 5 also showed on the 4 pF filter. The start-up from balance therefore depends on vtail's filter, and the ring's small-signal gain at its balanced point was not measured. The filter is back at 2 kOhm and 0.5 pF, and the margin of the ring's start-up is on the pending list.

## Deck
`bench/noise/chain_noise.sp` with the cells of the working tree after commit 98da6c0, run at tt, ss_hot and ff_cold through chain_noise.chain_part. The start-up checks are the blocks bench's start-up deck at tt (commit 7d2e0e3), with its control block cut to the operating point for the middle column, with each corner's header swapped in, and with the header's wire_scale at 2.0 for the 125 Ohm row.

## CPU
About 30 s of CPU a corner for the chain part, a few seconds for each operating point, and about 200 s for each start-up transient.

# Jitter, attempt 4: replica_bias's tail resistor

## Change
replica_bias's Rtail, between the regulated reference gate and vtail, went from 2 kOhm to 250 Ohm, and Ctail on vtail from 0.5 pF to 4 pF. The pole that keeps the ring's kickback off the reference gate stays at 1 ns (about 160 MHz at res_scale and cap_scale 1), and no DC current flows in Rtail, so vtail and every tuning point are unchanged. The blocks bench's ring gain points inject 0.8 uA into vtail instead of 0.2 uA, because vtail now moves a quarter as far for the same current.

## Reason
The jitter budget of the blocks bench at tt (N = 16, band 8, vctrl 0.3286 V, trim 4) gave 18.34 ps in all, and replica_bias was its largest source at 12.81 ps. Its per-device shares at 1 MHz, referred to isum, put Rtail's thermal noise first (14.4 pA/rtHz of the replica's total), ahead of each regulation amplifier device (about 12 pA/rtHz). Rtail's noise voltage, sqrt(4kTR) = 5.8 nV/rtHz at 2 kOhm, sits on vtail below the pole and moves every tail at once, at 40.7 GHz/V of ring gain in vtail.

## Result
The chain part of the blocks bench (bench/chain_noise.py) at each corner's lock point, through that corner's own loop after trim, from the schematic with the corner's earlier model parameters. The figures are estimates.

| Corner | Lock point | replica_bias before | replica_bias after | Chain before | Chain after |
|---|---|---|---|---|---|
| tt | band 8, 0.3286 V | 12.81 ps | 6.93 ps | 17.80 ps | 14.12 ps |
| ss_hot | band 9, 0.3005 V | 11.34 ps | 6.62 ps | 16.58 ps | 13.60 ps |
| ff_cold | band 6, 0.3490 V | 13.98 ps | 6.74 ps | 18.11 ps | 12.62 ps |

The before column of ss_hot and ff_cold is through the tt loop and the after column through each corner's own loop, so only the tt row compares like with like. The ring's gains came out as before (40.65 GHz/V in vtail and -15.36 GHz/V in vbp at tt), and the isum path through them agrees with Kvco / G within 2.6 % at the three corners. Kept: the whole budget at tt falls from 18.3 ps to about 14.8 ps, still far above the specification's 4 ps. The remaining sources are the chain's shared devices (vtoi 8.8 ps, band_dac 6.1 ps, bias_gen 6.0 ps, replica_bias's amplifiers 6.9 ps) and the ring's own white noise (4.1 ps).

## Deck
`bench/chain_noise.sp` with the cells of the working tree after commit 98da6c0, run at tt, ss_hot and ff_cold through chain_noise.chain_part. The rows of every bench at every corner with this change are in the sign-off run and the wire-load run that follow it.

## CPU
About 30 s of CPU a corner for the chain part.

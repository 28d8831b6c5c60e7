# Jitter, attempt 5: the ring's own phase noise

The ring's own 1/f^2 phase noise goes as kT over the charge that a stage moves each cycle. If every device of the delay cell and its load capacitors are made k times as large, the tail current grows by k through the tail's fins at the same vtail, the stage delay stays where it was, and the noise falls as 1/k. The current density does not change, so the replica stage in replica_bias still sets the symmetric-load point for the larger cell. The trials below are recorded in the order in which they were run. The eightfold cell was the best of them, and it is not merged into the design, for the reasons under Decision.

## Measurement
Every figure is an estimate from simulated sensitivities and device noise, at tt, band 8, from the schematic. The ring part of the noise budget was run in the corner folder of the last blocks run at tt, with its cells.spice pointed at a scratch copy of the delay cell (and, for the third attempt, of replica_bias). Its two sources were then taken through the tt loop of that run (Icp 12.003 uA, R 3.33 kOhm, C1 57.0 pF, C2 3.9 pF, Kvco 7.384 GHz/V, N = 16) and integrated from 10 kHz to 100 MHz at 4 GHz.

The ring noise part as it stands fails on a scaled cell, as described in the failure note on the ring noise part and scaled cells. The figures below therefore come from a scratch driver that imports the part and changes three of its settings: the period run takes the kick run's reltol of 1e-5, the ring settles for 40 periods instead of 9, and the kick charges are multiplied by k. The first line of the table is the part itself on the first cell, for comparison. Each attempt's control voltage was chosen to put the ring near 4.0 GHz.

## Attempt 1: cell four times as large
### Change
Every fin count of the delay cell (pair 1280, tail 640, loads 320) and both load capacitors (80 fF) were multiplied by 4.

### Reason
A fourfold cell is the cheaper of the two obvious points, at about 3.5 mW of ring power at tt.

### Result
The 1/f^2 part fell by 5.9 dB and the ring's jitter to 2.03 ps. That is above the 1.5 ps that the ring may take beside the isum chain, so this attempt is not used.

## Attempt 2: cell eight times as large
### Change
Every fin count of the delay cell (pair 2560, tail 1280, loads 640) and both load capacitors (160 fF) were multiplied by 8. ring.sp and replica_bias are unchanged.

### Reason
The ring's white share had to come from 4.1 ps to about 1.5 ps, a factor of 7.5 in noise power.

### Result
The 1/f^2 part fell by 9.0 dB against the first cell in the same driver, which is the 1/k of the method to within 0.1 dB, and the ring's jitter came to 1.41 ps. Gamma_rms at stage 1's outp and the swing stayed within 1 % of the first cell's.

The ring's power grew by 6.1 mW at tt. The analog power of the closed loop is 7.740 mW against 1.621 mW with the first cell, within the specification's 20 mW for the whole design.

The netlist test that requires replica_bias's replica stage to equal the delay cell device for device fails with this cell, because the replica stays at the first cell's sizes. The replica need not change for the bias, since it runs at the same current density. Either the test is changed to compare the two at a common ratio of 8, or the replica is made eight times as large, which would cost about another 1.5 mW at tt, because its tail would then carry 20 isum. Neither is done here.

This attempt is kept for its noise. On replica_bias with the 4 pF vtail filter the ring does not start in the blocks bench's start-up run, as described below, so it cannot be signed off until that is resolved.

## Attempt 3: larger swing at the same current
### Change
The four load devices were halved to 40 fins, in the delay cell and in a scratch copy of replica_bias's replica stage, so that the replica holds the new symmetric-load point. The load capacitors went to 16.8 fF to bring the ring back near 4 GHz. The tail and pair were left at their first-cell sizes.

### Reason
A load at twice the current density has a larger gate drive and so a lower gm over current, and the swing grows with it.

### Result
The swing grew from 328 mV to 372 mV, but the capacitance fell with the frequency held, so q_max grew by only 1.2 %, and Gamma_rms rose from 0.446 to 0.485. The 1/f^2 part came out within 0.01 dB of the first cell's. The common source node fell from 350 mV to 320 mV. This lever buys nothing, and it would need a change to replica_bias. It is not used.

## Attempt 4: denser pair
### Change
The pair went from 320 to 160 fins (one fin per tail fin) at the first-cell size, and the load capacitors from 20 fF to 26.1 fF to hold 4 GHz. replica_bias was not changed in this scratch run, although its replica pair would have to follow.

### Reason
The pair's gate is a large part of each node's capacitance, and a pair further from weak inversion switches over a narrower input range.

### Result
Gamma_rms fell from 0.446 to 0.423 and the tail's from 0.038 to 0.022, and the 1/f^2 part fell by 0.43 dB, so the ring's jitter fell by 5 % (3.80 ps against 3.99 ps). The common source node fell from 350 mV to 329 mV, which takes Vds from the tails, and the first loop's supply pushing record shows that the tails' current then follows the supply. The gain is small against that risk, so the change is not used.

## Results
| Cell | vctrl (V) | Frequency (GHz) | Gamma_rms, outp | q_max, outp (fC) | Swing (mV) | L at 1 MHz (dBc/Hz) | White (ps) | Flicker (ps) | Ring (ps) | Linearity (%) | Residual (mrad) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| first cell, part as it stands | 0.3286 | 4.0061 | 0.460 | 12.44 | 327.8 | -81.36 | 4.103 | 0.273 | 4.112 | 3.66 | 0.0352 |
| first cell | 0.3286 | 4.0052 | 0.446 | 12.46 | 328.0 | -81.61 | 3.991 | 0.256 | 3.999 | 1.27 | 0.0097 |
| attempt 1, k = 4 | 0.3160 | 3.9994 | 0.453 | 48.48 | 326.2 | -87.51 | 2.023 | 0.125 | 2.027 | 3.68 | 0.0223 |
| attempt 2, k = 8 | 0.3170 | 4.0219 | 0.443 | 96.66 | 326.2 | -90.63 | 1.411 | 0.085 | 1.414 | 2.12 | 0.0133 |
| attempt 3, loads at 40 fins | 0.3246 | 4.0060 | 0.485 | 12.61 | 372.4 | -81.60 | 3.995 | 0.279 | 4.005 | 2.62 | 0.0233 |
| attempt 4, pair at 160 fins | 0.3286 | 4.0061 | 0.423 | 12.25 | 327.3 | -82.04 | 3.794 | 0.267 | 3.804 | 2.02 | 0.0078 |

The wire and buffer loads on a ring node (1 fF of wire and about 0.26 fF of buffer coupling) are about 3 % of the first cell's 38 fF and under 0.5 % of the eightfold cell's 296 fF. They carry no noise of their own, and taking them off would not lower the noise.

## Benches with the eightfold cell
The blocks and loop benches were run at tt with `signoff sim`. In the blocks bench the divider part stopped the run, because the divider bench drives its tap stage through a fixed 2 kOhm, as the failure note on the divider and edge noise benches describes. No row of that run was printed. The blocks bench was then run in scratch copies of the repository with the same cells and with three bench changes: 250 Ohm in place of that 2 kOhm in the divider and edge noise decks, and the three ring noise settings above. The second scratch copy was taken before the ring's sources were added to the jitter estimate, so its budget (17.878 ps) holds every share but the ring's. A third scratch copy was taken after the merge that added them and that set replica_bias's Rtail to 250 Ohm and Ctail to 4 pF. In that copy the ring did not start within the start-up run. The differential output stayed under 1.5 mV peak to peak from the enable at 2 ns to the band step at 210 ns, and the ring started only after the band step. The bench then stopped with "label finish not found", so its rows were not printed. The failure note on the eightfold cell's start-up describes this. The table below is from the runs on the earlier replica_bias.

| Row | First cell (last blocks and loop runs) | Eightfold cell | Run |
|---|---|---|---|
| fmin_ghz | 1.5192 | 1.5564 | blocks, working tree |
| fmax_ghz | 6.5723 | 6.7708 | blocks, working tree |
| band_overlap_pct | 78.51 | 78.53 | blocks, working tree |
| supply_pushing | 0.1261 | 0.1185 | blocks, working tree |
| bias_startup_ns | 69.62 | 83.19 | blocks, working tree |
| band_settle_ns | 6.12 | 6.85 | blocks, working tree |
| divider_errors | 0 | 14 | blocks, working tree |
| divider_errors | | 0 | blocks, scratch copy with 250 Ohm |
| loop_bw_mhz | 4.2596 | 4.3292 | blocks, scratch copy |
| phase_margin_deg | 61.265 | 61.322 | blocks, scratch copy |
| lock_time_us | 5.5140 | 5.5140 | blocks, scratch copy |
| spur_dbc | -86.07 | -87.73 | blocks, scratch copy |
| duty_pct | 48.634 | 48.572 | blocks, scratch copy |
| static_phase_error_ps | 7.94 | 8.05 | loop, working tree |
| model_error_pct | 6.42 | 6.40 | loop, working tree |
| locked | 1 | 1 | loop, working tree |
| power_mw | 1.621 | 7.740 | loop, working tree |

The second scratch copy's jitter budget gave 17.878 ps without the ring's sources (replica_bias 12.840 ps, vtoi 8.825, bias_gen 6.099, band_dac 6.079, the filter and force 1.624, the rest under 0.3). With the ring's 1.414 ps added in quadrature it comes to 17.93 ps, against 18.341 ps in the last blocks run with the first cell.

The loop bench was run again at tt on the merged tree with the 4 pF filter. It met every row it prints: locked 1, static phase error 8.72 ps, model agreement 6.46 %, power 7.693 mW. Its calibration picked band 7, trim 5, 0.343 V and 7.181 GHz/V.

At N = 16 the model's calibration on the earlier replica_bias picks band 8 and trim 4 as before, with the lock at 0.3151 V and 7.712 GHz/V. The loop bench's divider run at 4 GHz, with the 2 kOhm drive, gave a delay of 137.9 ps against about 114 ps with 250 Ohm.

## Runs and CPU
| Run | CPU (s) |
|---|---|
| ring noise part as it stands, first cell | 105.3 |
| ring noise part as it stands, k = 4 (failed on linearity) | about 105 |
| scratch driver, kicks times k only, k = 4 and k = 8 (failed on linearity and on a lost crossing) | about 85 each |
| scratch driver, kicks times k and the period at 1e-5, k = 4 and k = 8 (failed on linearity) | about 110 each |
| scratch driver, all three settings, first cell, k = 4, k = 8 | 176.2, 175.3, 173.1 |
| scratch driver, attempts 3 and 4 | 166.2, 100.1 |
| period runs to trim the load capacitors of attempts 3 and 4 | 13.6 to 21.5 each |
| 20 ns period runs at two reltol values, first cell and k = 4 | 65 to 72 each |
| blocks bench at tt, working tree | 513 |
| loop bench at tt, working tree | 826 |
| loop bench at tt, merged tree (a first try ended on an outside SIGTERM during the whole-loop transistor run) | 859 |
| blocks bench at tt, first scratch copy (stopped in the edge noise deck) | 645 |
| blocks bench at tt, second scratch copy | 532 |
| blocks bench at tt, third scratch copy (stopped in the start-up run) | about 600 |
| disabled operating point of the start-up deck, five corners | a few seconds each |
| start-up deck with the first cell on the 4 pF filter (lost its operating point) | 7.7 |

No bench was run at another corner. Only the disabled operating point was checked there.

## Decision
The eightfold cell is not merged. The isum chain's shared devices give 17.8 ps of the estimate at tt (attempt 4 was not kept), so taking the ring's own share from 4.1 ps to 1.4 ps moves the total from 18.3 ps to about 17.9 ps, for 6.1 mW more at tt. On the stiffer vtail filter of attempt 4 the eightfold ring also did not start in the blocks bench's start-up run, and the bench changes that the cell needs (the divider decks' source resistance, the ring noise part's kick charges, settling and tolerance) are not made. The cell is worth its power only once the chain's share is under about 3 ps.

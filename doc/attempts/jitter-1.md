# Jitter, attempt 1: the isum chain and the tail reference scaled eightfold

## Change
Every device that carries isum or sets it was widened eightfold at its former length and density, each resistor in them was divided by eight and the compensation capacitor of each scaled loop multiplied by eight:

- band_dac: the 21 units (16 to 128 fins), the five cascodes, the drain regulator (Rdrop 2.5k to 312.5 Ohm, drop sink, boost amplifier, follower, Cboost 400 fF to 3.2 pF).
- vtoi: the pass device and its cascode, the unit diode and the driver, Rsense (5.875k to 734.375 Ohm), the I_f sink (19 to 152 fins) and the drain regulator as in band_dac. The force amplifier kept its former size (attempt 2).
- bias_gen: the vbn core (50 to 400 uA in each branch, Rcore 1.21k to 151.25 Ohm) with its start-up pull-down Nnstart1 and its clamp Nnoff1. The pump bias branch (vbn_pump) is unchanged.
- replica_bias: the tail reference Nref (64 to 512 fins) and the disabled-state sink Noff_isum (16 to 128 fins).

Each ring tail now copies 0.3125 isum instead of 2.5 isum, so the tail currents, vtail and the tuning are those of the former design. The band switches in band_dac were widened from 2 to 64 fins and their pull-ups with them. Two changes to the start-up of the scaled core were needed and are recorded in the failure notes on the scaled bias core.

## Reason
The chain's `.noise` at the tt lock point (band 8, vctrl 0.3286 V, isum held at 0.37 V) gave 50.4 nV/rtHz referred to vctrl at 1 MHz, 372 Hz/rtHz of frequency noise at the measured 7.384 GHz/V, and 12.5 ps through the tt loop. The shares at 1 MHz were spread over the whole chain.

| Group at 1 MHz, tt | Devices | Share of the noise power |
|---|---|---|
| vtoi pass device, I_f sink, Rsense | Npass, Nfixed, Rsense | 35 % |
| vbn core | Nncore1, Npcore1, Npcore2, Rcore, Nncore2 | 24 % |
| band_dac units | 21 units | 15 % |
| drain regulators | vtoi and band_dac | 14 % |
| force amplifier | Nin, Nfb, Nload, Nload_out | 9 % |
| band switch | Nswitch_3 | 3 % |

Nearly every one of these devices runs in weak or moderate inversion at 0.6 to 1 uA per fin (gm/I of 13 to 34 /V), so each carries the largest current noise its current allows. The chain's noise also reaches the ring through a mirror that multiplies it. The chain's 131 uA feeds a 64-fin reference, and each of the four tails copies 2.5 times that, so the ring draws ten times the chain current while its relative noise is the chain's. Widening the chain and the reference together lowers every relative current noise by the square root of the scale at unchanged bias points, and it lowers the reference device's own noise in replica_bias the same way. The units alone set a floor that no change upstream of vunit can move, 19.3 nV/rtHz at 1 MHz at the former size, which is 4.8 ps through the tt loop.

## Result
The chain's `.noise` at each corner's lock point, from the schematic. The jitter is the chain's frequency noise taken as S_phi = S_f / f^2 of the free-running oscillator, through the high-pass of the tt loop (Icp 12.003 uA, R 3.33 kOhm, C1 57.0 pF, C2 3.9 pF, N 16) and integrated from 10 kHz to 100 MHz at 4 GHz. It is an estimate, and it holds the chain alone.

| Corner | Lock point | Design | vctrl-referred at 100 kHz / 1 MHz (nV/rtHz) | Frequency noise at 100 kHz / 1 MHz (Hz/rtHz) | Chain jitter (ps) |
|---|---|---|---|---|---|
| tt | band 8, 0.3286 V, 7.384 GHz/V | former | 57.5 / 50.4 | 425 / 372 | 12.54 |
| tt | | attempt 1 | 24.9 / 22.8 | 184 / 169 | 5.69 |
| ss_hot | band 9, 0.3005 V, 6.702 GHz/V | former | 66.7 / 56.3 | 447 / 377 | 12.76 |
| ss_hot | | attempt 1 | 29.9 / 26.9 | 201 / 180 | 6.09 |
| ss_cold | band 12, 0.3092 V, 8.399 GHz/V | former | 57.7 / 48.7 | 485 / 409 | 13.75 |
| ss_cold | | attempt 1 | 24.6 / 21.9 | 207 / 184 | 6.20 |
| ff_cold | band 6, 0.3490 V, 7.810 GHz/V | former | 48.6 / 43.9 | 380 / 343 | 11.55 |
| ff_cold | | attempt 1 | 20.8 / 19.4 | 162 / 151 | 5.11 |
| ff_hot | band 3, 0.3481 V, 5.995 GHz/V | former | 58.5 / 53.2 | 351 / 319 | 10.78 |
| ff_hot | | attempt 1 | 25.9 / 24.3 | 155 / 146 | 4.93 |

At tt the scaled chain draws 2.352 mA besides the 1.046 mA of isum, 2.38 mW in all against 0.31 mW before, so the attempt costs 2.07 mW at tt. The force amplifier is now the largest group at 1 MHz (Nin and Nfb 7.9 nV/rtHz each, Nload and Nload_out 7.5 and 7.4), ahead of the pass device (8.9), the vbn core (7.7 together) and the I_f sink (4.3). The worst corner is ss_cold at 6.2 ps, so the aim of 2.5 ps is not reached and the chain alone is above the specification's 4 ps.

The scale was chosen from scratch runs at tt in which the force amplifier's current and Cdrive were scaled as well, with its input pair and the band switches at their former size. They show the cost of each step.

| Scale | Chain and isum at tt (mA) | Chain jitter at tt (ps) |
|---|---|---|
| 1 | 0.448 | 12.54 |
| 4 | 1.76 | 6.41 |
| 8 | 3.51 | 4.64 |
| 12 | 5.25 | 3.84 |
| 16 | 7.00 | 3.42 |

The jitter falls as the square root of the current, so 2.5 ps by scale alone needs about 11 mA (7.5 mW), which the power allowance does not cover.

The bias chain deck at the middle tap and band 7 gives the same supply sensitivity as before at every corner (largest 0.0599 %/% at ss_hot, 0.0227 at tt, 0.0224 at ss_cold, 0.0193 at ff_cold, 0.0389 at ff_hot), the same vbn reference sensitivity (0.0545 %/% at tt, 0.0784 at ss_hot), and a band step from 7 to 8 that settles in 0.67 to 1.51 ns. The overshoot on a 10 mV vctrl step is largest at ff_cold, 5.5 % against 7.3 % before. At tt it matches the former design within 1 % on every isum point once divided by eight.

The blocks bench at tt met every row it measures, with the tuning of the former design to the fourth digit.

| Blocks bench at tt | Former design | Attempt 1 |
|---|---|---|
| fmin_ghz | 1.5192 | 1.5192 |
| fmax_ghz | 6.5723 | 6.5725 |
| band_overlap_pct | 78.51 | 78.51 |
| supply_pushing (%/%) | 0.1261 | 0.1262 |
| gain at band 8, middle tap (GHz/V) | 7.402 | 7.403 |
| bias_startup_ns | 69.62 | 70.13 |
| band_settle_ns | 6.12 | 4.95 |
| divider_errors | 0 | 0 |
| spur_dbc | -86.07 | -85.93 |
| loop_bw_mhz at N = 16 | 4.260 | 4.260 |
| phase_margin_deg | 61.26 | 61.265 |
| lock_time_us | 5.514 | 5.514 |

The bench prints no jitter_ps or duty_pct, as before, and it prints no power.

The start-up run takes its operating point with the PLL disabled, and at the other corners that point was not found for these cells. The same point, cut from the start-up deck and run with each corner's header, converged at tt and ff_cold and failed at ss_hot, ss_cold and ff_hot (every node at NaN after gmin and source stepping), while the former cells converge at every corner. The blocks bench would therefore fail at three corners, so this attempt is not used and the chain's cells are as before. The scaled cells are at commit dec9137, and the failure note on the scaled chain's disabled operating point lists the clamps that were tried.

## Decks
The chain's noise comes from a scratch deck that includes the corner's header and cells from the last blocks runs, with this clone's cells, and holds bias_gen, vtoi and band_dac as `bench/oscillator/bias_chain.sp` does. vctrl is driven through 100 Ohm with `ac 1`, isum is held at 0.37 V, and `.noise v(isum_sense) vctl dec 10 1k 100meg` gives the spectrum referred to vctrl, with one-point runs at 100 kHz and 1 MHz for the shares. The integral uses `oscillator_to_output`, `loop_gain` and `integrate_power_law` of the noise budget. The scale study used copies of the cells whose fins, resistors and capacitors were set by deck parameters. The bias chain deck (`bench/oscillator/bias_chain.sp`) ran unchanged after each corner's header and cells, and the blocks bench ran through `signoff sim` at tt.

## CPU
The chain's `.noise` took 1.5 to 4 s a corner. The blocks bench at tt took 515.5 s of CPU, of which the oscillator points took 287.1 s and the start-up run 109.9 s. The bias chain deck took 66.1 s at tt, 61.0 s at ss_hot, 61.4 s at ss_cold, 64.3 s at ff_cold and 47.8 s at ff_hot.

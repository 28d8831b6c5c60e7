# Oscillator plan changes

The oscillator stays a four-stage differential ring of source-coupled pairs with symmetric loads, biased by a replica stage that holds the loads at the symmetric-load point. What changes is how the tail current is referenced, how much current the ring takes, how the 16 bands and the control voltage share the tuning, and therefore the oscillator gain that the pump trim has to absorb. This document gives each change, the reason for it and the figures behind it, then the oscillator bench and the bias start-up run that will check the built design.

Every figure here is schematic, from ngspice 45 scratch decks built on the blocks of commit 1d769ee and described in the supply pushing attempt records. Where a figure is a calculation from those runs rather than a run itself, the text says so. The ring figures were taken with an ideal isum mirrored through a PMOS pair, because band_dac and vtoi change with this plan and are not built yet.

## Tail bias

In the first loop each ring tail carries its share of isum at a Vds of 0.17 V (tt) or 0.12 V (ss_hot), at the edge of triode. That Vds is the common source node of the stage, which rides on vdd with the output common mode, while the isum diode sees a fixed Vds. The tail current therefore follows vdd, the replica holds the swing at whatever current it gets, and the frequency follows the current. At band 15 the first loop pushes 0.57 to 0.65 %/% at tt and 1.18 to 1.24 %/% at ss_hot. Longer tails, cascoded tails, a passive copy of the pair in the reference and an amplifier that senses the replica's common source were each tried and fail, as the first four attempt records show.

The changed tail bias does three things.

- The pair devices go to 21 nm and to twice the tail's fin count, so that they run near weak inversion. The common source node then sits 0.25 to 0.53 V above ground over the band plan's current range at every corner, and the 42 nm tails are close to saturation.
- An amplifier in replica_bias holds the drain of the reference device (the former isum diode) one follower Vgs below vdd and drives the reference gate, from which vtail is taken through 2 kOhm and 0.5 pF as before. The reference then sees a Vds that follows vdd as the tails' does, and the mirror ratio holds. The follower node does not depend on vtail, so the regulation loop has a single path.
- The amplifier and the vbp follower are biased from a resistor instead of from vtail, so they are on before vtail is.

The reference sits at the isum node, so isum now arrives at about 0.32 to 0.43 V instead of a diode voltage, and the PMOS outputs of band_dac and vtoi keep their headroom.

With only the ring and replica supply moved, the ring contributes this pushing over the isum range that the band plan below uses at each corner.

| Corner | isum range (uA) | Pushing at band 0, low tap (%/%) | Pushing at band 15, high tap (%/%) | Worst over the range (%/%) |
|---|---|---|---|---|
| tt | 40 to 250 | -0.058 | -0.040 | -0.058 |
| ss_hot | 39 to 227 | -0.068 | -0.028 | -0.076 |
| ss_cold | 31 to 199 | -0.036 | +0.063 | +0.063 |
| ff_cold | 45 to 292 | -0.053 | -0.037 | -0.081 |
| ff_hot | 55 to 330 | -0.076 | -0.143 | -0.143 |

The plan gives the bias chain 0.05 %/% in either direction at every corner, so the worst total is 0.19 %/% (ff_hot) against the specification's 0.25 %/%. The present band_dac does not meet that share. Driving isum into a fixed 0.28 V or 0.37 V, its output moves 0.08 to 0.15 %/% at tt, ss_cold and the fast corners and 0.16 to 0.50 %/% at ss_hot, while vtoi moves 0.01 to 0.17 %/% and vbn moves less than 0.05 mV for 1 % of supply. The rebuilt band_dac must therefore bias its cascodes from nodes that do not follow vdd, and its supply sensitivity is to be shown in its own DC deck at every corner before the oscillator bench is run.

## Ring current and power

The ring is scaled up for jitter. The delay cell's tail, loads and load capacitors grow tenfold from the first loop, the pair grows further as described above, and the tail takes 2.5 times isum instead of a quarter. The replica stage is a full-size copy. The sizes below are the ones that the figures in this document come from.

| Block | Device | Fins | Length | Reason |
|---|---|---|---|---|
| delay_cell | Npair_p, Npair_n | 320 | 21 nm | two pair fins per tail fin keep the pair near weak inversion, which lifts the common source node |
| delay_cell | Ntail | 160 | 42 nm | 2.5 times the reference, so each tail carries 2.5 isum |
| delay_cell | Ndiode_n, Nbias_n, Ndiode_p, Nbias_p | 80 | 42 nm | symmetric loads at the first loop's density |
| delay_cell | Cload_n, Cload_p | 20 fF | | sets the stage delay at the scaled current |
| replica_bias | reference (drain at isum) | 64 | 42 nm | shared device, large for flicker |
| replica_bias | regulation amplifier pair, PMOS | 4 | 42 nm | dense enough to leave drain headroom at 0.665 V |
| replica_bias | regulation amplifier mirror, NMOS | 4 | 84 nm | gain |
| replica_bias | regulation amplifier tail, PMOS | 8 | 42 nm | copy of the bias diode |
| replica_bias | drain reference follower, NMOS, with 70 kOhm to ground | 2 | 42 nm | sets how much of a supply step reaches the reference drain (0.83 to 0.88) |
| replica_bias | bias diode, PMOS, fed by 10 kOhm | 8 | 42 nm | biases the amplifier and the vbp follower free of vtail |
| replica_bias | compensation on the reference gate | 0.5 pF | | dominant pole of the regulation loop |
| replica_bias | replica stage | as delay_cell | | written out device by device so that it stays equal to delay_cell, which a netlist test is to check |

The pushing figures above were run with 40 kOhm and 2 pF in the last two rows. The start-up run below needed 10 kOhm and 0.5 pF, and the pushing is to be repeated with those values when the blocks are built.

At tt the ring reaches 4 GHz at an isum of about 131 uA. Calculated from the tt run, the four tails then draw 1.31 mA and ring, replica, amplifier and followers together 1.65 mA, which is 1.15 mW at 0.70 V. The first loop drew 0.185 mW in ring and replica. If the ring keeps the figure of merit that the first loop estimated, its share of the jitter falls by the square root of that ratio, from 3.8 to 5.4 ps to 1.5 to 2.2 ps over 10 kHz to 100 MHz. That is a scaling of an estimate, not a noise run. The bias chain for this ring is estimated at about 0.4 mA (vtoi unit, band_dac sum and output, bias_gen), so ring, replica and bias stay near 1.45 mW against the 3.0 mW budget.

Doubling every wire load (`wire_scale=2`) slowed the ring by 2.5 to 2.7 % at ss_cold and ff_hot and left its pushing within 0.003 %/%, because the wires are small beside the 20 fF loads and the large devices.

## Band plan

The tuning law changes so that the control voltage tunes a fixed fraction of the band current. vtoi makes one unit current from the control voltage, and band_dac mirrors that unit 6 + band times into isum:

isum = (6 + band) x (I_f + G x vctrl)

I_f is a copy of vbn, 2.32 uA at tt, and follows the constant-gm reference over corners (1.58 uA at ss_cold to 3.88 uA at ff_hot). G comes from a resistor, 21.4 uA/V at tt, and goes as 1/R. At the middle tap about three quarters of each unit comes from vctrl. The fixed part alone would make the bands move by 2.5 times over the corners, because the constant-gm current rises with temperature, while the resistor part moves only with R. The bands stay unit-weighted, so every step is monotonic. The 6 base units are always on, and band bits 0 to 3 switch 1, 2, 4 and 8 more.

| Port change | First loop | Changed plan |
|---|---|---|
| vtoi | vctrl vbn isum vdd vss | vctrl vbn vunit vdd vss |
| band_dac | band0 band1 band2 band3 vbn isum vdd vss | band0 band1 band2 band3 vbn vunit isum vdd vss |

vunit is a new net between blocks, the gate of the unit current, and carries the between-block wire load. delay_cell and replica_bias keep their ports.

The reach below is calculated from the ring runs at each corner by putting the law's isum at each band and tap into the measured frequency curve, which was run from 30 to 350 uA. The margins are against 2.7 GHz and 4.95 GHz, the ends with 10 % to spare beyond 3.0 and 4.5 GHz.

| Corner | Band 0, low tap (GHz) | Band 15, high tap (GHz) | Margin below 2.7 GHz | Margin above 4.95 GHz | Smallest overlap | Largest residual |
|---|---|---|---|---|---|---|
| tt | 1.554 | 6.505 | 42 % | 31 % | 78 % | 0.36 |
| ss_hot | 1.750 | 5.911 | 35 % | 19 % | 74 % | 0.41 |
| ss_cold | 1.196 | 5.525 | 56 % | 12 % | 79 % | 0.34 |
| ff_cold | 1.628 | 7.636 | 40 % | 54 % | 80 % | 0.33 |
| ff_hot | 2.429 | 8.320 | 10 % | 68 % | 75 % | 0.40 |

The worst ends are ff_hot at the bottom (2.429 GHz, 19 % below 3.0 GHz) and ss_cold at the top (5.525 GHz, 23 % above 4.5 GHz). With doubled wire loads both move down by about 2.6 %, which helps the bottom and leaves 5.38 GHz at the top. Each band spans 32 to 51 % of its middle frequency, so adjacent bands overlap by 74 % or more of the lower band's span at every corner.

The residual is half a band step plus one 64-cycle count, as a fraction of the half-window, at the middle tap. Because the bands are linear in current, it is largest at band 0 and falls to 0.15 to 0.19 at band 14. It is 0.41 at band 0 at ss_hot and at most 0.40 everywhere else, so the plan's 40 % rule holds except at that one band, where the new value is 0.41. At ss_hot the lowest band that any N selects is band 4, where the residual is 0.29.

## Tuning gain

Because the control voltage tunes a fixed fraction of the band current, Kvco/f is nearly the same in every band, and Kvco grows with the band. The chord gain over the window, in GHz/V, is calculated from the same runs.

| Corner | Band 0 | Band 3 | Band 7 | Band 11 | Band 15 |
|---|---|---|---|---|---|
| tt | 3.81 | 5.17 | 6.76 | 8.14 | 9.33 |
| ss_hot | 3.38 | 4.42 | 5.54 | 6.43 | 7.16 |
| ss_cold | 3.48 | 4.82 | 6.40 | 7.80 | 9.05 |
| ff_cold | 4.42 | 6.11 | 8.14 | 9.98 | 11.63 |
| ff_hot | 4.38 | 5.74 | 7.25 | 8.47 | 9.51 |

The loop cares about Kvco/N, which is Kvco/f times the 250 MHz reference and therefore does not depend on N. Running the sequencer's rules (bench/common/search.py) on the calculated curves gives the band, the gain count difference and the local gain at lock for every corner and N.

| Corner | N = 12 | N = 14 | N = 16 | N = 18 |
|---|---|---|---|---|
| tt | band 4, count 117, 472 MHz/V | band 6, count 114, 452 MHz/V | band 8, count 112, 444 MHz/V | band 11, count 114, 449 MHz/V |
| ss_hot | band 4, count 93, 400 MHz/V | band 6, count 90, 371 MHz/V | band 9, count 89, 381 MHz/V | band 11, count 85, 363 MHz/V |
| ss_cold | band 7, count 127, 542 MHz/V | band 9, count 122, 501 MHz/V | band 12, count 121, 509 MHz/V | band 15, count 120, 494 MHz/V |
| ff_cold | band 3, count 134, 517 MHz/V | band 4, count 125, 466 MHz/V | band 6, count 126, 476 MHz/V | band 8, count 126, 473 MHz/V |
| ff_hot | band 0, count 96, 363 MHz/V | band 1, count 91, 342 MHz/V | band 3, count 95, 356 MHz/V | band 5, count 95, 368 MHz/V |

Kvco/N ranges from 342 to 542 MHz/V, a spread of 1.58 over every corner and N. For the first loop it is estimated at about 5.7, from its 0.90 to 3.40 GHz/V at N = 16 and a gain that does not follow N. Every lock lies between 0.40 and 0.61 of the window.

The gain is about three times the first loop's, so the pump current for the same crossover is about a third. With the present law, Icp = 1.5 uA x (trim + 4), the trim table would need trim + 4 between 2.4 and 3.8, below code 0. At the counts above the loop needs Icp between 3.65 and 5.75 uA at nominal R and vdd. The filter is therefore scaled to a third of its resistance and three times its capacitance, with the pump's law unchanged, as the loop filter section below gives.

## Oscillator bench

The oscillator part of the blocks bench measures every band at the three taps and, at each of those 48 points, the frequency at 0.99 and 1.01 of vdd with vctrl held at its absolute value at the nominal supply, as the filter's capacitors hold it in the loop, so 144 points a corner. It prints fmin_ghz, fmax_ghz, band_overlap_pct, supply_pushing as the worst magnitude over all 48 points, and the two margins beside them (tuning_low_margin_pct below 3.0 GHz and tuning_high_margin_pct above 4.5 GHz). It writes the tuning table and the pushing table for the model.

The deck holds bias_gen, vtoi, band_dac, replica_bias, the ring and both buffers, since the buffers are the ring's next stage. The clock buffer drives 20 fF and the divider buffer drives the 0.25 fF that div2_tspc's clock pin takes per edge, with the between-block wire on every net between blocks. The divider itself is left out, because the ring frequency does not depend on it beyond that load and its dynamic nodes slow the operating point. All points of a corner run in one ngspice process with `alterparam` and `reset`.

As built, the oscillator part measures the 48 points at the nominal supply and again at 1.01 of vdd only, 96 points a corner, and its bench differs from the plan in the settings below.

| Item | Setting |
|---|---|
| Start | the operating point with `.ic v(clkp)=vdd v(clkn)=vdd/2`, found by source stepping |
| Settle | 2 rising crossings of clkp - clkn |
| Count | 3 periods after the settle, from 6 rising crossings in all |
| Length | one pause at 5.9 periods of the point's own estimated period (from the previous tap in its band, scaled as the same taps changed in the band below), and one more a quarter period past the last needed crossing if the count is not done; the 1.01 vdd point takes the nominal point's step and pauses |
| Steps | trap with `trtol=3`, largest step the smaller of a fiftieth of the period and 3.5 ps |
| Retry | a point that has not counted its crossings, or whose operating point failed, reruns once at half the step with gmin stepping allowed, together with the other supply point of its bias |
| Failure | a point that fails its retry, a missing crossing count or any other error line fails the bench |

The step cap and the retry come from the divider buffer's sub-picosecond edges into its small load, which stop trapezoidal runs at larger steps (see the oscillator time step failure note). Measured per point in the scratch decks:

| Deck | Corner | Step | CPU per point |
|---|---|---|---|
| first loop's blocks with their bias chain, settle 3 and count 4 | tt | 3 ps | 5.5 s |
| first loop's blocks with their bias chain, settle 3 and count 4 | ss_cold | 3 ps | 6.1 s |
| changed ring and replica, ideal isum, settle 2 and count 3 | ff_cold | 2 ps | 4.0 s |
| changed ring and replica, ideal isum, settle 2 and count 3 | ff_cold | 3 ps, divider buffer into 5 fF | 3.05 s |
| changed ring and replica, ideal isum, settle 3 and count 4 | tt, ss_hot, ss_cold, ff_hot | 3 ps | 2.7 to 3.5 s |

Between 1.0 and 1.9 s of each point is the operating point (1000 to 2600 Newton iterations, with gmin stepping), and the rest is 520 to 820 time points. With the changed bias chain added, a point is expected to cost 4 to 5 s, so 144 points cost 10 to 12 CPU-minutes a corner. That is well above the aim of about 3 CPU-minutes a corner, and this plan does not reach it. The largest savings within reach are a divider buffer sized for its own load, which would allow a fiftieth of the period as the step (about 25 % of the transient), and one-sided pushing at 1.01 of vdd against the nominal point (a third fewer points), which together bring the estimate to about 6 CPU-minutes. The operating point is the next cost to attack, since neither `.nodeset` from a neighbouring point nor `alter` without `reset` shortened it in a scratch test.

## Bias start-up run

A separate run at every corner starts the oscillator deck with pll_en low, so that bias_gen, replica_bias and the ring are off, raises pll_en through the bench's 1 kOhm at 2 ns, and runs until the ring period has stayed within 1 % of its mean for 20 periods. It then steps the band from 7 to 8, which changes every band bit, at the middle tap, and runs until the same holds again. Each phase runs in 10 ns chunks. As built, the run checks its criterion every 2 ns, counts a crossing only after clkp - clkn has swung below -0.1 V, and also requires each phase to settle within 3 % of the frequency that the oscillator points measured for its band and tap. The band steps at the window's ends run only with `TXCLK_BAND_STEPS=ends`, for their CPU time. The bench fails when the start-up takes longer than 200 ns, which leaves 56 ns of the sequencer's 64-cycle bias wait, or when a band step takes longer than the sequencer's settling wait after a band change. The band steps are run at the worst ends of the regulation loop too: band 0 to 1 at the low tap and band 14 to 15 at the high tap. It prints bias_startup_s (pll_en rising to the last period outside 1 %) and band_settle_s, which go into the model's parameters.

As built now, the run takes no operating point. It starts with every node at 0 V (`uic`), ramps the supply from 0 V to vdd over 10 ns with the band bits and the control voltage on it, holds pll_en low for 2 ns more and raises it at 12 ns. Its source rises over 100 ps, because the 20 ps edge of the oscillator points collapsed the run's step on pll_en at ff_cold. A disabled operating point, taken with gmin stepping, failed at some corners for the widened chains of the jitter attempts, and a supply that ramps from zero needs none. One nanosecond after pll_en rises, 0.1 fC is put into clkp, about 2 mV on the node and under 1 % of the ring's swing, because a noiseless symmetric ring can rest at its balanced point. The start-up time is still measured from pll_en's rise.

The blocks bench also opens the ring between the fourth stage's outputs and the first stage's inputs and runs it in AC at its balanced point. Two 1 kH inductors close the ring at DC, so that the operating point is the closed ring's, and a 1 F capacitor on each first-stage input ties it to a differential source over the sweep of 1 MHz to 100 GHz. A dummy stage, itself loaded by a second one, keeps the first stage's input load on the fourth stage's outputs. The gain round the loop, crossed pair included, is 180 degrees at low frequency, and ring_startup_gain is its magnitude where the unwrapped phase first reaches a multiple of 360 degrees, the least over band 0 and band 15 at the outer taps and band 7 at the middle tap. The bench fails when the sweep holds no such crossing or the gain is under 1.5.

In scratch runs at tt, band 7 and the middle tap:

| Blocks | Start-up | Band 7 to 8 | CPU |
|---|---|---|---|
| first loop | 32 ns | not run | 237 s for 150 ns |
| changed ring and replica with 40 kOhm and 2 pF in the amplifier, first loop's bias chain | over 200 ns, the reference gate slews at 1.7 mV/ns | not separable | 244 s for 200 ns |
| changed ring and replica with 10 kOhm and 0.5 pF, first loop's bias chain | 70 ns, with an overshoot to 7.0 GHz while vbp follows | 3.7 ns | 299 s for 200 ns |

The first amplifier bias would not have met the 256 ns wait at every corner, which is exactly what this run is for. The faster one leaves 186 ns at tt. Stopping each phase by its count rather than at a fixed length keeps the run near 100 to 150 ns, about 150 to 230 s of CPU a corner.

## Open points

- The blocks are now built, and Testbenches gives what the benches measure on them. The ring's pushing with isum held is larger than these figures, up to +0.26 %/% at ss_cold and 250 uA, because the figures above included the test mirror's output conductance (sixth supply pushing attempt). With the built band_dac the oscillator bench measures the whole.
- band_dac and vtoi reach 0.060 %/% at ss_hot against the 0.05 %/% share, and vtoi's input noise is about ten times the 3.7 nV per root hertz that its jitter share assumes (bias chain deck).
- The pump's current law, the loop filter's noise line and the leakage line follow from the threefold gain, and belong to the pump and the model.
- The blocks bench costs about 7 CPU-minutes a corner at tt, above the architecture's 6.

## Loop filter and pump law

The threefold oscillator gain needs a third of the pump current at the first loop's filter, and it would triple the filter resistor's noise voltage at the ring, about 2.2 to 2.8 ps of jitter over the corners from the resistor alone. The filter is scaled instead: R = 3.33 kOhm, C1 = 57 pF and C2 = 3.9 pF, which keeps the zero (0.84 MHz), the pole (13 MHz) and the C1/C2 ratio of 15. The pump keeps its law of Icp = 1.5 uA x (trim + 4), 6 to 28.5 uA, following vdd/R through vbn_pump, and its design, so its offset, leakage and headroom figures carry over, and its leakage and charge-injection offsets shrink by a third against the larger current. The resistor's share of the jitter falls to about 1.3 to 1.6 ps.

Because Icp x R and the oscillator gain count keep their product, the trim table becomes trim + 4 = round(977 / delta), clamped to 0 to 15, and puts every corner and N of the tuning-gain table above on codes 3 to 7, with three codes to spare below and eight above, and a code step of at most 1/7 (14 %) of the current.

The three times larger C1 slows vctrl_force: through its present 2 kOhm switches the time constant at cap_scale 1.15 would be 131 ns against the 16-cycle settling wait of 64 ns. The force switches must therefore drop to 0.67 kOhm or less, while the force still leaks under 5 nA in total at ff_hot with the switches off. vtoi's input-referred noise reaches the ring through the same tripled gain, so it must stay under that of a 1.06 kOhm resistor (3.7 nV per root hertz at ss_cold) for its 1 ps share of the jitter.

## Lock detection

The plan flags lock after four windows of exactly 64 and clears it on any window that is not 64. A ring held 0.3 % slow (vctrl at a rail) counts 63.81 a window on average, so it loses one count every 5.2 windows, and four windows of 64 in a row come up often: in the logic bench with the model, lock rose 37 times in 50 us and stayed up for at most 128 reference cycles each time before it cleared and latched loss_of_lock. The plan's covering case, a pinned-slow ring that never locks, then fails.

Lock is flagged after six windows of exactly 64 instead. A frequency error e loses a count every 1/(64 e) windows, so six clean windows in a row are possible only for e below 1/(6 x 64) = 0.26 %, and a ring 0.3 % slow can never show them. The cost is two windows (0.51 us) more lock time, so the plan's lock-time budget reads 7.3 us, or 9.7 us with one band re-count, within the 10 us row. The logic measured 926 reference cycles (3.7 us) from start to the end of calibration at band 7 and N = 16, and 1473 cycles (5.9 us) with one gain re-count.

## Divider buffer

The plan drives the divider from a copy of the 20 fF output buffer. Into div2_tspc's clock pin and its wire (about 1.3 fF) that copy gives sub-picosecond edges, which stop the simulator's trapezoidal runs at steps above 2 to 3 ps (in the oscillator bench, the divider bench and the whole loop), and it draws as much current as the output buffer for a tenth of the load. The divider buffer becomes the same circuit with its two output stages scaled to its load by about the load ratio, a sixteenth (the input inverters, latch and coupling capacitors stay, so the ring sees the same load from both buffers). Its edge into the divider is measured at ff_cold, the fastest corner, and the in-lock run's 4 ps step is shown at ff_cold before the CPU budget counts on it.

## Feedback clock rate

The band plan reaches 8.32 GHz at ff_hot, band 15 and the high tap, which is 693 MHz at the feedback clock for N = 12 with a manual BAND of 15. The divided clock domain is therefore timed at 763 MHz (1.1 times that) instead of 650 MHz, and divider_counts runs at 1.1 times the highest oscillator frequency, 9.15 GHz at ff_hot.

## Detector fault

The plan's detector fault shorts out the delay in the detector's reset path and must fail dead_zone. The detector as first built had no added delay. Its reset path was the flip-flops' reset, a three-input NAND of the two outputs and rst, and one inverting driver, which give an overlap of 53 ps at tt, 40 ps at ff_cold and 76 ps at ss_hot. The pump bench measured a dead zone of 0.17 to 0.22 ps at every corner, which is its sampling floor of 0.25 ps either side of balance, and a charge gain near balance of 1.10 to 1.12 times Icp. A faster reset path, a single NOR in place of the NAND and driver, shortened the overlap to 38 ps at tt and still showed no dead zone, but raised the gain near balance to 1.6 times Icp. So the shortest delay stage that holds dead_zone is no stage, and a fault that removes one has nothing to remove.

The detector now has a delay stage of two inverters between the NAND and the reset driver, sized for the pump's switch currents instead of dead_zone, as Testbenches describes under Pump bench. Without the stage the pump bench measured a dead zone of 0.17 to 0.25 ps at every corner at wire_scale 1 and 2, so a fault that shorts the stage out would still not fail dead_zone, and the fault below stays in its place.

The detector fault becomes another slip of the detector and pump that the pump bench catches with a miss of at least twice the limit at one corner or more. Short trials on the built pump gave: the dummy switches left out moved the offsets by only 5 to 9 ps, an UP mirror replica at half size gave about 45 to 65 ps, the first-cut shared trim switch no longer had an effect, and up and upb swapped at a steering switch or a DN idle switch driven from dn stopped the bench before it printed a figure. The fault chosen is the UP dummy switch with its source on the idle node instead of vctrl, a wiring slip that joins vctrl to the idle node whenever the pump is idle. It gave a vctrl leakage of 246 to 972 nA over the corners against the 5 nA limit (972 nA at ff_cold). The fault still comes as a patch applied to a copy, and the design is not changed for it.

## Trim fault

With the trim on codes 3 to 7, the planned fault of the trim bits in reverse order leaves code 6 (0110) unchanged and moves the bandwidth outside 3 to 8 MHz only where code 3 is chosen (ff_cold at N = 12), so a 3 % change of gain there would hide it everywhere. The trim fault becomes the filter resistor left at its first-cut 10 kOhm, the slip that this very change invites. It triples the crossover and puts the bandwidth near 13 to 15 MHz at every corner and N, through the model's filter fitted on the transistor netlist.

## Loop bench runs

The settling run steps as finely as a 5 ps cap only in stretches around the reference and feedback edges and the detector's reset pulse, and at up to 100 ps between them, because a plain cap above 5 ps stops when a step is rejected while the BSIM-CMG devices switch (Settling run stops when its step grows between edges, Fix). At tt the bench repeats the 5 ps capped run over the first 110 cycles, and the two phase-error sequences must agree within 1 ps. The in-lock run of ten cycles on transistors steps at 4 ps instead of 2 ps, a 62nd of the ring period, which ran 8 cycles at tt with no rejected step in 158 s of CPU against 251 s at 2 ps. The loop bench measures its own oscillator points and the filter, shares the force taps, idle currents, pump currents, dead-zone sweep and force resistance with the pump and blocks benches at the same corner through the bench's store of parts (whichever bench comes first runs them, and the others read them back), runs the model's calibration for N = 16 with the RTL, starts the settling run from that band and trim and the vctrl that gives 4 GHz, and compares the model with the settling run over the first 100 cycles.

## Bias chain for noise

The jitter estimate of the first built chain was 16.4 to 18.6 ps against the specification's 4 ps, and 17.8 ps of it at tt came from the shared bias: replica_bias 12.8 ps, vtoi 8.8 ps, band_dac 6.2 ps and bias_gen 6.0 ps, ahead of the ring's own 4.1 ps and the filter's 1.6 ps (blocks bench, tt, N = 16). Every tail was a copy of one unit current near 9 uA that band_dac multiplied 6 + band times, so the relative noise of that unit reached the ring whole. A noise current i_n on a current I that sets every tail moves the frequency by about f0 x alpha x i_n / I, with alpha = d ln f / d ln I near 0.8 here. The chain is rebuilt on four rules: the static current is low-pass filtered far below the loop bandwidth, vctrl moves only a part of the current, every shared stage runs at a current near the ring's, and the ring takes the power that its own white noise needs. The first form of this section was reviewed before it was built, and the review's findings (RC1 to RC7 in the design review) changed the static reference, the start, the range and the budget as described below.

### Ring and replica

The delay cell grows fourfold at the same densities: pair 1280 fins, tail 640, each load 320, Cload 80 fF. The stage delay stays, and the ring's own white share falls from 4.1 ps to about 1.6 ps at the higher bandwidth. The reference device at isum in replica_bias grows to 1280 fins, twice a tail, so isum carries about 2.6 mA at 4 GHz and tt, and the ring 5.2 mA. The replica stage is a full copy of the delay cell again.

The 2 kOhm resistor between the reference gate and vtail is removed, because its 5.8 nV/rtHz sat on vtail at 40.7 GHz/V and was replica_bias's largest device. The amplifier drives vtail directly with 4 pF on it as its dominant pole. The vbp follower is removed as well. A bias load whose gate sits at the replica's low level is the symmetric-load condition itself, so vbp is the replica stage's low output, with 4 pF to vdd. The follower's four devices had given a third of replica_bias's noise. The drain reference follower runs at eight times its first current, and the regulation amplifier's tail at about 60 uA under a pair deep in weak inversion, which leaves the tail saturated at 0.665 V (RD1).

### Static current, filtered

isum = I_u x (2 + band) + G x vctrl

band_dac's static unit I_u (about 220 uA at tt) is vbn forced across 5.6 kOhm by an amplifier, copied by a PMOS device whose drain sits near vbn like the pass device's, and mirrored by three-high self-cascode NMOS sinks into a PMOS reference diode at the units' density. A copy of the constant-gm current would rise by about 0.35 % per K (RC2), while vbn over a resistor falls by about 0.04 % per K and nearly cancels the ring's own rise. The diode's gate reaches the unit gates (vstat) through 200 kOhm with 100 pF to vdd, a corner near 8 kHz. Above it the noise of bias_gen, of the amplifier, of the mirrors and of the filter resistor falls as the square of frequency. The resistor is no larger because the units' gate leakage drops across it (0.1 to 0.8 mV over the corners, RD2). The units run at about 2.8 uA per fin, saturated between vdd and isum, with the band switches of 176 fins a unit in their sources, so the static current moves about 0.07 % per 1 % of supply at ss_cold, band 15 (RC1).

The filter is bypassed by an NMOS switch while cal_en is high, which the sequencer holds from the bias wait to the end of the gain trim, and four more diode-and-sink pairs at the reference's density share the capacitor in that time, so the bias start-up settles within about 65 ns of pll_en at tt and every band step within 1 ns (RC3). In tracking the fast pairs' source is held at vss, so that their off switch's leakage stays out of vref (RD2). In manual mode a band written while tracking settles with the filter's own time constant, about 20 us. band_dac's ports become band0 band1 band2 band3 cal_en vbn isum vdd vss, and txclk_vco takes cal_en from the level above.

### Fine current

vtoi forces vctrl across 444 Ohm with its amplifier and copies the pass current into isum one to one, G about 2.25 mA/V at tt, so each band spans about three band steps and adjacent bands overlap by 64 % or more at tt. At 533 Ohm (1.88 mA/V) the window left after calibration at tt was 12.8 % at 0 C, against 24.6 % at 444 Ohm. The pass device's drain is held 0.25 vdd below vdd by an amplifier and a cascode from a divider, and the copy has a cascode on the same gate, so the pass device and the copy see the same Vsd and their ratio does not follow vdd. vtoi's ports return to those of the first plan (vctrl vbn isum vdd vss), and vunit goes away. The fine part is G x vctrl, about 30 % of isum at the N = 16 lock point at tt (0.31 V), and less at higher bands. The chord gain at lock falls to about 3.2 GHz/V at tt against 7.4 GHz/V, which cuts every noise that enters as a voltage on vctrl (the filter resistor, the force, vtoi's amplifier) by that ratio.

### Loop

The filter is 8.2 kOhm, 23.1 pF and 1.54 pF (zero 0.84 MHz, pole 13 MHz, C1/C2 = 15), the pump keeps its law of Icp = 1.5 uA x (trim + 4), and the trim table is generated again for a 4.4 MHz crossover, so trim + 4 = round(563.9 / delta). With the gain counts of the blocks bench at tt (delta 75, 62, 51 and 43 for N = 12 to 18) the trim lands on codes 4, 5, 7 and 9, and the bandwidth after trim is about 6 MHz. The filter fault becomes the resistor left at the former 3.33 kOhm. With the 8.2 kOhm filter that slip moves the zero from 0.84 to about 2 MHz, and the model's phase margin after trim falls to about 43 degrees while its bandwidth stays at 3.2 to 3.4 MHz (the CI run's fault at tt and ss_hot on the first cells of this filter), so the fault is held to phase_margin instead of loop_bandwidth. A resistor low enough to take the bandwidth under 3 MHz takes the margin near 15 degrees, and one high enough to take it over 8 MHz is not a slip that the change invites.

### Budget

The blocks bench at tt (N = 16, band 7, estimate) measured these shares on the built chain.

| Share at tt | First chain (ps) | Rebuilt chain (ps) |
|---|---|---|
| ring white | 4.12 | 1.65 |
| replica_bias | 12.81 | 0.93 |
| vtoi | 8.83 | 0.93 |
| band_dac | 6.17 | 0.53 |
| bias_gen | 6.05 | 1.01 |
| loop filter and force | 1.59 | 0.84 |
| pump, dividers, detector, buffer, reference and ring flicker | 0.45 | 0.40 |
| total | 18.34 | 2.57 |

That run took bias_gen's share from vtoi's first drain reference, which was fed from vbn (see the failure note on vtoi's drain reference), and the rebuilt chain's shares at every corner are in Testbenches, section Jitter estimate, from the CI run.

| Power at tt, 4 GHz | Plan (mW) |
|---|---|
| ring, four tails at 1.3 mA | 3.7 |
| isum, replica stage, amplifiers | 2.6 |
| bias_gen, vtoi's pass and amplifiers, band_dac's reference, pump, detector, force | 0.8 |
| buffers and dividers | 0.1 |
| logic | 0.2 |
| total | 7.4 |

The loop bench at tt measured 7.667 mW for the analog part on the first cells of this chain, and 7.688 mW in the clean-clone CI run of commit 33453d1, 7.90 mW in all with the logic (power_total_mw).

## Temperature tracking

The drift tracker keeps vctrl near the middle of the control window while the ring warms or cools, so that the codes of one calibration hold from the corner's temperature to the other end of -40 to 125 °C. It is the integral path of a dual-path loop. gm1, a slow transconductor, compares vctrl with vmid and charges a 110 pF capacitor at vdrift. vdrift sets a PMOS source into isum against an NMOS sink of fixed current I_sink, and the difference of the two is the correction. Every current in the block is a copy of bias_gen's core current through devices that carry 60 mV to 0.15 V on their own source resistors, so the currents follow resistor ratios rather than threshold offsets, and the source's resistor bounds the correction. The block is `spice/drift_tracker.sp`, placed in txclk_vco, and every bench that builds the bias chain or loads vctrl holds it in the state that the loop has there (section Benches with the tracker).

### Operation

While hold is high, the joined drains of the source and the sink (node out) are switched onto vdrift. The source is then a diode that carries exactly the sink's current, and vdrift settles at the zero point, where the net correction is zero whatever the devices' mismatch. hold is the logic's drift_hold, which is high from pll_en through the calibration and acquisition and falls at the first lock after a calibration, so the band search, the gain counts and the acquisition see no correction. When hold falls, out leaves vdrift at once and vdrift stays on its capacitor. A second switch then connects out to isum over about 20 µs. gm1 turns on with that switch, so that it does not wind vdrift up before the correction reaches isum, and from then on it moves vdrift so that vctrl settles at vmid. When vctrl lies above vmid the ring needs more current, so gm1 pulls vdrift down and the source's current rises.

The release is slow on purpose. Where vdrift's zero point and isum differ, out moves by that difference when it reaches isum, and the net current moves with it through the output resistance. Through the loop of the CI run (Icp 19.4 µA, 8.2 kOhm, 23.1 pF, 1.54 pF, 2.81 GHz/V, N = 16) a step of 1 µA into isum peaks at 10.3 ps of phase error, and a charge of 1 fC at 0.31 ps, while the same 1 µA spread over 10 µs gives 0.22 ps. The switch to isum is therefore driven through 5 MOhm and 4 pF, and a small device turns it off at once when hold rises. The source is wide enough that its zero point lies 10 to 28 mV below isum, so the step that remains is small (section Crossover, range and release).

The correction cannot grow without bound. Once gm1 has pulled vdrift low, the source falls into triode and its current stays near (vdd - isum) / R_s, because isum sits one follower Vgs below vdd (0.31 to 0.34 V under it at every corner) and the source's resistor takes the rest. At the other end the source turns off and the correction is -I_sink. A loss of lock with vctrl pinned high therefore leaves the net correction at +0.71 (ss_hot) to +1.94 mA (ff_cold) at the corners' own temperatures, where the earlier tracker reached +4.6 mA.

With pll_en low, vbn sits at vss, which turns off every core copy and with them gm1's tail and the sink. A detector on vbn then cuts the source from vdd, because with hold low out is on isum while vdrift is not held, and it pulls vdrift down to about 0.2 V, and a pull-down on en_b holds the sink's diodes off. After a power-down with the supply up, the source therefore comes on hard at pll_en while hold is high, and it charges vdrift up to its zero point instead of letting the sink slew it down from vdd. From a supply ramp, vbn rises before pll_en and the precharge is already off, so vdrift starts near vdd and the sink slews it down (see the open points).

vctrl_force gains the port vmid at 0.465 of vdd, the middle of the forced levels 0.29 and 0.64 of vdd. It is a new tap of the force's string between tap_high and vdd (Rlad4 split into 17 kOhm and 535 kOhm), so the three existing taps do not move, and it reaches the port through 250 kOhm with 5 pF to vss.

### Ports and connection

| Port | Direction | Use |
|---|---|---|
| vctrl | in | gm1's input |
| vmid | in | middle of the control window, from vctrl_force |
| hold | in | drift_hold; while high, vdrift is set to its zero point and out is off isum |
| vbn | in | constant-gm bias; at vss the tracker is off |
| isum | out | net correction, into the replica's reference node |
| vdrift | inout | the integrator's node, a port so that a bench can read it and force it |
| vdd, vss | supply | |

The tracker sits in txclk_vco beside vtoi and band_dac, as `Xdrift vctrl vmid drift_hold vbn isum vdrift vdd_tracker vss drift_tracker`. hold comes from the macro pin drift_hold, which the logic's drift_hold output drives, and the pin passes through txclk_oscillator and txclk_vco. vmid is an output port of txclk_core (from Xforce) and an input port of txclk_oscillator and txclk_vco, joined in txclk_pll with its wire load. vdrift is a port of txclk_vco and txclk_oscillator, so that a bench can force it, and has no macro pin. The tracker has its own supply port, vdd_tracker, on txclk_vco and txclk_oscillator, so that the loop bench's in-lock run gives its power as the block group tracker.

### Sizes

| Group | Devices | Reason |
|---|---|---|
| core copies | 6 NMOS of 20 fins at vbn (42 nm), each over 24.2 kOhm, under one cascode NMOS of 480 fins at vbn | each is half of one of bias_gen's degenerated core instances, so it carries a twentieth of the core current (15 µA in all at tt), and its offset moves it by about 10 % where a plain vbn copy moves 30 %. The cascode has the density of bias_gen's, so the copies' drains sit at its middle node and do not follow vdd |
| reference diodes | 2 PMOS diodes of 96 fins (84 nm), each over 9.8 kOhm | 73 mV on the resistors at tt, so the feed follows the resistor ratio, and a low Vsg that leaves the cascode 0.25 V at ss_hot |
| feed | 2 PMOS of 480 fins, each over 1.96 kOhm | five times a reference diode each, 75 µA in all into the sink's diodes at tt, which charges the sink's filter at start-up, and at least 0.19 V of Vsd at 0.665 V, so its current does not follow vdd |
| sink diodes | 4 NMOS diodes of 120 fins (84 nm), each over 6 kOhm | 0.11 V on the resistors at a low density, which leaves the feed saturated at 0.665 V at both temperature ends |
| sink filter | 4 MOhm, 5 pF, bypass NMOS of 32 fins on hold | a corner near 8 kHz like band_dac's, and in hold a few ns, so the zero point is taken at the tracking current |
| sink | 4 NMOS of 1160 fins (84 nm), each over 680 Ohm | ten times a sink diode each, 0.67 mA at tt, sized for the negative range at 125 °C (see below) |
| sink off | NMOS of 2 fins (84 nm) from the sink diodes to vss, gate on en_b | holds the sink off while disabled, and its leakage in tracking lands on the diodes' low-impedance node rather than behind the filter resistor |
| gm1 bias | 4 core copies as above under a cascode of 320 fins, 2 PMOS diodes of 420 fins each over 14 kOhm, 4 PMOS tails of 1 fin each over 4.6 MOhm, enable PMOS of 1 fin on the isum switch's slow gate | a tail of 57 nA at tt that follows the core current, with 60 to 100 mV on the resistors, as much as the pair leaves the tails at 0.665 V and -40 C |
| gm1 pair | 4 + 4 PMOS of 1 fin (84 nm) | weak inversion, four instances a side to average the offsets, dense enough that the pair stays saturated at 125 °C |
| gm1 mirrors | 6 devices of 8 fins (84 nm), NMOS over 3.6 MOhm (0.12 V), PMOS over 1.8 MOhm (60 mV) | a symmetric output that takes vdrift down to 0.08 to 0.19 V and up to 0.54 to 0.69 V over the corners, each device's offset cut to a quarter to a third at gm1's input |
| C_drift | 110 pF to vdd | a supply step leaves the source's Vsg unchanged, and the crossover lies in 2 to 5 kHz at every corner |
| enable | NMOS of 4 fins on vbn against 1 MOhm, an inverter | the local enable, about 4 µA against under 1 µA |
| precharge | PMOS of 16 fins (21 nm), gate on the local enable | holds vdrift near 0.2 V while disabled, and in tracking its gate sits above vdrift |
| source | PMOS of 3000 fins (84 nm) over 110 Ohm, power switch of 512 fins | the resistor bounds the correction and degenerates the source by 80 mV at tt, and the low density puts the zero point 10 to 28 mV below isum |
| out switches | T-gates of 64 fins to vdrift and of 256 fins to isum (21 nm) | the first well under the source's 1/Gc (about 160 Ohm), the second under 1 mV of drop at the full range |
| release ramp | 5 MOhm and 4 pF on each gate of the isum switch, turn-off devices of 4 fins | the correction enters isum over 15 to 30 µs |

The block has 61 transistors, against 231 in the earlier tracker. Every mirror group is two to six equal instances with their own resistors, because each device draws its own 10 mV of threshold offset whatever its fins, and the resistors turn that offset into a few % of current instead of tens of %.

### Crossover, range and release

The tracker's loop closes through the PLL, which holds the ring's frequency, so a correction ΔI moves vctrl by -ΔI/G, with G = d(isum)/d(vctrl) of vtoi. Its crossover is f_t = gm1 Gc / (2π C_drift G), where Gc = d(I)/d(vdrift) of the correction at its zero point. gm1 is a weak-inversion pair, gm1 = I_tail / (2 n UT), on a tail that follows the core current, which rises with absolute temperature and falls with the resistors, so gm1 stays flat with temperature and goes as 1/R. Gc is near 1/(R_s + 1/gm) of the degenerated source and G is set by vtoi's resistor, so Gc/G holds within 2.2 to 2.5 over the corners. f_t therefore spreads mainly with the product of the resistor and capacitor scales (0.72 at ff_cold to 1.32 at ss_hot), and it runs from 2.14 kHz at ss_hot to 4.76 kHz at ff_cold.

The range comes from the ring itself. The needs below are those of the earlier design note, from scratch decks that put each N's target at vmid at the far end of the range with the bands that the calibration chose, with 25 % to spare. The negative range is I_sink at 125 °C, once the source has turned off, and the positive range is the source's bound at -40 °C.

| Corner | Far end | Needed with 25 % to spare | Range at the far end, nominal | Lowest of 20 seeds, scaled |
|---|---|---|---|---|
| tt | 125 °C | -0.485 mA | -0.805 mA | -0.64 mA |
| tt | -40 °C | +0.365 mA | +1.435 mA | +1.27 mA |
| ss_hot | -40 °C | +0.794 mA | +1.092 mA | +0.93 mA |
| ss_cold | 125 °C | -0.658 mA | -0.651 mA (ss_hot's own range) | -0.56 mA |
| ff_cold | 125 °C | -0.913 mA | -0.984 mA | -0.84 mA |
| ff_hot | -40 °C | +1.035 mA | +1.846 mA | +1.65 mA |

The last column scales the nominal range by the lowest seed's ratio at the same process and temperature (scratch seeds, table below). Every nominal range meets its need with spare except the ss corners at 125 °C, where -0.651 mA leaves 24 % over the bare need of -0.526 mA instead of 25 %. At the lowest seeds the negative ranges at 125 °C fall under the spare (-0.56 mA at ss and -0.84 mA at ff) but stay above the bare needs (-0.526 and -0.730 mA), and every positive range keeps its spare. The bound on the positive side is +0.71 mA (ss_hot) to +1.94 mA (ff_cold) at vdrift = 0 and the corner's own temperature, and +1.09 to +1.85 mA at -40 °C at the end of vdrift's reach, where the far ends need it.

The lag behind the model's ramp of 430 mV-equivalent in 1 ms is that slope over 2π f_t, 14 mV at ff_cold to 32 mV at ss_hot (21 mV at tt), inside the 116 mV half window.

At the release, vctrl lies up to the calibration's residual plus gm1's offset from where the tracker will hold it, and the pump carries C1 dv/dt while the tracker moves it back. The zero point's own error enters with the switch. Because the zero point lies within 26 mV of isum, the net correction after the release is -0.06 to -4.6 µA nominal (ff_hot largest, -4.2 µA with the cascoded copies) and 3.2 to 13.7 µA at the worst of 20 seeds, against 64.7 µA in the earlier tracker. drift_phase_error_ps, from the release to the end of the ramp, is 6.03 to 9.57 ps over the corners run.

### Noise, supply and power

The correction's current noise into isum is its own devices' channel noise, reduced by their resistors. A device with V_R on its resistor delivers roughly 4kT/R_s of noise instead of its shot noise 2qI, a share of about 2 UT / V_R. The sink's gate sits behind 4 MOhm and 5 pF, vdrift is quiet on C_drift, and the degenerated sink's transconductance is about a quarter of the earlier sink's, so the filter resistor's noise adds little.

In the blocks bench at tt the tracker's share of the jitter estimate is 0.492 ps, against 0.670 ps for the earlier tracker, and the jitter is 2.523 ps (blocks bench at tt, commit c148df0). At the other corners the share is estimated from a scratch deck (`build/scratch/noise.py`), which takes `.noise` of the tracker's current into a held isum, weights it by the loop's high-pass on oscillator noise with each corner's recorded loop, and scales the recorded share of the earlier tracker by the root of the two weighted powers in the same deck. It gives 0.492 ps at tt and 0.489 ps at ss_hot, the blocks bench's own figures at both (jitter 2.720 ps at ss_hot, blocks bench at ss_hot, commit c148df0), 0.519 ps at ff_cold and 0.641 ps at ff_hot, against 0.921 ps before at ff_hot. The white floor dominates there, 15.0 pA/√Hz against 20.7 pA/√Hz, and it is set by I_sink at 125 °C, which the negative range needs, and by the source's resistor, which the clamp bounds. The fast corners therefore stay above the 0.5 ps line. Without the tracker's former share, the jitter at ff_hot would be about 3.0 ps, so the stretch aim of 3 ps cannot be reached there with any tracker that adds noise. A step of 1 % in vdd, with vdd - vdrift held, moves the net correction by -0.27 (ss_cold) to -0.59 µA (ss_hot), because every copy of the core current sits under a cascode or has its drain well clear of saturation (table below).

Power at the zero point is 0.35 mW (ss_cold) to 0.91 mW (ff_hot), 0.54 mW at tt (scratch), of which I_sink is 0.46 to 1.08 mA at the corners' own temperatures and the reference, the feed and gm1's bias about 0.1 mA. The loop bench's in-lock run at ff_hot gives power_tracker_mw = 0.883, against 1.092 mW for the earlier tracker (loop bench at ff_hot, commit c148df0).

### Scratch figures

The figures of this table are those of the netlist before the cascoded copies, and section Supply step and start-up gives the scratch figures after them. The bench figures come from the tracking bench (`signoff sim signoff/txclk.toml tracking --corner C`) at tt, ss_hot, ff_cold and ff_hot on the netlist of commit f4566d0, at the band of N = 16 that each corner's calibration chose. The tracking bench was not run at ss_cold. The scratch figures come from ngspice decks under `build/scratch/` (not committed) that run the tracker on its bias chain at band 6 with isum held at its level in hold: `char.py` for the operating points, sweeps and power, and `seeds.py` for 20 seeds of it (`.param mismatch=1`, `.option seed=N`, seeds 1 to 20) with f_t from each seed's gm1 at its own crossing, its Gc, the bench's G and 110 pF times cap_scale. At one seed at tt (seed 1) the scratch deck's operating point in hold put isum 28 mV low, so its zero-point error there is left out; the bench's own seed run finds 3.6 µA at that seed.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| gm1 (µS), bench | 0.967 | 0.800 | 0.832 (scratch) | 1.127 | 1.111 |
| Gc at the zero point (mS), bench | 5.44 | 4.22 | 4.72 (scratch) | 6.65 | 6.11 |
| G of vtoi (mA/V), bench | 2.256 | 1.949 | not run | 2.652 | 2.667 |
| C_drift (pF), bench | 111.3 | 129.0 | not run | 94.5 | 129.0 |
| f_t (kHz), bench | 3.33 | 2.14 | 3.40 (scratch) | 4.76 | 3.14 |
| f_t over 20 seeds (kHz), scratch | 2.12 to 4.16 | 1.67 to 2.42 | 1.77 to 4.44 | 2.49 to 6.31 | 2.37 to 3.68 |
| gm1 over 20 seeds (of nominal), scratch | 0.65 to 1.20 | 0.77 to 1.10 | 0.54 to 1.26 | 0.54 to 1.27 | 0.75 to 1.13 |
| I_sink over 20 seeds (of nominal), scratch | 0.80 to 1.14 | 0.86 to 1.09 | 0.81 to 1.19 | 0.72 to 1.20 | 0.85 to 1.09 |
| Range at the corner's temperature (mA), bench | -0.710, +1.189 | -0.651, +0.560 | -0.491, +1.105 (scratch) | -0.665, +1.844 | -0.984, +0.897 |
| Range at the far end (mA), bench | -0.805, +0.697 (125 °C); -0.564, +1.435 (-40 °C) | -0.491, +1.092 | not run | -0.984, +0.896 | -0.665, +1.846 |
| Net correction at vdrift = 0 (mA), scratch | +1.33 | +0.71 | +1.23 | +1.94 | +1.02 |
| vdrift at the zero point, isum (V), bench | 0.352, 0.374 | 0.339, 0.353 | 0.307, 0.324 (scratch) | 0.382, 0.402 | 0.403, 0.429 |
| Net correction after the release, nominal (µA), bench | -0.50 | -0.49 | +0.49 (scratch) | -0.06 | -4.60 |
| Zero-point error, worst of 20 seeds (µA), bench | 4.12 | 7.83 | not run | 3.23 | 13.74 |
| gm1 offset, worst of 20 seeds (mV), bench | 18.5 | 23.5 | not run | 17.2 | 22.7 |
| Power at the zero point (mW), scratch | 0.546 | 0.535 | 0.358 | 0.535 | 0.884 |
| drift_hold_c, bench | 165 | 165 | not run | 165 | 165 |
| drift_phase_error_ps, bench | 7.15 | 6.03 | not run | 9.57 | 8.41 |
| far_loop_bw_mhz, far_phase_margin_deg, bench | 7.09, 60.9 | 4.34, 61.6 | not run | 7.80, 61.8 | 3.83, 60.8 |

The ranges are the net correction at the ends of vdrift's reach, where gm1's driven current keeps half of its value at the zero point. The power is the tracker's own supply with the correction at zero.

### Supply step and start-up

The core copies sit under cascodes and the feed keeps its headroom (failure note on supply pushing with the rebuilt tracker), so a step of vdd moves the correction little. The feed's doubled current charges the sink filter faster at start-up, which brings vdrift to its zero point 30 to 35 ns sooner. The figures below come from scratch decks of the tracker on its bias chain (`build/s3/`, not committed) on the netlist of commit 1601dd6 (before) and of commit 89df344. `push.py` steps vdd by 1 % at band 0 with vdd - vdrift held at the zero point. `start.py` runs the bench's start-up from a 10 ns supply ramp at 0 V with pll_en at 12 ns and drift_hold high, without the ring and with a 1 ns pll_en edge, which the deck needs at tt to run. It gave 187 and 239 ns on the old netlist at tt and ss_hot, where the blocks bench gave 188 and 240 ns. `char.py` and `noise.py` in `build/scratch/` give the rest, and f_t is the tracking bench's figure of commit f4566d0 scaled by the scratch change of gm1 Gc.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Net correction per 1 % of vdd, before (µA) | -1.77 | -7.37 | -0.98 | -0.97 | -4.77 |
| Net correction per 1 % of vdd (µA) | -0.37 | -0.59 | -0.27 | -0.56 | -0.54 |
| I_sink per 1 % of vdd | +0.135 % | +0.203 % | +0.142 % | +0.141 % | +0.137 % |
| vdrift within 1 mV after pll_en, before (ns) | 187 | 239 | not run | not run | not run |
| vdrift within 1 mV after pll_en (ns) | 157 | 205 | 172 | not run | not run |
| I_sink (mA) | 0.673 | 0.799 | 0.458 | 0.611 | 1.080 |
| gm1 (µS) | 0.962 | 0.804 | 0.826 | 1.110 | 1.114 |
| Gc at the zero point (mS) | 5.35 | 4.28 | 4.73 | 6.51 | 6.07 |
| f_t, scaled (kHz) | 3.26 | 2.18 | 3.38 | 4.59 | 3.13 |
| Range at the corner's temperature (mA) | -0.671, +1.231 | -0.728, +0.528 | -0.457, +1.133 | -0.611, +1.899 | -0.981, +0.920 |
| Range at the far end (mA) | -0.826 (125 °C), +1.483 (-40 °C) | +1.133 | -0.728 | -0.981 | +1.899 |
| vdrift at the zero point, isum (V) | 0.359, 0.374 | 0.325, 0.352 | 0.314, 0.324 | 0.390, 0.403 | 0.406, 0.430 |
| Net correction after the release, nominal (µA) | +0.20 | -3.70 | +1.00 | +0.43 | -4.24 |
| Power at the zero point (mW) | 0.542 | 0.608 | 0.351 | 0.517 | 0.908 |
| Tracker's noise share (ps) | 0.492 | not run | not run | not run | 0.644 |

The tracking bench at tt on commit 89df344 meets its rows and gives gm1 = 0.963 µS, Gc = 5.37 mS, f_t = 3.28 kHz, a range of -0.671 to +1.224 mA, -0.822 mA at 125 °C and +1.474 mA at -40 °C, a zero-point error of 5.27 µA and a gm1 offset of 17.7 mV at its worst seeds, drift_phase_error_ps = 7.97 and a far-end loop of 6.36 MHz with 61.5 degrees (tracking bench at tt, commit 89df344). Every far-end range now meets its need with 25 % to spare, including ss at 125 °C (-0.728 mA against -0.658 mA), because the cascoded copies carry more at 125 °C and less at -40 °C than the plain ones did. The zero point lies 10 to 28 mV below isum. With pll_en low the sink-off device holds the sink diodes at 11 mV at ss_hot and ff_hot, where the sink gate sat at 75 mV before, and the sink then takes 0.09 µA from isum at ff_hot instead of 0.61 µA (isum held at 0.4 V). The tracker's own supply current while disabled is 8.8 µA at ff_hot, 7.5 µA before, which is the leakage of the wider devices.

### Open points

- supply_pushing was missed at ss_hot, 0.666 %/% against 0.25 %/% (blocks bench at ss_hot, commit c148df0), because the net correction fell by 7.4 µA per 1 % of supply there. With the cascoded copies and the feed's headroom it falls by 0.27 to 0.59 µA at the five corners (section Supply step and start-up), of the order of the earlier tracker's 0.11 to 0.42 µA. supply_pushing on the fix is 0.1244 (tt), 0.1613 (ss_hot), 0.2199 (ss_cold), 0.0902 (ff_cold) and 0.0866 %/% (ff_hot), against 0.1275, 0.1683, 0.2224, 0.0924 and 0.0895 %/% with the earlier tracker (blocks bench, clean-clone CI runs of d812f43 and 1f4237e).
- vdrift settles to within 1 mV of its zero point 157 ns after pll_en at tt, 172 ns at ss_cold and 205 ns at ss_hot in the scratch start-up deck, against 188 and 240 ns (tracker_zero_settle_ns, blocks bench, commit c148df0) before, 133 and 168 ns for the earlier tracker and the 256 ns bias wait. The blocks bench gave 158, 205 and 173 ns at tt, ss_hot and ss_cold, and 119 and 140 ns at ff_cold and ff_hot, on the fix (tracker_zero_settle_ns, clean-clone CI run of d812f43). In the start-up run vbn rises to about 0.2 V during the supply ramp itself, which raises the local enable before pll_en, so the precharge device is off from the ramp on and vdrift rides vdd up on C_drift. A wider precharge device would not change that. What remains is the sink's slew of C_drift and a tail of C_drift/Gc (26 ns at ss_hot). A filter capacitor of 2 pF gave 197 ns at ss_hot but raised the noise share at tt to 0.633 ps, so it was not kept.
- Before the cascoded copies the ss corners kept 24 % instead of 25 % to spare on the negative range at 125 °C. With them the nominal range there is -0.728 mA against the -0.658 mA that 25 % asks (scratch, section Supply step and start-up), but the low seeds were not run again, and at c148df0 they fell under the spare (review of the rebuilt tracker, TV6). A larger I_sink raises the power at ff_hot, which is 0.908 mW at the zero point against the 1 mW line (power_tracker_mw, loop bench, clean-clone CI run of d812f43).
- The noise share is 0.492 ps at tt, 0.500 ps at ss_hot and 0.433 ps at ss_cold, but 0.516 ps at ff_cold and 0.646 ps at ff_hot, over the 0.5 ps line (blocks bench, clean-clone CI run of d812f43). A lower share at the fast corners needs less standing current than the negative range at 125 °C allows, or a correction whose source and sink both follow vdrift so that little current flows at the zero point.
- f_t runs from 2.14 to 4.76 kHz at the corners, and the seeds spread it to 1.67 to 6.31 kHz (table below), through the core current that every copy follows and through the copies' own offsets. Centring it better needs a gm1 whose current does not go as 1/R, because C_drift and R together spread it by 1.8.
- The clamp bounds the net correction at +0.71 to +1.94 mA, not exactly at +1.3 mA, because the triode source depends on the process and the temperature. The review's scratch decks put the ring at the bound under the divider's verified frequency while vctrl stays in the window (7.25 against 8.51 GHz at ff_cold band 6, commit c148df0), but no bench checks it, and vtoi is not bounded above the window (TV3).
- The correction adds to isum, so with the codes held the gain moves with the correction, as TR2 gives. The trim table targets a 3.7 MHz crossover (section Trim target with the tracker).
- Not run: the tracking bench at ss_cold, the blocks bench at ss_cold, ff_cold and ff_hot, the loop bench at corners other than ff_hot, the tracker with doubled wire loads, the supply current with pll_en low, and the power-down with mismatch.

### Benches with the tracker

Every bench takes the tracker just after the release, which is the state of the loop in lock. An operating point with drift_hold high and vdrift free gives the zero point in the same ngspice run, and vdrift is then forced there with drift_hold low, through 1 kOhm in transient and operating-point decks and through 1 MH in `.noise` decks, where vdrift must ride on C_drift with gm1's output on it. A deck names the node vdrift and takes the parameters drift_hold_level, drift_level and drift_forced, and `bench/common/tracker.py` writes the control lines. The oscillator bench takes one zero point for each supply level of a run. Its pushing points keep vdd - vdrift of the zero point at the nominal supply, because C_drift is tied to vdd and a supply step moves vdrift with it, and `Oscillator.measure` takes a forced vdrift per point for the tracking bench's far-end points. The oscillator deck gives vmid from a source at 0.465 of its supply through 500 kOhm and 5 pF, as the force gives it, and so does the hand-run `bench/oscillator/bias_chain.sp`. Every other deck that needs vmid holds vctrl_force with cal_en low. `bench/oscillator/ring_isum.sp` keeps its ideal isum without the tracker, because it measures the ring against a swept isum.

The start-up run holds drift_hold high from pll_en and prints tracker_zero_settle_ns, the time after pll_en until vdrift stays within 1 mV of its zero point, which must be under the sequencer's 256 ns bias wait. The chain noise part gives the tracker its own budget source, drift_tracker, which also carries vctrl_force's noise, since that reaches isum only through vmid and gm1. The settling run of the loop bench has the tracker on transistors with its isum on a source at the chain's isum level, and the change of the source's current from its value at the run's start, over the chain's G, adds to the behavioural oscillator's control voltage. The starting current is left out because the oscillator points that the behavioural oscillator is fitted to hold it already (-4.6 µA at ff_hot, -0.5 µA at tt). The in-lock run has it inside txclk_oscillator, with vdrift started at its zero point by .ic.

The tracker's 61 devices are fewer than the oscillator deck's own 162, and the benches' runs without mismatch merge its groups of equal degenerated instances (a device and its own source resistor) as they merge parallel devices. The oscillator bench's check on the cells as drawn holds the zero point to within 0.01 mV. The tracking bench at tt took 314 s of CPU time, against 493 s with the earlier tracker (tracking bench at tt, commit f4566d0 and main at 2a0818f).

### Trim target with the tracker

With the codes held, a correction ΔI into isum moves the gain in Hz/V as isum / (isum + ΔI), so warming from the cold corners raises the gain to about 1.3 times its calibrated value and cooling from the hot corners lowers it to about 0.65 times. The trim table's crossover is 3.7 MHz instead of 4.4 MHz for that reason. On the recorded parameters of every corner (`doc/results/`, model calibration with the RTL) the bandwidth after trim is 4.97 to 5.76 MHz with 60.6 degrees of margin or more, and the trim lands on codes 1 to 13. At 1.35 and 0.65 times each lock point's gain the bandwidth is 3.32 to 7.74 MHz with 56.7 degrees or more. The 7.74 MHz is ff_hot at N = 14 raised 1.35 times, which the tracker does not give, since ff_hot can only cool. Raised at the corners that warm (tt, ss_cold, ff_cold) the highest is 7.43 MHz, and lowered at those that cool (tt, ss_hot, ff_hot) the lowest is 3.37 MHz. A crossover of 3.55 MHz would centre the 1.35 and 0.65 times figures at 3.23 to 7.43 MHz, with the bandwidth after trim at 4.81 to 5.56 MHz.


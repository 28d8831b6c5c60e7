# Supply pushing, attempt 6: the built ring with isum held

## Change
The delay cell and replica bias were built from the plan changes' tables, with the final amplifier bias (10 kOhm) and compensation (0.5 pF). The pushing was then repeated in the repository deck `bench/oscillator/ring_isum.sp` with an ideal isum, which holds isum exactly while the ring and replica supply moves by +1 %. Where it missed 0.15 %/%, the drain reference and the amplifier were changed in scratch copies of replica_bias, as listed below. None of those changes was kept, so the built cells are the plan's.

## Reason
The plan's pushing figures were taken with 40 kOhm and 2 pF, and with isum fed through a 128-fin, 84 nm PMOS test mirror, and they were to be repeated with the final values.

## Result
Pushing in %/% with only the ring and replica supply moved by +1 %, from the schematic. The last two columns feed the same isum through the PMOS test mirror of the earlier runs (`--mirror`), whose current falls as the isum node rises with the ring supply.

| Corner | Ideal isum, 40 uA | Ideal isum, 250 uA | Ideal isum, band plan low end | Ideal isum, band plan high end | Mirror, band plan low end | Mirror, band plan high end |
|---|---|---|---|---|---|---|
| tt | +0.041 | +0.113 | +0.041 (40 uA) | +0.113 (250 uA) | -0.056 | -0.039 |
| ss_hot | +0.033 | +0.195 | +0.033 (39 uA) | +0.167 (227 uA) | -0.067 | -0.026 |
| ss_cold | +0.059 | +0.260 | +0.057 (31 uA) | +0.187 (199 uA) | -0.034 | +0.065 |
| ff_cold | +0.052 | +0.072 | +0.052 (45 uA) | +0.083 (292 uA) | -0.055 | -0.046 |
| ff_hot | +0.037 | +0.059 | +0.036 (55 uA) | +0.078 (330 uA) | -0.075 | -0.150 |

With the mirror, the built cells give back the plan's figures to within 0.01 %/% at every corner, so the larger amplifier bias and the smaller compensation change the pushing little. The difference between the two sources is the mirror's output conductance. The isum node moves 5.5 to 6.5 mV for 1 % of supply, and the mirror's current falls with it, which takes 0.09 to 0.23 %/% off the pushing. With isum held, the ring and replica alone miss 0.15 %/% at ss_hot and ss_cold at the top of their isum range, by up to 0.11 %/% at 250 uA.

Moving the two supplies apart at ss_hot and 250 uA shows the cause. The ring's own supply alone pushes +1.70 %/%, because the swing shrinks, and the replica's supply alone pushes -1.35 %/%, because vbp follows. Together the swing stays within 0.01 % and the frequency follows the tail current. The ring's common source nodes sit at 0.27 V on average and move 0.99 of a supply step, while the reference drain sits at 0.36 V and moves 0.82 of it. The tails are less saturated than the reference and their Vds moves further, so their current rises with the supply while the reference's copy of isum does not.

The trials below ran at ss_hot, and some of them at ss_cold as well. Each is a scratch copy of replica_bias in the deck of commit e73fffa.

| Change in replica_bias | ss_hot, 40 uA | ss_hot, 250 uA | Finding |
|---|---|---|---|
| none | +0.033 | +0.195 | |
| amplifier and follower bias from 40 kOhm | | +0.183 | the bias sets neither level |
| drain follower of 4 fins with 100 kOhm | | +0.212 | the reference drain rises to 0.41 V, where its output conductance is lower |
| drain follower of 1 fin | +0.024 | +0.193 | the reference drain falls to 0.30 V, and the top of the range does not move |
| drain follower at 84 nm | +0.025 | +0.196 | the reference drain falls to 0.32 V, as with 1 fin |
| drain follower of 2 fins at 21 nm, fed by a 1-fin copy of the reference instead of 70 kOhm | +0.043 | +0.192 | the reference drain sits at 0.39 to 0.48 V, and at ss_cold this change and two variants with a lower level each failed to give one or more of their 4 points |
| amplifier's negative input on the replica's common source node | +0.030 | +0.067 | meets the target at ss_hot, but no operating point at ss_cold for any of 4 points |
| half of that input pair on the replica's common source, half on the follower | +0.033 | +0.153 | the point at ss_cold, 250 uA and 1.01 of vdd failed |

The share of the step that a resistor-fed follower passes depends only on its gm/Id and on its own level, so a change of its size or resistor moves the level and the share against each other, and the reference's sensitivity to the supply stays where it was. The one change that matched the tails ties the reference drain to the replica's common source again, and it shows the operating point hazard that the fourth attempt met. This attempt is not used, and the built cells stay as the plan gives them.

The bias chain's share must therefore be measured with the isum node moving as it does in the circuit (0.82 to 0.89 of a supply step at the corners), not into a fixed node. band_dac's output conductance then counts against the ring's positive pushing, as the test mirror's does. The ring's pushing with isum held is at most +0.26 %/% (ss_cold, 250 uA) and +0.19 %/% within the band plan, so the row depends on that cross term until the oscillator bench runs with the built chain.

## Deck
`bench/oscillator/ring_isum.sp` with `bench/oscillator/ring_isum.py` at commit 39f2b4d, run at every corner. The pushing points are the nominal supply and 1.01 of it at each isum, with a largest step of the smaller of 3 ps and a fiftieth of a fast guess of the period, shared by both points. The frequency is taken over 3 periods after a settle of 2, from the operating point with `.ic v(clkp)=vdd v(clkn)=vdd/2`. The split-supply run and the trials used scratch copies of the deck and of replica_bias at commit e73fffa, which are not in the repository.

## CPU
The pushing points took 15 to 34 s a corner with the ideal isum and 16 to 33 s with the mirror, for 4 to 8 points. The CPU time of the trials was not recorded.

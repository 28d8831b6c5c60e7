# Supply pushing, attempt 5: less dense pair, reference drain one Vgs below vdd

## Change
Three things changed together, all in delay_cell and replica_bias.

- The pair devices went to 21 nm and 32 fins for each 16 fins of tail, so that the pair runs near weak inversion and the common source node sits 0.25 to 0.53 V above ground over the plan's current range. The tails stay at 42 nm and see enough Vds to be nearly saturated.
- An amplifier holds the drain of the 64-fin reference device one follower Vgs below vdd. The follower is a 2-fin, 42 nm NMOS with gate and drain at vdd and 70 kOhm to ground. This node does not depend on vtail, so the loop has one path only and its operating point was found at every corner.
- The amplifier (PMOS pair of 4 fins, NMOS mirror of 4 fins at 84 nm, 8-fin PMOS tail) and the vbp follower take their bias from a PMOS diode fed by 40 kOhm, not from vtail.

The ring was scaled for the current of the plan changes: pair 320 fins, tail 160 fins, loads 80 fins, 20 fF on each output, with the reference at 64 fins, so each tail carries 2.5 times isum.

## Reason
Attempt 4 showed that regulating the reference drain works only where the tails are close to saturation and the amplifier has headroom. A less dense pair gives the tails their Vds back, and a reference drain that follows vdd one Vgs down moves with the ring's common source without sensing the replica. The follower's size and resistor set how much of a supply step reaches the reference drain, and so the balance between the tails' and the reference's output conductance. With 2 fins and 70 kOhm the drain moves 0.83 to 0.88 of the step, depending on the corner. With 4 fins and 100 kOhm it moved 0.89 of the step and the ring overcompensated to -0.29 %/% at ff_hot and 350 uA. With 1 fin and 50 kOhm, in a half-size ring with 10 fF loads, it moved 0.78 of the step and the ring undercompensated to +0.25 %/% at ss_cold and 300 uA.

## Result
These runs use an ideal isum mirrored through a 128-fin, 84 nm PMOS pair in place of bias_gen, vtoi and band_dac, so the figure that belongs to the ring is the one with only the ring and replica supply moved. With every supply moved the test mirror adds its own 0.1 to 0.4 %/%, which says nothing about the new bias chain. Each range is over the isum that the plan changes give from band 0 at the low tap to band 15 at the high tap at that corner. The figures are schematic.

| Corner | isum range (uA) | Ring supply only, band 0 low tap | Ring supply only, band 15 high tap | Ring supply only, worst over the range |
|---|---|---|---|---|
| tt | 40 to 250 | -0.058 | -0.040 | -0.058 |
| ss_hot | 39 to 227 | -0.068 | -0.028 | -0.076 |
| ss_cold | 31 to 199 | -0.036 | +0.063 | +0.063 |
| ff_cold | 45 to 292 | -0.053 | -0.037 | -0.081 |
| ff_hot | 55 to 330 | -0.076 | -0.143 | -0.143 |

The ring and replica now contribute at most 0.143 %/% in magnitude at any corner, against 1.1 to 1.2 %/% for the first loop at ss_hot. With doubled wire loads (`wire_scale=2`) the figures at ss_cold and ff_hot moved by less than 0.003 %/% and the frequency fell 2.5 to 2.7 %. At ff_cold, 30 of the 48 points had to be rerun at half the step (see the oscillator time step failure note), so some of its pushing triples mix two step sizes and carry an error of a few hundredths of a %/%.

The bias chain must add no more than 0.05 %/% for the row to hold with margin at every corner. The present band_dac gives 0.08 to 0.50 %/% in a DC deck of the chain alone, so band_dac's cascode bias is part of the changed plan.

## Scratch deck
The deck is the one described in the first attempt's record, with the ideal isum described in the fourth, and copies of delay_cell and replica_bias whose sizes are parameters (`lpair=21n npair=320 nload=80 cload=20f ntail=160 nref=64 ctail=0.5p ccomp=2p nota_in=4 nota_load=4 nota_tail=8 lota_load=84n rbias=40k nsense=2 rsense=70k`). The replica stage is written out device by device with the delay cell's sizes. Each corner ran isum of 30, 60, 100, 150, 200, 250, 300 and 350 uA, each at 0.99, 1.00 and 1.01 of vdd, first with every supply scaled and then with the ring supply only, at a largest step of 3 ps. A point whose crossings were not all counted was rerun once at 1.5 ps.

## CPU
Each corner's 48 points took 132 s (ff_hot), 142 s (ss_hot), 161 s (tt), 169 s (ss_cold) and 290 s (ff_cold, with 30 reruns), that is 2.7 to 3.5 s a point where no point was rerun.

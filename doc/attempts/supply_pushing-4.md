# Supply pushing, attempt 4: reference drain held at the replica's common source

## Change
An amplifier in replica_bias holds the drain of the 64-fin reference device at the common source node of the replica stage, and drives the reference gate, which feeds vtail through the existing 2 kOhm and 0.5 pF. The amplifier is a PMOS pair (16 fins, 42 nm) with an NMOS mirror load (4 fins, 42 nm), a tail copied from the follower's bias at isum/16, and 2 pF on its output as the dominant pole. The replica stage was written out device by device so that its common source node is reachable, with the sizes of delay_cell.

## Reason
With the reference at the tails' own Vds, the tail current should stay at its share of isum whatever vdd does, and the swing should then stay fixed.

## Result
Supply pushing in %/% at band 15, schematic, every supply moved and only the ring and replica supply moved.

| Corner | Low tap, all | Middle tap, all | High tap, all | Low tap, ring | Middle tap, ring | High tap, ring |
|---|---|---|---|---|---|---|
| tt | 0.272 | 0.331 | 0.414 | 0.226 | 0.294 | 0.395 |
| ss_hot | 1.211 | 1.246 | 1.273 | 1.164 | 1.204 | 1.243 |

At tt the pushing halved, but the ring tail current, measured with a 0 V source in one tail, still rose 0.19 % per 1 % of supply. The reference drain moved 5.6 mV per 1 % against 6.7 mV at the replica's common source, and the tails spend part of each cycle in triode, where the ring's common source node dips to 0.12 V. At ss_hot nothing improved. The common source node is at 0.105 V, so the tails are deep in triode, and the amplifier, whose inputs sit near 0.1 V, has little gain left.

Runs of the same topology with an ideal isum through a PMOS mirror, at band 15's current (320 uA), showed where the headroom has to come from. With the pair raised from 8 fins at 42 nm to 16 and 32 fins, pushing with every supply moved fell from 0.29 to 0.13 and 0.085 %/% at tt, because a less dense pair lifts the common source node (0.16, 0.22 and 0.26 V). At ss_hot a 48-fin pair at 21 nm with 32-fin amplifier inputs gave 0.18 %/% with only the ring supply moved. There the amplifier's tail node sat at 0.44 V and its output at 0.40 V, so its input pair had no drain headroom. With the amplifier's input pair cut to 4 fins, which raises its source and leaves its output room, the same run gave 0.013 %/%. Two hazards appeared on the way. With 48-fin tails the operating point settled in a false state with the reference drain at 0.03 V and the amplifier saturated, because the amplifier's negative input, the replica's common source, falls as its output rises. At ss_cold no operating point was found at all, after gmin and source stepping, with the ring started from its initial conditions. Biasing the amplifier from a resistor instead of vtail did not change that. The same deck without the ring, or without the ring's initial conditions, converged after source stepping. Attempt 5 senses a node that does not depend on vtail, and its operating point was found at every corner. This attempt is not used.

## Scratch deck
The deck is the one described in the first attempt's record, with this copy of replica_bias and a copy of delay_cell that holds a 0 V source in series with its tail. The ideal-isum runs replace bias_gen, vtoi and band_dac with a DC current reference mirrored into isum by a 128-fin, 84 nm PMOS pair on vddb, and use delay_cell and replica_bias copies whose fins and lengths are parameters.

## CPU
136.6 s for 18 points at tt and 122.2 s for 18 points at ss_hot. Each ideal-isum run of 6 points took 15 to 20 s.

# Supply pushing, attempt 3: half-replica reference

## Change
The isum diode in replica_bias became a two-device stack that copies one side of a replica stage. isum enters the drain of a 32-fin, 42 nm NMOS whose gate is at vdd (a copy of the replica's on-side pair device at the tail's density). Its source drives the drain of the 64-fin reference device, whose gate is tied back to the isum node as before. The ring and the rest of replica_bias were unchanged.

## Reason
The reference device then sees vdd minus a pair Vgs at its drain, which is where the ring tails sit, so its Vds should follow vdd as theirs does and the mirror ratio should hold. The stack needs no amplifier.

## Result
Supply pushing in %/% at band 15, schematic, every supply moved and only the ring and replica supply moved.

| Corner | Low tap, all | Middle tap, all | High tap, all | Low tap, ring | Middle tap, ring | High tap, ring |
|---|---|---|---|---|---|---|
| tt | 0.474 | 0.512 | 0.553 | 0.408 | 0.452 | 0.505 |
| ss_hot | 1.117 | 1.152 | 1.184 | 0.897 | 0.937 | 0.978 |

At tt and the middle tap the reference drain sits at 0.224 V and moves 4.3 mV per 1 % of supply, while the ring's common source node moves 6.0 mV. The stacked copy of the pair device has only 0.15 V across it, because its drain is the reference gate, so it is in triode and follows vdd only in part. Raising its drain would need a level shift of about 0.15 V, and at 0.665 V that leaves the PMOS outputs of band_dac and vtoi without headroom. This attempt is not used.

## Scratch deck
The deck is the one described in the first attempt's record, with this copy of replica_bias.

## CPU
52.5 s for 18 points at tt and 58.0 s for 18 points at ss_hot.

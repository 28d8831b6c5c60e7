# Supply pushing, attempt 2: cascoded tails

## Change
Each ring tail (16 fins, 42 nm) got a 32-fin, 42 nm cascode above it, and the isum diode in replica_bias got a matching 128-fin cascode, so that the reference and the tails form cascoded mirrors. The cascode gate vcas came from a 2-fin diode fed with isum/16 by a PMOS copy of the follower's bias diode. The delay cell has no port for vcas, so the scratch deck made it a global node. A build would need a new delay_cell port.

## Reason
A cascode raises the tail's output resistance by its own gain, so the current should no longer follow the common source node as it rides up with vdd.

## Result
Supply pushing in %/% at band 15, schematic, every supply moved and only the ring and replica supply moved.

| Corner | Low tap, all | Middle tap, all | High tap, all | Low tap, ring | Middle tap, ring | High tap, ring |
|---|---|---|---|---|---|---|
| tt | 0.648 | 0.751 | 0.843 | 0.589 | 0.697 | 0.803 |
| ss_hot | 1.316 | 1.337 | 1.355 | 1.158 | 1.186 | 1.215 |

The pushing is worse than the first loop's (0.573 to 0.652 at tt and 1.176 to 1.235 at ss_hot with every supply moved). The common source node sits at 0.165 to 0.177 V at tt and 0.126 to 0.132 V at ss_hot, which is less than one saturated device needs, so both stacked devices run in triode and the cascode adds no output resistance. The cascode gate also comes from a PMOS whose current follows vdd. A cascode only helps once the pair leaves room for it, which is what attempt 5 provides by other means. This attempt is not used.

## Scratch deck
The deck is the one described in the first attempt's record, with these copies of delay_cell and replica_bias, `.global vcas` and `.param ncas=2`.

## CPU
77.6 s for 18 points at tt and 78.9 s for 18 points at ss_hot.

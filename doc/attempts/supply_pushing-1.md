# Supply pushing, attempt 1: longer and wider tails

## Change
Each ring tail was lengthened from 42 nm to 84 nm and widened from 16 to 48 fins, so that it runs at a sixth of its former current density. The shared isum diode in replica_bias went to 84 nm and 192 fins to keep the 1 to 4 ratio, and the follower's bias sink went to 84 nm and 12 fins. Nothing else changed.

## Reason
In the first loop the ring tails sit at 0.17 V (tt) and 0.12 V (ss_hot) of Vds, near the edge of saturation, and that Vds follows vdd while the isum diode's does not. A longer and less dense tail was expected to saturate at a lower Vds and to have a lower output conductance.

## Result
The figures are supply pushing in %/% at band 15, from the schematic, with every supply moved and with only the ring and replica supply moved. The first line of each corner is the unchanged design in the same deck.

| Corner | Design | Low tap, all | Middle tap, all | High tap, all | Low tap, ring | Middle tap, ring | High tap, ring |
|---|---|---|---|---|---|---|---|
| tt | first loop | 0.573 | 0.613 | 0.652 | 0.510 | 0.559 | 0.612 |
| tt | attempt 1 | 0.466 | 0.495 | 0.520 | 0.411 | 0.445 | 0.486 |
| ss_hot | first loop | 1.176 | 1.207 | 1.235 | 1.015 | 1.057 | 1.098 |
| ss_hot | attempt 1 | 1.081 | 1.123 | 1.162 | 0.969 | 1.023 | 1.078 |

The pushing fell by a fifth at tt and by less than a tenth at ss_hot, far from the 0.25 %/% limit. A DC sweep of single devices at tt explains it. At 0.35 V of Vgs and 0.15 V of Vds the output conductance over current is 1.47 /V at 21 nm, 1.40 /V at 42 nm, 1.28 /V at 84 nm and 1.09 /V at 168 nm, so in this model card length buys little. Only a Vds well above 0.3 V brings it down to about 0.25 /V, and the ring has no such headroom at 0.665 V. This attempt is not used.

## Scratch deck
The deck includes the signoff corner header and the blocks of commit 1d769ee, with the changed delay_cell and replica_bias copies. Ring and replica run from their own supply vddr, the bias chain (bias_gen, vtoi, band_dac) from vddb and the two buffers from vddo, each a DC source times its own scale parameter. The band bits and pll_en come from DC sources through 1 kOhm, vctrl through 100 Ohm. The clock buffer drives 20 fF and the divider buffer drives 0.25 fF, the charge that div2_tspc's clock pin takes per edge, plus its 1 fF wire. The ring starts from `.ic v(clkp)=vdd v(clkn)=vdd/2`. For each point the deck is reset with `alterparam`, run with trap (`trtol=3`) at a largest step of a fiftieth of the expected period, and extended in chunks until eight rising crossings of clkp - clkn are in. The frequency is taken over the last four periods, and the pushing is (f(1.01) - f(0.99)) / f(1.00) / 2. The device sweep is a separate DC deck of four 1-fin NMOS devices at 21, 42, 84 and 168 nm, with Vds swept from 0 to 0.7 V at five gate voltages.

## CPU
58.3 s for 18 points at tt and 44.8 s for 18 points at ss_hot, about 3 s a point.

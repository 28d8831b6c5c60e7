# Jitter, attempt 3: targeted changes on top of the scale

## Change
Single changes were tried on scaled copies of the chain, each against the same copy without it. The levers were the pass reference (the vtoi pass device, Rsense and the I_f sink carrying 16 units instead of 8), a wider vbn core than the chain's scale, the drain regulators at twice their current, the force amplifier's current alone, the band switches four times wider, and the units and pass device at 84 nm and 168 nm with the same or twice the fins. The pass reference was then written into vtoi at the scale of attempt 1 (Npass 2048 fins, Npass_cascode 8192, Rsense 367.1875 Ohm, Nfixed 304).

## Reason
The pass device and its sink are a mirror reference of 8 units that feeds 6 to 21 output units, so their noise referred to vctrl falls as one over the square root of the units they carry. The vbn core feeds I_f and the drain regulators, and its share does not fall when only the copies are widened. The switch's channel noise reaches the units through the cascode gate, because the units sit at 95 mV of Vsd against a Vdsat of 111 mV, where their output conductance is an eighth of their gm. A longer device at the same current runs at a lower gm/I.

## Result
Chain jitter through the tt loop at the tt lock point, from the chain's `.noise` on parameterised copies of the cells. The first table is at four times the former scale (6.41 ps, 1.76 mA with isum), the second at eight times with the amplifier scaled as in attempt 2 (4.60 ps, 3.51 mA).

| Change at scale 4 | Added current at tt (mA) | Chain jitter (ps) |
|---|---|---|
| none | 0 | 6.41 |
| pass reference of 16 units | 0.30 | 5.87 |
| vbn core at twice the scale | 0.40 | 6.04 |
| drain regulators at twice the current | 0.42 | 6.19 |
| amplifier current doubled | 0.06 | 6.29 |
| band switches four times wider | 0 | 6.35 |
| units and pass at 84 nm | 0 | 6.67 |
| units and pass at 84 nm, twice the fins | 0 | 6.35 |
| units and pass at 168 nm, twice the fins | 0 | 6.58 |

| Change at scale 8 | Added current at tt (mA) | Chain jitter (ps) |
|---|---|---|
| none | 0 | 4.60 |
| pass reference of 16 units | 0.60 | 4.23 |
| vbn core at half the scale | -0.40 | 5.09 |
| pass reference of 16 units, amplifier current doubled | 0.72 | 4.13 |

The wider switches cost nothing and were part of attempt 1. Longer units and pass devices do not help, because the drain regulation leaves them under 0.1 V of Vsd and a longer device then sits in triode. The pass reference buys more jitter per milliampere than the scale does (0.6 ps/mA at scale 8, against 0.44 ps/mA from scale 8 to 12). Written into vtoi with literal sizes, though, the chain's operating point at tt failed in the noise deck, so it is not used. The vbn core must follow the chain's scale, because at half of it the core is again the largest group.

## Deck
The deck of attempt 1, with copies of vtoi, band_dac and bias_gen whose fins, resistors and capacitors were products of deck parameters.

## CPU
Each point took 1.7 to 6.2 s.

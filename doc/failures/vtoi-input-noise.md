# vtoi input noise ten times the 1.06 kOhm target

## Cause
vtoi's input-referred noise is meant to stay below that of a 1.06 kOhm resistor, 3.7 nV/rtHz at ss_cold. The unit law cannot reach that at its currents. The resistor that sets G is 47 kOhm per unit, and its own thermal noise referred to vctrl is sqrt(4kTR), 26 nV/rtHz at ss_cold with res_scale 1.15. A device that carries the unit current (5 to 15 uA) has a noise current that, divided by G (18.6 to 25 uA/V), is of the same order, and I_f adds the noise of its vbn copy in the same way. Holding the pass device's drain at a drop below vdd adds the drain regulator's noise almost 1:1, because the pass device's output conductance is close to G. These are calculations from the law, not runs.

## Fix
No fix within the unit law at these currents reaches the target. The pass device carries eight units against 47 kOhm / 8 and eight I_f copies, which divides the resistor's and the sink's share by the square root of 8, the force amplifier has 128-fin input devices at 84 nm, and the drain regulators run at 16 uA with a 32 uA drop so that their share falls below the input pair's. The table gives the deck's figures at the middle tap and band 7.

| Corner | vtoi at 10 kHz (nV/rtHz) | vtoi at 1 MHz (nV/rtHz) | Whole chain at 1 MHz (nV/rtHz) |
|---|---|---|---|
| tt | 75 | 36.6 | 50.3 |
| ss_hot | 96 | 42.5 | 58.5 |
| ss_cold | 85 | 36.7 | 51.0 |
| ff_cold | 58 | 31.7 | 42.6 |
| ff_hot | 65 | 37.4 | 50.6 |

At ss_cold and 1 MHz the largest terms are the pass device (25.9 nV/rtHz), the I_f sink (11.1), the sense resistor (9.1), each input device (7.6) and each mirror load (7.1). The drain regulator's devices and drop give 4 to 7 each and the vbn diode of bias_gen 1.8. Because the pass device's noise scales only as the square root of its current, the next halving needs four times the vtoi current. The jitter budget's 1 ps share for vtoi is therefore not held, and the noise budget has to use the measured figure.

## Runs
`bench/oscillator/bias_chain.sp` at commit f18fec0, `.noise` at vctrl 0.33 V and band 7 with the default solver, at all five corners. The first build, with its cascodes biased from a 60 kOhm drop at 2 uA, gave 43 to 72 nV/rtHz at 1 MHz in the working tree before commit 479e688, with the drop's own noise the largest term, so the drop was moved to 8 uA before that commit and to 32 uA at commit 8e7fe15.

# Hand-run bias chain deck finds no operating point with the drift tracker

## Cause
`bench/oscillator/bias_chain.sp` runs at reltol 1e-6, vntol 1 nV and abstol 1 pA. With the drift tracker in the deck its first operating point, the zero point with drift_hold high, failed at tt with every gmin and source stepping, with and without vctrl_force and with the 10 GOhm shunt on every node. It also failed at reltol 1e-5. At reltol 1e-4 the zero point came out at 0.337442 V as in the benches, but three of the deck's supply-stepped sweeps still lost their operating point, and their sensitivities were printed from what was left (the pending item bias-chain-deck-failed-points).

## Fix
The deck runs at reltol 1e-4 and takes vmid from a source at 0.465 of the supply through 500 kOhm and 5 pF, as the force gives it. Its sensitivities at band 0 carry about a fifth of their value as noise at that tolerance, and the deck still prints figures from failed points, so it stays a hand-run characterisation deck.

## Runs
The deck at tt, included after the corner header, the cells and the 10 GOhm shunt, at reltol 1e-6, 1e-5 and 1e-4, and main's deck at 1e-6 beside it.

# Ring pushes above 0.15 %/% at the slow corners with isum held

## Cause
With an ideal isum, so that isum stays exactly constant while the ring and replica supply moves by +1 %, the built ring pushes +0.167 %/% at ss_hot and 227 uA and +0.187 %/% at ss_cold and 199 uA, the top of each corner's band plan, and +0.195 and +0.260 %/% at 250 uA. At 250 uA the ring's common source nodes sit at 0.23 to 0.27 V on average and move with nearly the whole supply step, while the reference drain sits at 0.33 to 0.36 V and moves 0.82 to 0.86 of it, so the tails' current rises with the supply and the reference's copy of it does not. The plan's figures were lower because its test mirror's current fell as the isum node rose, which took 0.09 to 0.23 %/% off.

## Fix
None kept. A smaller, longer, larger or current-fed drain follower and a 40 kOhm amplifier bias moved the figure at ss_hot and 250 uA by at most 0.017 %/%. Holding the reference drain at the replica's common source node brought it to +0.067 %/% at ss_hot but left ss_cold without an operating point. The sixth supply pushing attempt record gives the trials. The bias chain's share has to be taken with the isum node moving as it does in the circuit, because band_dac's output conductance then offsets part of the ring's pushing.

## Runs
`bench/oscillator/ring_isum.sp` with `bench/oscillator/ring_isum.py` at commit 39f2b4d at every corner, with the ideal isum and with `--mirror`. The trials used scratch copies of replica_bias at commit e73fffa, not in the repository.

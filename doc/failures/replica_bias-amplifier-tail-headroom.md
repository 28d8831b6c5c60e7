# Replica amplifier tail out of saturation

## Cause
The regulation amplifier's PMOS pair takes its inputs at isum and sense, one follower Vgs (0.31 to 0.34 V) below vdd, so the pair's Vsg and the tail's Vsd share that drop. With a pair of 256 fins at 84 nm near 0.2 uA a fin, the tail had 53 to 118 mV of Vsd against a Vdsat of 92 to 164 mV at every corner, and it carried 0.72 to 0.86 of its bias diode's current. The cold corners are the tight ones, because there the pair's Vsg is highest while the drop stays the same. Mismatch takes another 20 to 40 mV off the tail at the worst seeds, since it moves sense, the amplifier's offset and the tail's own current.

## Fix
The pair runs deep in weak inversion at 512 fins a side and 21 nm, the tail is 1024 fins at 84 nm copying a 512-fin diode, and 16 kOhm sets about 60 uA in the tail at tt. Every amplifier device is split into equal instances. The tail then has 115 to 217 mV of Vsd against 66 to 116 mV of Vdsat, and 26 mV or more above its Vdsat at the worst of 20 seeds at every corner. The attempts on the way failed as follows (scratch operating points on the whole oscillator at both band ends and the window's ends).

| Attempt | Result |
|---|---|
| pair of 1024 fins at 21 nm, single 512-fin tail at 42 nm, 9.1 kOhm | 51 to 53 mV above Vdsat at the cold corners, but at one seed the amplifier's offset of 34 mV and a tail at 1.5 times its share left 2 mV at ff_cold |
| pair of 2048 fins a side in four instances, about 0.1 mA | the regulation loop's phase margin at ff_cold, band 0, fell from 33.7 to 16.9 degrees, because the loop's unity gain rose by a third |
| pair of 1024 fins a side at half that current | phase margin 28.5 degrees at ff_cold, band 0 |
| final sizes as single devices | the tail carried 0.37 to 1.89 times its share over 20 seeds at ss_cold and left saturation at one of them (74.7 mV against 74.3 mV) |
| final sizes with the tail and diode at 42 nm | tail current 0.93 to 1.07 of its share over the corners, against 0.95 to 1.04 at 84 nm, for 5 mV more margin |

An NMOS-input pair was set aside on device sweeps, because its sources would sit above vtail's 0.22 V at ff_hot, and so was a level shift of the inputs by NMOS followers, whose Vgs of 0.21 V or more at -40 C would leave the followers' sinks and the pair's output device near 0.1 V at ss_cold and band 15.

## Runs
Scratch operating point, loop gain and noise decks on the whole oscillator with each variant's replica_bias, at every corner, before the commit that holds the fix. The decks are not in the repository.

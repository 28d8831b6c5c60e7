# The drift tracker doubles the oscillator bench's cost

## Cause
The tracker has 231 devices against the 162 of the merged oscillator deck, and most of them are self-cascodes, whose inner nodes kept the benches' merging of parallel devices from joining the instances of a group. With it in txclk_vco, two points at band 7 (nominal and 1.01 of vdd) with the check on the cells as drawn took 51.8 s of CPU at tt, and the start-up run 224.5 s against main's 63.8 s, at 1.5 ms of CPU an iteration against 0.64 ms.

## Fix
The merging of runs without mismatch also joins identical stacks, chains of transistors joined drain to source through nodes that only the two devices and capacitors touch, into one stack with the fins and inner capacitors summed. The tracker keeps 40 devices, no other cell changes, and the same two points took 24.1 s and the start-up run 115.4 s. The oscillator bench's check on the cells as drawn holds the frequency to 1e-3 and the tracker's zero point to 0.1 mV.

## Runs
Scratch drivers of the oscillator points and the start-up run at tt on the working tree of branch tracker-integration, before and after the stack merging.

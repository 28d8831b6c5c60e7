# Pump offset from a starved idle buffer

## Cause
The first idle buffer was one follower with an NMOS input pair and a 2 uA tail. At the low tap (0.203 V at tt) the pair's gate-source voltage left its tail 18 mV, so the tail carried 0.78 uA and the follower had little gain. The difference between the UP and DN currents (9.4 % one sigma at trim 0, mostly from the UP and mirror PMOS sources) flows into the idle node while the pump is idle, and the weak follower let it move idle up to 108 mV away from vctrl. Each time a switch connects a tail to vctrl, the tail capacitance of about 3 fF then carries that difference into vctrl. The pump bench at tt gave an offset sigma of 17.6 ps at the low tap and a worst offset of 40.03 ps over 20 seeds, against the specification's 40 ps.

## Fix
The idle node now has two followers, one with an NMOS pair and one with a PMOS pair, each with a 12 uA tail, four instances per input device and degenerated mirror loads. The PMOS follower holds idle at the low tap and the NMOS one at the high tap. With the same bench at tt, the offset sigma at the low tap fell to 8.5 ps and the worst offset to 21.6 ps, or 23.1 ps with the offset measure of commit 78f7d7d.

## Runs
Shown by the pump bench at tt, and by hand-edited copies of its offset deck that gave mismatch to one group of devices at a time, on the working tree before commit 20f3221, which holds the fixed block and the bench.

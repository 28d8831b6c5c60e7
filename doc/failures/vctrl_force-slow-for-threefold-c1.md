# Force too slow for the threefold C1

## Cause
The first-cut force had a class-A output that sources about 190 uA at tt, and it drove vctrl and vc1 through switches of about 2 kOhm and 1 kOhm. With C1 raised to 57 pF, a step from the low tap to the high tap at ss_hot ramped at about 2 mV/ns, held back by the output current, and 50 ns after the step vctrl was still 50 mV and vc1 94 mV short of the tap. The 256-cycle gain count starts about then, so it would have counted a tuning point that was still moving. The force resistance that the blocks bench reads came to 1.25 kOhm a switch, against the 0.67 kOhm that the larger C1 needs.

## Fix
The output stage is three times the first cut (300 units, about 570 uA at tt), with the compensation zero scaled to the larger output device. The input switch grew to 96 fins, so that at full current its drop leaves the output PMOS 0.16 V at the high tap at ss_hot. The vctrl and vc1 switches are 48 fins each, about 0.25 kOhm at ss_hot and ss_cold, which gives vc1 a time constant near 15 ns with C1. The force resistance is now 112 to 249 Ohm a switch over the five corners. At ss_hot, 50 ns after each step, vctrl is within 1.8 mV and vc1 within 14 mV of the tap, and the leakage at ff_hot is 0.84 nA. A 0.25 pF compensation capacitor in place of 0.05 pF made the output ring against the filter for the whole 64 ns, so the small value stays.

## Runs
Shown by the force settling run of the pump bench at ss_hot on the force netlist of commit c5da93d, with the bench of commit 67b998d run through a scratch driver. The fixed force is in commit f6de926. The settling errors and leakage above are from the pump bench at commit 67b998d, and the force resistance from bench/model/loop_parts.py's force_resistance() on the same netlists, run through a scratch driver. The compensation trial was a hand-edited copy of the fixed netlist, which is not in the repository.

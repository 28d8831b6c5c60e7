# Faster reset path raised the detector gain

## Cause
To shorten the overlap, the AND and reset inverter were replaced by one NOR stage driving the reset line, with the output drivers doubled. The overlap fell from 54 ps to 38 ps at tt and to 54 ps at ss_hot, with up and dn still reaching 95 % of the supply. The charge per picosecond of phase error near balance, however, rose to 1.6 times the pump current, against 1.11 times with the AND path. The NOR's delay depends on when both inputs arrive, so the later pulse shortens as the phase error grows, and a pulse that short no longer carries charge in proportion to its width. Adding two delay inverters after the NOR (48 to 72 ps of overlap) still left 1.3 to 1.5 times the pump current. A loop gain that far above Icp would move the loop bandwidth away from the model's. None of the variants swept at tt showed a dead zone, and their charge per cycle never fell below its linear value at small phase errors.

## Fix
The AND path stays as it was. Its overlap of 53 ps at tt already holds dead_zone at every corner without any delay stage, so none is added.

## Runs
Shown by hand-edited copies of the pump bench's charge deck at tt, ss_hot, ss_cold, ff_cold and ff_hot, on the working tree before commit 20f3221, which keeps the AND path. Those decks are not in the repository.

# Correction source near triode at the hot corners

## Cause
The first correction source was sized to sit near its zero-temperature point, a Vsg of 0.39 to 0.45 V at the zero point, so that with the sink rising about 0.35 % per K the net current at a fixed vdrift would fall as the ring warms and cancel 35 to 60 % of its drift. At the hot corners the isum node leaves the source only 0.31 V of Vsd, and at that drive the source sat at the edge of triode, with 3.6 to 3.9 kOhm of output resistance. While hold is high the source's drain is on vdrift, about 0.06 to 0.14 V below isum, so when out moved to isum the net current moved by 41 uA at ss_hot and 45 uA at ff_hot (12 uA at tt). A step of 1 uA into isum is a phase error of about 10 ps through the loop. The first cut also had the self-cascode upside down, its wide device at vdd and its narrow one at the drain.

## Fix
The source is a self-cascode with the narrow device at vdd (600 fins at 84 nm under 2400 fins at 42 nm, in four stacks), at a Vsg of 0.36 to 0.38 V, in weak to moderate inversion. vdrift at the zero point then lies 23 to 68 mV below isum, and out moving to isum changes the net current by 0.06 to 6.2 uA. At that density the source's current at a fixed Vsg rises with temperature about as fast as the sink's, so the net drift at a fixed vdrift is 13 to 98 uA, still in the direction that helps, but no longer a large share of the ring's drift. The range the tracker needs is set by the sink at the far end of the temperature range, which the drift does not change, so little is lost.

## Runs
DC operating points of the bias chain with the tracker at every corner (scratch decks `build/scratch/dc/tracker_dc.py`), on the working tree of branch drift-tracker before its first commit.

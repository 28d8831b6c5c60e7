# gm1's pair in triode at the hot corners

## Cause
In the first cut of the redesign gm1's pair had four instances of 4 fins a side and its NMOS mirror diodes were 1 µm long with 0.1 V across their resistors. The long diodes needed about 0.4 V of Vgs, which left the pair 7 mV of Vsd at tt. Shortened to 84 nm with 2 fins, they still held the pair's drains at 0.28 V at ss_hot, where the wide pair at 125 C had only 35 mV of Vsg, so its Vsd was 65 mV, under 2 UT. gm1 fell to 0.55 µS at ss_hot against 1.10 µS at tt.

## Fix
The pair is four 1-fin instances a side, which raises its Vsg by about 50 mV, and every mirror device has 8 fins at 84 nm. The pair keeps 0.16 V (ss_hot) to 0.30 V of Vsd over the corners, and gm1 spans 0.80 to 1.13 µS.

## Runs
`build/scratch/char.py` at every corner, on the working tree of branch tracker-v2 before its first commit.

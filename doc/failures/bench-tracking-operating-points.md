# Tracking bench pays for every operating point

## Cause
The first tracking bench stepped vctrl and vdrift by one `alter` and one `op` each, from the operating point before. ngspice starts every op afresh, so each point took gmin or source stepping, 0.7 to 8 s at tt, and the gm1 and correction curves alone ran for minutes. A dc sweep converges directly only where its first point matches the deck's nodesets. With mismatch on, KLU missed the operating point with hold high at 2 of 20 seeds at ff_cold and at ff_hot, and spent about 45 s in the transient operating point and as much again in the sweep after it before the default solver ran. At ff_cold seed 19 a sweep that started 80 mV below vmid failed with every method.

## Fix
Every curve is one dc sweep. A first run takes the operating points with hold high by source stepping, at every temperature, and the tracking state's operating point at the corner's temperature, whose node voltages are the nodesets of the sweep run and of the seeds. The hold-high runs take the default solver. Each seed sweeps vctrl from vmid, where it starts from the nodesets, towards the side where gm1's current crosses zero, with gmin stepping off.

## Runs
Scratch runs of `bench/tracking/tracker.py` at tt, ff_cold and ff_hot on commits f11fb5d and 5e02fc1: the curves in 12 s at tt, the 20 seeds in 19 s at tt and 44 s at ff_cold.

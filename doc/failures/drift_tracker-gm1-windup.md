# gm1 winds vdrift up before the correction reaches isum

## Cause
With gm1 running from the release, vctrl sits up to 48 mV from vmid while the switch from out to isum is still off, for 15 to 30 us. gm1 drives its full 20 to 60 nA into C_drift all that time, and the current it winds up enters isum with the switch's ramp, faster than the tracker's own crossover would let it. In a behavioural model of the release (gm1, Gc, C_drift and G as measured, the switch's ramp as simulated, and the loop of the CI run), the peak phase error was 5.6 to 15 ps, against 2.8 to 5.9 ps from the plan's estimate C1 dv 2 pi f_t T_ref / Icp.

## Fix
gm1's tail takes its supply through a PMOS whose gate is the isum switch's own slow gate, so gm1 is off in hold and turns on with the switch. The same model then gives 2.5 to 6.5 ps, on the plan's estimate.

## Runs
`build/scratch/lib/release_model.py` with the figures of the scratch DC decks at commit 7487181, whose netlist lacks the fix.

# Tracker's sink stalls the ring at band 0

## Cause
With vctrl pinned at 0 V, gm1 winds vdrift up until the source is off, and the net correction is the whole of I_sink. At ff_hot band 0 that is more than band_dac and vtoi give there, so isum falls from 0.428 V to 0.153 V (125 C) and 0.138 V (-40 C) and the ring stalls (fewer than 6 rising crossings in 9 ns, where with vdrift at its zero point it passes 6 by 3.4 ns). It restarts only after gm1 has slewed vdrift back, about 0.5 ms at its tail current on C_drift.

## Fix
Not built. Either bound the negative correction to the far end's need with spare at the band that needs least, or hold the tracker at its zero point on loss of lock.

## Runs
`dc_ff_hot_b0.sp` and `osc_ffh_b0L.sp` under `build/scratch/` at ff_hot, on commit c148df0.

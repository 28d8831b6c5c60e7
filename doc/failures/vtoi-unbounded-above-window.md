# vtoi unbounded above the control window

## Cause
vtoi copies its pass current into isum without a bound. At ff_cold it gives 1.25 mA with vctrl at the window top and 12.9 mA at vctrl = vdd. At band 6 the ring then runs at 15.7 GHz with the drift tracker at its zero point and 17.0 GHz with the tracker's correction at its bound, against the 8.51 GHz to which the divider is verified. The tracker's clamp keeps the ring under that frequency only while vctrl stays in the window (7.25 GHz at the window top).

## Fix
Not built. vtoi's pass current needs a bound a little above the window top, or vctrl a clamp there, and the pump's top reach on vctrl must be measured to show whether the case arises.

## Runs
Scratch decks on `bench/oscillator/oscillator.sp` and `bench/tracking/tracker.sp` at ff_cold (`osc_ffc_b6.sp`, `osc_ffc_b6b.sp`, `dc_ff_cold.sp` under `build/scratch/`), on commit c148df0.

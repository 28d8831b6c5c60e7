# Settling run takes the tracker's starting current twice

## Cause
The settling run added the tracker's whole current into isum, over the chain's G, to the behavioural oscillator's control voltage. The oscillator points that the behavioural oscillator is fitted to hold the tracker just released, so they already carry the net current that the tracker gives when out reaches isum, -6.2 uA at ff_hot, where isum lies 51 mV above vdrift's zero point. The run therefore started 2.3 mV of vctrl, about 8 MHz, off the fitted lock point, and at ff_hot its phase errors settled so much slower than the model's that model_error_pct came out at 32.8 % against 6.6 % on main.

## Fix
An initial point of the settling deck gives the tracker's current at the start, and the run adds only its change from that current.

## Runs
The loop bench at ff_hot on the working tree after commit c1fffa6, with the phase errors of the settling run and the model compared cycle by cycle against those of main's run at 34ac7ba.

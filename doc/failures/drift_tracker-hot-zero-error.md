# Zero-point error at the hot fast corner

## Cause
In hold the source's drain is on vdrift, and after the release it is on isum, so the net correction moves by the difference of the two levels times the output conductance of the source and the sink. A first redesigned source of 1000 fins at 42 nm sat at a zero point 59 mV below isum at ff_hot, where 125 C and the higher I_sink leave it little Vsd, and its 42 nm channel has a low output resistance. The net correction after the release was -16.6 µA, worst of 20 seeds 39.5 µA, and it entered the model's loop as a current step: drift_phase_error_ps was 22.0 at ff_hot (N = 12), against 9.6 ps for the earlier tracker.

## Fix
The source and the sink are 84 nm long, and the source has 3000 fins, so that its lower Vsg puts the zero point 13 to 26 mV below isum at every corner. At ff_hot the net correction after the release is -4.6 µA, worst of 20 seeds 13.7 µA, and drift_phase_error_ps is 8.50. With 2000 fins the figures were -10.8 µA, 22.5 µA and 15.9 ps. More fins or a smaller source resistor bring the zero point still closer, but they raise the clamp at ff_cold above 2 mA.

## Runs
The tracking bench at ff_hot (`signoff sim signoff/txclk.toml tracking --corner ff_hot`) on the working tree of branch tracker-v2 before its first commit with each source, the last on the netlist of commit 3fd43e1, and `build/scratch/char.py` at every corner for the zero points.

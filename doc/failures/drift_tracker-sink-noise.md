# Sink mirror noise reaches isum

## Cause
The first sink took its gate from a mirror chain (a 16 uA vbn copy, a PMOS mirror to 64 uA and a self-cascode diode) that the sink multiplied by ten, behind 200 kOhm and 5 pF (160 kHz). In one .noise deck with band_dac, the correction put 653 pA/rtHz into isum at 100 kHz and 116 pA/rtHz at 1 MHz, against band_dac's 78.5 and 16.6 pA/rtHz at tt. The mirrors' flicker and white noise, times the ratio of ten, passed the filter well inside the loop's band, and through the loop's high-pass the tracker's share came to 3.7 times band_dac's, about 1.9 ps against 0.52 ps.

## Fix
The sink is 3.5 times its diode, and the mirror carries 256 uA, so that the chain's noise reaches the sink at about a third of the gain. The gate filter is 1 MOhm with 20 pF, near 8 kHz like band_dac's, and its bypass in hold keeps the start-up within the bias wait. The correction's noise is now its own devices' channel noise, 12.6 to 20.7 pA/rtHz at 10 MHz against band_dac's 13.0 to 14.8 pA/rtHz, and its share is 0.53 to 0.83 ps. The source runs in weak inversion, where its noise is the shot noise of its current, so it cannot fall well under band_dac's without less current or more headroom.

## Runs
`build/scratch/noise/tracker_noise.py` at every corner, on the working tree of branch drift-tracker before its first commit.

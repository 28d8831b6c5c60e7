# Bands leave the control window within 20 C of calibration

## Cause
The first band_dac of the rebuilt chain copied the constant-gm current into its static part, which carries 70 to 90 % of isum. That current rises by about 0.35 % per K, the ring at a fixed current speeds up by about 0.14 % per K, and a band spans only about two and a half band steps, so codes calibrated at 25 C left the target outside the window before 50 C. The blocks bench at tt printed window_margin_pct at -31.5 % (N = 18 at 50 C) and drift_hold_c at 13.5 C, against 26.9 % and 107.5 C for the first loop. The same current moved by -32 to +56 % over the corners, which left ss_cold 6 % above 4.5 GHz at band 15 and the high tap.

## Fix
The static current is vbn forced across a 5.6 kOhm resistor by an amplifier in band_dac, mirrored into the unit reference. vbn falls slightly with temperature, so the static current falls about 0.04 % per K and nearly cancels the ring's rise. At ss, band 8 at the middle tap runs at 4.05 GHz at -40 C and 4.00 GHz at 125 C, and the band 15 current moves by -17 to +20 % over the corners. vtoi's G also goes as one over R, so a band's span in band steps no longer moves with R.

## Runs
The blocks bench at tt on the first cells, then DC operating points of the bias chain and the oscillator points at bands 0, 8 and 15 at each corner's header on the cells with the fix, through scratch decks.

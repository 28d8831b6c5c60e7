# Jitter, attempt 6: the bias chain rebuilt for noise

## Change
The chain was rebuilt on the rules of the section Bias chain for noise in Oscillator plan changes, after the review of that plan (RC1 to RC7 in the design review).

- The ring's delay cell is four times as large at the same densities, and the replica stage is a full copy of it.
- replica_bias's reference at isum is twice a ring tail (1280 fins), so isum carries about 2.6 mA at 4 GHz and tt. The regulation amplifier drives vtail directly, without the 2 kOhm between them, and vbp is the replica stage's own low level, without the follower.
- band_dac makes a static unit of about 220 uA from vbn forced across 5.6 kOhm, mirrored into a reference diode whose gate reaches the units through a low-pass near 8 kHz (400 kOhm and 50 pF in the run below, 200 kOhm and 100 pF in the design), bypassed while cal_en is high.
- vtoi adds G x vctrl straight into isum, with its pass device's drain regulated below vdd.
- The filter is 10 kOhm, 19 pF and 1.27 pF, and the trim table targets a 4.4 MHz crossover.

## Reason
The first chain's relative noise was set by one unit current near 9 uA that every tail copied, and nothing between vctrl and the tails was filtered (attempts 1 to 5).

## Result
The blocks bench at tt (N = 16, estimate) gave these shares on the built chain, with G at 1.88 mA/V. The same bench on the first chain is the last CI run's.

| Share | First chain, commit bbd2043 (ps) | Rebuilt chain (ps) |
|---|---|---|
| ring white | 4.12 | 1.71 |
| replica_bias | 12.81 | 0.95 |
| vtoi | 8.83 | 0.91 |
| loop filter and force | 1.59 | 0.82 |
| band_dac | 6.17 | 0.53 |
| pump | 0.28 | 0.27 |
| divider and detector | 0.19 | 0.22 |
| ring flicker | 0.27 | 0.09 |
| reference | 0.07 | 0.08 |
| bias_gen | 6.05 | 0.03 |
| clock buffer | 0.03 | 0.03 |
| total | 18.34 | 2.40 |

The row is met at tt by that run, and the stretch aim of 3 ps as well. The loop bench at tt measured 7.667 mW for the analog part, against 1.62 mW before.

On the way, the chain part of the same bench measured the stages one change at a time through a scratch driver, at the tt loop (estimate, chain alone): 2.02 ps with a reference of one tail and a quarter-size replica, 1.40 ps with the reference at two tails and a full replica, and 1.31 ps with the vbp follower removed and the band plan set. The follower's four devices had given 40 % of the chain's noise power at 3 MHz, and the reference device then led with 27.6 Hz/rtHz of 46.7 Hz/rtHz.

G was then raised to 2.25 mA/V, which widens each band to about three band steps and leaves more window for temperature drift at fixed codes (window_margin_pct was 12.8 % at tt at 1.88 mA/V), for about 20 % more of the vctrl-side shares. The CI run gives the shares at every corner with that G.

The clean-clone CI run of commit 33453d1 (`.ci/run`, blocks bench at every corner, N = 16, estimate) took the design with G at 2.25 mA/V, band_dac's 200 kOhm and 100 pF low-pass and the 8.2 kOhm loop filter. It met the row and the stretch aim at every corner, and the ring's own white noise led everywhere.

| Corner | jitter_ps | ring white | replica_bias | vtoi | loop filter and force | band_dac |
|---|---|---|---|---|---|---|
| tt | 2.33 | 1.72 | 0.93 | 0.79 | 0.77 | 0.52 |
| ss_hot | 2.54 | 1.94 | 0.98 | 0.75 | 0.79 | 0.54 |
| ss_cold | 2.24 | 1.65 | 0.94 | 0.74 | 0.69 | 0.53 |
| ff_cold | 2.31 | 1.69 | 0.92 | 0.85 | 0.77 | 0.50 |
| ff_hot | 2.77 | 2.08 | 1.01 | 0.94 | 0.99 | 0.53 |

Every figure is in ps. The other sources give at most 0.40 ps each (divider and detector at ss_hot).

## Decks
The blocks bench through `signoff sim signoff/txclk.toml blocks --corner tt`, and the chain noise part through a scratch driver in a scratch corner folder with the tt header and the working tree's cells.

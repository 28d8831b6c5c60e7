# Wire load

This table was written by `bench/wireload_table.py` from `make wireload` at commit 06ceee0, which ran the blocks, pump and loop benches at tt, ss_hot, ss_cold, ff_cold and ff_hot with wire_scale 1 and 2. Every wire load inside a block and between blocks is doubled at wire_scale 2. The figures are schematic simulations, model results and estimates, as each row's source says. Run `make wireload` again to renew it rather than editing it.

Margin is the distance to the nearest limit, in the row's unit and in percent of that limit, and is negative where the row fails. Where a figure is printed several times, its worst value is given. Move is the figure at wire_scale 2 less the figure at 1, in percent of the limit nearest at 1.

| Row | Source | Limit | Corner | At 1 | Margin at 1 | At 2 | Margin at 2 | Move | Note |
|---|---|---|---|---|---|---|---|---|---|
| tuning_low | schematic, oscillator bench | at most 3 GHz | tt | 1.519 GHz | 1.481 GHz (49.4 %) | 1.478 GHz | 1.522 GHz (50.7 %) | -0.0415 GHz (-1.4 %) |  |
|  |  |  | ss_hot | 1.677 GHz | 1.323 GHz (44.1 %) | 1.629 GHz | 1.371 GHz (45.7 %) | -0.0482 GHz (-1.6 %) |  |
|  |  |  | ss_cold | 1.171 GHz | 1.829 GHz (60.9 %) | 1.14 GHz | 1.86 GHz (62.0 %) | -0.0312 GHz (-1.0 %) |  |
|  |  |  | ff_cold | 1.605 GHz | 1.395 GHz (46.5 %) | 1.565 GHz | 1.435 GHz (47.8 %) | -0.0397 GHz (-1.3 %) |  |
|  |  |  | ff_hot | 2.354 GHz | 0.6456 GHz (21.5 %) | 2.291 GHz | 0.7089 GHz (23.6 %) | -0.0633 GHz (-2.1 %) |  |
| tuning_high | schematic, oscillator bench | at least 4.5 GHz | tt | 6.572 GHz | 2.072 GHz (46.1 %) | 6.402 GHz | 1.902 GHz (42.3 %) | -0.1699 GHz (-3.8 %) |  |
|  |  |  | ss_hot | 5.95 GHz | 1.45 GHz (32.2 %) | 5.785 GHz | 1.285 GHz (28.6 %) | -0.1646 GHz (-3.7 %) |  |
|  |  |  | ss_cold | 5.559 GHz | 1.059 GHz (23.5 %) | 5.42 GHz | 0.9203 GHz (20.5 %) | -0.139 GHz (-3.1 %) |  |
|  |  |  | ff_cold | 7.695 GHz | 3.195 GHz (71.0 %) | 7.518 GHz | 3.018 GHz (67.1 %) | -0.1773 GHz (-3.9 %) |  |
|  |  |  | ff_hot | 8.389 GHz | 3.889 GHz (86.4 %) | 8.174 GHz | 3.674 GHz (81.7 %) | -0.2147 GHz (-4.8 %) |  |
| band_overlap | schematic, oscillator bench | at least 10 % | tt | 78.51 % | 68.51 % (685.1 %) | 78.53 % | 68.53 % (685.3 %) | +0.02 % (+0.2 %) |  |
|  |  |  | ss_hot | 76.44 % | 66.44 % (664.4 %) | 76.45 % | 66.45 % (664.5 %) | +0.01 % (+0.1 %) |  |
|  |  |  | ss_cold | 79.81 % | 69.81 % (698.1 %) | 79.82 % | 69.82 % (698.2 %) | +0.01 % (+0.1 %) |  |
|  |  |  | ff_cold | 80.4 % | 70.4 % (704.0 %) | 80.39 % | 70.39 % (703.9 %) | -0.01 % (-0.1 %) |  |
|  |  |  | ff_hot | 76.67 % | 66.67 % (666.7 %) | 76.69 % | 66.69 % (666.9 %) | +0.02 % (+0.2 %) |  |
| supply_pushing | schematic, oscillator bench | at most 0.25 %/% | tt | 0.1261 %/% | 0.1239 %/% (49.6 %) | 0.1265 %/% | 0.1235 %/% (49.4 %) | +0.0004 %/% (+0.2 %) |  |
|  |  |  | ss_hot | 0.1764 %/% | 0.0736 %/% (29.4 %) | 0.1775 %/% | 0.0725 %/% (29.0 %) | +0.0011 %/% (+0.4 %) |  |
|  |  |  | ss_cold | 0.2038 %/% | 0.0462 %/% (18.5 %) | 0.2064 %/% | 0.0436 %/% (17.4 %) | +0.0026 %/% (+1.0 %) |  |
|  |  |  | ff_cold | 0.0987 %/% | 0.1513 %/% (60.5 %) | 0.0978 %/% | 0.1522 %/% (60.9 %) | -0.0009 %/% (-0.4 %) |  |
|  |  |  | ff_hot | 0.084 %/% | 0.166 %/% (66.4 %) | 0.0841 %/% | 0.1659 %/% (66.4 %) | +0.0001 %/% (+0.0 %) |  |
| jitter | model, estimate from .noise and the ring's impulse sensitivity | at most 4 ps | tt | 18.34 ps | -14.34 ps (-358.5 %) | 17.42 ps | -13.42 ps (-335.5 %) | -0.9226 ps (-23.1 %) | fails at 1 and 2 |
|  |  |  | ss_hot | 17.13 ps | -13.13 ps (-328.3 %) | 17.15 ps | -13.15 ps (-328.8 %) | +0.0194 ps (+0.5 %) | fails at 1 and 2 |
|  |  |  | ss_cold | 18.62 ps | -14.62 ps (-365.5 %) | 18.65 ps | -14.65 ps (-366.3 %) | +0.0322 ps (+0.8 %) | fails at 1 and 2 |
|  |  |  | ff_cold | 17.42 ps | -13.42 ps (-335.6 %) | 17.46 ps | -13.46 ps (-336.5 %) | +0.0361 ps (+0.9 %) | fails at 1 and 2 |
|  |  |  | ff_hot | 16.41 ps | -12.41 ps (-310.3 %) | 16.36 ps | -12.36 ps (-309.0 %) | -0.0521 ps (-1.3 %) | fails at 1 and 2 |
| jitter_stretch | model, estimate from .noise and the ring's impulse sensitivity | at most 3 ps (stretch) | tt | 18.34 ps | -15.34 ps (-511.4 %) | 17.42 ps | -14.42 ps (-480.6 %) | -0.9226 ps (-30.8 %) | fails at 1 and 2, largest move |
|  |  |  | ss_hot | 17.13 ps | -14.13 ps (-471.1 %) | 17.15 ps | -14.15 ps (-471.7 %) | +0.0194 ps (+0.6 %) | fails at 1 and 2 |
|  |  |  | ss_cold | 18.62 ps | -15.62 ps (-520.7 %) | 18.65 ps | -15.65 ps (-521.8 %) | +0.0322 ps (+1.1 %) | fails at 1 and 2 |
|  |  |  | ff_cold | 17.42 ps | -14.42 ps (-480.8 %) | 17.46 ps | -14.46 ps (-482.0 %) | +0.0361 ps (+1.2 %) | fails at 1 and 2 |
|  |  |  | ff_hot | 16.41 ps | -13.41 ps (-447.0 %) | 16.36 ps | -13.36 ps (-445.3 %) | -0.0521 ps (-1.7 %) | fails at 1 and 2 |
| duty_cycle | schematic, buffer bench | at least 48 and at most 52 % (stretch) | tt | 48.63 % | 0.634 % (1.3 %) | 48.53 % | 0.527 % (1.1 %) | -0.107 % (-0.2 %) |  |
|  |  |  | ss_hot | 48.4 % | 0.4 % (0.8 %) | 48.28 % | 0.282 % (0.6 %) | -0.118 % (-0.2 %) |  |
|  |  |  | ss_cold | 48.5 % | 0.503 % (1.0 %) | 48.36 % | 0.357 % (0.7 %) | -0.146 % (-0.3 %) |  |
|  |  |  | ff_cold | 48.77 % | 0.768 % (1.6 %) | 48.66 % | 0.656 % (1.4 %) | -0.112 % (-0.2 %) |  |
|  |  |  | ff_hot | 48.45 % | 0.448 % (0.9 %) | 48.32 % | 0.324 % (0.7 %) | -0.124 % (-0.3 %) |  |
| divider_counts | schematic, divider bench | at most 0 cycles | tt | 0 cycles | 0 cycles | 0 cycles | 0 cycles | +0 cycles |  |
|  |  |  | ss_hot | 0 cycles | 0 cycles | 0 cycles | 0 cycles | +0 cycles |  |
|  |  |  | ss_cold | 0 cycles | 0 cycles | 1 cycles | -1 cycles | +1 cycles | fails at 2 |
|  |  |  | ff_cold | 0 cycles | 0 cycles | 1 cycles | -1 cycles | +1 cycles | fails at 2 |
|  |  |  | ff_hot | 0 cycles | 0 cycles | 0 cycles | 0 cycles | +0 cycles |  |
| reference_spur | schematic, detector and pump bench | at most -32 dBc | tt | -86.01 dBc | 54.01 dBc (168.8 %) | -89.18 dBc | 57.18 dBc (178.7 %) | -3.17 dBc (-9.9 %) |  |
|  |  |  | ss_hot | -92.56 dBc | 60.56 dBc (189.2 %) | -98.29 dBc | 66.29 dBc (207.2 %) | -5.73 dBc (-17.9 %) |  |
|  |  |  | ss_cold | -88.92 dBc | 56.92 dBc (177.9 %) | -89.09 dBc | 57.09 dBc (178.4 %) | -0.17 dBc (-0.5 %) |  |
|  |  |  | ff_cold | -82.72 dBc | 50.72 dBc (158.5 %) | -84.63 dBc | 52.63 dBc (164.5 %) | -1.91 dBc (-6.0 %) |  |
|  |  |  | ff_hot | -85.84 dBc | 53.84 dBc (168.2 %) | -89.59 dBc | 57.59 dBc (180.0 %) | -3.75 dBc (-11.7 %) |  |
| dead_zone | schematic, detector and pump bench | at most 2 ps | tt | 0.25 ps | 1.75 ps (87.5 %) | 0.234 ps | 1.766 ps (88.3 %) | -0.016 ps (-0.8 %) |  |
|  |  |  | ss_hot | 0.177 ps | 1.823 ps (91.1 %) | 0.172 ps | 1.828 ps (91.4 %) | -0.005 ps (-0.3 %) |  |
|  |  |  | ss_cold | 0.213 ps | 1.787 ps (89.3 %) | 0.226 ps | 1.774 ps (88.7 %) | +0.013 ps (+0.7 %) |  |
|  |  |  | ff_cold | 0.212 ps | 1.788 ps (89.4 %) | 0.203 ps | 1.797 ps (89.8 %) | -0.009 ps (-0.4 %) |  |
|  |  |  | ff_hot | 0.236 ps | 1.764 ps (88.2 %) | 0.236 ps | 1.764 ps (88.2 %) | +0 ps (+0.0 %) |  |
| offset_mismatch | schematic, detector and pump bench | at most 40 ps | tt | 23.05 ps | 16.95 ps (42.4 %) | 26.49 ps | 13.51 ps (33.8 %) | +3.434 ps (+8.6 %) |  |
|  |  |  | ss_hot | 31.44 ps | 8.561 ps (21.4 %) | 33.12 ps | 6.885 ps (17.2 %) | +1.676 ps (+4.2 %) |  |
|  |  |  | ss_cold | 31.43 ps | 8.574 ps (21.4 %) | 33.65 ps | 6.354 ps (15.9 %) | +2.22 ps (+5.6 %) |  |
|  |  |  | ff_cold | 23.8 ps | 16.2 ps (40.5 %) | 27.26 ps | 12.74 ps (31.9 %) | +3.454 ps (+8.6 %) |  |
|  |  |  | ff_hot | 18.57 ps | 21.43 ps (53.6 %) | 21.94 ps | 18.06 ps (45.1 %) | +3.376 ps (+8.4 %) |  |
| vctrl_leakage | schematic, detector and pump bench | at most 5 nA | tt | 0.7027 nA | 4.297 nA (85.9 %) | 0.7027 nA | 4.297 nA (85.9 %) | +0 nA (+0.0 %) |  |
|  |  |  | ss_hot | 0.6203 nA | 4.38 nA (87.6 %) | 0.6203 nA | 4.38 nA (87.6 %) | +0 nA (+0.0 %) |  |
|  |  |  | ss_cold | 0.6212 nA | 4.379 nA (87.6 %) | 0.6212 nA | 4.379 nA (87.6 %) | +0 nA (+0.0 %) |  |
|  |  |  | ff_cold | 0.8147 nA | 4.185 nA (83.7 %) | 0.8147 nA | 4.185 nA (83.7 %) | +0 nA (+0.0 %) |  |
|  |  |  | ff_hot | 0.8343 nA | 4.166 nA (83.3 %) | 0.8343 nA | 4.166 nA (83.3 %) | +0 nA (+0.0 %) |  |
| loop_bandwidth | model | at least 3 and at most 8 MHz | tt | 4.26 MHz | 1.26 MHz (42.0 %) | 4.221 MHz | 1.221 MHz (40.7 %) | -0.0385 MHz (-1.3 %) |  |
|  |  |  | ss_hot | 4.323 MHz | 1.323 MHz (44.1 %) | 4.392 MHz | 1.392 MHz (46.4 %) | +0.0695 MHz (+2.3 %) |  |
|  |  |  | ss_cold | 4.198 MHz | 1.198 MHz (39.9 %) | 4.359 MHz | 1.359 MHz (45.3 %) | +0.1609 MHz (+5.4 %) |  |
|  |  |  | ff_cold | 4.553 MHz | 1.553 MHz (51.8 %) | 4.434 MHz | 1.434 MHz (47.8 %) | -0.1197 MHz (-4.0 %) |  |
|  |  |  | ff_hot | 4.618 MHz | 1.618 MHz (53.9 %) | 4.438 MHz | 1.438 MHz (47.9 %) | -0.1801 MHz (-6.0 %) |  |
| phase_margin | model | at least 50 deg | tt | 61.27 deg | 11.27 deg (22.5 %) | 61.23 deg | 11.23 deg (22.5 %) | -0.035 deg (-0.1 %) |  |
|  |  |  | ss_hot | 61.16 deg | 11.16 deg (22.3 %) | 61.19 deg | 11.19 deg (22.4 %) | +0.035 deg (+0.1 %) |  |
|  |  |  | ss_cold | 61.11 deg | 11.11 deg (22.2 %) | 61.27 deg | 11.27 deg (22.5 %) | +0.156 deg (+0.3 %) |  |
|  |  |  | ff_cold | 59.56 deg | 9.565 deg (19.1 %) | 59.3 deg | 9.304 deg (18.6 %) | -0.261 deg (-0.5 %) |  |
|  |  |  | ff_hot | 61.45 deg | 11.45 deg (22.9 %) | 61.33 deg | 11.33 deg (22.7 %) | -0.116 deg (-0.2 %) |  |
| lock_time | model with the logic's RTL | at most 10 us | tt | 5.514 us | 4.486 us (44.9 %) | 5.514 us | 4.486 us (44.9 %) | +0 us (+0.0 %) |  |
|  |  |  | ss_hot | 5.514 us | 4.486 us (44.9 %) | 5.514 us | 4.486 us (44.9 %) | +0 us (+0.0 %) |  |
|  |  |  | ss_cold | 5.514 us | 4.486 us (44.9 %) | 5.514 us | 4.486 us (44.9 %) | +0 us (+0.0 %) |  |
|  |  |  | ff_cold | 5.514 us | 4.486 us (44.9 %) | 5.514 us | 4.486 us (44.9 %) | +0 us (+0.0 %) |  |
|  |  |  | ff_hot | 5.81 us | 4.19 us (41.9 %) | 5.81 us | 4.19 us (41.9 %) | +0 us (+0.0 %) |  |
| lock_typical | schematic, closed-loop run | at least 1 | tt | 1 | 0 (0.0 %) | 1 | 0 (0.0 %) | +0 (+0.0 %) |  |
| lock_all_corners | schematic, closed-loop run | at least 1 | tt | 1 | 0 (0.0 %) | 1 | 0 (0.0 %) | +0 (+0.0 %) |  |
|  |  |  | ss_hot | 1 | 0 (0.0 %) | 1 | 0 (0.0 %) | +0 (+0.0 %) |  |
|  |  |  | ss_cold | 1 | 0 (0.0 %) | 1 | 0 (0.0 %) | +0 (+0.0 %) |  |
|  |  |  | ff_cold | 1 | 0 (0.0 %) | 1 | 0 (0.0 %) | +0 (+0.0 %) |  |
|  |  |  | ff_hot | 1 | 0 (0.0 %) | 1 | 0 (0.0 %) | +0 (+0.0 %) |  |
| static_phase_error | schematic, closed-loop run | at most 40 ps | tt | 7.94 ps | 32.06 ps (80.2 %) | 6.29 ps | 33.71 ps (84.3 %) | -1.65 ps (-4.1 %) |  |
|  |  |  | ss_hot | 8.75 ps | 31.25 ps (78.1 %) | 4.33 ps | 35.67 ps (89.2 %) | -4.42 ps (-11.1 %) |  |
|  |  |  | ss_cold | 8.72 ps | 31.28 ps (78.2 %) | 6.19 ps | 33.81 ps (84.5 %) | -2.53 ps (-6.3 %) |  |
|  |  |  | ff_cold | 7.57 ps | 32.43 ps (81.1 %) | 5.08 ps | 34.92 ps (87.3 %) | -2.49 ps (-6.2 %) |  |
|  |  |  | ff_hot | 7.91 ps | 32.09 ps (80.2 %) | 5.8 ps | 34.2 ps (85.5 %) | -2.11 ps (-5.3 %) |  |
| model_agreement | model and schematic | at most 20 % | tt | 6.42 % | 13.58 % (67.9 %) | 4.83 % | 15.17 % (75.8 %) | -1.59 % (-8.0 %) |  |
|  |  |  | ss_hot | 4.92 % | 15.08 % (75.4 %) | 2.28 % | 17.72 % (88.6 %) | -2.64 % (-13.2 %) |  |
|  |  |  | ss_cold | 6.28 % | 13.72 % (68.6 %) | 4.53 % | 15.47 % (77.3 %) | -1.75 % (-8.8 %) |  |
|  |  |  | ff_cold | 7.29 % | 12.71 % (63.5 %) | 6.1 % | 13.9 % (69.5 %) | -1.19 % (-6.0 %) |  |
|  |  |  | ff_hot | 6.48 % | 13.52 % (67.6 %) | 4.94 % | 15.06 % (75.3 %) | -1.54 % (-7.7 %) |  |
| power_analog | schematic, closed-loop run | at most 20 mW | tt | 1.621 mW | 18.38 mW (91.9 %) | 1.677 mW | 18.32 mW (91.6 %) | +0.056 mW (+0.3 %) |  |

The rows logic_bench, logic_reset, logic_setup_slack, logic_hold_slack, logic_routing and power_logic were not run.

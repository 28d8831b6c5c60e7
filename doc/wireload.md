# Wire load

This table was written by `bench/docs/wireload_table.py` from `make wireload` at commit 6b156f5, which ran the blocks, pump and loop benches at tt, ss_hot, ss_cold, ff_cold and ff_hot with wire_scale 1 and 2. Every wire load inside a block and between blocks is doubled at wire_scale 2. The figures are schematic simulations, model results and estimates, as each row's source says. Run `make wireload` again to renew it rather than editing it.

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
| jitter | model, estimate from .noise and the ring's impulse sensitivity | at most 4 ps | tt | 18.34 ps | -14.34 ps (-358.5 %) | 17.42 ps | -13.42 ps (-335.5 %) | -0.9225 ps (-23.1 %) | fails at 1 and 2 |
|  |  |  | ss_hot | 17.13 ps | -13.13 ps (-328.3 %) | 17.15 ps | -13.15 ps (-328.8 %) | +0.0196 ps (+0.5 %) | fails at 1 and 2 |
|  |  |  | ss_cold | 18.62 ps | -14.62 ps (-365.5 %) | 18.65 ps | -14.65 ps (-366.4 %) | +0.0324 ps (+0.8 %) | fails at 1 and 2 |
|  |  |  | ff_cold | 17.42 ps | -13.42 ps (-335.6 %) | 17.46 ps | -13.46 ps (-336.5 %) | +0.0361 ps (+0.9 %) | fails at 1 and 2 |
|  |  |  | ff_hot | 16.41 ps | -12.41 ps (-310.3 %) | 16.67 ps | -12.67 ps (-316.8 %) | +0.2605 ps (+6.5 %) | fails at 1 and 2 |
| jitter_stretch | model, estimate from .noise and the ring's impulse sensitivity | at most 3 ps (stretch) | tt | 18.34 ps | -15.34 ps (-511.4 %) | 17.42 ps | -14.42 ps (-480.6 %) | -0.9225 ps (-30.7 %) | fails at 1 and 2, largest move |
|  |  |  | ss_hot | 17.13 ps | -14.13 ps (-471.1 %) | 17.15 ps | -14.15 ps (-471.7 %) | +0.0196 ps (+0.7 %) | fails at 1 and 2 |
|  |  |  | ss_cold | 18.62 ps | -15.62 ps (-520.7 %) | 18.65 ps | -15.65 ps (-521.8 %) | +0.0324 ps (+1.1 %) | fails at 1 and 2 |
|  |  |  | ff_cold | 17.42 ps | -14.42 ps (-480.8 %) | 17.46 ps | -14.46 ps (-482.0 %) | +0.0361 ps (+1.2 %) | fails at 1 and 2 |
|  |  |  | ff_hot | 16.41 ps | -13.41 ps (-447.0 %) | 16.67 ps | -13.67 ps (-455.7 %) | +0.2605 ps (+8.7 %) | fails at 1 and 2 |
| duty_cycle | schematic, buffer bench | at least 48 and at most 52 % (stretch) | tt | 48.63 % | 0.634 % (1.3 %) | 48.53 % | 0.527 % (1.1 %) | -0.107 % (-0.2 %) |  |
|  |  |  | ss_hot | 48.4 % | 0.4 % (0.8 %) | 48.28 % | 0.282 % (0.6 %) | -0.118 % (-0.2 %) |  |
|  |  |  | ss_cold | 48.5 % | 0.503 % (1.0 %) | 48.36 % | 0.357 % (0.7 %) | -0.146 % (-0.3 %) |  |
|  |  |  | ff_cold | 48.77 % | 0.768 % (1.6 %) | 48.66 % | 0.656 % (1.4 %) | -0.112 % (-0.2 %) |  |
|  |  |  | ff_hot | 48.45 % | 0.448 % (0.9 %) | 48.31 % | 0.313 % (0.7 %) | -0.135 % (-0.3 %) |  |
| divider_counts | schematic, divider bench | at most 0 cycles | tt | 0 cycles | 0 cycles | 0 cycles | 0 cycles | +0 cycles |  |
|  |  |  | ss_hot | 0 cycles | 0 cycles | 0 cycles | 0 cycles | +0 cycles |  |
|  |  |  | ss_cold | 0 cycles | 0 cycles | 0 cycles | 0 cycles | +0 cycles |  |
|  |  |  | ff_cold | 0 cycles | 0 cycles | 0 cycles | 0 cycles | +0 cycles |  |
|  |  |  | ff_hot | 0 cycles | 0 cycles | 0 cycles | 0 cycles | +0 cycles |  |
| reference_spur | schematic, detector and pump bench | at most -32 dBc | tt | -86.23 dBc | 54.23 dBc (169.5 %) | -89.6 dBc | 57.6 dBc (180.0 %) | -3.37 dBc (-10.5 %) |  |
|  |  |  | ss_hot | -92.55 dBc | 60.55 dBc (189.2 %) | -101.5 dBc | 69.47 dBc (217.1 %) | -8.92 dBc (-27.9 %) |  |
|  |  |  | ss_cold | -88.84 dBc | 56.84 dBc (177.6 %) | -90.53 dBc | 58.53 dBc (182.9 %) | -1.69 dBc (-5.3 %) |  |
|  |  |  | ff_cold | -82.92 dBc | 50.92 dBc (159.1 %) | -84.84 dBc | 52.84 dBc (165.1 %) | -1.92 dBc (-6.0 %) |  |
|  |  |  | ff_hot | -85.87 dBc | 53.87 dBc (168.3 %) | -90.56 dBc | 58.56 dBc (183.0 %) | -4.69 dBc (-14.7 %) |  |
| dead_zone | schematic, detector and pump bench | at most 2 ps | tt | 0.313 ps | 1.687 ps (84.4 %) | 0.218 ps | 1.782 ps (89.1 %) | -0.095 ps (-4.8 %) |  |
|  |  |  | ss_hot | 0.311 ps | 1.689 ps (84.5 %) | 0.174 ps | 1.826 ps (91.3 %) | -0.137 ps (-6.9 %) |  |
|  |  |  | ss_cold | 0.262 ps | 1.738 ps (86.9 %) | 0.212 ps | 1.788 ps (89.4 %) | -0.05 ps (-2.5 %) |  |
|  |  |  | ff_cold | 0.242 ps | 1.758 ps (87.9 %) | 0.203 ps | 1.797 ps (89.8 %) | -0.039 ps (-1.9 %) |  |
|  |  |  | ff_hot | 0.273 ps | 1.727 ps (86.3 %) | 0.27 ps | 1.73 ps (86.5 %) | -0.003 ps (-0.2 %) |  |
| offset_mismatch | schematic, detector and pump bench | at most 40 ps | tt | 21.62 ps | 18.38 ps (45.9 %) | 24.75 ps | 15.25 ps (38.1 %) | +3.125 ps (+7.8 %) |  |
|  |  |  | ss_hot | 29.65 ps | 10.35 ps (25.9 %) | 34.13 ps | 5.869 ps (14.7 %) | +4.483 ps (+11.2 %) |  |
|  |  |  | ss_cold | 29.37 ps | 10.63 ps (26.6 %) | 32.8 ps | 7.201 ps (18.0 %) | +3.431 ps (+8.6 %) |  |
|  |  |  | ff_cold | 24.62 ps | 15.38 ps (38.5 %) | 27.06 ps | 12.94 ps (32.4 %) | +2.44 ps (+6.1 %) |  |
|  |  |  | ff_hot | 18.46 ps | 21.54 ps (53.8 %) | 21.73 ps | 18.27 ps (45.7 %) | +3.262 ps (+8.2 %) |  |
| vctrl_leakage | schematic, detector and pump bench | at most 5 nA | tt | 0.7025 nA | 4.298 nA (86.0 %) | 0.7025 nA | 4.298 nA (86.0 %) | +0 nA (+0.0 %) |  |
|  |  |  | ss_hot | 0.6203 nA | 4.38 nA (87.6 %) | 0.6203 nA | 4.38 nA (87.6 %) | +0 nA (+0.0 %) |  |
|  |  |  | ss_cold | 0.6206 nA | 4.379 nA (87.6 %) | 0.6206 nA | 4.379 nA (87.6 %) | +0 nA (+0.0 %) |  |
|  |  |  | ff_cold | 0.8148 nA | 4.185 nA (83.7 %) | 0.8148 nA | 4.185 nA (83.7 %) | +0 nA (+0.0 %) |  |
|  |  |  | ff_hot | 0.8344 nA | 4.166 nA (83.3 %) | 0.8344 nA | 4.166 nA (83.3 %) | +0 nA (+0.0 %) |  |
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
| static_phase_error | schematic, closed-loop run | at most 40 ps | tt | 8.12 ps | 31.88 ps (79.7 %) | 6.21 ps | 33.79 ps (84.5 %) | -1.91 ps (-4.8 %) |  |
|  |  |  | ss_hot | 9.01 ps | 30.99 ps (77.5 %) | 3.37 ps | 36.63 ps (91.6 %) | -5.64 ps (-14.1 %) |  |
|  |  |  | ss_cold | 9.34 ps | 30.66 ps (76.7 %) | 6.25 ps | 33.75 ps (84.4 %) | -3.09 ps (-7.7 %) |  |
|  |  |  | ff_cold | 7.24 ps | 32.76 ps (81.9 %) | 5.28 ps | 34.72 ps (86.8 %) | -1.96 ps (-4.9 %) |  |
|  |  |  | ff_hot | 8.09 ps | 31.91 ps (79.8 %) | 5.79 ps | 34.21 ps (85.5 %) | -2.3 ps (-5.7 %) |  |
| model_agreement | model and schematic | at most 20 % | tt | 6.77 % | 13.23 % (66.2 %) | 5.39 % | 14.61 % (73.0 %) | -1.38 % (-6.9 %) |  |
|  |  |  | ss_hot | 5.45 % | 14.55 % (72.8 %) | 2.76 % | 17.24 % (86.2 %) | -2.69 % (-13.5 %) |  |
|  |  |  | ss_cold | 6.74 % | 13.26 % (66.3 %) | 5.04 % | 14.96 % (74.8 %) | -1.7 % (-8.5 %) |  |
|  |  |  | ff_cold | 7.15 % | 12.85 % (64.2 %) | 6.43 % | 13.57 % (67.8 %) | -0.72 % (-3.6 %) |  |
|  |  |  | ff_hot | 6.89 % | 13.11 % (65.5 %) | 5.57 % | 14.43 % (72.2 %) | -1.32 % (-6.6 %) |  |
| power_analog | schematic, closed-loop run | at most 20 mW | tt | 1.623 mW | 18.38 mW (91.9 %) | 1.679 mW | 18.32 mW (91.6 %) | +0.056 mW (+0.3 %) |  |

The rows logic_bench, logic_reset, logic_setup_slack, logic_hold_slack, logic_routing and power_logic were not run.

# bias_gen's vbn current spreads several times over mismatch seeds

## Cause
The constant-gm core was built from single devices: Nncore1 (50 fins), Nncore2 (400 fins) on Rcore, the PMOS mirror Npcore1 and Npcore2 (50 fins at 84 nm) and the cascodes Nncascode2, Npcascode1 and Npcascode2. Mismatch gives every device its own 10 mV sigma threshold offset whatever its fins, so these large devices averaged nothing. The core current goes with the square of the small Vgs step that Rcore carries, and Nncore1's offset also moves vbn itself. Over 20 seeds an offset-free 4-fin copy of vbn carried 0.13 to 3.36 times its nominal current, and every block that copies vbn for a bias current takes that spread with it.

A 10 mV step of one device's threshold moved the copy's current as in the table below. No other device of the block moved it by as much as 0.01 %. The vbn_pump side (Npsense, Npcopy, Nncopy, their cascodes and the nine pump diodes) moves only vbn_pump.

| Device | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Nncore1 | -38.6 % | -28.9 % | -47.3 % | -48.1 % | -29.4 % |
| Nncore2 | +15.3 % | +11.1 % | +19.4 % | +19.8 % | +11.3 % |
| Npcore1 | +23.2 % | +15.0 % | +29.5 % | +33.4 % | +17.2 % |
| Npcore2 | -21.3 % | -14.3 % | -26.8 % | -29.4 % | -16.0 % |
| Nncascode2 | +3.5 % | +2.7 % | +4.3 % | +4.1 % | +2.6 % |
| Npcascode1 | +3.4 % | +2.6 % | +4.4 % | +4.2 % | +2.6 % |
| Npcascode2 | -3.3 % | -2.5 % | -4.2 % | -4.1 % | -2.5 % |

The seeds that starved the core also leaked into vbn_pump. With vbn low, Nnkick1 no longer holds the kick node down, so Nnstart2 pulls on pgate. Over 200 seeds, vbn_pump's copy reached 1.57 times its nominal current at tt, 1.49 at ss_cold and 1.58 at ff_cold, nearly always at seeds whose vbn copy ran below 0.4 of its nominal current.

The seeds that made the core strong broke the power-down instead. Nnoff1 (2 fins) must sink the core's current until the mirror turns off, and at 5 of 200 seeds at ss_hot and 2 of 200 at ff_hot it could not (these are the seeds whose DC sweep of en kept the core running, and the 72 seeds whose sweep lost its point were not run as power cycles). With en low the block stayed on at 98 to 168 uA of supply current and vbn at 0.23 to 0.31 V, both after a disable and from a supply ramp with en held low.

## Fix
Each of the seven devices is now ten equal instances on the same nodes with the same total fins. Nncore1 is 10 x 5 fins, Nncore2 10 x 40, Nncascode2 10 x 160, Npcore1 and Npcore2 10 x 5 at 84 nm, and Npcascode1 and Npcascode2 10 x 40. Without mismatch the circuit is unchanged, and the benches that merge parallel devices see the former devices again (under the name of each group's first instance). The vbn_pump side is unchanged.

The table gives the vbn copy's current over seeds 1 to 20 as a ratio to its nominal current, with the largest over the smallest (x).

| Corner | Nominal | Single devices | x | Ten instances | x |
|---|---|---|---|---|---|
| tt | 4.060 uA | 0.21 to 2.65 | 12.8 | 0.70 to 1.24 | 1.78 |
| ss_hot | 4.827 uA | 0.38 to 2.07 | 5.4 | 0.80 to 1.17 | 1.47 |
| ss_cold | 2.757 uA | 0.13 to 3.16 | 23.5 | 0.60 to 1.30 | 2.16 |
| ff_cold | 3.692 uA | 0.24 to 3.36 | 13.7 | 0.58 to 1.33 | 2.28 |
| ff_hot | 6.526 uA | 0.37 to 2.17 | 5.8 | 0.78 to 1.18 | 1.50 |

The nominal current moved by less than 0.002 % at every corner. Over 200 seeds the standard deviation of the current's logarithm fell from 42 to 83 % to 13 to 25 %, and that of vbn itself from 8.4 to 9.5 % to 2.6 to 2.8 %. What is left comes mostly from Nncore1, whose instances carry about 60 % of the variance because their offsets move vbn as well as the core current. More instances of Nncore1 are the next step if a block needs a tighter copy.

vbn_pump's nominal current is the same to five digits. Its 20-seed spread is a new draw, because the block now takes 63 more random numbers ahead of the vbn_pump side, and it came out wider at tt, ss_hot and ff_hot (x1.44 against x1.25 at tt) and narrower at ss_cold and ff_cold. Over 200 seeds it is narrower at every corner (log standard deviation 9.1 to 10.5 %, against 9.5 to 16.3 % with single devices), because the starved cores no longer pull on pgate. The same redraw moves every seed figure of the benches that run with mismatch.

The split core turns off at every seed. With en swept from vdd to 0 V in DC, no seed of the 200 at any corner kept a running core. Every seed whose sweep lost its point where the core lets go (33 in all) was run as a power cycle and turned off.

A power cycle ramps the supply over 10 ns with en low, raises en over 100 ps at 12 ns, lowers it at 612 ns and raises it again at 1112 ns. It ran without mismatch, at the four seeds of each corner with the least and most current in either copy, and at the 33 seeds above. After each rise of en the vbn copy settled within 1 % in 2.0 to 4.5 ns and vbn_pump's copy in 3.0 to 6.7 ns, both at their DC values. While disabled the block drew 16 nA (ss_cold) to 1.7 uA (ff_hot) with vbn below 2.8 mV.

## Runs
A scratch DC deck of bias_gen alone, with en driven through 1 kOhm, vbn copied by an offset-free 4-fin device and vbn_pump by an offset-free copy of one pump reference leg (4 fins on 100 kOhm), both drains at vdd/2. It ran on the block of commit 34ac7ba and on the split block at every corner with seeds 1 to 20 and 1 to 200, once with each device's threshold stepped alone by 10 mV, and for every seed with en swept from vdd to 0 V. The power cycles ran on a transient of the same deck, with the largest step cut from 100 ps to 20 ps and 5 ps where a run lost its step on an edge of en. The single-device seeds that stayed on in the DC sweep stayed on in the power cycle too. Those decks are not in the repository.

The blocks bench through `signoff sim` at tt and ss_hot and the pump bench at tt and ss_cold, each on commit 34ac7ba and on the split block, gave the same figures except those taken over mismatch seeds. bias_startup_ns stayed at 93.61 ns (tt) and 128.19 ns (ss_hot), and the block's share of the jitter at 0.012 ps (tt) and 0.020 ps (ss_hot).

# Ring tails follow the supply

## Cause
The ring's output common mode rides on vdd, and so does the common source node of each stage, which sits one pair Vgs below the input's high level. The 16-fin, 42 nm tails carry about 80 uA at band 15, so that node is only 0.17 V above ground at tt and 0.12 V at ss_hot, and the tails work at the edge of triode. Their current then follows vdd, while the isum diode that sets vtail has a fixed Vds. The replica holds the swing at the current it is given, so the frequency follows the current.

A scratch deck with the ring and replica, the bias chain and the buffers on separate supplies gave these figures at band 15 and the middle tap, from the schematic. At tt the pushing was 0.613 %/% with every supply moved and 0.559 %/% with only the ring and replica supply moved. At ss_hot it was 1.207 %/% with every supply moved, 1.057 %/% from the ring and replica supply, 0.158 %/% from the bias chain's supply and -0.007 %/% from the buffers' supply. At ss_hot the common source node rose 3.7 mV for each 1 % (6.65 mV) of ring supply, the ring current rose 1.45 %, the swing rose 1.0 mV and vtail did not move. A DC deck of the bias chain alone, driving isum into a fixed 0.37 V, put most of the chain's share in band_dac, whose output current moved 0.14 %/% at tt and 0.50 %/% at ss_hot at band 15, against 0.02 to 0.05 %/% for vtoi at the middle tap.

## Fix
None in the blocks yet. The changed tail bias, with a less dense pair and a reference whose drain follows vdd, is described in the plan changes and the supply pushing attempt records, and is to be built after its review.

## Runs
Scratch decks on the blocks of commit 1d769ee at tt and ss_hot, described in the first supply pushing attempt's record. They are not in the repository.

# Jitter, attempt 2: the force amplifier scaled with the chain

## Change
On top of attempt 1, vtoi's force amplifier was widened eightfold as well: the bias sink, diode and tail (8 to 64 uA of tail), the input pair (128 to 1024 fins at 84 nm), the mirror loads (32 to 256 fins) and Cdrive (1 pF to 8 pF), so that the force loop keeps its poles. A second trial added a vbn detector to vtoi (a 1-fin, 1 um PMOS pull-up against an 8-fin NMOS on vbn) whose output pulls the amplifier output low while vbn is off.

## Reason
After attempt 1 the amplifier's four devices carry 15.4 nV/rtHz of the chain's 22.8 nV/rtHz at 1 MHz at tt. Their input-referred noise does not depend on the chain's scale, only on the amplifier's own current.

## Result
The chain's `.noise` at the tt lock point gave 20.2 nV/rtHz at 100 kHz and 17.7 nV/rtHz at 1 MHz referred to vctrl, 149 and 131 Hz/rtHz of frequency noise, and 4.40 ps of chain jitter through the tt loop, against 5.69 ps for attempt 1. It costs 0.11 mA more. The other corners gave 4.48 ps (ss_hot), 4.83 ps (ss_cold), 4.08 ps (ff_cold) and 3.81 ps (ff_hot). The input pair's gate leakage on vctrl rose from 4 to 13 pA to 34 to 102 pA over the corners, far below the specification's 5 nA.

The blocks bench at tt failed in its start-up run, whose operating point is taken with the PLL disabled. Gmin stepping, true gmin stepping and source stepping all ended with every node at NaN. In a deck that holds only that operating point, the failure followed the amplifier's size and not the rest of the chain: with the amplifier at its former size the point converged, and with the amplifier at twice, four or eight times its size, or with only the input pair widened, it failed. With the vbn detector it still failed, and it kept failing after the bias core's disabled state was defined (the failure note on the scaled bias core). This attempt is not used, so the amplifier stays at its former size.

## Deck
The operating point deck is the blocks bench's start-up deck at tt, cut after its `.control` line, with `op` in place of the transient. The noise runs are those of attempt 1.

## CPU
The noise runs took 2 to 4 s a corner. Each operating point trial took about 20 s, and the failed blocks bench at tt took about 6 CPU minutes before its start-up run.

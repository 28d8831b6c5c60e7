# Jitter, attempt 2: the force amplifier scaled with the chain

## Change
On top of attempt 1, vtoi's force amplifier was widened eightfold as well: the bias sink, diode and tail (8 to 64 uA of tail), the input pair (128 to 1024 fins at 84 nm), the mirror loads (32 to 256 fins) and Cdrive (1 pF to 8 pF), so that the force loop keeps its poles. A second trial added a vbn detector to vtoi (a 1-fin, 1 um PMOS pull-up against an 8-fin NMOS on vbn) whose output pulls the amplifier output low while vbn is off.

## Reason
After attempt 1 the amplifier's four devices carry 15.4 nV/rtHz of the chain's 22.8 nV/rtHz at 1 MHz at tt. Their input-referred noise does not depend on the chain's scale, only on the amplifier's own current.

## Result
The chain's `.noise` at the tt lock point gave 20.2 nV/rtHz at 100 kHz and 17.7 nV/rtHz at 1 MHz referred to vctrl, 149 and 131 Hz/rtHz of frequency noise, and 4.40 ps of chain jitter through the tt loop, against 5.69 ps for attempt 1. It costs 0.11 mA more. The other corners gave 4.48 ps (ss_hot), 4.83 ps (ss_cold), 4.08 ps (ff_cold) and 3.81 ps (ff_hot). The input pair's gate leakage on vctrl rose from 4 to 13 pA to 34 to 102 pA over the corners, far below the specification's 5 nA.

The blocks bench at tt failed in its start-up run, whose operating point is taken with the PLL disabled. Gmin stepping, true gmin stepping and source stepping all ended with every node at NaN. In a deck that holds only that operating point, the failure followed the amplifier's size and not the rest of the chain: with the amplifier at its former size the point converged, and with the amplifier at twice, four or eight times its size, or with only the input pair widened, it failed. With the vbn detector it still failed, and it kept failing after the bias core's disabled state was defined (the failure note on the scaled bias core).

A 2-fin PMOS on en that holds the replica amplifier's bias diode at vdd while disabled (Nbias_off) then let the point converge at tt. The blocks bench at tt met every row it measures with this design (tuning as before to the fourth digit, supply pushing 0.1262 %/%, bias start-up 66.40 ns, band step 4.79 ns, spur -85.98 dBc, loop bandwidth 4.26 MHz, phase margin 61.265 deg, lock time 5.514 us). At ff_cold the blocks bench failed in its start-up run at the disabled operating point, after its tuning points had given the former figures (fmin 1.6048 GHz, fmax 7.6956 GHz against 7.6951, supply pushing 0.0994 %/% against 0.0987). The disabled point alone failed at ss_hot, ss_cold and ff_cold and converged at tt and ff_hot, and the bias chain deck at ff_cold lost its operating point in 4 of its DC sweeps, which the cells of attempt 1 did not. This attempt is not used.

## Deck
The operating point deck is the blocks bench's start-up deck at tt, cut after its `.control` line, with `op` in place of the transient. The noise runs are those of attempt 1.

## CPU
The noise runs took 2 to 4 s a corner. Each operating point trial took about 20 s. The blocks bench took about 6 CPU minutes at tt before its start-up run failed with the first design, 529.5 s at tt with Nbias_off, and 318.4 s of oscillator points at ff_cold before its start-up run failed. The bias chain deck took 53 to 69 s a corner, and 173 s at ff_cold.

# A start soon after power-up counts at low force taps

## Cause
vmid's filter (Rmid 250 kOhm, Cmid 5 pF) hangs on tap_drift, which sees about 250 kOhm into the 1 MOhm force string. While Cmid is empty every tap sits at about half its level, and it follows Cmid's charge with a time constant of (Rmid + 250 kOhm) x Cmid, about 2.5 us at tt and 3.3 us at ss_hot with the spread. The 256 ns bias wait covers the bias chain, not the string. At tt, with every node at 0 V, the supply ramped to 0.7 V in 1 ns and band 8, the ring ran 8.8 % slow at the end of the bias wait (4.105 GHz against 4.503 GHz from the operating point).

With the shipped logic around a loop fitted at each corner, a start right after power-up at every corner and N mostly took one band faster. It locked 19.7 mV above the bottom of the control window at ss_hot N = 18 (trim 15) and 23.5 mV above it at tt N = 18, against at least 71 mV from a settled start. Six of the twenty cases recounted and locked only at 7.70 us. Every case locked, none set fail, and bandwidth and phase margin stayed inside their limits.

No bench saw it. The blocks bench's start-up run drives vctrl from a source, so the string is not in its path, and every other bench starts from an operating point, where Cmid is already charged.

## Fix
The datasheet's Starting the PLL and Control logic, section Calibration, tell you to write start at least 20 us after vdd has reached its operating range, and the datasheet's lock time is given for a start after that wait. The circuit is unchanged.

## Runs
Transient scratch decks from a 0 V start at tt and ss_hot, and the logic's RTL around a loop fitted at each corner, at N = 12 to 18, filed with the report of this failure after commit af41087, whose circuits and logic are those of this commit. The decks are not in the repository, and they were not run again for this note.

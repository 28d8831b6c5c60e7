# Divider and edge noise benches drive the eightfold delay cell too weakly

## Cause
The divider bench and the edge noise deck of the loop noise part drive their tap stages from a sine through 2 kOhm, which stands for the output resistance of a ring stage's symmetric load. With every device and load capacitor of the delay cell eight times as large, a ring stage's output resistance is an eighth of that and its input capacitance is eight times as large. Through 2 kOhm the tap stage's input then has a time constant far longer than the ring period, so its swing collapses.

At tt the blocks bench gave 14 wrong periods at 1.1 times fmax (3, 4, 3 and 4 at N = 12, 14, 16 and 18) and then stopped with "no N counted right, so the divider delay is unknown", so none of its rows was printed. The loop bench's divider run at 4 GHz still counted N = 12 right, with a delay of 137.9 ps against 113.7 ps for the first cell. With the divider bench alone changed, the blocks bench went on to the jitter estimate and stopped in the edge noise deck with "no rising crossing after 0.8000 ns".

## Fix
The source resistance of both decks must follow the ring stage, and an eighth of the 2 kOhm is 250 Ohm. The duty cycle bench already probes the cell's own output resistance (0.423 kOhm for this cell at the N = 16 lock point), and the same probe would serve both decks. In a scratch copy of the repository with `Rclkp` and `Rclkn` of both decks set to 250 Ohm, the blocks bench at tt counted every N right (0 wrong periods) with a delay of 113.3 to 113.9 ps, which is the first cell's delay with 2 kOhm, and ran the edge noise deck through. The benches were not changed then. With the fourfold cell that the design now uses, both decks drive through 500 Ohm, a quarter of the first cell's 2 kOhm, and the blocks bench at tt counted every N right (divider_errors 0, divider_first_edge_ps 0.09).

## Runs
`signoff sim signoff/txclk.toml blocks --corner tt` on the eightfold delay cell, in the working tree and in scratch copies with the changed decks. The scratch copies are not in the repository.

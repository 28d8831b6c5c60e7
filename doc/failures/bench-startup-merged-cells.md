# Start-up run stopped on the merged cells at ff_cold

## Cause
With the oscillator deck's parallel devices and degenerated branches merged, the start-up run at ff_cold stopped with "Timestep too small" at 2.01 ns, on the pll_en edge through the bench's 1 kOhm. The oscillator points ran on the same merged cells at every corner with no failure, and the start-up run on the cells as drawn passes at ff_cold.

## Fix
The start-up run keeps the cells as drawn. Only the oscillator points take the merged cells, checked against one point on the cells as drawn.

## Runs
Clean-clone CI run of commit 4dfb488, blocks bench at ff_cold: oscillator_startup_3 stopped at 2.01 ns with a time step of 4.4e-24 s on node pll_en. The blocks bench at ff_cold on commit acdb8da, with the start-up on the cells as drawn, gave a start-up of 63.13 ns and a band step of 10.43 ns.

# Buffer output edges too slow into 20 fF

## Cause
The first output stage of 14 NMOS and 21 PMOS fins behind a 4 and 6 fin predriver gave 20-80 % edges of 16.6 ps (rise) and 19.1 ps (fall) into 20 fF at tt. A second sizing of 24 and 32 fins behind 7 and 10 fins met the 15 ps limit at tt with 11.4 and 11.8 ps, but the edges grew to 19.5 and 18.7 ps at ss_hot, where the drive current is lowest.

## Fix
The output stage now has 36 NMOS and 48 PMOS fins behind a 10 and 14 fin predriver. Its edges are 8.5 and 8.6 ps at tt and 14.2 and 13.5 ps at ss_hot, while the supply current at 4 GHz into 20 fF rose from 87 to 96 uA at tt.

## How it showed
The ring-driven bench at 4 GHz (four-stage copy of the draft delay cell, 20 fF plus 1 fF wire on the output) measured the edges at tt and then at ss_hot.

## Runs
Shown and fixed in the block's own bench deck, run by hand on the working tree before commit b54c2fc, which holds the fixed block. That deck is not in the repository.

# Chain noise part's injections too small for the rebuilt replica

## Cause
The chain noise part measures the ring's gain in vtail and in vbp from oscillator points with small currents injected into each node, and requires each to move the ring by 0.2 to 2 %. With the regulation amplifier driving vtail directly and vbp taken straight from the replica stage's low level, both nodes are stiffer (about 60 Ohm and 50 Ohm at tt), so the first cell's 0.2 uA and 0.6 uA moved the ring by 0.021 % and 0.08 %, and the part stopped.

## Fix
The injections are 8 uA into vtail and 16 uA into vbp, which move the ring by +0.61 % and -0.31 % at tt, and twice the vbp current is predicted within 2.3 %. The test's stand-in for the ring takes the new node resistances.

## Runs
The chain noise part through a scratch driver at tt, and the blocks bench at tt.

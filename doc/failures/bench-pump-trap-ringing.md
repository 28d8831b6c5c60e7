# Trapezoidal ringing on the held control voltage

## Cause
The first decks held vctrl through 10 Ohm, with only the pump's drains and the wire load on the node in the offset deck and C2 in the other. That pole, 13 ps or less, is stiff against the 200 ps steps between edges, and the trapezoidal rule let the current through the holding resistor alternate by 1.3 uA from step to step after every pump pulse. A cycle window that ended between edges then integrated a charge error of tens of aC, and two of 20 seeds showed the pump gain with the wrong sign.

## Fix
Both decks hold vctrl through 100 Ohm into the loop filter, a 130 ps pole that the steps resolve. The offsets of the first ten seeds then agreed within 0.6 ps with an earlier run whose windows ended after the ringing had died out.

## Runs
Shown by the offset part of the pump bench at tt on the working tree before commit 20f3221, which holds the 100 Ohm decks.

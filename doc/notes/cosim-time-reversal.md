# Time reversal in the Icarus co-simulation

The first channel deck printed about forty lines of "Error: time reversal ... in Icarus Shim VPI"
during a 12 us run, although the code and the cycle count came out right (`logic_check` deck,
tt, 97.5 cycles).

Cause: cal_sar.sv had `timescale 1ns / 1ps`, so the shim advanced VVP in 1 ps ticks. When
ngspice rejects a time step just after a clock edge it backs up by a few tens of picoseconds,
which is then more than one VVP tick behind the time that VVP has already reached.

Fix: `timescale 1ns / 1ns`. The logic changes only on clock edges 100 ns apart, so a 1 ns tick
loses nothing, and a back-up shorter than one tick is accepted by the shim. The same deck then ran
with no error line.

# Replica return buffer phase margin

The return buffer that holds C_rep's return plate at v_int was first compensated for its own
1.2 pF hold capacitor. Opened at its feedback gate (bench `replica_buffer`), with the return
switch and the ten units of C_rep on its output as during integration, it showed 40 deg of phase
margin at 2.2 MHz at tt. Its output pole, 6.25 uA of drive into about 7 pF, sat below the
crossover that the 1.2 pF Miller capacitor set.

The drive and sink currents were tripled to 18.75 uA and the Miller capacitor raised to 3.5 pF,
with the zero resistor cut to about 2.7 kohm to follow 1/gm of the drive device. The margin is
now 74 deg at 1.31 MHz at tt, 79 deg at ss_cold and 72 deg at ff_hot
(`signoff sim signoff/heightshaper.toml replica_buffer --corner C`, schematic). The buffer's
systematic offset grew from -1.4 to -3.0 mV, which cancels at the strobe when plate a returns to
the raw tap. The extra current costs about 15 uW. The buffer was made a subcircuit of its own
inside replica.sp so that a bench can open its loop.

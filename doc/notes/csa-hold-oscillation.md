# CSA oscillation with the reset fully on

With the reset gate pulled to vdd during hold, the CSA oscillated at about 15 MHz between
0.15 V and 0.6 V at its output (csa bench, tt). When hold fell, the output was left near 0.8 V,
with the amplifier node against its ceiling, and only the subthreshold reset current could bring
it back, over more than 100 us.

Cause: the fully on reset device (W/L = 1/3, tens of kilohm) puts a resistor in parallel with Cf.
With the 2 pF detector its pole and zero lie at about 4 MHz and 200 MHz, so the feedback factor is
one through the loop's crossover region instead of Cf/(Cf + Cdet). The amplifier is compensated for
a feedback factor of about 1/60 only.

Fix: hold switches 0.5 uA, about ten times the replica current, into the reset-gate replica diode
instead of pulling the gate to vdd. The reset then has about one twentieth of its normal
resistance (a few megohm, with R_hold Cf near 0.2 us). Its zero stays below 1 MHz and the loop
keeps its normal phase margin. Because the gate never leaves weak inversion, releasing it injects
almost no channel charge. The gate falls back through the 250 kohm, 2 pF ramp and the
replica diode in about 2 us. The csa bench shows a flat output during hold at tt, ff_cold and
ss_cold, and an 8 fC step after the release that differs by under 0.3 mV from a channel that was
never held (ff_hot 2.4 mV).

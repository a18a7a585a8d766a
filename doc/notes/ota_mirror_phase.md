# OTA mirror pole and low-pass peaking

The first OTA used an NMOS output mirror of 16 um by 8 um devices to raise the output resistance. The low-pass (OTA1, OTA2, C1, C2) then peaked by 0.5 dB and its -3 dB point moved to 1.29 MHz against 1.01 MHz from Gm/(2 pi sqrt(2) C2), with 12 degrees of excess phase at 1 MHz.

The cause was the pole at the mirror gate, about 8 MHz with 1.2 pF of gate capacitance on 60 uS. Half of the signal current passes through this mirror, so its phase lag adds directly to each integrator and raises Q.

The fix was to shorten the mirror and attenuator loads to L = 1 to 2 um and keep the areas small, which puts the internal poles above 30 MHz. The excess phase at 1 MHz is now about 4 degrees and the low-pass no longer peaks. The longer NMOS had gained little output resistance anyway (intrinsic gain 31 at L = 4 um, 38 at L = 8 um).

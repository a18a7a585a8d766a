# Charge amplifier saturated after power-up

The first channel run at tt calibrated correctly and then gave a 4 fC peak of 0.9 mV. After the supply ramp the charge amplifier's input started near vss, so its output sat at about 0.84 V, far above its 0.23 V operating point. The hold switch in reset is a long NMOS in weak inversion, sized to pass only nanoamperes so that it adds little noise and charge, and it needed far longer than the 5 us before calibration to pull the input up. The shaper saw a saturated amplifier and almost no signal.

A start-up clamp was added to the feedback network (csa_feedback in spice/csa.sp). An NMOS of 1 x 0.5 um from the output to the input, gated by the output, conducts microamperes while the output is high and is off near balance, and a PMOS switch driven by hold_b keeps it out of the circuit outside the hold. In a supply-ramp run the input reached 0.246 V within 1 us and the output settled near 0.26 V before the end of the hold. The channel bench then gave 31.0 mV for 4 fC at tt (signoff sim, channel, tt).

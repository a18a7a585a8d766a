# Replica integration ratio and OTA output resistance

At tt with 8 uA tails the replica integrates 6.65 V_step, while Gm/C_rep alone (Gm 26.3 uS, C_rep 6.03 pF) predicts 6.97 V_step. The shortfall of about 4.6% is systematic and appears at every corner.

Two effects cause it. The OTA output runs from v_int + 3.56 V_step in the first half down to v_int - 7.11 V_step in the second, and the output conductance turns that difference of mean output voltage into a loss of 7.11/(Gm Rout) of the integrated charge. The cascoded output reaches only about 13 Mohm (Gm Rout about 330), because the NMOS intrinsic gain in this corner of the kit stays between 25 and 40 for any length from 1 to 8 um, so this term is about 2%. The rest comes from the OTA output node: at the chop its parasitic capacitance, charged to the top of the first ramp, is connected to plate b at the bottom of the second, which costs about C_parasitic/C_rep.

The calibration corrects both only if they are absorbed into the divider ratio, so the ratio (v_int - v_thl)/(v_hi - v_lo) should be set from the replica bench figure rather than from 7.11. Two circuit changes would remove the effects themselves: a regulated NMOS output cascode (it costs about 80 mV of low-end swing, which the replica does not have at ss 1.08 V), or returning plate a in the second half to a tap 7.11 V_step above the first return level, so that both halves ramp over the same output range and the output node does not jump at the chop.

# Calibration decided during the strobe's disturbances

The first calibrated channel at tt ended at code 22, where f_c is 1.20 MHz. A calibration run with
plate a, plate b, v_int and v_thl saved showed two causes. The comparator was clocked by strobe,
so it decided while the read switch was still pulling plate a from v_ret onto v_int. That switch
(1 um NMOS, 2 um PMOS) is weak at 0.72 V, and plate a stood 10 to 15 mV above v_int at the
decision. When clocked, the comparator's 40 um² input pair also draws its channel charge (about
60 fC) from both inputs. Plate b, which is C_rep in series with the 10 pF of v_int, moved about
17 mV and v_thl about 7 mV. Together they moved plate b against v_thl by 20 to 27 mV, and the
search kept bits that it should have dropped. The divider ratio of 36/5 was also above the 6.35
V_step that the replica integrates at 1 MHz.

Three changes were made. The logic clocks the comparator with a separate compare signal, half a
clock period after strobe, so plate a has settled on v_int before the decision. The read switch
is the wide one (4 um NMOS, 8 um PMOS). The remaining kickback, about 6 mV at tt, is taken up by
the divider ratio. With 32/5 the calibration ended at 1.026 MHz at tt but at 1.075 MHz at ss_hot,
where the replica reads low against the shaper. With 31/5 it ended between 0.974 and 1.025 MHz
at the five corners (`signoff sim cutoff --corner C`, tt at 0.976 MHz).

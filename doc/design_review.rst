Design review
=============

The plan was reviewed before design by reviewers who had no part in it and who were given only
the specification and the plan. They worked concrete cases through it by hand; nothing was
simulated at that stage. A second reading of the plan against the specification added DR9 to DR12.
Each finding below has been fixed in the plan or in the circuit, and names the bench or row that
covers it. Figures quoted by a covering bench are in the datasheet with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The replica integrates Gm(V_step + V_os) with V_step = 40 mV, so 1 mV of OTA3 offset moves
       f_c by 2.5 %. With sigma(V_os) of 2 to 3 mV the eight mismatch samples of the cutoff row
       would rarely all pass.
     - blocking
     - OTA3 is chopped. Its inputs and the plates of C_rep swap at mid-window, so the offset
       cancels at no cycle cost.
     - ``replica`` bench (``fc_shift_pct`` with +5 mV and -5 mV at OTA3's input), row
       ``cutoff_mismatch``
   * - DR2
     - Taps at 0.4 vdd put OTA3's inputs about 100 mV below the filter OTAs'. At ss, 1.08 V,
       -20 C its attenuator tail runs out of voltage and its Gm no longer tracks the filter's.
     - blocking
     - v_hi and v_lo are centred on vdd/2. The integration reference v_int is a separate tap.
     - ``replica`` bench (``tail_mv`` at every corner), row ``cutoff`` at ss_cold
   * - DR3
     - Resetting C_rep into a divider tap of about 58 kohm leaves 3 to 56 % of the previous
       swing, so every bit after the first starts from a wrong voltage.
     - blocking
     - The reset shorts C_rep's plates and parks them and OTA3's output on a buffered copy of
       v_int, so no tap delivers charge.
     - ``replica`` and ``cutoff`` benches (``crep_start_mv``, the voltage across C_rep at the
       start of every integration), row ``cutoff``
   * - DR4
     - A comparator offset of 2 mV against 256 mV is 2.3 % of f_c at 3 sigma, which the cutoff
       budget had counted at 1 sigma.
     - major
     - Input pair sized for sigma(V_os) of 0.7 mV or less. The cutoff budget is stated at 3 sigma.
     - ``comparator`` bench (``cmp_offset_mv``), own row ``comparator_offset`` (sigma over eight
       fixed-seed mismatch samples, at most 0.7 mV), row ``cutoff_mismatch``
   * - DR5
     - The OTA core runs at gm/Id of about 13, so Gm grows only as I^0.6. A linear 5-bit DAC
       spans too little Gm for the spread over corners, and the code saturates at ss_hot and
       ff_cold.
     - blocking
     - A constant-ratio code map, about 5.4 % in current per code and about 5:1 over the range,
       sized after the OTA's Gm exponent and the uncalibrated f_c had been measured.
     - ``dac`` bench (current at every code, ratio and largest step), row ``cutoff`` at ss_hot
       and ff_cold
   * - DR6
     - At ss, 1.08 V, -20 C the folded output of the charge amplifier plus an 8 fC swing passes a
       ceiling of vdd - 0.25 V, so the amplifier clips from about 5 fC.
     - blocking
     - Ceiling at vdd - 0.15 V and a lower folded-output level. The headroom plan holds the 8 fC
       point.
     - ``csa`` bench (``margin_mv`` at 8 fC), row ``inl`` at ss_cold
   * - DR7
     - Six charges after one calibration need 100 to 450 us of clocked transient, past the run
       time that the sign-off allows.
     - major
     - Each command bench runs its own calibration, then applies the code found as static levels
       through the same buffers and runs each charge on its own.
     - CI wall time printed by ``.ci/run``, row ``inl``
   * - DR8
     - With the plan's own noise factor the shaper OTAs give 134 uV at the output, not 110 uV.
       ENC becomes about 168 e at tt and 192 e at ss_hot.
     - minor
     - Budget corrected. Cu = 0.9 pF is the first step toward the 180 e stretch goal.
     - rows ``enc`` and ``enc_stretch``
   * - DR9
     - ENC is only computed from .noise on a quiet supply, and the supply bench starts at the
       shaper input. The folding node of the charge amplifier follows vdd, so counter ripple on
       the shared supply reaches the input and could add several hundred electrons unseen.
     - major
     - A channel transient with a switching counter load on vdd through the supply network,
       whose rms error at the output is combined with the .noise figure.
     - listed in signoff/pending until that bench exists
   * - DR10
     - C_rep's return plate on the divider tap v_int carries the integration current (about
       1 uA), which shifts v_int by tens of millivolts on a 58 kohm tap and moves f_c by up to 7 %.
     - blocking
     - The return plate is driven from a low-impedance buffer of v_int inside the replica. At the
       strobe the plate goes back to the raw tap, so the buffer's offset cancels.
     - ``replica`` bench (``vret_error_mv``), row ``cutoff``
   * - DR11
     - Calibration can start before the divider taps, vmid and the bias have settled after
       power-up, and the first trial then keeps a wrong MSB until the next power-up.
     - major
     - The datasheet gives a minimum of 5 us from valid vdd to the release of rst_n, against a
       tap settling time of 0.57 us at tt. The channel and calibration benches ramp vdd in 1 us
       and release rst_n exactly 5 us later.
     - ``divider`` bench (``settle_us``), ``channel`` bench (supply ramp, then release), row
       ``function``
   * - DR12
     - Releasing csa_hold turns the long reset device from fully on to weak inversion with a fast
       edge, and its channel charge lands on the input as a false hit and a slow pedestal that the
       INL runs never see.
     - major
     - The reset gate is released by a slow ramp inside the charge amplifier, during the last
       calibration trial, two microseconds before done.
     - ``csa`` bench (``step_change_mv`` and ``pedestal_mv``), ``inl`` bench (``release_error_pct``,
       an 8 fC hit just after the real release against the same hit at the static code), own row
       ``inl_release``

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
     - CI wall time printed by ``.ci/run``; one calibration a corner in the ``channel`` bench
       serves every channel row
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
     - ``channel`` bench (``counter_e``, ``enc_e``), row ``enc``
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
     - ``csa`` bench (``step_change_mv`` and ``pedestal_mv``), ``channel`` bench
       (``release_error_pct``, an 8 fC hit just after the real release against the same hit at the
       static code), own row ``inl_release``

Review of the first cut
-----------------------

The first cut of the whole channel was read as netlists and benches, and its sign-off run was
repeated on a clean clone. The .noise contributions, the whole channel's supply gain and one
OTA's DC transfer were taken from that run's own decks. Each finding names its failing case and
the bench or row that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - ENC 298.6 e at tt and 461.8 e at ff_hot. The charge amplifier gives 237 uV of the 378 uV at
       out at tt, half of it from undecoupled bias nodes and the fold source. Each OTA's PMOS diodes
       and mirror sources give 58 to 70 uV apiece. At ff_hot the weak-inversion reset discharges Cf
       during the shaping, and the gain rises from 5.48 mV/fC at 0.5 fC to 5.99 mV/fC at 4 fC.
     - blocking
     - The charge amplifier's bias nodes that reach the signal path (vcp, the input cascode gate and
       the sink gate) are filtered by rhigh and cap_cmim and shorted during hold, the fold source is
       560 um by 2 um, and the clamp is off outside hold. Each shaper section is two unit OTAs on
       doubled capacitor units, and the OTA's mirrors run at lower gm/Id (8u/1.2u, sinks 2.4u/2.4u).
     - ``channel`` bench (``noise_uv``, ``enc_quiet_e``, ``gain_0p5fc_mv_per_fc`` to
       ``gain_8fc_mv_per_fc``), rows ``enc`` and ``enc_stretch``
   * - R2
     - INL 1.70 % at tt and 4.42 % at ff_cold. OTA0 and OTA1 see about 148 mV at 8 fC, and at the
       calibrated code of ff_cold one OTA's Gm falls 1 % at about 60 mV.
     - blocking
     - The high-pass time constant is 2/omega_0 (peak factor about 0.5) with a 60 fF feedback
       capacitor, so hp swings less for the same output, and the start-up clamp no longer conducts
       outside hold (C1).
     - ``channel`` bench (``inl_pct`` with the gain at each charge), row ``inl``
   * - R3
     - An 8 fC hit 1.75 us after done is 6.0 % low at tt and 18.8 % at ss_cold, because the reset
       settles from its hold operating point to its free one over tens of microseconds.
     - blocking
     - The clamp is off outside hold, the hold current is 2 uA so that csa_out reaches its operating
       point before the release at ss_cold, and the input cascode keeps the input's drain near
       0.4 V, where the input's gate current through the reset stays small.
     - ``channel`` bench (``release_error_pct``), own row ``inl_release``; ``csa`` bench
   * - R4
     - The whole channel's supply gain is 1.07 V/V at out at 1 MHz, -6 dB referred to the shaper's
       input. The fold node follows the vdd-referred cascode gate into the input. No bench loads the
       supply with the pixel's counter.
     - blocking
     - An NMOS cascode on the input device's drain, its gate referred to vss and filtered, keeps the
       fold node's movement off the input. The channel bench runs a 16-bit ripple counter of kit
       cells on the pixel's supply (2 ohm a rail, 10 pF) and adds its rms disturbance at out to the
       .noise figure.
     - ``channel`` bench (``csa_supply_gain``, ``channel_supply_gain``, ``counter_e`` from a
       16-bit ripple counter of kit cells on the pixel's supply), own row ``channel_rejection``,
       row ``enc``
   * - R5
     - The reset-gate replica loop, the replica's return buffer and the OTAs at the tails of codes
       0 and 31 had no phase margin.
     - major
     - The reset-gate replica is its own subcircuit, whose loop the csa bench opens, held and free.
       The stability bench runs each shaper section at the tails of codes 0 and 31 from the bias
       block and the DAC, and prints the low-pass peaking. The return buffer's drive and Miller
       capacitor were raised (74 deg at tt).
     - ``stability`` bench, ``replica_buffer`` bench with own row ``buffer_stability``, ``csa``
       bench (``rgate_pm_deg``)
   * - R6
     - The psrr bench drove csa_out from a source through 2 kohm at mid code, with 0.8 dB of
       margin at ff_hot.
     - major
     - A trim search on the core's own .ac picks the code whose cutoff is nearest 1.0 MHz, and the
       charge amplifier's follower, on a quiet supply of its own, drives csa_out.
     - ``psrr`` bench, row ``psrr``; ``core_psrr`` on the extracted core
   * - R7
     - The lowest cutoff sample was 0.943 MHz, and the replica read up to 5 % low against the
       shaper at ss_hot.
     - major
     - The OTA mirror length was chosen for tracking (8u/1.2u), the replica bench prints the
       tracking at the code found, and the calibration ratio is 30/5 for the drawn core, whose plate
       wiring adds about 3.5 % of C_rep. The replica still reads about 2.6 % low at ss_hot, where
       the code reaches 30 to 31. The calibrated cutoff spans 0.996 to 1.042 MHz over the corners
       and 0.959 to 1.003 MHz over the eight samples, so the design margin of 4 % is missed by
       0.2 % at ss_hot and by 0.1 % in one sample.
     - ``cutoff`` bench, rows ``cutoff`` and ``cutoff_mismatch``; ``replica`` bench
   * - R8
     - Block benches took tail and bias currents from ideal sources.
     - minor
     - The stability, replica and csa benches take the OTA tails from the bias block and the DAC
       through kit buffers, and the startup bench ramps the bias block and the DAC themselves.
       Every bench still feeds its 10 uA reference from a current source with 10 Mohm, as the
       specification has the reference come from the bench.
     - the block benches
   * - R9
     - The review's block benches printed at tt only and had no rows.
     - minor
     - Own rows at every corner: ``comparator_offset``, ``crep_start``, ``divider_settle``,
       ``dac_range``, ``dac_step``, ``dac_monotonic``, ``buffer_stability``, ``inl_release``,
       ``channel_rejection``.
     - ``signoff run``
   * - R10
     - The crossings of the specification's ranges were never run, and passives against
       transistors make Cf about 36 fF instead of 44 fF at ss, -20 C.
     - major
     - ``make crossings`` runs the shortest block benches at ss -20 C 1.32 V, ff 85 C 1.08 V,
       ss -20 C 1.08 V with fast passives and ff 85 C 1.32 V with slow passives.
     - ``doc/crossings.md``
   * - R11
     - The channel benches included the schematic core after the sign-off netlist, so a drawn core
       would never have been simulated, and the replica held an ideal offset source.
     - major
     - The core is a listed cell with its layout, and a level file is left out where the sign-off
       netlist already defines its subcircuits. The replica bench shifts the threshold of the
       chopped OTA's input device instead (``delvto``).
     - ``channel``, ``cutoff`` and ``psrr`` benches on the extracted core
   * - R18
     - With the extracted core as its load the charge amplifier's loop had 51.3 deg (ss_cold, code 0).
     - major
     - Ccomp 200 fF, follower at 30 uA.
     - ``stability`` bench cutting the static channel, rows ``csa_stability``,
       ``csa_channel_stability``, ``csa_calibrated_stability``

Review of the high-pass change
------------------------------

Doubling the high-pass time constant to 2/omega_0 (14 units of C_hp), with a 60 fF feedback
capacitor to keep the 4 fC peak, was given with the specification to a reviewer who had no part
in it, together with a larger shaper unit capacitor and Gm scaled with it. The reviewer simulated
the shaper alone with an ideal step, and the charge amplifier with and without its start-up clamp.
With the change the 4 fC peak is 31.9 mV at 441 ns at tt, the pulse does not undershoot, OTA0 and
OTA1 see at most 115 mV at tt and 131 mV at ff_cold, and C_rep still resets within its window.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The start-up clamp conducts outside hold. At 8 fC csa_out sags from 24.6 to 19.8 mV/fC
       within 400 ns, so INL is 0.62 % at tt and 1.17 % at ff_cold with the change, against
       0.11 % without the clamp and 0.006 % for the shaper alone.
     - blocking
     - The clamp's gate follows csa_out through a pass device only while hold is high and is pulled
       to vss otherwise, so no path from csa_out into the input remains.
     - ``channel`` bench (``inl_pct``), row ``inl``; ``startup`` bench
   * - C2
     - A doubled C_rep halves the comparator's kick on plate b relative to the integrated
       voltage, so f_c lands 1.2 to 2 % low.
     - major
     - The replica keeps one OTA and ten units of C_rep. Each shaper section is built from two unit OTAs in parallel, each with its own tail mirror,
       on doubled capacitor unit counts, so the filter's Gm/C equals the replica's.
     - ``replica`` bench, rows ``cutoff`` and ``cutoff_mismatch``
   * - C3
     - Each OTA draws 3.25 times its tail, so a 1.2 pF unit with Gm doubled puts about 220 uW in
       the OTAs.
     - minor
     - The second unit of each section costs about 84 uW at tt. Power at tt is held to its limit by
       the power row.
     - row ``power``

Review of the changed channel
-----------------------------

The channel with the changes above, the two-unit shaper sections, the charge amplifier's input
cascode and filtered bias nodes, the recovery diode and the 30/5 calibration ratio was given with
the specification to a further reviewer with no part in it. The reviewer ran the channel bench at
tt, ss_hot and ff_hot on the extracted core, and short decks of the charge amplifier and shaper.
The recovery diode was found to add about 3 e at ff_hot and to leave the gain at 8 fC within
0.02 % of its value without the diode, the filtered bias nodes to move an 8 fC peak 1.75 us after
the hold release by at most 0.21 %, and the core's supply rejection to stay at 38.6 dB or more.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - ENC at ss_hot is 256.7 e with the calibrated code at 31, and 253 to 256 e at codes 29 to
       31. The shaper gives 63 % of the noise power at out there.
     - blocking
     - The feedback capacitor is 50 fF, so the step at csa_out is 20 % larger for the same charge
       and the shaper's noise referred to the input falls by that much. The 4 fC peak rises to
       about 38 mV at tt.
     - row ``enc`` at ss_hot
   * - S2
     - The whole channel's supply rejection is 19.7 dB at ss_hot and 19.8 dB at ff_hot. The
       recovery diode's n-well on vdd carries the ripple into the input: without the diode the
       figure is 22.1 and 22.7 dB.
     - major
     - The diode's well is fed from vdd through 2 Mohm and 2 pF to vss.
     - own row ``channel_rejection``
   * - S3
     - The csa bench stopped at ff_hot with a time step too small on the OTA tail line, so its
       rows had no value there.
     - minor
     - The bench loads each charge amplifier with the real high-pass of two OTA units on 16.8 pF,
       with which the run completes.
     - own rows ``reset_loop_stability``, ``csa_held_stability`` and ``csa_headroom``

Review of the counting channel
------------------------------

The signed-off channel of cf80d2c was run as a photon-counting pixel (static channel at each
corner's calibrated code, extracted core) with detector leakage, a train of hits and an over-range
hit, and its repository was read against the specification. The channel failed as a counting
pixel: 0.1 nA of leakage put csa_out 25 mV under its ceiling at ss_cold and a 4 fC hit read
94.8 % low, 4 fC hits at a mean 1 Mcps lifted csa_out by 0.34 V at tt, and after 80 fC csa_out was
still 280 mV up 400 us later at ss_cold. The charge amplifier's feedback was therefore replaced
(next section). The other findings follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R12
     - ``make channel``, the README's main job, stops on a fresh clone because the core's layout
       has not been built.
     - minor
     - The target builds the logic and the core's layout first. The README says that ``signoff
       sim`` simulates every block from its schematic.
     - run: ``make -n channel`` and ``make build/gds/core.gds`` on a fresh clone of a62c04b
       (the layout is written in 0.6 s before the channel bench starts)
   * - R13
     - At ss_hot and code 31 the OTA tails leave saturation (xtail_att 88 mV against a Vdsat of
       209 mV) and the output cascodes keep 16 and 24 mV. Gm then moves +2.7/-2.0 % for -/+50 mV of
       common mode, the replica and the shaper track 2.6 % apart, and calibration runs to code 31.
     - major
     - The OTA's cascode bias was raised and the diode side of its PMOS mirror cascoded, and the
       DAC was rescaled to steps of 1.0557 with fine units of 1/17 (design note "Replica offset
       and tracking at ss_hot"). In ``signoff sim`` runs of commit 169dfa1 the replica bench then gives 0.244 to
       0.388 % (ss_hot) against 0.5 %, and the channel bench calibrates to codes 3 (ff_cold) to
       29 (ss_hot). Still open:
       the attenuator's tail runs in triode at the top codes of the slow corners (-91 to -114 mV
       of Vds - Vdsat at ss_hot codes 27 to 31, -68 and -76 mV at ss_cold codes 29 and 31,
       operating points on the schematic), so code 29 at ss_hot meets code_margin with no code
       to spare.
     - ``replica`` bench at every corner, row ``replica_offset``; own row ``code_margin``
       (calibrated code from 2 to 29)
   * - R14
     - The core's supplies are single 0.3 um Metal4 tracks with single vias and the pins at one
       end. With wire resistance the tails fall from 8.13 to 7.26 uA along the OTA row and the
       cutoff at tt moves from 0.998 to 0.944 MHz at a fixed code. The replica sits 480 um from the
       tail diode, C_rep's centroid 266 um from C2's, the OTA port spines run 0.3 um apart with
       nothing between, and a tap sits inside a matched group.
     - major
     - The supplies are 5 um Metal4 straps with via arrays and 1.2 um spines in each block, with
       the pins in the middle of the row. The tail diode and the replica's OTA sit in the middle of
       the OTA row, C_rep sits in the shaper's capacitor array about C2's centroid, ground spines
       run between each OTA's port spines, and taps are kept out of matched groups. In ``make core-rc`` on
       commit 169dfa1 the tails now spread 0.8 to 1.2 % along the row, the cutoff at tt and code 16
       moves 1.1 % with wire resistance (5.4 % before), and the core's rejection is 38.93 (ss_hot)
       to 46.96 dB (ff_cold).
     - ``make core-rc`` (psrr bench on an R+C extraction at every corner, with every tail's
       current), recorded in the datasheet
   * - R15
     - No bench moves vss, and the psrr bench keeps the charge amplifier on a quiet supply.
     - major
     - The channel bench bounces the pixel's rails together against the board's ground with the
       detector's return on the pixel's vss and on the board's ground, and the datasheet states
       how the return must be decoupled.
     - ``channel`` bench (``vss_rejection_pixel_db``, ``vss_rejection_board_db``,
       ``csa_vss_gain_board``)
   * - R16
     - The model can't see a wrong shaping time: its row was the 4 fC peak, which does not depend
       on Gm/C, and the divider fault (cutoff 0.641 MHz) passed at 1.15 %. A 95 fC hit gave NaN.
       The replica's gain and the offsets were written by the bench rather than measured.
     - major
     - The model bench compares the model's cutoff and peaking time with the transistors' at the
       same code, the model stops on a non-finite state, and its parameters come from their own
       benches (doc/model.md).
     - ``model`` bench, own rows on the cutoff and peaking time; fault ``shaper_output_capacitor``;
       tests/test_model_range.py
   * - R17
     - README gave Cf as 60 fF; the comparator bench's common mode was 0.358 vdd against v_thl at
       0.404 vdd; the reset test ran on the synthesis netlist only; the fast hold check used the
       slow RC corner; seven of the rule script's twelve checks had no one-violation case;
       stability.sp and csa.sp fed ibias from an ideal source at the benched code only; the
       model's testbench tops were in benches/.
     - minor
     - Each corrected where it stood.
     - tests/test_rules.py (a case for every check), own row ``logic_reset_routed``, ``flow``
       bench, ``comparator`` bench, ``stability`` bench at codes 0 and 31

Review of the charge amplifier's new feedback
---------------------------------------------

Two proposals for the new feedback were given with the specification to reviewers with no part in
them, who hunted failing cases by hand and in their own ngspice decks of the present amplifier,
shaper and bias with the proposed feedback (schematic, one thread). The first proposal had a
linear weak-inversion reset sized for about 1.5 nA, a pole-zero copy whose node followed the input
through a current conveyor, a class-AB servo and a replica clamp. Its findings P1 to P8 led to the
second proposal, whose findings are K1 to K10.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - how it was taken
     - covered by
   * - P1
     - A hold boost of the reset's gate by 40 times lowers the held amplifier's phase margin to
       54.5 to 55.9 degrees, and to 39.5 degrees with the copy on the output.
     - blocking
     - The reset's gate is no longer boosted during hold. A separate start-up path settles the
       input.
     - own row ``csa_held_stability``
   * - P2
     - The copy device's drain must follow the input within millivolts, or its current differs
       from the reset's.
     - major
     - The copy drains into the high-pass node from the same source node as the reset, and both
       are saturated, so their drains do not need to match.
     - ``counting`` bench (``rate_error``)
   * - P3
     - A copy of 2 um by 6 um units against one reset unit has about 4.5 % sigma of ratio.
     - minor
     - Accepted. Its share of the rate error was measured (K4).
     - ``counting`` bench (``rate_error``)
   * - P4
     - A conveyor that holds the copy's node at the input's level needs a regulated stage of its
       own.
     - major
     - No conveyor: see P2.
     - none needed
   * - P5
     - A linear reset sized for 2 nA adds so much shot noise that ENC at ss_hot reaches 254 to
       257 e, and it tracks only 1.4 to 1.5 nA before the output runs 1.15 times higher.
     - blocking
     - The reset is exponential: it carries about 0.15 nA at rest and grows as exp(dV/nUt) with
       the step.
     - row ``enc`` at ss_hot
   * - P6
     - At tt the fold source (138 uV at out) and its filter resistor (55 uV) are noisier than the
       input device (110 uV), so a noisier feedback has no room.
     - major
     - The exponential reset adds about 2q x 0.3 nA at rest, so the series noise was left as it
       was.
     - row ``enc``
   * - P7
     - A clamp that starts conducting by voltage inside the 8 fC range bends the gain; one
       limited by current at about 200 mV does not.
     - major
     - The recovery diode and clamp by voltage are gone outside hold; the exponential reset clears
       over-range.
     - ``counting`` bench (``recovery_error``), row ``inl``
   * - P8
     - A servo faster than about 0.15/us takes the hits' mean current and drops the baseline.
     - major
     - The servo is milliseconds slow at rest.
     - ``counting`` bench (``rate_error``)

The second proposal is the feedback as built (spice/csa.sp): a PMOS follower lifts csa_out to cz,
one weak-inversion PMOS reset unit from cz into the input carries I0 at rest and grows as
exp(dV/nUt) with a step, a copy of 336 units from cz into pz and 336 sink units make the pole-zero
cancellation exact for any waveform, and a slow leakage servo keeps the reset at I0. Its reviewer
simulated the proposal with ideal sinks and a behavioural servo, since those were not yet
designed, at code 16 and with mismatch stood in for by widening the reset unit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - how it was taken
     - covered by
   * - K1
     - Without the start-up clamp the reset gate's node (about 6 pF of gates) slews at I0/C and
       the reset, which shares the follower's current with 336 copies, passes 8.9 nA: at the
       release csa_out is still 615 mV from its operating point (tt).
     - blocking
     - The clamp stays during hold, a bank of 1024 replica units settles the gate during hold, and
       64 sink units take the clamp's overshoot out of the input during hold.
     - ``csa`` bench (``release_offset_mv``), ``startup`` bench at codes 0 and 31
   * - K2
     - Sinks mirrored from a diode at 0.15 nA: the diode's Vgs is 1.6 mV at ff_hot, so each output
       carries up to 29 times I0, pz sits 34.7 mV low and out's baseline moves 0.74 mV a code.
     - blocking
     - Every sink (input, copy, the gate's replica) is the same 0.15 um by 16 um unit on one gate
       node, so the copy's balance holds whatever the unit carries. A slow baseline servo holds pz
       at vdd/2 against the DC that is left.
     - own row ``baseline_code``
   * - K3
     - An NMOS at Vgs = 0 passes 3.5 nA (1 um by 4 um) at ff_hot, so a class-AB servo cannot idle
       at picoamps there.
     - major
     - The servo's sink is a stack of two long narrow units, and both outputs rest off outside a
       dead zone of nUt ln 2.
     - row ``enc`` at every corner
   * - K4
     - The copy's ratio is off centre (the drain voltages differ, C_hp/Cf is 332 with the
       capacitors' perimeter, and one reset unit's mismatch is 2.7 to 4.7 % sigma), so rate_error
       reaches 1.03 % at ff_hot for a 3-sigma draw of a 0.5 um by 4 um unit.
     - major
     - Open. The rate row is met on the nominal design with 0.11 to 0.20 % (counting bench,
       schematic), but no mismatch sample of the counting bench has been run, and the unit is
       still 0.5 um by 4 um.
     - own row ``rate_error`` (nominal only)
   * - K5
     - The high-pass node is 18 to 25 kohm at code 16, not 1/(104 uS), which halves the DC that
       pz may take for baseline_code.
     - major
     - Taken into the baseline servo on pz.
     - own row ``baseline_code``
   * - K6
     - The servo's loop gain follows its own output current, so its margin falls with leakage and
       its response at rest takes milliseconds.
     - major
     - The servo's margin is printed with the loop broken at its output current at +5 and -5 nA.
       The slow response at rest is kept, because a fast servo would take the hits' mean current.
     - own row ``servo_loop_stability``
   * - K7
     - The reset only sources current into the input. A 5 nA leakage step against the signal
       drives csa_out to its floor within 3 us at tt, and the channel stays dead until the slow
       servo has followed.
     - major
     - Open. The leakage row starts from an operating point with the leakage applied and is met,
       but a step of leakage is not covered by any row.
     - none yet
   * - K8
     - A follower current under about 2 uA fails the 80 fC recovery at ss_cold (77.7 % at 1 uA).
     - major
     - The follower carries 5 uA.
     - own row ``recovery_error``
   * - K9
     - The copy's drains put 0.27 pF on pz, and tied to cz its wells would add 0.6 % to the ratio
       error.
     - minor
     - The copy's wells are on vdd.
     - own row ``rate_error``
   * - K10
     - The servo cannot tell leakage from the hits' mean current. After sustained flux it keeps
       supplying that current, and when the flux stops csa_out goes to its floor until the servo
       unwinds (milliseconds for the servo as built).
     - major
     - Open, and stated in the datasheet. The counting records give the baseline shift against
       rate.
     - ``make counting-records`` (not a row)

Review of the start-up boost
----------------------------

After a 1 us supply ramp at ss_cold the reset gate vg, coupled up to 0.76 V by the ramp, and the
sink bias nsink settled too slowly during hold, so that csa_out was still about 0.4 V above its
rest at the release and the first hits after calibration read 44 to 79 % low (channel bench,
ss_cold, schematic, rows ``function`` and ``inl_release``). The fix is a boost for the first
microseconds of hold (``csa_start`` in spice/csa.sp, timed by hold through an RC): the sink bias
is fed with eight times the unit current, the hold sink works only then, and the baseline
servo's integrator is preset from a replica of its source and sink. The change was given with the
specification to a reviewer with no part in it, who simulated it in decks of its own (one
loaded amplifier powered by a 1 us ramp against one powered from the start, schematic). Its
findings are B1 to B8.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - how it was taken
     - covered by
   * - B1
     - With 64 hold-sink units working only within the boost, the boost at ff_cold (2.6 us) ends
       with the input 14.5 mV above its rest, and csa_out stays at its floor for more than 28 us
       after the release.
     - blocking
     - The hold sink has 128 units. The channel bench at ff_cold then gives 43.69 mV for the 4 fC
       hit and 0.383 % for the 8 fC hit after the release (``signoff sim``, schematic).
     - ``channel`` bench at ff_cold (rows ``function``, ``inl_release``)
   * - B2
     - With a 100 us supply ramp hold rises with vdd, the RC follows it and the boost never runs.
       pz is then 23 to 53 mV above its rest at the first hit, as it was before the change.
     - major
     - Open. The peak at pz was within 0.5 % of the reference in the reviewer's decks. The
       datasheet gives the 1 us ramp as the condition of its power-up figures.
     - none
   * - B3
     - The preset misses the DC that reaches pz past the copy, which is what the baseline servo
       takes: at ff_hot pz is 48 mV above its rest after the release and needs about 200 us to
       return.
     - major
     - Open. The 8 fC hit after the release misses its row at ff_hot in the sign-off run of
       f97aeb7 (3.266 %), and the row is listed in ``signoff/pending``.
     - ``channel`` bench at ff_hot (row ``inl_release``)
   * - B4
     - A second reset with rst_n low for 1 us leaves 1.6 us of hold after the boost at ss_cold,
       and csa_out is 457 mV high at the release.
     - major
     - The datasheet states the 5 us minimum of rst_n for every assertion, not only after
       power-up.
     - none (a condition of use)
   * - B5
     - czref sits 8 to 13 mV low during hold, so vg is about 10 mV low at the release and csa_out
       rests up to 40 mV low for tens of microseconds.
     - minor
     - Accepted. csa_out 11.5 us after the release is printed by the csa bench.
     - ``csa`` bench (``release_offset_mv``)
   * - B6
     - A reset within about 3 us of the last fall of hold gets no boost, since the RC has not
       discharged.
     - minor
     - Accepted. The channel was settled in that case in the reviewer's decks.
     - none
   * - B7
     - The csa and stability benches tie the boost of their separate feedback cells low, so the
       held loop is not checked in the boost state.
     - minor
     - Open.
     - none
   * - B8
     - Simulation robustness: transients stopped on a time step too small at the boost's edges,
       and operating points failed to converge with the new idle nodes.
     - minor
     - The boost's edges and the hold sink's node carry 20 fF, the idle preset diode is tied to
       vss, the bank keeps its gate on vg, and the csa bench releases its held channel for the
       operating points of its held-loop analysis.
     - ``csa`` bench at every corner

.subckt csa_amplifier in csa_out hold ibias vdd vss

* bias mirrors from the ibias diode
xpdiode ibias ibias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2      ; 10 uA reference, 8u fingers near weak inversion
xpfold fold pgate vdd vdd sg13_lv_pmos w=560u l=2u ng=70        ; 113 uA, long against flicker, 8u fingers keep vdsat low for the ceiling
xpnbias nbias pgate vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1       ; half finger, 2.5 uA
xpncas vnc pgate vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1          ; half finger, 2.5 uA
xpnicas vnic_diode pgate vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1  ; half finger, 2.5 uA

* mirror gate filter
* the fold source mirrors the reference 11:1, so the noise of the reference and its diode would
* reach the input node amplified. the gate line is filtered at about 4 kHz, and the filter is
* bypassed while hold is high so that the bias settles within the power-up delay. a mos capacitor
* here adds more gate current noise than it removes.
* the fold source has four times the diode's length, which moves the ratio by about 5 % over the
* corners. the filter resistor sits over an n-well on vdd, since its capacitance to the substrate
* would otherwise carry supply ripple onto the gate.
xrfilter ibias pgate vdd rhigh w=0.5u l=736u b=0                ; 2 Mohm, its drop from the gate leakage stays under 3 mV at ff hot
xcfilter pgate vdd cap_cmim w=81.6u l=81.6u                     ; 10 pF, referred to vdd like the mirror
xpbypass ibias hold_b pgate vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; shorts the filter resistor during hold
* each of the two cells inverts hold itself, so the stability bench can run either on its own
xpinv hold_b hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1     ; minimum inverter
xninv hold_b hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; minimum inverter

* cascode and sink bias
xnbias nbias nbias vss vss sg13_lv_nmos w=6u l=2u ng=3          ; 2.5 uA, same finger as the sinks
xnncas vnc vnc vss vss sg13_lv_nmos w=1.5u l=4u ng=1            ; weak diode, leaves the sink and its cascode saturated at the low amp level of ff hot
xncascode vcp_diode nbias_quiet vss vss sg13_lv_nmos w=6u l=2u ng=3 ; 2.5 uA into the cascode gate diode
xpcascode vcp_diode vcp_diode vdd vdd sg13_lv_pmos w=2u l=2.5u ng=1 ; weak diode sets vsd of the folding source
xnnicas vnic_diode vnic_diode vss vss sg13_lv_nmos w=0.5u l=18u ng=1 ; weak diode puts the input drain near 0.4 V, high enough that its gate leakage stays small against the reset

* quiet cascode and sink gates
* noise on the sink gate reaches the amplifier node through the sink's whole gm, and noise on a
* cascode gate moves the fold node or the input drain, whose conductance turns it into current.
* each gate is filtered, and the filter is shorted while hold is high like the mirror gate. the
* follower sink stays on the diode, since its cdg would carry the output swing onto a filtered gate
* and lower the loop gain.
xrnbias nbias nbias_quiet vss rhigh w=0.5u l=2208u b=0          ; 6 Mohm, its noise current into the capacitor is what the sink sees
xcnbias nbias_quiet vss cap_cmim w=51.6u l=51.6u                ; 4 pF, corner near 7 kHz
xnbypass_nbias nbias hold nbias_quiet vss sg13_lv_nmos w=1u l=0.13u ng=1 ; shorts the resistor during hold
xrvcp vcp_diode vcp vdd rhigh w=0.5u l=736u b=0                 ; 2 Mohm, corner near 33 kHz, over an n-well on vdd like the mirror filter
xcvcp vcp vdd cap_cmim w=40u l=40u                              ; 2.4 pF, referred to vdd so that the fold node follows vdd
xnbypass_vcp vcp_diode hold vcp vss sg13_lv_nmos w=1u l=0.13u ng=1 ; shorts the resistor during hold, nmos since vcp sits near 0.4 V at ss cold
xrvnic vnic_diode vnic vss rhigh w=0.5u l=736u b=0              ; 2 Mohm, corner near 16 kHz
xcvnic vnic vss cap_cmim w=57.7u l=57.7u                        ; 5 pF, holds the input cascode gate against the fold node's swing through its cdg
xpbypass_vnic vnic_diode hold_b vnic vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; shorts the resistor during hold

* input stage and folded cascode
* the fold node follows vdd with the cascode gate, so the fold source's vsd stays fixed. the input
* cascode keeps that swing off the input device's drain, whose cdg and gds would carry it into
* the input node.
xninput drain in vss vss sg13_lv_nmos w=160u l=1u ng=32         ; 97 uA, gm above 2 mS in weak inversion, low vgs
xnicas fold vnic drain vss sg13_lv_nmos w=40u l=2u ng=8         ; input cascode, long for gm ro, narrow for a small cdg onto vnic
xpcas amp vcp fold vdd sg13_lv_pmos w=40u l=1u ng=8             ; 16 uA cascode in weak inversion, low vdsat
xnsinkcas amp vnc sinkmid vss sg13_lv_nmos w=32u l=1u ng=8      ; sink cascode in weak inversion, saturates at the low amp level of ff hot
xnsink sinkmid nbias_quiet vss vss sg13_lv_nmos w=40u l=2u ng=20 ; 16 uA sink, wide for low vdsat
xccomp amp vss cap_cmim w=10u l=10u                             ; 150 fF dominant pole

* follower inside the loop
xnfollow vdd amp csa_out csa_out sg13_lv_nmos w=30u l=1u ng=6   ; 20 uA, isolated p-well on its source for gain, vgs lifts amp above the sink at ff hot
xnfsink csa_out nbias vss vss sg13_lv_nmos w=48u l=2u ng=24     ; 20 uA follower sink
ciso csa_out vdd 100f                                           ; isolated p-well junction, estimate

* wire estimates
cwire_in in vss 5f
cwire_fold fold vss 10f
cwire_amp amp vss 5f
cwire_out csa_out vss 10f

.ends csa_amplifier

.subckt csa_feedback in csa_out hold ibias vdd vss

* feedback
xcf in csa_out cap_cmim w=5.77u l=5.77u                        ; 50 fF, 38 mV at out for 4 fC with tau_hp = 2/(2 pi f_c), the larger step lowers the shaper's noise at the input
xnreset csa_out rgate in vss sg13_lv_nmos w=1u l=3u ng=1       ; wide enough to avoid narrow-width spread, subthreshold resistor
xresetgate vrgdrain vrgdrain rgate hold_b ibias vdd vss reset_gate
xpinv hold_b hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1     ; minimum inverter
xninv hold_b hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; minimum inverter

* start-up clamp
* after a supply ramp the input starts below its operating point and the output saturates high,
* where the weak-inversion reset passes only nanoamps. while hold is high the clamp is a diode from
* the output to the input, on until the output comes within a threshold of the input. outside hold
* its gate is pulled to vss, because at ff hot the input sits only 0.16 V above vss and a clamp
* gated by the output would load the input like a second reset.
xnclamp csa_out clampgate in vss sg13_lv_nmos w=0.5u l=10u ng=1 ; about 3 uA at start-up, 30 pA at ff hot when off
xnclamppass csa_out hold clampgate vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; gate follows the output during hold
xnclampoff clampgate hold_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; gate to vss outside hold

* recovery diode
* a hit far beyond 8 fc drives the output to its ceiling, and the reset alone would return it at its
* saturation current of tens of picoamps. this diode conducts once the output is about 0.3 V above
* the input and is off within the 8 fc range. its well sits near vdd, which raises its threshold by
* body effect. the well is fed from vdd through a filter, because its junctions carried vdd ripple
* into the input and cost the channel about 2 dB of supply rejection at the hot corners.
xprecover csa_out in in quiet_well sg13_lv_pmos w=0.5u l=2u ng=1 ; 40 to 270 nA at 0.5 V above the input, under a picoamp at 0.13 V (tt)
xrwell vdd quiet_well vdd rhigh w=0.5u l=736u b=0              ; 2 Mohm over an n-well on vdd, carries only the well's leakage
xcwell quiet_well vss cap_cmim w=36.5u l=36.5u                 ; 2 pF, 40 kHz with the resistor

.ends csa_feedback

* the replica loop is a cell of its own so that the csa bench can open it at the level shift input
.subckt reset_gate vrgdrain sense rgate hold_b ibias vdd vss

* replica bias
xpreplica replica ibias vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1  ; 0.6 uA for the input replica
xpshift nbias_feedback ibias vdd vdd sg13_lv_pmos w=1.6u l=0.5u ng=1 ; 1 uA for the level shift sink
xnshift nbias_feedback nbias_feedback vss vss sg13_lv_nmos w=2u l=2u ng=1 ; level shift sink diode
xpreset vrgdrain ibias vdd vdd sg13_lv_pmos w=2.2u l=20u ng=1       ; about 55 nA for the reset replica, R_f Cf near 14 us at tt

* replica loop
xnreplica replica replica vss vss sg13_lv_nmos w=5u l=1u ng=1  ; input device length at a fifth of its density, sits below the input
xnrgate vrgdrain vrg replica vss sg13_lv_nmos w=60u l=1u ng=12 ; 180 times the reset device in W/L
xnrshift vdd sense vrg vss sg13_lv_nmos w=2u l=1u ng=1          ; level shift keeps the replica saturated where its vgs is near zero (ff hot)
xnrsink vrg nbias_feedback vss vss sg13_lv_nmos w=2u l=2u ng=1  ; 1 uA level shift sink
xcrdrain vrgdrain vss cap_cmim w=18.3u l=18.3u                  ; 0.5 pF, compensates the replica loop

* hold and slow release of the reset gate
* hold raises the replica current fortyfold instead of pulling the gate to vdd. a fully on reset
* (tens of kohm) makes the feedback factor one up to several MHz and the loop oscillates. the
* gate stays in weak inversion, so the release injects almost no channel charge.
xrslow vrg rgate vss rppd w=0.5u l=481u b=0                    ; 250 kohm ramp resistor
xcslow rgate vss cap_cmim w=36.5u l=36.5u                      ; 2 pF ramp capacitor, 0.5 us with the resistor
xpholdsource holdsource ibias vdd vdd sg13_lv_pmos w=3.2u l=0.5u ng=1 ; 2 uA, forty times the replica current, settles the output within the hold at ss cold
xphold vrgdrain hold_b holdsource vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; hold switch into the replica diode

.ends reset_gate

* amplifier and feedback are separate cells so that the loop can be opened at the follower output
.subckt csa in csa_out hold ibias vdd vss
xamplifier in csa_out hold ibias vdd vss csa_amplifier
xfeedback in csa_out hold ibias vdd vss csa_feedback
.ends csa

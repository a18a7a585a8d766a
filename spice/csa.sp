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
xhinv hold hold_b vdd vss csa_inverter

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
xccomp amp vss cap_cmim w=11.55u l=11.55u                       ; 200 fF dominant pole, with the 30 uA follower 65 deg at ss cold against the core's wiring on pz and csa_out

* follower inside the loop
xnfollow vdd amp csa_out csa_out sg13_lv_nmos w=45u l=1u ng=9   ; 30 uA, isolated p-well on its source for gain, vgs lifts amp above the sink at ff hot
xnfsink csa_out nbias vss vss sg13_lv_nmos w=72u l=2u ng=36     ; 30 uA follower sink, its pole above the loop's crossover with the core's 0.8 pF on pz and csa_out
ciso csa_out vdd 150f                                           ; isolated p-well junction of the 45 um follower, estimate

* wire estimates
cwire_in in vss 5f
cwire_fold fold vss 10f
cwire_amp amp vss 5f
cwire_out csa_out vss 10f

.ends csa_amplifier

.subckt csa_feedback in csa_out pz cz czref nsink hold boost ibias vdd vss

xcf in csa_out cap_cmim w=5.77u l=5.77u                        ; 50 fF, 38 mV at out for 4 fC with tau_hp = 2/(2 pi f_c), the larger step lowers the shaper's noise at the input
xhinv hold hold_b vdd vss csa_inverter

* level shift
* the reset and its pole-zero copy both take their source from cz, so the follower's offset,
* nonlinearity and noise reach pz through both and cancel there
xpfollow vss csa_out cz cz sg13_lv_pmos w=20u l=2u ng=4         ; own well, weak inversion keeps csa_out high at ss cold
xpfsource cz ibias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1        ; 5 uA, the reset and its copy share it once a large hit turns the follower off
cwire_cz cz vss 20f

* unit current
* a sink unit carries I0, 0.15 nA at tt. at ff hot a unit passes about 1 nA with its gate at vss,
* so I0 rises to that there. every sink in the feedback is this unit on nsink, so the pole-zero
* balance holds whatever I0 is. the diode is 1024 units, so that nsink settles within the hold
xpunit nsink ibias vdd vdd sg13_lv_pmos w=2u l=4u ng=1          ; about 160 nA
xnunit nsink nsink vss vss sg13_lv_nmos w=153.6u l=16u ng=1024
* while boost is high, in the first microseconds of hold, seven more units feed the diode, so that
* nsink and the bank below reach their levels within the boost. at ss cold the diode alone took
* 12 us to bring nsink up, and the bank then pulled vg down from the 0.76 V that the ramp had
* coupled onto it no faster than 1024 I0 into its gates, so that vg was still 0.2 V high at the
* release and csa_out 0.4 V above its rest
xbinv boost boost_b vdd vss csa_inverter
xpboost boost_drain ibias vdd vdd sg13_lv_pmos w=14u l=4u ng=7 ; seven units of xpunit
xnboost_switch boost_drain boost nsink vss sg13_lv_nmos w=1u l=0.13u ng=1 ; nmos, nsink sits below 0.26 V; off, the units' drain rises to vdd and they stop

* reference for cz, 0.64 vdd
* during hold a divider of a two-hundredth of the impedance carries the reset gate's bank below,
* whose 0.15 to 0.4 uA would otherwise pull czref down by tens of mV and leave vg there after the
* release
xrtop vdd czref vdd rhigh w=0.5u l=530u b=0                     ; 1.44 Mohm over an n-well on vdd
xrbottom czref vss vss rhigh w=0.5u l=942u b=0                  ; 2.56 Mohm
xcczref czref vss cap_cmim w=36.5u l=36.5u                      ; 2 pF
xphold_top hold_top hold_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xrhold_top hold_top czref vdd rhigh w=0.5u l=2.65u b=0          ; 7.2 kohm
xrhold_bottom czref hold_bottom vss rhigh w=0.5u l=4.71u b=0    ; 12.8 kohm
xnhold_bottom hold_bottom hold vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* reset gate
* four diode-connected reset units at I0 from czref set vg, so that the reset carries I0 with cz at
* czref. during hold a bank of 1024 more units at the same current density settles vg within the
* power-up delay: from above at eight times the density while boost is high, then from below at
* I0, where its diodes pull up exponentially. afterwards it is cut off at its source, its drain and
* its sink, since its sink units alone pass 20 nA at tt and about 1 uA at ff hot with their gate
* at vss
xpreplica1 vg vg czref vdd sg13_lv_pmos w=0.5u l=4u ng=1
xpreplica2 vg vg czref vdd sg13_lv_pmos w=0.5u l=4u ng=1
xpreplica3 vg vg czref vdd sg13_lv_pmos w=0.5u l=4u ng=1
xpreplica4 vg vg czref vdd sg13_lv_pmos w=0.5u l=4u ng=1
xnreplica1 vg nsink vss vss sg13_lv_nmos w=0.15u l=16u ng=1
xnreplica2 vg nsink vss vss sg13_lv_nmos w=0.15u l=16u ng=1
xnreplica3 vg nsink vss vss sg13_lv_nmos w=0.15u l=16u ng=1
xnreplica4 vg nsink vss vss sg13_lv_nmos w=0.15u l=16u ng=1
xpbank_switch bank_source hold_b czref vdd sg13_lv_pmos w=8u l=0.13u ng=2
xpbank bank_drain vg bank_source vdd sg13_lv_pmos w=512u l=4u ng=1024
xnbank bank_drain bank_gate vss vss sg13_lv_nmos w=153.6u l=16u ng=1024
xnbank_pass bank_drain hold vg vss sg13_lv_nmos w=4u l=0.13u ng=1
xnbank_on nsink hold bank_gate vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnbank_off bank_gate hold_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcvg vg vss cap_cmim w=36.5u l=36.5u                            ; 2 pF

* reset and standing sink
xpreset in vg cz vdd sg13_lv_pmos w=0.5u l=4u ng=1                                   ; weak inversion, its current grows as exp(dV/nUt) with the step
xnstanding in nsink vss vss sg13_lv_nmos w=0.15u l=16u ng=1                            ; I0 out of the input, so that the reset carries I0 at rest

* hold sink
* the clamp below overshoots and leaves the input above its operating point, where only the
* standing sink would bring it back. while boost is high 128 sink units, at eight times I0 then,
* take that charge out, and the clamp returns what they take beyond it. they stop with the boost,
* so that in the rest of hold the reset carries I0 and the copy carries no more than its sinks into
* pz: 64 units on all of hold held csa_out 125 mV high and drove 3.3 uA into pz. 64 units within
* the boost left the input 15 mV high and csa_out at its floor at ff cold, where the boost is
* shortest. outside the boost the units' drain is tied to vdd, so that the switch at the input is
* reverse biased: with the drain left to the units, their floor held it at vss at ff hot, the
* switch leaked from the input and its shot noise and the servo's current against it raised the
* input noise current by about half (.noise of one loaded amplifier at 100 kHz, ff hot)
xnhold_switch in boost hold_sink_mid vss sg13_lv_nmos w=0.5u l=1u ng=1
xphold_tie hold_sink_mid boost vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; reverses the switch outside the boost
chold_sink_mid hold_sink_mid vss 20f                            ; without it the csa bench stopped on a time step too small at ss cold
xnhold_sink hold_sink_mid bank_gate vss vss sg13_lv_nmos w=19.2u l=16u ng=128

* start-up clamp
* after a supply ramp the input starts below its operating point and the output saturates high,
* where the follower's source is shared by all 337 reset units. while hold is high the clamp is a
* diode from the output to the input, on until the output comes within a threshold of the input.
* outside hold its gate is pulled to vss
xnclamp csa_out clampgate in vss sg13_lv_nmos w=0.5u l=10u ng=1 ; about 3 uA at start-up
xnclamppass csa_out hold clampgate vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; gate follows the output during hold
xnclampoff clampgate hold_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; gate to vss outside hold

* pole-zero copy
* 336 reset units (C_hp / Cf) into pz, and 336 sink units against their standing current. each
* array is one device of 336 fingers rather than 336 instances: its threshold mismatch is drawn
* once with the sigma of the whole area, as for the sum of the units, and the transients run
* thirteen times faster (197 s against 15 s for 20 us of three amplifiers, tt)
xpcopy pz vg cz vdd sg13_lv_pmos w=168u l=4u ng=336
xncopy pz nsink vss vss sg13_lv_nmos w=50.4u l=16u ng=336

.ends csa_feedback

.subckt csa_servo in cz czref nsink hold vdd vss

* two slow integrators of cz against czref, each with a built-in offset of nUt ln 2. one turns on a
* source into the input when cz stays above czref, the other a sink when it stays below. between
* them both outputs sit at vdd, so that neither device adds noise without leakage. hold parks
* them there
xintegrator_source cz czref vp nsink vdd vss csa_servo_integrator
xintegrator_sink czref cz vn_b nsink vdd vss csa_servo_integrator
xcvp vp vdd cap_cmim w=51.6u l=51.6u                            ; 4 pF
xcvn vn_b vdd cap_cmim w=81.6u l=81.6u                          ; 10 pF, the reset carries I0/2 when the sink acts against 2 I0 for the source, so this loop is four times faster
xpark_source vp hold_b vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
xpark_sink vn_b hold_b vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1

* source
xpsource in vp vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1

* sink, mirrored from the integrator's pmos output
* an nmos with its gate at vss still passes about 1 nA at ff hot; the stack of two cuts that
xpsink_drive vn vn_b vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1
xnsink_diode_top vn vn vn_mid vss sg13_lv_nmos w=0.15u l=16u ng=1
xnsink_diode_bottom vn_mid vn vss vss sg13_lv_nmos w=0.15u l=16u ng=1
xnsink_top in vn sink_mid vss sg13_lv_nmos w=0.15u l=16u ng=1
xnsink_bottom sink_mid vn vss vss sg13_lv_nmos w=0.15u l=16u ng=1

xhinv hold hold_b vdd vss csa_inverter
.ends csa_servo

.subckt csa_baseline pz nsink boost ibias vdd vss

* holds pz at vdd/2 against the dc that reaches it past the copy: the floors of the sinks on the
* input, the input device's gate current and the servo's dead zone, each 336 times over. without it
* pz sat 25 mV up at ff hot through the high-pass otas, whose gm moves with the code, and out's
* baseline moved 0.71 mV a code. with a tail of one unit the integrator still left pz 12 mV up at ff
* hot, so it has 16. its crossover is below a kilohertz, so a pulse never sees it, and its class a
* output's shot noise reaches the input divided by 336 squared
xrhalf_top vdd half vdd rhigh w=0.5u l=736u b=0                 ; 2 Mohm over an n-well on vdd
xrhalf_bottom half vss vss rhigh w=0.5u l=736u b=0              ; 2 Mohm
xchalf half vss cap_cmim w=25.8u l=25.8u                        ; 1 pF
xnsense mirror pz tail vss sg13_lv_nmos w=2u l=8u ng=1
xnreference drive half tail vss sg13_lv_nmos w=2u l=8u ng=1
xntail tail nsink vss vss sg13_lv_nmos w=2.4u l=16u ng=16
xpmirror mirror mirror vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1
xpdrive drive mirror vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1
xcdrive drive vss cap_cmim w=51.6u l=51.6u                      ; 4 pF
xpsource pz ibias vdd vdd sg13_lv_pmos w=2.4u l=0.5u ng=1       ; 1.5 uA
xnsink pz drive vss vss sg13_lv_nmos w=0.3u l=8u ng=1

* preset
* while boost is high the clamp and the copy move pz by hundreds of mV, and the integrator would
* wind up on that and need milliseconds to unwind. then drive is held at the gate voltage at which
* a replica of the sink takes a replica of the source's current, and the pair carries current only
* while boost is high
xbinv boost boost_b vdd vss csa_inverter
xppreset preset_mid ibias vdd vdd sg13_lv_pmos w=2.4u l=0.5u ng=1 ; replica of the source
xppreset_switch preset boost_b preset_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; drops a few mV at 1.5 uA
xnpreset preset preset vss vss sg13_lv_nmos w=0.3u l=8u ng=1    ; replica of the sink, as a diode
xnpreset_off preset boost_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; gives the idle diode a level
xnpreset_pass drive boost preset vss sg13_lv_nmos w=1u l=0.13u ng=1 ; transmission gate, since drive sits at 0.6 to 0.8 V; it only carries the integrator's few nA
xppreset_pass drive boost_b preset vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends csa_baseline

* boost for the first microseconds of hold, timed by hold through an rc of 4 us. it lasts 2.1 us
* (ff hot) to 5.4 us (ss cold) from the rise of hold, which leaves at least 5.4 us of the shortest
* hold (10.85 us) at the unit current before the release
.subckt csa_start hold boost vdd vss
xrdelay hold late vss rhigh w=0.5u l=736u b=0                   ; 2 Mohm
xcdelay late vss cap_cmim w=36.5u l=36.5u                       ; 2 pF
xlinv late late_b vdd vss csa_inverter
* minimum nand of hold and late_b
xpnand_hold boost_b hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpnand_late boost_b late_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xnnand_hold boost_b hold nand_mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnnand_late nand_mid late_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbinv boost_b boost vdd vss csa_inverter

* edge capacitance
* without it the transients of the csa bench stopped on a time step too small at the boost's end
cboost boost vss 200f
cboost_b boost_b vss 200f
clate_b late_b vss 200f
.ends csa_start

* minimum inverter
.subckt csa_inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends csa_inverter

* five-transistor ota with a tail of one unit; the output rises unless plus is above minus by nUt ln 2
.subckt csa_servo_integrator plus minus out nsink vdd vss
xnplus out plus tail vss sg13_lv_nmos w=1u l=2u ng=1
xnminus mirror minus tail vss sg13_lv_nmos w=2u l=2u ng=2
xntail tail nsink vss vss sg13_lv_nmos w=0.15u l=16u ng=1
xpmirror mirror mirror vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1
xpout out mirror vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1
.ends csa_servo_integrator

* amplifier, feedback and servo are separate cells so that the benches can open the amplifier's loop
* at the follower output and the servo's loop at its output current
.subckt csa in csa_out pz hold ibias vdd vss
xamplifier in csa_out hold ibias vdd vss csa_amplifier
xstart hold boost vdd vss csa_start
xfeedback in csa_out pz cz czref nsink hold boost ibias vdd vss csa_feedback
xservo in cz czref nsink hold vdd vss csa_servo
xbaseline pz nsink boost ibias vdd vss csa_baseline
.ends csa

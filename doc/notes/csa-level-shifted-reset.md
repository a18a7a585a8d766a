# Level-shifted reset with a pole-zero copy

## What was seen

With the weak-inversion NMOS reset and its replica loop, the channel could not count. On the
counting bench (tt, schematic) a 4 fC hit read 61.9 % off with 5 nA of detector leakage, the last
peaks of a 333 kcps train 21.9 % off, and a 4 fC hit 20 us after 80 fC 5.3 % off. The reset
carried only 10 to 100 pA, so leakage and the mean signal current moved csa_out far from its
operating point, and the shaper's high-pass turned each slow decay into an undershoot.

## Design

The feedback (csa_feedback in spice/csa.sp) keeps Cf and replaces the reset. A PMOS follower
lifts csa_out to cz, about a Vsg above it. The reset is one PMOS unit (0.5 x 4 um) from cz into
the input, in weak inversion at I0, so its current grows as exp(dV/nUt) with a step and a hit is
cleared within microseconds. A copy of 336 such units (C_hp / Cf) from cz into pz carries 336
times the reset's current at every instant, and 336 sink units take the copy's standing current
back out of pz. C_hp then sees the charge that the reset removes from Cf returned to pz, so the
high-pass sees a clean step and the shaper gives a CR-RC^2 pulse with no undershoot at any rate.
A standing sink unit on the input makes the reset carry I0 at rest.

| element | size | operating point (tt) |
|---|---|---|
| follower | PMOS 20/2 um in its own well, 5 uA source | csa_out 0.34 V, cz at czref |
| czref | rhigh divider, 0.64 vdd | 0.76 V |
| reset and copy unit | PMOS 0.5/4 um, well on vdd | I0 = 0.15 nA |
| sink unit | NMOS 0.15/16 um | gate (nsink) 0.079 V |
| reset gate vg | four diode-connected reset units at I0 from czref | 0.48 V |
| copy | one PMOS and one NMOS of 336 fingers | 50 nA each |

Every sink in the feedback is the same unit on nsink. At ff_hot an NMOS unit with its gate at vss
already passes about 1 nA (0.15/16 um, 1.08 nA, against 2.3 nA for 0.5/4 um), so I0 rises to that
floor there and the nsink diode sits at a few mV. The balance at pz still holds because the copy
and its sinks scale together.

The copy and its sinks are single devices of 336 fingers. Their threshold mismatch is drawn once
with the sigma of the whole area, which is the sigma of the sum of 336 units, and 20 us of three
amplifiers ran in 15 s against 197 s with repeated instances (tt). The finger version's peak at
pz was 0.4 % lower than with repeated units, from the shared diffusions.

## Leakage servo

The servo (csa_servo) has two slow integrators of cz against czref, each with an offset of
nUt ln 2 built in by a 2:1 input pair. One drives a PMOS unit that sources current into the input
when cz stays above czref, the other a stack of two NMOS units that sinks when it stays below.
Between them both outputs sit at vdd, so neither device adds noise without leakage, and hold parks
them there. Each integrator has a tail of one unit on 4 pF.

## Baseline servo

The dead zone lets the reset carry between I0/2 and 2 I0 before the servo acts, and the floors
of the sinks and the input device's gate current add to it. The copy multiplies that by 336: at
ff_hot pz sat 25.7 mV above vmid, and out's baseline moved 0.71 mV for one code (counting bench,
ff_hot, schematic), because the high-pass OTAs' Gm, which turns that current into a voltage,
changes with the code. csa_baseline holds pz at vdd/2 with a slow integrator and a class-A output
(1.5 uA source, NMOS sink) on pz. Its crossover is below a kilohertz, and its shot noise reaches
the input divided by 336 squared. With a tail of one unit it still left pz 12 mV up at ff_hot
(operating point), so it has 16. The step then fell to 0.030 mV (counting bench, ff_hot,
schematic).

## Start-up and hold

A reset fed by the follower cannot bring the input up after a supply ramp, because the copy shares
the follower's source with it. The start-up clamp therefore stays (csa-reset-and-clamp.md). It
overshoots, and the reset cannot take charge out of the input, so a hold sink takes that charge
out. vg carries the gates of 337 units and follows vdd through their gate-to-well capacitance
during the ramp. A bank of 1024 reset units with their sinks, at the unit's current density, is
switched onto vg during hold, and cut off at its source, drain and sink afterwards, since its sink
units alone pass 20 nA at tt and about 1 uA at ff_hot with their gate at vss. A divider of a
two-hundredth of the impedance carries the bank during hold, since the bank pulled czref, and vg
with it, 78 mV down (csa bench, tt, schematic).

With 64 hold-sink units on for all of hold, the 8 fC peak just after the release at the end of
calibration was 1.58 % off the static one at ss_hot (channel bench, schematic). These changes were
tried and not kept:

| change | result |
|---|---|
| copy and its sinks cut off pz by transmission gates during hold, baseline servo with 1024 more tail units during hold | 3.87 % after the release (channel bench, ss_hot, schematic) |
| a guard sinking from the input as exp(dV/nUt) when cz falls below czref, 16 reset units as its sensor, in place of the hold sink | csa_out at its floor until 25 us after the ramp, 9 us after the release (tt); csa_out held at 25 mV under a 5 nA step of leakage against the signal |
| a hold sink of 16 units in place of 64 | 0.797 % at ss_hot, but 44.36 % at ss_cold, where the 4 fC hit 15.5 us after the release read 18.8 mV against 20 to 50 mV; the csa bench's held operating point did not converge at ss_cold |
| a hold sink of 8 units | 22.37 % at ss_hot |
| a hold sink of 32 units | 0.983 % at ss_hot, not run at ss_cold |
| 64 units, and the baseline servo's integrator preset during hold to the gate voltage of a replica of its source and sink (1.5 uA during hold only) | 1.032 % at ss_hot, 78.7 % at ss_cold with the 4 fC hit at 11.7 mV; the csa bench's held operating point did not converge at ss_cold |

The last four lines are each one `signoff sim` of the channel bench at one corner (schematic), run
on commit f53f9d1 with the change applied. The unchanged design then gave 1.057 % at ss_hot and
78.69 % at ss_cold, with the 4 fC hit at 11.7 mV, so the ss_cold failure was not caused by any of
the changes. A deck of one loaded amplifier after a 1 us ramp showed the cause: at ss_cold vg and
nsink had not settled by the release. The start-up boost (csa-start-up-boost.md) settles them and
confines the hold sink to the first microseconds of hold.

## Figures

Schematic runs of `signoff sim` on this design before the start-up boost, one corner at a time.

| row | tt | ss_cold | ss_hot | ff_hot | ff_cold | limit |
|---|---|---|---|---|---|---|
| leakage_error (counting) | 0.405 % | 0.293 % | 0.488 % | 0.659 % | | at most 2 % |
| rate_error (counting) | 0.173 % | 0.195 % | 0.167 % | 0.113 % | | at most 1 % |
| recovery_error (counting) | 0.000 % | 0.019 % | 0.026 % | 0.036 % | | at most 1 % |
| baseline_code (counting) | 0.0189 mV | 0.0015 mV | 0.0007 mV | 0.0298 mV | | at most 0.2 mV |
| enc (channel) | | | 237.4 e | | | at most 250 e |
| inl (channel) | | | 0.107 % | | | at most 1 % |
| inl_release (channel) | | | 1.576 % | | | at most 1 % |
| channel_rejection (channel) | | | 19.98 dB | | | at least 20 dB |
| csa_headroom (csa) | 288.3 mV | 247.8 mV, first transient of the bench alone (the whole bench timed out after 30 minutes) | | | | at least 50 mV |
| csa_held_stability, codes 0 and 31 (csa) | 71.9, 75.8 deg | bench timed out | | | | at least 60 deg |
| csa_stability, codes 0 and 31 (stability) | 75.5, 79.1 deg | 73.2, 78.1 deg | 76.5, 79.6 deg | 76.2, 78.6 deg | 75.3, 79.1 deg | at least 60 deg |
| servo_loop_stability, 5 nA out of and into the input (stability) | 90.4, 78.9 deg | 90.1, 75.7 deg | 90.9, 76.1 deg | 96.2, 94.2 deg | 90.7, 81.8 deg | at least 60 deg |
| ota_stability (stability) | 86.3 deg | 86.5 deg | 86.8 deg | 84.8 deg | 85.4 deg | at least 60 deg |
| startup (startup) | 100.0 % | | | | | 97 to 103 % |

The counting rows at ff_hot come from the design before the sink integrator's capacitor grew from
4 to 10 pF, which leaves the operating points and the microsecond transients as they are. With
no leakage the servo's loop gain stays below one (its peak is -47 dB at tt and
-21 dB at ff_hot), so it has no crossover.
After a 1 us ramp and a hold to 16 us, csa_out is 130 mV above the powered copy at the release
and 20 mV below it 11.5 us later at both codes (startup bench, tt); the csa bench's own ramp
gives 124.8 mV and 1.4 mV. The 80 fC recovery of csa_out takes 13.0 us at tt (csa bench).

## Open

The reset is one-sided. A fall of csa_out below its rest, from charge of the other sign, a step of
leakage against the signal, or the servo holding the mean signal current after a long train, is
undone only by I0 until the servo's sink follows, which takes milliseconds. With 5 nA stepped into
the input at tt, csa_out reached its floor within 3 us (one loaded amplifier, schematic).

The copy ratio was run without mismatch only. M_r is a single unit, so its own draw sets the
ratio's draw; the counting rows were not run with mismatch samples.

## The csa bench at ss_cold

With the level-shifted reset the csa bench did not finish at ss_cold within its 30 minutes. Every
operating point of the bench failed there (gmin and source stepping) and fell back to a transient
operating point, which left the amplifiers near their ceiling (csa_out 0.573 V against 0.19 V) and
the held loop's .ac without a crossover. A shunt of 1e12 ohm on every node (rshunt, as in the
stability bench) lets the operating point converge. The whole bench then ran in 2 min 24 s at
ss_cold (`signoff sim`, schematic, commit 1dde9af with the shunt): headroom 248.5 mV, held-loop
margin 112.8 deg, 80 fC recovery 16.6 us. After a 1 us supply ramp csa_out is still 449 mV above its
free level at the release of hold and 418 mV above it 11.5 us later at ss_cold, so the first
microseconds after calibration at ss_cold depend on how fast the reset pulls the output down.

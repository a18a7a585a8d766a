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
| reset gate vg | four diode-connected reset units at I0 from czref | 0.49 V |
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
overshoots, and the reset cannot take charge out of the input, so a sink of 64 units works during
hold. The reset then carries 65 I0 during hold, which holds csa_out about 130 mV high (tt) and is
cleared within a few microseconds of the release. With the copy on pz during hold, the baseline
servo took over 336 times the sink's current, and after the release pz stood 30 mV low for
milliseconds (a copy of the csa bench's held channel with pz saved, ss_hot, schematic); the 8 fC peak after the release was
then 1.58 % off (channel bench, ss_hot, schematic). The copy and its sinks are therefore cut off
pz by transmission gates during hold, and the baseline servo runs with 1024 more tail units then.

A guard that sinks from the input when cz falls far below czref was tried in place of the hold
sink: with its sensor 16 reset units it held csa_out at 25 mV under 5 nA of leakage against the
signal and left csa_out at its floor until 25 us after the ramp (tt), so it was not kept.

vg carries the gates of 337 units and follows vdd through their gate-to-well capacitance during
the ramp. A bank of 1024 reset units with their sinks, at the unit's current density, is switched
onto vg during hold, and cut off at its source, drain and sink afterwards, since its sink units
alone pass 20 nA at tt and about 1 uA at ff_hot with their gate at vss. A divider of a
two-hundredth of the impedance carries the bank during hold, since the bank pulled czref, and vg
with it, 78 mV down (csa bench, tt, schematic).

## Open

The reset is one-sided. A fall of csa_out below its rest, from charge of the other sign, a step of
leakage against the signal, or the servo holding the mean signal current after a long train, is
undone only by I0 until the servo's sink follows, which takes milliseconds.

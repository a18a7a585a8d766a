# Start-up boost of the charge amplifier's feedback

## What was seen

With the level-shifted reset (csa-level-shifted-reset.md) the channel bench failed after
calibration at the slow cold corner. The 4 fC hit 15.5 us after the release of rst_n read 11.7 mV
against 20 to 50 mV, and the 8 fC hit before it 78.7 % low (ss_cold, schematic, commit f53f9d1).
The same runs gave 1.057 % for the 8 fC hit at ss_hot and 2.093 % at ff_hot, against 1 %, and
ENC at ff_hot was 288.8 e against 250 e.

## Cause

After a 1 us supply ramp the 1024-unit diode took about 12 us at ss_cold to bring nsink up at the
unit current, and the bank that sets the reset gate vg could pull vg down from the 0.76 V that the
ramp had coupled onto it no faster than 1024 I0 into some 9 pF. At the release of hold vg was still
0.2 V high, the reset was nearly off and csa_out sat 0.4 V above its rest, near its ceiling.

At the hot corners the hold sink was the cause. It pulled 64 I0 out of the input for the whole of
hold, the reset carried 65 I0 to match, and the copy carried 336 times that (3.3 uA) into pz. The
baseline servo wound up against it and pz was still tens of mV off after the release.

ENC at ff_hot came from the hold sink's switch. Outside hold its 64 units, each with about 1 nA
of floor current at ff_hot, held their common drain at vss, so the switch leaked from the input
with its full Vds, and the leakage servo's source ran against it. The input-referred noise
current at 100 kHz was 77 fA/rtHz in a .noise of one loaded amplifier at ff_hot, and 52 fA/rtHz
with the drain tied to vdd.

## Fix

`csa_start` raises boost for the first 2.1 us (ff_hot) to 5.4 us (ss_cold) of hold, timed by hold
through 2 Mohm and 2 pF. While boost is high, seven more units feed the nsink diode, the bank
pulls vg down at eight times its current, 128 hold-sink units clear the clamp's overshoot, and the
baseline servo's drive is held at the gate voltage of a replica of its source and sink. For the
rest of hold everything runs at I0, so vg approaches its level from below, where the bank's diodes
pull up exponentially, and the copy carries no more than its sinks. Outside the boost the hold
sink's drain is tied to vdd, which reverse-biases its switch.

Each step was checked in decks of one loaded amplifier powered by a 1 us ramp (schematic), and
then with `signoff sim` of the channel bench at one corner:

| hold sink | other changes | result |
|---|---|---|
| 64 units on all of hold | boost with the bank as a diode on its own node | ss_cold 0.295 %, ss_hot 0.16 %, tt 0.008 % for the 8 fC hit after the release; the csa bench's operating points failed at ss_cold, and a reviewer's deck left csa_out at its floor at ff_cold |
| 256 units within the boost | as above | ff_cold 0.436 %, ff_hot 0.212 %; ENC 291.1 e at ff_hot |
| 128 units within the boost, drain tied to vdd outside it | the bank's gate kept on vg, 20 fF on the switching nodes | ss_cold 0.906 %, ff_cold 0.383 % |

A bank on its own node kept vg from falling through the bank's gates when its source is cut off,
but left that node without a level when idle, and the csa bench's operating points then failed to
converge at ss_cold and ff_cold. The bank keeps its gate on vg, and vg ends 10 to 25 mV below its
level after the release. 64 units within the boost left the input 14.5 mV above its rest at
ff_cold, where the boost is shortest. 256 units left csa_out within 20 mV of its floor at the release at
ss_cold.

The transients of the csa bench stopped on a time step too small at the boost's edges until those
nodes carried 200 fF, and at ff_hot until the bench's hold source had a 10 ns edge into its kit
buffer. The held channel's operating point at code 0 did not converge at ss_cold, so the bench
releases that channel for the held loop's operating points, which do not use it.

## Figures

In the sign-off run of commit f97aeb7 (channel bench, core view) the 8 fC hit after the release is
0.08 % off at tt, 0.785 % at ss_cold, 0.164 % at ss_hot and 0.34 % at ff_cold, the 4 fC hit reads
34.2 to 43.7 mV at every corner, and ENC at ff_hot is 238.5 e. At ff_hot the 8 fC hit is 3.266 %
off, against 0.73 % in the `signoff sim` run with the bank on its own node (schematic), so the row
stays open at that corner. After 11.5 us csa_out is 11 to 71 mV under the level of a channel never
held (csa bench, schematic).

## Open

The review of the boost (design review, B1 to B8) leaves three cases open. With a 100 us supply
ramp the boost never runs, since hold rises with vdd. The preset misses the DC that reaches pz past
the copy, so at ff_hot pz is about 48 mV high after the release and returns in about 200 us. The
held loop is not checked in the boost state.

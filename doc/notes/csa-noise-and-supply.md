# Charge amplifier noise and supply rejection

The charge amplifier (csa_amplifier in spice/csa.sp) is a folded cascode with an NMOS input
device, a PMOS fold source mirrored about 11:1 from the 10 uA reference, and an NMOS follower
inside the loop. Its fold node follows vdd with the cascode gate vcp, which is a diode referred to
vdd and decoupled to vdd, so the fold source keeps a fixed source-drain voltage when vdd moves. An
NMOS cascode between the fold node and the input device (xnicas, gate vnic referred to vss) keeps
that movement off the input device's drain. Before it was added, the drain followed vdd, and its
gate-drain capacitance and output conductance carried the ripple into the input node, where the
noise gain of about 44 applies.

The bias lines that reach the signal path are filtered with rhigh and cap_cmim:

| node | filter | referred to | reason |
|---|---|---|---|
| pgate (fold source gate) | 2 Mohm, 10 pF and the fold source's gate | vdd | reference and diode noise, mirrored 11:1 |
| nbias_quiet (amplifier sink gate) | 6 Mohm, 4 pF | vss | the sink's whole gm acts on its gate noise |
| vcp (PMOS cascode gate) | 2 Mohm, 2.4 pF | vdd | moves the fold node, which the fold source's gds turns into current |
| vnic (input cascode gate) | 2 Mohm, 5 pF | vss | moves the input drain, which the input's gds turns into current |

Each resistor is shorted while hold is high, like the original mirror filter, so that the bias
settles within the power-up delay. The two resistors on vdd-referred nodes sit over an n-well on
vdd (body terminal on vdd). The follower sink stays on the unfiltered nbias diode, because the
loop suppresses its noise. The fold source is 560 um by 2 um, so its flicker and the noise of its
filtered gate are smaller. The reference diode keeps its 0.5 um length, because the feedback cell
mirrors the same ibias line. The fold current then lies between 109 uA (ss_hot) and 118 uA
(ff_cold), 113 uA at tt, against 117 uA before. The input drain sits at 0.41 to 0.59 V over the
corners.

## Noise at the output

Static .noise at out on the channel bench's static deck, at the code found by the channel bench on
98b5ca9 (14 at tt, 15 at ff_hot, 29 at ss_hot). Figures are rms at out over 1 kHz to 100 MHz, in uV.
A group is the rss of its devices' contributions.

| contribution | tt, 98b5ca9 | tt, now | ff_hot, 98b5ca9 | ff_hot, now | ss_hot, 98b5ca9 | ss_hot, now |
|---|---|---|---|---|---|---|
| xpfold (fold source) | 137 | 113 | 137 | 138 | 154 | 129 |
| xninput (input device) | 87 | 90 | 92 | 105 | 95 | 99 |
| xncascode and xpcascode (vcp) | 114 | 3 | 105 | 4 | 132 | 3 |
| xrfilter (mirror filter resistor) | 69 | 48 | 82 | 62 | 62 | 44 |
| xpnbias and xnbias (nbias) | 58 | 3 | 73 | 5 | 70 | 3 |
| xnsink (amplifier sink) | 47 | 42 | 46 | 51 | 53 | 48 |
| xrnbias, xrvcp, xrvnic (new filters) | | 25 | | 33 | | 22 |
| csa_amplifier | 225 | 162 | 230 | 197 | 250 | 179 |
| csa_feedback | 27 | 22 | 73 | 77 | 24 | 23 |
| shaper OTAs | 286 | 286 | 341 | 341 | 349 | 349 |
| noise_uv | 364.8 | 329.7 | 418.1 | 401.5 | 430.7 | 393.6 |

At tt the fold source now gives 103 uV of channel thermal noise, 30 uV of flicker and 37 uV of
gate noise (_igig), against 91, 91 and 47 uV before. Its thermal noise is left, since the fold
source runs near weak inversion. Degeneration or a lower gm/Id would need about 0.1 V more of
source-drain voltage, and at ss_cold the fold source and the PMOS cascode have none to spare at
the 8 fC peak (137 mV for the cascode in the csa bench). A larger fold and input current lowers
the thermal share but fails the hold release at ss_cold (see below).

The fold source's thermal noise rises to 126 uV at ff_hot, because the amplifier now keeps its
loop gain there and passes the full noise of the fold node. On 98b5ca9 the sink cascode sat in
triode at ff_hot (46 mV drain-source voltage), the loop gain at 100 kHz was 15.6 dB, and the
charge gain at 1 fC was 6.23 mV/fC. With the sink cascode gate lower (xnncas 1.5 um wide) the
cascode keeps 89 mV there, the loop gain is 21.2 dB and the gain is 7.14 mV/fC.

## Supply rejection

Gains at 1 MHz from the channel bench's supply run. channel_rejection_db is the shaper's gain from
csa_out to out over channel_supply_gain.

| corner | csa_supply_gain, 98b5ca9 | csa_supply_gain, now | channel_rejection_db, 98b5ca9 | channel_rejection_db, now |
|---|---|---|---|---|
| tt | 1.4332 | 0.0550 | -3.15 | 24.62 |
| ss_cold | 1.2602 | 0.0375 | -2.03 | 27.91 |
| ss_hot | 1.4633 | 0.0692 | -3.39 | 21.70 |
| ff_hot | 1.2275 | 0.0586 | -1.85 | 23.14 |

What is left comes from three paths at tt. The input drain still moves by 3.0 % of vdd through
the cascode's finite gain and through its gate-drain capacitance onto vnic. The fold node moves 1 %
less than vdd. pgate moves 0.05 % against vdd through the gate-drain capacitance of the small
mirrors, which the fold source's gm turns into current.

## Channel runs

`signoff sim signoff/heightshaper.toml channel --corner CORNER --samples 0`, on 98b5ca9 and on the
commit that added this note. At ff_cold (code 2) the same circuit gave enc_e 204.4,
channel_rejection_db 26.1 (csa_supply_gain 0.0468), inl_pct 1.762 and release_error_pct 1.326.
98b5ca9 was not run there.

| figure | tt, 98b5ca9 | tt, now | ss_cold, 98b5ca9 | ss_cold, now | ss_hot, 98b5ca9 | ss_hot, now | ff_hot, 98b5ca9 | ff_hot, now |
|---|---|---|---|---|---|---|---|---|
| code | 14 | 14 | 16 | 16 | 29 | 29 | 15 | 15 |
| peak_mv (4 fC) | 31.96 | 32.09 | 17.07 | 16.24 | 28.30 | 28.64 | 27.48 | 29.48 |
| gain_1fc_mv_per_fc | 8.008 | 8.042 | 7.216 | 7.290 | 7.187 | 7.217 | 6.234 | 7.135 |
| gain_8fc_mv_per_fc | 7.825 | 7.820 | 7.126 | 7.205 | 7.062 | 7.101 | 6.334 | 6.550 |
| inl_pct | 0.619 | 0.671 | 0.251 | 0.246 | 0.336 | 0.318 | 1.266 | 2.284 |
| release_error_pct | 2.432 | 1.834 | 11.685 | 15.88 | 2.635 | 2.46 | 0.539 | 1.136 |
| noise_uv | 364.83 | 329.68 | 306.73 | 280.31 | 430.73 | 393.59 | 418.07 | 401.52 |
| enc_quiet_e | 284.4 | 255.9 | 265.3 | 240.0 | 374.1 | 340.4 | 418.6 | 351.2 |
| enc_e | 284.9 | 256.4 | 265.7 | 240.4 | 374.4 | 340.7 | 419.3 | 352.0 |
| channel_supply_gain | 0.907 | 0.0371 | 0.7917 | 0.0252 | 0.9683 | 0.0539 | 0.8114 | 0.0457 |
| power_mw | 0.3953 | 0.3957 | 0.3536 | 0.3602 | 0.4546 | 0.4478 | 0.4547 | 0.4477 |

The stability bench (`signoff sim signoff/heightshaper.toml stability --corner CORNER`) gives:

| corner | csa_pm_deg | csa_crossover_mhz | csa_midband_db |
|---|---|---|---|
| tt | 73.6 | 19.5 | 29.6 |
| ss_cold | 72.5 | 22.3 | 28.5 |
| ss_hot | 74.6 | 15.9 | 28.0 |
| ff_cold | 73.4 | 22.8 | 30.3 |
| ff_hot | 88.6 | 9.6 | 21.2 |

The csa bench (`signoff sim signoff/heightshaper.toml csa --corner CORNER`) draws 152 to 164 uA
over the corners (155 to 161 uA before), and its cascode keeps at least 137 mV at the 8 fC peak
(ss_cold, 154 mV before).

## Faults met on the way

The first filtered sink gate also drove the follower sink. The follower's drain-gate capacitance
carried the output swing onto the 2 Mohm node, and the open-loop gain at 100 kHz fell from 2300 to
550 (.ac of the amplifier alone, tt). The follower sink was moved back to the diode.

The filter resistors first had their body on vss. Their capacitance to the substrate then moved
pgate against vdd by 0.6 % at 1 MHz, which the fold source's 2 mS turned into a csa_supply_gain
of 0.18 (static supply run, tt). With the body on vdd it fell to 0.085.

With the input drain near 0.26 V, the input device's gate leakage (about 10 pA at ss_cold, from
the gate to the channel and the drain) flowed out of the input node faster than the subthreshold
reset could supply it. The output rose 160 mV above the input and the amplifier node reached its
ceiling (csa alone with the shaper's load, ss_cold). With the drain at 0.41 V there, the drain's own
leakage cancels part of it, and the output sits 12 mV above the input at ss_cold (2 mV on 98b5ca9,
where the drain was at 0.93 V). The held channel's baseline therefore returns to the free one's
slowly after the release at ss_cold (pedestal_mv -12.2 in the csa bench, -3.3 before).

The mirror filter resistor was first 8 Mohm, with a 680 um fold source. Its gate leakage (about
1.4 nA at ff_hot) then raised pgate 11.5 mV above ibias, so the fold current was 117 uA at rest and
about 138 uA while hold shorted the filter. The filter takes about 160 us to recover after the
release, so the 8 fC hit 11.5 us after it saw the larger current, and release_error_pct at ff_hot
was 2.99 against 0.54 on 98b5ca9 (channel bench). With pgate tied to ibias the static 8 fC gain at
ff_hot rose by 2.3 %, which confirmed the cause. At 2 Mohm the drop is below 3 mV.

The 680 um fold source (136 uA at tt, 120 uA into the input) gave 157 uV at out from the amplifier
at tt, but the channel's 4 fC hit 5.75 us after the hold release at ss_cold fell to 9.1 mV
(peak_mv) and release_error_pct rose to 48 (channel bench, ss_cold). The output sat 0.50 V high
during hold instead of 0.39 V, and the 8 fC step reached the amplifier node's ceiling. A 616 um
fold source still clipped (80 mV at hp against 97 mV on 98b5ca9, csa with the shaper's load through
the same power-up and hold), and 560 um passes 98 mV.

## Open points

The shaper's OTAs give 286 to 349 uV at out, which is 222 e at tt and above 250 e at ff_hot and
ss_hot on their own. With the shaper's share unchanged, enc_e at tt
needs the amplifier at or below about 145 uV at out, and at ff_hot and ss_hot the shaper alone
exceeds 250 e.

At ss_cold the 4 fC hit after the hold release gives 16.2 mV (17.1 mV on 98b5ca9), under the
function row's 20 mV, and release_error_pct is 15.9 (11.7 on 98b5ca9). The output sits high during
hold and has not come back when the hits arrive, 1.75 us and 5.75 us after the release.

At ff_hot the CSA step is linear within 1 % up to 8 fC (16.6 to 16.8 mV/fC at csa_out, 680 um
fold source), and the low-pass OTAs compress the larger step. inl_pct at ff_hot is 2.28, against
1.27 on 98b5ca9, where the CSA's own expansion partly hid the shaper's compression.

At ff_hot the clamp of csa_feedback leaks 0.7 nA into the input through its off switch, so
csa_out sits 78 mV below the input (90 mV). This keeps the amplifier node at 0.246 V, which leaves
the sink 158 mV and its cascode 89 mV.

At ss_hot the source that feeds the vnic diode (xpnicas) runs at 89 mV, in triode, and vnic sits
about 0.1 V under vdd. Its filter holds it at 1 MHz, and a shorter diode would lower the input
drain and with it the leakage balance at ss_cold.

# Replica plate wiring in the drawn core

With the core drawn and extracted, the channel bench at tt calibrated to code 18 and a cutoff of
1.047 MHz, against code 14 and 0.976 MHz on the schematic. The uncalibrated cutoff at code 16 had
fallen from 1.026 to 0.993 MHz, so the replica, not the shaper, had moved.

The ten units of C_rep were spread through the shaper's capacitor array for a common centroid.
Each row of that array brings both plates of its units up into a wiring channel above the row,
between ground tracks, so plate_a and plate_b ran the whole width of every row. The extracted
netlist gave 220 fF on plate_a and 253 fF on plate_b, about 4 % of C_rep, mostly to the ground
tracks beside them. The current of the chopped OTA charges that capacitance as well as C_rep, and
at the chop the plate that is switched to v_ret shares its charge with the wiring of the other
plate, so the replica integrates a few percent less than its schematic and the search stops at a
higher code.

C_rep now has an array of its own, two rows of five units beside the shaper's array. Its plates
carry about 60 and 90 fF to ground and 60 fF between them. The channel bench at tt then gave
code 17 and 1.020 MHz with the one-unit shaper, and with the two-unit shaper sections 1.025 to
1.046 MHz over the five corners (`signoff sim signoff/heightshaper.toml channel --samples 0`,
extracted core, ratio 31/5). The remaining offset comes from wiring that the schematic cannot see,
so the calibration ratio was moved from 31/5 to 30/5 (the threshold tap one unit higher in the
divider), which centres the calibrated cutoff of the extracted core at about 1.0 MHz at tt.

## C_rep back in the shaper's array

C_rep was later moved into the shaper's array again, so that it shares the array's common
centroid with C_out (C2), to which its ratio is set. Its ten units sit in the middle of the two
middle rows with C_out's units on either side. In the first cut its plates still came down at the
array's left side, 250 um from the replica's switches, and the capacitance-only extraction
(`signoff extract signoff/heightshaper_core.toml core`, commit c13063b) gave 192 fF on plate_a
and 219 fF on plate_b, against 155 and 180 fF with C_rep in its own array. The channel bench at
ss_cold then calibrated to code 19 and 1.067 MHz, over the cutoff limit of 1.06 MHz
(`signoff sim signoff/heightshaper.toml channel --corner ss_cold --samples 0`, core view).

The plates now come down on two Metal3 spines in the column gap just left of C_rep's first unit,
and the array is placed so that these spines stand straight above the replica's switches. The
plate tracks in the array are then as long as in an array of its own, and the wiring channel
carries the plates for a few micrometres only. The extraction of commit 169dfa1 gives 151 fF on
plate_a and 173 fF on plate_b, and the channel bench calibrates to codes 3 to 29 and 0.990 to
1.059 MHz over the five corners (design note "Replica offset and tracking at ss_hot").

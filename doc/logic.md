# Calibration logic

`rtl/cal_sar.sv` sets the DAC code at power-up. From the release of rst_n it runs a five-bit
successive-approximation search, one bit for each trial of the replica integrator, and raises
done once the code is final. In the channel benches it runs under Icarus through d_cosim, and each
of its inputs and outputs passes through a kit buffer. The module has one input vector and one
output vector because Verilator's vlnggen reorders separate ports.

## Ports

| port | signal | direction | description |
|---|---|---|---|
| in_vector[2] | clk | input | 10 MHz clock, needed until done |
| in_vector[1] | rst_n | input | active-low reset, asserted asynchronously, released through a two-stage synchronizer |
| in_vector[0] | cmp | input | comparator decision, high when plate b ends above v_thl (the integrated step falls short of its target) |
| out_vector[10] | done | output | search finished, code final |
| out_vector[9] | csa_hold | output | charge amplifier's reset held fully on |
| out_vector[8] | compare | output | comparator clock |
| out_vector[7] | strobe | output | replica read, one period a trial |
| out_vector[6] | rep_reset | output | C_rep's plates shorted |
| out_vector[5] | chop | output | replica inputs and C_rep's plates swapped |
| out_vector[4:0] | code | output | DAC code |

## Registers

| register | bits | reset value | contents |
|---|---|---|---|
| release_sync | 2 | 00 | synchronizer of rst_n's release. Its second stage (running) resets every other register asynchronously |
| state | 3 | SETTLE | SETTLE, INTEGRATE, STROBE, FINISH, IDLE |
| count | 5 | 0 | periods spent in SETTLE or INTEGRATE |
| bit_index | 3 | 4 | bit under trial |
| trial | 5 | 10000 | the bit under trial as a mask |
| code | 5 | 10000 | decided bits, the bit under trial, zeros below it |
| done, csa_hold, rep_reset, chop, strobe | 1 each | 0, 1, 1, 0, 0 | outputs of the same name |
| compare | 1 | 0 | strobe delayed to the falling edge |

The parameters SETTLE_CYCLES (2) and INTEGRATE_CYCLES (16) set the length of a trial.

## Sequence

Each trial takes 2 periods with C_rep in reset, 16 periods of integration with the chop in the
second half, and one strobe period. The comparator is clocked at the falling edge inside the
strobe, so plate a has settled on v_int before the decision. At the next rising edge the bit under
trial is kept if cmp is high and cleared if it is low, the next bit is set, and C_rep goes back into
reset. The table counts rising edges of clk after the release of rst_n, for trial k from 0 to 4
(bit 4 − k).

| event | rising edge |
|---|---|
| running high | 2 |
| rep_reset low, integration starts | 4 + 19k |
| chop high | 12 + 19k |
| chop low, strobe high | 20 + 19k |
| compare high | the falling edge after 20 + 19k |
| decision, rep_reset high, strobe low | 21 + 19k |
| csa_hold low | 59, the decision of trial 2 |
| done high | 98 |

With rst_n released on a falling edge, as in the channel benches, done rises 97.5 periods after
the release, against the specification's limit of 120 cycles. The code and done then hold until
rst_n is asserted again, and the clock can be stopped.

An assertion of rst_n at any time puts every output back to its reset value at once, and its
release starts a new search. If the clock stops during a search, done stays low and the code keeps
the value of the trial in progress, which is a valid DAC code. When the clock runs again the search
continues, but the stopped trial has integrated for longer, so its bit can be cleared. A comparator
stuck low gives code 0 and one stuck high gives code 31.

## Verification

The logic bench compiles and runs both testbenches from source, and `make logic` runs it without
the sign-off command.

| test | files | checks |
|---|---|---|
| logic testbench | `tests/logic/logic_tb.sv`, `tests/logic/sequence_check.sv` | cal_sar inside the real-number model, on three parameter files. Every output at every clock edge against the sequence above, including the code after each decision, and the reset state at every assertion. The code found with the model's comparator, with the comparator forced stuck low and stuck high, and forced ideal for targets 0 to 32. Two clock stops during a search, and rst_n asserted during an integration and during a strobe |
| reset test | `tests/logic/reset_tb.sv` | every output bit 1 ns after every clock edge and after every assertion of rst_n, from its first assertion on, through power-up, two searches, an assertion during a search, an assertion with the clock stopped and an assertion on a rising edge. It runs on the RTL and on the netlist of the flow's own synthesis with the kit's sg13g2_stdcell Verilog in the logic bench, and on the routed netlist (6_final.v) in the flow bench |
| planted fault | `tests/faults/cal_sar_kept_bit.patch` | a rejected bit kept by a later assignment to code, which the logic_bench row must catch |

The parameter files in `tests/cases/` are written by `tests/cases/logic_cases.py`. Their Gm tables
put the point at which the replica's integrated step reaches the threshold half a code step from a
code, at code 14.5, −3.5 and 34.5, so the search must end exactly at code 14, 0 and 31.

| figure | result | row |
|---|---|---|
| logic testbench failures | 0 | logic_bench, at most 0 |
| unknown outputs, RTL | 0 of 710 samples | logic_reset, at most 0 (RTL and netlist together) |
| unknown outputs, netlist | 0 of 710 samples | |
| planted fault | caught, 7018 failures | |

The figures come from `signoff sim signoff/heightshaper.toml logic --corner tt` on commit 3efe427
with `model/` taken from commit 05bf841, in 19 s. The fault was caught by `signoff run --only
faults` with the same bench, commit and model. The sign-off run of `.ci/run` on a clean clone of
commit 1338d26, with the model merged, printed the same figures and caught the planted fault.

## Flow

`flow/run.sh WORK` runs the stock OpenROAD flow of `$FLOW_HOME` on cal_sar for ihp-sg13g2 with
sg13g2_stdcell, in a work folder outside the repository, and then times the routed design with
`flow/timing.tcl`. The flow bench runs it in its sign-off folder. `flow/run.sh WORK synth` stops
after synthesis, for the reset test.

| setting | value |
|---|---|
| CORNERS | slow fast (the kit's 1.08 V, 125 C and 1.32 V, −40 C Liberty), so the flow repairs both |
| HOLD_SLACK_MARGIN | 0.2 ns |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8 and 100 µm, because the kit's fanout limit of 8 holds on the clock tree too |
| MAKE_TRACKS | 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5, the cells' own grid |
| FASTROUTE_TCL | layer adjustment 0.3 on Metal2 to Metal5 |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.6 |

| constraint (`flow/cal_sar.sdc`) | value |
|---|---|
| clock | clk on in_vector[2], 100 ns, 0.2 ns uncertainty |
| rst_n | false path, since its release passes the synchronizer |
| cmp | 30 ns after the falling edge that clocks the comparator, which holds only when plate b ends well away from v_thl. Within about 2 mV of the switching point the decision comes 43 to 64 ns after that edge, at or past the next rising edge |
| outputs | 20 ns before the rising edge, 5 fF each |
| inputs | driven by sg13g2_buf_1 |
| derate | 0.95 early, 1.05 late, on cells and wires |

The timing script extracts the routed design with OpenRCX and times it with both corners loaded.
The kit describes its interconnect at one typical point only, so the extraction goes to the slow
corner, and the fast corner is timed with pin loads and no wire parasitics. That bounds the fastest
wire for the hold check there. With the extraction on both corners, as the flow first ran, the fast
corner's hold slack was 0.21 ns. Setup and hold slack include the recovery and removal checks of the asynchronous resets. Route
violations are the detailed router's DRC errors and antenna nets, with the antenna nets that
check_antennas finds in the final database. Before extraction the clock buffers that the tree
builder names after in_vector[2] are renamed, because read_spef can't find their pins under those
names (`doc/notes/flow-spef-bracket-names.md`).

| figure | slow | fast | row |
|---|---|---|---|
| setup slack | 18.08 ns | 19.08 ns | logic_setup, at least 0 |
| hold slack | 0.80 ns | 0.20 ns | logic_hold, at least 0 |
| route violations | 0 | | logic_route, at most 0 |
| unknown outputs of the reset test on the routed netlist | 0 | | logic_reset_routed, at most 0 |
| slew, capacitance and fanout violations | 0 | 0 | |

The worst setup path runs from cmp into code[0], and the worst hold path from state[0] to state[3]
at the fast corner. The routed block holds 191 cells (30 flip-flops) in 3346 µm² of cell area on a
die of 14990 µm². The figures come from `signoff sim signoff/heightshaper.toml flow --corner tt` on
commit 3efe427, which took 58 s on one core, and the sign-off run on a clean clone of 1338d26
printed the same slacks and violations. The fast hold slack of 0.20 ns without wire parasitics comes
from the timing script run by hand on the same routed database (`flow/run.sh`, then the flow's
`run` target with the changed script).

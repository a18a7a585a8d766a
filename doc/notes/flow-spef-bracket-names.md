# Clock buffer parasitics lost in the flow's SPEF

The flow's own final report of cal_sar printed 52 to 57 warnings STA-1650 while it read
6_final.spef, each of the form "net clkbuf_3_7__f_in_vector\[2\] not found". The parasitics on the
pins of the clock tree's buffers were dropped, so the clock network was timed without them.

The tree builder names its buffers after the clock net, in_vector[2], so their instance names hold
a bare bracket. OpenRCX writes such a name escaped in the SPEF, and read_spef does not match it to
the instance. The flip-flops that Yosys names after bus bits (bit_index\[0\]) carry the escape in
their own names and are found.

`flow/timing.tcl` renames every instance whose name holds a bare bracket before it extracts the
design, writes the SPEF and reads it back. Renaming the Yosys names as well gave a SPEF that
read_spef refused with a syntax error, so only bare brackets are replaced.

The flow bench at tt on commit 3efe427 read its SPEF without a warning. On this small block the
difference was small: the flow's own report gave a worst setup slack of 18.01 ns against 18.08 ns
with every pin's parasitics in place.

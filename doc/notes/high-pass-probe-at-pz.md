# High-pass node probed by its old name

Once the shaper's high-pass node became the core's port pz, the replica bench at ss_hot stopped
after its offset trials with "no such vector as gain_db" (`signoff sim signoff/heightshaper.toml
replica --corner ss_hot --samples 0`, schematic). The bench still measured the low-pass against
v(xshaper.hp), and hp is now a port of the shaper, so no node of that name exists inside it. The
channel, model and psrr benches looked the node up the same way and would have failed at their
low-pass measurement on the extracted core, where the net is now labelled pz.

Every bench now probes the node where it is instantiated: hp in the replica bench, xchannel.pz in
the channel and model benches, and pz in the psrr bench. The replica bench then ran at all five
corners and the channel bench at ss_hot measured its cutoff (design note "Replica offset and
tracking at ss_hot").

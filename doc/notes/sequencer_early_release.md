# Sequencer released hold 10 ns early

The first jamgm_seq set done on the edge that brought the count to 12. The gate-level netlist at transistor
level, tt, released hold 128.8 ns after en rose, under the 130 ns that the enable budget allows for the
bias to settle.

Fix: done is set on the following edge (count at least 12), so hold falls 138.8 to 143.8 ns after en at
tt for en arriving in either clock phase. The logic bench now sweeps en across one clock period and fails a
release outside 140 to 150 ns, which the early version does.

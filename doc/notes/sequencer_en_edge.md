# Sequencer clocked by the rise of en

With an and2 as the clock enable gate (u_clk_enable), en rising while clk is high gives the gated clock a
rising edge of its own. The flops leave reset on that edge, the first synchroniser flop takes it, and hold
falls up to 5 ns before the 140 ns minimum. The logic bench sweeps en across one clock period in
0.25 ns steps and fails a release outside 140 to 150 ns. On the RTL and on the mapped netlist it found 133
failures, with hold falling 135.1 to 139.9 ns after en for every en in the high phase of clk.

The same happens at transistor level. We ran the mapped netlist alone in ngspice at tt, with clk and en
through 500 ohm and 100 ps edges as in the transient harness, and en at several points of the clock period.

| en after a rising edge of clk | hold falls after en, and2 | hold falls after en, nand2 |
|---|---|---|
| 0.3 ns | 140.2 ns | 145.2 ns |
| 2.0 ns | 138.5 ns | 143.5 ns |
| 4.0 ns | 136.5 ns | 141.5 ns |
| 4.9 ns, just before clk falls | not run | 150.6 ns |
| 5.0 ns | 145.5 ns | not run |
| 5.3 ns | 145.2 ns | 150.2 ns |
| 9.5 ns | 140.9 ns | 146.0 ns |

clk falls 5.0 ns after its rising edge, so the first three rows have en in the high phase.

Fix: u_clk_enable is now a nand2, so the gated clock rises only when clk falls and the flops act on the
falling edge of clk. A rising en with clk high makes the gated clock fall, and the first edge the flops see
comes 0 to 10 ns after en, so hold falls 140 to 150 ns after en on the clock count. At transistor level the
cell delays add about 0.5 ns, and en arriving just before a falling edge misses it (the 4.9 ns row).
ready rose 110.0 ns after hold in every nand2 run. The nand2 still has clk on the NMOS next to VSS, so with
en low its output stays at dvdd and nothing behind it toggles. The powerdown bench at ff_hot with the new
netlist reads 0.26 uA from dvdd and 1.56 uA in all, against 2 uA.

The enable bench raises en 0.3 ns after a rising edge of clk. With the nand2 this releases hold about 5 ns
later than with the and2, and it is no longer the latest phase, which is en just before clk falls.

With the nand2, the gated clock sits high while en holds the flops in reset, where the and2 held it low. The
enable bench at ss_hot then failed its operating point ("Transient op failed, timestep too small") after
gmin and source stepping, although a lone flop in reset with its clock high converges. The same deck with
the and2 netlist, or with the gated clock held low by hand, converged in under two minutes. We set the
sequencer's reset state as a nodeset in the transient harness (hold at dvdd, ready at 0), with which the
operating point converges with the nand2 as well.

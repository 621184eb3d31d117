# Filter model cutoff high with the cells' loads written per cell

The first Verilog-A filter gave each transconductor its own input and output capacitance, written inside
the cell's macro as `I(input_p) <+ ddt(cin * V(input_p))` and so on. Its cutoff came out 0.8 to 3.4 %
above the transistors' (3.4 % at ff_cold, 196.5 against 190.1 MHz), while a nodal solution in Python of
the same block admittances, measured by the model bench at ff_cold, gave 189.4 MHz.

## Cause

OpenVAF counted the input capacitance of Gm2 and Gm4 once, not twice. Both cells have their inputs on
node 2, so their macros wrote the same `ddt(cin * V(n2p))` term on the same node. With cin enabled on one
cell at a time the model matched the Python solution exactly (218.8, 210.9, 202.3 and 210.9 MHz for Gm1 to
Gm4 alone at ff_cold), and with it on Gm2 and Gm4 together it still gave 210.9 MHz against 202.7 MHz. A
small module with the same term written twice on one node did count it twice, so the merge depends on
the context, and we did not chase it further.

## Fix

The macro now carries only each cell's transfer (its curve, mirror poles and output current). Each node's
loads are summed in the analog block and contributed once per node side, with the count of cell inputs and
outputs on that node written out. The model then matches the Python solution to 0.01 MHz at ff_cold
(with cout = 0, with cgs_buf = 0 and with the mirror poles removed too), and the model bench gives
fc_error_pct of 0.01 % at ff_cold and 0.21 % at tt, before the later change to read the admittances at
exactly 150 MHz.

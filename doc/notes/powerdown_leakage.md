# Power-down current above 2 uA at ff_hot

With en low and the clock running, the first powerdown run at ff_hot (1.32 V, 85 C, scratch run with an
ideal stand-in for the generators) read 2.08 uA on avdd and 0.23 uA on dvdd, 2.31 uA against 2 uA. A
per-device operating point showed where it went: the integrator nodes floated to about 0.15 V, so every
input pair and both source followers kept a little gate drive, and each cell's tail leakage was copied
three times by its output mirrors.

Fix: jamgm_cmfb pulls its node pair to vss while en is low (enb from the avdd en buffer), so every pair fed
by a node is off with its source above its gate. avdd fell to 1.34 uA in the same run.

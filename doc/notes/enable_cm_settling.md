# Output CM settling after enable

## Failure

The enable row (output CM within 10 mV and differential output within 1 % of final, at most 200 ns
after en) is still missed at three corners on the schematic netlists:

| Corner | Settling (ns) | CM part (ns) | Differential part (ns) |
|---|---|---|---|
| tt | 146.9 | 145.9 | 146.9 |
| ss_hot | 279.8 | 279.8 | 219.1 |
| ss_cold | 290.5 | 290.5 | 169.4 |
| ff_cold | 241.2 | 241.2 | 143.9 |
| ff_hot | 145.1 | 144.6 | 145.1 |

Each figure is from `signoff sim signoff/jamgm.toml enable --corner CORNER --samples 0`.

## Cause

The CM loops now track vcm closely, but vcm itself is still moving. vcm is made from the nbias current,
which carries the slow tail of the bias generators. In a copy of the enable deck run to 600 ns, vcm is
37 mV above its final value 200 ns after en at ff_cold (nbias still 13 mV above its own) and 44 mV at
ss_cold, while the node CM is within 6 mV of vcm at ff_cold and within 31 mV at ss_cold. The followers'
current comes from nbias too and cancels part of the drift at the output. At ss_hot the generators only
reach their current near 110 ns after en, so the nodes rise late as well.

Note that the enable bench records 420 ns and takes its final value from the last 20 ns, while vcm at
ss_cold still moves 10 mV between 400 and 600 ns, so the figures above are somewhat optimistic.

## Attempts

| Change | Figure | Run |
|---|---|---|
| High-gain CMFB, CC charged only by the OTA | 374.2 ns at tt | enable bench, tt |
| CC precharged during hold from an always-on 4:1 replica on pbias | 178.8 ns at tt; at ss_hot CC held 0.29 V of 0.70 V when hold dropped | enable bench at tt, and its deck copied to ss_hot |
| 8:1 replica on its own PMOS diode, switched by hold | 168.2 ns at tt, 234.2 ns at ss_hot | enable bench, tt and ss_hot |
| Same with CC 24 um square | 190.7 ns at tt, 240.8 ns at ss_hot | enable bench, tt and ss_hot |
| 4:1 replica, off while en is low (kept for power-down) | table above | enable bench, every corner |

The 8:1 replica was halved because it leaked in power-down (0.47 uA per CMFB at ff_hot before it was
gated by en), and the 2 uA limit has little room. What is left is set by vcm following the generators,
which a CMFB change can't remove. The fix belongs in the bias generators' settling, or in a vcm that does
not take its current from nbias, which needs another process-tracking current.

## After the tail line was tied

Tying both generators into one tail line (note on filter THD over mismatch) made the enable row worse at
every corner. From the signoff run before the change to the one after it, with the drawn cells extracted:

| Corner | Before (ns) | After (ns) |
|---|---|---|
| tt | 205.3 | 212.7 |
| ss_hot | 220.0 | 236.8 |
| ss_cold | 186.2 | 189.8 |
| ff_cold | 174.5 | 175.7 |
| ff_hot | 173.6 | 178.0 |

The bias start-up did not change (137.0 ns at ss_hot against 137.1), so the extra time is in the CM loop
after hold drops. At ss_hot the output CM reads 295.6 mV at 150 ns, 304.6 mV at 240 ns and 313.7 mV at 500
ns against 315.3 mV final, a tail whose time constant is close to the CM loop's crossover there (1.4 MHz).
A likely part of it is that the tied tails carry a little less current than two separate ones (with
overdrives a and b, (a + b)^2 / 2 against a^2 + b^2), so the cells' CM current moves further from the one
that the precharge replica assumes (design review R4.3). No run has separated this yet. The tie was kept,
because it meets the thd_mismatch row by 5 dB and the enable row was missed before it too.

## Bench phase

The enable bench first raised en 300 ps after a rising edge of clk. With the nand clock gate that is no
longer the phase that releases hold last, so the bench now raises en 100 ps before clk falls. Hold falls
about 10 ns later in that phase, and the settling figures moved with it: 222.4 ns at tt, 247.3 ns at
ss_hot, 203.3 ns at ss_cold, 186.1 ns at ff_cold and 188.6 ns at ff_hot (signoff run of jamgm.toml by
`.ci/run`), where the earlier phase gave 212.7, 236.8, 189.8, 175.7 and 178.0 ns.


## A faster lag-lead and a replica that counts the cells' sink

The CM loop crossed over at 1.4 MHz at ss_hot with the 28 um CC, and the output CM closed on hold's release
with a time constant near 100 ns. We traded some of the loop's 90 to 109 degrees of phase margin for
speed, then found that most of what was left came from the precharge, not the loop. Each row is the cmfb
bench at the five corners (`signoff sim signoff/jamgm.toml cmfb --corner CORNER --samples 0`) and the
enable bench where it was run, with jamgm_gm and both generators extracted.

| CC, RZ | Crossover over the corners | Least phase margin | Enable (ns) |
|---|---|---|---|
| 28 um, 10.3 um rhigh (before) | 1.4 (ss_hot) to 8.9 MHz | 90.5 deg | 222.4 tt, 247.3 ss_hot, 203.3 ss_cold |
| 14 um, 41.2 um rhigh | 9.1 to 20.6 MHz (tt, ss_hot, ff_hot) | 42.7 deg (tt) | |
| 10 um, 80 um rhigh | 14.9 to 26.7 MHz (tt, ss_hot, ff_hot) | 7.8 deg (tt) | |
| 17 um, 28 um rhigh | 5.4 to 24.3 MHz | 37.9 deg (ff_cold) | |
| 20 um, 24 um rhigh | 3.9 to 22.1 MHz | 46.8 deg (ss_cold) | |
| 22 um, 20 um rhigh | 2.8 to 19.3 MHz | 57.0 deg (ss_cold) | |
| 20 um, 105 um rppd | 2.9 to 16.6 MHz | 62.6 deg (ff_cold) | |
| 18 um, 130 um rppd | 3.8 to 19.6 MHz | 50.9 deg (ff_cold) | 196.9 ss_hot |
| 16 um, 150 um rppd, and 17 um, 160 um rppd | 4.8 to 22.5 MHz | 40.7 to 42.0 deg (ff_cold) | |
| 20 um, 20.2 um rhigh (kept) | 3.3 to 17.8 MHz | 55.5 deg (ss_cold) | 189.6 tt, 199.9 ss_hot, 184.6 ss_cold |

The cold corners bind the phase margin and the hot ones are the slowest, about five times apart. rppd
for RZ takes out rhigh's -2300 ppm/K but not that spread, so rhigh was kept.

With the loop at its limit ss_hot still settled 50 ns after hold. The precharge replica sets y during hold
for an MCP that carries all of MSP's current, while the cells sink 27 to 49 % of it (cm_op bench, note on
the CM correction range), so the loop starts each release far from its final y and closes on its own
time constant. Sizing the replica's diode MNR for MCP at about half of MSP's current did most of the work:

| MNR (MCP is 0.5u/2u) | Enable (ns) |
|---|---|
| 2.75u/2u, 5.5 times | 199.9 ss_hot |
| 3.3u/2u, 6.6 times | 180.9 ss_hot |
| 3.8u/2u, 7.6 times (kept) | 159.9 tt, 159.5 ss_hot, 159.7 ss_cold, 172.8 ff_cold, 163.1 ff_hot |

The enable row is now met at every corner, 9 to 23 ns after hold falls. ff_cold is the latest at 172.8 ns. The
sequencer's READY_CYCLES then came down from 23 to 16, so ready rises 40 ns after hold, about 190 ns after
en, and 17.7 ns after the settled output at ff_cold. The CMFB compensation fault moved with CC to a
2.0 um width (one decimal place lost), which takes the phase margin to 9 deg at tt and -8 deg at ff_cold.

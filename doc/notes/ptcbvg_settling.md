# jamgm_ptcbvg: settling after enable

## Failure

The first generator brought vt2 and vt3 within 1 % of final 148 ns after en at tt and 170 ns at ss_cold
(startup bench, schematic), against 80 ns in the enable budget.

## Cause

The slow mode was the positive loop through the resistor gate diode MG, whose gain near 0.7 stretched
the core's time constant about three times (see the loop gain note).

## Fix

The amplifier core settles in one dominant pole set by CC at the amplifier output o, with RZ in series
for a damping zero. Three sizes set the speed: the core pair is wide (MP1 20 um, MP2 160 um) so the PTAT
drop does not grow with the current and the MG loop gain stays near 0.5, MG takes four mirror units so
rg settles in about 2 ns, and the amplifier tail takes four units.

## Attempts

Each attempt is the generator pair with four jamgm_gm cells on vt2 and vt3, en stepped from 0, 1 us
transient, time to 1 % of final after en. They were run on throwaway decks that were not kept. Figures are
ss_cold / tt / ff_cold.

| Change | Settling |
|---|---|
| Amplifier core without CC | rings for the whole record (389 ns at all three) |
| Amplifier core, CC 0.5 pF, kick 1 um by 0.5 um | 366 / 252 / 364 ns, vt overshoots to the rail |
| Kick 0.3 um by 1 um, tail 4 units, wide amplifier pair | 189 / 143 / 88 ns; at ss_cold the tail lost headroom while a and b were high |
| No kick into rg (MKR removed) | 135 / 187 / 200 ns, less overshoot, more ringing |
| RZ about 55 kohm in series with CC | 156 / 159 / 72 ns |
| Core pair twice as wide | 96 / 131 / 87 ns |
| MG and its mirror four units | 82 / 72 / 68 ns with CC 0.13 pF |
| CC 75 fF (kept) | see the table below |

## After the finger split and the retargeting

Splitting MP1, MA1 and MA2 into 10 um and 8 um fingers and retargeting the widths for the drawn
transconductor left the loop underdamped: with CC at 75 fF, vt2 overshot to 0.70 V and came back within
1 % only 98 to 100 ns after en at ss_cold (startup bench, 100.3 ns with MZ at 64 fingers and 97.9 ns at
32). The wide MR2B of vt2 (7 um by 5 um) also loads vb, which one mirror unit charged too slowly.
Attempts on the scratch deck (both generators, jamgm_ref for the en buffer and four jamgm_gm cells,
400 ns transient, not kept), vt2 / vt3 in ns:

| Change | ss_cold | ss_hot | Other corners |
|---|---|---|---|
| CC 125 fF | 116.2 / 114.0 | | |
| CC 55 fF | 88.0 / 86.0 | | |
| R1 1.4 um instead of 1.3 um | 90.7 / 88.4 | | |
| CC 38 fF, with the widths of the project-corner placement | 77.6 / 76.0 | 76.2 / 73.3 | tt 60.8, ff_cold 57.8, ff_hot 72.4 |
| CC 38 fF, kept widths (startup bench) | 84.0 / 81.5 | 91.2 / 82.7 | tt 51.1 / 62.7 |
| Tail MMT at 6 units | | 89.4 / 79.6 | vt2 moved by 5 mV |
| Kick device MKG 2 um long | | 88.7 / 98.9 | |
| Kick sense MKD at 4 units | 86.1 / 84.4 | | |
| RZ about 110 kohm | | 81.6 / 66.9 | |
| MM6 at 4 units and QB at 4 emitters, CC 25 fF | 79.9 / 78.3 | 75.4 / 70.7 | tt 63.7 / 64.8, ff_cold 60.5 / 62.6, ff_hot 61.3 / 75.6 |
| Same, startup bench | 80.7 / 79.1 | 85.7 / 79.6 | tt 63.5 / 64.2, ff_cold 61.7 / 63.8, ff_hot 58.1 / 76.1 |
| MM0 at 2 units, for a faster pull-up of p | | 107.1 / 108.1 | vt2 moved by 7 mV |
| Same as two rows up, MKG 0.5 um long and RZ about 80 kohm (kept) | 74.9 / 72.9 | 70.8 / 65.5 | tt 62.3 / 63.1, ff_cold 59.5 / 61.6, ff_hot 57.1 / 70.7 |

MM6 and QB grow together, so vb keeps its current density and its value. The scratch deck reads up to
9 ns less than the startup bench at ss_hot, where the bench also carries the sequencer and the filter.

Kept design, startup bench (`signoff sim signoff/jamgm.toml startup --corner CORNER --samples 0`, whole
macro, jamgm_gm extracted, the rest schematic, 1 us record). The movement column is the range of each
signal from 200 ns after en to the end of the record.

| Corner | vt2 final, time to 1 % | vt3 final, time to 1 % | Movement after 200 ns |
|---|---|---|---|
| tt | 244.1 mV, 62.6 ns | 266.8 mV, 63.0 ns | 118 uV |
| ss_hot | 277.1 mV, 82.2 ns | 276.0 mV, 77.2 ns | 134 uV |
| ss_cold | 332.4 mV, 75.8 ns | 354.4 mV, 74.0 ns | 57 uV |
| ff_cold | 230.9 mV, 60.7 ns | 260.4 mV, 62.8 ns | 59 uV |
| ff_hot | 167.5 mV, 48.2 ns | 186.2 mV, 70.8 ns | 143 uV |

vt2 misses the 80 ns of the enable budget at ss_hot by 2.2 ns. The locked bias start-up row (200 ns) is
met at every corner. The movement after 200 ns is a small residual that decays with a time constant near
100 ns (at tt, 61 uV from 212 to 300 ns and 0.8 uV from 600 to 800 ns), below 0.06 % of vt, where the
previous sizing left 0.1 uV. A stronger kick (MKG 0.5 um wide) gave 68.9 ns at ss_hot on the scratch
deck but 72.9 ns on vt2 at ff_hot, and was not kept. The next candidate is the recovery of the mirror
gate p after the kick, which is slewed by MM0 alone against about 1 pF of mirror gates.

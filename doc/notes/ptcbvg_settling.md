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

Kept design, startup bench (`signoff sim signoff/jamgm.toml startup --corner CORNER --samples 0`, whole
macro, schematic netlists, 1 us record). The movement column is the range of each signal from 200 ns
after en to the end of the record.

| Corner | vt2 final, time to 1 % | vt3 final, time to 1 % | Movement after 200 ns |
|---|---|---|---|
| tt | 330.0 mV, 72.9 ns | 315.1 mV, 69.3 ns | 0.1 uV |
| ss_hot | 391.7 mV, 72.9 ns | 354.0 mV, 71.5 ns | 0.1 uV |
| ss_cold | 410.2 mV, 66.9 ns | 400.4 mV, 61.5 ns | 0.1 uV |
| ff_cold | 298.5 mV, 62.2 ns | 293.1 mV, 59.0 ns | 0.1 uV |
| ff_hot | 260.1 mV, 76.1 ns | 238.4 mV, 73.0 ns | 2.5 uV |

The loop has little margin left for larger devices: MN1 and MN2 at 4 um by 4 um (for offset) put the
mirror pole at d too low and stretched settling to 107 ns at ss_cold and 251 ns at ff_hot, and the
amplifier pair at 64 um with all three NMOS at 4 um by 4 um gave 205 ns at ss_cold and 303 ns at tt. Both were dropped.

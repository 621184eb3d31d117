# jamgm_ptcbvg: headroom at the slow and fast corners

## Failure

The headroom bench (`signoff sim signoff/jamgm.toml headroom --corner CORNER --samples 0`, generators
schematic, jamgm_gm extracted) gives these least values of VDS - Vdsat among the generator's saturated
devices, against 50 mV:

| Corner | Least device | Margin | MZ |
|---|---|---|---|
| tt | MN2 | 144.0 mV | 80.6 mV |
| ss_hot | MN2 | 133.9 mV | 58.5 mV |
| ss_cold | MMT | 51.8 mV | 213.3 mV |
| ff_cold | MN2 | 159.0 mV | 114.8 mV |
| ff_hot | MN2 | 37.9 mV | -38.6 mV |

The amplifier tail MMT, which had -9 mV at ss_cold before the core was split into 10 um fingers, now
keeps 51.8 mV. MN2 at ff_hot (37.9 mV) and the output diode MZ at ff_hot (-38.6 mV) are below 50 mV. The
bench prints the block's worst as MD4 (-376 to -670 mV), a power-down switch that the bench does not list
yet.

## Cause

MMT gained because the split fingers of MP1 and MA1 carry more current per um, so a and the amplifier's
source both sit lower at ss and -40 C. MZ is a diode in weak inversion at ff_hot, where the cell needs
VT near 167 mV, so its VDS equals a VGS near 0.1 V, below PSP's vdss. As a diode it still sets VT as
intended. MN2's VDS is the gate voltage of MNO, which carries one unit of current at ff_hot and 85 C.

## Attempts

| Change | Result |
|---|---|
| Amplifier pair 48 um by 0.5 um (3 fingers), before the finger split | MMT 29 mV at ss_cold |
| Amplifier pair 64 um, MN1, MN2 and MNO at 4 um by 4 um, before the finger split | MMT 39 mV, settling 205 ns at ss_cold |
| MP1 and MA1, MA2 split into 10 um and 8 um fingers, R1 1.3 um (kept) | MMT 51.8 mV at ss_cold, MN2 37.9 mV at ff_hot |
| MNO at 1 um by 2 um, to lift o and with it MN2's VDS | vt2 at ff_hot moved from 167.5 to 159.9 mV and settled in 103 ns, so it was dropped |

The last attempt ran on a scratch deck of both generators and four jamgm_gm cells at ff_hot (400 ns
transient, en stepped), which was not kept. It shows that MNO's size also sets the amplifier's
systematic offset, which enters VT directly. The MZ margin is set by the VT that the cell asks for at
ff_hot, and no generator size lifts it without moving VT.

## With the drawn generators

The headroom bench now runs the extracted generators. Their least margins are the same as above, since
extraction adds capacitance only. MZ is no longer judged (see the bench's list of devices that are not
saturated):

| Corner | Least device | Margin |
|---|---|---|
| tt | MN2 | 144.0 mV |
| ss_hot | MN2 | 133.9 mV |
| ss_cold | MMT | 51.8 mV |
| ff_cold | MN2 | 159.0 mV |
| ff_hot | MN2 | 37.9 mV |

Every margin is the bench's ptcbvg figure (`signoff sim signoff/jamgm.toml headroom --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0`), and the device is read from its headroom.txt.

MN2's VDS is o, the gate of MNO, while MN1's is its own gate d. So MN2 gains headroom whenever o sits
higher, either because MNO runs at a higher current density or because a drop in MD4 lifts its source.
We tried both on scratch decks of the tied pair (not kept). Margins are from the same operating point
as the bench, and settling is time to 1 % in ns at tt / ss_hot / ss_cold / ff_cold / ff_hot with the wire
capacitors of the extracted variant a added. The kept sizes give 37.9 mV and 113 / 124 / 95 / 87 / 125 ns
there.

| Change | MN2 at ff_hot | MMT at ss_cold | Settling |
|---|---|---|---|
| MNO 1u/2u | 102.5 mV | 58.2 mV | 102 / 166 / 137 / 68 / 142 |
| MNO 1.5u/2u | 64.1 mV | 54.4 mV | 53 / 148 / 123 / 71 / 132 |
| MNO 1.75u/2u | 49.9 mV | 53.0 mV | 89 / 143 / 113 / 86 / 128 |
| MD4 1u/1u | 46.4 mV | 52.5 mV | 69 / 151 / 125 / 67 / 131 |
| MD4 0.5u/1u | 55.8 mV | 53.4 mV | 100 / 163 / 133 / 65 / 137 |
| MN1 and MN2 4u/2u | 68.6 mV | 58.9 mV | 125 / 134 / 102 / 95 / 160 |
| MNO 1u/2u with CC from 3 to 6 um square and RZ from 20 to 60 um long | | | ss_hot 133 ns at best |

MNO at 1.5u/2u was also drawn and extracted. The ptcbvg_drawn bench (`signoff sim
signoff/jamgm_ptcbvg.toml ptcbvg_drawn --samples 0`) then gave vt_a settling in 86.0 / 164.3 / 122.9 / 66.0 /
148.2 ns, against 86.6 / 135.9 / 107.1 / 82.7 / 141.2 ns for the kept table, so it was dropped as well.

Every change that lifts o slows the start-up at ss_hot by 10 to 40 ns, because the loop has only 23 to 33
degrees of phase margin on the extracted wiring (see jamgm_ptcbvg: VT offset from mismatch, Attempts on
the present sizes). MN2 at ff_hot stays at 37.9 mV until the loop is compensated again, and MNO at
1.5u/2u is the change to make then.


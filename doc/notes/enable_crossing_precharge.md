# Enable settling with bcs resistors against ss or tt MOS

## Failure

With ss MOS and bcs passives at 1.08 V and 85 C the enable bench gave 219.2 ns against the 200 ns of the
enable row, and ready rose 28.3 ns before the settled output (`signoff sim signoff/jamgm.toml enable
--corner ss_bcs_hot`, jamgm_gm and both generators extracted). It was the output CM that was late, and
the differential part settled at 170.6 ns. The sign-off corners pair bcs resistors only with ff MOS at
1.32 V, where the CM loops cross over several times faster, so the five corners passed at 159.5 to
172.8 ns.

## Cause

During hold a transmission gate held CC at the gate voltage of the precharge replica, which models the
correction branch at one fraction of MSP's current. The y that balances the node moves with the cells'
sink and with vcm, and vcm follows the rppd in jamgm_ref. At this crossing vcm reads 0.623 V against
0.670 V at ss_hot, the cells sink less, and y settles at 758 mV against the replica's 663 mV. When hold
fell, the node CM sat 37 mV above its final value, and the loop closed the error on its lag-lead
doublet, with a time constant of about RZ CC (1 + 1/L), near 50 ns. A fixed replica cannot follow this
spread, nor the spread of the cells' sink over mismatch.

## Fix

The precharge now ends before hold. The sequencer's new output precharge falls 90 to 100 ns after en,
50 ns before hold, and after it the replica is off and the CM loop settles y and CC itself while the
integrator states are still shorted. RZ is split into two halves, and a second transmission gate (MZN,
MZP) shorts the CC side, RZB, while hold is high, so the doublet's tail is shorter in that phase. The
replica still brings CC near its voltage while the bias starts, because the OTA alone slews y at about
2 mV/ns. precharge is also low once done is set, so a power-up state with en high cannot leave the
replica holding CC.

## Attempts

The three rows that give a precharge time are scratch copies of the enable deck in which ideal sources
ended the precharge, with 600 ns records, and so are the figures marked scratch below. The figure is the
enable time from en, with en in the latest phase.

| Change | ss_bcs_hot | ss_hot | ff_cold |
|---|---|---|---|
| None (signoff sim, 1 us) | 219.2 ns | 159.5 ns | 172.8 ns |
| Precharge ends 63 ns after en, RZ kept | 213.9 ns | | |
| Precharge ends 63 ns after en, RZ shorted while hold is high | 171.3 ns | 241.9 ns | 159.9 ns |
| Precharge ends 93 ns after en, RZ shorted while hold is high | 158.3 ns | 160.0 ns | |
| Sequencer's precharge, all of RZ shorted while hold is high (signoff sim at ss_bcs_hot, scratch copies elsewhere) | 158.3 ns | 159.8 ns | 160.0 ns |
| Sequencer's precharge, RZB shorted while hold is high (kept; signoff sim at ss_bcs_hot, scratch copies elsewhere) | 159.0 ns | 159.8 ns | 159.9 ns |

With RZ kept, the loop still closes on the doublet's tail. Ending the precharge 63 ns after en is too
early at ss_hot, where the replica is still rising with the bias, and y must then slew about 150 mV
from the OTA's current alone. At 93 ns the CM settles before hold falls at every corner run, and the
differential output sets the figure.

## Loop margin while hold is high

With the whole of RZ shorted and the states held, the CM loops had 37.9 degrees at ff_cold (the cmfb
bench's deck with hold high, scratch runs at seven corners), and in the first CI run with that circuit the
function bench lost its operating point at ss_cold. With only RZB shorted they have 66.4 and 71.2 degrees
at ff_cold in hold, and the running loop is as before (`signoff sim signoff/jamgm.toml cmfb --corner
ff_cold`). The cmfb bench now measures both loops in hold as well, and the cmfb_phase_margin row judges
those figures too.

## Mismatch

Ten mismatch samples at tt (`signoff sim signoff/jamgm.toml enable --corner tt --samples 10`, seeds 1
to 10, 1 us records), run with the whole of RZ shorted in hold, before the split: the output settles 158.0
to 172.0 ns after en, and ready comes 18.6 ns or more after the settled output in every sample. Seed 4,
where CM loop 2 opens (note on the CM correction range), settles at 164.7 ns with the output CM at
0.253 V.

The same runs on the kept circuit, with only RZB shorted in hold, fail over mismatch. At tt 2 of the 10
samples settle after ready, seeds 2 and 3 at 237.6 and 236.1 ns; the others take 156.3 to 165.8 ns.
At ss_hot (`--corner ss_hot --samples 4`) seeds 2, 3 and 4 settle at 327.2, 312.6 and 235.0 ns, and
seed 1 at 159.7 ns. In each late sample the output CM sets the figure. The differential output
settles by ready in all but ss_hot seed 3 (193.7 ns, 2.8 ns after ready), while the output CM sits 14.4
to 24.1 mV below its final value when ready rises and closes with a time
constant of 125 to 163 ns (69 ns in ss_hot seed 4). The ss_hot records of seeds 2 and 3 still move
0.26 and 0.20 mV over their last 100 ns, inside the bench's stillness bound of 1 mV. The split of RZ is
the one change between the two circuits that acts after a rising en; whether it is the cause was not
tested. Not fixed: pending ready_mismatch. The datasheet and the README give ready as a fixed count
that over mismatch can come before the settled output.

## Review of the fix

One reviewer had the specification and the changed plan and worked cases on scratch decks of its own.
It found three faults, each mended in the fix above. With the whole of RZ shorted the loops had too
little margin in hold at ff_cold (now RZB alone). The plan said that CC is at y when hold falls, while
runs leave it 3 to 25 mV short (the plan now gives that figure). And a power-up state with done and
late set and charged clear kept precharge high, so the replica held CC with the output CM 35 mV off at
ss_bcs_hot (now precharge is low once done is set).

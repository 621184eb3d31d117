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
integrator states are still shorted. A second transmission gate (MZN, MZP) shorts RZ while hold is high,
so CC sits on y and the loop settles with no doublet tail. The short opens at hold's fall with no
current in RZ. The replica still brings CC near its voltage while the bias starts, because the OTA alone
slews y at about 2 mV/ns.

## Attempts

The first three rows are scratch copies of the enable deck in which ideal sources ended the precharge,
with 600 ns records. The figure is the enable time from en.

| Change | ss_bcs_hot | ss_hot | ff_cold |
|---|---|---|---|
| None (signoff sim, 1 us) | 219.2 ns | 159.5 ns | 172.8 ns |
| Precharge ends 63 ns after en, RZ kept | 213.9 ns | | |
| Precharge ends 63 ns after en, RZ shorted while hold is high | 171.3 ns | 241.9 ns | 159.9 ns |
| Precharge ends 93 ns after en, RZ shorted while hold is high | 158.3 ns | 160.0 ns | |

With RZ kept, the loop still closes on the doublet's tail. Ending the precharge 63 ns after en is too
early at ss_hot, where the replica is still rising with the bias, and y must then slew about 150 mV
from the OTA's current alone. At 93 ns the CM settles before hold falls at every corner run, and the
differential output sets the figure.

## Loop margin while hold is high

With RZ shorted and the states held, the CM loops (the cmfb bench's deck with hold high, scratch runs at
the seven corners) cross over at 2.4 to 8.3 MHz with 37.9 to 77.8 degrees, the least at ff_cold. This
phase lasts 50 ns and gates nothing, and the enable records show no ringing that reaches the output. The
cmfb_phase_margin row judges the running loop, which reads 54.8 degrees at worst (ss_cold), against 55.5
before the short's junctions were added to y.

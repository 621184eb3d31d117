# jamgm_ref: vcm below the transconductor window at ss

## Failure

With vcm made from a copy of a quarter tail current (gate at vt2) through 105 um of rppd on a diode,
vcm read 0.600, 0.544, 0.474, 0.672 and 0.734 V at tt, ss_hot, ss_cold, ff_cold and ff_hot. The input
tails of Gm1 had VDS - Vdsat of -10 mV at ss_hot and -34 mV at ss_cold with the source CM at vcm, and the
buffer output CM was 0.113 V at ss_cold (operating point of jamgm_afe with the static harness, schematic
netlists).

## Cause

The IR term carried the tail current, which moves six times over the corners (5 uA at ss_cold, 32 uA at
ff_hot), so vcm fell exactly where the tails need the most room. A sweep with vcm forced from a source
showed the window that every corner shares. The tails need vcm above 0.68 V at ss_hot (50 mV of margin
at vcm - 50 mV), the output PMOS and the ADC input range need it below about 0.76 V at ff_hot, and every
corner accepts a vcm near 0.72 V.

## Fix

vcm is now a VGS multiplier (MIR with RM1 and RM2, a factor of 1.48) plus the drop of a copy of the
nbias current across 48 um of rppd. The multiplier follows Vthn and falls when hot, the IR term grows at
ff and when hot with the generators' current, and the two nearly cancel:

| Corner | vcm (V) | Node CM - vcm (mV) | Output CM (V) | Tail margin at vcm - 50 mV (mV) |
|---|---|---|---|---|
| tt | 0.709 | 3.6 | 0.368 | 96 |
| ss_hot | 0.681 | 4.5 | 0.338 | 53 |
| ss_cold | 0.697 | 2.2 | 0.303 | 103 |
| ff_cold | 0.749 | 2.7 | 0.405 | 149 |
| ff_hot | 0.688 | 5.2 | 0.405 | 68 |

The first three columns come from `signoff sim signoff/jamgm.toml cm_op --corner CORNER --samples 0`,
the tail margin from the dr2 bench at the same corners (least of the tails of every cell).

## Open at ss_hot

At ss_hot and 1.08 V the input devices of the transconductor limit the top of the window. With the
present cell (plain PMOS diode loads) they have 33 mV of VDS - Vdsat at vcm and -9 mV in Gm1 with the
source CM at vcm + 50 mV (dr2 bench, ss_hot), while the tails have 53 mV at vcm - 50 mV. The window at
ss_hot is therefore about 45 mV too narrow for the +-50 mV input range, and no placement of vcm can
centre it. The low-voltage load of the transconductor is expected to open it.

## Settling after enable

vcm follows the nbias current, so it also follows the slow tail of the bias generators (see the
note jamgm_ptcbvg: slow settling and supply sensitivity). In the enable bench at ff_cold, vcm is still 37 mV above its final value 200 ns
after en and the nodes track it within 6 mV. The enable row is recorded in the note on
output CM settling after enable.

## Lowered for the drawn 6:1 transconductor

Once the drawn cell and the retargeted generators were in, vcm read 0.694, 0.717, 0.798, 0.658 and
0.582 V at tt, ss_hot, ss_cold, ff_cold and ff_hot (cm_op bench), because ib no longer rises at ss_cold.
That put the node CM above the cell's window at ss_hot (0.646 to 0.701 V) and at ss_cold (0.632 to
0.778 V), and the headroom bench read 25.7 mV on the CMFB input pair at ss_hot and 33.0 mV on Gm1's
inputs at ss_cold. A smaller multiplier takes out most of vcm's fall with temperature, and a longer
rppd restores the level. Scratch operating points of the cm_op deck over the five corners (V):

| RCM, RM1 | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 48u, 72u (factor 1.48) | 0.694 | 0.717 | 0.798 | 0.658 | 0.582 |
| 110u, 40u (1.27) | 0.772 | 0.788 | 0.848 | 0.731 | 0.674 |
| 100u, 20u (1.13) | 0.701 | 0.719 | 0.774 | 0.662 | 0.611 |
| 80u, 20u (1.13), kept | 0.651 | 0.670 | 0.728 | 0.615 | 0.562 |

With RCM at 80 um and RM1 at 20 um, the least margin of every block is 51.8 mV or more at tt, ss_hot,
ss_cold and ff_cold (headroom bench), and the output CM reads 0.30 to 0.32 V at every corner.

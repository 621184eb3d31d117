# Output offset above the 20 mV aim

The untrimmed differential output offset is reported, with no limit, and we aim for under 20 mV at
3 sigma. With the final cell and the capacitors re-set, 20 mismatch samples at tt of the gm_filter bench
(`signoff sim signoff/jamgm.toml gm_filter --corner tt --samples 20`, vt2 and vt3 forced to the 400 uS
value and vcm to 0.65 V) give a sigma of 18.5 mV, so about 55 mV at 3 sigma (-30.3 to +35.7 mV). The
first cell gave 16 mV sigma in the offset bench. That bench, which still runs on the present generators
(so at about twice the Gm), now reads 15 mV sigma, -40.2 to +49.8 mV at 3 sigma. One cell alone has 8.8 mV sigma of input-referred
offset (gm_cell, 20 samples at tt).

At DC the output follows vin + vos1 - vos2, so two cells give about 12 mV of the 18.5 mV, and the rest
comes from the blocks around them (the buffer followers and the CMFB correction devices). The cell can
therefore not bring the filter under 20 mV at 3 sigma by itself.

In one cell, the share of each group was found by scaling it alone and comparing variances: PMOS
loads and copies about 5.1 mV, NMOS mirrors 4.4 mV, tails 4.2 mV (through the doublet's built-in
offset), input devices 3.2 mV. The doublet runs at a lower gm/Id than a plain pair, which raises the
input-referred share of the mirrors.

## Attempts

Each attempt is the gm_cell deck at tt over 20 fixed seeds (the kit's mismatch corner), run by ngspice
on a jamgm_gm netlist with the change listed and every other size as in the final cell.

| Change | Input offset sigma | Lag at 150 MHz | Area cost |
|---|---|---|---|
| none (final cell) | 8.5 mV | 10.9 deg | |
| NMOS mirrors 2.4u/0.36u | 7.7 mV | 12.0 deg | 4x mirror area |
| PMOS 11u/0.25u | 7.6 mV | 16.9 deg | 2.3x PMOS area |
| inputs 11.3u and 2.83u, L 0.71u | 8.2 mV | 12.9 deg | 2x input area, more gate load on the nodes |

None comes near the 4.5 mV sigma a cell would need even if the other blocks added nothing, and each
costs lag that the series rppd then has to cancel over the corners. We kept the final sizes. Halving
the offset needs about four times the area of every group at once, which the mirror poles do not allow
at this current.

These figures belong to the single-device 4:1 cell. The offset was not measured again for the drawn 6:1
cell.

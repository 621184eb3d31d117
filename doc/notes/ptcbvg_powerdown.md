# jamgm_ptcbvg: leakage with en low

## Failure

The powerdown bench (`signoff sim signoff/jamgm.toml powerdown --corner ff_hot --samples 0`) reads
3.577 uA on the whole macro (avdd 3.350 uA, dvdd 0.227 uA) against the specification's 2 uA. With the
generators as they were before this change (previous device table and widths, dropped into a copy of the
same run deck) the deck reads 3.389 uA on avdd, so the rise from the 1.92 uA recorded earlier comes from
other blocks, not from the generators.

## Cause

An operating point of one generator alone at ff_hot with en low (1.32 V, 85 C, 1 um by 1 um diode on
ib, scratch deck that was not kept) draws 62.9 nA. The two largest paths were:

| Path | Current |
|---|---|
| MD1 holds p at vdd while MNO, whose gate o sits at vss, still conducts 17 nA | 17.1 nA |
| MKE (2 um by 0.13 um) is off but leaks into the kick device MKG and on through MD3 | 5.8 nA |
| PMOS mirror devices with VGS = 0 into grounded nodes (MM3, MM4, MM7, MMT and the rest) | about 12 nA |
| MK1, MK2 and MKL on the start-up node k | about 6 to 13 nA |

## Fix

MD4 (2 um by 0.13 um, gate en) sits in the source of MNO, so MNO and MD4 are two off devices in series
with en low, and MKE is now 0.5 um long. The same operating point draws 46.9 nA with MD4 alone and
41.6 nA with both, so the two generators save about 43 nA. The whole macro read 3.346 uA on avdd in the
powerdown bench with both changes against 3.389 uA without, which agrees. MM6 has since grown to four
units for settling, which adds a little mirror leakage (3.350 uA on avdd). The rest of the generators'
leakage is the mirror devices at VGS = 0, which would need a stacked supply switch that costs headroom
at ss_cold, and was not tried. The row is still missed by the macro.

# Power-down current with dvdd below avdd

## Failure

avdd and dvdd each range over 1.08 to 1.32 V, independently. With en low, avdd at 1.32 V and dvdd at
1.08 V, the macro drew 2.96 uA at ff_hot against the 2 uA limit, and 1.56 uA with both supplies at 1.32 V
(Design review, R8.6). The powerdown bench now runs both cases, and the row powerdown_mixed bounds the
second.

## Cause

hold comes from the sequencer on dvdd and is high in power-down. It drove four inverters on avdd, the
first stage of the hold buffer in each jamgm_hold and in each jamgm_cmfb. With hold at 1.08 V under a
1.32 V source, each inverter's PMOS kept 0.24 V of gate drive and conducted into its on NMOS. The four drew
about 1.45 uA of avdd between them.

## Fix

The first stage of each buffer is now a NOR of hold and enb_a, the avdd-level inverse of en from
jamgm_ref. A PMOS on enb_a sits in series with the PMOS on hold, and an NMOS on enb_a in parallel with the
NMOS on hold. jamgm_hold gains the port enb, last in its port list, and both instances in jamgm_afe and the
one in the model bench take enb_a. jamgm_cmfb already had enb.

While en is high, enb_a is low and the stage is an inverter of hold, so the hold switches and the CMFB
precharge switch as they did. While en is low, holdb is low and holda high whatever hold is, which is the
state hold high gave before. The series PMOS is off then, so hold draws no avdd current at any dvdd. The
switches are on in power-down as before, and carry nothing, since the CMFB holds both nodes of each pair
at vss, r at vss and pr at vdd.

| Device | Size | Why |
|---|---|---|
| MI1PE, MI1P | 1.2u/0.13u | in series, they keep the rising edge of the 0.6 um inverter PMOS |
| MI1NE | 0.3u/0.13u | holds holdb low only while en is low |

## Figures

Each figure is from `signoff sim signoff/jamgm.toml BENCH --corner CORNER --samples 0`, with jamgm_gm and
both generators extracted where a bench has them and the other blocks as schematics.

| Bench, corner | Figure | Before | After |
|---|---|---|---|
| powerdown, ff_hot | ipd_ua (avdd, dvdd) | 1.563 (1.299, 0.264) | 1.555 (1.293, 0.261) |
| powerdown, ff_hot | ipd_mixed_ua (avdd, dvdd) | 2.956 (2.743, 0.213) | 1.509 (1.296, 0.213) |
| supply, tt | idd_ma | 0.9683 | 0.9683 |
| enable, tt | settle_ns | 222.42 | 222.44 |
| enable, tt | ready_ns | 260.58 | 260.58 |
| enable, tt | hold falls after en (ns) | 150.56 | 150.57 |
| enable, ss_hot | settle_ns | 247.29 | 247.34 |
| enable, ss_hot | ready_ns | 260.87 | 260.87 |
| enable, ss_hot | hold falls after en (ns) | 150.83 | 150.84 |
| cmfb, tt | pm_deg | 100.94 to 108.87 | 100.94 to 108.87 |
| function, tt | gain_db (atten_f2_db) | not run | -1.621 (-26.21) |
| model, tt | fc_error_pct (chold_ff) | not run | 0.066 (2.385) |

hold is read from the enable record at half of dvdd. holda falls 101 ps after hold at tt before the change
and 114 ps after it, in both blocks, from a copy of the enable deck at tt that saves holda and runs to
400 ns. The logic bench reads no failures, as the sequencer is unchanged.

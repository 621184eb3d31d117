# Measurements

Every testbench deck writes its vectors with ngspice `wrdata` after `set wr_singlescale` and
`set wr_vecnames`, and signoff then runs `python3 -m meas.post BENCH [options]` from the repository root.
The post reads `$SIGNOFF_DIR/BENCH.txt` (or `--file`) and prints one `name = number` line per figure. When
a file is missing, a column is absent, a row is garbled or a figure cannot be found, it prints one line on
stderr and exits with 1, and prints no figures at all.

The first line of a data file holds the column names. The first column is the scale, and a complex vector
takes two adjacent columns under the same name (real, then imaginary). Column names are the contract with
the decks.

| Bench | Columns | Options (default) | Figures |
|---|---|---|---|
| ac | `frequency`, `h` (complex), in `ac.txt` and in `ac_108.txt`, `ac_120.txt`, `ac_132.txt` | | `f3db_mhz`, `peak_db`, `gain_dc_db`, `f3db_108_mhz`, `f3db_120_mhz`, `f3db_132_mhz`, `supply_pct` |
| thd | `time`, `vod` | `--f0` (10e6), `--start` (required) | `thd_db` |
| function | `time`, `vod`, `vid` | `--f1` (10e6), `--f2` (450e6), `--start` (required) | `gain_db`, `atten_f2_db` |
| enable | `time`, `outp`, `outn`, `en`, `ready`, `hold`, `vcm` | `--final` (20e-9) | `settle_ns`, `cm_settle_ns`, `dm_settle_ns`, `ocm_v`, `odm_mv`, `ready_ns`, `ready_after_settle_ns`, `hold_ns`, `vcm_v`, `vcm_hold_mv` |
| startup | `time`, `vt`, `en` | `--final` (20e-9) | `settle_ns`, `vt_settle_ns`, `vt_v`, `overshoot_pct` |
| cmfb | `frequency`, `v1`, `i1`, `v2`, `i2` (all complex) | | `pm_deg`, `ugf_mhz`, `t_dc_db` |
| noise | `frequency`, `inoise` (V/rtHz, real) | `--at` (10e6) | `vn_nv` |

## How the figures are taken

The cutoff is the first frequency where |h| is 3 dB below its value at the lowest frequency, interpolated
in log frequency and dB. The noise density is interpolated on log-log axes.

The ac deck runs its sweep at the corner's own supply into `ac.txt`, then again with avdd and en at 1.08,
1.20 and 1.32 V into `ac_108.txt`, `ac_120.txt` and `ac_132.txt`. The post looks for these beside the main
record (`other_108.txt` for `--file other.txt`) and fails if one is missing. `supply_pct` is the larger of
|f(1.08 V) / f(1.20 V) - 1| and |f(1.32 V) / f(1.20 V) - 1|, in percent. For example, 137.8, 148.2 and
157.8 MHz give 7.0 %.

Tone amplitudes come from a least-squares fit of DC and the tones over a whole number of periods from
`--start`. Each sample is weighted by its share of the time axis, because ngspice steps are uneven. THD
counts harmonics 2 to 5. The function bench fits both tones at once over whole periods of the lower one. A
fit that leaves more than 10 % of the largest tone unexplained is rejected, which catches a wrong `--f0`
or a record that is still settling.

For enable and startup, t0 is where en crosses half of its final value, and every final value is the
time-weighted mean over the last `--final` seconds. A settling time is the last moment the signal is
outside its band, interpolated to the band edge, minus t0. The bands are 10 mV for CM, 1 % of the final
value for DM and vt. A signal still outside its band when the final window starts fails, and so does
one that is already inside before en rises. A record whose last 100 ns still move by more than a tenth of
the band (peak to peak) fails too, because its final value is not final yet; the decks run to 1 us for it.

`ready_ns` is the single rise of ready through half its final value after t0. `hold_ns` is the single fall of hold
after t0 through the middle of its swing, from its value at t0 to its final value. `vcm_hold_mv` is vcm at
that moment less vcm's final value (`vcm_v`), signed, so a negative figure means vcm was still below where
it ends. vcm must move less than 1 mV over the last 100 ns, as the output CM must. A hold that never falls,
or falls more than once, fails the post.

## CMFB loop probe

The cmfb deck cuts the loop at one node into sides a and b and runs two AC analyses. Vp must have its plus
terminal on a, and the current source must inject into a:

```
vprobe a b dc 0 ac 1
iprobe 0 a dc 0 ac 0
```

The first run (voltage injection) writes `v1 = v(a)` and `i1 = i(vprobe)`. The second run sets
`vprobe` to ac 0 and `iprobe` to ac 1 and writes `v2 = v(a)` and `i2 = i(vprobe)`. Either side may face
the error amplifier. The return ratio is

    T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2))

with T positive at DC for negative feedback. The phase margin is 180 degrees plus the phase of T where
|T| = 1, and where |T| crosses 1 more than once the crossing with the least margin is reported. A T whose
phase at the lowest frequency is more than 90 degrees from zero is rejected, since it means positive
feedback or a probe with its polarity reversed. The derivation is in `loop.py`, and
`tests/cases/meas/tian_loop.cir` is a deck wired this way.

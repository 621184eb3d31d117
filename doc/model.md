# Jamgm filter model

`model/jamgm_filter.va` is the filter written as its equations, in the differential mode only. It has the
same four transconductors, two integrating node pairs and output buffer as jamgm_afe, and every parameter
comes from a simulation of one block at the corner in question. `make all` compiles it with OpenVAF into
`build/model/jamgm_filter.osdi`. The model's nodes sit at 0 V common mode, and there is no CM loop, noise or
mismatch in it.

## Equations

Each transconductor turns its differential input v into a current

    i = gm·v + g3·v³ + g5·v⁵

which then passes through two equal poles at f_mirror (the diode node and the NMOS mirror of the cell's
output path) and flows, gm/2 per volt, into its plus output and out of its minus output. In the same way as
in jamgm_afe, Gm1 drives node 1 from the input, Gm2 drives node 1 from node 2 with its outputs crossed, Gm3
drives node 2 from node 1 and Gm4 feeds node 2 back into itself, crossed. On each side, node 1 carries the
outputs of Gm1 and Gm2, the input of Gm3 and C1 behind R1. Node 2 carries the outputs of Gm3 and Gm4, the
inputs of Gm2 and Gm4, C2 behind R2 and the buffer's gate. Each node also has its wire, the CMFB and the hold
switch:

    c_node1 = 2·cout + cin + cwire1 + ccmfb + chold,    g_node1 = 2·gout + gcmfb
    c_node2 = 2·cout + 2·cin + cwire2 + ccmfb + chold + cgd_buf,    g_node2 = 2·gout + gcmfb

Note that these loads are summed per node in the model. Written per cell, OpenVAF counted the equal input
capacitances of Gm2 and Gm4 once (see the note on the model's node loads).

Each side of the buffer is a source follower. Its output is pulled towards a fifth-order curve of its gate
voltage through gbuf, and cgs_buf joins gate and source:

    i_out = gbuf·(v_out − (abuf·v + abuf3·v³ + abuf5·v⁵)) + s·(cout_buf + cload)·v_out + s·cgs_buf·(v_out − v)

The input port carries cin of Gm1 on each side. Benches add the 100 ohm per side of the source.

## Parameters and where they come from

The model bench (`benches/model.py`, bench `model` in signoff/jamgm.toml) runs one ngspice deck of block
fixtures through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. The bias is built as in jamgm_afe: jamgm_ref and
both generators on one tail line, with two more cells on that line. The deck has an operating point, a DC
sweep of the differential input and an ac analysis at exactly 1 MHz, 75.5 MHz and 150 MHz. Admittances are
read per side with a differential drive.

| Parameter | Meaning | Block run |
|---|---|---|
| gm | cell Gm | jamgm_gm, inputs driven, outputs held at vcm, ac at 1 MHz |
| g3, g5 | odd transfer curve of the cell | same fixture, DC sweep to ±0.2 V differential, fifth-order fit of the odd part |
| f_mirror | each of two equal poles | the cell's lag at 150 MHz, f_mirror = 150 MHz / tan(lag/2) |
| gout, cout | output admittance per side | jamgm_gm, outputs driven, inputs held, 1 MHz |
| cin | input capacitance per side | the Gm fixture, current into the inputs, 1 MHz |
| c1, r1, c2, r2 | integrating MIM and its rppd per side | cap_cmim and rppd at the design's sizes, series R and C from the impedance at 150 MHz |
| cwire1, cwire2 | wire load per side | cparasitic 12 fF and 15 fF, as placed in jamgm_afe, at the corner |
| gcmfb, ccmfb | CMFB sense and correction devices per side | jamgm_cmfb on a node pair whose CM it sets itself, 1 MHz |
| chold | hold switch off | jamgm_hold with hold low, 1 MHz |
| abuf, gbuf | follower gain and output conductance | jamgm_buf with 250 fF per side, and driven at the output with its gates held |
| abuf3, abuf5 | follower curve per side | jamgm_buf in the DC sweep |
| cgs_buf, cgd_buf, cout_buf | follower capacitances | current out of the held gate, input capacitance with the load, output admittance |
| cload | ADC input per side | 250 fF, from the specification |

The sizes of C1, C2, their rppd and the wire loads are held in the bench (19.8 um and 12.52 um square MIM,
rppd 2 um wide and 0.6 um and 1.6 um long), not read from jamgm_afe. The kit devices are simulated at the
corner, so the cap and res corners count, and a slip in the front end's netlist is not copied into the
model. The planted fault c2_copied_from_c1 (the C2 pair entered at C1's size) takes the transistors to
118.99 MHz at tt against the model's 148.08 MHz, an fc_error_pct of 24.4 (`signoff sim
signoff/jamgm.toml model --corner tt --samples 0` on a copy with the patch applied).

The bench writes the model card to `jamgm_filter.model` in its run folder, prints every parameter, and then
runs two ac analyses from 1 MHz to 3 GHz: the model alone and the ac bench's own deck of jamgm_afe. It
prints fc_model_mhz, fc_transistor_mhz, their low-frequency gains and fc_error_pct, the absolute error of the
model's -3 dB cutoff in percent of the transistors'. The model_agreement row holds fc_error_pct to 5 % at
every corner. One corner takes 17 to 25 s of one core.

## Results per corner

From `make model-records`, which runs `signoff sim signoff/jamgm.toml model --corner C --samples 0` at each
corner, with jamgm_gm and both generators extracted and the other blocks as schematics.

| Parameter | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| gm (uS) | 400.5 | 343.5 | 346.6 | 446.8 | 434.2 |
| g3 (uA/V³) | -409 | -412 | -649 | -683 | -436 |
| g5 (uA/V⁵) | -6630 | -323 | -17837 | -28119 | -202 |
| lag at 150 MHz (deg) | 13.35 | 14.09 | 14.59 | 13.58 | 12.44 |
| f_mirror (MHz) | 1281 | 1214 | 1172 | 1260 | 1376 |
| gout (uS) | 21.21 | 22.05 | 18.02 | 19.11 | 24.76 |
| cout (fF) | 21.94 | 21.75 | 21.62 | 22.36 | 21.97 |
| cin (fF) | 48.74 | 49.35 | 49.05 | 47.99 | 48.82 |
| c1 (fF) | 591.7 | 650.6 | 650.3 | 532.7 | 533.0 |
| r1 (ohm) | 112.5 | 119.3 | 121.7 | 106.3 | 103.6 |
| c2 (fF) | 237.8 | 261.4 | 261.2 | 214.2 | 214.3 |
| r2 (ohm) | 241.1 | 262.4 | 261.9 | 220.9 | 220.6 |
| cwire1, cwire2 (fF) | 12, 15 | 13.2, 16.5 | 13.2, 16.5 | 10.8, 13.5 | 10.8, 13.5 |
| gcmfb (uS) | 5.06 | 4.98 | 4.67 | 5.57 | 7.02 |
| ccmfb (fF) | 15.15 | 16.06 | 15.96 | 14.35 | 14.51 |
| chold (fF) | 2.39 | 2.50 | 2.48 | 2.28 | 2.30 |
| abuf | 0.944 | 0.935 | 0.946 | 0.952 | 0.943 |
| gbuf (uS) | 1638 | 1372 | 2061 | 1939 | 1346 |
| cgs_buf, cgd_buf, cout_buf (fF) | 79.3, 11.8, 60.5 | 77.6, 11.7, 65.8 | 83.3, 12.0, 58.4 | 81.8, 11.8, 54.9 | 77.8, 11.6, 60.7 |
| fc_model_mhz | 148.08 | 111.97 | 115.50 | 190.35 | 176.74 |
| fc_transistor_mhz | 148.18 | 112.15 | 115.54 | 190.08 | 177.36 |
| fc_error_pct | 0.07 | 0.16 | 0.03 | 0.14 | 0.35 |

The low-frequency gains agree to 0.006 dB. The admittances are read at 1 MHz although some move towards
the cutoff. At ff_cold the cell's output conductance is 9 % higher at 150 MHz, and taking that value lowers
the model's cutoff by 0.17 %. The two-pole form gives the cell's magnitude at 150 MHz within 0.15 % there.

## Long records

`make model-records` (not in CI) runs the model bench at each corner, keeps its run folder and model card
under `build/model_runs/`, and then runs transients of the model alone with that card
(`benches/model_records.py`). The source is 200 ohm differential, as in the transistor benches. THD counts
harmonics 2 to 5 and IM3 is the larger of the products at 2f1 - f2 and 2f2 - f1 against the weaker tone,
both taken with `meas/tone.py` over whole periods after 100 ns. Every point goes to
`build/model_runs/model_records.csv`, a failed one with its reason:

| Column | Meaning |
|---|---|
| corner | corner of the parameters |
| record | thd_amplitude, thd_frequency or im3 |
| f1_mhz, f2_mhz | tone frequencies (f2 for im3 only) |
| vin_mvpp | differential source amplitude, per tone for im3 |
| thd_db, im3_dbc | the figure, empty on failure |
| status | ok, or failed with the reason |

The curves are fitted out to 0.2 V differential, the peak of 400 mVpp, and the model extrapolates beyond
it. Two tones of 200 mVpp each reach a peak of 0.2 V at the input, and node 1 carries up to 1.1 times the
input near 140 MHz (ff_cold), so that IM3 row runs slightly past the fitted span. All 95 points of the last
run, at this revision, came out ok.

At 10 MHz and 200 mVpp the model gives -55.4, -53.8, -47.7, -51.0 and -57.4 dB at tt, ss_hot, ss_cold,
ff_cold and ff_hot. The transistors' thd row, as the Results section of the README gives it, is -53.7,
-52.6, -46.6, -50.1 and -56.3 dB, so the model's THD is 0.9 to 1.7 dB lower.

THD against amplitude, 10 MHz (dB):

| Vin (mVpp) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 50 | -81.5 | -78.2 | -75.1 | -79.6 | -81.8 |
| 100 | -69.0 | -66.1 | -62.3 | -66.5 | -69.7 |
| 150 | -61.3 | -58.9 | -54.2 | -57.9 | -62.6 |
| 200 | -55.4 | -53.8 | -47.7 | -51.0 | -57.4 |
| 250 | -50.4 | -49.7 | -42.1 | -44.8 | -53.4 |
| 300 | -45.9 | -46.2 | -36.9 | -39.1 | -50.0 |
| 350 | -41.7 | -43.2 | -31.8 | -33.5 | -47.0 |
| 400 | -37.8 | -40.6 | -27.0 | -27.9 | -44.4 |

THD against frequency, 200 mVpp (dB):

| f (MHz) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1 | -58.2 | -57.1 | -51.6 | -53.4 | -59.5 |
| 2 | -58.1 | -56.9 | -51.4 | -53.3 | -59.4 |
| 5 | -57.4 | -56.0 | -50.3 | -52.7 | -58.9 |
| 10 | -55.4 | -53.8 | -47.7 | -51.0 | -57.4 |
| 20 | -51.0 | -49.3 | -42.9 | -46.9 | -53.8 |
| 30 | -47.6 | -46.6 | -40.1 | -43.3 | -50.6 |
| 40 | -45.7 | -45.9 | -39.3 | -40.5 | -48.2 |
| 50 | -45.1 | -46.3 | -39.6 | -39.0 | -46.9 |

Two-tone IM3 with tones at 140 and 145 MHz, products at 135 and 150 MHz (dBc):

| Each tone (mVpp) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 50 | -59.8 | -60.3 | -55.8 | -53.8 | -59.5 |
| 100 | -46.9 | -48.2 | -42.5 | -39.4 | -47.5 |
| 200 | -32.2 | -36.1 | -26.7 | -23.1 | -35.4 |

Near the cutoff these IM3 figures are optimistic against the transistors, which read several dB worse.
With two tones of 100 mVpp each, the same 200 ohm source and 250 fF loads, the whole macro on transistors
read -42.4 dBc at tt, 4.5 dB worse than the model. That was one scratch run at this revision, made from the enable
bench's deck for tt with en at 5 ns as in the thd bench, the two tones in place of the DC input, a 50 ps
step and IM3 taken over 250 to 650 ns. No other corner was run. The table serves to compare the model's corners
and amplitudes, and the Jamgm datasheet gives no IM3 figure.

THD rises with frequency because Gm2 cancels the curvature of Gm1 less well as the loop's phase at the
harmonics grows. At the cold corners the doublet's overdrive is lowest and its fifth-order term largest,
so THD climbs fastest with amplitude there.

# The transconductor cell and the integrating capacitors

jamgm_gm is the one transconductor used in all four filter positions. Two NMOS pairs share their drains,
pair A with its tail on vt2 and pair B on vt3. Each pair is unbalanced 4:1, and the two are skewed in
opposite directions, so the cell is a multi-tanh doublet whose built-in offsets cancel. PMOS diodes
carry I1 + I3 and I2 + I4, and PMOS copies plus NMOS mirrors give IoP = I1 + I3 - I2 - I4. There is no
CM port. The CMFB block of each node pair sets the node CM.

We judge the cell with vt2 and vt3 forced to the value that gives 400 uS at each corner, which is what a
compensated generator pair must deliver. The generators and jamgm_ref are being resized in parallel, so
every bench of ours uses stand-in sources for them (see Benches below).

## Sizes

| Device | Size | Why | Cost against the first cell |
|---|---|---|---|
| M1, M4 | 8u/0.5u | wide side of each 4:1 pair, low VGS for the window at ss_hot | 4 um2 more gate each |
| M2, M3 | 2u/0.5u | narrow side of each 4:1 pair | unchanged |
| MTA, MTB | 24u/0.5u | tail Vdsat at ss_hot, vt kept at 0.16 V or above at ff_hot | 3x area |
| MPA, MPB, copies | 8u/0.18u | low VSG for the input drains at ss_hot, short L for the mirror pole | 5.3x area, more lag |
| MNA, MNB, MNA1, MNB1 | 1.2u/0.18u | matching | 2x area |

The gate area of one cell went from about 14 um2 to 44 um2, mostly the tails. Every device is still a
single finger, because fingers change the PSP current at the same bias (see Transconductor tails lost a fifth of their current with two fingers). Each input side now
loads its node with about 27 fF of gate instead of about 11 fF. The four input devices still form one
common-centroid array, with two sizes.

The tail gate voltage that gives 400 uS changed with the new inputs and tails. The sizing script's cell
fit has to be redone from these figures (gm_cell bench, node and input CM 0.65 V, vt2 = vt3):

| Corner | vt for 400 uS, final cell | First cell (CM 0.55 V) | Cell current |
|---|---|---|---|
| tt | 0.2517 V | 0.3286 V | 148 uA |
| ss_hot | 0.2773 V | 0.4075 V | 191 uA |
| ss_cold | 0.3462 V | 0.4110 V | 136 uA |
| ff_cold | 0.2372 V | 0.2956 V | 110 uA |
| ff_hot | 0.1618 V | 0.2525 V | 161 uA |

## Integrating capacitors

| Part | First cut | Before |
|---|---|---|
| C1, each side | cap_cmim 19.6u x 19.6u | 19.8u x 19.8u |
| C2, each side | cap_cmim 12.4u x 12.4u | 13.8u x 13.8u |
| rppd in series with C1 | w 2u, l 0.98u | l 0.62u |
| rppd in series with C2 | w 2u, l 2.39u | l 1.5u |

The MIM ratio is about 2.5 rather than 2, because node 2 carries two cell inputs and the buffer while
node 1 carries one input, and the larger input devices made that difference bigger. The rppd lengths
keep the zero near the cells' 10 to 12 degrees of lag at 150 MHz. The mirror poles stay well below
5 GHz (61 to 67 degrees of lag at 1 GHz), so the lag is cancelled, not avoided. The wire loads XW1 to
XW4 are unchanged.

## Figures

Schematic netlists, node and source CM 0.65 V, vt2 = vt3 at the 400 uS value of each corner.

| Corner | Gm per 100 mV of avdd | Lag at 150 MHz | Least VDS - Vdsat | HD3, one cell | Filter THD | Cutoff | Peaking |
|---|---|---|---|---|---|---|---|
| tt | 3.99 % | 11.1 deg | 128 mV | -48.2 dB | -53.6 dB | 148.7 MHz | 0.007 dB |
| ss_hot | 5.55 % | 10.6 deg | 62 mV | -47.6 dB | -51.5 dB | 130.9 MHz | 0 dB |
| ss_cold | 5.86 % | 10.0 deg | 72 mV | -51.5 dB | -58.1 dB | 131.1 MHz | 0 dB |
| ff_cold | 4.49 % | 11.7 deg | 185 mV | -52.3 dB | -59.6 dB | 171.5 MHz | 0.106 dB |
| ff_hot | 3.12 % | 11.9 deg | 184 mV | -47.5 dB | -52.9 dB | 169.5 MHz | 0.071 dB |

The first four columns come from gm_cell and gm_hd3, the filter columns from gm_thd and gm_filter,
each as `signoff sim signoff/jamgm.toml BENCH --corner CORNER --samples 0` (gm_thd with `--at vt=` the
value in the table above). With the source CM 50 mV off vcm, the filter THD reads -51.9 dB (low) and
-50.5 dB (high) at ss_hot, -59.0 dB (low) at ss_cold and -59.1 dB (low) at ff_cold. With vt3 5 mV
above vt2 (`--at skew=0.005`), it reads -51.3 dB at ss_hot and -52.9 dB at ff_cold.

Other figures at tt:

| Figure | Value | Run |
|---|---|---|
| Cell input offset, sigma | 8.8 mV | gm_cell, 20 samples |
| Filter output offset, 3 sigma | about 55 mV (sigma 18.5 mV) | gm_filter, 20 samples |
| Four cells, supply current | 593 uA | gm_cell, 4 x 148.3 uA |
| Filter THD over mismatch | -53.1 to -46.2 dB (sigma 2.6 dB) | gm_thd, 10 samples, `--at vt=0.25172` |

The cutoff from gm_filter over mismatch is not a cell figure: the bench's own test cell sets vt, and its
mismatch moves vt by 4.5 mV sigma, which a real generator would not do.

## Still missed

- Gm against avdd: 3.1 to 5.9 % per 100 mV against 1 %. See Transconductor Gm still follows avdd.
- Output offset: about 55 mV at 3 sigma against the 20 mV aim. See Output offset above the 20 mV aim.
- Supply current: 593 uA for four cells against the 480 uA budget, from the doublet (the 3.5:1 doublet
  draws 518 uA but leaves -41.8 dB at ff_cold for one cell).
- The cutoff and THD figures above hold only once vt2, vt3 and vcm reach the stand-in values. With the
  generators and jamgm_ref as they are, at tt, the dr4 bench reads 906 uS (vt2 0.325 V), the ac bench
  317.1 MHz, the dr6 bench -46.7 dB and the dr2 bench -25 mV on the tails of Gm1 with the source CM
  50 mV below vcm (about 0.50 V).

## Benches

| Bench | What it does |
|---|---|
| gm_cell | one cell, outputs held at cm, bisects vt for 400 uS, then lag, supply step, current and headroom |
| gm_hd3 | the same cell with 100 mV peak at 10 MHz, THD of the output current |
| gm_filter | jamgm_afe with vt2, vt3 and vcm forced, a test cell at vcm sets vt; cutoff, peaking, headroom, offset |
| gm_thd | the whole macro as in the thd bench, with vt2, vt3 and vcm forced to given values |

The forced sources in gm_filter and gm_thd drive the generator outputs inside the core through its
hierarchical node names (xdut.xcore.vt2). They are bench stand-ins only and go once the generators and
jamgm_ref deliver these values.

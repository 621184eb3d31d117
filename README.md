# Jamgm

Jamgm is a 150 MHz second-order Butterworth gm-C low-pass filter, a hard macro that sits between the
transimpedance amplifier and the ADC of an optical receiver. It is built on IHP SG13G2 with sg13_lv MOS and
cap_cmim, for 1.08 to 1.32 V and -40 to 85 C. Four identical transconductors form a two-integrator loop, and
all four are biased from two process and temperature compensated bias generators (PTCBVG), so that the
cutoff holds without trim. Between bursts the macro powers down to leakage, and a small sequencer holds the
integrator states shorted after enable until the bias has settled.

This is the first transistor-level cut. Every block exists and the whole circuit does its job at the typical
corner; the corners, mismatch and layout are the next work, and the open rows are listed below.

## Block diagram

```
  en ──► jamgm_ref: en buffer on avdd, bias lines, vcm replica ──► vcm (to the TIA)
            │ en_a                       ▲ ib
            ├──► jamgm_ptcbvg ──► vt2 ───┤
            └──► jamgm_ptcbvg ──► vt3 ───┘   (tails of all four cells)

  inp/inn ─200 Ω─► Gm1 ──► node 1 ──► Gm3 ──► node 2 ──► jamgm_buf ──► outp/outn (250 fF each)
                    ▲        C1, hold,          │ C2, hold, cmfb2, Gm4 (node 2 into node 2)
                    │        cmfb1              │
                    └────────── Gm2 ◄───────────┘  (node 2 into node 1, negative)

  clk, en ──► jamgm_seq (dvdd, sg13g2_stdcell) ──► hold (both jamgm_hold), ready
```

Node 1 integrates Gm1·vin − Gm2·v2 on C1 and node 2 integrates Gm3·v1 − Gm4·v2 on C2, so with four equal
cells w0 = Gm/sqrt(C1·C2), Q = sqrt(C2/C1) and the DC gain is one. C1 = 2·C2 gives the Butterworth
response. Each integrating MIM has a small rppd in series whose zero cancels the cells' excess phase.

## Results

All figures are from the schematic netlists (with junction areas and estimated wire loads), simulated in
ngspice by `signoff run signoff/jamgm.toml` at this revision, except where another run is named. Nothing here
is from an extracted layout or from the model yet.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| -3 dB cutoff (MHz) | 127 to 173 | 152.7 | 89.0 | 77.4 | 270.8 | 214.8 | open |
| THD, 10 MHz, 200 mVpp (dB) | at most -40 | -43.1 | -39.2 | -28.2 | -46.6 | -49.4 | open |
| Input noise at 10 MHz (nV/rtHz) | at most 80 | 39.9 | 52.5 | 41.6 | 29.4 | 44.3 | met |
| Supply current (mA) | at most 2 at tt | 0.890 | | | | | met |
| Power-down current (uA) | at most 2 at ff_hot | | | | | 1.881 | met |
| Enable to settled output (ns) | at most 200 | 193.6 | 159.7 | 321.0 | 252.1 | 145.0 | open |
| Output CM after enable (V), own row | 0.2 to 0.5 | 0.254 | 0.213 | 0.124 | 0.306 | 0.371 | open |
| CMFB phase margin, both loops (deg) | at least 45 | 107.6 | 119.9 | 98.5 | 95.8 | 137.4 | met |
| Bias start-up, vt2 and vt3 within 1 % (ns) | at most 200 | 148.2 | 89.2 | 170.0 | 164.8 | 100.9 | met |
| 10 MHz gain, whole macro with sequencer (dB) | -3 to 1 | -1.45 | -2.02 | -2.59 | -1.16 | -1.36 | met |
| Cutoff over 10 mismatch samples at tt (MHz) | 127 to 173 | 131.3 to 169.6 | | | | | met |
| THD over 10 mismatch samples at tt (dB) | at most -40 | -43.9 to -35.4 | | | | | open |
| Output offset, 3 sigma of 20 samples at tt (mV) | reported | -44.7 to 51.6 | | | | | reported |

The stretch rows (cutoff within 138 to 162 MHz, THD at most -46 dB) are printed by the same run and are not
met.

Open rows, with their best figure and the reason, are in `signoff/pending`, which CI prints. The design
review findings, the runs that cover them and their figures are in the design review table (Design review,
Findings). Design failures met on the way, each with its cause and fix, are short notes in `doc/notes/`.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| avdd, dvdd, vss | supply | analog and logic supplies (1.08 to 1.32 V), one ground |
| inp, inn | in | from the TIA through 200 Ω differential, CM at vcm ± 50 mV |
| vcm | out | CM reference for the TIA |
| outp, outn | out | to the ADC, 250 fF per side, CM 0.2 to 0.5 V |
| en | in | high to run, asynchronous to clk |
| clk | in | 100 MHz |
| ready | out | high once hold has dropped |

en must be held low until avdd and dvdd are both valid. The sequencer has no power-on reset, and en low is
its only reset: with en high while the supplies rise, the done flop can power up set, which leaves the
integrators unshorted and ready high while the bias is still starting, until en next falls. With en low at
power-up, every state of the sequencer ends in done after the count.

## Set-up and use

The project needs, on the machine: `signoff`, the project's sign-off command (read `signoff help`); ngspice
45; xschem; Yosys with read_slang; Icarus Verilog; GNU make; Python 3.11 with venv; and the IHP SG13G2 kit
under `PDK_ROOT` (default `/opt/pdk`). numpy, scipy and pytest come from PyPI into `.venv`.

Two commands do all the set-up on a fresh machine:

```
make characterise   # the main job: builds everything and simulates every bench at the typical corner
make test           # builds everything, runs the tests and signoff run on each configuration in signoff/
```

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list, and `SIGNOFF FAIL` fails CI. `.ci/run` installs what it uses, runs
`make test` and prints `signoff/pending`.

The design review runs are `make review` (or `review-dr1` to `review-dr6`). The sizing script is
`.venv/bin/python -m sizing report` (and `characterise`, `check`, `dr3`).

## Repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: jamgm_gm, jamgm_ptcbvg, jamgm_cmfb, jamgm_ref, jamgm_buf, jamgm_hold |
| `spice/` | jamgm_afe (all the analog) and jamgm (afe and sequencer), hand-written |
| `rtl/`, `synth/` | the sequencer and its synthesis to sg13g2_stdcell and to a transistor-level netlist |
| `benches/` | ngspice decks, one for each bench of the sign-off and of the design review |
| `meas/` | measurement code (numpy, scipy) that the benches' posts call |
| `sizing/` | the sizing script of the generators and the transconductor |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests and the sequencer's Icarus testbench |

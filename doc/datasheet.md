# Jamgm datasheet

Jamgm is a 150 MHz second-order Butterworth low-pass filter for the receive path of an optical link. It sits
between the transimpedance amplifier (TIA) and the ADC, takes the TIA's differential output through 200 Ω,
and drives the ADC's 250 fF input on each side. It is a hard macro on IHP SG13G2 (sg13_lv MOS, cap_cmim), for
supplies of 1.08 to 1.32 V and -40 to 85 C, and it holds its cutoff without trim. Between bursts it powers
down to leakage, and after enable a small sequencer holds the integrators shorted while the bias settles,
then raises ready after a fixed count.

## How it works

The filter is a gm-C two-integrator loop of four identical transconductors. Node 1 integrates
Gm1·vin − Gm2·v2 on C1 and node 2 integrates Gm3·v1 − Gm4·v2 on C2, so with equal cells
ω0 = Gm/√(C1·C2), Q = √(C2/C1) and the DC gain is one. C1 = 2·C2 gives the Butterworth response. A small
rppd in series with each integrating MIM puts a zero that cancels most of the cells' excess phase.

Each transconductor is a double NMOS differential pair with PMOS mirror loads, whose Gm is
4·Kn·(VT2 + VT3 − 2·Vthn). VT comes from two process and temperature compensated bias generators (PTCBVG)
of one topology: a supply-independent bias, a subthreshold PMOS core whose n·vt·ln k drop sits across a MOS
resistor, and an output stage. Their resistor ratios are set so that dGm/dT is close to zero, and their
outputs are tied into one tail line, so the two pairs of every cell always run at one tail voltage. A
CMFB with resistive sensing and a single-stage error amplifier holds each node pair at vcm, and a
source-follower buffer drives the ADC.

```
  en ──► jamgm_ref: en buffer on avdd, bias lines, vcm replica ──► vcm (to the TIA)
            │ en_a                 ▲ ib from both
            ├──► jamgm_ptcbvg_a ───┤──► vt ──► both tails of all four cells
            └──► jamgm_ptcbvg_b ───┘    (the two outputs tied into one line)

  inp/inn ─200 Ω─► Gm1 ──► node 1 ──► Gm3 ──► node 2 ──► jamgm_buf ──► outp/outn (250 fF each)
                    ▲        C1, hold,          │ C2, hold, cmfb2, Gm4 (node 2 into node 2)
                    │        cmfb1              │
                    └────────── Gm2 ◄───────────┘  (node 2 into node 1, negative)

  clk, en ──► jamgm_seq (dvdd, sg13g2_stdcell) ──► precharge (both jamgm_cmfb),
                                                   hold (both jamgm_hold and jamgm_cmfb), ready
```

## Ports

| Port | Direction | Description |
|---|---|---|
| avdd | supply | analog supply, 1.08 to 1.32 V |
| dvdd | supply | sequencer supply, 1.08 to 1.32 V |
| vss | supply | ground |
| inp, inn | in | from the TIA through 200 Ω differential, CM at vcm ± 50 mV |
| vcm | out | CM reference for the TIA's output stage |
| outp, outn | out | to the ADC, 250 fF per side, CM 0.2 to 0.5 V |
| en | in | high to run, asynchronous to clk |
| clk | in | 100 MHz |
| ready | out | high after a fixed count, about 190 ns after en, by which time the output has settled at the five corners without mismatch |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| avdd, dvdd | 1.08 | 1.20 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| clk frequency | | 100 | | MHz |
| Source impedance, differential | | 200 | | Ω |
| Input CM | vcm − 50 mV | vcm | vcm + 50 mV | |
| Load per output | | 250 | | fF |
| Input amplitude for the THD figure | | 200 | | mVpp differential |

## Electrical characteristics

Each figure is the least, the typical (tt) and the greatest over the five corners of the specification: tt
(1.20 V, 27 C), ss_hot and ss_cold (ss MOS, wcs MIM and resistors, 1.08 V, 85 and -40 C), and ff_cold and
ff_hot (ff MOS, bcs passives, 1.32 V, -40 and 85 C). The source column gives where a figure comes from:

- T: transistors, from `signoff run signoff/jamgm.toml` as `.ci/run` made it on a clean clone of this revision, with
  jamgm_gm and both bias generators extracted from their layouts and jamgm_cmfb, jamgm_ref, jamgm_buf,
  jamgm_hold and the sequencer's cells as schematics (junction areas and estimated wire loads).
  signoff labels such mixed runs "on the schematic".
- M: the Verilog-A model with its parameters from the same corner's block runs, from `make model-records`
  (doc/model.md).
- L: Icarus or the stock OpenROAD flow, from the logic and flow benches of the same signoff run.

Benches drive the filter from a 200 Ω differential source whose CM follows vcm, and load each output with
250 fF.

| Parameter | Condition | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| -3 dB cutoff | | 112.1 | 148.2 | 190.1 | MHz | 127 to 173 | T |
| -3 dB cutoff over mismatch | tt, 10 fixed-seed samples | 106.9 | | 166.2 | MHz | 127 to 173 | T |
| Cutoff change over 1.08 to 1.32 V, against 1.20 V | each corner's process and temperature | 5.66 | 7.03 | 9.49 | % | at most 1 | T |
| Peaking | | 0.04 | 0.19 | 0.58 | dB | | T |
| DC gain, source to ADC input | | -1.90 | -1.58 | -1.31 | dB | | T |
| Gain at 10 MHz, whole macro with sequencer | | -1.96 | -1.64 | -1.43 | dB | -3 to 1 | T |
| Attenuation at 450 MHz, against 10 MHz | | -31.0 | -26.2 | -22.5 | dB | | T |
| THD | 10 MHz, 200 mVpp differential | -56.3 | -53.7 | -46.6 | dB | at most -40 (-46 stretch) | T |
| THD over mismatch | tt, 10 samples | -53.3 | | -45.7 | dB | at most -40 | T |
| THD | 10 MHz, 400 mVpp differential | -44.4 | -37.8 | -27.0 | dB | | M |
| Input-referred noise | 10 MHz, source excluded | 40.0 | 49.3 | 59.0 | nV/rtHz | at most 80 | T |
| Output offset, untrimmed | tt, 3 sigma of 20 samples | -43.4 | | +31.4 | mV | reported | T |
| Supply current, avdd | tt, after ready | | 0.969 | | mA | | T |
| Supply current, dvdd | tt, clock running after ready | | 0.75 | | uA | | T |
| Supply current, total | tt | | 0.969 | | mA | at most 2 | T |
| Power-down current, total | ff_hot, en low, clock running | | | 1.613 | uA | at most 2 | T |
| Power-down current, avdd and dvdd | ff_hot | | | 1.298 and 0.316 | uA | | T |
| Power-down current, total | ff_hot, avdd 1.32 V, dvdd 1.08 V | | | 1.562 | uA | at most 2 | T |
| Enable to settled output | 100 mV DC input, CM within 10 mV, differential within 1 % | 157.6 | 157.6 | 159.9 | ns | at most 200 | T |
| Enable to ready | | 190.4 | 190.6 | 190.9 | ns | at most 200 | T |
| Settled output to ready | | 30.6 | 33.0 | 33.0 | ns | at least 0 | T |
| Bias start-up, tail line within 1 % | | 82.6 | 84.2 | 141.4 | ns | at most 200 | T |
| Output CM, settled | | 0.301 | 0.317 | 0.317 | V | 0.2 to 0.5 | T |
| CMFB phase margin | both loops, running and in the last 50 ns of hold | 55.3 | 91.1, 90.4 | 113.3 | deg | at least 45 | T |
| CMFB crossover | both loops, running | 3.3 | 7.1, 10.7 | 19.5 | MHz | | T |
| CMFB DC loop gain | both loops | 30.7 | 34.3, 34.4 | 38.6 | dB | | T |
| Headroom, least VDS - Vdsat | input CM at vcm and vcm ± 50 mV | 37.9 | 123.5 | 145.4 | mV | at least 50 | T |
| Model cutoff against transistors | | 0.03 | 0.07 | 0.35 | % | at most 5 | M, T |
| Sequencer bench failures, unknown outputs after reset | | | 0 and 0 | | | 0 | L |
| Sequencer flow: violations, setup and hold slack | slow and fast, 5 % derate | | 0, 1.672 and 0.095 | | -, ns, ns | 0, at least 0 | L |

Where the typical corner is itself the least or the greatest (output CM), the same figure stands twice.
The enable rows also hold at two crossings of the MOS and passive corners, ss and tt MOS with bcs
passives at 1.08 V and 85 C (`signoff run signoff/jamgm_crossings.toml`, T): the output settles 159.0 and
158.5 ns after en, ready follows 31.9 and 32.2 ns later, and the output CM is 0.272 and 0.279 V. THD at
400 mVpp is outside the specification's conditions and comes from the model only. At 200 mVpp the model
reads 0.9 to 1.7 dB lower than the transistors at each corner.

## Enable timing

The macro powers down while en is low: the bias generators, the reference and every transconductor are
off, the node pairs are pulled to a rail, and the sequencer's flops are held in reset with clk stopped at
its first gate. The sequencer runs on the falling edge of clk through that gate (a kit nand2 with en on its
other input), so the rise of en never clocks it by itself.

After en rises, two flops synchronise it and a counter counts the gated clock. hold shorts both integrator
node pairs while the bias starts and the CM loops settle. While precharge is high, for the first 90 to
100 ns, a replica charges the compensation capacitor of each CMFB close to its working voltage. After
precharge falls the CM loops settle on their own, with the states still shorted, so the output CM has
settled before hold falls at every corner without mismatch. hold falls on the edge after the count
reaches 12, which is 140 to 150 ns after en depending on the phase of en against clk. ready rises 40 ns
later, on the edge after the count reaches 16, so about 190 ns after en, and then the clock stops. ready
is a fixed count set from the slowest corner without mismatch. With mismatch the output CM can still be
settling when ready rises, and the enable time can then pass 200 ns. Of 10 mismatch samples at tt, 2
settled after ready, 236.1 and 237.6 ns after en, and of 4 at ss_hot, 3 did, at 235.0 to 327.2 ns. In
each the output CM was last, 14.4 to 24.1 mV from its final value when ready rose (`signoff sim
signoff/jamgm.toml enable --corner tt --samples 10`, and ss_hot with 4 samples, at this revision). The
other corners were not run with mismatch.

| Event | Time after en |
|---|---|
| tail line within 1 % (bias start-up) | 82.6 to 141.4 ns |
| precharge falls | 90 to 100 ns |
| hold falls | 140 to 151 ns, 150.4 to 150.9 ns in the latest phase of en |
| output settled (CM within 10 mV, differential within 1 %) | 157.6 to 159.9 ns |
| ready rises | 190.4 to 190.9 ns, 30.6 ns or more after the settled output at the five corners without mismatch |

The enable bench raises en 100 ps before clk falls, the phase that releases hold last. The settled output
follows hold, so it and ready move together with the phase of en (at ss_hot, en 400 ps earlier brought
precharge, hold and the settled output 9.6 to 9.9 ns sooner, and ready stayed 31.4 ns after the settled
output against 31.1, in scratch runs of the enable deck made for the design review of the precharge). The
ADC must not sample before ready is high, and over mismatch ready high does not by itself mean a settled
output CM.

![Enable at tt with precharge, hold and ready](datasheet_enable.png)

en must be low while avdd and dvdd ramp. The sequencer has no power-on reset, so with en high during the
ramp its flops can power up with ready already high. ready means a valid output only after a rising edge of
en. en falling at any time clears ready at once and raises hold.

## Interfaces

The TIA must take its output CM from vcm, which follows Vthn so that every transconductor input stays in
its window at each corner. vcm reads 0.651 V at tt, 0.670 V at ss_hot, 0.728 V at ss_cold, 0.615 V at
ff_cold and 0.562 V at ff_hot (cm_op bench, schematic reference). The input CM may sit up to 50 mV either
side of vcm, and the THD and headroom figures are quoted there too.

The ADC sees the followers' output CM, 0.301 to 0.317 V over the corners, inside its input range of 0.2 to 0.5 V at every corner. Each
output is a source follower that drives 250 fF. The ADC should not sample before ready is high, and with
mismatch the output CM can still be settling then (Enable timing).

## Layout

The transconductor and both bias generators are drawn by script, DRC-clean and LVS-matched, and every bench
of the sign-off simulates their extracted netlists in all their positions. The sequencer is placed and
routed by the kit's stock OpenROAD flow. The other blocks (jamgm_cmfb, jamgm_ref, jamgm_buf, jamgm_hold) are
not drawn yet, and there is no top-level layout of the macro, so its outline and pin placement are not
fixed.

| Cell | Size | Pins |
|---|---|---|
| jamgm_gm | 38.4 x 56.2 um | vdd, vss, inp, inn, outp, outn, vt2, vt3, en |
| jamgm_ptcbvg_a | 89.3 x 130.0 um | vdd, vss, en, vt, ib |
| jamgm_ptcbvg_b | 89.3 x 130.8 um | vdd, vss, en, vt, ib |
| jamgm_seq | 140 x 140 um die, 100 x 100 um core | clk, en, precharge, hold, ready, dvdd, vss |

![Transconductor layout](jamgm_gm_layout.png)

![Bias generator layout](jamgm_ptcbvg_layout.png)

The sequencer's die is set by the platform's power ring, which needs a core of 100 um. Its 51 cells
take 9 % of the core (Sequencer place and route, Floorplan).

## Curves

The plots are generated by `tools/datasheet_plots.py` (`make datasheet-plots`) from the records of the
runs named under each, and each carries that note.

![AC response at the five corners against an ideal 150 MHz Butterworth](datasheet_ac.png)

The response at the five corners of the signoff run, against the DC gain of each, with the ideal
second-order Butterworth at 150 MHz. Above about 400 MHz the cells' and the buffer's own poles add to the
roll-off.

![Cutoff over temperature at three MOS corners](datasheet_cutoff_temperature.png)

The cutoff from -40 to 85 C at tt (1.20 V), at ss with 1.08 V and wcs MIM, and at ff with 1.32 V and bcs MIM
(`make datasheet-temperature`, the ac bench by `signoff sim` with the temperature swept). Over temperature
alone it moves by 4 to 7 %, but process, supply and MIM together put the ss and ff curves outside the
window (the open cutoff row).

![THD against amplitude from the model](datasheet_thd_model.png)

THD at 10 MHz against the differential input amplitude, from the model at each corner (`make
model-records`). At 200 mVpp the model gives -57.4 to -47.7 dB against the transistors' -56.3 to -46.6 dB.

## Unmet rows

These rows of the specification, and the project's own cutoff_supply and headroom rows, are not met. Each
stands in signoff/pending with its attempts, which are kept in doc/notes.

| Row | Limit | Best figure | Reason |
|---|---|---|---|
| cutoff | 127 to 173 MHz at every corner | 112.1 (ss_hot) to 190.1 MHz (ff_cold), 148.2 at tt | The transconductor's Gm moves 3 to 6 % per 100 mV of avdd, and the corners pair 1.08 V with wcs MIM and 1.32 V with bcs MIM, so supply and capacitance add to the process spread that the generators leave. |
| cutoff_supply | 1 % at every corner | 5.66 (ff_hot) to 9.49 % (ss_cold), 7.03 at tt | The PMOS copies' VSD and the input drains follow avdd. Cascoded loads took the cell's term to 0.7 to 3.3 % but did not fit the output stack at 1.08 V. |
| cutoff_stretch | 138 to 162 MHz | as above | The MIM spread alone is wider than this window. |
| cutoff_mismatch | 127 to 173 MHz over 10 samples | 106.9 to 166.2 MHz, 2 outside | The tied tail line's sigma is 4.21 mV against the 1.1 mV at 3 sigma that the cutoff budget allows, and larger core devices slowed the bias start-up too much. |
| headroom | 50 mV | 37.9 mV at ff_hot | MN2 of the generators' error amplifier; the fix moved VT and slowed start-up. |

The output offset (-43.4 to +31.4 mV at 3 sigma) is over the project's aim of 20 mV, and the generators'
mean VT misses the cutoff budget's mismatch line, as above. Both stand in signoff/pending as well.

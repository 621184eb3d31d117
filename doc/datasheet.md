# Jamgm datasheet

Jamgm is a 150 MHz second-order Butterworth low-pass filter for the receive path of an optical link. It sits
between the transimpedance amplifier (TIA) and the ADC, takes the TIA's differential output through 200 Ω,
and drives the ADC's 250 fF input on each side. It is a hard macro on IHP SG13G2 (sg13_lv MOS, cap_cmim), for
supplies of 1.08 to 1.32 V and -40 to 85 C, and it holds its cutoff without trim. Between bursts it powers
down to leakage, and after enable a small sequencer holds the integrators shorted while the bias settles,
then raises ready once the output is valid.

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

  clk, en ──► jamgm_seq (dvdd, sg13g2_stdcell) ──► hold (both jamgm_hold), ready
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
| ready | out | high once the output has settled |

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

@CHARACTERISTICS@

## Enable timing

@ENABLE@

## Interfaces

The TIA must take its output CM from vcm, which follows Vthn so that every transconductor input stays in
its window at each corner. vcm reads 0.651 V at tt, 0.670 V at ss_hot, 0.728 V at ss_cold, 0.615 V at
ff_cold and 0.562 V at ff_hot (cm_op bench, schematic reference). The input CM may sit up to 50 mV either
side of vcm, and the THD and headroom figures are quoted there too.

The ADC sees the followers' output CM, @OCM@, inside its input range of 0.2 to 0.5 V at every corner. Each
output is a source follower that drives 250 fF, and the ADC should sample only while ready is high.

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
| jamgm_seq | 140 x 140 um die, 100 x 100 um core | clk, en, hold, ready, dvdd, vss |

![Transconductor layout](jamgm_gm_layout.png)

![Bias generator layout](jamgm_ptcbvg_layout.png)

The sequencer's die is set by the platform's power ring, which needs a core of 100 um. Its 48 cells
take 9 % of the core (doc/flow.md).

## Curves

@CURVES@

## Unmet rows

@UNMET@
